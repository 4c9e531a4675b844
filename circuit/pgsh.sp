* pgsh top level
.subckt pgsh VDDA VDDD VSS INP INN OUTP OUTN CLK RANGE RST_N RANGE_Q IBIAS
xclk VDDD VSS CLK VBST VCTL P1 P1B P1A P2 P2B P1H P2H CKI clkgen
xbias VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF VX_REF VBST VCTL bias
xctrl VDDD VSS CKI RST_N RANGE RANGE_SW RANGE_SW_N RANGE_Q ctrl
xsamp VDDA VSS INP INN VGP VGN OUTP OUTN VCMI RANGE_SW RANGE_SW_N P1 P1B P1A P2 P2B P1H P2H sampler
xcore VDDA VSS VGP VGN OUTP OUTN VBP VCP VCN VBN VCMO VCTRL_REF VBN_REF VBP_REF VX_REF P1B P2B P1H P2H core
.ends pgsh
