pgsh stability: differential and common-mode loop gain of the hold network
.include circuit/pgsh.sp
.include circuit/sampler.sp
.include circuit/bias.sp
* The common-mode loop needs the op-amp and the CMFB apart, so it runs on
* their schematics even where the core is extracted.
.include circuit/opamp.sp
.include circuit/cmfb.sp

* Loop gain by Middlebrook's double injection: a series probe source and a shunt
* current at the op-amp outputs, antisymmetric for the differential loop and
* symmetric for the common-mode loop. The result is exact for any break point.
* The clock phases are static in .ac, so DC sources at clkgen's levels hold them.
.param phase1=0 sw2_level=1 sw34_level=1
.param vxd=0 ixd=0 vxc=0 ixc=0

Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

* phases: p2 when phase1 is 0, p1 when it is 1
.include benches/boost.inc
Ep1h p1h 0 vbst 0 {phase1}
Vp1b p1b 0 {(1-phase1)*vdd}
Vp1a p1a 0 {phase1*vdd}
Vp1 p1 0 {phase1*vdd}
Ep2h p2h 0 vbst 0 {1-phase1}
Vp2b p2b 0 {phase1*vdd}
Vp2 p2 0 {(1-phase1)*vdd}
Vsw2 sw2 0 {sw2_level*vdd}
Vsw2n sw2n 0 {(1-sw2_level)*vdd}
Vsw34 sw34 0 {sw34_level*vdd}
Vsw34n sw34n 0 {(1-sw34_level)*vdd}

* Differential loop: the core as one block, probed at its ports
Vinpd sinpd 0 {vdd/2}
Vinnd sinnd 0 {vdd/2}
Rinpd sinpd inpd 50
Rinnd sinnd innd 50
Xsampd vdda 0 inpd innd vgpd vgnd outpd outnd vcmi sw2 sw2n sw34 sw34n p1 p1b p1a p2 p2b p1h p2h sampler
Xcored vdda 0 vgpd vgnd oapd oand vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref vx_ref p1b p2b p1h p2h core
Vxpd oapd outpd dc 0 ac {vxd}
Vxnd oand outnd dc 0 ac {-vxd}
Ixpd 0 outpd dc 0 ac {ixd}
Ixnd 0 outnd dc 0 ac {-ixd}
Xlpd outpd 0 cap_cmim w=36.5u l=36.5u
Xlnd outnd 0 cap_cmim w=36.5u l=36.5u

* Common-mode loop: op-amp and CMFB apart, so the probe also breaks the CMFB path
Vinpc sinpc 0 {vdd/2}
Vinnc sinnc 0 {vdd/2}
Rinpc sinpc inpc 50
Rinnc sinnc innc 50
Xsampc vdda 0 inpc innc vgpc vgnc outpc outnc vcmi sw2 sw2n sw34 sw34n p1 p1b p1a p2 p2b p1h p2h sampler
Xampc vdda 0 vgpc vgnc oapc oanc icmc vbp vcp vcn vbn vbn_ref vbp_ref vx_ref p1b p2b p1h p2h opamp
Xcmc vdda 0 outpc outnc vcmo vctrl_ref icmc p1b p2b p1h p2h cmfb
Vxpc oapc outpc dc 0 ac {vxc}
Vxnc oanc outnc dc 0 ac {vxc}
Ixpc 0 outpc dc 0 ac {ixc}
Ixnc 0 outnc dc 0 ac {ixc}
Xlpc outpc 0 cap_cmim w=36.5u l=36.5u
Xlnc outnc 0 cap_cmim w=36.5u l=36.5u

* DC of the charge-held nodes
* Each is tied through a noiseless resistor to the level that the refresh gives it.
* The resistors are 10 Mohm and more against impedances under 0.3 Mohm above
* 1 MHz, so they move the margin by well under 0.1 degree.
Elspd lspd 0 vol='v(xcored.xamp.xp)-v(vx_ref)+v(vbp_ref)'
Elsnd lsnd 0 vol='v(xcored.xamp.xn)-v(vx_ref)+v(vbp_ref)'
Rlspd lspd xcored.xamp.gpp 10meg noisy=0
Rlsnd lsnd xcored.xamp.gpn 10meg noisy=0
Elnpd lnpd 0 vol='v(xcored.xamp.xp)-v(vx_ref)+v(vbn_ref)'
Elnnd lnnd 0 vol='v(xcored.xamp.xn)-v(vx_ref)+v(vbn_ref)'
Rlnpd lnpd xcored.xamp.gnp 10meg noisy=0
Rlnnd lnnd xcored.xamp.gnn 10meg noisy=0
Ecmd cmd 0 vol='v(vctrl_ref)+(v(outpd)+v(outnd))/2-v(vcmo)'
Rcmd cmd xcored.xcm.vctrl 10meg noisy=0
Egpd dcvgpd 0 vol='v(vcmi)+(v(outpd)-v(outnd))/2'
Egnd dcvgnd 0 vol='v(vcmi)-(v(outpd)-v(outnd))/2'
Rgpd dcvgpd vgpd 100meg noisy=0
Rgnd dcvgnd vgnd 100meg noisy=0
Rbpd xsampd.bp vcmo 100meg noisy=0
Rbnd xsampd.bn vcmo 100meg noisy=0
Elspc lspc 0 vol='v(xampc.xp)-v(vx_ref)+v(vbp_ref)'
Elsnc lsnc 0 vol='v(xampc.xn)-v(vx_ref)+v(vbp_ref)'
Rlspc lspc xampc.gpp 10meg noisy=0
Rlsnc lsnc xampc.gpn 10meg noisy=0
Elnpc lnpc 0 vol='v(xampc.xp)-v(vx_ref)+v(vbn_ref)'
Elnnc lnnc 0 vol='v(xampc.xn)-v(vx_ref)+v(vbn_ref)'
Rlnpc lnpc xampc.gnp 10meg noisy=0
Rlnnc lnnc xampc.gnn 10meg noisy=0
Ecmc cmc 0 vol='v(vctrl_ref)+(v(outpc)+v(outnc))/2-v(vcmo)'
Rcmc cmc xcmc.vctrl 10meg noisy=0
Egpc dcvgpc 0 vol='v(vcmi)+(v(outpc)-v(outnc))/2'
Egnc dcvgnc 0 vol='v(vcmi)-(v(outpc)-v(outnc))/2'
Rgpc dcvgpc vgpc 100meg noisy=0
Rgnc dcvgnc vgnc 100meg noisy=0
Rbpc xsampc.bp vcmo 100meg noisy=0
Rbnc xsampc.bn vcmo 100meg noisy=0

.control

* differential loop, gain 1, p2
alterparam phase1=0
alterparam sw2_level=1
alterparam sw34_level=1
alterparam vxd=1
reset
ac dec 40 1e4 5e9
alterparam vxd=0
alterparam ixd=1
reset
ac dec 40 1e4 5e9
let tv = -(ac1.v(oapd)-ac1.v(oand))/(ac1.v(outpd)-ac1.v(outnd))
let iamp = i(vxpd)-i(vxnd)
let ti = -iamp/(iamp+2)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dm_ugf when loop_db=0
meas ac dm_phase find loop_deg when loop_db=0
meas ac dm_f135 when loop_deg=-135
let dm_pm_deg = 180 + dm_phase
let dm_ugf_mhz = dm_ugf/1e6
let dm_p2_mhz = dm_f135/1e6
print dm_pm_deg dm_ugf_mhz dm_p2_mhz
set wr_singlescale
set wr_vecnames
wrdata stability_dm.txt loop_db loop_deg
alterparam ixd=0

* common-mode loop, both phases and all three ranges (Cf units in the loop
* 4, 2 and 1); the worst margin is kept
set margins = ( )
foreach phase 0 1
  foreach units 4 2 1
    alterparam phase1=$phase
    if $units ge 2
      alterparam sw2_level=1
    else
      alterparam sw2_level=0
    end
    if $units eq 4
      alterparam sw34_level=1
    else
      alterparam sw34_level=0
    end
    alterparam vxc=1
    alterparam ixc=0
    reset
    ac dec 40 1e4 5e9
    let tvc = -(v(oapc)+v(oanc))/(v(outpc)+v(outnc))
    set voltage_plot = $curplot
    alterparam vxc=0
    alterparam ixc=1
    reset
    ac dec 40 1e4 5e9
    let iampc = i(vxpc)+i(vxnc)
    let tic = -iampc/(iampc+2)
    let tvc = {$voltage_plot}.tvc
    let loopc = (tvc*tic-1)/(tvc+tic+2)
    let loopc_db = db(loopc)
    let loopc_deg = 180/pi*cph(loopc)
    meas ac cm_ugf when loopc_db=0
    meas ac cm_phase find loopc_deg when loopc_db=0
    let margin = 180 + cm_phase
    set margins = ( $margins $&margin )
  end
end
alterparam ixc=0
let cm_pm_deg = 360
foreach margin $margins
  if $margin lt cm_pm_deg
    let cm_pm_deg = $margin
  end
end
print cm_pm_deg
.endc
.end
