* switches: on-resistance of each switch at the voltage it passes

* Boosted gate level. This stays a fixed source until the bench drives the
* gates from clkgen.
.param vbst=1.45
.csparam vdd_bench={vdd}

* The switch cells come with the sampler's own file, so the bench measures
* exactly the devices that the sampler uses.
.include circuit/sampler.sp

* supply and gate levels
Vdda vdda 0 {vdd}
Vhigh high 0 {vdd}
Vboost boost 0 {vbst}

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
let r_top_ohm = 10m/abs(i(Vtopa))
let r_range_ohm = 10m/abs(i(Vrnga))
let r_park_ohm = 10m/abs(i(Vparka))
print r_top_ohm
print r_range_ohm
print r_park_ohm

* op-amp and CMFB switches

.endc

.end
