pgsh gain: held samples at full scale of both signs in each of the three ranges
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* differential level of each sample, changed 10 ns into the hold before it
* samples 1 to 4 at gain 1: 0, +0.6, -0.6, +0.3
* samples 5 and 6 at gain 2: +0.3, -0.3
* samples 7 and 8 at gain 4: +0.15, -0.15
* Every range ends on a level other than 0, so a range that starts a sample
* early or late shows in the fit.
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.3}
+ 160n {vdd/2+0.3} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 460n {vdd/2+0.15} 461n {vdd/2-0.15} 560n {vdd/2-0.15} 561n {vdd/2+0.075}
+ 660n {vdd/2+0.075} 661n {vdd/2-0.075})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.3}
+ 160n {vdd/2-0.3} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 460n {vdd/2-0.15} 461n {vdd/2+0.15} 560n {vdd/2+0.15} 561n {vdd/2-0.075}
+ 660n {vdd/2-0.075} 661n {vdd/2+0.075})

* GAIN is 1 (gain 2) from the start and 2 (gain 4) from 275 ns, in the hold
* of sample 3. RST_N is released at 3 ns (stage.inc), and ctrl moves the
* switches at the fourth rising edge after the release or a change, so
* samples 1 to 4 are at gain 1, the first gain-2 sample is the fifth and the
* first gain-4 sample the seventh.
Vgain1 gain1 0 pwl(0 0 275n 0 275.1n {vddd})
Vgain0 gain0 0 pwl(0 {vddd} 275n {vddd} 275.1n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 0.81u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata gain.txt clk vod
.endc
.end
