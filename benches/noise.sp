pgsh noise: op-amp and level-shift terms of the gain-4 held sample
.include circuit/pgsh.sp

* ngspice has no periodic noise analysis, so the held-sample noise is an
* estimate: .noise of the p2 network at the output, .noise of the p1 network
* at the output (frozen on Cf when p1a falls), the gain from a level-shift
* charge error in either phase to the output, and the sampled kT/C, which the post
* script adds. The phases are static, at clkgen's levels.
* The switch kT/C on the virtual grounds is left to the sampled term, so the
* p1 noise is read at the output and not at VG, where it would count twice.
.param phase1=0 lsac=0 lnac=0

Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

.include benches/boost.inc
Ep1h p1h 0 vbst 0 {phase1}
Vp1b p1b 0 {(1-phase1)*vdd}
Vp1a p1a 0 {phase1*vdd}
Vp1 p1 0 {phase1*vdd}
Ep2h p2h 0 vbst 0 {1-phase1}
Vp2b p2b 0 {phase1*vdd}
Vp2 p2 0 {(1-phase1)*vdd}
Vsw2 sw2 0 0
Vsw2n sw2n 0 {vdd}
Vsw34 sw34 0 0
Vsw34n sw34n 0 {vdd}

Vinp sinp 0 dc {vdd/2} ac 1
Vinn sinn 0 {vdd/2}
Rinp sinp inp 50
Rinn sinn inn 50
Xsamp vdda 0 inp inn vgp vgn outp outn vcmi sw2 sw2n sw34 sw34n p1 p1b p1a p2 p2b p1h p2h sampler
Xcore vdda 0 vgp vgn outp outn vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref vx_ref p1b p2b p1h p2h core
Xlp outp 0 cap_cmim w=36.5u l=36.5u
Xln outn 0 cap_cmim w=36.5u l=36.5u

* DC of the charge-held nodes, through noiseless resistors
* Below 1 kHz the level-shift gate follows its source, so an AC step there
* stands for a charge error on the level-shift capacitor.
Elsp lsp0 0 vol='v(xcore.xamp.xp)-v(vx_ref)+v(vbp_ref)'
Vlsp lsp lsp0 dc 0 ac {lsac}
Elsn lsn 0 vol='v(xcore.xamp.xn)-v(vx_ref)+v(vbp_ref)'
Rlsp lsp xcore.xamp.gpp 10meg noisy=0
Rlsn lsn xcore.xamp.gpn 10meg noisy=0
Elnp lnp0 0 vol='v(xcore.xamp.xp)-v(vx_ref)+v(vbn_ref)'
Vlnp lnp lnp0 dc 0 ac {lnac}
Elnn lnn 0 vol='v(xcore.xamp.xn)-v(vx_ref)+v(vbn_ref)'
Rlnp lnp xcore.xamp.gnp 10meg noisy=0
Rlnn lnn xcore.xamp.gnn 10meg noisy=0
Ecm cm 0 vol='v(vctrl_ref)+(v(outp)+v(outn))/2-v(vcmo)'
Rcm cm xcore.xcm.vctrl 10meg noisy=0
Egp dcvgp 0 vol='v(vcmi)+(v(outp)-v(outn))/2'
Egn dcvgn 0 vol='v(vcmi)-(v(outp)-v(outn))/2'
Rgp dcvgp vgp 100meg noisy=0
Rgn dcvgn vgn 100meg noisy=0
Rbp xsamp.bp vcmo 100meg noisy=0
Rbn xsamp.bn vcmo 100meg noisy=0

.control

* p2: output noise of the hold network
alterparam phase1=0
reset
noise v(outp,outn) Vinp dec 20 1e4 1e10
setplot noise2
let p2_output_vrms = onoise_total

* p1: output noise, left across Cf when p1a falls
alterparam phase1=1
reset
noise v(outp,outn) Vinp dec 20 1e4 1e10
setplot noise4
let p1_output_vrms = onoise_total

* output per volt of level-shift error on one side, p1 and p2
* The PMOS and NMOS level shifts sample their kT/C apart and have the same
* capacitance, so their gains add as a root sum of squares. In p1 the gate
* shorts make an error on one side common to both, so most of it shows in p2,
* divided by the first-stage gain.
alterparam lsac=1
reset
ac lin 1 100 100
let ls_p1_p = abs(v(outp)-v(outn))
set ls_p1_p_plot = $curplot
alterparam lsac=0
alterparam lnac=1
reset
ac lin 1 100 100
let ls_p1_n = abs(v(outp)-v(outn))
set ls_p1_n_plot = $curplot
alterparam phase1=0
reset
ac lin 1 100 100
let ls_p2_n = abs(v(outp)-v(outn))
set ls_p2_n_plot = $curplot
alterparam lnac=0
alterparam lsac=1
reset
ac lin 1 100 100
let ls_p2_p = abs(v(outp)-v(outn))
let ls_p1_p = {$ls_p1_p_plot}.ls_p1_p
let ls_p1_n = {$ls_p1_n_plot}.ls_p1_n
let ls_p2_n = {$ls_p2_n_plot}.ls_p2_n
let ls_gain = sqrt(ls_p1_p^2 + ls_p1_n^2 + ls_p2_p^2 + ls_p2_n^2)

* op-amp part at the output, both phases
let opamp_vrms = sqrt(noise2.p2_output_vrms^2 + noise4.p1_output_vrms^2)
print opamp_vrms ls_gain ls_p1_p ls_p1_n ls_p2_p ls_p2_n
let p2_output_uvrms = 1e6*noise2.p2_output_vrms
let p1_output_uvrms = 1e6*noise4.p1_output_vrms
print p2_output_uvrms p1_output_uvrms
.endc
.end
