* pgsh clock generator with boosted phases

.subckt clkgen_inv in out vp vn wn=0.5u wp=1u l=0.13u ngn=1 ngp=1
XN out in vn vn sg13_lv_nmos w={wn} l={l} ng={ngn}
XP out in vp vp sg13_lv_pmos w={wp} l={l} ng={ngp}
.ends clkgen_inv

* Inverting RC delay stage, about 0.55 ns at tt. An RC node is used instead of
* long-channel inverters, whose gate-drain coupling threw their outputs 0.3 V
* past the rails.
.subckt clkgen_delay in out vp vn
XN mid in vn vn sg13_lv_nmos w=0.5u l=0.13u
XP mid in vp vp sg13_lv_pmos w=1u l=0.13u
XR mid out vn rppd w=0.5u l=40u
XC out vn cap_cmim w=5u l=5u
.ends clkgen_delay

.subckt clkgen_nand2 a b out vp vn wn=1u wp=1u
XN1 out a mid vn sg13_lv_nmos w={wn} l=0.13u
XN2 mid b vn vn sg13_lv_nmos w={wn} l=0.13u
XP1 out a vp vp sg13_lv_pmos w={wp} l=0.13u
XP2 out b vp vp sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nand2

.subckt clkgen_nor2 a b out vp vn wn=0.5u wp=2u
XN1 out a vn vn sg13_lv_nmos w={wn} l=0.13u
XN2 out b vn vn sg13_lv_nmos w={wn} l=0.13u
XP1 mid a vp vp sg13_lv_pmos w={wp} l=0.13u
XP2 out b mid vp sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nor2

* out is pulled low while in is high
.subckt clkgen_shift in inb out outb vbst vss
XN1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2 outb inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP1 out outb vbst vbst sg13_lv_pmos w=0.6u l=0.13u
XP2 outb out vbst vbst sg13_lv_pmos w=0.6u l=0.13u
* The gate edge of the pull-down that turns off kicks its drain below VSS
* through the overlap, and that adds to the VBST stress, so both outputs
* carry a small capacitor.
XC1 out vss cap_cmim w=3u l=3u
XC2 outb vss cap_cmim w=3u l=3u
.ends clkgen_shift

.subckt clkgen VDDD VSS CLK VBST VCTL P1 P1B P1A P2 P2B P1H P2H CKI

* clock input
Xin CLK clkb VDDD VSS clkgen_inv wn=1u wp=2u

* P1 launch delay
* The P1A lead over P1 comes from this delay, so it sets the sampling edge margin.
Xdl1 clkb dl1 VDDD VSS clkgen_delay
Xdl2 dl1 dl2 VDDD VSS clkgen_inv wn=0.5u wp=1u
Xdl3 dl2 clkd VDDD VSS clkgen_inv wn=1u wp=2u

* non-overlap latch
Xna1 clkd q2b n1 VDDD VSS clkgen_nand2 wn=2u wp=2u
Xna2 clkb q1b n2 VDDD VSS clkgen_nand2 wn=2u wp=2u

* phase 1 chain
Xa1 n1 a1 VDDD VSS clkgen_inv wn=2u wp=4u
Xa1n a1 a1n VDDD VSS clkgen_inv wn=2u wp=4u
Xf1a a1n f1 VDDD VSS clkgen_delay
Xf1b f1 f1d VDDD VSS clkgen_inv wn=0.5u wp=1u
Xf1c f1d f1e VDDD VSS clkgen_inv wn=0.5u wp=1u
Xf1d f1e q1b VDDD VSS clkgen_inv wn=1u wp=2u

* phase 2 chain
Xa2 n2 a2 VDDD VSS clkgen_inv wn=2u wp=4u
Xa2n a2 a2n VDDD VSS clkgen_inv wn=2u wp=4u
Xf2a a2n f2 VDDD VSS clkgen_delay
Xf2b f2 f2d VDDD VSS clkgen_inv wn=0.5u wp=1u
Xf2c f2d f2e VDDD VSS clkgen_inv wn=0.5u wp=1u
Xf2d f2e q2b VDDD VSS clkgen_inv wn=1u wp=2u

* output drivers
Xo1 a1n P1 VDDD VSS clkgen_inv wn=3u wp=6u ngn=2 ngp=4
Xo1b a1 P1B VDDD VSS clkgen_inv wn=8u wp=16u ngn=4 ngp=8
Xo2 a2n P2 VDDD VSS clkgen_inv wn=3u wp=6u ngn=2 ngp=4
Xo2b a2 P2B VDDD VSS clkgen_inv wn=4u wp=8u ngn=2 ngp=4

* clock of ctrl, rising at the start of p1
* ctrl takes its edge here and not from the pin, so a slow edge at CLK reaches
* only the input inverter, and the range switches move inside p1.
Xck1 a1 ckn VDDD VSS clkgen_inv wn=0.5u wp=1u
Xck2 ckn CKI VDDD VSS clkgen_inv wn=1u wp=2u

* advanced phase
Xnr clkb a1n p1an VDDD VSS clkgen_nor2 wn=1u wp=4u
Xp1a1 p1an p1ab VDDD VSS clkgen_inv wn=1u wp=2u
Xp1a2 p1ab P1A VDDD VSS clkgen_inv wn=4u wp=8u ngn=2 ngp=4

* boosted phase drivers
Xsh1 a1 n1 s1 s1b VBST VSS clkgen_shift
Xh1 s1b h1n VBST VSS clkgen_inv wn=2u wp=4u ngn=2 ngp=2
Xh1o h1n P1H VBST VSS clkgen_inv wn=6u wp=12u ngn=4 ngp=8
Xsh2 a2 n2 s2 s2b VBST VSS clkgen_shift
Xh2 s2b h2n VBST VSS clkgen_inv wn=2u wp=4u ngn=2 ngp=2
Xh2o h2n P2H VBST VSS clkgen_inv wn=4u wp=8u ngn=2 ngp=4

* pump current source and steering
* The bias block's boost reference sets VCTL.
XMcs cs VCTL VDDD VDDD sg13_lv_pmos w=12u l=0.5u ng=4
XSA bA h1n cs VDDD sg13_lv_pmos w=4u l=0.13u ng=2
XSB bB h2n cs VDDD sg13_lv_pmos w=4u l=0.13u ng=2
XRA bA q1b VSS VSS sg13_lv_nmos w=2u l=0.13u
XRB bB q2b VSS VSS sg13_lv_nmos w=2u l=0.13u

* flying capacitors, 7.8 pF each
* They carry the replica's 50 uA besides the gate charge, which is about three
* times what one 2 pF unit delivers at 10 MS/s and 1.08 V.
XCA1 tA bA cap_cmim w=36u l=36u
XCA2 tA bA cap_cmim w=36u l=36u
XCA3 tA bA cap_cmim w=36u l=36u
XCA4 tA bA cap_cmim w=36u l=36u
XCB1 tB bB cap_cmim w=36u l=36u
XCB2 tB bB cap_cmim w=36u l=36u
XCB3 tB bB cap_cmim w=36u l=36u
XCB4 tB bB cap_cmim w=36u l=36u

* top-plate switches
XTA VBST h1n tA VBST sg13_lv_pmos w=8u l=0.13u ng=4
XQA tA h2n VDDD VBST sg13_lv_pmos w=8u l=0.13u ng=4
XTB VBST h2n tB VBST sg13_lv_pmos w=8u l=0.13u ng=4
XQB tB h1n VDDD VBST sg13_lv_pmos w=8u l=0.13u ng=4

* reservoir and start-up
XRES VSS VBST VSS VSS sg13_lv_nmos w=240u l=10u ng=12
XSU VBST VBST VDDD VBST sg13_lv_pmos w=2u l=0.13u

.ends clkgen
