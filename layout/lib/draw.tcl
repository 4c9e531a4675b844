# Drawing helpers shared by the block scripts, in um
#
# While ::plan is set nothing is drawn, so a script can first run its
# placement to collect pins and then draw. A script that never plans leaves
# it at 0.

if {![info exists ::plan]} {set ::plan 0}

# Magic's 5 nm grid
proc snap {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
  if {$::plan} return
  box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
      [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal FROM up to metal TO, in either order
proc stack {x y from to} {
  for {set i [expr {min($from, $to)}]} {$i < max($from, $to)} {incr i} {square via$i $x $y 0.2}
}

# a kit device with its lower left corner at x, y
proc generate {kind name x y params} {
  if {$::plan} return
  box position [snap $x]um [snap $y]um
  magic::gencell sg13g2::$kind $name {*}$params
}

# a substrate or well tie from x1 to x2 at height y, strapped on Metal1
proc tie {kind x1 x2 y} {
  set tap [expr {$kind eq "pmos" ? "ntap" : "ptap"}]
  rect $tap $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
  rect ${tap}c [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
  rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Kind, width of one finger, fingers and length of one unit of a device that
# is split into ::units(NAME) equal units; a dummy d.NAME has one finger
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
