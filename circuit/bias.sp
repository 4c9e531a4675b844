* pgsh bias: cascode biases, common-mode levels and replica references
.subckt bias VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF VBREF

* input diode, 10 uA
* The IBIAS mirrors are long, because at 0.5 um their drain voltage moved the
* references by 12% over the supply range.
xmin IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* NMOS sink gate, same density as the fold sinks (40u at 100 uA)
* The diode sits under a cascode at VCN, so it sees the 0.22 V drain of the
* sinks. As a plain diode it ran the sinks 10 to 16% short, and the CMFB took
* up the shortfall with the output common mode 23 to 28 mV low.
xmbn nbn VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xmbncas VBN VCN nbn VSS sg13_lv_nmos w=4u l=0.5u ng=1
xmbnfeed VBN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS tail and load gate, 1/12 of the 60u tail
* The diode sits under a cascode at VCP, so it sees the 0.2 V drain of the
* op-amp loads, which otherwise run 11% short.
xmbp pbp VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmbpcas VBP VCP pbp VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xmbpfeed VBP IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* NMOS cascode gate
* The replica sits on 22 kohm so the fold sinks keep about 0.22 V of drain voltage.
xmcn VCN VCN ncs VSS sg13_lv_nmos w=4u l=0.5u ng=1
xrcn ncs VSS VSS rppd w=1u l=84u b=0
xmcnfeed VCN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS cascode gate
xmcp VCP VCP pcs VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xrcp VDDA pcs VSS rppd w=1u l=84u b=0
xmcpfeed VCP IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* class-AB replicas, 1/50 of the output devices
xmrn VBN_REF VBN_REF VSS VSS sg13_lv_nmos w=0.8u l=0.35u ng=1
xmrnfeed VBN_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmrp VBP_REF VBP_REF VDDA VDDA sg13_lv_pmos w=1.8u l=0.35u ng=1
xmrpfeed VBP_REF IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* CMFB replica, 1/5 of the error transistor
xmrc VCTRL_REF VCTRL_REF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmrcfeed VCTRL_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* boost reference, 10 uA into 68 kohm
* The feed is cascoded because VBST is a multiple of VBREF, and the plain mirror
* moved VBREF by 10% between 1.08 V and 1.32 V.
xmbrfeed brc VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmbrfcas VBREF VCP brc VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xrbr VBREF VSS VSS rppd w=1u l=235u b=0

* VCMO = VDDA/2, VCMI = VDDA/4
xrm1 VDDA VCMO VSS rppd w=1u l=190u b=0
xrm2 VCMO VCMI VSS rppd w=1u l=95u b=0
xrm3 VCMI VSS VSS rppd w=1u l=95u b=0

* reservoirs for the switched-capacitor kicks
xcres1 VCMO VSS cap_cmim w=25.7u l=25.7u
xcres2 VCMI VSS cap_cmim w=36u l=36u
xcres3 VBN_REF VSS cap_cmim w=18.2u l=18.2u
xcres4 VDDA VBP_REF cap_cmim w=18.2u l=18.2u
xcres5 VCTRL_REF VSS cap_cmim w=18.2u l=18.2u
xcres6 VBREF VSS cap_cmim w=18.2u l=18.2u
.ends bias
