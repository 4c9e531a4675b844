pgsh macro gain: the stage's gain deck on the whole extracted macro
* benches/gain.sp with benches/stage.inc written out, because the inner nets
* carry the flat extraction's names (xcore_xamp_xp for xcore/xamp/xp)

* supplies, reference current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u

* CLK through a kit buffer, 450 ohm and 1 pF, 1 ns edges at the pin
Xclkbuf clkbuf clkin vddd 0 sg13g2_buf_4
Rclk clkbuf clk 450
Cclk clk 0 1p
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* source impedance
Rsp sp inp 50
Rsn sn inn 50

* reset released before the first rising edge
Vrst rst_n 0 pwl(0 0 2.9n 0 3n {vddd})

Xdut vdda vddd 0 inp inn outp outn clk gain1 gain0 rst_n gain_q1 gain_q0 ibias pgsh

* next stage, 2 pF a side
Xloadp outp 0 cap_cmim w=36.5u l=36.5u
Xloadn outn 0 cap_cmim w=36.5u l=36.5u

* gain 1: 0, +0.6, -0.6, +0.3; gain 2: +0.3, -0.3; gain 4: +0.15, -0.15
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.3}
+ 160n {vdd/2+0.3} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 460n {vdd/2+0.15} 461n {vdd/2-0.15} 560n {vdd/2-0.15} 561n {vdd/2+0.075}
+ 660n {vdd/2+0.075} 661n {vdd/2-0.075})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.3}
+ 160n {vdd/2-0.3} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 460n {vdd/2-0.15} 461n {vdd/2+0.15} 560n {vdd/2+0.15} 561n {vdd/2-0.075}
+ 660n {vdd/2-0.075} 661n {vdd/2+0.075})

* GAIN 1 (gain 2) from the start, 2 (gain 4) from 275 ns
Vgain1 gain1 0 pwl(0 0 275n 0 275.1n {vddd})
Vgain0 gain0 0 pwl(0 {vddd} 275n {vddd} 275.1n 0)

* refreshed state of the charge-held nodes, in p1
.param ic_gn=0.5 ic_gp=0.6 ic_x=0.65 ic_ctrl=0.4 ic_cmo=0.6 ic_bst=1.45
.ic v(outp)={ic_cmo} v(outn)={ic_cmo}
.ic v(xdut.xcore_xamp_xp)={ic_x} v(xdut.xcore_xamp_xn)={ic_x}
.ic v(xdut.xcore_xamp_gpp)={ic_gp} v(xdut.xcore_xamp_gpn)={ic_gp}
.ic v(xdut.xcore_xamp_gnp)={ic_gn} v(xdut.xcore_xamp_gnn)={ic_gn}
.ic v(xdut.xcore_xamp_rtp)={ic_x} v(xdut.xcore_xamp_rtn)={ic_x}
.ic v(xdut.xcore_xamp_rbp)={ic_gp} v(xdut.xcore_xamp_rbn)={ic_gp}
.ic v(xdut.xcore_xamp_ntp)={ic_x} v(xdut.xcore_xamp_ntn)={ic_x}
.ic v(xdut.xcore_xamp_nbp)={ic_gn} v(xdut.xcore_xamp_nbn)={ic_gn}
.ic v(xdut.xcore_xcm_vctrl)={ic_ctrl}
.ic v(xdut.xcore_xcm_rtp)={ic_cmo} v(xdut.xcore_xcm_rtn)={ic_cmo}
.ic v(xdut.xcore_xcm_rbp)={ic_ctrl} v(xdut.xcore_xcm_rbn)={ic_ctrl}
.ic v(xdut.vbst)={ic_bst}

* clkgen latch in its p1 state and its pump at rest
.nodeset v(xdut.xclk_clkb)=0 v(xdut.xclk_dl1)={vddd} v(xdut.xclk_dl2)=0 v(xdut.xclk_clkd)={vddd}
.nodeset v(xdut.xclk_n1)=0 v(xdut.xclk_a1)={vddd} v(xdut.xclk_a1n)=0 v(xdut.xclk_q1b)=0
.nodeset v(xdut.xclk_n2)={vddd} v(xdut.xclk_a2)=0 v(xdut.xclk_a2n)={vddd} v(xdut.xclk_q2b)={vddd}
.nodeset v(xdut.xclk_s1)=0 v(xdut.xclk_s1b)={vddd-0.3} v(xdut.xclk_h1n)=0
.nodeset v(xdut.xclk_s2)={vddd-0.3} v(xdut.xclk_s2b)=0 v(xdut.xclk_h2n)={vddd-0.3}
.nodeset v(xdut.xclk_ta)={vddd-0.3} v(xdut.xclk_tb)={vddd} v(xdut.xclk_ba)={vddd} v(xdut.xclk_cs)={vddd} v(xdut.xclk_bb)=0

* holds for the first operating point only, as in the stage fixture
.param opfix=1
.if (opfix == 1)
Eopbst opbst 0 vol='v(xdut.xbias_vcmb)+0.8'
Ropbst xdut.vbst opbst 1k
Eopgpp opgpp 0 vol='v(xdut.xcore_xamp_xp)-v(xdut.vx_ref)+v(xdut.vbp_ref)'
Eopgpn opgpn 0 vol='v(xdut.xcore_xamp_xn)-v(xdut.vx_ref)+v(xdut.vbp_ref)'
Eopgnp opgnp 0 vol='v(xdut.xcore_xamp_xp)-v(xdut.vx_ref)+v(xdut.vbn_ref)'
Eopgnn opgnn 0 vol='v(xdut.xcore_xamp_xn)-v(xdut.vx_ref)+v(xdut.vbn_ref)'
Eopctrl opctrl 0 vol='v(xdut.vctrl_ref)+(v(outp)+v(outn))/2-v(xdut.vcmo)'
Ropgpp xdut.xcore_xamp_gpp opgpp 10meg
Ropgpn xdut.xcore_xamp_gpn opgpn 10meg
Ropgnp xdut.xcore_xamp_gnp opgnp 10meg
Ropgnn xdut.xcore_xamp_gnn opgnn 10meg
Ropctrl xdut.xcore_xcm_vctrl opctrl 10meg
.endif

* refreshed levels from that operating point
.control
op
let ic_x_value = v(xdut.xcore_xamp_xp)
let ic_gp_value = v(xdut.xcore_xamp_gpp)
let ic_gn_value = v(xdut.xcore_xamp_gnp)
let ic_ctrl_value = v(xdut.xcore_xcm_vctrl)
let ic_cmo_value = (v(outp) + v(outn)) / 2
let ic_bst_value = v(xdut.vbst) + v(xdut.xbias_vcmb) - v(xdut.xbias_brs)
alterparam ic_x = $&ic_x_value
alterparam ic_gp = $&ic_gp_value
alterparam ic_gn = $&ic_gn_value
alterparam ic_ctrl = $&ic_ctrl_value
alterparam ic_cmo = $&ic_cmo_value
alterparam ic_bst = $&ic_bst_value
alterparam opfix = 0
reset
.endc

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 0.81u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod
.endc
.end
