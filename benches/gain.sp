pgsh gain: one held sample per level in both ranges
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* differential level of each sample, changed 10 ns into the hold before it
* sample:  1 0 g1, 2 +0.6, 3 -0.6, 4 +0.3, 5 +0.15 g4, 6 -0.15, 7 0
* Full scale of both signs in each range, where the finite gain at the swing
* ends bears most, and one level between them for the line fit.
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.3}
+ 160n {vdd/2+0.3} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 360n {vdd/2+0.15} 361n {vdd/2+0.075} 460n {vdd/2+0.075} 461n {vdd/2-0.075}
+ 560n {vdd/2-0.075} 561n {vdd/2})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.3}
+ 160n {vdd/2-0.3} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 360n {vdd/2-0.15} 361n {vdd/2-0.075} 460n {vdd/2-0.075} 461n {vdd/2+0.075}
+ 560n {vdd/2+0.075} 561n {vdd/2})

* RANGE moves two rising edges ahead of sample 5, so the switches move at
* the start of its p1; ctrl follows RANGE from the fourth rising edge on,
* so sample 5 is the first that can be at gain 4
Vrange range 0 pwl(0 {vddd} 205n {vddd} 206n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 0.71u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod
.endc
.end
