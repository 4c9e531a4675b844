pgsh settle: gain 4, alternating full-scale steps, the last hold stretched
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s for 24 holds, then CLK stays low three periods longer for the final value.
* The first four holds are at gain 1, while ctrl leaves reset.
Vclk clkin 0 pwl(0 {vddd}
+ 49.5n {vddd} 50.5n 0 99.5n 0 100.5n {vddd}
+ 149.5n {vddd} 150.5n 0 199.5n 0 200.5n {vddd}
+ 249.5n {vddd} 250.5n 0 299.5n 0 300.5n {vddd}
+ 349.5n {vddd} 350.5n 0 399.5n 0 400.5n {vddd}
+ 449.5n {vddd} 450.5n 0 499.5n 0 500.5n {vddd}
+ 549.5n {vddd} 550.5n 0 599.5n 0 600.5n {vddd}
+ 649.5n {vddd} 650.5n 0 699.5n 0 700.5n {vddd}
+ 749.5n {vddd} 750.5n 0 799.5n 0 800.5n {vddd}
+ 849.5n {vddd} 850.5n 0 899.5n 0 900.5n {vddd}
+ 949.5n {vddd} 950.5n 0 999.5n 0 1000.5n {vddd}
+ 1049.5n {vddd} 1050.5n 0 1099.5n 0 1100.5n {vddd}
+ 1149.5n {vddd} 1150.5n 0 1199.5n 0 1200.5n {vddd}
+ 1249.5n {vddd} 1250.5n 0 1299.5n 0 1300.5n {vddd}
+ 1349.5n {vddd} 1350.5n 0 1399.5n 0 1400.5n {vddd}
+ 1449.5n {vddd} 1450.5n 0 1499.5n 0 1500.5n {vddd}
+ 1549.5n {vddd} 1550.5n 0 1599.5n 0 1600.5n {vddd}
+ 1649.5n {vddd} 1650.5n 0 1699.5n 0 1700.5n {vddd}
+ 1749.5n {vddd} 1750.5n 0 1799.5n 0 1800.5n {vddd}
+ 1849.5n {vddd} 1850.5n 0 1899.5n 0 1900.5n {vddd}
+ 1949.5n {vddd} 1950.5n 0 1999.5n 0 2000.5n {vddd}
+ 2049.5n {vddd} 2050.5n 0 2099.5n 0 2100.5n {vddd}
+ 2149.5n {vddd} 2150.5n 0 2199.5n 0 2200.5n {vddd}
+ 2249.5n {vddd} 2250.5n 0 2299.5n 0 2300.5n {vddd}
+ 2349.5n {vddd} 2350.5n 0 2399.5n 0 2400.5n {vddd}
+ 2449.5n {vddd} 2450.5n 0 2799.5n 0 2800.5n {vddd})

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
