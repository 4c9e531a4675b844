pgsh function: both ranges, DC levels and a range change in each direction
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.5n 1n 1n 49n 100n)

* held levels, differential at the source; each changes in p2, after its sample
* cycle:  0 +0.45 g1, 1 -0.45, 2 +0.30, 3 -0.15, 4 0, 5 +0.12 g4, 6 -0.12, 7 +0.06, 8 -0.30 g1, 9 +0.45, 10 -0.45
Vsp sp 0 pwl(0 {vdd/2+0.225} 60n {vdd/2+0.225} 62n {vdd/2-0.225} 160n {vdd/2-0.225} 162n {vdd/2+0.15}
+ 260n {vdd/2+0.15} 262n {vdd/2-0.075} 360n {vdd/2-0.075} 362n {vdd/2} 460n {vdd/2} 462n {vdd/2+0.06}
+ 560n {vdd/2+0.06} 562n {vdd/2-0.06} 660n {vdd/2-0.06} 662n {vdd/2+0.03} 760n {vdd/2+0.03} 762n {vdd/2-0.15}
+ 860n {vdd/2-0.15} 862n {vdd/2+0.225} 960n {vdd/2+0.225} 962n {vdd/2-0.225})
Vsn sn 0 pwl(0 {vdd/2-0.225} 60n {vdd/2-0.225} 62n {vdd/2+0.225} 160n {vdd/2+0.225} 162n {vdd/2-0.15}
+ 260n {vdd/2-0.15} 262n {vdd/2+0.075} 360n {vdd/2+0.075} 362n {vdd/2} 460n {vdd/2} 462n {vdd/2-0.06}
+ 560n {vdd/2-0.06} 562n {vdd/2+0.06} 660n {vdd/2+0.06} 662n {vdd/2-0.03} 760n {vdd/2-0.03} 762n {vdd/2+0.15}
+ 860n {vdd/2+0.15} 862n {vdd/2-0.225} 960n {vdd/2-0.225} 962n {vdd/2+0.225})

* gain 1 at first, gain 4 for cycles 5 to 7; RANGE moves early in p1
Vrange range 0 pwl(0 {vddd} 505n {vddd} 506n 0 805n 0 806n {vddd})

.csparam vddd_bench={vddd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4

save v(clk) v(xdut.p1a) v(inp) v(inn) v(outp) v(outn) v(range)
tran 0.1n 1.1u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let gain = 4 - 3 * (v(range) gt vddd_bench/2)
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
