pgsh stress: over-range and rail inputs at both gains, largest voltage across any device
.include circuit/pgsh.sp
.include benches/stage.inc

* 10 MS/s
Vclk clkin 0 pulse({vddd} 0 49.5n 1n 1n 49n 100n)

* three cycles per case, each input change in p2
* from 60n: +0.6 g4, 360n: -0.6 g4, 660n: INP 0 INN vdd g4, 960n: reversed g4,
* 1260n: INP 0 INN vdd g1, 1560n: reversed g1
Vsp sp 0 pwl(0 {vdd/2} 60n {vdd/2} 62n {vdd/2+0.3} 360n {vdd/2+0.3} 362n {vdd/2-0.3}
+ 660n {vdd/2-0.3} 662n 0 960n 0 962n {vdd} 1260n {vdd} 1262n 0 1560n 0 1562n {vdd})
Vsn sn 0 pwl(0 {vdd/2} 60n {vdd/2} 62n {vdd/2-0.3} 360n {vdd/2-0.3} 362n {vdd/2+0.3}
+ 660n {vdd/2+0.3} 662n {vdd} 960n {vdd} 962n 0 1260n 0 1262n {vdd} 1560n {vdd} 1562n 0)

* gain 4, then gain 1 from early p1 of cycle 12
Vrange range 0 pwl(0 0 1205n 0 1206n {vddd})

.control
option method=gear reltol=1e-4

* The expanded netlist gives measure.stress every MOS device with its nodes, by the
* same names as the raw file. It goes to a file, because its model cards hold '='.
* ngspice warns for each model card that it cuts short there. The device lines are
* short and stay whole.
listing e > stress.lst

* Every node voltage goes to the raw file, without the model-internal nodes of the
* PSP devices, which would triple its size. The 0.2 ns step limit keeps short peaks.
save nointernals
tran 0.2n 1.9u 0 0.2n
write stress.raw
.endc
.end
