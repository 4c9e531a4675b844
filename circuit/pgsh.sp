* pgsh top level
.subckt pgsh VDDA VDDD VSS INP INN OUTP OUTN CLK GAIN1 GAIN0 RST_N GAIN_Q1 GAIN_Q0 IBIAS
xclk VDDD VSS CLK VBST VCTL P1 P1B P1A P2 P2B P1H P2H CKI clkgen
xbias VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF VX_REF VBST VCTL bias
xctrl VDDD VSS CKI RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1 GAIN_Q0 ctrl
xsamp VDDA VSS INP INN VGP VGN OUTP OUTN VCMI SW2 SW2_N SW34 SW34_N P1 P1B P1A P2 P2B P1H P2H sampler
xcore VDDA VSS VGP VGN OUTP OUTN VBP VCP VCN VBN VCMO VCTRL_REF VBN_REF VBP_REF VX_REF P1B P2B P1H P2H core
.ends pgsh
