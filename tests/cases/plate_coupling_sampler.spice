* sampler, extracted by Magic, cut down to the lines that measure.plate_coupling reads
.subckt sampler VDDA VSS INP INN VGP VGN OUTP OUTN
X21 VGP OUTP cap_cmim l=12.85u w=12.825u
X41 VGN OUTN cap_cmim l=12.85u w=12.825u
Cw0 OUTP VGP 6.044e-16
Cw1 VGP OUTP 0.4f
Cw2 VGN OUTN 1.1044e-15
Cw3 VGP VSS 38.2451f
Cw4 OUTN VSS 19.0361f
.ends sampler
