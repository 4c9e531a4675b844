pgsh openloop: DC gain of the op-amp against its differential output
.include circuit/pgsh.sp

* The op-amp inputs are driven directly, around VCMI, in the p2 state.
* The charge-held nodes get their DC from the levels their refresh gives
* them, through 10 Mohm (the CMFB acts as in steady state).
.param vid=0

Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

Vp1h p1h 0 0
Vp1b p1b 0 {vdd}
.include benches/boost.inc
Ep2h p2h 0 vbst 0 1
Vp2b p2b 0 0

Egp vgp 0 vol='v(vcmi)+v(drive)/2'
Egn vgn 0 vol='v(vcmi)-v(drive)/2'
Vdrive drive 0 0
Xcore vdda 0 vgp vgn outp outn vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref vx_ref p1b p2b p1h p2h core
Xlp outp 0 cap_cmim w=36.5u l=36.5u
Xln outn 0 cap_cmim w=36.5u l=36.5u

Elsp lsp 0 vol='v(xcore.xamp.xp)-v(vx_ref)+v(vbp_ref)'
Elsn lsn 0 vol='v(xcore.xamp.xn)-v(vx_ref)+v(vbp_ref)'
Rlsp lsp xcore.xamp.gpp 10meg
Rlsn lsn xcore.xamp.gpn 10meg
Elnp lnp 0 vol='v(xcore.xamp.xp)-v(vx_ref)+v(vbn_ref)'
Elnn lnn 0 vol='v(xcore.xamp.xn)-v(vx_ref)+v(vbn_ref)'
Rlnp lnp xcore.xamp.gnp 10meg
Rlnn lnn xcore.xamp.gnn 10meg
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

* output common mode against VCMO, the CMFB's static error
let cm_error = 1000*((v(outp)+v(outn))/2 - v(vcmo))
meas dc cm_offset_mv find cm_error when vod=0
print cm_offset_mv

* first-stage gain, the output stage takes the rest
let first_db = db(abs(deriv(v(xcore.xamp.xp)-v(xcore.xamp.xn))))
meas dc first_top_db find first_db when vod=-0.6
meas dc first_bottom_db find first_db when vod=0.6
let first_ends_db = min(first_top_db, first_bottom_db)
let second_ends_db = gain_ends_db - first_ends_db
print first_ends_db second_ends_db

* headroom of the first-stage stack, least over the swing
let swing = abs(vod) le 0.6
let away = 10*(1 - swing)
let sinkp = v(xcore.xamp.foldp)
let sinkn = v(xcore.xamp.foldn)
let ncasp = v(xcore.xamp.xp) - v(xcore.xamp.foldp)
let ncasn = v(xcore.xamp.xn) - v(xcore.xamp.foldn)
let pcasp = v(xcore.xamp.loadp) - v(xcore.xamp.xp)
let pcasn = v(xcore.xamp.loadn) - v(xcore.xamp.xn)
let loadp = v(vdda) - v(xcore.xamp.loadp)
let loadn = v(vdda) - v(xcore.xamp.loadn)
let sink_vds_v = min(vecmin(sinkp*swing + away), vecmin(sinkn*swing + away))
let ncas_vds_v = min(vecmin(ncasp*swing + away), vecmin(ncasn*swing + away))
let pcas_vds_v = min(vecmin(pcasp*swing + away), vecmin(pcasn*swing + away))
let load_vds_v = min(vecmin(loadp*swing + away), vecmin(loadn*swing + away))
print sink_vds_v ncas_vds_v pcas_vds_v load_vds_v
.endc
.end
