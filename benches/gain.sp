pgsh gain: held samples at full scale of both signs in each of the three ranges
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* differential level of each sample, changed 10 ns into the hold before it
* samples 1 to 6 at gain 1: 0, +0.6, -0.6, +0.3, 0, -0.3
* samples 7 to 9 at gain 2: +0.3, 0, -0.3
* samples 10 to 12 at gain 4: +0.15, -0.15, 0
* The gain-1 and gain-2 runs end on a level other than 0, so a range that
* starts a sample early shows in the fit.
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.3}
+ 160n {vdd/2+0.3} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 360n {vdd/2+0.15} 361n {vdd/2} 460n {vdd/2} 461n {vdd/2-0.15}
+ 560n {vdd/2-0.15} 561n {vdd/2+0.15} 660n {vdd/2+0.15} 661n {vdd/2}
+ 760n {vdd/2} 761n {vdd/2-0.15} 860n {vdd/2-0.15} 861n {vdd/2+0.075}
+ 960n {vdd/2+0.075} 961n {vdd/2-0.075} 1060n {vdd/2-0.075} 1061n {vdd/2})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.3}
+ 160n {vdd/2-0.3} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 360n {vdd/2-0.15} 361n {vdd/2} 460n {vdd/2} 461n {vdd/2+0.15}
+ 560n {vdd/2+0.15} 561n {vdd/2-0.15} 660n {vdd/2-0.15} 661n {vdd/2}
+ 760n {vdd/2} 761n {vdd/2+0.15} 860n {vdd/2+0.15} 861n {vdd/2-0.075}
+ 960n {vdd/2-0.075} 961n {vdd/2+0.075} 1060n {vdd/2+0.075} 1061n {vdd/2})

* GAIN is 1 (gain 2) from the start and 2 (gain 4) from 550 ns. RST_N is
* released at 3 ns (stage.inc), ctrl leaves reset at the second rising edge and
* moves the switches at the fourth edge after a change, so samples 1 to 6 are
* at gain 1, the first gain-2 sample is the seventh and the first gain-4
* sample the tenth.
Vgain1 gain1 0 pwl(0 0 550n 0 550.1n {vddd})
Vgain0 gain0 0 pwl(0 {vddd} 550n {vddd} 550.1n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 1.21u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod
.endc
.end
