pgsh settle: gain 4, alternating full-scale steps, the last hold stretched
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s for 24 holds, then CLK stays low three periods longer for the final value.
* The first four holds are at gain 1, while ctrl leaves reset.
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
+ 1849.8n {vddd} 1850.2n 0 1899.8n 0 1900.2n {vddd}
+ 1949.8n {vddd} 1950.2n 0 1999.8n 0 2000.2n {vddd}
+ 2049.8n {vddd} 2050.2n 0 2099.8n 0 2100.2n {vddd}
+ 2149.8n {vddd} 2150.2n 0 2199.8n 0 2200.2n {vddd}
+ 2249.8n {vddd} 2250.2n 0 2299.8n 0 2300.2n {vddd}
+ 2349.8n {vddd} 2350.2n 0 2399.8n 0 2400.2n {vddd}
+ 2449.8n {vddd} 2450.2n 0 2799.8n 0 2800.2n {vddd})

* +0.15 V for odd holds, -0.15 V for even ones, changed 10 ns into each hold
Vsp sp 0 pulse({vdd/2+0.075} {vdd/2-0.075} 60n 1n 1n 99n 200n)
Vsn sn 0 pulse({vdd/2-0.075} {vdd/2+0.075} 60n 1n 1n 99n 200n)

Vrange range 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 2.81u
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata settle.txt clk vod
.endc
.end
