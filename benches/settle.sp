pgsh settle: alternating full-scale steps at gain 4 and then at gain 2, each ending in a stretched hold
.include circuit/pgsh.sp
.include benches/stage.inc

* Holds 1 to 4 run at gain 1 and 20 MS/s while ctrl leaves reset, and are not
* measured. From hold 5 on the clock runs at 10 MS/s: holds 5 to 15 at gain 4
* and 16 to 22 at gain 2. CLK stays low 400 ns longer in holds 15 and 22,
* whose ends give the final values. The stretch is two periods of the input
* square, so the input keeps its phase after it. Holds 16 and 17, the first
* two after the stretch, are left out of the gain-2 figure: they carry the
* recovery from a 450 ns hold (at ss, 125 C, 1.08 V about 24 mV and then
* 2.3 mV), which the clock-gap benches cover, rather than the settling of a
* step.
Vclk clkin 0 pwl(0 {vddd}
+ 24.8n {vddd} 25.2n 0 49.8n 0 50.2n {vddd}
+ 74.8n {vddd} 75.2n 0 99.8n 0 100.2n {vddd}
+ 124.8n {vddd} 125.2n 0 149.8n 0 150.2n {vddd}
+ 174.8n {vddd} 175.2n 0 199.8n 0 200.2n {vddd}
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
+ 1249.8n {vddd} 1250.2n 0 1699.8n 0 1700.2n {vddd}
+ 1749.8n {vddd} 1750.2n 0 1799.8n 0 1800.2n {vddd}
+ 1849.8n {vddd} 1850.2n 0 1899.8n 0 1900.2n {vddd}
+ 1949.8n {vddd} 1950.2n 0 1999.8n 0 2000.2n {vddd}
+ 2049.8n {vddd} 2050.2n 0 2099.8n 0 2100.2n {vddd}
+ 2149.8n {vddd} 2150.2n 0 2199.8n 0 2200.2n {vddd}
+ 2249.8n {vddd} 2250.2n 0 2299.8n 0 2300.2n {vddd}
+ 2349.8n {vddd} 2350.2n 0)

* +-0.15 V at gain 4 and +-0.3 V at gain 2 (from the stretched hold 15 on), + in
* odd holds from hold 5 on, changed 10 ns into each hold
* The input stops moving during each stretched hold, whose value is the
* settled reference. While CLK stops, VBST droops by about 1 V/us, and at
* ss, -40 C the weakened bottom-plate short lets the input TGs' drain-source
* coupling move the held output by 25 mV over 450 ns.
Vsquare0 square0 0 pulse(1 -1 260n 1n 1n 99n 200n)
Vfreeze freeze 0 pwl(0 0 1262n 0 1263n 1 1758n 1 1759n 0 2362n 0 2363n 1)
Vheld held 0 pwl(0 -1 2000n -1 2001n 1)
Bsquare square 0 v = v(square0) * (1 - v(freeze)) + v(held) * v(freeze)
Vamplitude amplitude 0 pwl(0 0.075 1300n 0.075 1301n 0.15)
Bsp sp 0 v = {vdd/2} + v(amplitude) * v(square)
Bsn sn 0 v = {vdd/2} - v(amplitude) * v(square)

* GAIN is 2 (gain 4) from the start and 1 (gain 2) from 950 ns, four rising
* edges before hold 16
Vgain1 gain1 0 pwl(0 {vddd} 950n {vddd} 950.1n 0)
Vgain0 gain0 0 pwl(0 0 950n 0 950.1n {vddd})

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 2.8u
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata settle.txt clk vod
.endc
.end
