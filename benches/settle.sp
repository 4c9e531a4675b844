pgsh settle: alternating full-scale steps at gain 4 and then at gain 2, each ending in a stretched hold
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s. Holds 1 to 6 run at gain 1 while ctrl leaves reset, 7 to 19 at
* gain 4 and 20 to 26 at gain 2. CLK stays low 400 ns longer in holds 19 and
* 26, whose ends give the final values. The stretch is two periods of the
* input square, so the input keeps its phase after it. Hold 20, the first
* after the stretch, is left out of the gain-2 figure: it carries the recovery
* from a 450 ns hold (about 5 mV at tt), which the clock-gap benches cover,
* rather than the settling of a step.
Vclk clkin 0 pwl(0 {vddd}
+ 49.8n {vddd} 50.2n 0 99.8n 0 100.2n {vddd}
+ 149.8n {vddd} 150.2n 0 199.8n 0 200.2n {vddd}
+ 249.8n {vddd} 250.2n 0 299.8n 0 300.2n {vddd}
+ 349.8n {vddd} 350.2n 0 399.8n 0 400.2n {vddd}
+ 449.8n {vddd} 450.2n 0 499.8n 0 500.2n {vddd}
+ 549.8n {vddd} 550.2n 0 599.8n 0 600.2n {vddd}
+ 649.8n {vddd} 650.2n 0 699.8n 0 700.2n {vddd}
+ 749.8n {vddd} 750.2n 0 799.8n 0 800.2n {vddd}
+ 849.8n {vddd} 850.2n 0 899.8n 0 900.2n {vddd}
+ 949.8n {vddd} 950.2n 0 999.8n 0 1000.2n {vddd}
+ 1049.8n {vddd} 1050.2n 0 1099.8n 0 1100.2n {vddd}
+ 1149.8n {vddd} 1150.2n 0 1199.8n 0 1200.2n {vddd}
+ 1249.8n {vddd} 1250.2n 0 1299.8n 0 1300.2n {vddd}
+ 1349.8n {vddd} 1350.2n 0 1399.8n 0 1400.2n {vddd}
+ 1449.8n {vddd} 1450.2n 0 1499.8n 0 1500.2n {vddd}
+ 1549.8n {vddd} 1550.2n 0 1599.8n 0 1600.2n {vddd}
+ 1649.8n {vddd} 1650.2n 0 1699.8n 0 1700.2n {vddd}
+ 1749.8n {vddd} 1750.2n 0 1799.8n 0 1800.2n {vddd}
+ 1849.8n {vddd} 1850.2n 0 2299.8n 0 2300.2n {vddd}
+ 2349.8n {vddd} 2350.2n 0 2399.8n 0 2400.2n {vddd}
+ 2449.8n {vddd} 2450.2n 0 2499.8n 0 2500.2n {vddd}
+ 2549.8n {vddd} 2550.2n 0 2599.8n 0 2600.2n {vddd}
+ 2649.8n {vddd} 2650.2n 0 2699.8n 0 2700.2n {vddd}
+ 2749.8n {vddd} 2750.2n 0 2799.8n 0 2800.2n {vddd}
+ 2849.8n {vddd} 2850.2n 0 2899.8n 0 2900.2n {vddd}
+ 2949.8n {vddd} 2950.2n 0)

* +-0.15 V at gain 4 and +-0.3 V at gain 2 (from the stretched hold 19 on), + in
* odd holds, changed 10 ns into each hold
Vsquare square 0 pulse(1 -1 60n 1n 1n 99n 200n)
Vamplitude amplitude 0 pwl(0 0.075 1900n 0.075 1901n 0.15)
Bsp sp 0 v = {vdd/2} + v(amplitude) * v(square)
Bsn sn 0 v = {vdd/2} - v(amplitude) * v(square)

* GAIN is 2 (gain 4) from the start and 1 (gain 2) from 1550 ns, four rising
* edges before hold 20
Vgain1 gain1 0 pwl(0 {vddd} 1550n {vddd} 1551n 0)
Vgain0 gain0 0 pwl(0 0 1550n 0 1551n {vddd})

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 3.4u
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata settle.txt clk vod
.endc
.end
