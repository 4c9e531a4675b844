* clkgen block bench: shortest non-overlap of the switch phases and the boost level

Vddd vddd 0 {vddd}
Vdda vdda 0 {vdd}

* boost reference from the bias block
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

* CLK from a kit buffer through 450 ohm into 1 pF, 1 ns from 10 to 90% at
* the pin, as in the stage decks; it starts high, so the operating point is
* taken in p1
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)
Xbuf clkbuf clkin vddd 0 sg13g2_buf_4
Rclk clkbuf clk 450
Cclk clk 0 1p

Xdut vddd 0 clk vbst vctl p1 p1b p1a p2 p2b p1h p2h cki clkgen

* switch gate loads and wiring, as in the clkgen bench
XL1h 0 p1h 0 0 sg13_lv_nmos w=60u l=0.13u ng=6
XL2h 0 p2h 0 0 sg13_lv_nmos w=40u l=0.13u ng=4
XL1a 0 p1a 0 0 sg13_lv_nmos w=24u l=0.13u ng=4
XL1b vddd p1b vddd vddd sg13_lv_pmos w=80u l=0.13u ng=8
XL2b vddd p2b vddd vddd sg13_lv_pmos w=40u l=0.13u ng=4
XL1 0 p1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL2 0 p2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XLck 0 cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XW1h p1h 0 cparasitic c=20f
XW2h p2h 0 cparasitic c=20f
XW1a p1a 0 cparasitic c=20f
XW1b p1b 0 cparasitic c=20f
XW2b p2b 0 cparasitic c=20f
XW1 p1 0 cparasitic c=20f
XW2 p2 0 cparasitic c=20f

* latch in its p1 state and the pump at rest
.nodeset v(xdut.clkb)=0 v(xdut.dl1)={vddd} v(xdut.dl2)=0 v(xdut.clkd)={vddd}
.nodeset v(xdut.n1)=0 v(xdut.a1)={vddd} v(xdut.a1n)=0 v(xdut.q1b)=0
.nodeset v(xdut.n2)={vddd} v(xdut.a2)=0 v(xdut.a2n)={vddd} v(xdut.q2b)={vddd}
.nodeset v(xdut.s1)=0 v(xdut.s1b)={vddd-0.3} v(xdut.h1n)=0
.nodeset v(xdut.s2)={vddd-0.3} v(xdut.s2b)=0 v(xdut.h2n)={vddd-0.3}
.nodeset v(xdut.ta)={vddd-0.3} v(xdut.tb)={vddd} v(xdut.ba)={vddd} v(xdut.cs)={vddd} v(xdut.bb)=0

* VBST starts where the replica's source sits on VCMB, taken from a first
* operating point in which VBST is held through 1 kohm, because with the
* pump at rest the boosted drivers leave that point to the transient
* fallback at ss, -40 C, 1.08 V
.param opfix=1 ic_bst=1.45
.ic v(vbst)={ic_bst}
.if (opfix == 1)
Eopbst opbst 0 vol='v(xbias.vcmb)+0.8'
Ropbst vbst opbst 1k
.endif

.control
set num_threads=1
op
let ic_bst_value = v(vbst) + v(xbias.vcmb) - v(xbias.brs)
alterparam ic_bst = $&ic_bst_value
alterparam opfix = 0
reset

save v(vddd) v(vbst) v(p1) v(p1b) v(p1a) v(p1h) v(p2) v(p2b) v(p2h)
tran 10p 2u 0 250p

* boost level over the last 0.5 us, and its drift from the 0.5 us before
meas tran vbst_v avg v(vbst) from=1.5u to=2u > /dev/null
meas tran vbst_early avg v(vbst) from=1u to=1.5u > /dev/null
meas tran vbst_hi max v(vbst) from=1.5u to=2u > /dev/null
meas tran vbst_lo min v(vbst) from=1.5u to=2u > /dev/null
let vbst_drift_mv = (vbst_v - vbst_early) * 1000
let vbst_ripple_mv = (vbst_hi - vbst_lo) * 1000

* Non-overlap at half swing (VDDD/2, or VBST/2 for the boosted phases): from
* the last phase of one side that turns off to the first of the other side
* that turns on, at both ends of p1 over the last eight periods
let vh = v(vddd)[length(time) - 1] / 2
let bh = vbst_v / 2
let gap = 1
let k = 0
while k lt 8
  let t_end1 = 1.1u + k * 100n + 49n
  let t_end2 = t_end1 + 50n
  meas tran off1 when v(p1)=vh fall=1 td=$&t_end1 > /dev/null
  meas tran off1h when v(p1h)=bh fall=1 td=$&t_end1 > /dev/null
  meas tran off1b when v(p1b)=vh rise=1 td=$&t_end1 > /dev/null
  meas tran off1a when v(p1a)=vh fall=1 td=$&t_end1 > /dev/null
  meas tran on2 when v(p2)=vh rise=1 td=$&t_end1 > /dev/null
  meas tran on2h when v(p2h)=bh rise=1 td=$&t_end1 > /dev/null
  meas tran on2b when v(p2b)=vh fall=1 td=$&t_end1 > /dev/null
  let gap = min(gap, min(on2, min(on2h, on2b)) - max(max(off1, off1h), max(off1b, off1a)))
  meas tran off2 when v(p2)=vh fall=1 td=$&t_end2 > /dev/null
  meas tran off2h when v(p2h)=bh fall=1 td=$&t_end2 > /dev/null
  meas tran off2b when v(p2b)=vh rise=1 td=$&t_end2 > /dev/null
  meas tran on1 when v(p1)=vh rise=1 td=$&t_end2 > /dev/null
  meas tran on1h when v(p1h)=bh rise=1 td=$&t_end2 > /dev/null
  meas tran on1b when v(p1b)=vh fall=1 td=$&t_end2 > /dev/null
  meas tran on1a when v(p1a)=vh rise=1 td=$&t_end2 > /dev/null
  let gap = min(gap, min(min(on1, on1h), min(on1b, on1a)) - max(off2, max(off2h, off2b)))
  let k = k + 1
end
let nonoverlap_min_ns = gap * 1e9

* P1 and P2 alone, as the stage's clkgen bench reads them
meas tran p12 trig v(p1) val=vh fall=1 td=1.849u targ v(p2) val=vh rise=1 td=1.849u > /dev/null
meas tran p21 trig v(p2) val=vh fall=1 td=1.899u targ v(p1) val=vh rise=1 td=1.899u > /dev/null
let nonoverlap_p_ns = min(p12, p21) * 1e9
let nonoverlap_p_max_ns = max(p12, p21) * 1e9

print nonoverlap_min_ns nonoverlap_p_ns nonoverlap_p_max_ns vbst_v vbst_drift_mv vbst_ripple_mv
.endc

.end
