* stage testbench fixture: supplies, reference current, clock, source impedance, load
* Decks drive clkin, sp, sn and range. The control block at the end fills the ic_
* parameters from an operating point and runs before the deck's own.

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u

* CLK from a kit buffer; clkin starts high, so the operating point is taken in p1
Xclkbuf clk clkin vddd 0 sg13g2_buf_4

Rsp sp inp 50
Rsn sn inn 50

Xdut vdda vddd 0 inp inn outp outn clk range ibias pgsh

* next stage, 2 pF a side
Xloadp outp 0 cap_cmim w=36.5u l=36.5u
Xloadn outn 0 cap_cmim w=36.5u l=36.5u

* refreshed state of the charge-held nodes
.param ic_bn=0.5 ic_bp=0.6 ic_ctrl=0.4 ic_cmo=0.6 ic_bst=1.45
.ic v(outp)={ic_cmo} v(outn)={ic_cmo}
.ic v(xdut.xcore.xamp.xp)={ic_bn} v(xdut.xcore.xamp.xn)={ic_bn}
.ic v(xdut.xcore.xamp.gpp)={ic_bp} v(xdut.xcore.xamp.gpn)={ic_bp}
.ic v(xdut.xcore.xamp.rtp)={ic_bn} v(xdut.xcore.xamp.rtn)={ic_bn}
.ic v(xdut.xcore.xamp.rbp)={ic_bp} v(xdut.xcore.xamp.rbn)={ic_bp}
.ic v(xdut.xcore.xcm.vctrl)={ic_ctrl}
.ic v(xdut.xcore.xcm.rtp)={ic_cmo} v(xdut.xcore.xcm.rtn)={ic_cmo}
.ic v(xdut.xcore.xcm.rbp)={ic_ctrl} v(xdut.xcore.xcm.rbn)={ic_ctrl}
.ic v(xdut.xclk.vbst)={ic_bst}

* clkgen latch in its p1 state and its pump at rest, so the operating point
* with CLK high converges at ss_m40C_1v08, where gmin and source stepping both
* fail without it
.nodeset v(xdut.xclk.clkb)=0 v(xdut.xclk.dl1)={vddd} v(xdut.xclk.dl2)=0 v(xdut.xclk.clkd)={vddd}
.nodeset v(xdut.xclk.n1)=0 v(xdut.xclk.a1)={vddd} v(xdut.xclk.a1n)=0 v(xdut.xclk.q1b)=0
.nodeset v(xdut.xclk.n2)={vddd} v(xdut.xclk.a2)=0 v(xdut.xclk.a2n)={vddd} v(xdut.xclk.q2b)={vddd}
.nodeset v(xdut.xclk.vbst)={vddd-0.3} v(xdut.xclk.s1)=0 v(xdut.xclk.s1b)={vddd-0.3} v(xdut.xclk.h1n)=0
.nodeset v(xdut.xclk.s2)={vddd-0.3} v(xdut.xclk.s2b)=0 v(xdut.xclk.h2n)={vddd-0.3}
.nodeset v(xdut.xclk.ta)={vddd-0.3} v(xdut.xclk.tb)={vddd} v(xdut.xclk.ba)={vddd} v(xdut.xclk.cs)={vddd} v(xdut.xclk.bb)=0

* reference levels for the charge-held nodes
.control
op
let ic_bn_value = v(xdut.vbn_ref)
let ic_bp_value = v(xdut.vbp_ref)
let ic_ctrl_value = v(xdut.vctrl_ref)
let ic_cmo_value = v(xdut.vcmo)
let ic_bst_value = 2.25 * v(xdut.vbref)
alterparam ic_bn = $&ic_bn_value
alterparam ic_bp = $&ic_bp_value
alterparam ic_ctrl = $&ic_ctrl_value
alterparam ic_cmo = $&ic_cmo_value
alterparam ic_bst = $&ic_bst_value
reset
.endc
