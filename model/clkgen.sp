pgsh model: clock delays of clkgen from the edges of CLK
.include header.spice
.include cells.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

* CLK as the stage benches make it
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)
Xbuf clk clkin vddd 0 sg13g2_buf_4
Xdut vddd 0 clk vbst vctl p1 p1b p1a p2 p2b p1h p2h cki clkgen

* switch gate loads of the sampler and the core
XL1h 0 p1h 0 0 sg13_lv_nmos w=60u l=0.13u ng=6
XL2h 0 p2h 0 0 sg13_lv_nmos w=40u l=0.13u ng=4
XL1a 0 p1a 0 0 sg13_lv_nmos w=24u l=0.13u ng=4
XL1b vddd p1b vddd vddd sg13_lv_pmos w=80u l=0.13u ng=8
XL2b vddd p2b vddd vddd sg13_lv_pmos w=40u l=0.13u ng=4
XL1 0 p1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XL2 0 p2 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XW1h p1h 0 cparasitic c=20f
XW2h p2h 0 cparasitic c=20f
XW1a p1a 0 cparasitic c=20f
XW1b p1b 0 cparasitic c=20f
XW2b p2b 0 cparasitic c=20f
XW1 p1 0 cparasitic c=20f
XW2 p2 0 cparasitic c=20f

.csparam half={vddd/2}

.control
tran 20p 0.41u 0 50p uic

* The run starts from zero charge, because the operating point of the latch and
* the resting pump fails at ss, -40 C, 1.08 V. The delays are read in the fourth
* period, since p1, p1a and p2 swing on VDDD and do not wait for the pump.
meas tran clk_fall when v(clk)=half fall=1 td=0.3u
meas tran p1a_fall when v(p1a)=half fall=1 td=0.3u
meas tran p2_rise when v(p2)=half rise=1 td=0.3u
meas tran clk_rise when v(clk)=half rise=1 td=0.36u
meas tran p1_rise when v(p1)=half rise=1 td=0.36u
let sample_delay_ns = 1e9 * (p1a_fall - clk_fall)
let hold_delay_ns = 1e9 * (p2_rise - clk_fall)
let reset_delay_ns = 1e9 * (p1_rise - clk_rise)
print sample_delay_ns hold_delay_ns reset_delay_ns
.endc
.end
