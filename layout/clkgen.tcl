# pgsh clock generator and boost pump, drawn from the kit's generators

# Magic exits with 0 when this script fails, so the last GDS goes first and
# a failed run leaves none behind for the build to take
file delete build/layout/clkgen_magic.gds

# MOS devices: kind, total W (um), fingers, L (um), then the terminal drawn
# on the face side (towards the row's signal channel), the gate, and the
# terminal on the back side
proc inverter {name in out high wn wp {ngn 1} {ngp 1}} {
  set ::device(${name}_n) [list nmos $wn $ngn 0.13 $out $in VSS]
  set ::device(${name}_p) [list pmos $wp $ngp 0.13 $out $in $high]
}

# Clock input and the P1 launch delay
inverter in CLK clkb VDDD 1 2
inverter dl1 clkb dl1_mid VDDD 0.5 1
inverter dl2 dl1 dl2 VDDD 0.5 1
inverter dl3 dl2 clkd VDDD 1 2

# Both phase paths, with the sizes that differ between them
foreach {i j s launch o_n o_p h_n h_p} {
  1 2 a clkd {8 4} {16 8} {6 4} {12 8}
  2 1 b clkb {4 2} {8 4}  {4 2} {8 4}
} {
  set S [string toupper $s]
  set device(na${i}_n1) [list nmos 2 1 0.13 n$i $launch na${i}_mid]
  set device(na${i}_n2) [list nmos 2 1 0.13 na${i}_mid q${j}b VSS]
  set device(na${i}_p1) [list pmos 2 1 0.13 n$i $launch VDDD]
  set device(na${i}_p2) [list pmos 2 1 0.13 n$i q${j}b VDDD]
  inverter a$i n$i a$i VDDD 2 4
  inverter a${i}n a$i a${i}n VDDD 2 4
  inverter f${i}a a${i}n f${i}a_mid VDDD 0.5 1
  inverter f${i}d f$i q${i}b VDDD 1 2
  inverter o$i a${i}n P$i VDDD 3 6 2 4
  inverter o${i}b a$i P${i}B VDDD [lindex $o_n 0] [lindex $o_p 0] [lindex $o_n 1] [lindex $o_p 1]

  # level shifter and boosted drivers
  set device(sh${i}_n1) [list nmos 1 1 0.13 s$i a$i VSS]
  set device(sh${i}_n2) [list nmos 1 1 0.13 s${i}b n$i VSS]
  set device(sh${i}_p1) [list pmos 0.6 1 0.13 s$i s${i}b VBST]
  set device(sh${i}_p2) [list pmos 0.6 1 0.13 s${i}b s$i VBST]
  inverter h$i s${i}b h${i}n VBST 2 4 2 2
  inverter h${i}o h${i}n P${i}H VBST [lindex $h_n 0] [lindex $h_p 0] [lindex $h_n 1] [lindex $h_p 1]

  # pump steering, reset and top-plate switches
  set device(s$s) [list pmos 4 2 0.13 cs h${i}n b$S]
  set device(r$s) [list nmos 2 1 0.13 b$S q${i}b VSS]
  set device(t$s) [list pmos 8 4 0.13 t$S h${i}n VBST]
  set device(q$s) [list pmos 8 4 0.13 t$S h${j}n VDDD]
}

# Clock of ctrl and the advanced phase
inverter ck1 a1 ckn VDDD 0.5 1
inverter ck2 ckn CKI VDDD 1 2
set device(nr_n1) {nmos 1 1 0.13 p1an clkb VSS}
set device(nr_n2) {nmos 1 1 0.13 p1an a1n VSS}
set device(nr_p1) {pmos 4 1 0.13 nr_mid clkb VDDD}
set device(nr_p2) {pmos 4 1 0.13 p1an a1n nr_mid}
inverter p1a1 p1an p1ab VDDD 1 2
inverter p1a2 p1ab P1A VDDD 4 8 2 4

# Pump current source, start-up device and reservoir. The reservoir is
# drawn as two halves of six fingers, one each side of the axis.
set device(cs) {pmos 12 4 0.5 cs VCTL VDDD}
set device(su) {pmos 2 1 0.13 VBST VBST VDDD}
set device(resa) {nmos 120 6 10 VSS VBST VSS}
set device(resb) {nmos 120 6 10 VSS VBST VSS}

# Delay resistors: W, L, the driven end, the end with the capacitor. Each
# is drawn as two segments of half the length in series, folded, so that
# both ends lie under the inverters; the match merges them. Drawn straight,
# the driven end's 40 um run put 13 fF on the output of a 0.5 um inverter.
set resistor_size {0.5 40}
array set resistor {
  dl1_r {dl1_mid dl1}
  f1a_r {f1a_mid f1}
  f2a_r {f2a_mid f2}
}

# Capacitors: side (W = L, um), top plate, bottom plate
array set capacitor {
  dl1_c {4 dl1 VSS}
  f1a_c {3.5 f1 VSS}
  f2a_c {3.5 f2 VSS}
  sh1_c1 {3 s1 VSS}
  sh1_c2 {3 s1b VSS}
  sh2_c1 {3 s2 VSS}
  sh2_c2 {3 s2b VSS}
}
foreach s {a b} {
  foreach k {1 2 3 4} {
    set capacitor(c$s$k) [list 36 t[string toupper $s] b[string toupper $s]]
  }
}

# Pairs of nets, P1 side first, kept as mirror images of each other
set mates {n1 n2 a1 a2 a1n a2n na1_mid na2_mid f1a_mid f2a_mid f1 f2
  q1b q2b P1 P2 P1B P2B P1H P2H s1 s2 s1b s2b h1n h2n tA tB bA bB}
foreach {p q} $mates {
  set mate($p) $q
  set mate($q) $p
}

# Ports: channel and the edges that their track runs out to. The supply
# tracks run from edge to edge, so both sides have the same neighbours.
# The phases leave through the channels beside the resistors and the
# reservoir, where a trunk takes them from their drivers. Run out in the
# logic's own channel they made it twice as tall, and every node of the
# delay chain slower by the longer risers.
array set port {
  CLK {1 left}   VCTL {1 right} CKI {1 left}  P1A {1 left}
  P1 {1 left}    P1B {1 left}   P2 {1 right}  P2B {1 right}
  P1H {5 left}   P2H {5 right}
  VSS {1 {left right}} VDDD {3 {left right}} VBST {3 {left right}}
}

# Nets whose trunks come in a mirrored pair
set supplies {VSS VBST}

# Nets of no pair that share a track, each on its own side of the axis
set shared {CLK VCTL}
foreach {p q} $shared {
  set neighbour($p) $q
  set neighbour($q) $p
}

# Tracks laid first, from the bottom of their channel: the runs out to the
# edge, so that P1 and P2 lie between the same neighbours
set track_order {CKI P1A CLK P1 P1B P1H VSS VDDD VBST}

# Rows from the bottom up. MOS rows face up (+1) or down (-1): the face
# holds the gates and the first terminal, the back the second terminal and
# the tie. Row 0 holds the delay capacitors, row 1 the delay resistors,
# rows 2 and 3 the logic on VDDD, rows 4 and 5 the level shifters and
# boosted drivers with the pump switches, row 6 the reservoir and row 7 the
# flying and level-shift capacitors.
set row_kind {caps resistors nmos pmos pmos nmos nmos caps}
set row_dir {1 0 1 -1 1 -1 -1 -1}
set row_tie {- - VSS VDDD VBST VSS VSS -}
set row_count [llength $row_kind]

# Columns of the two stripes, each a unit of the lower and of the upper
# row. The P1 side is listed from the axis outwards, %i standing for the
# phase and %s for the pump half; the P2 side is its mirror image, with
# empty slots for the units that only the P1 side has. The NOR of the
# advanced phase sits in the middle beside the input inverter, so clkb runs
# to the right about as far as clkd runs to the left.
set stripe_rows(a) {2 3}
set stripe_center(a) {{nr_n2 nr_p2} {nr_n1 nr_p1} {in_n in_p} {dl1_n dl1_p}
  {dl2_n dl2_p} {dl3_n dl3_p} {- cs}}
set stripe_side(a) {{- s%s} {na%i_n1 na%i_p1} {na%i_n2 na%i_p2} {a%i_n a%i_p}
  {a%in_n a%in_p} {f%ia_n f%ia_p} {f%id_n f%id_p}
  {p1a1_n p1a1_p} {p1a2_n p1a2_p} {ck2_n ck2_p} {ck1_n ck1_p} {o%i_n o%i_p}
  {o%ib_n o%ib_p}}
set stripe_rows(b) {4 5}
set stripe_center(b) {{su -}}
set stripe_side(b) {{q%s r%s} {t%s -} {h%io_p h%io_n} {h%i_p h%i_n}
  {sh%i_p1 sh%i_n1} {sh%i_p2 sh%i_n2}}

# Geometry, in um
set gap 1.7
set pitch 0.7
set cap_gap 7.0
set big_pitch_x 39.2
set big_pitch_y 41.2
source layout/lib/draw.tcl
proc span {name} {
  lassign $::device($name) kind w nf l
  expr {$nf * ($l + 0.38)}
}

# Unit positions: row, x, and the side of its outer face stripe (+1 right).
# The gate leaves on the other side, towards the stage before it: side
# units face away from the axis, and the middle ones, which feed from left
# to right, face right.
proc place {name row x {orient 0}} {
  set ::unit_row($name) $row
  set ::unit_x($name) $x
  set ::orient($name) [expr {$orient != 0 ? $orient : ($x > 0.01 ? 1 : -1)}]
  lappend ::row_units($row) $name
}
foreach stripe {a b} {
  set left [lmap column $stripe_side($stripe) {string map {%i 1 %s a} $column}]
  set right [lmap column $stripe_side($stripe) {
    expr {[string match *%* $column] ? [string map {%i 2 %s b} $column] : {- -}}
  }]
  set slots {}
  foreach column $left {
    set other [lindex $right [llength $slots]]
    set width 0
    foreach name [concat $column $other] {
      if {$name ne "-"} {set width [expr {max($width, [span $name])}]}
    }
    lappend slots $width
  }
  set center_width [expr {-$gap}]
  foreach column $stripe_center($stripe) {
    set width 0
    foreach name $column {if {$name ne "-"} {set width [expr {max($width, [span $name])}]}}
    lappend center_slots $width
    set center_width [expr {$center_width + $width + $gap}]
  }
  set x [expr {-$center_width / 2}]
  foreach column $stripe_center($stripe) width $center_slots {
    foreach name $column row $stripe_rows($stripe) {
      if {$name ne "-"} {place $name $row [expr {$x + $width / 2}] 1}
    }
    set x [expr {$x + $width + $gap}]
  }
  unset center_slots
  foreach columns [list $left $right] sign {-1 1} {
    set edge [expr {$center_width / 2 + $gap + 1.4}]
    foreach column $columns width $slots {
      foreach name $column row $stripe_rows($stripe) {
        if {$name ne "-"} {place $name $row [expr {$sign * ($edge + $width / 2)}]}
      }
      set edge [expr {$edge + $width + $gap}]
    }
  }
}
set reservoir_x [expr {[span resa] / 2 + 1.5}]
place resa 6 [expr {-$reservoir_x}]
place resb 6 $reservoir_x

# Resistors: the x of their ends, under their inverter, and the way they run
foreach {name unit way} {dl1_r dl1_n 1 f1a_r f1a_n -1 f2a_r f2a_n 1} {
  set resistor_x($name) $unit_x($unit)
  set resistor_way($name) $way
}

# Capacitors: row, x, y above the row's centre line, the offsets of the top
# and bottom plate pins (outwards), so that risers from the upper units
# pass under the lower ones clear of their vias
proc cap_place {name row x y top bottom} {
  set ::cap_at($name) [list $row $x $y $top $bottom]
}
# The delay units are under 5 um, so each top-plate riser moves in to stay
# on the plate's TopMetal1
cap_place dl1_c 0 $resistor_x(dl1_r) 0 -0.9 1.5
cap_place f1a_c 0 $resistor_x(f1a_r) 0 -0.65 1.5
cap_place f2a_c 0 $resistor_x(f2a_r) 0 -0.65 1.5
set big_plate [expr {36 / 2.0 + 0.6}]
set small_plate [expr {3 / 2.0 + 0.6}]
foreach s {a b} i {1 2} sign {-1 1} {
  foreach k {1 2 3 4} line {0 0 1 1} column {0 1 0 1} top {-12 -12 4 4} bottom {-4 -4 12 12} {
    set x [expr {$sign * ($cap_gap + ($column + 0.5) * $big_pitch_x)}]
    cap_place c$s$k 7 $x [expr {$line * $big_pitch_y}] $top $bottom
  }
  set x [expr {$sign * 3.8}]
  set y [expr {$small_plate - $big_plate}]
  cap_place sh${i}_c1 7 $x $y -0.6 -1.6
  cap_place sh${i}_c2 7 $x [expr {$y + 8.5}] 0.6 1.6
}

# Extents of each row below and above its centre line
proc mos_half {row} {
  set half 0
  foreach name $::row_units($row) {
    lassign $::device($name) kind w nf
    set half [expr {max($half, $w / $nf / 2.0)}]
  }
  return $half
}
for {set r 0} {$r < $row_count} {incr r} {
  switch [lindex $row_kind $r] {
    caps {
      if {$r == 0} {
        set extent($r) [list 3.1 6.7]
      } else {
        set extent($r) [list [expr {$big_plate + 3.6}] [expr {$big_pitch_y + $big_plate}]]
      }
    }
    resistors {set extent($r) {1.6 1.6}}
    default {
      set half [mos_half $r]
      set row_half($r) $half
      set face [expr {$half + 1.1}]
      set back [expr {$half + 1.6}]
      set extent($r) [expr {[lindex $row_dir $r] > 0 ? [list $back $face] : [list $face $back]}]
    }
  }
}

# Block edge: the capacitor array is the widest part
set edge [expr {$cap_gap + 1.5 * $big_pitch_x + $big_plate}]
set edge [expr {max($edge, $reservoir_x + [span resa] / 2 + 1.5)}]

# With plan set the helpers of layout/lib/draw.tcl draw nothing, and the pins
# are only collected.
set plan 1

# A pin is where a riser starts: net, channel, x, y and its metal. A pin of
# the row under a channel rises on Metal4, one of the row over it drops on
# Metal2, so the two never meet, and the tracks between are on Metal3.
set pins {}
proc pin {net channel row x y layer} {
  lappend ::pins [list $net $channel [expr {$channel == $row ? "low" : "high"}] $x $y $layer]
}

# Generated cell moved so that its centre lands on (x, y), in place of the
# corner placement of lib/draw.tcl; for a MOS
# device, the centre of its diffusion
proc generate {kind name x y params {flips {}} {diffusion 0}} {
  if {$::plan} return
  box position [snap [expr {$x - 5}]]um [snap [expr {$y - 5}]]um
  magic::gencell sg13g2::$kind $name {*}$params
  select cell $name
  foreach flip $flips {{*}$flip}
  lassign [box values] x1 y1 x2 y2
  if {$diffusion == 0} {
    set yc [expr {($y1 + $y2) / 2}]
  } elseif {"upsidedown" in $flips} {
    set yc [expr {$y2 - 0.37 - $diffusion / 2}]
  } else {
    set yc [expr {$y1 + 0.37 + $diffusion / 2}]
  }
  set xc [expr {($x1 + $x2) / 2}]
  move to [snap [expr {$x1 + $x - $xc}]]um [snap [expr {$y1 + $y - $yc}]]um
  select clear
}

# One MOS unit centred on its diffusion. Straps on Metal3 join the face
# terminal on the face side and the back terminal beyond the diffusion on
# the other side. The gate riser runs a whole unit away from the face
# riser: beside it, the input and output of the small inverters of the
# delay chain coupled by 1.2 fF, which the gain of the stage multiplies.
proc mos {name row y} {
  lassign $::device($name) kind w_total nf l face gate back
  set w [expr {double($w_total) / $nf}]
  set x $::unit_x($name)
  set out $::orient($name)
  set dir [lindex $::row_dir $row]
  set pitch [expr {$l + 0.38}]
  set span [expr {$nf * $pitch}]
  set params [sg13g2::sg13_lv_${kind}_defaults]
  foreach {key value} [list w $w l $l nf $nf conn_gates 1 topc 0 botc 1 viagate 0 viasrc -50 viadrn 50] {
    dict set params $key $value
  }
  set flips {}
  if {$out > 0} {lappend flips sideways}
  if {$dir > 0} {lappend flips upsidedown}
  generate sg13_lv_$kind $name $x $y $params $flips $w

  set x0 [expr {$x + $out * $span / 2}]
  set yb [expr {$y - $dir * ($w / 2 + 0.45)}]
  set yf [expr {$y + $dir * ($w / 2 + 0.8)}]
  set yg [expr {$y + $dir * ($w / 2 + 0.22)}]
  foreach ystrap [list $yb $yf] {
    rect metal3 [expr {$x - $span / 2 - 0.15}] [expr {$ystrap - 0.15}] [expr {$x + $span / 2 + 0.15}] [expr {$ystrap + 0.15}]
  }
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$x0 - $out * $k * $pitch}]
    set ystrap [expr {$k % 2 ? $yb : $yf}]
    set yend [expr {$ystrap + ($ystrap > $y ? 0.2 : -0.2)}]
    rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $yend
    rect via2 [expr {$xs - 0.1}] [expr {$ystrap - 0.15}] [expr {$xs + 0.1}] [expr {$ystrap + 0.15}]
  }
  set xg [expr {$x - $out * ($span / 2 + 0.7)}]
  rect metal1 $xg [expr {$yg - 0.08}] [expr {$x - $out * $span / 2}] [expr {$yg + 0.08}]

  set face_channel [expr {$dir > 0 ? $row : $row - 1}]
  set back_channel [expr {$dir > 0 ? $row - 1 : $row}]
  pin $face $face_channel $row $x0 $yf 3
  pin $gate $face_channel $row $xg $yg 1
  pin $back $back_channel $row [expr {$x0 - $out * $pitch}] $yb 3
  return [list [expr {$x0 + $out * 0.7}] $back_channel]
}

# MOS row with its tie on the back side. The substrate ties run the full
# width, so the reservoir lies between two of them; the well ties and the
# wells cover their own row.
proc mos_row {r y} {
  set kind [lindex $::row_kind $r]
  set dir [lindex $::row_dir $r]
  set tie_net [lindex $::row_tie $r]
  set half $::row_half($r)
  set ytie [expr {$y - $dir * ($half + 1.2)}]
  set xs {}
  foreach name $::row_units($r) {
    lassign [mos $name $r $y] xtie channel
    pin $tie_net $channel $r $xtie $ytie 1
    set span [span $name]
    lappend xs [expr {$::unit_x($name) - $span / 2 - 0.7}] [expr {$::unit_x($name) + $span / 2 + 0.7}]
  }
  if {$kind eq "nmos"} {
    tie nmos [expr {0.5 - $::edge}] [expr {$::edge - 0.5}] $ytie
  } else {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.2}]
    tie pmos $x1 $x2 $ytie
    set y1 [expr {$y + $dir * ($half + 0.6)}]
    rect nwell [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] [expr {$ytie - $dir * 0.6}]
  }
}

# Delay resistors across the row, one segment above the centre line and one
# below, joined on Metal2 at the far end. The driven end rises to the
# channel above, the end with the capacitor drops to the one below.
proc resistors {r y} {
  lassign $::resistor_size w l
  set segment [expr {$l / 2.0}]
  set reach [expr {$segment / 2 + 0.28}]
  foreach name [lsort [array names ::resistor]] {
    lassign $::resistor($name) driven capped
    set xn $::resistor_x($name)
    set way $::resistor_way($name)
    set xc [expr {$xn + $way * $reach}]
    set params [sg13g2::rppd_defaults]
    foreach {key value} [list w $w l $segment bar 0 guard 0] {dict set params $key $value}
    foreach part {a b} side {1 -1} {
      generate rppd ${name}$part $xc [expr {$y + $side * 0.6}] $params {{clockwise 90}}
    }
    set xf [expr {$xn + 2 * $way * $reach}]
    rect metal2 [expr {$xf - 0.18}] [expr {$y - 0.78}] [expr {$xf + 0.18}] [expr {$y + 0.78}]
    pin $driven $r $r $xn [expr {$y + 0.6}] 2
    pin $capped [expr {$r - 1}] $r $xn [expr {$y - 0.6}] 2
  }
}

# MIM capacitors. The top plate comes out on TopMetal1 (metal6 in Magic,
# with TopVia1 as via5) to a pad beside the unit, towards the channel; the
# bottom plate is taken from under the unit through Via4.
proc capacitors {r y} {
  set dir [expr {$r == 0 ? 1 : -1}]
  set channel [expr {$r == 0 ? 0 : $r - 1}]
  foreach name [lsort [array names ::cap_at]] {
    lassign $::cap_at($name) row x dy top_offset bottom_offset
    if {$row != $r} continue
    lassign $::capacitor($name) w top bottom
    set cy [expr {$y + $dy}]
    set plate [expr {$w / 2.0 + 0.6}]
    set params [sg13g2::cap_cmim_defaults]
    foreach key {w l wmax lmax} {dict set params $key $w}
    generate cap_cmim $name $x $cy $params
    set side [expr {$x > 0.01 ? 1 : -1}]

    set xt [expr {$x + $side * $top_offset}]
    set yt [expr {$cy + $dir * ($plate + 2.2)}]
    rect metal6 [expr {$xt - 0.9}] [expr {$yt + $dir * 0.9}] [expr {$xt + 0.9}] [expr {$cy + $dir * ($w / 2.0 - 0.6)}]
    square metal5 $xt $yt 0.5
    square via5 $xt $yt 0.31
    square via4 $xt $yt 0.2
    pin $top $channel $r $xt $yt 4
    set xb [expr {$x + $side * $bottom_offset}]
    square via4 $xb $cy 0.2
    pin $bottom $channel $r $xb $cy 4
  }
}

proc draw_rows {} {
  for {set r 0} {$r < $::row_count} {incr r} {
    switch [lindex $::row_kind $r] {
      caps {capacitors $r $::row_y($r)}
      resistors {resistors $r $::row_y($r)}
      default {mos_row $r $::row_y($r)}
    }
  }
}

# Plan: the x of every pin, before any height is known
for {set r 0} {$r < $row_count} {incr r} {set row_y($r) 0}
draw_rows
foreach p $pins {
  lassign $p net channel zone x
  lappend pin_x([list $channel $net]) $x
  lappend net_x($net) $x
  if {$zone eq "low"} {lappend rising($channel) [list $net $x]}
}
foreach key [array names pin_x] {
  lassign $key channel net
  lappend channels($net) $channel
}
foreach net [array names port] {
  set key [list [lindex $port($net) 0] $net]
  if {![info exists pin_x($key)]} {
    set pin_x($key) {}
    lappend channels($net) [lindex $port($net) 0]
  }
}
proc mean {values} {
  expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# Trunks on Metal5 join the tracks of a net in several channels. A column
# is free where no rising pin lies within 0.7 um in a channel that the
# trunk has a via in, unless it is one of its own exactly under it, and no
# other trunk within 1.6 um over the channels that it spans.
set trunks {}
proc column_free {net x} {
  set low [tcl::mathfunc::min {*}$::channels($net)]
  set high [tcl::mathfunc::max {*}$::channels($net)]
  foreach channel $::channels($net) {
    if {![info exists ::rising($channel)]} continue
    foreach entry $::rising($channel) {
      lassign $entry other xr
      set distance [expr {abs($x - $xr)}]
      if {$distance < 0.7 && ($other ne $net || $distance > 0.01)} {return 0}
    }
  }
  foreach placed $::trunks {
    lassign $placed other xt other_low other_high
    if {abs($x - $xt) < 1.6 && $low <= $other_high && $high >= $other_low} {return 0}
  }
  return 1
}
proc claim {net x} {
  if {![column_free $net $x]} {return 0}
  lappend ::trunks [list $net $x [tcl::mathfunc::min {*}$::channels($net)] [tcl::mathfunc::max {*}$::channels($net)]]
  return 1
}

# Pairs take mirrored columns, the supplies two mirrored columns each, and
# any other net one column. Each goes where its tracks are shortest, each
# track weighed by the number of pins in its channel, so that long runs go
# to the quiet channels; between equal places, the one nearest the middle
# of its pins.
foreach p $pins {incr load([lindex $p 1])}
proc run_cost {net x} {
  set cost 0.0
  foreach c $::channels($net) {
    set xs [concat $::pin_x([list $c $net]) $x]
    set cost [expr {$cost + $::load($c) * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
  }
  return $cost
}
foreach net [lsort [array names channels]] {
  set trunk($net) {}
}
foreach net [lsort [array names channels]] {
  if {[llength $channels($net)] < 2 || $trunk($net) ne ""} continue
  set x1 [tcl::mathfunc::min {*}$net_x($net)]
  set x2 [tcl::mathfunc::max {*}$net_x($net)]
  set middle [mean $net_x($net)]
  set best {}
  for {set x $x1} {$x <= $x2 + 0.01} {set x [expr {$x + 0.1}]} {
    set score [list [run_cost $net $x] [expr {abs($x - $middle)}]]
    if {$best eq "" || [lindex $score 0] < [lindex $best 0] - 1e-6 ||
        (abs([lindex $score 0] - [lindex $best 0]) < 1e-6 && [lindex $score 1] < [lindex $best 1])} {
      set best [list {*}$score $x]
    }
  }
  set target [lindex $best 2]
  set paired [expr {[info exists mate($net)] || [lsearch -exact $supplies $net] >= 0}]
  if {[info exists mate($net)]} {
    set sign [expr {[lsearch -exact $mates $net] % 2 ? 1 : -1}]
  } else {
    set sign -1
  }
  if {$paired} {set target [expr {$sign * max(1.0, abs($target))}]}
  set ideal($net) $target
  for {set k 0} {$trunk($net) eq ""} {incr k} {
    if {$k > 2000} {error "$net: no free trunk column"}
    foreach x [list [snap [expr {$target + 0.1 * $k}]] [snap [expr {$target - 0.1 * $k}]]] {
      if {!$paired} {
        if {[claim $net $x]} {
          set trunk($net) $x
          break
        }
        continue
      }
      if {$sign * $x < 1.0} continue
      set other [expr {[info exists mate($net)] ? $mate($net) : $net}]
      if {![claim $net $x]} continue
      if {[claim $other [expr {-$x}]]} {
        if {$other eq $net} {
          set trunk($net) [list $x [expr {-$x}]]
        } else {
          set trunk($net) $x
          set trunk($other) [expr {-$x}]
        }
        break
      }
      set trunks [lrange $trunks 0 end-1]
    }
  }
}

# Track extent of each net in each channel, with its trunks and its run out
# to the edge
proc track_span {key} {
  lassign $key channel net
  set xs [concat $::pin_x($key) $::trunk($net)]
  set x1 [tcl::mathfunc::min {*}$xs]
  set x2 [tcl::mathfunc::max {*}$xs]
  if {[info exists ::port($net)] && [lindex $::port($net) 0] == $channel} {
    if {"left" in [lindex $::port($net) 1]} {set x1 [expr {-$::edge}]}
    if {"right" in [lindex $::port($net) 1]} {set x2 $::edge}
  }
  list $x1 $x2
}
foreach key [array names pin_x] {
  set span_x($key) [track_span $key]
}
foreach net [array names port] {
  if {![info exists span_x([list [lindex $port($net) 0] $net])]} {
    error "port $net has no track in channel [lindex $port($net) 0]"
  }
}

# Tracks, packed from the left: a pair whose nets keep to their own sides
# shares one track, and nets whose runs are 1 um apart share a track
proc fits {track spans} {
  foreach placed $track {
    lassign $placed a1 a2
    foreach s $spans {
      lassign $s b1 b2
      if {$b1 < $a2 + 1.0 && $b2 > $a1 - 1.0} {return 0}
    }
  }
  return 1
}
set min_tracks {1 1 1 4 1 1 1}
for {set c 0} {$c < $row_count - 1} {incr c} {
  set items {}
  set done {}
  foreach key [lsort [array names span_x [list $c *]]] {
    set net [lindex $key 1]
    if {$net in $done} continue
    set item [list $net]
    set spans [list $span_x($key)]
    set other ""
    if {[info exists mate($net)]} {set other $mate($net)}
    if {[info exists neighbour($net)]} {set other $neighbour($net)}
    if {$other ne "" && [info exists span_x([list $c $other])]} {
      lassign $span_x($key) a1 a2
      lassign $span_x([list $c $other]) b1 b2
      if {$b1 > $a2 + 1.0 || $b2 < $a1 - 1.0} {
        lappend item $other
        lappend spans $span_x([list $c $other])
        lappend done $other
      }
    }
    lappend done $net
    set rank [lsearch -exact $track_order $net]
    if {$rank < 0} {set rank [llength $track_order]}
    set left [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
    lappend items [list $rank $left $item $spans]
  }
  set tracks {}
  foreach entry [lsort -integer -index 0 [lsort -real -index 1 $items]] {
    lassign $entry rank left item spans
    set i 0
    while {$i < [llength $tracks] && ![fits [lindex $tracks $i] $spans]} {incr i}
    if {$i == [llength $tracks]} {lappend tracks {}}
    lset tracks $i [concat [lindex $tracks $i] $spans]
    foreach net $item {set track_index([list $c $net]) $i}
  }
  set track_count($c) [expr {max([llength $tracks], [lindex $min_tracks $c])}]
}

# Row and channel heights from the bottom up
set y 0
for {set r 0} {$r < $row_count} {incr r} {
  lassign $extent($r) below above
  set row_y($r) [expr {$y + $below}]
  set y [expr {$row_y($r) + $above}]
  if {$r < $row_count - 1} {
    set channel_y($r) $y
    set y [expr {$y + $pitch * $track_count($r)}]
  }
}
foreach key [array names track_index] {
  set track_y($key) [expr {$channel_y([lindex $key 0]) + 0.35 + $pitch * $track_index($key)}]
}

# With the tracks placed, each trunk moves as near its best column as it
# can inside its own tracks, so that the packing holds. It now need only
# clear the rising pins whose risers reach its vias.
proc trunk_ys {net} {
  set ys [lmap c $::channels($net) {set ::track_y([list $c $net])}]
  list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
proc clear_at {net x moving} {
  foreach c $::channels($net) {
    lassign $::span_x([list $c $net]) x1 x2
    if {$x < $x1 || $x > $x2} {return 0}
    if {![info exists ::rising($c)]} continue
    set yn $::track_y([list $c $net])
    foreach entry $::rising($c) {
      lassign $entry other xr
      set distance [expr {abs($x - $xr)}]
      if {$distance >= 0.7 || ($other eq $net && $distance < 0.01)} continue
      if {$::track_y([list $c $other]) > $yn - 0.7} {return 0}
    }
  }
  lassign [trunk_ys $net] low high
  foreach other [array names ::trunk] {
    if {$other in $moving} continue
    lassign [trunk_ys $other] other_low other_high
    if {$low > $other_high + 1.0 || $high < $other_low - 1.0} continue
    foreach xt $::trunk($other) {
      if {abs($x - $xt) < 1.6} {return 0}
    }
  }
  return 1
}
foreach net [lsort [array names ideal]] {
  set current [lindex $trunk($net) 0]
  set target $ideal($net)
  set other [expr {[info exists mate($net)] ? $mate($net) : $net}]
  set mirrored [expr {[info exists mate($net)] || [llength $trunk($net)] == 2}]
  set moving [lsort -unique [list $net $other]]
  for {set k 0} {$k <= 2000} {incr k} {
    set found ""
    foreach x [list [snap [expr {$target - 0.1 * $k}]] [snap [expr {$target + 0.1 * $k}]]] {
      if {abs($x - $target) >= abs($current - $target) - 0.05} continue
      if {![clear_at $net $x $moving]} continue
      if {$mirrored && (abs($x) < 1.0 || ![clear_at $other [expr {-$x}] $moving])} continue
      set found $x
      break
    }
    if {$found ne "" || 0.1 * $k >= abs($current - $target)} break
  }
  if {$found eq ""} continue
  if {$other ne $net} {
    set trunk($net) $found
    set trunk($other) [expr {-$found}]
  } elseif {$mirrored} {
    set trunk($net) [list $found [expr {-$found}]]
  } else {
    set trunk($net) $found
  }
  foreach key [concat [array names span_x [list * $net]] [array names span_x [list * $other]]] {
    set span_x($key) [track_span $key]
  }
}

load clkgen
box 0 0 0 0
set plan 0
set pins {}
draw_rows

# Risers: Metal4 up from the row below, Metal2 down from the row above
foreach p $pins {
  lassign $p net channel zone x y layer
  set yt $track_y([list $channel $net])
  lappend pad_x([list $channel $net]) $x
  if {$zone eq "low"} {
    stack $x $y $layer 4
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    square via3 $x $yt 0.2
  } else {
    stack $x $y $layer 2
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    square via2 $x $yt 0.2
  }
}

# Tracks on Metal3; a port's track ends on the block's edge. Via pads less
# than 1 um apart are joined at their own width, or they leave a notch.
foreach key [array names span_x] {
  lassign $span_x($key) x1 x2
  set yt $track_y($key)
  set x1 [expr {$x1 > -$edge ? $x1 - 0.2 : $x1}]
  set x2 [expr {$x2 < $edge ? $x2 + 0.2 : $x2}]
  rect metal3 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
  set pads [lsort -real [concat [expr {[info exists pad_x($key)] ? $pad_x($key) : {}}] $trunk([lindex $key 1])]]
  foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
    if {$b - $a < 1.0} {rect metal3 $a [expr {$yt - 0.2}] $b [expr {$yt + 0.2}]}
  }
}

# Trunks
foreach net [array names trunk] {
  foreach x $trunk($net) {
    set ys [lmap c $channels($net) {set track_y([list $c $net])}]
    rect metal5 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach yt $ys {
      square via3 $x $yt 0.2
      square via4 $x $yt 0.2
    }
  }
}

# Port labels at the edge
foreach net [array names port] {
  lassign $port($net) channel sides
  set yt $track_y([list $channel $net])
  foreach side $sides {
    set x [expr {$side eq "left" ? -$edge : $edge - 0.2}]
    box values [snap $x]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$yt + 0.1}]]um
    label $net c metal3
    port make
  }
}

select top cell
set bbox [box values]
puts "clkgen: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout
gds write build/layout/clkgen_magic.gds
quit -noprompt
