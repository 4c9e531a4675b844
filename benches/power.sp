pgsh power: gain 1, full-scale sine at 10 MS/s, both supplies over 14 periods
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* 1.09375 MHz, 0.6 V peak differential
Vsp sp 0 sin({vdd/2} 0.3 1.09375meg)
Vsn sn 0 sin({vdd/2} 0.3 1.09375meg 0 0 180)

Vgain1 gain1 0 0
Vgain0 gain0 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) i(vdda) i(vddd)
tran 0.5n 1.41u 0 2n
let clk = v(clk)
let i_vdda = -i(vdda)
let i_vddd = -i(vddd)
wrdata power.txt clk i_vdda i_vddd
.endc
.end
