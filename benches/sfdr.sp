pgsh sfdr: gain 1, 1.09375 MHz at full scale, 4 settling samples and a 64-sample record
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s, so the tone falls in bin 7 of 64
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* 0.6 V peak differential
Vsp sp 0 sin({vdd/2} 0.3 1.09375meg)
Vsn sn 0 sin({vdd/2} 0.3 1.09375meg 0 0 180)

Vgain1 gain1 0 0
Vgain0 gain0 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 6.81u 0 2n
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata sfdr.txt clk vod
.endc
.end
