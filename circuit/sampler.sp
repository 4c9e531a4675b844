* pgsh sampler

* Input TG. The boosted NMOS carries most of the input range and the PMOS
* its top. The spread over the range is worst at ss, -40 C, 1.08 V, where
* it sets the boost level. The PMOS body stays on VDDA. A body tied to INP would forward-bias against
* BP, which sits at the input common mode in p2, by up to 0.3 V.
.subckt sampler_tg_in A B GN GP VDDA VSS
* wide fingers, because 2 um fingers lose about 20% of their conductance
XN B GN A VSS sg13_lv_nmos w=24u l=0.13u ng=4
XP B GP A VDDA sg13_lv_pmos w=80u l=0.13u ng=8
.ends sampler_tg_in

* Bottom-plate short
.subckt sampler_tg_short A B GN GP VDDA VSS
* NMOS does the work at mid-supply, sized to stay under 500 ohm down to a 1.35 V boost
XN B GN A VSS sg13_lv_nmos w=12u l=0.13u ng=2
XP B GP A VDDA sg13_lv_pmos w=12u l=0.13u ng=2
.ends sampler_tg_short

* Top-plate switch, A on VG. The even finger count puts the shared drain,
* the smaller diffusion, on VG.
.subckt sampler_sw_top A B GN VSS
XN A GN B VSS sg13_lv_nmos w=6u l=0.13u ng=2
.ends sampler_sw_top

* Range switch, A on VG. When it is on, its whole gate capacitance loads VG,
* so it is sized close to its 200 ohm bound.
.subckt sampler_sw_range A B GN VSS
XN A GN B VSS sg13_lv_nmos w=12u l=0.13u ng=2
.ends sampler_sw_range

* Park switch, A on the Cf unit's top plate
.subckt sampler_sw_park A B GN VSS
* kept small because its drain is on VG at gain 1
XN A GN B VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends sampler_sw_park

.subckt sampler VDDA VSS INP INN VGP VGN OUTP OUTN VCMI SW2 SW2_N SW34 SW34_N P1 P1B P1A P2 P2B P1H P2H
* P1 and P2 are not used here. Every NMOS that passes the input or the
* bottom plates takes the boosted P1H or P2H instead.

* SW2 puts Cf2 in the loop (gains 1 and 2), SW34 Cf3 and Cf4 (gain 1). ctrl
* moves them only at the start of p1.
* input switches
XTGP INP BP P1H P1B VDDA VSS sampler_tg_in
XTGN INN BN P1H P1B VDDA VSS sampler_tg_in

* bottom-plate short
XSHORT BP BN P2H P2B VDDA VSS sampler_tg_short

* top-plate reset
XTOPP VGP VCMI P1A VSS sampler_sw_top
XTOPN VGN VCMI P1A VSS sampler_sw_top

* Cs, positive side
XCSP1 VGP BP cap_cmim w=12.85u l=12.85u
XCSP2 VGP BP cap_cmim w=12.85u l=12.85u
XCSP3 VGP BP cap_cmim w=12.85u l=12.85u
XCSP4 VGP BP cap_cmim w=12.85u l=12.85u

* Cs, negative side
XCSN1 VGN BN cap_cmim w=12.85u l=12.85u
XCSN2 VGN BN cap_cmim w=12.85u l=12.85u
XCSN3 VGN BN cap_cmim w=12.85u l=12.85u
XCSN4 VGN BN cap_cmim w=12.85u l=12.85u

* Cf1 is 25 nm narrower than the other units, which raises gain 4 by 0.19%
* and gain 1 by 0.05%. It centres the gain error that the op-amp's floating
* output gates leave, -0.13 to -0.33% at gain 4 without it (design notes).

* Cf, positive side
XCFP1 VGP OUTP cap_cmim w=12.825u l=12.85u
XCFP2 TP2 OUTP cap_cmim w=12.85u l=12.85u
XCFP3 TP3 OUTP cap_cmim w=12.85u l=12.85u
XCFP4 TP4 OUTP cap_cmim w=12.85u l=12.85u
XRNGP2 VGP TP2 SW2 VSS sampler_sw_range
XRNGP3 VGP TP3 SW34 VSS sampler_sw_range
XRNGP4 VGP TP4 SW34 VSS sampler_sw_range
XPARKP2 TP2 VCMI SW2_N VSS sampler_sw_park
XPARKP3 TP3 VCMI SW34_N VSS sampler_sw_park
XPARKP4 TP4 VCMI SW34_N VSS sampler_sw_park

* Cf, negative side
XCFN1 VGN OUTN cap_cmim w=12.825u l=12.85u
XCFN2 TN2 OUTN cap_cmim w=12.85u l=12.85u
XCFN3 TN3 OUTN cap_cmim w=12.85u l=12.85u
XCFN4 TN4 OUTN cap_cmim w=12.85u l=12.85u
XRNGN2 VGN TN2 SW2 VSS sampler_sw_range
XRNGN3 VGN TN3 SW34 VSS sampler_sw_range
XRNGN4 VGN TN4 SW34 VSS sampler_sw_range
XPARKN2 TN2 VCMI SW2_N VSS sampler_sw_park
XPARKN3 TN3 VCMI SW34_N VSS sampler_sw_park
XPARKN4 TN4 VCMI SW34_N VSS sampler_sw_park
.ends sampler
