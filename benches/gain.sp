pgsh gain: one held sample per level in both ranges
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.5n 1n 1n 49n 100n)

* differential level of each sample, changed 10 ns into the hold before it
* sample:  1 0 g1, 2 +0.3, 3 +0.6, 4 -0.3, 5 -0.6, 6 +0.075 g4, 7 +0.15, 8 -0.075, 9 -0.15, 10 0 g1, 11 0 g4
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.15}
+ 160n {vdd/2+0.15} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 360n {vdd/2-0.15} 361n {vdd/2-0.3} 460n {vdd/2-0.3} 461n {vdd/2+0.0375}
+ 560n {vdd/2+0.0375} 561n {vdd/2+0.075} 660n {vdd/2+0.075} 661n {vdd/2-0.0375}
+ 760n {vdd/2-0.0375} 761n {vdd/2-0.075} 860n {vdd/2-0.075} 861n {vdd/2})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.15}
+ 160n {vdd/2-0.15} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 360n {vdd/2+0.15} 361n {vdd/2+0.3} 460n {vdd/2+0.3} 461n {vdd/2-0.0375}
+ 560n {vdd/2-0.0375} 561n {vdd/2-0.075} 660n {vdd/2-0.075} 661n {vdd/2+0.0375}
+ 760n {vdd/2+0.0375} 761n {vdd/2+0.075} 860n {vdd/2+0.075} 861n {vdd/2})

* RANGE moves 5 ns into p1 of samples 6, 10 and 11
Vrange range 0 pwl(0 {vddd} 505n {vddd} 506n 0 905n 0 906n {vddd} 1005n {vddd} 1006n 0)

.csparam vddd_bench={vddd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=1e-4

save v(clk) v(outp) v(outn)
tran 0.1n 1.11u
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod

* refreshed-state check, gain 1 at 0 V in samples 1 and 10
let clk_middle = vddd_bench / 2
meas tran held_first find vod when clk=$&clk_middle rise=1
meas tran held_tenth find vod when clk=$&clk_middle rise=10
let first_tenth_mv = 1e3 * (held_tenth - held_first)
print first_tenth_mv
.endc
.end
