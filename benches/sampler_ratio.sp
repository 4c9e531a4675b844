pgsh sampler ratio: Cs over Cf of each range on the sampler alone
.include circuit/sampler.sp

* One sampler a range, each with its own ideal op-amp, so that VG is a
* virtual ground and OUT over IN is the capacitor ratio. The input switches
* are on and everything else is held as in the hold phase. VG takes its DC
* level from OUT through a 1e9 H inductor, which a 100 Gohm resistor could
* not give without gmin stepping failing. At 100 kHz the inductor and the
* switches' resistance move the ratio by less than 1e-6.
Vdda vdda 0 {vdd}
Vcmi vcmi 0 {vdd/2}
Vp1h p1h 0 {vdd}
Vp1b p1b 0 0
Vp1a p1a 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp2h p2h 0 0
Vp2b p2b 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vinp inp 0 dc {vdd/2} ac 1
Vinn inn 0 dc {vdd/2} ac -1

* gain 4: Cf1 alone; gain 2: Cf1 and Cf2; gain 1: Cf1 to Cf4
X4 vdda 0 inp inn vgp4 vgn4 outp4 outn4 vcmi off on off on p1 p1b p1a p2 p2b p1h p2h sampler
X2 vdda 0 inp inn vgp2 vgn2 outp2 outn2 vcmi on off off on p1 p1b p1a p2 p2b p1h p2h sampler
X1 vdda 0 inp inn vgp1 vgn1 outp1 outn1 vcmi on off on off p1 p1b p1a p2 p2b p1h p2h sampler
.subckt amp vg out vcmi
Eamp out 0 vcmi vg 1e7
Ldc out vg 1e9
.ends amp
Xa4p vgp4 outp4 vcmi amp
Xa4n vgn4 outn4 vcmi amp
Xa2p vgp2 outp2 vcmi amp
Xa2n vgn2 outn2 vcmi amp
Xa1p vgp1 outp1 vcmi amp
Xa1n vgn1 outn1 vcmi amp

.control
ac lin 1 100k 100k
let g4_p = mag(v(outp4))/mag(v(inp))
let g4_n = mag(v(outn4))/mag(v(inn))
let g2_p = mag(v(outp2))/mag(v(inp))
let g2_n = mag(v(outn2))/mag(v(inn))
let g1_p = mag(v(outp1))/mag(v(inp))
let g1_n = mag(v(outn1))/mag(v(inn))
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata sampler_ratio.txt g4_p g4_n g2_p g2_n g1_p g1_n
.endc
.end
