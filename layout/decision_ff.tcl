#------------------------------------------------------------------------------
# decision_ff.tcl: layout of the decision flip-flop
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/decision_ff.tcl   (from the project root; writes build/gds/decision_ff.gds)
# Units are um; x = 0 is the axis of symmetry of the front end and the latches.

random seed 1
cellname rename (UNNAMED) decision_ff
load decision_ff

# ---- helpers: rectangles, wires, vias, taps, devices ------------------------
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
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set rpoly sky130_fd_pr__res_high_po_0p35
set g {guard 0}

# ==== front end (VDDA) ========================================================
# Rows from the bottom: tail, the input pair as a cross-quad, the D1/D2
# crossing, drain switches, load resistors, then load switches and the
# cross-coupled pair in one VDDA well. Each matched row is its own mirror
# image with side 1 (D1, ON, NL1) and side 2 (D2, OP, NL2) exchanged.
set YT 2.5 ;# tail
set Y1 6.7 ;# pair, lower row
set Y2 10.1 ;# pair, upper row
set YS 15.6 ;# drain switches
set YR 25.0 ;# load resistors
set YL 33.6 ;# load switches
set YC 35.6 ;# cross-coupled pair
# A dummy: a kit device whose gate, drain and source lie under one metal1
# cover, so that it is tied off whole to the rail that the cover reaches.
proc dummy {name type x y w l gp} {
  dev $name $type $x $y 0 w $w l $l nf 1 {*}$::g
  set hx [expr {$l / 2.0 + 0.26}]
  set hy [expr {$w / 2.0 + $gp + 0.115}]
  r m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# ---- placement --------------------------------------------------------------
# Tail: 8 fingers of the W 2 L 1 VBN unit, one dummy at each end.
dev XMT $nmos 0 $YT 0 w 2 l 1 nf 10 {*}$g
# Input pair as a cross-quad: lower row A dummy B (cols D1 T T D2), upper row
# B dummy A (D2 T T D1), so the two fingers of each device share a centroid.
# Both rows turn their gate contacts to the gap between them, away from the
# clocks; a dummy stands at each row end.
dev XMA $nmos 0 $Y1 1 w 1.5 l 0.15 nf 3 {*}$g
dev XMB $nmos 0 $Y2 0 w 1.5 l 0.15 nf 3 {*}$g
foreach {n x y} {DMA1 -1.65 6.7 DMA2 1.65 6.7 DMB1 -1.65 10.1 DMB2 1.65 10.1} {
  dummy $n $nmos $x $y 1.5 0.15 0.275
}
# Drain switches: one finger each, mirror images, dummies between and outside.
dev XS2 $nmos -1.4 $YS 0 w 2 l 0.15 nf 1 {*}$g
dev XS1 $nmos 1.4 $YS 0 w 2 l 0.15 nf 1 {*}$g
foreach {n x} {DS2 -2.8 DS0 0 DS1 2.8} { dummy $n $nmos $x $YS 2 0.15 0.275 }
# Load resistors side by side with a dummy outside each.
dev XRL $rpoly 0 $YR 0 w 0.35 l 10 nx 4 {*}$g
# Load switches (XL2 dummy XL1, sharing VDDA) and cross-coupled pair (XC2 XC1,
# sharing VDDA), each with a dummy at both ends.
dev XL $pmos 0 $YL 1 w 1 l 0.15 nf 3 {*}$g
dev XC $pmos 0 $YC 0 w 0.42 l 0.5 nf 2 {*}$g
foreach s {-1 1} {
  dummy DL$s $pmos [expr {$s * 1.65}] $YL 1 0.15 0.275
  dummy DC$s $pmos [expr {$s * 1.9}] $YC 0.42 0.5 0.32
}

# ---- tail -------------------------------------------------------------------
# VSSA rail under the tail with a substrate tap; sources and dummy gates down.
set yvss 0.45
tap p -7.5 7.5 $yvss
r m2 -7.5 [expr {$yvss - 0.24}] 7.5 [expr {$yvss + 0.24}]
foreach x {-5.2 -2.6 0 2.6 5.2} { via [expr {$x}] $yvss 1 2 }
foreach i {0 1 3 5 7 9 10} {
  set x [expr {($i - 5) * 1.29}]
  v1 $x $YT; m2 $x $YT $x $yvss
}
foreach x {-5.805 5.805} { v1 $x [expr {$YT - 1.275}]; m2 $x [expr {$YT - 1.275}] $x $yvss }
# VBN on the top gate contacts of the eight active fingers
r m1 -4.965 [expr {$YT + 1.16}] 4.965 [expr {$YT + 1.39}]
pin VBN m1 -4.0 [expr {$YT + 1.275}]
# TAIL: drains up to the T track, which the lower pair row also reaches
set yT [expr {$Y1 - 2.3}]
foreach x {-3.87 -1.29 1.29 3.87} { v1 $x $YT; m2 $x $YT $x $yT; v2 $x $yT }
m3 -3.87 $yT 3.87 $yT

# ---- input pair -------------------------------------------------------------
# Lower row: D1 at -0.72, TAIL at +-0.24, D2 at 0.72, all down; the middle
# dummy's gate (bottom) on TAIL, the pair's own source.
set yD [expr {$Y1 - 1.6}]
foreach {x net} {-0.72 D1 -0.24 T 0.24 T 0.72 D2} {
  v1 $x $Y1
  if {$net eq "T"} { m2 $x $Y1 $x $yT; v2 $x $yT } else { m2 $x $Y1 $x $yD; v2 $x $yD }
}
set yd [expr {$Y1 - 1.025}]
v1h 0 $yd; r m2 -0.31 [expr {$yd - 0.13}] 0.31 [expr {$yd + 0.13}]
# Upper row: D2 at -0.72, TAIL, D1 at 0.72, all up; middle dummy (top) on TAIL.
set yDu [expr {$Y2 + 1.6}]
set yTu [expr {$Y2 + 2.3}]
foreach {x net} {-0.72 D2 -0.24 T 0.24 T 0.72 D1} {
  v1 $x $Y2
  if {$net eq "T"} { m2 $x $Y2 $x $yTu; v2 $x $yTu } else { m2 $x $Y2 $x $yDu }
}
set yd [expr {$Y2 + 1.025}]
v1h 0 $yd; r m2 -0.31 [expr {$yd - 0.13}] 0.31 [expr {$yd + 0.13}]
# upper TAIL to the tail on metal4 along the axis, over the gate gap
m3 -0.24 $yTu 0.24 $yTu
v3 0 $yTu; m4 0 $yTu 0 $yT; v3 0 $yT
# Gates in the gap: A (INP) lower -0.48 to upper 0.48 on metal1, B (INN)
# lower 0.48 to upper -0.48 on metal2; they cross once, at right angles.
set ya [expr {$Y1 + 1.025}]
set yb [expr {$Y2 - 1.025}]
set yp [expr {$ya + 0.45}]
set yn [expr {$ya + 0.90}]
m1 -0.48 $ya -0.48 $yp; m1 -0.48 $yp 0.48 $yp; m1 0.48 $yp 0.48 $yb
v1h 0.48 $ya; v1h -0.48 $yb
m2 0.48 $ya 0.48 $yn; m2 0.48 $yn -0.48 $yn; m2 -0.48 $yn -0.48 $yb
pin INP m1 0 $yp
pin INN m2 0 $yn
# D1 and D2 pieces below the lower row and above the upper row
m3 -0.72 $yD -2.2 $yD; m3 0.72 $yD 2.2 $yD
m3 -1.18 $yDu -0.72 $yDu; m3 0.72 $yDu 1.18 $yDu
# Crossing: D1 (lower left to upper right) up the left side on metal3 and
# over on metal4; D2, its mirror image, on metal3 alone.
set yx2 [expr {$Y2 + 3.0}]
set yx1 [expr {$Y2 + 3.7}]
m3 -2.2 $yD -2.2 $yx1; v3 -2.2 $yx1
m4 -2.2 $yx1 0.96 $yx1; m4 0.96 $yx1 0.96 $yDu; v3 0.96 $yDu
m3 2.2 $yD 2.2 $yx2; m3 2.2 $yx2 -0.96 $yx2; m3 -0.96 $yx2 -0.96 $yDu
# the pair's end dummies to the VSSA spines
foreach s {1 -1} { foreach y [list $Y1 $Y2] { m1 [expr {$s * 1.65}] $y [expr {$s * 7.2}] $y; via [expr {$s * 7.2}] $y 1 3 } }

# ---- drain switches -----------------------------------------------------------
# XS1: D1 at 1.18, ON at 1.62; XS2 its mirror image (D2, OP). D1 meets the
# upper pair row's D1 on a metal2 strap over its metal3 piece.
foreach s {1 -1} {
  foreach x {1.18 1.62} { v1 [expr {$s * $x}] $YS }
  m2 [expr {$s * 1.18}] $YS [expr {$s * 1.18}] $yDu
  r m2 [expr {$s * 0.58}] [expr {$yDu - 0.185}] [expr {$s * 1.32}] [expr {$yDu + 0.185}]
  foreach x {0.72 1.18} { v2 [expr {$s * $x}] $yDu }
  # ON (OP) out to its metal4 riser at x = 2.8
  strap m2 [expr {$s * 1.62}] [expr {$s * 2.8}] $YS
  via [expr {$s * 2.8}] $YS 2 4
  # the unused bottom gate contact, grown to metal1's minimum area
  r m1 [expr {$s * 1.4 - 0.185}] [expr {$YS - 1.39}] [expr {$s * 1.4 + 0.185}] [expr {$YS - 1.16}]
}
# CK2D on the two gates, fed down the axis on metal4
set yck [expr {$YS + 1.275}]
v1h -1.4 $yck; v1h 1.4 $yck; m2 -1.4 $yck 1.4 $yck
via 0 $yck 2 4
# the dummies to the VSSA spines, over the switches
set yv [expr {$YS + 1.8}]
m1 -7.2 $yv 7.2 $yv
foreach x {-2.8 0 2.8} { r m1 [expr {$x - 0.2}] [expr {$YS + 1.3}] [expr {$x + 0.2}] $yv }
foreach x {-7.2 7.2} { via $x $yv 1 3 }

# ---- load resistors -------------------------------------------------------------
# XRL2 (OP to NL2) at -0.415, XRL1 (ON to NL1) at 0.415; dummies at +-1.245
# with both ends on VSSA.
set yrb [expr {$YR - 6.0}]
set yrt [expr {$YR + 6.0}]
foreach s {1 -1} {
  m2 [expr {$s * 2.0}] $YS [expr {$s * 2.0}] $yrb
  m2 [expr {$s * 2.0}] $yrb [expr {$s * 0.415}] $yrb
  v1 [expr {$s * 0.415}] $yrb
  foreach y [list $yrb $yrt] {
    m1 [expr {$s * 1.245}] $y [expr {$s * 7.2}] $y
    via [expr {$s * 7.2}] $y 1 3
  }
}

# ---- load switches and cross-coupled pair (one VDDA well) -----------------------
# XL: NL2 at -0.72, VDDA at +-0.24, NL1 at 0.72; gates XL2 -0.48 and XL1 0.48
# on top (CK2B, fed by two mirrored drops), the middle dummy's gate below, on VDDA.
foreach s {1 -1} {
  v1 [expr {$s * 0.72}] $YL
  m2 [expr {$s * 0.72}] $YL [expr {$s * 0.72}] $yrt
  strap m2 [expr {$s * 0.72}] [expr {$s * 0.415}] $yrt
  v1 [expr {$s * 0.415}] $yrt
}
set yld [expr {$YL - 0.775}]
r m1 -0.355 [expr {$yld - 0.115}] 0.355 [expr {$YL - 0.3}]
via 0 $yld 1 3
set ylg [expr {$YL + 0.775}]
r m1 -0.93 [expr {$ylg - 0.115}] 0.93 [expr {$ylg + 0.205}]
foreach x {-0.8 0.8} { via $x [expr {$ylg + 0.045}] 1 3 }
# XC: OP at -0.79, VDDA at 0, ON at 0.79; XC2 (gate ON) at -0.395, XC1 (gate
# OP) at 0.395. The two gate feeds are images of each other under a half
# turn: OP over the top, ON under the bottom.
foreach s {1 -1} {
  v1 [expr {$s * 0.79}] $YC
  strap m2 [expr {$s * 0.79}] [expr {$s * 2.8}] $YC
  via [expr {$s * 2.8}] $YC 2 4
  set yg [expr {$YC - $s * 0.53}]
  v1 [expr {-$s * 0.395}] $yg
  m2 [expr {-$s * 0.395}] $yg [expr {$s * 0.79}] $yg
  m2 [expr {$s * 0.79}] $yg [expr {$s * 0.79}] $YC
}
via 0 $YC 1 3
# VDDA: well tap and rail above the pair, a metal3 spine on the axis, and the
# dummies' covers joined to the tap on metal1
set yvdda [expr {$YC + 1.3}]
r nwell -2.8 [expr {$YL - 1.0}] 2.8 [expr {$yvdda + 0.6}]
tap n -2.4 2.4 $yvdda
r m2 -3.0 [expr {$yvdda - 0.24}] 3.0 [expr {$yvdda + 0.24}]
foreach x {-1.6 1.6} { v1 $x $yvdda }
w m3 0.49 0 $yld 0 $yvdda
v2 0 $yvdda
foreach s {1 -1} { r m1 [expr {$s * 1.45}] $YL [expr {$s * 2.05}] $yvdda }
pin VDDA m2 -2.8 $yvdda
# ON and OP risers up to the latches
foreach s {1 -1} { m4 [expr {$s * 2.8}] $YS [expr {$s * 2.8}] [expr {$yvdda + 1.0}] }

# ---- VSSA spines and substrate taps of the front end ---------------------------
foreach s {1 -1} {
  set x [expr {$s * 7.2}]
  v2 $x $yvss
  m3 $x $yvss $x $yvdda
  foreach y {8.4 12.0 20.0 26.0} {
    tap p [expr {$x - 0.7}] [expr {$x + 0.7}] $y
    via $x $y 1 3
  }
}
pin VSSA m2 -6.5 $yvss

# ==== latches and clocks (VDDD) ==============================================
# Each device reaches its nets by metal2 columns: c0 and c1 its two
# diffusions, its gate jogged on metal1 to slot R (0.72 from its centre,
# toward the axis) or L. Where a P and an N device of one column share a net,
# one metal2 line joins them and runs on to the net's metal3 track; sources go
# outward to their rails. A device wider than 0.84 keeps its gate edge in line
# with the others and grows toward its rail.
# Latches: P row below, N row above a narrow gap that holds only the master's
# and the slave's inner nets, so that M, MB, MX and MBX stay short. The clocks
# of the P gates, OP/ON, SX/SBX and Q/QB run on tracks under the P row (L0),
# the clocks of the N gates on tracks over the N row (X). Each latch clock
# comes down on one metal4 drop to its X track, and crosses the gap to its L0
# track as a mirrored pair of drops (CK2B too, CK2D on the axis), so that M
# and MB, OP and ON see the same clock coupling.
# Clocks: P row on top, N row below, their own channel between.
set YLP 44.1 ;# latch P row
set YLN 47.1 ;# latch N row
set yX0 49.1 ;# first X track
set yVSc 52.5 ;# VSSA rail of the clock block
set YCN 54.9 ;# clock N row
set YCP 61.8 ;# clock P row
set yVDc 65.9 ;# clock VDDD rail
set yVDl [expr {$YLP - 1.45}]
set yVSl [expr {$YLN + 1.9}]
# Each latch net's track: 0-9 under the P row (L0, downward), 10-19 in the
# gap, 20 on over the N row (X); NET/P and NET/N where a clock reaches P gates
# from below and N gates from above. M/MB, MBS/MS, SB/S, OP/ON and Q/QB sit
# at equal heights on the two sides, as mirror images; MX and MBX, which cross
# the axis, have a track each. CKB and CKD never share a neighbour track.
set trk(L) [dict create \
  OP 0 ON 0 QB 0 Q 0 ENB/P 1 SX 2 CKB/P 3 SHIELD 4 SBX 5 CKD/P 6 \
  M 10 MB 10 SB 10 S 10 MX 11 MBS 11 MS 11 MBX 12 \
  CKB/N 20 EN 21 CKD/N 22 PC 23 ENB 24]
# tracks drawn as one piece on each side of the axis, each fed by its own drop
set split {CKD/P ENB/P}
proc ytrk {blk net} {
  global trk YLP yX0 y0
  set i [dict get $trk($blk) $net]
  if {$blk eq "C"} { return [expr {$y0 + 0.7 * $i}] }
  if {$i < 10} { return [expr {$YLP - 2.0 - 0.7 * $i}] }
  if {$i < 20} { return [expr {$YLP + 0.9 + 0.7 * ($i - 10)}] }
  return [expr {$yX0 + 0.7 * ($i - 20)}]
}
# Clock tracks: a P device's net lies above an N device's where they share a
# column; CKB and CKD, and CK2B and CK2D, are not neighbours.
set y0 [expr {$YCN + 1.2}]
set trk(C) [dict create PC 0 CK2 0 CKDB 1 Z 1 net2 1 CKB 2 Y1 2 net1 2 net3 3 \
  CK2B 3 CKD 4 EN 4 PCB 5 CK 5 ENB 5 CK2D 6]
# One side of the latches (side A: OP, M, ...), from the axis outward:
#   name type w row xc c0 c1 gate slot
set latchA {
  FMP1  pmos 0.84 P -1.0   MX   M    CKB R
  FMN1  nlvt 0.84 N -1.0   MX   M    CKD R
  IMAPa pmos 0.84 P -2.44  MBX  VDDD M   R
  IMAN  nlvt 1.26 N -2.44  MBX  VSSA M   R
  IMAPb pmos 0.84 P -3.88  MBX  VDDD M   R
  PC1   nmos 0.42 N -3.88  VSSA M    PC  R
  TMP1  pmos 0.42 P -5.32  M    OP   ENB R
  TMN1  nlvt 0.42 N -5.32  M    OP   EN  R
  IBAP  pmos 0.84 P -6.76  MBS  VDDD M   R
  IBAN  nmos 0.42 N -6.76  MBS  VSSA M   R
  TSP2  pmos 0.42 P -8.2   SB   MBS  CKB R
  TSN2  nmos 0.42 N -8.2   SB   MBS  CKD R
  ISBP  pmos 0.84 P -9.64  SX   VDDD SB  R
  ISBN  nmos 0.42 N -9.64  SX   VSSA SB  R
  FSP2  pmos 0.42 P -11.08 SBX  SB   CKD R
  FSN2  nmos 0.42 N -11.08 SBX  SB   CKB R
  OQBPa pmos 0.84 P -12.52 QB   VDDD SX  R
  OQBN  nmos 0.84 N -12.52 QB   VSSA SX  R
  OQBPb pmos 0.84 P -13.96 QB   VDDD SX  R
}
# side B is side A mirrored about the axis, with these names exchanged
set swap {OP ON M MB MBX MX MX MBX MBS MS SB S SX SBX SBX SX QB Q
          TMP1 TMP2 TMN1 TMN2 PC1 PC2 IMAPa IMBPa IMAPb IMBPb IMAN IMBN
          FMP1 FMP2 FMN1 FMN2 IBAP IBBP IBAN IBBN TSP2 TSP1 TSN2 TSN1 ISBP ISAP
          ISBN ISAN FSP2 FSP1 FSN2 FSN1 OQBPa OQPa OQBN OQN OQBPb OQPb}
set latch {}
foreach {n t w row x a b gn sl} $latchA {
  lappend latch $n $t $w $row $x $a $b $gn $sl
  set m {}
  foreach v [list $n $a $b $gn] { lappend m [expr {[dict exists $swap $v] ? [dict get $swap $v] : $v}] }
  lassign $m n2 a2 b2 g2
  lappend latch $n2 $t $w $row [expr {-$x}] $a2 $b2 $g2 $sl
}
# The clock block: the latch clocks, their precharge pulse and its delay on
# the left; the CK2 inverters and the master's gate on the right. The clock
# inverters' P devices are single tall devices (W 3.36).
set clock {
  D2P    pmos 0.84 P -13.18 Z    VDDD Y1   R
  D2N    nmos 0.42 N -13.18 Z    VSSA Y1   R
  D1P    pmos 0.84 P -11.54 Y1   VDDD CKD  R
  D1N    nmos 0.42 N -11.54 Y1   VSSA CKD  R
  IPCP   pmos 1.68 P -10.0  PC   VDDD PCB  R
  IPCN   nmos 0.84 N -10.0  PC   VSSA PCB  R
  PGP3   pmos 0.84 P -8.56  PCB  VDDD Z    R
  PGN3   nmos 0.84 N -8.56  VSSA net3 Z    R
  PGP2   pmos 0.84 P -7.12  PCB  VDDD CK2B R
  PGN2   nmos 0.84 N -7.12  net3 net2 CK2B R
  PGP1   pmos 0.84 P -5.68  PCB  VDDD CKB  R
  PGN1   nmos 0.84 N -5.68  PCB  net2 CKB  R
  ICBP   pmos 1.68 P -4.24  CKDB VDDD CKD  R
  ICBN   nmos 0.84 N -4.24  CKDB VSSA CKD  R
  ICDP   pmos 3.36 P -2.8   CKD  VDDD CKB  R
  ICDN   nmos 1.68 N -2.8   CKD  VSSA CKB  R
  ICP    pmos 3.36 P -1.36  CKB  VDDD CK   R
  ICN    nmos 1.68 N -1.36  CKB  VSSA CK   R
  IC2P   pmos 3.36 P 1.0    CK2B VDDD CK2  R
  IC2N   nmos 1.68 N 1.0    CK2B VSSA CK2  R
  IC2DP  pmos 3.36 P 2.44   CK2D VDDD CK2B R
  IC2DN  nmos 1.68 N 2.44   CK2D VSSA CK2B R
  ENP2   pmos 1.68 P 3.88   ENB  VDDD CKDB R
  ENN2   nmos 1.68 N 3.88   VSSA net1 CKDB R
  ENP1   pmos 1.68 P 5.32   ENB  VDDD CK2  R
  ENN1   nmos 1.68 N 5.32   ENB  net1 CK2  R
  IENP   pmos 1.68 P 6.76   EN   VDDD ENB  R
  IENN   nmos 0.84 N 6.76   EN   VSSA ENB  R
}
# gate lengths other than 0.15 (the one-shot's delay inverters)
set gl [dict create D1P 0.35 D1N 0.35 D2P 0.35 D2N 0.35]
# Draw a block: devices, gate jogs, metal2 columns to the tracks, sources to
# the rails (yVDD, yVSS): on metal1 beside the unused far gate contact when
# rail = m1 (signals then cross the rails on metal2), else by metal2.
proc block {blk devs yP yN yVDD yVSS mirror rail} {
  global nmos nlvt pmos g trk gl
  set ter {}
  foreach {n t w row x a b gn sl} $devs {
    set l [expr {[dict exists $gl $n] ? [dict get $gl $n] : 0.15}]
    set toward [expr {(($row eq "P") == ($yP < $yN)) ? 1 : -1}]
    set Y [expr {($row eq "P" ? $yP : $yN) - $toward * max(0.0, $w - 0.84) / 2.0}]
    dev $n [set $t] $x $Y 0 w $w l $l nf 1 {*}$g
    set f [expr {($mirror && $x > 0) ? -1 : 1}]
    set yp [expr {$Y + $toward * ($w / 2.0 + 0.275)}]
    set so [expr {0.72 + ($l - 0.15) / 2.0}]
    set xs [expr {$x + ($sl eq "R" ? $so : -$so) * $f}]
    r m1 [expr {min($x, $xs) - 0.145}] [expr {$yp - 0.115}] [expr {max($x, $xs) + 0.145}] [expr {$yp + 0.115}]
    v1h $xs $yp
    set key [expr {[dict exists $trk($blk) $gn/$row] ? "$gn/$row" : $gn}]
    lappend ter [list $xs $key $yp]
    # the unused gate contact on the far side, grown to metal1's minimum area
    set yo [expr {$Y - $toward * ($w / 2.0 + 0.275)}]
    if {$rail eq "m1"} {
      set e [expr {$toward > 0 ? -0.06 : 0.06}]
      r m1 [expr {$x - 0.145}] [expr {$yo - 0.115 + min($e, 0)}] [expr {$x + 0.145}] [expr {$yo + 0.115 + max($e, 0)}]
    } else {
      r m1 [expr {$x - 0.185}] [expr {$yo - 0.115}] [expr {$x + 0.185}] [expr {$yo + 0.115}]
    }
    set dc [expr {$l / 2.0 + 0.145}]
    foreach {dx net} [list -$dc $a $dc $b] {
      set xc [expr {$x + $dx * $f}]
      if {$net eq "VDDD" || $net eq "VSSA"} {
        set yr [expr {$net eq "VDDD" ? $yVDD : $yVSS}]
        if {$rail eq "m1"} {
          set e [expr {$dx * $f > 0 ? 1 : -1}]
          r m1 [expr {$xc + $e * 0.065}] $Y [expr {$xc + $e * 0.235}] $yr
        } else { v1 $xc $Y; m2 $xc $Y $xc $yr }
      } else {
        v1 $xc $Y
        set key [expr {[dict exists $trk($blk) $net/$row] ? "$net/$row" : $net}]
        lappend ter [list $xc $key $Y]
      }
    }
  }
  # join each column: P to N when they share it, and on to the track
  set cols [dict create]
  foreach t $ter { dict lappend cols "[lindex $t 0] [lindex $t 1]" $t }
  set xs [dict create]
  dict for {k ts} $cols {
    lassign $k x net
    set yt [ytrk $blk $net]
    set ys [list $yt]
    foreach t $ts { lappend ys [lindex $t 2] }
    m2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    v2 $x $yt
    dict lappend xs $net $x
  }
  return $xs
}
# metal3 tracks from each net's leftmost to its rightmost point; a split net
# is drawn as one piece on each side of the axis
proc tracks {blk xs extra} {
  global split
  dict for {net l} $extra { foreach x $l { dict lappend xs $net $x } }
  dict for {net l} $xs {
    set y [ytrk $blk $net]
    if {$blk eq "L" && $net in $split} {
      foreach side {-1 1} {
        set p {}
        foreach x $l { if {$x * $side > 0} { lappend p $x } }
        if {[llength $p]} { m3 [tcl::mathfunc::min {*}$p] $y [tcl::mathfunc::max {*}$p] $y }
      }
    } else {
      m3 [tcl::mathfunc::min {*}$l] $y [tcl::mathfunc::max {*}$l] $y
    }
  }
}
# rails: a tap strip on metal1, with metal2 over it and via1 every 2 um if m2
proc rail {kind x1 x2 y {metal m2}} {
  tap $kind $x1 $x2 $y
  if {$metal eq "m2"} {
    r m2 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} { v1 $x $y }
  }
}

# ---- latch block ---------------------------------------------------------------
set xl [block L $latch $YLP $YLN $yVDl $yVSl 1 m1]
# clocks arrive on metal4 drops from the clock channel, OP/ON from the front end
set mL {OP -3.2 ON 3.2 CKB/N {-3.2 -2.4 2.4} CKB/P {-2.4 2.4} CKD/N {-6.0 -7.5 7.5}
        CKD/P {-7.5 7.5} ENB {5.0 -4.0 4.0} ENB/P {-4.0 4.0} EN 5.8 PC -5.0}
tracks L $xl $mL
rail n -16.0 16.0 $yVDl m1
r nwell -16.2 [expr {$yVDl - 0.45}] 16.2 [expr {$YLP + 1.0}]
rail p -16.0 16.0 $yVSl m1
# SX and SBX swing against each other across the whole block: a VDDD track
# between them, tied at both ends to the VDDD risers
set y [ytrk L SHIELD]
m3 -14.9 $y 14.9 $y
pin Q m3 14.0 [ytrk L Q]
pin QB m3 -14.0 [ytrk L QB]

# ---- clock block ---------------------------------------------------------------
set xc [block C $clock $YCP $YCN $yVDc $yVSc 0 m2]
set mC {CKB -3.2 CKD -6.0 ENB 5.0 EN 5.8 PC -5.0 CK2B {-1.2 1.2} CK2D 0 CK -1.0 CK2 3.0}
tracks C $xc $mC
rail n -16.0 16.0 $yVDc
r nwell -16.2 [expr {$YCP - 1.6}] 16.2 [expr {$yVDc + 0.5}]
rail p -17.0 16.0 $yVSc
pin CK m3 -1.0 [ytrk C CK]
pin CK2 m3 3.0 [ytrk C CK2]
pin VDDD m2 -14.5 $yVDc

# ---- between the blocks and the front end -----------------------------------------
# Clock drops on metal4: one from the clock channel to each latch clock's X
# track; from there a mirrored pair across the latches to its L0 track.
foreach {net x} {CKB -3.2 CKD -6.0 ENB 5.0 EN 5.8 PC -5.0} {
  set to [expr {$net in {CKB CKD} ? "$net/N" : $net}]
  v3 $x [ytrk C $net]; m4 $x [ytrk C $net] $x [ytrk L $to]; v3 $x [ytrk L $to]
}
foreach {from to x} {CKB/N CKB/P 2.4 ENB ENB/P 4.0 CKD/N CKD/P 7.5} {
  foreach xx [list -$x $x] {
    v3 $xx [ytrk L $from]; m4 $xx [ytrk L $from] $xx [ytrk L $to]; v3 $xx [ytrk L $to]
  }
}
# CK2D down the axis, CK2B as a mirrored pair 1.2 from it, to the front end
v3 0 [ytrk C CK2D]; m4 0 [ytrk C CK2D] 0 $yck
foreach s {-1 1} {
  set y [expr {$ylg + 0.045}]
  v3 [expr {$s * 1.2}] [ytrk C CK2B]; m4 [expr {$s * 1.2}] [ytrk C CK2B] [expr {$s * 1.2}] $y
  v3 [expr {$s * 1.2}] $y; m3 [expr {$s * 1.2}] $y [expr {$s * 0.8}] $y
}
# OP and ON step out from the front end's risers to the latch inputs.
foreach s {1 -1} {
  set y [expr {$yvdda + 1.0}]
  m4 [expr {$s * 2.8}] $y [expr {$s * 3.2}] $y
  m4 [expr {$s * 3.2}] $y [expr {$s * 3.2}] [ytrk L ON]
  v3 [expr {$s * 3.2}] [ytrk L ON]
}
# VSSA: the front end's spines up to both rails; VDDD: both rails joined.
foreach s {1 -1} {
  set y $yvdda
  set x [expr {$s * 15.65}]
  v3 [expr {$s * 7.2}] $y; m4 [expr {$s * 7.2}] $y $x $y; m4 $x $y $x $yVSc
  via $x $yVSc 2 4; via $x $yVSl 1 4
  set x [expr {$s * 14.9}]
  via $x $yVDl 1 4; m4 $x $yVDl $x $yVDc; via $x $yVDc 2 4
  m4 $x $yVDl $x [ytrk L SHIELD]; v3 $x [ytrk L SHIELD]
}

# ==== write ===================================================================
# Magic's own check while drawing (signoff runs the kit's decks on the GDS)
select top cell
drc check
drc catchup
puts "DRC: [drc listall count]"
foreach {why boxes} [drc listall why] {
  puts "DRC $why: [llength $boxes], first at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}] um"
}
file mkdir build/gds
gds write build/gds/decision_ff.gds
quit -noprompt
