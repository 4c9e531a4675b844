# pgsh macro: the drawn blocks and ctrl's routed GDS, wired by coordinates

# Magic exits with 0 when this script fails, so the last GDS goes first and
# a failed run leaves none behind for the build to take
file delete build/layout/pgsh_magic.gds build/layout/pgsh.lef

# ctrl keeps its own GDS layers. Magic gives generated devices the same
# names in every run, so the drawn blocks hold different cells of one name,
# and those are renamed as they are read.
gds readonly true
gds read build/flow/orfs/results/ihp-sg13g2/ctrl/base/6_final.gds
gds readonly false
gds unique yes
foreach block {core sampler clkgen bias} {
  gds read build/layout/$block.gds
}

# Drawing helpers, in um. Every wire of the macro is kept with its net for
# the clearance check at the end.
proc snap {v} {expr {round($v * 200) / 200.0}}
set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
  lassign [list [snap [expr {min($x1, $x2)}]] [snap [expr {max($x1, $x2)}]]] x1 x2
  lassign [list [snap [expr {min($y1, $y2)}]] [snap [expr {max($y1, $y2)}]]] y1 y2
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
  if {$net ne ""} {lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2]}
}
proc square {layer x y half {net ""}} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

# Via stack from metal $from up to metal $to, top first as Magic stacks
# them, with the half width of each via and of its pads below and above
set via {1 {0.2 0.2 0.2} 2 {0.2 0.2 0.2} 3 {0.2 0.2 0.2} 4 {0.2 0.2 0.2}
  5 {0.31 0.5 0.63} 6 {0.95 0.95 0.95}}
proc stack {net x y from to} {
  for {set i [expr {$to - 1}]} {$i >= $from} {incr i -1} {
    lassign [dict get $::via $i] half below above
    square via$i $x $y $half
    if {$i == 5} {square metal5 $x $y $below}
    foreach layer [list metal$i metal[expr {$i + 1}]] pad [list $below $above] {
      lappend ::shapes [list $layer $net [snap [expr {$x - $pad}]] [snap [expr {$y - $pad}]] \
          [snap [expr {$x + $pad}]] [snap [expr {$y + $pad}]]]
    }
  }
}

# A route from point to point, horizontal legs on Metal3 and vertical legs
# on Metal4, with a via at every bend
proc route {net args} {
  set points $args
  for {set k 1} {$k < [llength $points]} {incr k} {
    lassign [lindex $points [expr {$k - 1}]] xa ya
    lassign [lindex $points $k] xb yb
    if {$ya == $yb} {
      rect metal3 $xa [expr {$ya - 0.15}] $xb [expr {$ya + 0.15}] $net
    } elseif {$xa == $xb} {
      rect metal4 [expr {$xa - 0.15}] $ya [expr {$xa + 0.15}] $yb $net
    } else {
      error "$net: leg from ($xa, $ya) to ($xb, $yb) is not straight"
    }
    if {$k > 1} {stack $net $xa $ya 3 4}
  }
}

proc label_port {net layer x y} {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c $layer
  port make
}

# Block origins in the macro: the sampler's axis is x = 0 and its bottom
# edge y = 0; the core abuts its top edge; clkgen sits on the left with
# ctrl on it, flush with its right edge, and bias on the right.
array set origin {
  sampler {0 0}
  core    {0 126.5}
  clkgen  {-180.4 10}
  ctrl    {0 0}
  bias    {120 0}
}

# Block outlines in macro coordinates
proc bounds {block} {
  load $block
  select top cell
  lassign [box values] x1 y1 x2 y2
  lassign $::origin($block) dx dy
  list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
lassign [bounds clkgen] clkgen_left - clkgen_right clkgen_top
lassign [bounds ctrl] - - ctrl_width -
set origin(ctrl) [list [expr {$clkgen_right - $ctrl_width}] [expr {$clkgen_top + 2.3}]]
lassign [bounds ctrl] ctrl_left - ctrl_right -
lassign [bounds sampler] sampler_left - sampler_right -
lassign [bounds core] core_left - core_right core_top
lassign [bounds bias] bias_left - - -

# Port of a block in macro coordinates, from its label
proc port_at {block net} {
  load $block
  select top cell
  findlabel $net
  lassign [box values] x1 y1 x2 y2
  lassign $::origin($block) dx dy
  list [expr {($x1 + $x2) / 2 + $dx}] [expr {($y1 + $y2) / 2 + $dy}]
}
foreach {block nets} {
  sampler {VSS VCMI VDDA SW34_N SW34 SW2_N SW2 P2B P2H P1A P1B P1H INP INN}
  core    {VDDA VSS P1H P2H P1B P2B VBP VCP VCN VBN VCMO VCTRL_REF VBN_REF VBP_REF VX_REF}
  clkgen  {CLK CKI P1A P1B P1H VDDD VSS P2B P2H VCTL VBST}
  bias    {VDDA VSS VX_REF VCMI VCMO VBN VCN IBIAS VBN_REF VBP VBP_REF VBST VCP VCTL VCTRL_REF}
  ctrl    {clk gain1 gain0 rst_n sw2 sw2_n sw34 sw34_n gain_q1 gain_q0}
} {
  foreach net $nets {set at($block,$net) [port_at $block $net]}
}
proc y_of {key} {lindex $::at($key) 1}
proc x_of {key} {lindex $::at($key) 0}

load pgsh
box 0 0 0 0
foreach block {sampler core clkgen ctrl bias} {
  lassign $origin($block) x y
  getcell $block child 0 0 parent ${x}um ${y}um
}

# Frame: the far-left channel and the rows of pins above and below
set left [expr {$clkgen_left - 13.2}]
set bottom -8.0
set top [expr {$core_top + 6.675}]

# Supply straps. TopMetal1 runs up and down, TopMetal2 across. VSS has a
# strap on each side of the analog column, joined under the sampler;
# VDDA has one on the right and one beside the core on the left, joined
# over the core; VDDD has its own on the far left.
set strap(VSS,left) {-80.0 -75.0}
set strap(VDDA,left) {-70.0 -65.0}
set strap(VDDA,right) {75.0 80.0}
set strap(VSS,right) {82.0 87.0}
set strap(VDDD,left) [list [expr {$left + 1.0}] [expr {$left + 6.0}]]
proc strap_x {net side} {
  lassign $::strap($net,$side) x1 x2
  expr {($x1 + $x2) / 2}
}
proc tm1 {net side y1 y2} {
  lassign $::strap($net,$side) x1 x2
  rect metal6 $x1 $y1 $x2 $y2 $net
}
source build/layout/core_edge.tcl
set core_y [lindex $origin(core) 1]
lassign $origin(ctrl) tx ty
set vss_top [expr {max($core_y + [tcl::mathfunc::max {*}$core_edge_tracks(VSS)], $ty + 18.18) + 2.0}]
tm1 VSS left $bottom $vss_top
tm1 VSS right $bottom $vss_top
tm1 VDDA left [expr {$core_y + 0.5}] $top
tm1 VDDA right -0.5 $top
tm1 VDDD left [expr {[y_of clkgen,VDDD] - 2.0}] [expr {$ty + 13.0}]
rect metal7 [lindex $strap(VSS,left) 0] $bottom [lindex $strap(VSS,right) 1] [expr {$bottom + 5.0}] VSS
foreach side {left right} {stack VSS [strap_x VSS $side] [expr {$bottom + 2.5}] 6 7}
rect metal6 [lindex $strap(VDDA,left) 0] [expr {$top - 5.0}] [lindex $strap(VDDA,right) 1] $top VDDA

# Supply taps of the blocks: a Metal3 run from the port to the strap
proc tap {net side x y} {
  set xs [strap_x $net $side]
  rect metal3 $x [expr {$y - 0.15}] $xs [expr {$y + 0.15}] $net
  stack $net $xs $y 3 6
}
tap VSS left $clkgen_right [y_of clkgen,VSS]
tap VDDD left $clkgen_left [y_of clkgen,VDDD]
tap VDDA right $bias_left [y_of bias,VDDA]
tap VSS right $bias_left [y_of bias,VSS]
tap VDDA right [expr {$sampler_right - 0.3}] [y_of sampler,VDDA]

# The sampler's VSS is its substrate tie on Metal1
foreach side {left right} x [list [expr {$sampler_left + 0.3}] [expr {$sampler_right - 0.3}]] {
  set xs [strap_x VSS $side]
  set y [y_of sampler,VSS]
  rect metal1 $x [expr {$y - 0.15}] $xs [expr {$y + 0.15}] VSS
  stack VSS $xs $y 1 6
}

# The core's supply tracks run out to both side edges
foreach {net side} {VSS left VSS right VDDA left VDDA right} {
  set x [expr {$side eq "left" ? $core_left + 0.3 : $core_right - 0.3}]
  foreach y $core_edge_tracks($net) {
    tap $net $side $x [expr {$y + $core_y}]
  }
}

# ctrl's power ring, from the platform's PDN: VDD outermost on TopMetal1
# and TopMetal2, 5 um wide, VSS 2 um inside it
rect metal7 [lindex $strap(VDDD,left) 0] [expr {$ty + 6.18}] [expr {$tx + 5.0}] [expr {$ty + 11.18}] VDDD
stack VDDD [strap_x VDDD left] [expr {$ty + 8.68}] 6 7
rect metal7 [expr {$tx + 88.0}] [expr {$ty + 13.18}] [lindex $strap(VSS,left) 1] [expr {$ty + 18.18}] VSS
stack VSS [strap_x VSS left] [expr {$ty + 15.68}] 6 7

# Columns of the signal channels: left of the analog column, left of
# clkgen, and between the analog column and bias
set lc {P1H -82 P1B -83 P2H -84 P2B -85 SW2 -86 SW2_N -87 SW34 -88 SW34_N -89
  VBST -90 VCTL -91 GAIN_Q0 -92 GAIN_Q1 -93}
set fl {}
foreach net {P1A P1B P1H CKI} step {1.7 2.7 3.7 4.7} {
  lappend fl $net [expr {$clkgen_left - $step}]
}
set rc {VCTRL_REF 89 VBP_REF 90 VBN_REF 91 VCMO 92 VX_REF 93 VCP 94 VBP 95 VCN 96
  VBN 97 VCMI 98 VCTL 99 VBST 100 IBIAS 101}
proc col {list net} {
  upvar #0 $list columns
  dict get $columns $net
}

# Ends of a block's port: the left or right end of its edge track
proc left_end {block net} {
  set y [y_of $block,$net]
  switch $block {
    clkgen {list [expr {$::clkgen_left + 0.1}] $y}
    ctrl {list [expr {$::ctrl_left + 0.1}] $y}
    core {list [expr {$::core_left + 0.25}] $y}
    sampler {list [expr {$::sampler_left + 0.3}] $y}
    bias {list [expr {$::bias_left + 0.15}] $y}
  }
}
proc right_end {block net} {
  set y [y_of $block,$net]
  switch $block {
    clkgen {list [expr {$::clkgen_right - 0.1}] $y}
    ctrl {list [expr {$::ctrl_right - 0.1}] $y}
    core {list [expr {$::core_right - 0.25}] $y}
    sampler {list [expr {$::sampler_right - 0.3}] $y}
  }
}

# Phases that leave clkgen on its left edge go round under it
foreach net {P1A P1B P1H} {
  set x [col fl $net]
  set ys [y_of sampler,$net]
  route $net [left_end clkgen $net] [list $x [y_of clkgen,$net]] [list $x $ys] [left_end sampler $net]
}

# Phases up to the core
foreach net {P1B P1H} {
  set x [col lc $net]
  set ys [y_of sampler,$net]
  stack $net $x $ys 3 4
  route $net [list $x $ys] [list $x [y_of core,$net]] [left_end core $net]
}
foreach net {P2B P2H} {
  set x [col lc $net]
  route $net [left_end sampler $net] [list $x [y_of sampler,$net]] [list $x [y_of core,$net]] [left_end core $net]
  route $net [right_end clkgen $net] [list $x [y_of clkgen,$net]]
  stack $net $x [y_of clkgen,$net] 3 4
}

# Switch controls from ctrl. SW2 leaves ctrl's top edge on Metal2.
foreach {net pin} {SW2_N sw2_n SW34 sw34 SW34_N sw34_n} {
  set x [col lc $net]
  route $net [right_end ctrl $pin] [list $x [y_of ctrl,$pin]] [list $x [y_of sampler,$net]] [left_end sampler $net]
}
lassign $at(ctrl,sw2) x y
set y_sw2 [expr {$ty + 107.5}]
rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y_sw2 SW2
stack SW2 $x $y_sw2 2 3
route SW2 [list $x $y_sw2] [list [col lc SW2] $y_sw2] [list [col lc SW2] [y_of sampler,SW2]] [left_end sampler SW2]

# Pump control and boost level from bias to clkgen, under the sampler
foreach {net y} {VBST -1.2 VCTL -1.9} {
  set xr [col rc $net]
  set xl [col lc $net]
  route $net [left_end bias $net] [list $xr [y_of bias,$net]] [list $xr $y] [list $xl $y] \
      [list $xl [y_of clkgen,$net]] [right_end clkgen $net]
}

# Bias references to the core and the sampler
foreach net {VCTRL_REF VBP_REF VBN_REF VCMO VX_REF VCP VBP VCN VBN} {
  set x [col rc $net]
  route $net [left_end bias $net] [list $x [y_of bias,$net]] [list $x [y_of core,$net]] [right_end core $net]
}
set x [col rc VCMI]
route VCMI [left_end bias VCMI] [list $x [y_of bias,VCMI]] [list $x [y_of sampler,VCMI]] [right_end sampler VCMI]

# ctrl's clock from clkgen
set x [col fl CKI]
route CKI [left_end clkgen CKI] [list $x [y_of clkgen,CKI]] [list $x [y_of ctrl,clk]] [left_end ctrl clk]

# Pins of the macro
route CLK [left_end clkgen CLK] [list $left [y_of clkgen,CLK]]
foreach {net pin} {GAIN1 gain1 GAIN0 gain0 RST_N rst_n} {
  route $net [left_end ctrl $pin] [list $left [y_of ctrl,$pin]]
}
foreach {net pin} {GAIN_Q1 gain_q1 GAIN_Q0 gain_q0} {
  set x [col lc $net]
  route $net [right_end ctrl $pin] [list $x [y_of ctrl,$pin]] [list $x $top]
}
set x [col rc IBIAS]
route IBIAS [left_end bias IBIAS] [list $x [y_of bias,IBIAS]] [list $x $bottom]
foreach net {INP INN} {
  lassign $at(sampler,$net) x y
  rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $y $net
}
foreach net {OUTP OUTN} sign {-1 1} {
  set x [expr {$sign * 19.0}]
  rect metal7 [expr {$x - 1.0}] [expr {$core_top - 0.5}] [expr {$x + 1.0}] $top $net
}

# Port labels, in the order of the subcircuit
label_port VDDA metal6 [strap_x VDDA right] [expr {$top - 2.5}]
label_port VDDD metal6 [strap_x VDDD left] 100.0
label_port VSS metal7 0 [expr {$bottom + 2.5}]
foreach net {INP INN} {
  label_port $net metal4 [x_of sampler,$net] [expr {$bottom + 0.1}]
}
foreach net {OUTP OUTN} sign {-1 1} {
  label_port $net metal7 [expr {$sign * 19.0}] [expr {$top - 0.1}]
}
label_port CLK metal3 [expr {$left + 0.1}] [y_of clkgen,CLK]
foreach {net pin} {GAIN1 gain1 GAIN0 gain0 RST_N rst_n} {
  label_port $net metal3 [expr {$left + 0.1}] [y_of ctrl,$pin]
}
foreach net {GAIN_Q1 GAIN_Q0} {
  label_port $net metal4 [col lc $net] [expr {$top - 0.1}]
}
label_port IBIAS metal4 [col rc IBIAS] [expr {$bottom + 0.1}]

# Clearance of the macro's own wiring between nets
set spacing {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21 metal5 0.21 metal6 1.64 metal7 2.0}
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
  lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
  set rule [dict get $spacing $layer]
  for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
    lassign [lindex $shapes $j] other_layer other bx1 by1 bx2 by2
    if {$other_layer ne $layer || $other eq $net} continue
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    set gap [expr {$dx > 0 && $dy > 0 ? hypot($dx, $dy) : max($dx, $dy)}]
    if {$gap < $rule - 1e-6} {
      error "$net and $other on $layer [format %.3f $gap] um apart near ($ax1, $ay1)"
    }
  }
}

select top cell
set bbox [box values]
puts "pgsh: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
file mkdir build/layout
gds write build/layout/pgsh_magic.gds
lef write build/layout/pgsh.lef
quit -noprompt
