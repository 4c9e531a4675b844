# pgsh bias layout, drawn from the kit's generators

# Magic exits with 0 when this script fails, so the last GDS goes first and
# a failed run leaves none behind for the build to take
file delete build/layout/bias_magic.gds

# Device sizes as in the schematic: kind, total W (um), fingers, L (um)
array set size {
  mirror    {nmos 1   1  2}
  mbn       {nmos 12  2  1.5}
  mbrs      {nmos 60  10 1.5}
  cascode_n {nmos 16  4  1}
  feed      {pmos 5   1  0.5}
  cascode_p {pmos 8   2  0.5}
  mrn       {nmos 2.4 1  0.35}
  mrp       {pmos 5.4 1  0.35}
  mrc       {nmos 2.2 1  0.5}
  mbr       {nmos 0.5 1  0.13}
  amp_n     {nmos 4   1  1}
  amp_p     {pmos 1   1  0.5}
}

# Transistors: size, drain, gate, source
array set device {
  min     {mirror    IBIAS     IBIAS     VSS}
  mbpfeed {mirror    VBP       IBIAS     VSS}
  mcpfeed {mirror    VCP       IBIAS     VSS}
  mrpfeed {mirror    VBP_REF   IBIAS     VSS}
  mbn     {mbn       nbn       VBN       VSS}
  mbrs    {mbrs      brs       VBN       VSS}
  mbncas  {cascode_n VBN       VCN       nbn}
  mcn     {cascode_n VCN       VCN       ncs}
  mbp     {feed      pbp       VBP       VDDA}
  mbnfeed {feed      VBN       VBP       VDDA}
  mcnfeed {feed      VCN       VBP       VDDA}
  mrnfeed {feed      VBN_REF   VBP       VDDA}
  mrcfeed {feed      VCTRL_REF VBP       VDDA}
  mbpcas  {cascode_p VBP       VCP       pbp}
  mcp     {cascode_p VCP       VCP       pcs}
  mrn     {mrn       VBN_REF   VBN_REF   VSS}
  mrp     {mrp       VBP_REF   VBP_REF   VDDA}
  mrc     {mrc       VCTRL_REF VCTRL_REF VSS}
  mbr1    {mbr       VBST      VBST      brs}
  mbr2    {mbr       VBST      VBST      brs}
  mbr3    {mbr       VBST      VBST      brs}
  mbr4    {mbr       VBST      VBST      brs}
  mba1    {amp_n     bdg       brs       btail}
  mba2    {amp_n     VCTL      VCMB      btail}
  mba3    {amp_p     bdg       bdg       VDDA}
  mba4    {amp_p     VCTL      bdg       VDDA}
}

# Resistor strings: width, segment length (um), nets with the segments between
#
# Each joint adds two contact heads (70 ohm at w 1u, or 0.27 um of body), so
# the replica and tail segments are that much shorter. They keep the
# schematic's resistance at 27 C, and LVS sees l within 0.9% of it. The
# dividers keep the schematic's l, because equal segments keep the ratio.
array set resistor {
  cm  {1   23.75  {VDDA 8 VCMO 4 VCMI 4 VSS}}
  cmb {1   25     {VDDA 6 VCMB 6 VSS}}
  rcn {1   27.795 {ncs 4 VSS}}
  rcp {1   24.795 {VDDA 4 pcs}}
  rbt {0.5 25.98  {btail 5 VSS}}
  vx  {1   8      {VDDA 11 VX_REF 14 VSS}}
}

# Reservoirs: width, top plate, bottom plate
# The generator stops at 30 um unless told otherwise, and the kit allows
# 5625 um2 a device, so cres2 is drawn at its 36 um.
array set reservoir {
  cres1 {25.7 VCMO      VSS}
  cres2 {36   VCMI      VSS}
  cres3 {18.2 VBN_REF   VSS}
  cres4 {18.2 VDDA      VBP_REF}
  cres5 {18.2 VCTRL_REF VSS}
  cres6 {18.2 VCMB      VSS}
  cres7 {25.7 VX_REF    VSS}
}

# Rows from the bottom up: kind, tie net, units from left to right
# A repeated name is one device split into equal units. d.NAME is a
# one-finger dummy like NAME with every terminal on the tie net.
set rows {
  {rppd VSS {vx}}
  {rppd VSS {cm cmb rcn rcp rbt}}
  {nmos VSS {d.mbrs mbrs mbrs mbrs mbn mbrs mbrs mbrs mbrs mbn mbrs mbrs mbrs d.mbrs
             d.mcn mcn mbncas mbncas mcn mcn mbncas mbncas mcn d.mcn}}
  {nmos VSS {d.min mbpfeed mcpfeed min mrpfeed d.min d.mbr1 mbr1 mbr2 mbr3 mbr4 d.mbr1
             d.mba1 mba1 mba2 d.mba1 d.mrn mrn d.mrn d.mrc mrc d.mrc}}
  {pmos VDDA {d.mbp mbnfeed mcnfeed mbp mrnfeed mrcfeed d.mbp d.mcp mcp mbpcas mbpcas mcp d.mcp
             d.mrp mrp d.mrp d.mba3 mba3 mba4 d.mba3}}
  {cmim VSS {cres2 cres1 cres7}}
  {cmim VSS {cres3 cres4 cres5 cres6}}
}

set ports {VDDA VSS IBIAS VBP VCP VCN VBN VCMI VCMO VCTRL_REF VBN_REF VBP_REF
  VX_REF VBST VCTL}

# Drawing helpers (um), which only collect pins while plan is set
source layout/lib/draw.tcl
set plan 1

# Pins, where Metal4 risers start
# Zone low of a channel holds the row under it, zone high the row over it.
set pins {}
proc pin {net channel zone x y} {
  lappend ::pins [list $net $channel $zone $x $y]
}

# Unit sizes and widths
foreach row $rows {
  if {[lindex $row 0] ni {nmos pmos}} continue
  foreach name [lindex $row 2] {
    if {![string match d.* $name]} {incr units($name)}
  }
}
proc string_segments {name} {
  set count 0
  foreach {net segments} [lrange [lindex $::resistor($name) 2] 0 end-1] {incr count $segments}
  return $count
}
proc unit_span {kind name} {
  switch $kind {
    rppd {
      lassign $::resistor($name) w
      expr {([string_segments $name] + 2) * ($w + 0.48) - 0.48}
    }
    cmim {expr {[lindex $::reservoir($name) 0] + 1.2}}
    default {
      lassign [unit_size $name] unit_kind w nf l
      expr {$nf * ($l + 0.38)}
    }
  }
}

# Extents of each row below and above its centre line
set gap(nmos) 1.7
set gap(pmos) 1.7
set gap(rppd) 2.0
set gap(cmim) 2.0
set row_count [llength $rows]
for {set r 1} {$r <= $row_count} {incr r} {
  lassign [lindex $rows [expr {$r - 1}]] kind tie names
  set width [expr {-$gap($kind)}]
  set low 0
  set high 0
  foreach name $names {
    set width [expr {$width + [unit_span $kind $name] + $gap($kind)}]
    switch $kind {
      rppd {
        set half [expr {[lindex $resistor($name) 1] / 2.0 + 0.45}]
        set low [expr {max($low, $half)}]
        set high $low
      }
      cmim {
        set plate [expr {[lindex $reservoir($name) 0] / 2.0 + 0.6}]
        set low [expr {max($low, $plate + 3.2)}]
        set high [expr {max($high, $plate)}]
      }
      default {
        set low [expr {max($low, [lindex [unit_size $name] 1] / 2.0)}]
        set high $low
      }
    }
  }
  set row_width($r) $width
  set row_low($r) $low
  set row_high($r) $high
  set row_y($r) 0
}

# MOS unit, gate on the left
# Sources strap on Metal3 above the diffusion, drains below.
proc mos {name kind w nf l x y drain gate source row} {
  set pitch [expr {$l + 0.38}]
  set span [expr {$nf * $pitch}]
  set params [sg13g2::sg13_lv_${kind}_defaults]
  foreach {key value} [list w $w l $l nf $nf conn_gates 1 topc 0 botc 1 viagate 0 viasrc -50 viadrn +50] {
    dict set params $key $value
  }
  set width [expr {$span + 0.3 + ($kind eq "pmos" ? 0.62 : 0)}]
  generate sg13_lv_$kind $name [expr {$x - $width / 2.0}] [expr {$y - $w / 2.0 - 0.37}] $params

  set x0 [expr {$x - $span / 2.0}]
  set ys [expr {$y + $w / 2.0 + 0.45}]
  set yd [expr {$y - $w / 2.0 - 0.8}]
  set yg [expr {$y - $w / 2.0 - 0.22}]
  foreach ystrap [list $ys $yd] {
    rect metal3 [expr {$x - $span / 2.0 - 0.15}] [expr {$ystrap - 0.15}] [expr {$x + $span / 2.0 + 0.15}] [expr {$ystrap + 0.15}]
  }
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$x0 + $k * $pitch}]
    set ystrap [expr {$k % 2 ? $ys : $yd}]
    set yend [expr {$k % 2 ? $ys + 0.2 : $yd - 0.2}]
    rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $yend
    rect via2 [expr {$xs - 0.1}] [expr {$ystrap - 0.15}] [expr {$xs + 0.1}] [expr {$ystrap + 0.15}]
  }
  set xg [expr {$x0 - 0.7}]
  set xs [expr {$x0 + $pitch}]
  rect metal1 $xg [expr {$yg - 0.08}] $x0 [expr {$yg + 0.08}]
  stack $xg $yg 1 4
  square via3 $x0 $yd 0.2
  square via3 $xs $ys 0.2
  pin $drain [expr {$row - 1}] high $x0 $yd
  pin $gate [expr {$row - 1}] high $xg $yg
  pin $source $row low $xs $ys
  return $xg
}

# Resistor string from its left edge
# Neighbouring segments join on Metal2, alternately at the top and the foot,
# starting from the foot of the first segment.
proc resistor_string {name x y row} {
  lassign $::resistor($name) w l chain
  set count [string_segments $name]
  set pitch [expr {$w + 0.48}]
  set params [sg13g2::rppd_defaults]
  foreach {key value} [list w $w l $l nx [expr {$count + 2}] bar 0 guard 0] {dict set params $key $value}
  generate rppd $name $x [expr {$y - $l / 2.0 - 0.43}] $params

  set head [expr {$l / 2.0 + 0.24}]
  set xs {}
  for {set k 0} {$k <= $count + 1} {incr k} {lappend xs [expr {$x + $w / 2.0 + $k * $pitch}]}
  for {set k 1} {$k < $count} {incr k} {
    set yh [expr {$y + ($k % 2 ? $head : -$head)}]
    rect metal2 [lindex $xs $k] [expr {$yh - 0.15}] [lindex $xs [expr {$k + 1}]] [expr {$yh + 0.15}]
  }

  # Taps: a node after an odd number of segments is at the top
  set taps {}
  set node 0
  foreach {net segments} $chain {
    lappend taps [list $net [lindex $xs [expr {max($node, 1)}]] [expr {$node % 2}]]
    if {$segments ne ""} {incr node $segments}
  }
  foreach k [list 0 [expr {$count + 1}]] {
    lappend taps [list VSS [lindex $xs $k] 0] [list VSS [lindex $xs $k] 1]
  }
  foreach tap $taps {
    lassign $tap net xt top
    set yt [expr {$y + ($top ? $head : -$head)}]
    rect via2 [expr {$xt - 0.2}] [expr {$yt - 0.15}] [expr {$xt + 0.2}] [expr {$yt + 0.15}]
    square via3 $xt $yt 0.2
    if {$top} {
      pin $net $row low $xt $yt
    } else {
      pin $net [expr {$row - 1}] high $xt $yt
    }
  }
}

# Reservoir from its left edge
# The top plate comes out on TopMetal1 (metal6 in Magic, TopVia1 as via5) to
# a pad under the capacitor, the bottom plate through Via4 at its centre.
proc reservoir {name x y row} {
  lassign $::reservoir($name) w top bottom
  set plate [expr {$w / 2.0 + 0.6}]
  set cx [expr {$x + $plate}]
  set params [sg13g2::cap_cmim_defaults]
  foreach {key value} [list w $w l $w wmax 36 lmax 36] {dict set params $key $value}
  generate cap_cmim $name $x [expr {$y - $plate}] $params

  set xt [expr {$cx - $w / 4.0}]
  set yt [expr {$y - $plate - 2.2}]
  rect metal6 [expr {$xt - 0.9}] [expr {$yt - 0.9}] [expr {$xt + 0.9}] [expr {$y - $w / 2.0 + 0.6}]
  square metal5 $xt $yt 0.5
  square via5 $xt $yt 0.31
  square via4 $xt $yt 0.2
  pin $top [expr {$row - 1}] high $xt $yt
  set xb [expr {$cx + $w / 4.0}]
  square via4 $xb $y 0.2
  pin $bottom [expr {$row - 1}] high $xb $y
}

# Rows
proc draw_rows {} {
  global rows row_count row_y row_low row_width device gap
  for {set r 1} {$r <= $row_count} {incr r} {
    lassign [lindex $rows [expr {$r - 1}]] kind tie names
    set y $row_y($r)
    set x 0
    set count 0
    foreach name $names {
      set span [unit_span $kind $name]
      switch $kind {
        rppd {resistor_string $name $x $y $r}
        cmim {reservoir $name $x $y $r}
        default {
          lassign [unit_size $name] unit_kind w nf l
          if {[string match d.* $name]} {
            lassign [list $tie $tie $tie] drain gate source
          } else {
            lassign [lrange $device($name) 1 3] drain gate source
          }
          set cell [string map {. _} $name]_[incr count]
          set xg [mos $cell $unit_kind $w $nf $l [expr {$x + $span / 2.0}] $y $drain $gate $source $r]
          set ytie [expr {$y + $row_low($r) + 1.2}]
          stack $xg $ytie 1 4
          pin $tie $r low $xg $ytie
        }
      }
      set x [expr {$x + $span + $gap($kind)}]
    }
    if {$kind in {nmos pmos}} {
      set ytie [expr {$y + $row_low($r) + 1.2}]
      set x1 -1.2
      set x2 [expr {$row_width($r) + 1.2}]
      tie $kind $x1 $x2 $ytie
      if {$kind eq "pmos"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y - $row_low($r) - 0.6}] [expr {$x2 + 0.5}] [expr {$ytie + 0.6}]
      }
    }
  }
}

# Plan: the x of every pin, before any height is known
draw_rows
foreach p $pins {
  lassign $p net channel zone x y
  lappend pin_x([list $channel $zone $net]) $x
}
foreach key [lsort [array names pin_x]] {
  lappend entries([lindex $key 2]) [lrange $key 0 1]
}
foreach net $ports {
  if {![info exists entries($net)]} {error "port $net has no pin"}
}

# Track heights, zone low first
set pitch 0.7
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
  set i 0
  foreach zone {low high} {
    foreach key [lsort [array names pin_x [list $c $zone *]]] {
      set track($key) [expr {$y + 0.35 + $pitch * $i}]
      incr i
    }
  }
  set y [expr {$y + $pitch * $i}]
  if {$c < $row_count} {
    set r [expr {$c + 1}]
    set row_y($r) [expr {$y + $row_low($r) + 1.1}]
    set y [expr {$row_y($r) + $row_high($r) + 1.6}]
  }
}

# Trunk columns left of the rows
# A net on two or more tracks gets a Metal5 trunk, and nets whose spans do
# not overlap share a column. Each port's lowest track runs on to the left edge.
set spans {}
foreach net [array names entries] {
  if {[llength $entries($net)] < 2} continue
  set ys [lmap entry $entries($net) {set track([list {*}$entry $net])}]
  lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set column_top {}
foreach span [lsort -real -index 1 $spans] {
  lassign $span net low high
  set k 0
  while {$k < [llength $column_top] && [lindex $column_top $k] > $low - 1.0} {incr k}
  if {$k == [llength $column_top]} {lappend column_top $high} else {lset column_top $k $high}
  set trunk($net) [expr {-3.0 - 0.8 * $k}]
}
set edge [expr {-3.0 - 0.8 * [llength $column_top] + 0.2}]

load bias
box 0 0 0 0
set plan 0
set pins {}
draw_rows

# Risers on Metal4
foreach p $pins {
  lassign $p net channel zone x y
  set yt $track([list $channel $zone $net])
  rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
  square via3 $x $yt 0.2
}

# Tracks on Metal3
foreach key [array names track] {
  set net [lindex $key 2]
  set yt $track($key)
  set xs $pin_x($key)
  if {[info exists trunk($net)]} {
    lappend xs $trunk($net)
    square via3 $trunk($net) $yt 0.2
    square via4 $trunk($net) $yt 0.2
  }
  if {$net in $ports && [lrange $key 0 1] eq [lindex $entries($net) 0]} {
    lappend xs $edge
  }
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] \
      [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
}
foreach net [array names trunk] {
  set ys [lmap entry $entries($net) {set track([list {*}$entry $net])}]
  rect metal5 [expr {$trunk($net) - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$trunk($net) + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Port labels on the left edge
set x_label [expr {$edge - 0.2}]
foreach net $ports {
  set yt $track([list {*}[lindex $entries($net) 0] $net])
  box values [snap $x_label]um [snap [expr {$yt - 0.15}]]um [snap [expr {$x_label + 0.3}]]um [snap [expr {$yt + 0.15}]]um
  label $net c metal3
  port make
  puts "port $net [format %.3f [expr {$x_label + 0.15}]] [format %.3f $yt] metal3"
}

select top cell
set bbox [box values]
puts "bias: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout
gds write build/layout/bias_magic.gds
quit -noprompt
