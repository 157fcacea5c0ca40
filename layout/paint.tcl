#------------------------------------------------------------------------------
# paint.tcl: painting helpers that each cell's layout script sources
#------------------------------------------------------------------------------
# Units are um. Rectangles, wires, vias with their landing pads, tap strips,
# rails, kit devices placed by their centre, and pins. Nothing here places or
# routes a circuit: each cell's script does that itself.

proc um {v} { return [format %.4fum $v] }
proc r {layer x1 y1 x2 y2} {
  box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
      [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
# wire of width w, square ends grown by w/2 so that corners join cleanly
proc w {layer w x1 y1 x2 y2} {
  set h [expr {$w / 2.0}]
  r $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
           [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
proc m1 {args} { w m1 0.17 {*}$args }
proc m2 {args} { w m2 0.14 {*}$args }
proc m3 {args} { w m3 0.38 {*}$args }
proc m4 {args} { w m4 0.30 {*}$args }
# strap over via pads from x1 to x2 at y, as tall as the pads
proc strap {layer x1 x2 y} { r $layer [expr {min($x1,$x2) - 0.13}] [expr {$y - 0.16}] [expr {max($x1,$x2) + 0.13}] [expr {$y + 0.16}] }
proc pad {layer x y dx dy} {
  r $layer [expr {$x - $dx/2.0}] [expr {$y - $dy/2.0}] [expr {$x + $dx/2.0}] [expr {$y + $dy/2.0}]
}
# vias with their landing pads (metal extends 0.085 along y, as the rules ask)
proc v1 {x y} { pad via1 $x $y 0.26 0.26; pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32 }
proc v1h {x y} { pad via1 $x $y 0.26 0.26; pad m1 $x $y 0.32 0.26; pad m2 $x $y 0.32 0.26 }
proc v2 {x y} { pad via2 $x $y 0.28 0.28; pad m2 $x $y 0.28 0.37; pad m3 $x $y 0.33 0.33 }
proc v3 {x y} { pad via3 $x $y 0.32 0.32; pad m3 $x $y 0.32 0.38; pad m4 $x $y 0.33 0.33 }
# stack from metal a to metal b (1..4); a lone m3 pad is grown to its minimum area
proc via {x y a b} {
  for {set i $a} {$i < $b} {incr i} { v$i $x $y }
  if {$a < 3 && $b > 3} { pad m3 $x $y 0.49 0.49 }
}
# substrate (p) or well (n) tap strip from x1 to x2 at y, up to metal1
proc tap {kind x1 x2 y} {
  if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
  r $d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
  r $c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  r li [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
  r mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
  r m1 [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
}
# rail: a tap strip on metal1, with metal2 over it and via1 every 2 um if m2
proc rail {kind x1 x2 y {metal m2}} {
  tap $kind $x1 $x2 $y
  if {$metal eq "m2"} {
    r m2 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} { v1 $x $y }
  }
}
# a kit device, drawn by its generator and centred on (x, y); flip = upside down
proc dev {name type x y flip args} {
  box 0 0 0 0
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  if {$flip} { upsidedown }
  lassign [box values] x1 y1 x2 y2
  set s 0.005
  move to [um [expr {$x - ($x2 - $x1) * $s / 2.0}]] [um [expr {$y - ($y2 - $y1) * $s / 2.0}]]
  select clear
}
proc pin {net layer x y} {
  box [um $x] [um $y] [um $x] [um $y]
  label $net c $layer
  port make
}
