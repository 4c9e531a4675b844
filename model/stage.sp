pgsh model: the stage on the steps that the model runs
.include header.spice
.include cells.spice
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* Vsp, Vsn, Vgain1 and Vgain0, and the stop time, written by model/bench.py
* from its step list, which the model runs too
.include stimulus.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn) v(gain_q1) v(gain_q0)
tran 0.5n $&stop_time 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
let gain_q1 = v(gain_q1)
let gain_q0 = v(gain_q0)
wrdata stage.txt clk vod gain_q1 gain_q0
.endc
.end
