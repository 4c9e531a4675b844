pgsh gaphigh: CLK held high for 5 us after 0.5 us of sampling, then restarted, gain 1, +0.6 V input
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s, with CLK high from 0.5 us to the restart at 5.55 us
* The gate changes in the middle of a high phase, so it leaves no glitch on clkin.
Vrun run 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)
Vgate gate 0 pwl(0 1 520n 1 521n 0 5520n 0 5521n 1)
Bclk clkin 0 v = v(run) * v(gate) + {vddd} * (1 - v(gate))

* +0.6 V differential
Vsp sp 0 {vdd/2+0.3}
Vsn sn 0 {vdd/2-0.3}

* gain 1
Vgain1 gain1 0 0
Vgain0 gain0 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.xbias.vcmb) v(xdut.vbst) v(xdut.p1h) v(xdut.p2h)
+ v(xdut.vx_ref) v(xdut.vbp_ref) v(xdut.vctrl_ref)
+ v(xdut.xcore.xamp_xp) v(xdut.xcore.xamp_xn) v(xdut.xcore.xamp_gpp) v(xdut.xcore.xamp_gpn)
+ v(xdut.xcore.xcm_vctrl)
tran 0.5n 6.51u 0 2n

let clk = v(clk)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata gaphigh.txt clk vod voc

* charge-held nodes, for diagnosis
let vcmo = v(xdut.vcmo)
let vcmb = v(xdut.xbias.vcmb)
let vbst = v(xdut.vbst)
let p1h = v(xdut.p1h)
let p2h = v(xdut.p2h)
let ls_ref = v(xdut.vx_ref) - v(xdut.vbp_ref)
let lsp = v(xdut.xcore.xamp_xp) - v(xdut.xcore.xamp_gpp)
let lsn = v(xdut.xcore.xamp_xn) - v(xdut.xcore.xamp_gpn)
let vctrl = v(xdut.xcore.xcm_vctrl)
let vctrl_ref = v(xdut.vctrl_ref)
wrdata gaphigh_nodes.txt clk voc vcmo vcmb vbst p1h p2h ls_ref lsp lsn vctrl vctrl_ref

* boost sag over the gap
meas tran vbst_before find v(xdut.vbst) at=0.4998u > /dev/null
meas tran vbst_low min v(xdut.vbst) from=0.5u to=6.5u > /dev/null
let vbst_before_v = vbst_before
let vbst_min_v = vbst_low

* last time after the restart that VBST is more than 2% below its level before the gap
let low = (vbst lt 0.98 * vbst_before) * (time gt 5.55u)
let vbst_back_us = 1e6 * max(vecmax(time * low) - 5.55u, 0)

print vbst_before_v vbst_min_v vbst_back_us
.endc
.end
