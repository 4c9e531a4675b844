pgsh gain: one held sample per level in both ranges
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.5n 1n 1n 49n 100n)

* differential level of each sample, changed 10 ns into the hold before it
* sample:  1 0 g1, 2 +0.3, 3 +0.6, 4 -0.3, 5 -0.6, 6 +0.075 g4, 7 +0.15, 8 -0.075, 9 -0.15
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.15}
+ 160n {vdd/2+0.15} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 360n {vdd/2-0.15} 361n {vdd/2-0.3} 460n {vdd/2-0.3} 461n {vdd/2+0.0375}
+ 560n {vdd/2+0.0375} 561n {vdd/2+0.075} 660n {vdd/2+0.075} 661n {vdd/2-0.0375}
+ 760n {vdd/2-0.0375} 761n {vdd/2-0.075})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.15}
+ 160n {vdd/2-0.15} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 360n {vdd/2+0.15} 361n {vdd/2+0.3} 460n {vdd/2+0.3} 461n {vdd/2-0.0375}
+ 560n {vdd/2-0.0375} 561n {vdd/2-0.075} 660n {vdd/2-0.075} 661n {vdd/2+0.0375}
+ 760n {vdd/2+0.0375} 761n {vdd/2+0.075})

* RANGE moves two rising edges ahead of sample 6, so the switches move at
* the start of its p1
Vrange range 0 pwl(0 {vddd} 305n {vddd} 306n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 0.91u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod
.endc
.end
