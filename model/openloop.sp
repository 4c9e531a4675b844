pgsh model: op-amp input against its differential output, and its slew rate
.include header.spice
.include cells.spice

* The core's inner nets are named as in its extracted netlist. Its inputs are
* driven around VCMI in the p2 state, and the charge-held nodes get their DC
* from the levels their refresh gives them, through 10 Mohm.
* In p2 the output gates float on their level shifts, and the output swing
* coming back through the output devices' gate-drain capacitance lets only a
* fraction of the X swing reach them. The sweep therefore moves each gate by
* its fraction (kp, kn) of the X swing about the balance point (xbal), both
* measured first, so the fitted transfer holds the gain that the stage sees.
.param kp=1 kn=1 xbal=0.65
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

Vp1h p1h 0 0
Vp1b p1b 0 {vdd}
.include benches/boost.inc
Ep2h p2h 0 vbst 0 1
Vp2b p2b 0 0

Egp vgp 0 vol='v(vcmi)+v(drive)/2'
Egn vgn 0 vol='v(vcmi)-v(drive)/2'
* a 0.4 V step of the drive in the transient steers the whole input pair, so the
* inverting output falls at the slew rate
Vdrive drive 0 dc 0 ac 1 pulse(-0.2 0.2 20n 0.1n 0.1n 100n 200n)
Xcore vdda 0 vgp vgn outp outn vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref vx_ref p1b p2b p1h p2h core
Xlp outp 0 cap_cmim w=36.5u l=36.5u
Xln outn 0 cap_cmim w=36.5u l=36.5u

Elsp lsp 0 vol='v(vbp_ref)+xbal-v(vx_ref)+kp*(v(xcore.xamp_xp)-xbal)'
Elsn lsn 0 vol='v(vbp_ref)+xbal-v(vx_ref)+kp*(v(xcore.xamp_xn)-xbal)'
Rlsp lsp xcore.xamp_gpp 10meg
Rlsn lsn xcore.xamp_gpn 10meg
Elnp lnp 0 vol='v(vbn_ref)+xbal-v(vx_ref)+kn*(v(xcore.xamp_xp)-xbal)'
Elnn lnn 0 vol='v(vbn_ref)+xbal-v(vx_ref)+kn*(v(xcore.xamp_xn)-xbal)'
Rlnp lnp xcore.xamp_gnp 10meg
Rlnn lnn xcore.xamp_gnn 10meg
Ecm cm 0 vol='v(vctrl_ref)+(v(outp)+v(outn))/2-v(vcmo)'
Rcm cm xcore.xcm_vctrl 10meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* balance point, and the gates' share of the X swing at 300 kHz, where the
* ties are far above the level shifts' impedance and the output stage's gain
* is still flat
op
let xbal_value = v(xcore.xamp_xp)
alterparam xbal = $&xbal_value
reset
ac lin 1 300k 300k
let kp_value = mag(v(xcore.xamp_gpp)/v(xcore.xamp_xp))
let kn_value = mag(v(xcore.xamp_gnp)/v(xcore.xamp_xp))
print kp_value kn_value
alterparam kp = $&kp_value
alterparam kn = $&kn_value
reset

dc Vdrive -3m 3m 2u
let vod = v(outp) - v(outn)
let vid = v(drive)
wrdata openloop.txt vod vid
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))
meas dc output_cm_error_mv find cm_mv when vod=0

tran 0.02n 60n
let vod = v(outp) - v(outn)
meas tran slew_start when vod=0.3 fall=1
meas tran slew_end when vod=-0.3 fall=1
let slew_v_per_ns = 0.6 / (1e9 * (slew_end - slew_start))
print slew_v_per_ns
.endc
.end
