# pgsh sampler layout (Cs and Cf array with its switches), from the kit's generators

# Magic exits with 0 when this script fails, so the last GDS goes first and
# a failed run leaves none behind for the build to take
file delete build/layout/sampler_magic.gds build/layout/sampler_unit.gds

# p and n mates
foreach {p n} {VGP VGN OUTP OUTN BP BN TP2 TN2 TP3 TN3 TP4 TN4 INP INN} {
  set mate($p) $n
  set mate($n) $p
}
proc side_net {net side} {
  expr {$side > 0 && [info exists ::mate($net)] ? $::mate($net) : $net}
}

# Drawing helpers, in um
source layout/lib/draw.tcl
proc label_port {net layer x y} {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c $layer
  port make
}

# Heights from the bottom up
set gate_tracks {SW34_N SW34 SW2_N SW2 P2B P2H P1A P1B P1H}
set net_tracks {INP VCMI cross_a cross_b VDDA VGP TP4 TP2 TP3}
set track_pitch 0.7
set y 2.0
foreach net $gate_tracks {
  set track_y($net) $y
  set y [expr {$y + $track_pitch}]
}
set device_y 14.5
set tie_y 21.1
set y 22.4
foreach net $net_tracks {
  set track_y($net) $y
  set y [expr {$y + $track_pitch}]
}
set jog_y 32.0
set pitch 17.5
set array_y [expr {36.0 + 2.5 * $pitch}]
set top_y [expr {$array_y + 2.5 * $pitch + 2.0}]
set edge [expr {4 * $pitch + 0.85}]

# BP and BN share two tracks and cross at the axis, because each short
# switch half reaches both of them
proc track_of {net x} {
  if {$net in {BP BN}} {
    set lower [expr {($net eq "BP") == ($x < 0)}]
    return [expr {$lower ? $::track_y(cross_a) : $::track_y(cross_b)}]
  }
  if {$net in {VGN INN TN2 TN3 TN4}} {set net $::mate($net)}
  return $::track_y($net)
}

# Metal4 risers from pins to tracks
set verticals {}
proc riser {net x y1 y2} {
  lappend ::verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
  rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
  square via3 $x $y2 0.2
}
proc pin_up {net x y} {
  square via3 $x $y 0.2
  riser $net $x $y [track_of $net $x]
  lappend ::track_x([list $net [track_of $net $x]]) $x
}
proc pin_down {net x y} {
  square via3 $x $y 0.2
  riser $net $x $y $::track_y($net)
}

load sampler
box 0 0 0 0

# Capacitor array. Each half holds a 3 by 3 block: Cs on four corners of
# a 2 by 2 square, Cf1 beside them in the middle row, and the range units
# Cf2 to Cf4 in the outer column. Every unit is centred on row 0 or paired
# about it, and the mirror centres each p and n pair on the axis, so Cs and
# every Cf combination share one centroid.
# Units of the p half: column from the axis, row, name, width, top, bottom
set units_p {
  1  1 csp2 12.85  VGP BP     2  1 csp1 12.85  VGP BP     3  1 cfp3 12.85 TP3 OUTP
  2  0 cfp1 12.825 VGP OUTP   3  0 cfp2 12.85  TP2 OUTP
  1 -1 csp4 12.85  VGP BP     2 -1 csp3 12.85  VGP BP     3 -1 cfp4 12.85 TP4 OUTP
}
proc unit_x {column side} {expr {$side * ($column - 0.5) * $::pitch}}
proc unit_y {row} {expr {$::array_y + $row * $::pitch}}

# One unit centred at (x, y). The generator centres a unit on its own
# origin, so Cf1's 12.825 um would put both edges off the 5 nm grid and
# come out 12.83 um. Such a unit is generated 12.82 um wide, and its MIM
# and bottom plate get the last 5 nm on the outward side.
proc unit {name x y w outward} {
  set drawn [expr {round($w * 100) / 100.0}]
  if {$drawn > $w} {set drawn [expr {$drawn - 0.01}]}
  set params [sg13g2::cap_cmim_defaults]
  dict set params w $drawn
  dict set params l 12.85
  generate cap_cmim $name [expr {$x - $drawn / 2 - 0.6}] [expr {$y - 12.85 / 2 - 0.6}] $params
  if {$drawn < $w} {
    set rim [expr {$x + $outward * $drawn / 2}]
    rect mimcap $rim [expr {$y - 12.85 / 2}] [expr {$rim + $outward * ($w - $drawn)}] [expr {$y + 12.85 / 2}]
    set rim [expr {$rim + $outward * 0.6}]
    rect metal5 $rim [expr {$y - 12.85 / 2 - 0.6}] [expr {$rim + $outward * ($w - $drawn)}] [expr {$y + 12.85 / 2 + 0.6}]
  }
}

# Shield grid on TopMetal1 for a block of units centred on (x, y), in
# every gap and round the outside. It keeps the fringe of each top plate
# off the bottom plates beside it. Without it, two units 0.6 um apart
# couple 0.11 fF from one's top plate into the other's bottom plate.
proc shield {x y columns rows} {
  set half_width [expr {$columns * $::pitch / 2}]
  set half_height [expr {$rows * $::pitch / 2}]
  for {set k 0} {$k <= $columns} {incr k} {
    set xk [expr {$x - $half_width + $k * $::pitch}]
    rect metal6 [expr {$xk - 0.85}] [expr {$y - $half_height - 0.85}] [expr {$xk + 0.85}] [expr {$y + $half_height + 0.85}]
  }
  for {set k 0} {$k <= $rows} {incr k} {
    set yk [expr {$y - $half_height + $k * $::pitch}]
    rect metal6 [expr {$x - $half_width - 0.85}] [expr {$yk - 0.85}] [expr {$x + $half_width + 0.85}] [expr {$yk + 0.85}]
  }
}

# Both plates of a dummy to the grid line in direction (dx, dy)
proc tie_dummy {x y dx dy} {
  set x1 [expr {$x + $dx * 5.5}]
  set y1 [expr {$y + $dy * 5.5}]
  set x2 [expr {$x + $dx * $::pitch / 2}]
  set y2 [expr {$y + $dy * $::pitch / 2}]
  rect metal5 [expr {$x1 - 0.5 * (1 - abs($dx))}] [expr {$y1 - 0.5 * (1 - abs($dy))}] \
      [expr {$x2 + 0.5 * (1 - abs($dx))}] [expr {$y2 + 0.5 * (1 - abs($dy))}]
  rect metal6 [expr {$x1 - 0.82 * (1 - abs($dx))}] [expr {$y1 - 0.82 * (1 - abs($dy))}] \
      [expr {$x2 + 0.82 * (1 - abs($dx))}] [expr {$y2 + 0.82 * (1 - abs($dy))}]
  square via5 $x2 $y2 0.31
}

# Units and dummies. Every other place of the 4 by 5 half is a dummy
# with both plates on VSS, tied to the grid away from the array's middle
# (the inner one to the axis).
set units {}
foreach side {-1 1} {
  foreach {column row name w top bottom} $units_p {
    if {$side > 0} {set name [string map {p n} $name]}
    set active($column,$row) [list $name $w [side_net $top $side] [side_net $bottom $side]]
  }
  for {set column 1} {$column <= 4} {incr column} {
    for {set row -2} {$row <= 2} {incr row} {
      set x [unit_x $column $side]
      set y [unit_y $row]
      if {[info exists active($column,$row)]} {
        lappend units [list {*}$active($column,$row) $x $y $side]
        continue
      }
      set name d[expr {$side < 0 ? "p" : "n"}]_${column}_[expr {$row + 2}]
      unit $name $x $y 12.85 $side
      if {abs($row) == 2} {
        tie_dummy $x $y 0 [expr {$row > 0 ? 1 : -1}]
      } else {
        tie_dummy $x $y [expr {$column == 1 ? -$side : $side}] 0
      }
    }
  }
  array unset active
}
foreach entry $units {
  lassign $entry name w top bottom x y side
  unit $name $x $y $w $side
}
shield 0 $array_y 8 5

# Top plates up to TopMetal2
proc top_line {x1 y1 x2 y2} {
  rect metal7 [expr {min($x1, $x2) - 1.0}] [expr {min($y1, $y2) - 1.0}] [expr {max($x1, $x2) + 1.0}] [expr {max($y1, $y2) + 1.0}]
}
foreach entry $units {
  lassign $entry name w top bottom x y
  square via6 $x $y 0.95
}

# Landing on a Metal3 track
proc land {net x y top} {
  if {$top == 7} {
    square via6 $x $y 0.95
    square via5 $x $y 0.31
  }
  square metal5 $x $y 0.5
  square via4 $x $y 0.2
  square via3 $x $y 0.2
  lappend ::verticals [list $net $x [expr {$y - 0.2}] [expr {$y + 0.2}]]
  lappend ::track_x([list $net $y]) $x
}

foreach side {-1 1} {
  set vg [side_net VGP $side]
  set bp [side_net BP $side]
  set out [side_net OUTP $side]
  set x1 [unit_x 1 $side]
  set x2 [unit_x 2 $side]
  set x3 [unit_x 3 $side]
  set x4 [unit_x 4 $side]
  set yt [unit_y 1]
  set yc [unit_y 0]
  set yb [unit_y -1]

  # VG runs from the inner Cs units out to the middle column and across
  # Cf1. Its lines cross eight bottom-plate edges of the four Cs units and
  # two of Cf1, so the coupling that TopMetal2 adds is in proportion on
  # Cs and Cf1. With one crossing on Cf1, each Cs unit had 0.07 fF more
  # than Cf1, 0.03% of the ratio at gain 4.
  set vg_x [expr {$side * 36.0}]
  top_line $x1 [expr {$top_y - 1.0}] $x1 $yt
  top_line $x2 $yt $x2 $yb
  top_line $x2 $yt $x1 $yt
  top_line $x2 $yb $x1 $yb
  top_line $x2 $yb $x2 $jog_y
  top_line $x2 $jog_y $vg_x $jog_y
  top_line $vg_x $jog_y $vg_x $track_y(VGP)
  land $vg $vg_x $track_y(VGP) 7

  # Range units' top plates
  set tp3_x [expr {$x4 + $side * 2.5}]
  set tp2_x [expr {$x4 - $side * 2.5}]
  top_line $x3 $yt $tp3_x $yt
  top_line $tp3_x $yt $tp3_x $track_y(TP3)
  top_line $x3 $yc $tp2_x $yc
  top_line $tp2_x $yc $tp2_x $track_y(TP2)
  top_line $x3 $yb $x3 $track_y(TP4)
  land [side_net TP3 $side] $tp3_x $track_y(TP3) 7
  land [side_net TP2 $side] $tp2_x $track_y(TP2) 7
  land [side_net TP4 $side] $x3 $track_y(TP4) 7

  # Bottom plates under the grid
  set plate 7.025
  foreach y [list [expr {($yt + $yc) / 2}] [expr {($yc + $yb) / 2}]] {
    rect metal5 [expr {$x3 - 0.5}] [expr {$y - 3.0}] [expr {$x3 + 0.5}] [expr {$y + 3.0}]
  }
  rect metal5 [expr {($x3 + $x2) / 2 - 3.0}] [expr {$yc - 0.5}] [expr {($x3 + $x2) / 2 + 3.0}] [expr {$yc + 0.5}]
  set out_x [expr {3 * $side * $pitch}]
  rect metal5 [expr {$out_x - 0.5}] [expr {$yt - 0.5}] [expr {$out_x + 0.5}] $top_y
  rect metal5 $out_x [expr {$yt - 0.5}] [expr {$x3 + $side * ($plate - 0.5)}] [expr {$yt + 0.5}]
  # The BP joints sit off the rows' middle, clear of the VG lines above
  set bp_x [expr {$side * $pitch}]
  foreach y [list [expr {$yt - 4.0}] [expr {$yb + 4.0}]] {
    rect metal5 [expr {$bp_x - 3.0}] [expr {$y - 0.5}] [expr {$bp_x + 3.0}] [expr {$y + 0.5}]
  }
  rect metal5 [expr {$bp_x - 0.5}] [expr {$yt - 4.5}] [expr {$bp_x + 0.5}] $track_y(cross_a)
  land $bp $bp_x [track_of $bp $bp_x] 5

  label_port $vg metal7 $x1 [expr {$top_y - 0.5}]
  label_port $out metal5 $out_x [expr {$top_y - 0.5}]
}

# One switch centred at (x, y). The odd stripes strap above and the even
# ones below, and both rise to the tracks over the row; the gate leaves
# away from the axis for the tracks underneath. Units right of the axis
# are mirror images.
proc mos {name kind w nf l x y upper lower gate} {
  set pitch [expr {$l + 0.38}]
  set span [expr {$nf * $pitch}]
  set params [sg13g2::sg13_lv_${kind}_defaults]
  foreach {key value} [list w $w l $l nf $nf conn_gates 1 topc 0 botc 1 viagate 0 viasrc -50 viadrn 50] {
    dict set params $key $value
  }
  set width [expr {$span + 0.3 + ($kind eq "pmos" ? 0.62 : 0)}]
  generate sg13_lv_$kind $name [expr {$x - $width / 2}] [expr {$y - $w / 2 - 0.37}] $params
  set outward [expr {$x > 0 ? 1 : -1}]
  if {$outward > 0} {
    select cell $name
    sideways
    select clear
  }

  set x0 [expr {$x + $outward * $span / 2}]
  set xl [expr {$x - $outward * ($span / 2 + 0.9)}]
  set yu [expr {$y + $w / 2 + 0.45}]
  set yl [expr {$y - $w / 2 - 0.8}]
  set yg [expr {$y - $w / 2 - 0.22}]
  rect metal3 [expr {$x - $span / 2 - 0.15}] [expr {$yu - 0.15}] [expr {$x + $span / 2 + 0.15}] [expr {$yu + 0.15}]
  rect metal3 [expr {$x0 + $outward * 0.15}] [expr {$yl - 0.15}] [expr {$xl - $outward * 0.2}] [expr {$yl + 0.15}]
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$x0 - $outward * $k * $pitch}]
    set ystrap [expr {$k % 2 ? $yu : $yl}]
    set yend [expr {$k % 2 ? $yu + 0.2 : $yl - 0.2}]
    rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $yend
    rect via2 [expr {$xs - 0.1}] [expr {$ystrap - 0.15}] [expr {$xs + 0.1}] [expr {$ystrap + 0.15}]
  }
  set xg [expr {$x0 + $outward * 0.7}]
  rect metal1 $xg [expr {$yg - 0.08}] $x0 [expr {$yg + 0.08}]
  stack $xg $yg 1 3
  pin_up $upper [expr {$x0 - $outward * $pitch}] $yu
  pin_up $lower $xl $yl
  pin_down $gate $xg $yg
}

# Switch row of the p half from the axis out: name, kind, total W, fingers,
# centre x, upper, lower and gate nets. The upper net of each two-finger
# switch is its A side on the shared middle stripe. The short switch is
# drawn as one finger a side with its terminals swapped, so BP and BN see
# the same diffusion.
set switches {
  xshortp   pmos 6  1  -3.5 BP   BN   P2B
  xtgp      pmos 80 8 -10   BP   INP  P1B
  xtgn      nmos 24 4 -21   BP   INP  P1H
  xshortn   nmos 6  1 -26   BP   BN   P2H
  xtop      nmos 6  2 -31   VGP  VCMI P1A
  xrange4   nmos 12 2 -40   VGP  TP4  SW34
  xpark4    nmos 4  2 -47   TP4  VCMI SW34_N
  xrange2   nmos 12 2 -52   VGP  TP2  SW2
  xpark2    nmos 4  2 -56   TP2  VCMI SW2_N
  xrange3   nmos 12 2 -61.5 VGP  TP3  SW34
  xpark3    nmos 4  2 -66.5 TP3  VCMI SW34_N
}
foreach side {-1 1} {
  foreach {name kind width fingers x upper lower gate} $switches {
    lassign [list [side_net $upper $side] [side_net $lower $side]] upper lower
    mos ${name}[expr {$side < 0 ? "_p" : "_n"}] $kind [expr {double($width) / $fingers}] $fingers 0.13 \
        [expr {-$side * $x}] $device_y $upper $lower $gate
  }
}

# Substrate and well ties
set well 13.5
tie nmos [expr {-$edge}] [expr {-$well - 1.5}] $tie_y
tie nmos [expr {$well + 1.5}] $edge $tie_y
tie pmos [expr {-$well + 1.0}] [expr {$well - 1.0}] $tie_y
rect nwell [expr {-$well}] [expr {$device_y - 5.6}] $well [expr {$tie_y + 0.6}]
foreach x {-5.75 5.75} {
  stack $x $tie_y 1 3
  pin_up VDDA $x $tie_y
}

# Grid down to the substrate tie
foreach x [list [expr {-4 * $pitch}] [expr {4 * $pitch}]] {
  set y [expr {$array_y - 2.5 * $pitch}]
  square via5 $x $y 0.31
  square metal5 $x $y 0.5
  square via4 $x $y 0.2
  riser VSS $x $y $tie_y
  stack $x $tie_y 1 3
}

# Tracks on Metal3
foreach net {VCMI VDDA} {lappend track_x([list $net $track_y($net)]) [expr {-$edge}] $edge}
foreach net $gate_tracks {
  rect metal3 [expr {-$edge}] [expr {$track_y($net) - 0.15}] $edge [expr {$track_y($net) + 0.15}]
  label_port $net metal3 [expr {-$edge + 0.3}] $track_y($net)
}

# INP and INN drop to the bottom edge between the TGs. A track to the side
# edge would pass under every VG and TP riser and add 0.2 fF to Cs.
foreach {net x} {INP -15.5 INN 15.5} {
  riser $net $x 0 $track_y(INP)
  lappend track_x([list $net $track_y(INP)]) $x
  label_port $net metal4 $x 0.3
}
lappend track_x([list BP $track_y(cross_a)]) 0
lappend track_x([list BP $track_y(cross_b)]) 0
lappend track_x([list BN $track_y(cross_b)]) -0.8
lappend track_x([list BN $track_y(cross_a)]) 0.8
foreach key [array names track_x] {
  lassign $key net y
  set xs $track_x($key)
  set low [tcl::mathfunc::min {*}$xs]
  set high [tcl::mathfunc::max {*}$xs]
  rect metal3 [expr {max(-$edge, $low - 0.2)}] [expr {$y - 0.15}] [expr {min($edge, $high + 0.2)}] [expr {$y + 0.15}]
}

# BP over BN at the axis
set ya $track_y(cross_a)
set yb $track_y(cross_b)
square via3 0 $ya 0.2
rect metal4 -0.15 $ya 0.15 $yb
square via3 0 $yb 0.2
lappend verticals [list BP 0 $ya $yb]
set middle [expr {$ya + $track_pitch / 2}]
rect via2 -0.85 [expr {$yb - 0.15}] -0.65 [expr {$yb + 0.15}]
rect metal2 -0.85 $middle -0.65 $yb
rect metal2 -0.85 [expr {$middle - 0.1}] 0.85 [expr {$middle + 0.1}]
rect metal2 0.65 $ya 0.85 $middle
rect via2 0.65 [expr {$ya - 0.15}] 0.85 [expr {$ya + 0.15}]

# Ports on the left edge. P1 and P2 are not used here and get stubs of
# their own.
foreach {net y} [list VCMI $track_y(VCMI) VDDA $track_y(VDDA)] {
  label_port $net metal3 [expr {-$edge + 0.3}] $y
}
label_port VSS metal1 [expr {-$edge + 0.3}] $tie_y
foreach {net y} {P1 0.6 P2 1.3} {
  rect metal3 [expr {-$edge}] [expr {$y - 0.15}] [expr {-$edge + 2.0}] [expr {$y + 0.15}]
  label_port $net metal3 [expr {-$edge + 0.3}] $y
}

# Riser clearance
foreach first $verticals {
  foreach second $verticals {
    lassign $first net1 x1 low1 high1
    lassign $second net2 x2 low2 high2
    if {$net1 eq $net2 || abs($x1 - $x2) >= 0.75} continue
    if {$low1 < $high2 + 0.4 && $low2 < $high1 + 0.4} {
      error "$net1 at x $x1 and $net2 at x $x2 come within [format %.2f [expr {abs($x1 - $x2)}]] um"
    }
  }
}

select top cell
set bbox [box values]
puts "sampler: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout
gds write build/layout/sampler_magic.gds

# Reference tile: a Cf1 unit among dummies, wired as every VG unit in the
# array is, by its TopVia2 and a TopMetal2 line across it, and to nothing
# else. Its plate-to-plate coupling is what the extraction gives a unit of
# its own, and measure.plate_coupling takes it off the VG-to-OUT coupling.
load sampler_unit
box 0 0 0 0
unit cf 0 0 12.825 1
foreach dx {-1 0 1} {
  foreach dy {-1 0 1} {
    if {$dx == 0 && $dy == 0} continue
    unit d_[expr {$dx + 1}][expr {$dy + 1}] [expr {$dx * $pitch}] [expr {$dy * $pitch}] 12.85 1
    tie_dummy [expr {$dx * $pitch}] [expr {$dy * $pitch}] [expr {$dy == 0 ? $dx : 0}] $dy
  }
}
shield 0 0 3 3
square via6 0 0 0.95
top_line 0 [expr {-$pitch}] 0 $pitch
label_port TOP metal7 0 0
label_port BOTTOM metal5 0 -6.8
label_port VSS metal6 [expr {$pitch / 2}] 0
gds write build/layout/sampler_unit.gds
quit -noprompt
