* pgsh sampler reference tile: one Cf1 unit among dummies

.subckt sampler_unit TOP BOTTOM VSS
X1 TOP BOTTOM cap_cmim w=12.825u l=12.85u
.ends sampler_unit
