* pgsh switched-capacitor common-mode feedback

.subckt cmfb_sw A B GN GP VDDA VSS
xn A GN B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp A GP B VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends cmfb_sw

.subckt cmfb VDDA VSS OUTP OUTN VCMO VCTRL_REF ICM P1B P2B P1H P2H

* sense divider
xcsp OUTP VCTRL cap_cmim w=12.85u l=12.85u
xcsn OUTN VCTRL cap_cmim w=12.85u l=12.85u

* refresh: charged to VCMO - VCTRL_REF in p2, shared with the sense caps in p1
xcrp rtp rbp cap_cmim w=8.15u l=8.15u
xcrn rtn rbn cap_cmim w=8.15u l=8.15u
xs1p rtp OUTP P1H P1B VDDA VSS cmfb_sw
xs2p rbp VCTRL P1H P1B VDDA VSS cmfb_sw
xs3p rtp VCMO P2H P2B VDDA VSS cmfb_sw
xs4p rbp VCTRL_REF P2H P2B VDDA VSS cmfb_sw
xs1n rtn OUTN P1H P1B VDDA VSS cmfb_sw
xs2n rbn VCTRL P1H P1B VDDA VSS cmfb_sw
xs3n rtn VCMO P2H P2B VDDA VSS cmfb_sw
xs4n rbn VCTRL_REF P2H P2B VDDA VSS cmfb_sw

* error transistor, 50 uA into the op-amp load mirror
* Five times the replica, not four, because the fold sinks run a little long
* against the tail and loads. With four the output common mode sat 4 to 21 mV
* above VCMO over the corners, with five it sits within 12 mV.
xmerr ICM VCTRL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
.ends cmfb
