* wiring line with no value
.subckt core VDDA VSS OUTP OUTN
Cw0 xamp_xp VSS 1e-14
Cw1 xamp_xn VSS
Cw2 OUTP VDDA 4e-14
Cw3 OUTN VDDA 4e-14
.ends core
