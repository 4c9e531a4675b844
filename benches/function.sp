pgsh function: both ranges, DC levels and range changes at several points of the period
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* held levels, differential at the source; each changes in p2, after its sample
* cycle:  0 +0.45 g1, 1 -0.45, 2 +0.30, 3 -0.15, 4 +0.12 g4, 5 -0.12, 6 +0.30 g1, 7 0,
* 8 -0.30, 9 +0.45, 10 +0.06 g4, 11 -0.15, 12 -0.45 g1
Vsp sp 0 pwl(0 {vdd/2+0.225} 60n {vdd/2+0.225} 62n {vdd/2-0.225} 160n {vdd/2-0.225} 162n {vdd/2+0.15} 260n {vdd/2+0.15}
+ 262n {vdd/2-0.075} 360n {vdd/2-0.075} 362n {vdd/2+0.06} 460n {vdd/2+0.06} 462n {vdd/2-0.06} 560n {vdd/2-0.06}
+ 562n {vdd/2+0.15} 660n {vdd/2+0.15} 662n {vdd/2} 760n {vdd/2} 762n {vdd/2-0.15} 860n {vdd/2-0.15}
+ 862n {vdd/2+0.225} 960n {vdd/2+0.225} 962n {vdd/2+0.03} 1060n {vdd/2+0.03} 1062n {vdd/2-0.075} 1160n {vdd/2-0.075}
+ 1162n {vdd/2-0.225} 1260n {vdd/2-0.225})
Vsn sn 0 pwl(0 {vdd/2-0.225} 60n {vdd/2-0.225} 62n {vdd/2+0.225} 160n {vdd/2+0.225} 162n {vdd/2-0.15} 260n {vdd/2-0.15}
+ 262n {vdd/2+0.075} 360n {vdd/2+0.075} 362n {vdd/2-0.06} 460n {vdd/2-0.06} 462n {vdd/2+0.06} 560n {vdd/2+0.06}
+ 562n {vdd/2-0.15} 660n {vdd/2-0.15} 662n {vdd/2} 760n {vdd/2} 762n {vdd/2+0.15} 860n {vdd/2+0.15}
+ 862n {vdd/2-0.225} 960n {vdd/2-0.225} 962n {vdd/2-0.03} 1060n {vdd/2-0.03} 1062n {vdd/2+0.075} 1160n {vdd/2+0.075}
+ 1162n {vdd/2+0.225} 1260n {vdd/2+0.225})

* RANGE moves at four points of the period, each direction twice: mid p1 of
* cycle 2, mid p2 of cycle 4, 1 ns before the fall in cycle 8 and 2 ns before
* the rise that ends cycle 10. ctrl moves the switches at the second rising
* edge after, so cycles 4, 5, 10 and 11 run at gain 4.
Vrange range 0 pwl(0 {vddd} 230n {vddd} 231n 0 475n 0 476n {vddd} 849n {vddd} 850n 0
+ 1098n 0 1099n {vddd})

.csparam vddd_bench={vddd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(xdut.p1a) v(inp) v(inn) v(outp) v(outn) v(range_q)
tran 0.5n 1.31u 0 2n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
* RANGE_Q names the range of each held sample
let gain = 4 - 3 * (v(range_q) gt vddd_bench/2)
let clk = v(clk)
let p1a = v(xdut.p1a)
wrdata function.txt clk p1a vid vod gain

* refreshed state: samples 1 and 10 hold the same level
meas tran first_sample find vod at=99.3n
meas tran tenth_sample find vod at=999.3n
let first_tenth_mv = 1000*(tenth_sample - first_sample)
print first_tenth_mv
.endc
.end
