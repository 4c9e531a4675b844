pgsh settle20: gain 1 at 20 MS/s, alternating full-scale steps, the last hold stretched
.include circuit/pgsh.sp
.include benches/stage.inc

* 20 MS/s for 20 holds, then CLK stays low three periods longer for the final value
Vclk clkin 0 pwl(0 {vddd}
+ 24.5n {vddd} 25.5n 0 49.5n 0 50.5n {vddd}
+ 74.5n {vddd} 75.5n 0 99.5n 0 100.5n {vddd}
+ 124.5n {vddd} 125.5n 0 149.5n 0 150.5n {vddd}
+ 174.5n {vddd} 175.5n 0 199.5n 0 200.5n {vddd}
+ 224.5n {vddd} 225.5n 0 249.5n 0 250.5n {vddd}
+ 274.5n {vddd} 275.5n 0 299.5n 0 300.5n {vddd}
+ 324.5n {vddd} 325.5n 0 349.5n 0 350.5n {vddd}
+ 374.5n {vddd} 375.5n 0 399.5n 0 400.5n {vddd}
+ 424.5n {vddd} 425.5n 0 449.5n 0 450.5n {vddd}
+ 474.5n {vddd} 475.5n 0 499.5n 0 500.5n {vddd}
+ 524.5n {vddd} 525.5n 0 549.5n 0 550.5n {vddd}
+ 574.5n {vddd} 575.5n 0 599.5n 0 600.5n {vddd}
+ 624.5n {vddd} 625.5n 0 649.5n 0 650.5n {vddd}
+ 674.5n {vddd} 675.5n 0 699.5n 0 700.5n {vddd}
+ 724.5n {vddd} 725.5n 0 749.5n 0 750.5n {vddd}
+ 774.5n {vddd} 775.5n 0 799.5n 0 800.5n {vddd}
+ 824.5n {vddd} 825.5n 0 849.5n 0 850.5n {vddd}
+ 874.5n {vddd} 875.5n 0 899.5n 0 900.5n {vddd}
+ 924.5n {vddd} 925.5n 0 949.5n 0 950.5n {vddd}
+ 974.5n {vddd} 975.5n 0 999.5n 0 1000.5n {vddd}
+ 1024.5n {vddd} 1025.5n 0 1199.5n 0 1200.5n {vddd})

* +0.6 V for odd holds, -0.6 V for even ones, changed 10 ns into each hold
Vsp sp 0 pulse({vdd/2+0.3} {vdd/2-0.3} 35n 1n 1n 49n 100n)
Vsn sn 0 pulse({vdd/2-0.3} {vdd/2+0.3} 35n 1n 1n 49n 100n)

Vrange range 0 {vddd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn)
tran 0.5n 1.21u
let clk = v(clk)
let vod = v(outp) - v(outn)
wrdata settle20.txt clk vod
.endc
.end
