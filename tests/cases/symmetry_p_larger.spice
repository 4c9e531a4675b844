* fold node pair 3 fF apart on 150 fF
.subckt core VDDA VSS OUTP OUTN
Cw0 xamp_foldp VSS 1.4e-13
Cw1 xamp_foldn VSS 1.37e-13
Cw2 xamp_foldp VDDA 1e-14
Cw3 xamp_foldn VDDA 1e-14
Cw4 OUTP VDDA 4.02e-14
Cw5 OUTN VDDA 4e-14
.ends core
