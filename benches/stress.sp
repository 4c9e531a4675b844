pgsh stress: over-range and rail inputs at both gains, largest voltage across any device
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.8n 0.4n 0.4n 49.6n 100n)

* three cycles per case, each input change in p2. The switches stay at gain 1
* for the first four samples while ctrl leaves reset, so the first case holds
* one sample at gain 1 and two at gain 4.
* from 260n: +0.6 g4, 560n: -0.6 g4, 860n: INP 0 INN vdd g4, 1160n: reversed g4,
* 1460n: INP 0 INN vdd g1, 1760n: reversed g1
Vsp sp 0 pwl(0 {vdd/2} 260n {vdd/2} 262n {vdd/2+0.3} 560n {vdd/2+0.3} 562n {vdd/2-0.3}
+ 860n {vdd/2-0.3} 862n 0 1160n 0 1162n {vdd} 1460n {vdd} 1462n 0 1760n 0 1762n {vdd})
Vsn sn 0 pwl(0 {vdd/2} 260n {vdd/2} 262n {vdd/2-0.3} 560n {vdd/2-0.3} 562n {vdd/2+0.3}
+ 860n {vdd/2+0.3} 862n {vdd} 1160n {vdd} 1162n 0 1460n 0 1462n {vdd} 1760n {vdd} 1762n 0)

* gain 4 at the switches from sample 5, gain 1 again from sample 15
Vgain1 gain1 0 pwl(0 {vddd} 1050n {vddd} 1050.1n 0)
Vgain0 gain0 0 0

.control
option method=gear reltol=2e-3 chgtol=1e-16

* The expanded netlist gives measure.stress every MOS device with its nodes, by the
* same names as the raw file. It goes to a file, because its model cards hold '='.
* ngspice warns for each model card that it cuts short there. The device lines are
* short and stay whole.
listing e > stress.lst

* Every node voltage goes to the raw file, without the model-internal nodes of the
* PSP devices, which would triple its size. The peaks come at the clock edges,
* where the truncation error holds the step near 10 ps, so the 2 ns step limit
* of the other stage decks serves: at ff_m40C_1v32, with reltol=1e-3 and 1 ns
* clock ramps, the largest voltage read 1.5660 V with it and 1.5661 V with a
* 0.2 ns limit (ngspice outside signoff, design notes, CI time).
save nointernals
tran 0.2n 2.1u 0 2n
write stress.raw
.endc
.end
