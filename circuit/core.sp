* pgsh core: op-amp with its common-mode feedback
.subckt core VDDA VSS VGP VGN OUTP OUTN VBP VCP VCN VBN VCMO VCTRL_REF VBN_REF VBP_REF VX_REF P1B P2B P1H P2H
xamp VDDA VSS VGP VGN OUTP OUTN ICM VBP VCP VCN VBN VBN_REF VBP_REF VX_REF P1B P2B P1H P2H opamp
xcm VDDA VSS OUTP OUTN VCMO VCTRL_REF ICM P1B P2B P1H P2H cmfb
.ends core
