pgsh model: feedback factor, charge gain and loop crossover of the hold network
.include header.spice
.include cells.spice

* The p2 network of sampler and core with static phases. A probe source at
* the op-amp outputs gives the loop gain and, from the virtual grounds, the
* feedback factor. A source on the Cs bottom plates gives their share of the
* virtual-ground charge, so the charge gain Cs/Cf comes out with every
* parasitic that the netlists hold. At 1 MHz the capacitors set both ratios
* and the DC ties below count for under 0.1%.
* A 20 mV step on the bottom plates then gives the time constant of the
* closed loop's settling, from the last times the error passes 30% and 1% of
* the step, so that the ringing at gain 1 counts by its envelope. The DC ties
* leave a slow tail of a few tenths of a percent, which the stage does not
* have, so the fit stays above it.
.param sw2_level=1 sw34_level=1 vxd=0 vbot=0 vstep=0

Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Xbias vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias

.include benches/boost.inc
Ep1h p1h 0 vbst 0 0
Vp1b p1b 0 {vdd}
Vp1a p1a 0 0
Vp1 p1 0 0
Ep2h p2h 0 vbst 0 1
Vp2b p2b 0 0
Vp2 p2 0 {vdd}
Vsw2 sw2 0 {sw2_level*vdd}
Vsw2n sw2_n 0 {(1-sw2_level)*vdd}
Vsw34 sw34 0 {sw34_level*vdd}
Vsw34n sw34_n 0 {(1-sw34_level)*vdd}

Vinp sinp 0 {vdd/2}
Vinn sinn 0 {vdd/2}
Rinp sinp inp 50
Rinn sinn inn 50
Xsamp vdda 0 inp inn vgp vgn outp outn vcmi sw2 sw2_n sw34 sw34_n p1 p1b p1a p2 p2b p1h p2h sampler
Xcore vdda 0 vgp vgn oap oan vbp vcp vcn vbn vcmo vctrl_ref vbn_ref vbp_ref vx_ref p1b p2b p1h p2h core
Vxp oap outp dc 0 ac {vxd}
Vxn oan outn dc 0 ac {-vxd}
Xlp outp 0 cap_cmim w=36.5u l=36.5u
Xln outn 0 cap_cmim w=36.5u l=36.5u

* bottom plates at VCMO, where the p2 short holds them
Vbp xsamp.bp vcmo dc 0 ac {vbot/2} pwl(0 0 1n 0 1.1n {vstep/2})
Vbn xsamp.bn vcmo dc 0 ac {-vbot/2} pwl(0 0 1n 0 1.1n {-vstep/2})

* DC of the charge-held nodes
Elsp lsp 0 vol='v(xcore.xamp_xp)-v(vx_ref)+v(vbp_ref)'
Elsn lsn 0 vol='v(xcore.xamp_xn)-v(vx_ref)+v(vbp_ref)'
Rlsp lsp xcore.xamp_gpp 10meg noisy=0
Rlsn lsn xcore.xamp_gpn 10meg noisy=0
Elnp lnp 0 vol='v(xcore.xamp_xp)-v(vx_ref)+v(vbn_ref)'
Elnn lnn 0 vol='v(xcore.xamp_xn)-v(vx_ref)+v(vbn_ref)'
Rlnp lnp xcore.xamp_gnp 10meg noisy=0
Rlnn lnn xcore.xamp_gnn 10meg noisy=0
Ecm cm 0 vol='v(vctrl_ref)+(v(outp)+v(outn))/2-v(vcmo)'
Rcm cm xcore.xcm_vctrl 10meg noisy=0
Egp dcvgp 0 vol='v(vcmi)+(v(outp)-v(outn))/2'
Egn dcvgn 0 vol='v(vcmi)-(v(outp)-v(outn))/2'
Rgp dcvgp vgp 100meg noisy=0
Rgn dcvgn vgn 100meg noisy=0

.control
* range switches of gains 1, 2 and 4
foreach gain 1 2 4
  alterparam sw2_level=1
  alterparam sw34_level=1
  if $gain gt 1
    alterparam sw34_level=0
  end
  if $gain gt 2
    alterparam sw2_level=0
  end

  * probe at the outputs: loop gain and feedback factor
  alterparam vxd=1
  alterparam vbot=0
  reset
  ac dec 40 1e5 5e9
  let vout = v(outp) - v(outn)
  let loop_db = db(-(v(oap) - v(oan)) / vout)
  meas ac crossover when loop_db=0
  let beta_c = (v(vgp) - v(vgn)) / vout
  let beta_real = real(beta_c)
  let beta_imaginary = imag(beta_c)
  meas ac beta_re find beta_real at=1e6
  meas ac beta_im find beta_imaginary at=1e6
  set beta_re = $&beta_re
  set beta_im = $&beta_im
  set crossover = $&crossover

  * source on the bottom plates: their share of the virtual-ground charge
  alterparam vxd=0
  alterparam vbot=1
  reset
  ac lin 1 1e6 1e6
  let beta_c = $beta_re + j($beta_im)
  let share = v(vgp) - v(vgn) - beta_c * (v(outp) - v(outn))
  let charge_gain = real(share / beta_c)
  echo "beta_g$gain = $beta_re"
  echo "crossover_hz_g$gain = $crossover"
  echo "charge_gain_g$gain = $&charge_gain"

  * step on the bottom plates: settling time constant
  alterparam vbot=0
  alterparam vstep=0.02
  reset
  tran 0.01n 60n 0 0.05n
  let vout = v(outp) - v(outn)
  meas tran vstart find vout at=0.9n
  meas tran vfinal avg vout from=40n to=60n
  let error = abs((vout - vfinal) / (vfinal - vstart))
  meas tran t30 when error=0.3 cross=LAST
  meas tran t01 when error=0.01 cross=LAST
  let tau_step = 1e9 * (t01 - t30) / ln(30)
  echo "tau_step_ns_g$gain = $&tau_step"
  alterparam vstep=0
end
.endc
.end
