* pgsh op-amp: PMOS-input folded cascode, class-AB output with switched-capacitor level shift

* reset and refresh switches
.subckt opamp_sw_out A B GN GP VDDA VSS
xn A GN B VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp A GP B VDDA sg13_lv_pmos w=8u l=0.13u ng=4
.ends opamp_sw_out

.subckt opamp_sw_x A B GN GP VDDA VSS
xn A GN B VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp A GP B VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends opamp_sw_x

.subckt opamp_sw_ls A B GN GP VDDA VSS
xn A GN B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp A GP B VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends opamp_sw_ls

.subckt opamp VDDA VSS VGP VGN OUTP OUTN ICM VBP VCP VCN VBN VBN_REF VBP_REF P1B P2B P1H P2H

* tail, 120 uA
* At 80 uA the gain-bandwidth at ss and 125 C left 0.3% of settling error at gain 4.
xmt tail VBP VDDA VDDA sg13_lv_pmos w=60u l=0.5u ng=12

* input pair, 60 uA a side
* Bodies on the tail node, so the low virtual ground leaves the tail in saturation.
xm1 foldn VGP tail tail sg13_lv_pmos w=32u l=0.25u ng=4
xm2 foldp VGN tail tail sg13_lv_pmos w=32u l=0.25u ng=4

* fold sinks, 100 uA
xmsp foldp VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
xmsn foldn VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10

* NMOS cascodes
xmcnp XP VCN foldp VSS sg13_lv_nmos w=16u l=0.5u ng=4
xmcnn XN VCN foldn VSS sg13_lv_nmos w=16u l=0.5u ng=4

* PMOS loads, half fixed and half from the CMFB mirror
xmlp loadp VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2
xmln loadn VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2
xmlcp loadp ICM VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2
xmlcn loadn ICM VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2
* CMFB diode under a cascode at VCP, like the loads it mirrors into
xmdiode nicm ICM VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4
xmdcas ICM VCP nicm VDDA sg13_lv_pmos w=32u l=0.5u ng=8

* PMOS cascodes
xmcpp XP VCP loadp VDDA sg13_lv_pmos w=32u l=0.5u ng=8
xmcpn XN VCP loadn VDDA sg13_lv_pmos w=32u l=0.5u ng=8

* class-AB output, 500 uA quiescent a side
xmonp OUTP XP VSS VSS sg13_lv_nmos w=40u l=0.35u ng=8
xmonn OUTN XN VSS VSS sg13_lv_nmos w=40u l=0.35u ng=8
xmopp OUTP GPP VDDA VDDA sg13_lv_pmos w=90u l=0.35u ng=18
xmopn OUTN GPN VDDA VDDA sg13_lv_pmos w=90u l=0.35u ng=18

* level shift, 0.75 pF, about three times the output PMOS gate
xclsp1 XP GPP cap_cmim w=12.85u l=12.85u
xclsp2 XP GPP cap_cmim w=12.85u l=12.85u
xclsp3 XP GPP cap_cmim w=12.85u l=12.85u
xclsn1 XN GPN cap_cmim w=12.85u l=12.85u
xclsn2 XN GPN cap_cmim w=12.85u l=12.85u
xclsn3 XN GPN cap_cmim w=12.85u l=12.85u

* refresh: charged to VBN_REF - VBP_REF in p2, shared with the level shift in p1
xcrp rtp rbp cap_cmim w=12.85u l=12.85u
xcrn rtn rbn cap_cmim w=12.85u l=12.85u
xsrp1 rtp XP P1H P1B VDDA VSS opamp_sw_ls
xsrp2 rbp GPP P1H P1B VDDA VSS opamp_sw_ls
xsrp3 rtp VBN_REF P2H P2B VDDA VSS opamp_sw_ls
xsrp4 rbp VBP_REF P2H P2B VDDA VSS opamp_sw_ls
xsrn1 rtn XN P1H P1B VDDA VSS opamp_sw_ls
xsrn2 rbn GPN P1H P1B VDDA VSS opamp_sw_ls
xsrn3 rtn VBN_REF P2H P2B VDDA VSS opamp_sw_ls
xsrn4 rbn VBP_REF P2H P2B VDDA VSS opamp_sw_ls

* Miller compensation, 0.5 pF with a nulling resistor
xccp1 XP zp cap_cmim w=12.85u l=12.85u
xccp2 XP zp cap_cmim w=12.85u l=12.85u
xccn1 XN zn cap_cmim w=12.85u l=12.85u
xccn2 XN zn cap_cmim w=12.85u l=12.85u
xrzp zp OUTP VSS rppd w=2u l=2u b=0
xrzn zn OUTN VSS rppd w=2u l=2u b=0

* p1 reset
* The X short keeps the offset times the first-stage gain from driving one output against the other.
xsout OUTP OUTN P1H P1B VDDA VSS opamp_sw_out
xsx XP XN P1H P1B VDDA VSS opamp_sw_x
.ends opamp
