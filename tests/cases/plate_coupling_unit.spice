* sampler_unit, extracted by Magic
.subckt sampler_unit TOP BOTTOM VSS
X3 TOP BOTTOM cap_cmim l=12.85u w=12.825u
Cw0 BOTTOM TOP 9.876e-16
Cw1 BOTTOM VSS 2.21768e-15
Cw3 TOP VSS 5.89601e-15
.ends sampler_unit
