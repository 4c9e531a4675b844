pgsh openloop: DC gain of the op-amp against its differential output
.include circuit/pgsh.sp

* The op-amp inputs are driven directly, around VCMI, in the p2 state.
* The charge-held nodes get their DC from the levels their refresh gives
* them, through 10 Mohm (the CMFB acts as in steady state).
.param vid=0

Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vbref bias

Vp1h p1h 0 0
Vp1b p1b 0 {vdd}
* VBST is 9/4 of VBREF, as clkgen regulates it
Ep2h p2h 0 vbref 0 2.25
Vp2b p2b 0 0

Egp vgp 0 vol='v(vcmi)+v(drive)/2'
Egn vgn 0 vol='v(vcmi)-v(drive)/2'
Vdrive drive 0 0
Xcore vdda 0 vgp vgn outp outn vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref p1b p2b p1h p2h core
Xlp outp 0 cap_cmim w=36.5u l=36.5u
Xln outn 0 cap_cmim w=36.5u l=36.5u

Elsp lsp 0 vol='v(xcore.xamp.xp)-v(vbn_ref)+v(vbp_ref)'
Elsn lsn 0 vol='v(xcore.xamp.xn)-v(vbn_ref)+v(vbp_ref)'
Rlsp lsp xcore.xamp.gpp 10meg
Rlsn lsn xcore.xamp.gpn 10meg
Ecm cm 0 vol='v(vctrl_ref)+(v(outp)+v(outn))/2-v(vcmo)'
Rcm cm xcore.xcm.vctrl 10meg

.control
dc Vdrive -3m 3m 2u
let vod = v(outp)-v(outn)
let gain = abs(deriv(vod))
let gain_db = db(gain)
meas dc gain_mid_db find gain_db when vod=0
meas dc gain_top_db find gain_db when vod=-0.6
meas dc gain_bottom_db find gain_db when vod=0.6
let gain_ends_db = min(gain_top_db, gain_bottom_db)
print gain_ends_db
.endc
.end
