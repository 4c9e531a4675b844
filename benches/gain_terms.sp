pgsh gain terms: the gain deck's gain-4 samples with the virtual grounds and bottom plates saved
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* Samples 7 to 9 hold the gain-4 levels of the gain deck (+0.15, -0.15) and
* 0, so its gain-4 figure comes out close to the gain deck's. Samples 10 to 15 repeat each level
* after a different predecessor (+0.15 +0.15 -0.15 -0.15 0 0), which measures
* the memory of the previous held output. Samples 1 to 4 run at gain 1 while
* ctrl leaves reset, and 5 and 6 at gain 4, with no input.
Vsp sp 0 pwl(0 {vdd/2} 560n {vdd/2} 561n {vdd/2+0.075}
+ 660n {vdd/2+0.075} 661n {vdd/2-0.075} 760n {vdd/2-0.075} 761n {vdd/2}
+ 860n {vdd/2} 861n {vdd/2+0.075} 1060n {vdd/2+0.075} 1061n {vdd/2-0.075}
+ 1260n {vdd/2-0.075} 1261n {vdd/2})
Vsn sn 0 pwl(0 {vdd/2} 560n {vdd/2} 561n {vdd/2-0.075}
+ 660n {vdd/2-0.075} 661n {vdd/2+0.075} 760n {vdd/2+0.075} 761n {vdd/2}
+ 860n {vdd/2} 861n {vdd/2-0.075} 1060n {vdd/2-0.075} 1061n {vdd/2+0.075}
+ 1260n {vdd/2+0.075} 1261n {vdd/2})

* gain 4 from the start
Vgain1 gain1 0 {vddd}
Vgain0 gain0 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn) v(xdut.p1a) v(xdut.p1h) v(xdut.vgp) v(xdut.vgn) v(xdut.xsamp.bp) v(xdut.xsamp.bn)
tran 0.5n 1.51u 0 2n
let clk = v(clk)
let p1a = v(xdut.p1a)
let p1h = v(xdut.p1h)
let vod = v(outp) - v(outn)
let vgd = v(xdut.vgp) - v(xdut.vgn)
let bpd = v(xdut.xsamp.bp) - v(xdut.xsamp.bn)
wrdata gain_terms.txt clk p1a p1h vod vgd bpd
.endc
.end
