pgsh gain terms: static op-amp input against output, the finite-gain term without the level shifts
.include circuit/pgsh.sp

* The openloop bench's circuit. The output gates follow X through 10 Mohm,
* so the level shifts pass the whole X swing, as they do at DC.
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
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vdrive -1.5m 1.5m 1u
let vod = v(outp)-v(outn)
let vid = v(drive)
wrdata gain_terms_static.txt vod vid
.endc
.end
