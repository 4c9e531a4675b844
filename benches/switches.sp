* switches: on-resistance of each switch at the voltage it passes

.csparam vdd_bench={vdd}

* The switch cells come with the sampler's own file, so the bench measures
* exactly the devices that the sampler uses.
.include circuit/sampler.sp

* supply and gate levels
Vdda vdda 0 {vdd}
Vhigh high 0 {vdd}

* Boosted gate level from clkgen's replica reference at this corner, with its
* mismatch in a mismatch run
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias
.include benches/boost.inc
Eboost boost 0 vbst 0 1

* Each switch has its ends held at V+5 mV and V-5 mV, so R = 10 mV / I.

* input TG, swept over the input range
Vtg tgc 0 {vdd/2}
Vtga tga tgc 5m
Vtgb tgb tgc -5m
XTG tga tgb boost 0 vdda 0 sampler_tg_in

* bottom-plate short at the input common mode
Vsh shc 0 {vdd/2}
Vsha sha shc 5m
Vshb shb shc -5m
XSHORT sha shb boost 0 vdda 0 sampler_tg_short

* top-plate switch at VCMI
Vtop topc 0 {vdd/4}
Vtopa topa topc 5m
Vtopb topb topc -5m
XTOP topa topb high 0 sampler_sw_top

* range and park switches at VCMI
Vrng rngc 0 {vdd/4}
Vrnga rnga rngc 5m
Vrngb rngb rngc -5m
XRANGE rnga rngb high 0 sampler_sw_range
Vpark parkc 0 {vdd/4}
Vparka parka parkc 5m
Vparkb parkb parkc -5m
XPARK parka parkb high 0 sampler_sw_park

* op-amp and CMFB switches
.include circuit/opamp.sp
.include circuit/cmfb.sp

* output short at VCMO
Vout outc 0 {vdd/2}
Vouta outa outc 5m
Voutb outb outc -5m
XOUT outa outb boost 0 vdda 0 opamp_sw_out

* X short, swept over the first-stage output range
Vx xc 0 0.5
Vxa xa xc 5m
Vxb xb xc -5m
XX xa xb boost 0 vdda 0 opamp_sw_x

* level-shift refresh, swept over X, the PMOS gate and the replica levels
Vls lsc 0 0.5
Vlsa lsa lsc 5m
Vlsb lsb lsc -5m
XLS lsa lsb boost 0 vdda 0 opamp_sw_ls

* CMFB refresh, swept over the output range, VCMO and VCTRL
Vcm cmc 0 0.5
Vcma cma cmc 5m
Vcmb cmb cmc -5m
XCM cma cmb boost 0 vdda 0 cmfb_sw

.control
set num_threads=1

* input TG
let tg_low = 0.22*vdd_bench
let tg_high = 0.78*vdd_bench
let tg_step = 0.005*vdd_bench
dc Vtg $&tg_low $&tg_high $&tg_step
let r_tg = 10m/abs(i(Vtga))
let r_tg_in_max_ohm = vecmax(r_tg)
let r_tg_in_var_ohm = vecmax(r_tg) - vecmin(r_tg)
print r_tg_in_max_ohm
print r_tg_in_var_ohm

* bottom-plate short, worst over 50 mV either side
let sh_low = 0.5*vdd_bench - 50m
let sh_high = 0.5*vdd_bench + 50m
dc Vsh $&sh_low $&sh_high 5m
let r_short_ohm = vecmax(10m/abs(i(Vsha)))
print r_short_ohm

* top-plate, range and park switches
op
let vbst_v = v(boost)
print vbst_v
let r_top_ohm = 10m/abs(i(Vtopa))
let r_range_ohm = 10m/abs(i(Vrnga))
let r_park_ohm = 10m/abs(i(Vparka))
print r_top_ohm
print r_range_ohm
print r_park_ohm

* op-amp and CMFB switches
let r_out_ohm = vecmax(10m/abs(i(Voutb)))
print r_out_ohm

dc Vx 0.35 0.7 5m
let r_x_ohm = vecmax(10m/abs(i(Vxa)))
print r_x_ohm

* Each refresh capacitor charges through two switches in series.
let ls_high = vdd_bench - 0.25
dc Vls 0.3 $&ls_high 5m
let tau_ls_ns = 2*vecmax(10m/abs(i(Vlsa)))*250f/1n
print tau_ls_ns

let cm_high = vdd_bench - 0.2
dc Vcm 0.2 $&cm_high 5m
let tau_cmfb_ns = 2*vecmax(10m/abs(i(Vcma)))*100f/1n
print tau_cmfb_ns

.endc

.end
