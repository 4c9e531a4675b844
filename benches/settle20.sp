pgsh settle20: gain 1 at 20 MS/s, alternating full-scale steps, the last hold stretched
.include circuit/pgsh.sp
.include benches/stage.inc

* 20 MS/s for 20 holds, then CLK stays low three periods longer for the final value
Vclk clkin 0 pwl(0 {vddd}
+ 24.8n {vddd} 25.2n 0 49.8n 0 50.2n {vddd}
+ 74.8n {vddd} 75.2n 0 99.8n 0 100.2n {vddd}
+ 124.8n {vddd} 125.2n 0 149.8n 0 150.2n {vddd}
+ 174.8n {vddd} 175.2n 0 199.8n 0 200.2n {vddd}
+ 224.8n {vddd} 225.2n 0 249.8n 0 250.2n {vddd}
+ 274.8n {vddd} 275.2n 0 299.8n 0 300.2n {vddd}
+ 324.8n {vddd} 325.2n 0 349.8n 0 350.2n {vddd}
+ 374.8n {vddd} 375.2n 0 399.8n 0 400.2n {vddd}
+ 424.8n {vddd} 425.2n 0 449.8n 0 450.2n {vddd}
+ 474.8n {vddd} 475.2n 0 499.8n 0 500.2n {vddd}
+ 524.8n {vddd} 525.2n 0 549.8n 0 550.2n {vddd}
+ 574.8n {vddd} 575.2n 0 599.8n 0 600.2n {vddd}
+ 624.8n {vddd} 625.2n 0 649.8n 0 650.2n {vddd}
+ 674.8n {vddd} 675.2n 0 699.8n 0 700.2n {vddd}
+ 724.8n {vddd} 725.2n 0 749.8n 0 750.2n {vddd}
+ 774.8n {vddd} 775.2n 0 799.8n 0 800.2n {vddd}
+ 824.8n {vddd} 825.2n 0 849.8n 0 850.2n {vddd}
+ 874.8n {vddd} 875.2n 0 899.8n 0 900.2n {vddd}
+ 924.8n {vddd} 925.2n 0 949.8n 0 950.2n {vddd}
+ 974.8n {vddd} 975.2n 0 999.8n 0 1000.2n {vddd}
+ 1024.8n {vddd} 1025.2n 0 1199.8n 0 1200.2n {vddd})

* +0.6 V for odd holds, -0.6 V for even ones, changed 10 ns into each hold
Vsp sp 0 pulse({vdd/2+0.3} {vdd/2-0.3} 35n 1n 1n 49n 100n)
Vsn sn 0 pulse({vdd/2-0.3} {vdd/2+0.3} 35n 1n 1n 49n 100n)

Vgain1 gain1 0 0
Vgain0 gain0 0 0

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
