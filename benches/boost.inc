* boost level for DC and AC benches: the bias block's reference with clkgen's
* pump current source, which the doubler passes on to VBST less its bottom-plate loss
Xboostcs boostcs vctl vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4
Vboostcs boostcs 0 {vdd/2}
Fboostpump 0 vbst Vboostcs 0.9
