pgsh function: all three ranges, DC levels and gain changes at several points of the period
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* held levels, differential at the source; each changes in p2, after its sample
* samples 1 to 6 at gain 1: +0.45, -0.45, +0.30, -0.15, +0.12, -0.30
* 7 and 8 at gain 4: +0.12, -0.15; 9 and 10 at gain 1: -0.30, +0.45
* 11 and 12 at gain 2: +0.30, -0.20; 13 and 14 at gain 4: +0.06, -0.12
* 15 and 16 at gain 2: +0.15, -0.30; 17 and 18 at gain 1: 0, -0.45
Vsp sp 0 pwl(0 {vdd/2+0.225}
+ 60n {vdd/2+0.225} 62n {vdd/2-0.225} 160n {vdd/2-0.225} 162n {vdd/2+0.15} 260n {vdd/2+0.15} 262n {vdd/2-0.075}
+ 360n {vdd/2-0.075} 362n {vdd/2+0.06} 460n {vdd/2+0.06} 462n {vdd/2-0.15} 560n {vdd/2-0.15} 562n {vdd/2+0.06}
+ 660n {vdd/2+0.06} 662n {vdd/2-0.075} 760n {vdd/2-0.075} 762n {vdd/2-0.15} 860n {vdd/2-0.15} 862n {vdd/2+0.225}
+ 960n {vdd/2+0.225} 962n {vdd/2+0.15} 1060n {vdd/2+0.15} 1062n {vdd/2-0.1} 1160n {vdd/2-0.1} 1162n {vdd/2+0.03}
+ 1260n {vdd/2+0.03} 1262n {vdd/2-0.06} 1360n {vdd/2-0.06} 1362n {vdd/2+0.075} 1460n {vdd/2+0.075} 1462n {vdd/2-0.15}
+ 1560n {vdd/2-0.15} 1562n {vdd/2} 1660n {vdd/2} 1662n {vdd/2-0.225})
Vsn sn 0 pwl(0 {vdd/2-0.225}
+ 60n {vdd/2-0.225} 62n {vdd/2+0.225} 160n {vdd/2+0.225} 162n {vdd/2-0.15} 260n {vdd/2-0.15} 262n {vdd/2+0.075}
+ 360n {vdd/2+0.075} 362n {vdd/2-0.06} 460n {vdd/2-0.06} 462n {vdd/2+0.15} 560n {vdd/2+0.15} 562n {vdd/2-0.06}
+ 660n {vdd/2-0.06} 662n {vdd/2+0.075} 760n {vdd/2+0.075} 762n {vdd/2+0.15} 860n {vdd/2+0.15} 862n {vdd/2-0.225}
+ 960n {vdd/2-0.225} 962n {vdd/2-0.15} 1060n {vdd/2-0.15} 1062n {vdd/2+0.1} 1160n {vdd/2+0.1} 1162n {vdd/2-0.03}
+ 1260n {vdd/2-0.03} 1262n {vdd/2+0.06} 1360n {vdd/2+0.06} 1362n {vdd/2-0.075} 1460n {vdd/2-0.075} 1462n {vdd/2+0.15}
+ 1560n {vdd/2+0.15} 1562n {vdd/2} 1660n {vdd/2} 1662n {vdd/2+0.225})

* GAIN moves six times, once in each direction between each pair of ranges,
* at four points of the period: mid p1 (230 ns: 4, 625 ns: 2, 1230 ns: 1),
* mid p2 (475 ns: 1), 1 ns before the fall (849 ns: 2 to 4, both bits) and
* 2 ns before the rise (1098 ns: 4 to 2, both bits). ctrl moves the switches
* at the fourth rising edge after each change, so every range holds two
* samples from sample 7 on.
Vgain1 gain1 0 pwl(0 0 230n 0 230.1n {vddd} 475n {vddd} 475.1n 0 849n 0 849.1n {vddd} 1098n {vddd} 1098.1n 0)
Vgain0 gain0 0 pwl(0 0 625n 0 625.1n {vddd} 849n {vddd} 849.1n 0 1098n 0 1098.1n {vddd} 1230n {vddd} 1230.1n 0)

.csparam vddd_bench={vddd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(xdut.p1a) v(inp) v(inn) v(outp) v(outn) v(gain_q1) v(gain_q0)
tran 0.5n 1.81u 0 2n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
* GAIN_Q names the range of each held sample
let gain = 1 + (v(gain_q0) gt vddd_bench/2) + 3 * (v(gain_q1) gt vddd_bench/2)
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
