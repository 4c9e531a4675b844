* clkgen bench: phases, boost start-up and device stress

* supplies
* The clkgen has its own supply source so that power_mw leaves out the clock buffer and the loads.
Vdut vdut 0 PWL(0 0 0.2u {vddd})
Vaux vaux 0 PWL(0 0 0.2u {vddd})
Vana vana 0 PWL(0 0 0.2u {vdd})

* boost reference from the bias block
Ibias vana ibias PWL(0 0 0.2u 10u)
Xbias vana 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

* clock
Vclk clkin 0 PULSE(0 {vddd} 25.3n 0.4n 0.4n 49.6n 100n)
* 1 ns from 10 to 90% at the pin, as in the stage decks
Xbuf clkbuf clkin vaux 0 sg13g2_buf_4
Rclk clkbuf clk 450
Cclk clk 0 1p

Xdut vdut 0 clk vbst vctl p1 p1b p1a p2 p2b p1h p2h cki clkgen

* switch gate loads
XL1h 0 p1h 0 0 sg13_lv_nmos w=60u l=0.13u ng=6
XL2h 0 p2h 0 0 sg13_lv_nmos w=40u l=0.13u ng=4
XL1a 0 p1a 0 0 sg13_lv_nmos w=24u l=0.13u ng=4
XL1b vaux p1b vaux vaux sg13_lv_pmos w=80u l=0.13u ng=8
XL2b vaux p2b vaux vaux sg13_lv_pmos w=40u l=0.13u ng=4
XL1 0 p1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
* ctrl's clock pins
XLck 0 cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XL2 0 p2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XW1h p1h 0 cparasitic c=20f
XW2h p2h 0 cparasitic c=20f
XW1a p1a 0 cparasitic c=20f
XW1b p1b 0 cparasitic c=20f
XW2b p2b 0 cparasitic c=20f
XW1 p1 0 cparasitic c=20f
XW2 p2 0 cparasitic c=20f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdut) v(xbias.vcmb) v(xbias.brs) v(clk) v(p1) v(p1b) v(p1a) v(p2) v(p2b) v(p1h) v(p2h) i(vdut)
+ v(vbst) v(xdut.ta) v(xdut.tb) v(xdut.ba) v(xdut.bb) v(xdut.s1) v(xdut.s1b) v(xdut.s2) v(xdut.s2b)
+ v(xdut.h1n) v(xdut.h2n) v(xdut.a1) v(xdut.n1) v(xdut.a2) v(xdut.n2) v(xdut.vctl) v(xdut.cs) v(xdut.q1b) v(xdut.q2b)
tran 10p 4u 0 250p

* steady-state window
let tw0 = 3u
let tw1 = 4u
let vs = v(vdut)[length(time)-1]
let half = vs/2
meas tran vbst_avg avg v(vbst) from=3u to=4u > /dev/null
meas tran vbst_hi max v(vbst) from=3u to=4u > /dev/null
meas tran vbst_lo min v(vbst) from=3u to=4u > /dev/null
let vbst_v = vbst_avg
let vbst_ripple_mv = (vbst_hi - vbst_lo)*1000

* start-up: last time VBST is off its final value by more than 5%
let off = abs(v(vbst) - vbst_avg) gt 0.05*vbst_avg
let vbst_up_us = (vecmax(time*off) - 0.2u)*1e6

* non-overlap, mid-high window then mid-low window
meas tran no12 trig v(p1) val=half fall=1 td=3.05u targ v(p2) val=half rise=1 td=3.05u > /dev/null
meas tran no21 trig v(p2) val=half fall=1 td=3.1u targ v(p1) val=half rise=1 td=3.1u > /dev/null
let nonoverlap_min_ns = 1e9*min(no12, no21)
let nonoverlap_max_ns = 1e9*max(no12, no21)

* P2 width
meas tran p2w trig v(p2) val=half rise=1 td=3.05u targ v(p2) val=half fall=1 td=3.05u > /dev/null
let p2_width_ns = 1e9*p2w

* P1A lead over P1, P1B and P1H on every cycle
let hh = vbst_avg/2
let lead = 1
let k = 1
while k le 36
  meas tran ta when v(p1a)=half fall=$&k td=0.2u > /dev/null
  meas tran t1 when v(p1)=half fall=1 td=$&ta > /dev/null
  meas tran t1b when v(p1b)=half rise=1 td=$&ta > /dev/null
  meas tran t1h when v(p1h)=hh fall=1 td=$&ta > /dev/null
  let lead = min(lead, min(t1 - ta, min(t1b - ta, t1h - ta)))
  let k = k + 1
end
let p1a_lead_ns = 1e9*lead

* 10-90% edges
let lo = 0.1*vs
let hi = 0.9*vs
let blo = 0.1*vbst_avg
let bhi = 0.9*vbst_avg
let edge = 0
foreach node p1 p1b p1a p2 p2b
  meas tran er trig v($node) val=lo rise=1 td=3u targ v($node) val=hi rise=1 td=3u > /dev/null
  meas tran ef trig v($node) val=hi fall=1 td=3u targ v($node) val=lo fall=1 td=3u > /dev/null
  let edge = max(edge, max(er, ef))
end
foreach node p1h p2h
  meas tran er trig v($node) val=blo rise=1 td=3u targ v($node) val=bhi rise=1 td=3u > /dev/null
  meas tran ef trig v($node) val=bhi fall=1 td=3u targ v($node) val=blo fall=1 td=3u > /dev/null
  let edge = max(edge, max(er, ef))
end
let edge_max_ns = 1e9*edge

* largest voltage across two terminals of any device on a boosted node
let vmax_v = 0
let odd = 1
foreach node v(vbst) 0 v(vbst) v(vdut) v(vbst) v(xbias.brs)
+ v(xdut.s1) 0 v(xdut.s1) v(xdut.a1) v(xdut.s1b) 0 v(xdut.s1b) v(xdut.n1) v(xdut.s1) v(xdut.s1b) v(xdut.s1) v(vbst) v(xdut.s1b) v(vbst)
+ v(xdut.h1n) v(xdut.s1b) v(xdut.h1n) v(vbst) v(xdut.h1n) 0 v(p1h) v(xdut.h1n) v(p1h) v(vbst) v(p1h) 0
+ v(xdut.s2) 0 v(xdut.s2) v(xdut.a2) v(xdut.s2b) 0 v(xdut.s2b) v(xdut.n2) v(xdut.s2) v(xdut.s2b) v(xdut.s2) v(vbst) v(xdut.s2b) v(vbst)
+ v(xdut.h2n) v(xdut.s2b) v(xdut.h2n) v(vbst) v(xdut.h2n) 0 v(p2h) v(xdut.h2n) v(p2h) v(vbst) v(p2h) 0
+ v(xdut.ta) v(vbst) v(xdut.ta) v(xdut.h1n) v(xdut.ta) v(xdut.h2n) v(xdut.ta) v(vdut) v(xdut.h2n) v(vdut) v(xdut.ta) v(xdut.ba)
+ v(xdut.tb) v(vbst) v(xdut.tb) v(xdut.h2n) v(xdut.tb) v(xdut.h1n) v(xdut.tb) v(vdut) v(xdut.h1n) v(vdut) v(xdut.tb) v(xdut.bb)
+ v(xdut.ba) v(xdut.h1n) v(xdut.ba) v(xdut.cs) v(xdut.ba) v(vdut) v(xdut.h1n) v(xdut.cs) v(xdut.ba) v(xdut.q1b) v(xdut.ba) 0
+ v(xdut.bb) v(xdut.h2n) v(xdut.bb) v(xdut.cs) v(xdut.bb) v(vdut) v(xdut.h2n) v(xdut.cs) v(xdut.bb) v(xdut.q2b) v(xdut.bb) 0
  if odd = 1
    set first = $node
    let odd = 0
  else
    let pair = vecmax(abs($first - $node))
    if pair gt vmax_v
      let vmax_v = pair
      set worst = "$first $node"
    end
    let odd = 1
  end
end

* clkgen power
meas tran idd avg i(vdut) from=3u to=4u > /dev/null
let power_mw = -idd*vs*1000

print nonoverlap_min_ns nonoverlap_max_ns p1a_lead_ns p2_width_ns edge_max_ns
print vbst_v vbst_ripple_mv vbst_up_us vmax_v power_mw
echo largest stress across $worst
.endc

.end
