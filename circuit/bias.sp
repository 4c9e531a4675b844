* pgsh bias: cascode biases, common-mode levels and replica references
.subckt bias VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF VBREF

* input diode, 10 uA
xmin IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* NMOS sink gate, same density as the fold sinks (32u at 80 uA)
xmbn VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xmbnfeed VBN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS tail and load gate, 1/8 of the 40u tail
xmbp VBP VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmbpfeed VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* NMOS cascode gate
* The replica sits on 22 kohm so the fold sinks keep about 0.22 V of drain voltage.
xmcn VCN VCN ncs VSS sg13_lv_nmos w=4u l=0.5u ng=1
xrcn ncs VSS VSS rppd w=1u l=84u b=0
xmcnfeed VCN VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* PMOS cascode gate
xmcp VCP VCP pcs VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xrcp VDDA pcs VSS rppd w=1u l=84u b=0
xmcpfeed VCP IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* class-AB replicas, 1/50 of the output devices
xmrn VBN_REF VBN_REF VSS VSS sg13_lv_nmos w=0.8u l=0.35u ng=1
xmrnfeed VBN_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmrp VBP_REF VBP_REF VDDA VDDA sg13_lv_pmos w=1.8u l=0.35u ng=1
xmrpfeed VBP_REF IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* CMFB replica, 1/4 of the error transistor
xmrc VCTRL_REF VCTRL_REF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xmrcfeed VCTRL_REF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1

* boost reference, 10 uA into 72.5 kohm
xmbrfeed VBREF VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xrbr VBREF VSS VSS rppd w=1u l=251u b=0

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
