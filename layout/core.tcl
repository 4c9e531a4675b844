# pgsh core layout (op-amp with its CMFB), drawn from the kit's generators

# Device sizes as in the schematic: kind, total W (um), fingers, L (um)
array set size {
  mt     {pmos 60   12 0.5}
  m1     {pmos 32    4 0.25}
  m2     {pmos 32    4 0.25}
  msp    {nmos 96   16 1.5}
  msn    {nmos 96   16 1.5}
  mcnp   {nmos 32    8 1}
  mcnn   {nmos 32    8 1}
  mlp    {pmos 5     1 0.5}
  mln    {pmos 5     1 0.5}
  mlcp   {pmos 4     1 0.5}
  mlcn   {pmos 4     1 0.5}
  mdiode {pmos 20    4 0.5}
  mdcas  {pmos 32    8 0.5}
  mcpp   {pmos 16    4 0.5}
  mcpn   {pmos 16    4 0.5}
  monp   {nmos 60   12 0.35}
  monn   {nmos 60   12 0.35}
  mopp   {pmos 135  27 0.35}
  mopn   {pmos 135  27 0.35}
  merr   {nmos 10    5 0.5}
  out_n  {nmos 6     2 0.13}
  out_p  {pmos 8     4 0.13}
  x_n    {nmos 1.5   1 0.13}
  x_p    {pmos 2     1 0.13}
  ls_n   {nmos 1.5   1 0.13}
  ls_p   {pmos 1     1 0.13}
  cm_n   {nmos 0.5   1 0.13}
  cm_p   {pmos 1     1 0.13}
  rz     {rppd 2     1 12}
  cap    {cmim 12.85 1 12.85}
  cmcap  {cmim 8.15  1 8.15}
}

# Transistors and resistors: size, drain, gate, source
array set device {
  mt     {mt     tail  VBP   VDDA}
  m1     {m1     foldn VGP   tail}
  m2     {m2     foldp VGN   tail}
  msp    {msp    foldp VBN   VSS}
  msn    {msn    foldn VBN   VSS}
  mcnp   {mcnp   XP    VCN   foldp}
  mcnn   {mcnn   XN    VCN   foldn}
  mlp    {mlp    loadp ICM   VDDA}
  mln    {mln    loadn ICM   VDDA}
  mlcp   {mlcp   loadp ICM   VDDA}
  mlcn   {mlcn   loadn ICM   VDDA}
  mdiode {mdiode nicm  ICM   VDDA}
  mdcas  {mdcas  ICM   VCP   nicm}
  mcpp   {mcpp   XP    VCP   loadp}
  mcpn   {mcpn   XN    VCP   loadn}
  monp   {monp   OUTP  GNP   VSS}
  monn   {monn   OUTN  GNN   VSS}
  mopp   {mopp   OUTP  GPP   VDDA}
  mopn   {mopn   OUTN  GPN   VDDA}
  merr   {merr   ICM   VCTRL VSS}
  rzp    {rz     OUTP  -     zp}
  rzn    {rz     OUTN  -     zn}
}

# Switches: size prefix, A, B, NMOS gate, PMOS gate
foreach {name type a b gn gp} {
  sout out OUTP     OUTN      P1H P1B
  sx   x   XP       XN        P1H P1B
  sgp  x   GPP      GPN       P1H P1B
  sgn  x   GNP      GNN       P1H P1B
  srp1 ls  rtp      XP        P1H P1B
  srp2 ls  rbp      GPP       P1H P1B
  srp3 ls  rtp      VX_REF    P2H P2B
  srp4 ls  rbp      VBP_REF   P2H P2B
  srn1 ls  rtn      XN        P1H P1B
  srn2 ls  rbn      GPN       P1H P1B
  srn3 ls  rtn      VX_REF    P2H P2B
  srn4 ls  rbn      VBP_REF   P2H P2B
  snp1 ls  ntp      XP        P1H P1B
  snp2 ls  nbp      GNP       P1H P1B
  snp3 ls  ntp      VX_REF    P2H P2B
  snp4 ls  nbp      VBN_REF   P2H P2B
  snn1 ls  ntn      XN        P1H P1B
  snn2 ls  nbn      GNN       P1H P1B
  snn3 ls  ntn      VX_REF    P2H P2B
  snn4 ls  nbn      VBN_REF   P2H P2B
  s1p  cm  cm_rtp   OUTP      P1H P1B
  s2p  cm  cm_rbp   VCTRL     P1H P1B
  s3p  cm  cm_rtp   VCMO      P2H P2B
  s4p  cm  cm_rbp   VCTRL_REF P2H P2B
  s1n  cm  cm_rtn   OUTN      P1H P1B
  s2n  cm  cm_rbn   VCTRL     P1H P1B
  s3n  cm  cm_rtn   VCMO      P2H P2B
  s4n  cm  cm_rbn   VCTRL_REF P2H P2B
} {
  set device(${name}n) [list ${type}_n $a $gn $b]
  set device(${name}p) [list ${type}_p $a $gp $b]
}

# Capacitors: size, top plate, bottom plate
foreach {name top bottom} {
  clsp1 XP GPP  clsp2 XP GPP  clsp3 XP GPP
  clsn1 XN GPN  clsn2 XN GPN  clsn3 XN GPN
  clnp1 XP GNP  clnp2 XP GNP  clnp3 XP GNP
  clnn1 XN GNN  clnn2 XN GNN  clnn3 XN GNN
  crp rtp rbp   crn rtn rbn   cnp ntp nbp   cnn ntn nbn
  ccp1 XP zp    ccp2 XP zp    ccn1 XN zn    ccn2 XN zn
  csp OUTP VCTRL  csn OUTN VCTRL
} {
  set device($name) [list cap $top $bottom]
}
set device(cmrp) {cmcap cm_rtp cm_rbp}
set device(cmrn) {cmcap cm_rtn cm_rbn}

# Rows from the bottom up: kind, tie net, units from left to right
# A name that repeats is one device split into equal units, and d.NAME is
# a one-finger dummy shaped like NAME with every terminal on the tie net.
set sinks {}
foreach i {1 2 3 4} {lappend sinks msp msn msn msp}
set switches_p {s1p s2p s3p s4p snp1 snp2 snp3 snp4 srp1 srp2 srp3 srp4}
set switches_n {srn4 srn3 srn2 srn1 snn4 snn3 snn2 snn1 s4n s3n s2n s1n}
set switches [concat $switches_p sgp sout sx sgn $switches_n]
set rows [list \
  [list nmos VSS [concat monp rzp d.msp $sinks d.msp rzn monn]] \
  [list nmos VSS {d.mcnp mcnp mcnn mcnn mcnp merr mcnp mcnn mcnn mcnp d.mcnp}] \
  [list pmos tail {d.m1 m1 m2 m2 m1 d.m1}] \
  [list pmos tail {d.m1 m2 m1 m1 m2 d.m1}] \
  [list pmos VDDA {mt d.mlp mlcp mlp mdiode mdiode mln mlcn d.mlp mt}] \
  [list pmos VDDA {mopp d.mcpp mcpp mcpn mcpn mcpp mdcas mdcas mdcas mdcas mcpp mcpn mcpn mcpp d.mcpp mopn}] \
  [list nmos VSS [lmap name $switches {string cat $name n}]] \
  [list pmos VDDA [lmap name $switches {string cat $name p}]] \
]

# Capacitor array from the bottom row up, each half listed from the axis
# outwards; the n half is drawn as the mirror image of the p half
set caps_p {{csp ccp1 ccp2} {cnp crp cmrp} {clnp1 clnp2 clnp3} {clsp1 clsp2 clsp3}}
set caps_n {{csn ccn1 ccn2} {cnn crn cmrn} {clnn1 clnn2 clnn3} {clsn1 clsn2 clsn3}}
set cap_pitch 19.0

set ports {VDDA VSS VGP VGN OUTP OUTN VBP VCP VCN VBN VCMO VCTRL_REF VBN_REF
  VBP_REF VX_REF P1B P2B P1H P2H}

# Drawing helpers, in um
proc snap {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
      [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
  paint $layer
}
proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc stack {x y from to} {
  for {set i $from} {$i < $to} {incr i} {square via$i $x $y 0.2}
}

# A pin is where a Metal4 riser starts: net, channel, zone, x, y. Zone low
# holds the nets of the row under a channel, zone high those of the row over it.
set pins {}
proc pin {net channel zone x y} {
  lappend ::pins [list $net $channel $zone $x $y]
}

# Unit sizes and placement
foreach row $rows {
  foreach name [lindex $row 2] {
    if {![string match d.* $name]} {incr units($name)}
  }
}
proc unit_size {name} {
  set dummy [string match d.* $name]
  if {$dummy} {set name [string range $name 2 end]}
  lassign $::size([lindex $::device($name) 0]) kind width fingers length
  set nf [expr {$fingers / $::units($name)}]
  if {$nf * $::units($name) != $fingers} {
    error "$name: $fingers fingers do not split into $::units($name) units"
  }
  if {$dummy} {set nf 1}
  list $kind [expr {double($width) / $fingers}] $nf $length
}
proc unit_span {kind w nf l} {
  expr {$kind eq "rppd" ? $w : $nf * ($l + 0.38)}
}

set gap 1.7
set row_count [llength $rows]
for {set r 1} {$r <= $row_count} {incr r} {
  lassign [lindex $rows [expr {$r - 1}]] kind tie names
  set width [expr {-$gap}]
  set half 0
  foreach name $names {
    lassign [unit_size $name] unit_kind w nf l
    set width [expr {$width + [unit_span $unit_kind $w $nf $l] + $gap}]
    set half [expr {max($half, $unit_kind eq "rppd" ? $l / 2 + 0.5 : $w / 2)}]
  }
  set row_width($r) $width
  set row_half($r) $half
}

# Channel nets, in the order of their tracks
for {set r 1} {$r <= $row_count} {incr r} {
  lassign [lindex $rows [expr {$r - 1}]] kind tie names
  foreach name $names {
    if {[string match d.* $name]} {
      set nets [list $tie $tie $tie]
    } else {
      set nets [lrange $device($name) 1 3]
    }
    lassign $nets drain gate source
    foreach net [list $drain $gate] {
      if {$net ne "-"} {lappend high([expr {$r - 1}]) $net}
    }
    lappend low($r) $source $tie
  }
}
foreach grid [list $caps_p $caps_n] {
  foreach line $grid {
    foreach name $line {lappend high($row_count) {*}[lrange $device($name) 1 2]}
  }
}

# The p halves of the pairs take the first tracks of a zone and the n halves
# the last, in mirrored order with the common nets between. We tried tracks
# two apart with a common net between, and the extracted phase margin came
# out 1.4 degrees lower.
set pairs {foldp foldn XP XN OUTP OUTN GPP GPN GNP GNN loadp loadn zp zn
  VGP VGN rtp rtn rbp rbn ntp ntn nbp nbn cm_rtp cm_rtn cm_rbp cm_rbn}
proc track_rank {net} {
  set index [lsearch -exact $::pairs $net]
  if {$index < 0} {return 1}
  expr {$index % 2 ? 2 : 0}
}
proc track_compare {a b} {
  set rank [expr {[track_rank $a] - [track_rank $b]}]
  if {$rank != 0} {return $rank}
  if {[track_rank $a] == 1} {return [string compare $a $b]}
  set order [expr {[lsearch -exact $::pairs $a] / 2 - [lsearch -exact $::pairs $b] / 2}]
  expr {[track_rank $a] == 0 ? -$order : $order}
}
for {set c 0} {$c <= $row_count} {incr c} {
  set order($c) {}
  foreach zone {low high} {
    if {[info exists ${zone}($c)]} {
      foreach net [lsort -command track_compare [lsort -unique [set ${zone}($c)]]] {
        lappend order($c) [list $zone $net]
      }
    }
  }
}

# Row and channel heights, from the bottom channel up
set pitch 0.7
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
  set i 0
  foreach entry $order($c) {
    set track_y($c,$entry) [expr {$y + 0.35 + $pitch * $i}]
    incr i
  }
  set y [expr {$y + $pitch * $i}]
  if {$c < $row_count} {
    set r [expr {$c + 1}]
    set row_y($r) [expr {$y + $row_half($r) + 1.1}]
    set y [expr {$row_y($r) + $row_half($r) + 1.6}]
  }
}
set top_channel $y

load core
box 0 0 0 0

# One MOS unit centred on its diffusion at (x, y). The sources strap on
# Metal3 above it, the drains below, and the gate leaves on the side away
# from the axis; units right of the axis are mirror images.
proc mos {name kind w nf l x y drain gate source row} {
  set pitch [expr {$l + 0.38}]
  set span [expr {$nf * $pitch}]
  set params [sg13g2::sg13_lv_${kind}_defaults]
  foreach {key value} [list w $w l $l nf $nf conn_gates 1 topc 0 botc 1 viagate 0] {
    dict set params $key $value
  }
  # Via1 on the upper half of the source stripes and the lower half of the
  # drain stripes, so their Metal2 does not run side by side (0.4 degrees of
  # phase margin from the fold nodes)
  dict set params viasrc -50
  dict set params viadrn +50
  set width [expr {$span + 0.3 + ($kind eq "pmos" ? 0.62 : 0)}]
  box position [snap [expr {$x - $width / 2}]]um [snap [expr {$y - $w / 2 - 0.37}]]um
  magic::gencell sg13g2::sg13_lv_$kind $name {*}$params
  set outward [expr {$x > 0.01 ? 1 : -1}]
  if {$outward > 0} {
    select cell $name
    sideways
    select clear
  }

  set x0 [expr {$x + $outward * $span / 2}]
  set ys [expr {$y + $w / 2 + 0.45}]
  set yd [expr {$y - $w / 2 - 0.8}]
  set yg [expr {$y - $w / 2 - 0.22}]
  foreach ystrap [list $ys $yd] {
    rect metal3 [expr {$x - $span / 2 - 0.15}] [expr {$ystrap - 0.15}] [expr {$x + $span / 2 + 0.15}] [expr {$ystrap + 0.15}]
  }
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$x0 - $outward * $k * $pitch}]
    set ystrap [expr {$k % 2 ? $ys : $yd}]
    set yend [expr {$k % 2 ? $ys + 0.2 : $yd - 0.2}]
    rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $yend
    rect via2 [expr {$xs - 0.1}] [expr {$ystrap - 0.15}] [expr {$xs + 0.1}] [expr {$ystrap + 0.15}]
  }
  set xg [expr {$x0 + $outward * 0.7}]
  set xs [expr {$x0 - $outward * $pitch}]
  rect metal1 $xg [expr {$yg - 0.08}] $x0 [expr {$yg + 0.08}]
  stack $xg $yg 1 4
  square via3 $x0 $yd 0.2
  square via3 $xs $ys 0.2
  pin $drain [expr {$row - 1}] high $x0 $yd
  pin $gate [expr {$row - 1}] high $xg $yg
  pin $source $row low $xs $ys
  return $xg
}

# One poly resistor centred at (x, y), first terminal down, second up
proc resistor {name w l x y low high row} {
  set params [sg13g2::rppd_defaults]
  foreach {key value} [list w $w l $l bar 0 guard 0] {dict set params $key $value}
  box position [snap [expr {$x - $w / 2}]]um [snap [expr {$y - $l / 2 - 0.43}]]um
  magic::gencell sg13g2::rppd $name {*}$params
  foreach net [list $low $high] side {-1 1} channel [list [expr {$row - 1}] $row] zone {high low} {
    set yc [expr {$y + $side * ($l / 2 + 0.28)}]
    rect via2 [expr {$x - 0.2}] [expr {$yc - 0.15}] [expr {$x + 0.2}] [expr {$yc + 0.15}]
    square via3 $x $yc 0.2
    pin $net $channel $zone $x $yc
  }
}

# Substrate or well tie along a row, Metal1 over the contacts
proc tie {kind x1 x2 y} {
  set tap [expr {$kind eq "pmos" ? "ntap" : "ptap"}]
  rect $tap $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
  rect ${tap}c [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
  rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Transistor rows
for {set r 1} {$r <= $row_count} {incr r} {
  lassign [lindex $rows [expr {$r - 1}]] kind tie names
  set y $row_y($r)
  set ytie [expr {$y + $row_half($r) + 1.2}]
  set x [expr {-$row_width($r) / 2}]
  set count 0
  foreach name $names {
    lassign [unit_size $name] unit_kind w nf l
    if {[string match d.* $name]} {
      lassign [list $tie $tie $tie] drain gate source
    } else {
      lassign [lrange $device($name) 1 3] drain gate source
    }
    set cell [string map {. _} $name]_[incr count]
    set span [unit_span $unit_kind $w $nf $l]
    if {$unit_kind eq "rppd"} {
      resistor $cell $w $l [expr {$x + $span / 2}] $y $drain $source $r
    } else {
      set xg [mos $cell $unit_kind $w $nf $l [expr {$x + $span / 2}] $y $drain $gate $source $r]
      stack $xg $ytie 1 4
      pin $tie $r low $xg $ytie
    }
    set x [expr {$x + $span + $gap}]
  }
  set x1 [expr {-$row_width($r) / 2 - 1.2}]
  set x2 [expr {$row_width($r) / 2 + 1.2}]
  tie $kind $x1 $x2 $ytie
  if {$kind eq "pmos"} {
    rect nwell [expr {$x1 - 0.5}] [expr {$y - $row_half($r) - 0.6}] [expr {$x2 + 0.5}] [expr {$ytie + 0.6}]
  }
}

# Capacitor array. Each unit brings its top plate out on TopMetal1 (metal6
# in Magic, with TopVia1 as via5) to a pad under it and its bottom plate down
# through Via4. The risers of each row of units sit on their own x offsets,
# so they pass under the rows below without touching their vias.
set top_offsets {-4.5 -1.5 1.5 4.5}
set bottom_offsets {-3.0 0.0 3.0 6.0}
set cap_y0 [expr {$top_channel + 11.0}]
foreach grid [list $caps_p $caps_n] side {-1 1} {
  set line_index 0
  foreach line $grid {
    set cy [expr {$cap_y0 + $line_index * $cap_pitch}]
    set column 0
    foreach name $line {
      lassign $device($name) kind top bottom
      set w [lindex $size($kind) 1]
      set cx [expr {$side * ($column + 0.5) * $cap_pitch}]
      set plate [expr {$w / 2 + 0.6}]
      set params [sg13g2::cap_cmim_defaults]
      dict set params w $w
      dict set params l $w
      box position [snap [expr {$cx - $plate}]]um [snap [expr {$cy - $plate}]]um
      magic::gencell sg13g2::cap_cmim $name {*}$params

      set xt [expr {$cx + $side * [lindex $top_offsets $line_index]}]
      set yt [expr {$cy - $plate - 2.2}]
      rect metal6 [expr {$xt - 0.9}] [expr {$yt - 0.9}] [expr {$xt + 0.9}] [expr {$cy - $w / 2 + 0.6}]
      square metal5 $xt $yt 0.5
      square via5 $xt $yt 0.31
      square via4 $xt $yt 0.2
      pin $top $row_count high $xt $yt
      set xb [expr {$cx + $side * [lindex $bottom_offsets $line_index]}]
      square via4 $xb $cy 0.2
      pin $bottom $row_count high $xb $cy
      incr column
    }
    incr line_index
  }
}

# Risers and tracks
foreach p $pins {
  lassign $p net channel zone x y
  set yt $track_y($channel,[list $zone $net])
  rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
  square via3 $x $yt 0.2
  lappend track_x($channel,[list $zone $net]) $x
  lappend net_tracks($net) [list $channel $zone]
  lappend net_x($net) $x
}

# Trunks join the tracks of one net on Metal5. Each takes the free column
# nearest the mean x of its pins, clear of the risers in its channels and
# of the trunks beside it, and the two nets of a pair take mirrored columns.
foreach p $pins {
  lassign $p net channel zone x y
  lappend riser_x($channel) $x
}
proc column_free {x channels y1 y2} {
  foreach channel $channels {
    foreach xr $::riser_x($channel) {
      if {abs($x - $xr) < 0.7} {return 0}
    }
  }
  foreach placed $::trunks {
    lassign $placed xt low high
    if {abs($x - $xt) < 1.6 && $y1 < $high + 1.0 && $y2 > $low - 1.0} {return 0}
  }
  return 1
}
set trunks {}
foreach key [array names track_x] {
  lassign [split $key ,] channel entry
  lappend trunk_y([lindex $entry 1]) $track_y($key)
}
proc trunk_span {net} {
  set channels [lsort -unique -integer [lmap place $::net_tracks($net) {lindex $place 0}]]
  list $channels [tcl::mathfunc::min {*}$::trunk_y($net)] [tcl::mathfunc::max {*}$::trunk_y($net)]
}
proc mean_x {net} {
  set total 0.0
  foreach x $::net_x($net) {set total [expr {$total + $x}]}
  expr {$total / [llength $::net_x($net)]}
}

foreach net [array names net_tracks] {
  set trunk($net) {}
  set partner($net) {}
}
foreach {p n} $pairs {
  if {[info exists net_tracks($p)] && [info exists net_tracks($n)]} {
    set partner($p) $n
    set partner($n) $p
  }
}
foreach net [lsort [array names net_tracks]] {
  if {[llength $trunk_y($net)] < 2 || $trunk($net) ne ""} continue
  set mate $partner($net)
  if {$mate ne "" && [llength $trunk_y($mate)] < 2} {set mate ""}
  set target [snap [mean_x $net]]
  if {$mate ne ""} {set target [snap [expr {([mean_x $net] - [mean_x $mate]) / 2}]]}
  for {set k 0} {$trunk($net) eq ""} {incr k} {
    foreach x [list [expr {$target + 0.1 * $k}] [expr {$target - 0.1 * $k}]] {
      set x [snap $x]
      if {![column_free $x {*}[trunk_span $net]]} continue
      if {$mate eq ""} {
        set trunk($net) $x
        lappend trunks [list $x {*}[lrange [trunk_span $net] 1 2]]
        break
      }
      lappend trunks [list $x {*}[lrange [trunk_span $net] 1 2]]
      if {[column_free [expr {-$x}] {*}[trunk_span $mate]]} {
        set trunk($net) $x
        set trunk($mate) [expr {-$x}]
        lappend trunks [list [expr {-$x}] {*}[lrange [trunk_span $mate] 1 2]]
        break
      }
      set trunks [lrange $trunks 0 end-1]
    }
  }
}
foreach key [array names track_x] {
  lassign [split $key ,] channel entry
  set net [lindex $entry 1]
  set xs $track_x($key)
  if {$trunk($net) ne ""} {lappend xs $trunk($net)}
  set yt $track_y($key)
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] \
      [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
}
foreach net [array names trunk] {
  if {$trunk($net) eq ""} continue
  set x $trunk($net)
  set ys $trunk_y($net)
  rect metal5 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
  foreach yt $ys {
    square via3 $x $yt 0.2
    square via4 $x $yt 0.2
  }
}

# Port labels on the trunk or on the track
foreach net $ports {
  set yt [lindex $trunk_y($net) 0]
  if {$trunk($net) ne ""} {
    set x $trunk($net)
    set layer metal5
  } else {
    set x [lindex $net_x($net) 0]
    set layer metal3
  }
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yt + 0.1}]]um
  label $net c $layer
  port make
}

select top cell
set bbox [box values]
puts "core: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout
gds write build/layout/core_magic.gds
quit -noprompt
