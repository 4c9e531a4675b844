pgsh startup20: supplies ramp from zero charge with the clock running at 20 MS/s, gain 1, +0.6 V input
.include circuit/pgsh.sp

* The fixture of stage.inc is repeated here with ramped sources, because its .ic lines
* would preset the charge-held nodes that this bench must start from zero.
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
Ibias vdda ibias pwl(0 0 100n 10u)

* 1 ns CLK edges at the pin, as in stage.inc
Xclkbuf clkbuf clkin vddd 0 sg13g2_buf_4
Rclk clkbuf clk 450
Cclk clk 0 1p

Rsp sp inp 50
Rsn sn inn 50

* reset held until the supplies are up
Vrst rst_n 0 pwl(0 0 110.9n 0 111n {vddd})

Xdut vdda vddd 0 inp inn outp outn clk gain1 gain0 rst_n gain_q1 gain_q0 ibias pgsh

* next stage, 2 pF a side
Xloadp outp 0 cap_cmim w=36.5u l=36.5u
Xloadn outn 0 cap_cmim w=36.5u l=36.5u

* 20 MS/s from t=0
Vclk clkin 0 pulse({vddd} 0 24.8n 0.4n 0.4n 24.6n 50n)

* +0.6 V differential, ramping with the supplies
Vsp sp 0 pwl(0 0 100n {vdd/2+0.3})
Vsn sn 0 pwl(0 0 100n {vdd/2-0.3})

* gain 1
Vgain1 gain1 0 0
Vgain0 gain0 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

* No .ic and uic, so every node starts at 0 V. The run ends 10 ns past 1.1 us to close the last hold,
* so a start-up slower than about 0.95 us fails the row although its limit is 5 us.
save v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.xbias.vcmb) v(xdut.vbst) v(xdut.xbias.brs)
+ v(xdut.vx_ref) v(xdut.vbp_ref) v(xdut.vctrl_ref)
+ v(xdut.xcore.xamp_xp) v(xdut.xcore.xamp_xn) v(xdut.xcore.xamp_gpp) v(xdut.xcore.xamp_gpn)
+ v(xdut.xcore.xamp_rtp) v(xdut.xcore.xamp_rtn) v(xdut.xcore.xamp_rbp) v(xdut.xcore.xamp_rbn)
+ v(xdut.xcore.xcm_vctrl) v(xdut.xcore.xcm_rtp) v(xdut.xcore.xcm_rtn) v(xdut.xcore.xcm_rbp) v(xdut.xcore.xcm_rbn)
tran 0.5n 1.11u 0 2n uic

let clk = v(clk)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata startup20.txt clk vod voc

* charge-held nodes, for diagnosis
let vcmo = v(xdut.vcmo)
let vcmb = v(xdut.xbias.vcmb)
let vbst = v(xdut.vbst)
let ls_ref = v(xdut.vx_ref) - v(xdut.vbp_ref)
let lsp = v(xdut.xcore.xamp_xp) - v(xdut.xcore.xamp_gpp)
let lsn = v(xdut.xcore.xamp_xn) - v(xdut.xcore.xamp_gpn)
let lsrp = v(xdut.xcore.xamp_rtp) - v(xdut.xcore.xamp_rbp)
let lsrn = v(xdut.xcore.xamp_rtn) - v(xdut.xcore.xamp_rbn)
let vctrl = v(xdut.xcore.xcm_vctrl)
let vctrl_ref = v(xdut.vctrl_ref)
let cmrp = v(xdut.xcore.xcm_rtp) - v(xdut.xcore.xcm_rbp)
let cmrn = v(xdut.xcore.xcm_rtn) - v(xdut.xcore.xcm_rbn)
wrdata startup20_nodes.txt clk voc vcmo vcmb vbst ls_ref lsp lsn lsrp lsrn vctrl vctrl_ref cmrp cmrn

* boost and CMFB at the last sample
meas tran vbst_end find v(xdut.vbst) at=1.0998u > /dev/null
meas tran vcmb_end find v(xdut.xbias.vcmb) at=1.0998u > /dev/null
meas tran rs_end find v(xdut.xbias.brs) at=1.0998u > /dev/null
meas tran voc_end find voc at=1.0998u > /dev/null
meas tran vcmo_end find v(xdut.vcmo) at=1.0998u > /dev/null
meas tran vctrl_end find v(xdut.xcore.xcm_vctrl) at=1.0998u > /dev/null
meas tran vctrl_ref_end find v(xdut.vctrl_ref) at=1.0998u > /dev/null
let vbst_end_v = vbst_end
let regulation_mv = 1000 * (rs_end - vcmb_end)
let cm_offset_mv = 1000 * (voc_end - vcmo_end)
let vctrl_offset_mv = 1000 * (vctrl_end - vctrl_ref_end)

* last time VBST is more than 2% off its final value
let off = abs(vbst - vbst_end) gt 0.02 * vbst_end
let vbst_up_us = 1e6 * vecmax(time * off)

print vbst_end_v regulation_mv vbst_up_us cm_offset_mv vctrl_offset_mv
.endc
.end
