* pair wiring within limits
.subckt core VDDA VSS OUTP OUTN VBP VBN
X0 OUTP xamp_xp VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 OUTN xamp_xn VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 xamp_xp VSS 1e-14
Cw1 xamp_xn VSS 1.005e-14
Cw2 xamp_xp xamp_xn 2e-15
Cw3 OUTP VDDA 4e-14
Cw4 OUTN VDDA 4.02e-14
Cw5 OUTP xamp_xp 5e-16
Cw6 OUTN xamp_xn 5e-16
Cw7 VBP VSS 5e-15
Cw8 VBN VSS 9e-15
.ends core
