pgsh startup20: supplies ramp from zero charge with the clock running at 20 MS/s, gain 1, +0.6 V input
.include circuit/pgsh.sp

* The fixture of stage.inc is repeated here with ramped sources, because its .ic lines
* would preset the charge-held nodes that this bench must start from zero.
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})
Ibias vdda ibias pwl(0 0 100n 10u)

Xclkbuf clk clkin vddd 0 sg13g2_buf_4

Rsp sp inp 50
Rsn sn inn 50

Xdut vdda vddd 0 inp inn outp outn clk range ibias pgsh

* next stage, 2 pF a side
Xloadp outp 0 cap_cmim w=36.5u l=36.5u
Xloadn outn 0 cap_cmim w=36.5u l=36.5u

* 20 MS/s from t=0
Vclk clkin 0 pulse({vddd} 0 24.5n 1n 1n 24n 50n)

* +0.6 V differential, ramping with the supplies
Vsp sp 0 pwl(0 0 100n {vdd/2+0.3})
Vsn sn 0 pwl(0 0 100n {vdd/2-0.3})

* gain 1
Vrange range 0 pwl(0 0 100n {vddd})

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4

* No .ic and uic, so every node starts at 0 V. The run ends 10 ns past 3 us to close the last hold.
save v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.vbref) v(xdut.xclk.vbst)
+ v(xdut.vbn_ref) v(xdut.vbp_ref) v(xdut.vctrl_ref)
+ v(xdut.xcore.xamp.xp) v(xdut.xcore.xamp.xn) v(xdut.xcore.xamp.gpp) v(xdut.xcore.xamp.gpn)
+ v(xdut.xcore.xamp.rtp) v(xdut.xcore.xamp.rtn) v(xdut.xcore.xamp.rbp) v(xdut.xcore.xamp.rbn)
+ v(xdut.xcore.xcm.vctrl) v(xdut.xcore.xcm.rtp) v(xdut.xcore.xcm.rtn) v(xdut.xcore.xcm.rbp) v(xdut.xcore.xcm.rbn)
tran 0.1n 3.01u uic

let clk = v(clk)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
wrdata startup20.txt clk vod voc

* charge-held nodes, for diagnosis
let vcmo = v(xdut.vcmo)
let vbref = v(xdut.vbref)
let vbst = v(xdut.xclk.vbst)
let ls_ref = v(xdut.vbn_ref) - v(xdut.vbp_ref)
let lsp = v(xdut.xcore.xamp.xp) - v(xdut.xcore.xamp.gpp)
let lsn = v(xdut.xcore.xamp.xn) - v(xdut.xcore.xamp.gpn)
let lsrp = v(xdut.xcore.xamp.rtp) - v(xdut.xcore.xamp.rbp)
let lsrn = v(xdut.xcore.xamp.rtn) - v(xdut.xcore.xamp.rbn)
let vctrl = v(xdut.xcore.xcm.vctrl)
let vctrl_ref = v(xdut.vctrl_ref)
let cmrp = v(xdut.xcore.xcm.rtp) - v(xdut.xcore.xcm.rbp)
let cmrn = v(xdut.xcore.xcm.rtn) - v(xdut.xcore.xcm.rbn)
wrdata startup20_nodes.txt clk voc vcmo vbref vbst ls_ref lsp lsn lsrp lsrn vctrl vctrl_ref cmrp cmrn

* boost and CMFB at the last sample
meas tran vbst_end find v(xdut.xclk.vbst) at=2.9998u > /dev/null
meas tran vbref_end find v(xdut.vbref) at=2.9998u > /dev/null
meas tran voc_end find voc at=2.9998u > /dev/null
meas tran vcmo_end find v(xdut.vcmo) at=2.9998u > /dev/null
meas tran vctrl_end find v(xdut.xcore.xcm.vctrl) at=2.9998u > /dev/null
meas tran vctrl_ref_end find v(xdut.vctrl_ref) at=2.9998u > /dev/null
let vbst_end_v = vbst_end
let vbst_target_v = 2.25 * vbref_end
let cm_offset_mv = 1000 * (voc_end - vcmo_end)
let vctrl_offset_mv = 1000 * (vctrl_end - vctrl_ref_end)

* last time VBST is more than 2% off its final value
let off = abs(vbst - vbst_end) gt 0.02 * vbst_end
let vbst_up_us = 1e6 * vecmax(time * off)

print vbst_end_v vbst_target_v vbst_up_us cm_offset_mv vctrl_offset_mv
.endc
.end
