* pgsh bias: cascode biases, common-mode levels and replica references
.subckt bias VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF VX_REF VBST VCTL

* input diode, 10 uA
* The IBIAS mirrors are long, because at 0.5 um their drain voltage moved the
* references by 12% over the supply range.
xmin IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* NMOS sink gate, same density as the fold sinks (96u at 80 uA)
* The diode sits under a cascode at VCN, so it sees the 0.3 V drain of the
* sinks. As a plain diode it ran the sinks 10 to 16% short, and the CMFB took
* up the shortfall with the output common mode 23 to 28 mV low.
xmbn nbn VBN VSS VSS sg13_lv_nmos w=12u l=1.5u ng=2
xmbncas VBN VCN nbn VSS sg13_lv_nmos w=16u l=1u ng=4
xmbnfeed VBN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS tail gate, 1/12 of the 60u tail
* The diode sits under a cascode at VCP, so it sees the 0.2 V drain of the
* op-amp loads, which otherwise run 11% short.
xmbp pbp VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmbpcas VBP VCP pbp VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xmbpfeed VBP IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* NMOS cascode gate
* The replica sits on 29 kohm so the fold sinks keep about 0.29 V of drain
* voltage, and still 0.25 V with rppd 10% low.
xmcn VCN VCN ncs VSS sg13_lv_nmos w=16u l=1u ng=4
xrcn ncs VSS VSS rppd w=1u l=112u b=0
xmcnfeed VCN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS cascode gate
* 26 kohm leaves the op-amp loads about 0.22 V of drain voltage.
xmcp VCP VCP pcs VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xrcp VDDA pcs VSS rppd w=1u l=100u b=0
xmcpfeed VCP IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* class-AB replicas, 1/25 of the output devices
xmrn VBN_REF VBN_REF VSS VSS sg13_lv_nmos w=2.4u l=0.35u ng=1
xmrnfeed VBN_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmrp VBP_REF VBP_REF VDDA VDDA sg13_lv_pmos w=5.4u l=0.35u ng=1
xmrpfeed VBP_REF IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* CMFB replica, about 1/5 of the error transistor
* 2.2 um, not 2 um: with every block drawn the switched-capacitor CMFB puts
* the output common mode 9 to 14 mV below where VCTRL_REF alone would, and
* with 2 um it sat 20.7 mV below VCMO at ff_m40C_1v32 and 1.0 mV above at
* ss_125C_1v08. The wider replica lowers VCTRL_REF and centres the spread.
xmrc VCTRL_REF VCTRL_REF VSS VSS sg13_lv_nmos w=2.2u l=0.5u ng=1
xmrcfeed VCTRL_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* boost reference
* VBST sits one replica gate-source voltage above VCMB, a copy of VCMO, so the
* boosted switches keep their overdrive at the input common mode whatever the
* threshold does. The replica has the switches' length, and four instances
* average their own mismatch draws. VCMB has a divider of its own, because the
* replica's 50 uA must not pass through VCMO.
xrb1 VDDA VCMB VSS rppd w=1u l=150u b=0
xrb2 VCMB VSS VSS rppd w=1u l=150u b=0
xmbr1 VBST VBST brs VSS sg13_lv_nmos w=0.5u l=0.13u
xmbr2 VBST VBST brs VSS sg13_lv_nmos w=0.5u l=0.13u
xmbr3 VBST VBST brs VSS sg13_lv_nmos w=0.5u l=0.13u
xmbr4 VBST VBST brs VSS sg13_lv_nmos w=0.5u l=0.13u
* 50 uA sink at the fold-sink density
xmbrs brs VBN VSS VSS sg13_lv_nmos w=60u l=1.5u ng=10

* boost error amplifier, VCTL up turns the pump down
xmba1 bdg brs btail VSS sg13_lv_nmos w=4u l=1u
xmba2 VCTL VCMB btail VSS sg13_lv_nmos w=4u l=1u
xmba3 bdg bdg VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xmba4 VCTL bdg VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xrbt btail VSS VSS rppd w=0.5u l=131u

* VCMO = VDDA/2, VCMI = VDDA/4
xrm1 VDDA VCMO VSS rppd w=1u l=190u b=0
xrm2 VCMO VCMI VSS rppd w=1u l=95u b=0
xrm3 VCMI VSS VSS rppd w=1u l=95u b=0

* VX_REF = 0.56 VDDA, the first-stage output level
* Set between the fold node and the PMOS load drains, so that both cascodes
* keep 0.25 V at 1.08 V over the rppd corners.
xrx1 VDDA VX_REF VSS rppd w=1u l=88u b=0
xrx2 VX_REF VSS VSS rppd w=1u l=112u b=0

* reservoirs for the switched-capacitor kicks
xcres1 VCMO VSS cap_cmim w=25.7u l=25.7u
xcres2 VCMI VSS cap_cmim w=36u l=36u
xcres3 VBN_REF VSS cap_cmim w=18.2u l=18.2u
xcres4 VDDA VBP_REF cap_cmim w=18.2u l=18.2u
xcres5 VCTRL_REF VSS cap_cmim w=18.2u l=18.2u
xcres6 VCMB VSS cap_cmim w=18.2u l=18.2u
xcres7 VX_REF VSS cap_cmim w=25.7u l=25.7u
.ends bias
