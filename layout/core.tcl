# pgsh core layout (op-amp with its CMFB), drawn from the kit's generators

# Magic exits with 0 when this script fails, so the last GDS goes first and
# a failed run leaves none behind for the build to take
file delete build/layout/core_magic.gds build/layout/core_edge.tcl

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
  out_n  {nmos 3     1 0.13}
  out_p  {pmos 4     2 0.13}
  x_n    {nmos 0.75  1 0.13}
  x_p    {pmos 1     1 0.13}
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

# Switches: size prefix, A, B, NMOS gate, PMOS gate. The shorts between
# the two halves are drawn as two halves each with A and B swapped.
foreach {name type a b gn gp} {
  souta out OUTP     OUTN      P1H P1B
  soutb out OUTN     OUTP      P1H P1B
  sxa  x   XP       XN        P1H P1B
  sxb  x   XN       XP        P1H P1B
  sgpa x   GPP      GPN       P1H P1B
  sgpb x   GPN      GPP       P1H P1B
  sgna x   GNP      GNN       P1H P1B
  sgnb x   GNN      GNP       P1H P1B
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
# Each row reads as its own mirror image with p and n swapped, so every
# p net is drawn as the mirror image of its n mate.
set sinks {msp msn msn msp msn msp msp msn msp msn msn msp msn msp msp msn}
set switches_p {s1p s2p s3p s4p snp1 snp2 snp3 snp4 srp1 srp2 srp3 srp4}
set switches_n {srn4 srn3 srn2 srn1 snn4 snn3 snn2 snn1 s4n s3n s2n s1n}
set switches [concat $switches_p souta sxa sgna sgpa sgpb sgnb sxb soutb $switches_n]
set rows [list \
  [list nmos VSS [concat monp rzp d.msp $sinks d.msp rzn monn]] \
  [list nmos VSS {d.mcnp mcnp mcnn mcnn mcnp merr mcnn mcnp mcnp mcnn d.mcnp}] \
  [list pmos tail {d.m1 m1 m2 m1 m2 d.m1}] \
  [list pmos tail {d.m1 m2 m1 m2 m1 d.m1}] \
  [list pmos VDDA {mt mdiode d.mlcp mlcp mln mlp mlcn d.mlcp mdiode mt}] \
  [list pmos VDDA {mopp d.mcpp mcpp mcpn mcpn mcpp mdcas mdcas mdcas mdcas mcpn mcpp mcpp mcpn d.mcpp mopn}] \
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

set pairs {foldp foldn XP XN OUTP OUTN GPP GPN GNP GNN loadp loadn zp zn
  VGP VGN rtp rtn rbp rbn ntp ntn nbp nbn cm_rtp cm_rtn cm_rbp cm_rbn}
foreach {p n} $pairs {
  set mate($p) $n
  set mate($n) $p
}

# Drawing helpers, in um. With plan set nothing is drawn, and the pins
# are only collected.
source layout/lib/draw.tcl
set plan 1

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
  set row_y($r) 0
}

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
  generate sg13_lv_$kind $name [expr {$x - $width / 2}] [expr {$y - $w / 2 - 0.37}] $params
  set outward [expr {$x > 0.01 ? 1 : -1}]
  if {$outward > 0 && !$::plan} {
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
  generate rppd $name [expr {$x - $w / 2}] [expr {$y - $l / 2 - 0.43}] $params
  foreach net [list $low $high] side {-1 1} channel [list [expr {$row - 1}] $row] zone {high low} {
    set yc [expr {$y + $side * ($l / 2 + 0.28)}]
    rect via2 [expr {$x - 0.2}] [expr {$yc - 0.15}] [expr {$x + 0.2}] [expr {$yc + 0.15}]
    square via3 $x $yc 0.2
    pin $net $channel $zone $x $yc
  }
}

# Transistor rows
proc draw_rows {} {
  global rows row_count row_y row_half row_width device gap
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
}

# Capacitor array. Each unit brings its top plate out on TopMetal1 (metal6
# in Magic, with TopVia1 as via5) to a pad under it and its bottom plate down
# through Via4. The risers of each row of units sit on their own x offsets,
# so they pass under the rows below without touching their vias.
set top_offsets {-4.5 -1.5 1.5 4.5}
set bottom_offsets {-3.0 0.0 3.0 6.0}
set cap_y0 0
proc draw_caps {} {
  global caps_p caps_n cap_y0 cap_pitch device size top_offsets bottom_offsets row_count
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
        generate cap_cmim $name [expr {$cx - $plate}] [expr {$cy - $plate}] $params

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
}

# Plan: the x of every pin, before any height is known
draw_rows
draw_caps
foreach p $pins {
  lassign $p net channel zone x y
  lappend pin_x([list $channel $zone $net]) $x
  lappend net_x($net) $x
}
proc mean {values} {
  expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# A net on two or more tracks gets a Metal5 trunk. A pair takes mirrored
# columns, the p net on the side of its pins; a net of no pair takes two
# mirrored columns of its own.
foreach key [array names pin_x] {
  lappend entries([lindex $key 2]) [lrange $key 0 1]
}
foreach net [array names entries] {
  set side($net) 0
  if {[llength $entries($net)] < 2 || ![info exists mate($net)]} continue
  set lean [expr {[mean $net_x($net)] - [mean $net_x($mate($net))]}]
  if {abs($lean) < 0.01} {set lean [expr {[lsearch -exact $pairs $net] % 2 ? 1 : -1}]}
  set side($net) [expr {$lean < 0 ? -1 : 1}]
}

# Tracks. The two nets of a pair share one track split at the axis when
# each keeps to its own side. Otherwise they take two tracks and cross at
# the axis, with a net of no pair between them where they would run side
# by side, because that coupling loads the differential mode twice. The
# two nets take turns at the jog, so its small difference cancels.
proc sides {channel zone net} {
  set xs [set ::pin_x([list $channel $zone $net])]
  if {[llength $::entries($net)] > 1 && $::side($net) != 0} {lappend xs $::side($net)}
  list [expr {[tcl::mathfunc::min {*}$xs] < 0}] [expr {[tcl::mathfunc::max {*}$xs] > 0}]
}

# Pairs in track order. Each output runs between its PMOS gate and X,
# whose coupling to it adds to the compensation, and the NMOS gate runs
# beside X, which moves with it. Other orders left the extracted phase
# margin at ff and 125 C up to 1.4 degrees lower.
set track_order {zp zn GPP GPN OUTP OUTN XP XN GNP GNN foldp foldn loadp loadn
  VGP VGN rtp rtn rbp rbn ntp ntn nbp nbn cm_rtp cm_rtn cm_rbp cm_rbn}

# Length that the two nets of a crossed pair run side by side left of the
# axis; a trunk on the left counts as reaching 2 um
proc overlap {channel zone first second} {
  set reach {}
  foreach net [list $first $second] {
    set xs [set ::pin_x([list $channel $zone $net])]
    if {[llength $::entries($net)] > 1 && $::side($net) < 0} {lappend xs -2}
    lappend reach [expr {-min(0, [tcl::mathfunc::min {*}$xs])}]
  }
  tcl::mathfunc::min {*}$reach
}

# Shields: supplies first, clocks last
proc shield_rank {net} {
  expr {[lsearch -exact {VSS VDDA} $net] >= 0 ? 0 : ([string match P?? $net] ? 2 : 1)}
}
for {set c 0} {$c <= $row_count} {incr c} {
  set lines($c) {}
  foreach zone {low high} {
    set here {}
    foreach key [array names pin_x [list $c $zone *]] {lappend here [lindex $key 2]}
    set common {}
    foreach net [lsort $here] {
      if {![info exists mate($net)]} {lappend common [list [shield_rank $net] $net]}
    }
    set common [lmap entry [lsort -index 0 -integer $common] {lindex $entry 1}]
    foreach {p n} $track_order {
      set present [lmap net [list $p $n] {expr {[lsearch -exact $here $net] >= 0 ? $net : ""}}]
      if {[lindex $present 0] eq "" || [lindex $present 1] eq ""} {
        foreach net $present {if {$net ne ""} {lappend lines($c) [list $zone split $net]}}
        continue
      }
      lassign [sides $c $zone $p] p_left p_right
      lassign [sides $c $zone $n] n_left n_right
      if {($p_left ^ $p_right) && ($n_left ^ $n_right) && $p_left != $n_left} {
        lappend lines($c) [list $zone split $p $n]
        continue
      }
      set pair [expr {[incr crossings($p)] % 2 ? [list $p $n] : [list $n $p]}]
      lappend lines($c) [list $zone first {*}$pair]
      if {[llength $common] && [overlap $c $zone {*}$pair] > 10.0} {
        lappend lines($c) [list $zone common [lindex $common 0]]
        set common [lrange $common 1 end]
      }
      lappend lines($c) [list $zone second {*}$pair]
    }
    foreach net $common {lappend lines($c) [list $zone common $net]}
  }
}

# Row and channel heights, from the bottom channel up. A crossed pair
# keeps the first net on the lower track left of the axis.
set pitch 0.7
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
  set i 0
  foreach line $lines($c) {
    lassign $line zone kind first second
    set yt [expr {$y + 0.35 + $pitch * $i}]
    switch $kind {
      first {set lower($first) $yt}
      second {
        set track([list $c $zone $first]) [list cross $lower($first) $yt]
        set track([list $c $zone $second]) [list cross $yt $lower($first)]
      }
      default {
        foreach net [lrange $line 2 end] {set track([list $c $zone $net]) [list $kind $yt $yt]}
      }
    }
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
set cap_y0 [expr {$top_channel + 11.0}]

# Track height of a net at x: a crossed net changes track at the axis
proc track_at {channel zone net x} {
  lassign $::track([list $channel $zone $net]) kind left right
  expr {$x < 0 ? $left : $right}
}

# Trunk columns: the free column nearest the mean x of the pins, clear of
# the risers that pass its vias, of the trunks beside it and of the
# crossings at the axis. A riser of zone low runs up from the row below to
# its track, one of zone high down from the row above. The pairs go first,
# the most sensitive first, and keep a wider space to the trunks beside
# them, which otherwise add up to 10 fF.
foreach p $pins {
  lassign $p net channel zone x y
  lappend risers($channel) [list $x $zone [track_at $channel $zone $net $x]]
}
set trunks {}
proc column_free {x net y1 y2 space} {
  if {abs($x) < 1.2} {return 0}
  foreach entry $::entries($net) {
    set yv [track_at {*}$entry $net $x]
    foreach riser $::risers([lindex $entry 0]) {
      lassign $riser xr zone yr
      if {abs($x - $xr) >= 0.7} continue
      if {$zone eq "low" ? $yv < $yr + 0.7 : $yv > $yr - 0.7} {return 0}
    }
  }
  if {[lsearch -exact $::loud $net] >= 0 && $::quiet ne ""} {
    lassign $::quiet reach low high
    if {abs($x) < $reach && $y1 < $high && $y2 > $low} {return 0}
  }
  foreach placed $::trunks {
    lassign $placed xt low high other_space
    if {abs($x - $xt) < max($space, $other_space) && $y1 < $high + 1.0 && $y2 > $low - 1.0} {return 0}
  }
  return 1
}
proc trunk_span {net x} {
  set ys [lmap entry $::entries($net) {track_at {*}$entry $net $x}]
  list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
proc claim {net x} {
  set space [expr {[info exists ::mate($net)] ? $::pair_space : 1.6}]
  if {![column_free $x $net {*}[trunk_span $net $x] $space]} {return 0}
  lappend ::trunks [list $x {*}[trunk_span $net $x] $space]
  return 1
}
set pair_space 3.0

# The outputs and the Miller nodes keep their trunks clear of the input
# tracks, because any capacitance from VG to OUT adds to Cf (0.22 fF there
# added 0.04% to the gain error at gain 1)
set loud {OUTP OUTN zp zn}
set quiet {}
foreach net [lsort [array names entries]] {
  set trunk($net) {}
}
set order {}
foreach net {VGP XP GPP GNP OUTP foldp loadp zp} {
  if {[info exists entries($net)]} {lappend order $net}
}
foreach net [lsort [array names entries]] {
  if {[lsearch -exact $order $net] < 0} {lappend order $net}
}
foreach net $order {
  if {[llength $entries($net)] < 2 || $trunk($net) ne ""} continue
  if {$side($net) != 0} {
    set other $mate($net)
    set sign $side($net)
  } else {
    set other $net
    set sign -1
  }
  set target [expr {max(1.2, abs([mean $net_x($net)]))}]
  for {set k 0} {$trunk($net) eq ""} {incr k} {
    foreach distance [list [expr {$target + 0.1 * $k}] [expr {$target - 0.1 * $k}]] {
      set x [snap [expr {$sign * $distance}]]
      if {$distance < 1.2 || ![claim $net $x]} continue
      if {[claim $other [expr {-$x}]]} {
        if {$other eq $net} {
          set trunk($net) [list $x [expr {-$x}]]
        } else {
          set trunk($net) $x
          set trunk($other) [expr {-$x}]
        }
        if {$net eq "VGP"} {
          set reach [tcl::mathfunc::max {*}[lmap x [concat $net_x(VGP) $trunk(VGP)] {expr {abs($x)}}]]
          set quiet [list [expr {$reach + 3.0}] {*}[trunk_span VGP $trunk(VGP)]]
        }
        break
      }
      set trunks [lrange $trunks 0 end-1]
    }
  }
}

load core
box 0 0 0 0
set plan 0
set pins {}
draw_rows
draw_caps

# Risers
foreach p $pins {
  lassign $p net channel zone x y
  set yt [track_at $channel $zone $net $x]
  rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
  square via3 $x $yt 0.2
}

# Tracks on Metal3. A crossed pair changes tracks at the axis: the first
# net jogs on Metal4, the second passes under it on Metal2.
proc track {x1 x2 y} {
  rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}
proc via2_at {x y} {
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
foreach key [array names track] {
  lassign $key channel zone net
  lassign $track($key) kind left right
  set xs [concat $pin_x($key) $trunk($net)]
  if {$kind eq "common"} {
    set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    track [expr {-$reach}] $reach $left
    continue
  }
  set lefts [lmap x $xs {expr {$x < 0 ? $x : [continue]}}]
  set rights [lmap x $xs {expr {$x > 0 ? $x : [continue]}}]
  if {$kind eq "split" || ![llength $lefts] || ![llength $rights]} {
    track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_at {*}$key [lindex $xs 0]]
    continue
  }
  if {[tcl::mathfunc::max {*}$lefts] > -0.8 || [tcl::mathfunc::min {*}$rights] < 0.8} {
    error "$net: a pin within 0.8 um of the axis in channel $channel, where it crosses"
  }
  if {$left < $right} {
    track [tcl::mathfunc::min {*}$lefts] 0 $left
    square via3 0 $left 0.2
    rect metal4 -0.15 $left 0.15 $right
    square via3 0 $right 0.2
    track 0 [tcl::mathfunc::max {*}$rights] $right
  } else {
    set middle [expr {$right + $pitch / 2}]
    track [tcl::mathfunc::min {*}$lefts] -0.8 $left
    via2_at -0.75 $left
    rect metal2 -0.85 $middle -0.65 $left
    rect metal2 -0.85 [expr {$middle - 0.1}] 0.85 [expr {$middle + 0.1}]
    rect metal2 0.65 $right 0.85 $middle
    via2_at 0.75 $right
    track 0.8 [tcl::mathfunc::max {*}$rights] $right
  }
}

# Trunks on Metal5
foreach net [array names trunk] {
  foreach x $trunk($net) {
    set ys [lmap entry $entries($net) {track_at {*}$entry $net $x}]
    rect metal5 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach yt $ys {
      square via3 $x $yt 0.2
      square via4 $x $yt 0.2
    }
  }
}

# Ports at the edges. VG and OUT leave through the bottom edge, which abuts
# the sampler, at the x of the sampler's own ports, so that the two nets
# cross no wiring of the level above. Every other port's common tracks run
# out to both side edges, so the two halves keep the same neighbours.
set widest 0
for {set r 1} {$r <= $row_count} {incr r} {set widest [expr {max($widest, $row_width($r))}]}
set edge [snap [expr {$widest / 2 + 1.25}]]
set bottom -1.0
set vg_x 8.75
set out_x 52.5
set out_top_x $cap_pitch
set core_top [expr {$cap_y0 + ([llength $caps_p] - 1) * $cap_pitch + [lindex $size(cap) 1] / 2 + 0.6}]
proc label_port {net layer x y} {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c $layer
  port make
}
proc top_stack {x y} {
  square metal5 $x $y 0.5
  square via5 $x $y 0.31
  square via6 $x $y 0.95
}

# VG from the foot of its trunk on TopMetal2
foreach net {VGP VGN} sign {-1 1} {
  set x [lindex $trunk($net) 0]
  set y [lindex [trunk_span $net $x] 0]
  set xv [expr {$sign * $vg_x}]
  top_stack $x $y
  rect metal7 [expr {$x - $sign * 1.0}] [expr {$y - 1.0}] [expr {$xv + $sign * 1.0}] [expr {$y + 1.0}]
  rect metal7 [expr {$xv - 1.0}] $bottom [expr {$xv + 1.0}] [expr {$y + 1.0}]
  label_port $net metal7 $xv [expr {$bottom + 0.5}]
}

# OUT from its lowest track on Metal5, and from its highest up through the
# gap between the first two capacitor columns to the top edge on TopMetal2
foreach net {OUTP OUTN} sign {-1 1} {
  set x [expr {$sign * $out_x}]
  set key [list 0 high $net]
  if {![info exists track($key)] || abs($x) > [tcl::mathfunc::max {*}[lmap xp $pin_x($key) {expr {abs($xp)}}]]} {
    error "$net: no track in the bottom channel under x $x"
  }
  set y [track_at {*}$key $x]
  square via3 $x $y 0.2
  square via4 $x $y 0.2
  rect metal5 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$y + 0.25}]
  label_port $net metal5 $x [expr {$bottom + 0.5}]

  set xt [lindex $trunk($net) 0]
  set y [tcl::mathfunc::max {*}[lmap entry $entries($net) {track_at {*}$entry $net $xt}]]
  set xg [expr {$sign * $out_top_x}]
  top_stack $xt $y
  rect metal7 [expr {$xt - $sign * 1.0}] [expr {$y - 1.0}] [expr {$xg + $sign * 1.0}] [expr {$y + 1.0}]
  rect metal7 [expr {$xg - 1.0}] [expr {$y - 1.0}] [expr {$xg + 1.0}] $core_top
}

# Side ports: the clocks labelled on the left edge, the rest on the right
foreach key [lsort [array names track]] {
  lassign $key channel zone net
  lassign $track($key) kind yt
  if {$net in {VGP VGN OUTP OUTN} || $net ni $ports || $kind ne "common"} continue
  rect metal3 [expr {-$edge}] [expr {$yt - 0.15}] $edge [expr {$yt + 0.15}]
  lappend edge_tracks($net) $yt
  if {[info exists labelled($net)]} continue
  set labelled($net) 1
  if {[string match P* $net]} {
    label_port $net metal3 [expr {-$edge + 0.15}] $yt
  } else {
    label_port $net metal3 [expr {$edge - 0.15}] $yt
  }
}

select top cell
set bbox [box values]
puts "core: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout

# Heights of the side tracks, for the macro's supply taps
set out [open build/layout/core_edge.tcl w]
foreach net [lsort [array names edge_tracks]] {
  puts $out [list set core_edge_tracks($net) [lmap y $edge_tracks($net) {format %.3f $y}]]
}
close $out
gds write build/layout/core_magic.gds
quit -noprompt
