* stage testbench fixture: supplies, reference current, clock, source impedance, load
* Decks drive clkin, sp, sn, gain1 and gain0. The control block at the end fills the ic_
* parameters from an operating point and runs before the deck's own.

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u

* CLK from a kit buffer through 450 ohm into 1 pF of clock wiring, so its edges
* take 1 ns from 10 to 90% at the pin; clkin starts high, so the operating
* point is taken in p1.
Xclkbuf clkbuf clkin vddd 0 sg13g2_buf_4
Rclk clkbuf clk 450
Cclk clk 0 1p

Rsp sp inp 50
Rsn sn inn 50

* RST_N is low for the operating point, so every flop of ctrl has its reset
* state, and is released before the first rising edge. ctrl applies GAIN from
* the fourth rising edge after the release and runs at gain 1 before it.
* The release takes 0.1 ns, and so does every change of GAIN in the decks.
* With 1 ns ramps into ctrl's input buffers, one settle and one function run
* at the crossings stopped with 'timestep too small' (design notes).
Vrst rst_n 0 pwl(0 0 2.9n 0 3n {vddd})

Xdut vdda vddd 0 inp inn outp outn clk gain1 gain0 rst_n gain_q1 gain_q0 ibias pgsh

* next stage, 2 pF a side
Xloadp outp 0 cap_cmim w=36.5u l=36.5u
Xloadn outn 0 cap_cmim w=36.5u l=36.5u

* refreshed state of the charge-held nodes, in p1
* The core's inner nets are named as in its extracted netlist (xamp_xp for
* xamp/xp), because signoff maps schematic names in a deck's own lines and
* not in an included file, so the stage decks need the drawn core.
.param ic_gn=0.5 ic_gp=0.6 ic_x=0.65 ic_ctrl=0.4 ic_cmo=0.6 ic_bst=1.45
.ic v(outp)={ic_cmo} v(outn)={ic_cmo}
.ic v(xdut.xcore.xamp_xp)={ic_x} v(xdut.xcore.xamp_xn)={ic_x}
.ic v(xdut.xcore.xamp_gpp)={ic_gp} v(xdut.xcore.xamp_gpn)={ic_gp}
.ic v(xdut.xcore.xamp_gnp)={ic_gn} v(xdut.xcore.xamp_gnn)={ic_gn}
.ic v(xdut.xcore.xamp_rtp)={ic_x} v(xdut.xcore.xamp_rtn)={ic_x}
.ic v(xdut.xcore.xamp_rbp)={ic_gp} v(xdut.xcore.xamp_rbn)={ic_gp}
.ic v(xdut.xcore.xamp_ntp)={ic_x} v(xdut.xcore.xamp_ntn)={ic_x}
.ic v(xdut.xcore.xamp_nbp)={ic_gn} v(xdut.xcore.xamp_nbn)={ic_gn}
.ic v(xdut.xcore.xcm_vctrl)={ic_ctrl}
.ic v(xdut.xcore.xcm_rtp)={ic_cmo} v(xdut.xcore.xcm_rtn)={ic_cmo}
.ic v(xdut.xcore.xcm_rbp)={ic_ctrl} v(xdut.xcore.xcm_rbn)={ic_ctrl}
.ic v(xdut.vbst)={ic_bst}

* clkgen latch in its p1 state and its pump at rest
.nodeset v(xdut.xclk.clkb)=0 v(xdut.xclk.dl1)={vddd} v(xdut.xclk.dl2)=0 v(xdut.xclk.clkd)={vddd}
.nodeset v(xdut.xclk.n1)=0 v(xdut.xclk.a1)={vddd} v(xdut.xclk.a1n)=0 v(xdut.xclk.q1b)=0
.nodeset v(xdut.xclk.n2)={vddd} v(xdut.xclk.a2)=0 v(xdut.xclk.a2n)={vddd} v(xdut.xclk.q2b)={vddd}
.nodeset v(xdut.xclk.s1)=0 v(xdut.xclk.s1b)={vddd-0.3} v(xdut.xclk.h1n)=0
.nodeset v(xdut.xclk.s2)={vddd-0.3} v(xdut.xclk.s2b)=0 v(xdut.xclk.h2n)={vddd-0.3}
.nodeset v(xdut.xclk.ta)={vddd-0.3} v(xdut.xclk.tb)={vddd} v(xdut.xclk.ba)={vddd} v(xdut.xclk.cs)={vddd} v(xdut.xclk.bb)=0

* holds for the first operating point only
* With the pump at rest VBST sits a PMOS threshold below VDDD, and the boosted
* drivers on it leave the operating point to ngspice's transient fallback at
* ss, -40 C, 1.08 V. The output gates and VCTRL have no DC path, so they are
* held where their refresh leaves them, which makes this operating point the
* refreshed p1 state. The holds are gone once opfix is cleared.
.param opfix=1
.if (opfix == 1)
Eopbst opbst 0 vol='v(xdut.xbias.vcmb)+0.8'
Ropbst xdut.vbst opbst 1k
Eopgpp opgpp 0 vol='v(xdut.xcore.xamp_xp)-v(xdut.vx_ref)+v(xdut.vbp_ref)'
Eopgpn opgpn 0 vol='v(xdut.xcore.xamp_xn)-v(xdut.vx_ref)+v(xdut.vbp_ref)'
Eopgnp opgnp 0 vol='v(xdut.xcore.xamp_xp)-v(xdut.vx_ref)+v(xdut.vbn_ref)'
Eopgnn opgnn 0 vol='v(xdut.xcore.xamp_xn)-v(xdut.vx_ref)+v(xdut.vbn_ref)'
Eopctrl opctrl 0 vol='v(xdut.vctrl_ref)+(v(outp)+v(outn))/2-v(xdut.vcmo)'
Ropgpp xdut.xcore.xamp_gpp opgpp 10meg
Ropgpn xdut.xcore.xamp_gpn opgpn 10meg
Ropgnp xdut.xcore.xamp_gnp opgnp 10meg
Ropgnn xdut.xcore.xamp_gnn opgnn 10meg
Ropctrl xdut.xcore.xcm_vctrl opctrl 10meg
.endif

* No direct Newton step: it never converges on the whole stage, and at one
* mismatch draw (tt sample 6 of the gain bench) it ran to NaN, from which
* the gmin and source stepping that followed could not recover.
.option noopiter

* refreshed levels from that operating point
.control
op
let ic_x_value = v(xdut.xcore.xamp_xp)
let ic_gp_value = v(xdut.xcore.xamp_gpp)
let ic_gn_value = v(xdut.xcore.xamp_gnp)
let ic_ctrl_value = v(xdut.xcore.xcm_vctrl)
let ic_cmo_value = (v(outp) + v(outn)) / 2
let ic_bst_value = v(xdut.vbst) + v(xdut.xbias.vcmb) - v(xdut.xbias.brs)
alterparam ic_x = $&ic_x_value
alterparam ic_gp = $&ic_gp_value
alterparam ic_gn = $&ic_gn_value
alterparam ic_ctrl = $&ic_ctrl_value
alterparam ic_cmo = $&ic_cmo_value
alterparam ic_bst = $&ic_bst_value
alterparam opfix = 0
reset
.endc
