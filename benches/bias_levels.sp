pgsh bias levels: the extracted bias block against its schematic at the operating point

* The schematic under the name bias_schematic (make layout writes it), so that
* both run side by side at the same corner
.include ../build/benches/bias_schematic.spice

* At the operating point no gate or switched capacitor draws current from the
* references, so the only load that matters is clkgen's pump on VBST. It is
* drawn as in benches/boost.inc, a PMOS current source from VDDD that VCTL
* turns down, passed on to VBST at 0.9.
.subckt pump vddd vctl vbst
Xcs cs vctl vddd vddd sg13_lv_pmos w=12u l=0.5u ng=4
Vcs cs 0 {vddd/2}
Fpump 0 vbst Vcs 0.9
.ends pump

.param vddd=1.2
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* drawn block
Ibias vdda ibias 10u
Xdut vdda 0 ibias vbp vcp vcn vbn vcmi vcmo vctrl_ref vbn_ref vbp_ref vx_ref vbst vctl bias
Xpump vddd vctl vbst pump

* schematic
Ibias_sch vdda sch_ibias 10u
Xsch vdda 0 sch_ibias sch_vbp sch_vcp sch_vcn sch_vbn sch_vcmi sch_vcmo sch_vctrl_ref sch_vbn_ref
+ sch_vbp_ref sch_vx_ref sch_vbst sch_vctl bias_schematic
Xpump_sch vddd sch_vctl sch_vbst pump

.control
set num_threads=1
op

* one line a level: name, drawn, schematic (V)
echo "vcmo $&v(vcmo) $&v(sch_vcmo)" > levels.txt
echo "vcmi $&v(vcmi) $&v(sch_vcmi)" >> levels.txt
echo "vx_ref $&v(vx_ref) $&v(sch_vx_ref)" >> levels.txt
echo "vcmb $&v(xdut.vcmb) $&v(xsch.vcmb)" >> levels.txt
echo "vbn $&v(vbn) $&v(sch_vbn)" >> levels.txt
echo "vcn $&v(vcn) $&v(sch_vcn)" >> levels.txt
echo "vbp $&v(vbp) $&v(sch_vbp)" >> levels.txt
echo "vcp $&v(vcp) $&v(sch_vcp)" >> levels.txt
echo "vbn_ref $&v(vbn_ref) $&v(sch_vbn_ref)" >> levels.txt
echo "vbp_ref $&v(vbp_ref) $&v(sch_vbp_ref)" >> levels.txt
echo "vctrl_ref $&v(vctrl_ref) $&v(sch_vctrl_ref)" >> levels.txt
echo "vbst $&v(vbst) $&v(sch_vbst)" >> levels.txt
.endc
.end
