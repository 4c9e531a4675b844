pgsh gain terms: the gain deck's samples with the virtual grounds and bottom plates saved
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* Samples 1 to 7 are those of the gain deck, so its figures come out the same.
* Samples 8 to 13 repeat each gain-4 level after a different predecessor
* (+0.15 +0.15 -0.15 -0.15 0 0), which measures the memory of the previous
* held output.
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.3}
+ 160n {vdd/2+0.3} 161n {vdd/2-0.3} 260n {vdd/2-0.3} 261n {vdd/2+0.15}
+ 360n {vdd/2+0.15} 361n {vdd/2+0.075} 460n {vdd/2+0.075} 461n {vdd/2-0.075}
+ 560n {vdd/2-0.075} 561n {vdd/2} 660n {vdd/2} 661n {vdd/2+0.075}
+ 860n {vdd/2+0.075} 861n {vdd/2-0.075} 1060n {vdd/2-0.075} 1061n {vdd/2})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.3}
+ 160n {vdd/2-0.3} 161n {vdd/2+0.3} 260n {vdd/2+0.3} 261n {vdd/2-0.15}
+ 360n {vdd/2-0.15} 361n {vdd/2-0.075} 460n {vdd/2-0.075} 461n {vdd/2+0.075}
+ 560n {vdd/2+0.075} 561n {vdd/2} 660n {vdd/2} 661n {vdd/2-0.075}
+ 860n {vdd/2-0.075} 861n {vdd/2+0.075} 1060n {vdd/2+0.075} 1061n {vdd/2})

Vrange range 0 pwl(0 {vddd} 205n {vddd} 206n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
option method=gear reltol=2e-3 chgtol=1e-16

save v(clk) v(outp) v(outn) v(xdut.p1a) v(xdut.p1h) v(xdut.vgp) v(xdut.vgn) v(xdut.xsamp.bp) v(xdut.xsamp.bn)
tran 0.5n 1.31u 0 2n
let clk = v(clk)
let p1a = v(xdut.p1a)
let p1h = v(xdut.p1h)
let vod = v(outp) - v(outn)
let vgd = v(xdut.vgp) - v(xdut.vgn)
let bpd = v(xdut.xsamp.bp) - v(xdut.xsamp.bn)
wrdata gain_terms.txt clk p1a p1h vod vgd bpd
.endc
.end
