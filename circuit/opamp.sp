* pgsh op-amp: PMOS-input folded cascode, class-AB output with switched-capacitor level shift

* reset and refresh switches
* The shorts between the p and n halves are two halves in parallel with their
* terminals swapped, drawn one a side, so both nets see a drain and a source.
.subckt opamp_sw_out A B GN GP VDDA VSS
xna A GN B VSS sg13_lv_nmos w=3u l=0.13u ng=1
xnb B GN A VSS sg13_lv_nmos w=3u l=0.13u ng=1
xpa A GP B VDDA sg13_lv_pmos w=4u l=0.13u ng=2
xpb B GP A VDDA sg13_lv_pmos w=4u l=0.13u ng=2
.ends opamp_sw_out

.subckt opamp_sw_x A B GN GP VDDA VSS
xna A GN B VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xnb B GN A VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xpa A GP B VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xpb B GP A VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends opamp_sw_x

.subckt opamp_sw_ls A B GN GP VDDA VSS
xn A GN B VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xp A GP B VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends opamp_sw_ls

.subckt opamp VDDA VSS VGP VGN OUTP OUTN ICM VBP VCP VCN VBN VBN_REF VBP_REF VX_REF P1B P2B P1H P2H

* tail, 120 uA
* At 80 uA the gain-bandwidth at ss and 125 C left 0.3% of settling error at gain 4.
xmt tail VBP VDDA VDDA sg13_lv_pmos w=60u l=0.5u ng=12

* input pair, 60 uA a side
* Bodies on the tail node, so the low virtual ground leaves the tail in saturation.
xm1 foldn VGP tail tail sg13_lv_pmos w=32u l=0.25u ng=4
xm2 foldp VGN tail tail sg13_lv_pmos w=32u l=0.25u ng=4

* fold sinks, 80 uA
* Long and at 20 uA of cascode current, because the NMOS side sets the
* first-stage output resistance.
xmsp foldp VBN VSS VSS sg13_lv_nmos w=96u l=1.5u ng=16
xmsn foldn VBN VSS VSS sg13_lv_nmos w=96u l=1.5u ng=16

* NMOS cascodes
xmcnp XP VCN foldp VSS sg13_lv_nmos w=32u l=1u ng=8
xmcnn XN VCN foldn VSS sg13_lv_nmos w=32u l=1u ng=8

* PMOS loads, all on the CMFB mirror
* With half of them on VBP the output common mode sat 21 to 50 mV above VCMO,
* because each uA of load error moved it by 5 mV.
xmlp loadp ICM VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmln loadn ICM VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1
xmlcp loadp ICM VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xmlcn loadn ICM VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1
* CMFB diode under a cascode at VCP, like the loads it mirrors into
xmdiode nicm ICM VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4
xmdcas ICM VCP nicm VDDA sg13_lv_pmos w=32u l=0.5u ng=8

* PMOS cascodes
xmcpp XP VCP loadp VDDA sg13_lv_pmos w=16u l=0.5u ng=4
xmcpn XN VCP loadn VDDA sg13_lv_pmos w=16u l=0.5u ng=4

* class-AB output, 250 uA quiescent a side
* Wide for a low saturation voltage, so the output stage keeps its gain at
* the swing ends.
xmonp OUTP GNP VSS VSS sg13_lv_nmos w=60u l=0.35u ng=12
xmonn OUTN GNN VSS VSS sg13_lv_nmos w=60u l=0.35u ng=12
xmopp OUTP GPP VDDA VDDA sg13_lv_pmos w=135u l=0.35u ng=27
xmopn OUTN GPN VDDA VDDA sg13_lv_pmos w=135u l=0.35u ng=27

* level shifts, 0.75 pF, about twice the output PMOS gate
* Both output gates hang on capacitors from X, so X sits at VX_REF near
* mid-supply and not at the output NMOS gate-source voltage. That leaves the
* NMOS cascodes their headroom at 1.08 V and 125 C.
xclsp1 XP GPP cap_cmim w=12.85u l=12.85u
xclsp2 XP GPP cap_cmim w=12.85u l=12.85u
xclsp3 XP GPP cap_cmim w=12.85u l=12.85u
xclsn1 XN GPN cap_cmim w=12.85u l=12.85u
xclsn2 XN GPN cap_cmim w=12.85u l=12.85u
xclsn3 XN GPN cap_cmim w=12.85u l=12.85u
xclnp1 XP GNP cap_cmim w=12.85u l=12.85u
xclnp2 XP GNP cap_cmim w=12.85u l=12.85u
xclnp3 XP GNP cap_cmim w=12.85u l=12.85u
xclnn1 XN GNN cap_cmim w=12.85u l=12.85u
xclnn2 XN GNN cap_cmim w=12.85u l=12.85u
xclnn3 XN GNN cap_cmim w=12.85u l=12.85u

* PMOS refresh: charged to VX_REF - VBP_REF in p2, shared with the level shift in p1
xcrp rtp rbp cap_cmim w=12.85u l=12.85u
xcrn rtn rbn cap_cmim w=12.85u l=12.85u
xsrp1 rtp XP P1H P1B VDDA VSS opamp_sw_ls
xsrp2 rbp GPP P1H P1B VDDA VSS opamp_sw_ls
xsrp3 rtp VX_REF P2H P2B VDDA VSS opamp_sw_ls
xsrp4 rbp VBP_REF P2H P2B VDDA VSS opamp_sw_ls
xsrn1 rtn XN P1H P1B VDDA VSS opamp_sw_ls
xsrn2 rbn GPN P1H P1B VDDA VSS opamp_sw_ls
xsrn3 rtn VX_REF P2H P2B VDDA VSS opamp_sw_ls
xsrn4 rbn VBP_REF P2H P2B VDDA VSS opamp_sw_ls

* NMOS refresh: charged to VX_REF - VBN_REF in p2
xcnp ntp nbp cap_cmim w=12.85u l=12.85u
xcnn ntn nbn cap_cmim w=12.85u l=12.85u
xsnp1 ntp XP P1H P1B VDDA VSS opamp_sw_ls
xsnp2 nbp GNP P1H P1B VDDA VSS opamp_sw_ls
xsnp3 ntp VX_REF P2H P2B VDDA VSS opamp_sw_ls
xsnp4 nbp VBN_REF P2H P2B VDDA VSS opamp_sw_ls
xsnn1 ntn XN P1H P1B VDDA VSS opamp_sw_ls
xsnn2 nbn GNN P1H P1B VDDA VSS opamp_sw_ls
xsnn3 ntn VX_REF P2H P2B VDDA VSS opamp_sw_ls
xsnn4 nbn VBN_REF P2H P2B VDDA VSS opamp_sw_ls

* Miller compensation, 0.5 pF with a nulling resistor
* Rz (about 1.6 kohm) sits near (1 + CL/Cc)/gm2, so its left-half-plane zero
* lands near 230 MHz, close to the second pole, and gives back the phase that
* the output gates' load takes at ff and 125 C. With 4 um (0.55 kohm) the
* differential margin there was 55.6 deg.
xccp1 XP zp cap_cmim w=12.85u l=12.85u
xccp2 XP zp cap_cmim w=12.85u l=12.85u
xccn1 XN zn cap_cmim w=12.85u l=12.85u
xccn2 XN zn cap_cmim w=12.85u l=12.85u
xrzp zp OUTP VSS rppd w=2u l=12u b=0
xrzn zn OUTN VSS rppd w=2u l=12u b=0

* p1 reset
* The X short keeps the offset times the first-stage gain from driving one output against the other.
xsout OUTP OUTN P1H P1B VDDA VSS opamp_sw_out
xsx XP XN P1H P1B VDDA VSS opamp_sw_x
* The output gates are shorted pairwise too. Without it a layout asymmetry left
* the two PMOS level shifts 2 mV apart in p1, which drove a differential current
* through the output short onto Cf and drifted the held output by up to 3 mV.
xsgp GPP GPN P1H P1B VDDA VSS opamp_sw_x
xsgn GNP GNN P1H P1B VDDA VSS opamp_sw_x
.ends opamp
