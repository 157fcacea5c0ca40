#------------------------------------------------------------------------------
# decision_ff.tcl: layout of the decision flip-flop
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/decision_ff.tcl   (from the project root; writes build/gds/decision_ff.gds)
# Units are um; x = 0 is the axis of symmetry of the front end and the latches.

random seed 1
cellname rename (UNNAMED) decision_ff
load decision_ff
source layout/paint.tcl

set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set rpoly sky130_fd_pr__res_high_po_0p35
set mim sky130_fd_pr__cap_mim_m3_1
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
# Tail: 8 fingers of the W 2 L 1 unit, one dummy at each end; its gate is
# VBF, VBN through the RC filter drawn beside the front end.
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
# VBF on the top gate contacts of the eight active fingers
set yvbf [expr {$YT + 1.275}]
r m1 -4.965 [expr {$YT + 1.16}] 4.965 [expr {$YT + 1.39}]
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
# INP's metal1 crossing runs 0.38 past each gate column, so that its route
# carries as much capacitance as INN's metal2 one (make paircap).
set ya [expr {$Y1 + 1.025}]
set yb [expr {$Y2 - 1.025}]
set yp [expr {$ya + 0.45}]
set yn [expr {$ya + 0.90}]
m1 -0.48 $ya -0.48 $yp; m1 -0.86 $yp 0.86 $yp; m1 0.48 $yp 0.48 $yb
v1h 0.48 $ya; v1h -0.48 $yb
m2 0.48 $ya 0.48 $yn; m2 0.48 $yn -0.48 $yn; m2 -0.48 $yn -0.48 $yb
pin INP m1 0 $yp
pin INN m2 0 $yn
# D1 and D2 pieces below the lower row and above the upper row
m3 -0.72 $yD -2.2 $yD; m3 0.72 $yD 2.2 $yD
m3 -1.18 $yDu -0.72 $yDu; m3 0.72 $yDu 1.18 $yDu
# Crossing: D1 (lower left to upper right) and D2 (lower right to upper
# left) on the same metals: up on metal3, across on metal4, down on metal3.
# D1 crosses 0.7 higher; D2's rising metal3 leg runs on to D1's height,
# which evens the two nets' capacitance (make paircap); each passes once
# under the other's metal4.
set yx2 [expr {$Y2 + 3.0}]
set yx1 [expr {$Y2 + 3.7}]
m3 -2.2 $yD -2.2 $yx1; v3 -2.2 $yx1
m4 -2.2 $yx1 0.96 $yx1; v3 0.96 $yx1; m3 0.96 $yx1 0.96 $yDu
m3 2.2 $yD 2.2 $yx1; v3 2.2 $yx2
m4 2.2 $yx2 -0.96 $yx2; v3 -0.96 $yx2; m3 -0.96 $yx2 -0.96 $yDu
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
# the rail runs on to the VSSA pin at its left end, where the clocks' and
# latches' own spine joins it (nowhere else)
set xvss -8.4
r m2 $xvss [expr {$yvss - 0.24}] -7.5 [expr {$yvss + 0.24}]
pin VSSA m2 $xvss $yvss

# ---- VBN filter: XRF1..XRF4 in series (left), XCF to VSSA (right) ------------
# Four res_high_po segments side by side, joined at alternate ends; VBN enters
# at the first, VBF leaves the last on metal4 to the tail's gate bar, where
# the MIM's top plate joins it from the right. The MIM's bottom plate (metal3)
# reaches the front end's right VSSA spine on metal4.
set xrf -12.0
set yrf 15.0
dev XRF $rpoly $xrf $yrf 0 w 0.35 l 25 nx 4 {*}$g
set yrb [expr {$yrf - 13.5}]
set yrt [expr {$yrf + 13.5}]
set xs [lmap d {-1.245 -0.415 0.415 1.245} {expr {$xrf + $d}}]
foreach {a b y} [list 0 1 $yrt 1 2 $yrb 2 3 $yrt] {
  r m1 [expr {[lindex $xs $a] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $xs $b] + 0.125}] [expr {$y + 0.15}]
}
pad m1 [lindex $xs 0] $yrb 0.25 0.8
pin VBN m1 [lindex $xs 0] $yrb
set x3 [lindex $xs 3]
via $x3 $yrb 1 4
m4 $x3 $yrb $x3 $yvbf; m4 $x3 $yvbf -4.75 $yvbf
via -4.75 $yvbf 1 4
# MIM 8 x 8 um: cell 9.86 x 8.4, top plate's metal4 over x 0.395..8.005 of
# it, bottom plate's metal4 strip at 9.36..9.84; its capm keeps 1.34 from
# the VSSA spine's metal3 (capm.11), so the bottom plate reaches the spine on
# metal4 under the cell
set xcf 13.63
set ycf 5.2
dev XCF $mim $xcf $ycf 0 w 8 l 8
via 4.75 $yvbf 1 4
m4 4.75 $yvbf [expr {$xcf - 3.0}] $yvbf
set x [expr {$xcf + 4.67}]
m4 $x [expr {$ycf - 3.0}] $x $yvss; m4 $x $yvss 7.2 $yvss; v3 7.2 $yvss

# ==== latches and clocks (VDDD) ==============================================
# Each device reaches its nets by metal2 columns: c0 and c1 its two
# diffusions, its gate jogged on metal1 to slot R (0.72 from its centre,
# toward the axis in the latches) or L. Where a P and an N device of one
# column share a net, one metal2 line joins them and runs on to the net's
# metal3 track; sources go outward to their rails. A device wider than 0.84
# keeps its gate edge in line with the others and grows toward its rail.
# Latches: P row below, N row above a gap that holds inner nets. The master
# (M) is drawn as a mirror image about the axis; the retiming latch (R) and
# the slave (S) follow it on the left only, each latch's two halves side by
# side, so that their cross-held nets stay a few columns long (drawn as
# mirror images across the whole row they ran 10 to 14 fF each and the cell
# missed its decisions at ss_cold). The P gates' clocks, OP/ON, MS (from
# the right half of the master to the retiming latch), RX, RBX, SX and Q/QB
# run on tracks under the P row (L0), the N gates' clocks on tracks over the
# N row (X). Each clock comes down from the clock block on one metal4 drop
# to its X track and, where P gates need it too, on to its L0 track; the
# master's REB and ENB do so as a mirrored pair of drops, so that its two
# halves see the same clock wiring.
# Clocks: P row on top, N row below, their own channel between.
set YLP 45.0 ;# latch P row
set YLN 48.7 ;# latch N row
set yX0 [expr {$YLN + 2.4}] ;# first X track, clear of the VSSA rail
set yVSc 58.9 ;# VSSA rail of the clock block
set YCN 61.3 ;# clock N row
set YCP 68.6 ;# clock P row
set yVDc 72.7 ;# clock VDDD rail
set yVDl [expr {$YLP - 1.45}]
set yVSl [expr {$YLN + 1.9}]
# Each latch net's track: 0-9 under the P row (L0, downward), 10-19 in the
# gap, 20 on over the N row (X); NET/P and NET/N where a clock reaches P
# gates from below and N gates from above, NET/L and NET/R for the two
# halves of a net that changes track at the axis. Each pair of the master's
# inner nets sits at equal heights on its two sides; MX/MBX, which cross the
# axis, take one track on one side and the other track on the other, and
# swap once, at the axis. Nets that share a track lie apart along it. The X
# tracks are 1 um apart, ordered so that neighbours switch the same way at
# CK2's edges (RE, PC, ENB and CKD rise when CK2 falls; CKB, EN and REB
# fall), with a double gap between the two groups.
set trk(L) [dict create \
  OP 0 ON 0 Q 0 QB 0 REB/P 1 RE/P 1 CKB/P 1 CKD/P 1 ENB/P 2 RX 2 MS 3 RBX 3 SX 4 \
  M 10 MB 10 R 10 S 10 MBS 11 SBX 11 MBX/L 11 MX/R 11 MX/L 12 MBX/R 12 RB 12 SB 12 \
  RE/N 20 PC 21 ENB 22 CKD/N 23 EQ 24 CKB/N 25 EN 26 REB/N 27]
# tracks drawn as one piece on each side of the axis, each fed by its own drop
set split {REB/P ENB/P}
proc ytrk {blk net} {
  global trk YLP yX0 y0
  set i [dict get $trk($blk) $net]
  if {$blk eq "C"} { return [expr {$y0 + 0.7 * $i}] }
  if {$i < 10} { return [expr {$YLP - 2.0 - 0.7 * $i}] }
  if {$i < 20} { return [expr {$YLP + 0.9 + 0.7 * ($i - 10)}] }
  return [expr {$yX0 + 1.0 * ($i - 20)}]
}
# the track key of a net met at x on a device of this row
proc tkey {blk net row x} {
  global trk
  if {[dict exists $trk($blk) $net/$row]} { return $net/$row }
  set side [expr {$x < 0 ? "L" : "R"}]
  if {[dict exists $trk($blk) $net/$side]} { return $net/$side }
  return $net
}
# Clock tracks, t0 next to the N row. Where a P and an N device share a
# column or a gate slot with different nets, the P device's net lies above:
# CK2SB under CK2S, CK2B under CK2D, net1 under ENB, RE under net2, PC under
# net3. A transfer gate whose gates would break that order takes its P gate
# to slot L and its N gate to slot R (FA, TB, FC), one column pitch wider.
set y0 [expr {$YCN + 1.2}]
set trk(C) [dict create \
  PC 0 RE 0 net1 0 SELX 0 CKD 0 CK 0 DS1 0 PAF 0 \
  net3 1 net2 1 ENB 1 SELB 1 CKB 1 CK2SB 1 \
  HX 2 EN 2 PA 2 \
  CK2B 3 CK2S 3 CK2D 4 PAB 4 HF 5 REB 5 CK2 5 PBB 5 HB 6 PB 6 SEL 7 PBF 7]
# One side of the master (side A: OP, M, ...), from the axis outward:
#   name type w row xc c0 c1 gate slot
set latchA {
  FMP1  pmos 0.84 P -1.5   MX   M    REB R
  FMN1  nlvt 0.84 N -1.5   MX   M    RE  R
  IMAPa pmos 0.84 P -2.94  MBX  VDDD M   R
  IMAN  nlvt 1.26 N -2.94  MBX  VSSA M   R
  IMAPb pmos 0.84 P -4.38  MBX  VDDD M   R
  PC1   nlvt 1.26 N -4.38  EQ   M    PC  R
  TMP1  pmos 0.42 P -5.82  M    OP   ENB R
  TMN1  nlvt 0.42 N -5.82  M    OP   EN  R
  IBAPa pmos 0.84 P -7.26  MBS  VDDD M   R
  IBAN  nmos 0.84 N -7.26  MBS  VSSA M   R
  IBAPb pmos 0.84 P -8.7   MBS  VDDD M   R
}
# side B is side A mirrored about the axis, with these names exchanged
set swap {OP ON M MB MBX MX MX MBX MBS MS
          FMP1 FMP2 FMN1 FMN2 IMAPa IMBPa IMAN IMBN IMAPb IMBPb PC1 PC2 TMP1 TMP2
          TMN1 TMN2 IBAPa IBBPa IBAN IBBN IBAPb IBBPb}
set latch {}
foreach {n t w row x a b gn sl} $latchA {
  lappend latch $n $t $w $row $x $a $b $gn $sl
  set m {}
  foreach v [list $n $a $b $gn] { lappend m [expr {[dict exists $swap $v] ? [dict get $swap $v] : $v}] }
  lassign $m n2 a2 b2 g2
  lappend latch $n2 $t $w $row [expr {-$x}] $a2 $b2 $g2 $sl
}
# The retiming latch and the slave, left of the master: each transfer gate
# beside the inverter it feeds, the feedback gates next, the outputs last.
lappend latch {*}{
  TR2P  pmos 0.42 P -10.14 RB   MBS  REB R
  TR2N  nmos 0.42 N -10.14 RB   MBS  RE  R
  TR1P  pmos 0.42 P -11.58 R    MS   REB R
  TR1N  nmos 0.42 N -11.58 R    MS   RE  R
  IRBP  pmos 0.84 P -13.02 RX   VDDD RB  R
  IRBN  nmos 0.42 N -13.02 RX   VSSA RB  R
  IRAP  pmos 0.84 P -14.46 RBX  VDDD R   R
  IRAN  nmos 0.42 N -14.46 RBX  VSSA R   R
  FR2P  pmos 0.42 P -15.90 RBX  RB   RE  R
  FR2N  nmos 0.42 N -15.90 RBX  RB   REB R
  FR1P  pmos 0.42 P -17.34 RX   R    RE  R
  FR1N  nmos 0.42 N -17.34 RX   R    REB R
  TSP1  pmos 0.84 P -18.78 S    RX   CKB R
  TSN1  nmos 0.84 N -18.78 S    RX   CKD R
  TSP2  pmos 0.84 P -20.22 SB   RBX  CKB R
  TSN2  nmos 0.84 N -20.22 SB   RBX  CKD R
  ISAP  pmos 0.84 P -21.66 SBX  VDDD S   R
  ISAN  nmos 0.42 N -21.66 SBX  VSSA S   R
  ISBP  pmos 0.84 P -23.10 SX   VDDD SB  R
  ISBN  nmos 0.42 N -23.10 SX   VSSA SB  R
  FSP1  pmos 0.42 P -24.54 SX   S    CKD R
  FSN1  nmos 0.42 N -24.54 SX   S    CKB R
  FSP2  pmos 0.42 P -25.98 SBX  SB   CKD R
  FSN2  nmos 0.42 N -25.98 SBX  SB   CKB R
  OQPa  pmos 0.84 P -27.42 Q    VDDD SB  R
  OQN   nmos 0.84 N -27.42 Q    VSSA SB  R
  OQPb  pmos 0.84 P -28.86 Q    VDDD SB  R
  OQBPa pmos 0.84 P -30.30 QB   VDDD S   R
  OQBN  nmos 0.84 N -30.30 QB   VSSA S   R
  OQBPb pmos 0.84 P -31.74 QB   VDDD S   R
}
# The clock block. Right of the axis: the CK2 inverters (CK2B, CK2D), the
# CK2S delay (XDS1..3) and the phase detector's latches A (PA) and B (PB),
# their transfer gates gathered round XDS2 and XDS3 so that CK2S and CK2SB
# stay short, their inverters outside;
# left: the CK inverters (CKB, CKD), latch C (SEL), the EN gate and its
# inverter, the RE gate and RE's inverter, the PC gate (from RE and EN),
# and latch D (HB) at the end. The clock inverters' P devices and the RE
# gate's are single tall devices (W 3.36).
set clock {
  IC2P   pmos 3.36 P 0.72   CK2B  VDDD CK2   R
  IC2N   nmos 1.68 N 0.72   CK2B  VSSA CK2   R
  IC2DP  pmos 3.36 P 2.16   CK2D  VDDD CK2B  R
  IC2DN  nmos 1.68 N 2.16   CK2D  VSSA CK2B  R
  DS1P   pmos 0.84 P 3.6    DS1   VDDD CK2D  R
  DS1N   nmos 0.42 N 3.6    DS1   VSSA CK2D  R
  DS2P   pmos 1.68 P 5.24   CK2S  VDDD DS1   R
  DS2N   nmos 0.84 N 5.24   CK2S  VSSA DS1   R
  TAP    pmos 0.42 P 6.88   CKB   PA   CK2S  R
  TAN    nmos 0.42 N 6.88   CKB   PA   CK2SB R
  FAP    pmos 0.42 P 9.04   PAF   PA   CK2SB L
  FAN    nmos 0.42 N 9.04   PAF   PA   CK2S  R
  DS3P   pmos 0.84 P 10.48  CK2SB VDDD CK2S  R
  DS3N   nmos 0.42 N 10.48  CK2SB VSSA CK2S  R
  TBP    pmos 0.42 P 12.64  PAB   PBB  CK2SB L
  TBN    nmos 0.42 N 12.64  PAB   PBB  CK2S  R
  FBP    pmos 0.42 P 14.08  PBF   PBB  CK2S  R
  FBN    nmos 0.42 N 14.08  PBF   PBB  CK2SB R
  IPAP   pmos 0.84 P 15.52  PAB   VDDD PA    R
  IPAN   nmos 0.42 N 15.52  PAB   VSSA PA    R
  IPFP   pmos 0.84 P 16.96  PAF   VDDD PAB   R
  IPFN   nmos 0.42 N 16.96  PAF   VSSA PAB   R
  IPBP   pmos 0.84 P 18.4   PB    VDDD PBB   R
  IPBN   nmos 0.42 N 18.4   PB    VSSA PBB   R
  IQBP   pmos 0.84 P 19.84  PBF   VDDD PB    R
  IQBN   nmos 0.42 N 19.84  PBF   VSSA PB    R
  ICP    pmos 3.36 P -0.72  CKB   VDDD CK    R
  ICN    nmos 1.68 N -0.72  CKB   VSSA CK    R
  ICDP   pmos 3.36 P -2.16  CKD   VDDD CKB   R
  ICDN   nmos 1.68 N -2.16  CKD   VSSA CKB   R
  TCP    pmos 0.42 P -3.6   PB    SELB CK2D  R
  TCN    nmos 0.42 N -3.6   PB    SELB CK2B  R
  ISCP   pmos 1.68 P -5.04  SEL   VDDD SELB  R
  ISCN   nmos 0.84 N -5.04  SEL   VSSA SELB  R
  ISFP   pmos 0.84 P -6.48  SELX  VDDD SEL   R
  ISFN   nmos 0.42 N -6.48  SELX  VSSA SEL   R
  FCP    pmos 0.42 P -8.64  SELX  SELB CK2B  L
  FCN    nmos 0.42 N -8.64  SELX  SELB CK2D  R
  ENP1   pmos 1.68 P -10.8  ENB   VDDD CK2   R
  ENN1   nmos 1.68 N -10.8  ENB   net1 CK2   R
  ENP2   pmos 1.68 P -12.24 ENB   VDDD SEL   R
  ENN2   nmos 1.68 N -12.24 net1  VSSA SEL   R
  IENP   pmos 1.68 P -13.68 EN    VDDD ENB   R
  IENN   nmos 0.84 N -13.68 EN    VSSA ENB   R
  REP1   pmos 3.36 P -15.12 net2  VDDD CK2   R
  REN1   nmos 0.84 N -15.12 RE    VSSA CK2   R
  REP2   pmos 3.36 P -16.56 RE    net2 HB    R
  REN2   nmos 0.84 N -16.56 RE    VSSA HB    R
  IREP   pmos 1.68 P -18.0  REB   VDDD RE    R
  IREN   nmos 0.84 N -18.0  REB   VSSA RE    R
  PGP1   pmos 1.68 P -19.44 net3  VDDD RE    R
  PGN1   nmos 0.84 N -19.44 PC    VSSA RE    R
  PGP2   pmos 1.68 P -20.88 PC    net3 EN    R
  PGN2   nmos 0.84 N -20.88 PC    VSSA EN    R
  TDP    pmos 0.42 P -22.32 SEL   HX   CK2B  L
  TDN    nmos 0.42 N -22.32 SEL   HX   CK2D  R
  IHDP   pmos 0.84 P -24.48 HB    VDDD HX    R
  IHDN   nmos 0.42 N -24.48 HB    VSSA HX    R
  IHFP   pmos 0.84 P -25.92 HF    VDDD HB    R
  IHFN   nmos 0.42 N -25.92 HF    VSSA HB    R
  FDP    pmos 0.42 P -27.36 HF    HX    CK2D  R
  FDN    nmos 0.42 N -27.36 HF    HX    CK2B  R
}
# gate lengths other than 0.15 (the CK2S delay's first inverter)
set gl [dict create DS1P 0.35 DS1N 0.35]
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
    lappend ter [list $xs [tkey $blk $gn $row $xs] $yp]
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
        lappend ter [list $xc [tkey $blk $net $row $xc] $Y]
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
# is drawn as one piece on each side of the axis; a piece shorter than 0.3
# is grown to it (metal3's minimum area)
proc piece {x1 x2 y} {
  if {$x2 - $x1 < 0.3} { set c [expr {($x1 + $x2) / 2.0}]; set x1 [expr {$c - 0.15}]; set x2 [expr {$c + 0.15}] }
  m3 $x1 $y $x2 $y
}
proc tracks {blk xs extra} {
  global split
  dict for {net l} $extra { foreach x $l { dict lappend xs $net $x } }
  dict for {net l} $xs {
    set y [ytrk $blk $net]
    if {$blk eq "L" && $net in $split} {
      foreach side {-1 1} {
        set p {}
        foreach x $l { if {$x * $side > 0} { lappend p $x } }
        if {[llength $p]} { piece [tcl::mathfunc::min {*}$p] [tcl::mathfunc::max {*}$p] $y }
      }
    } else {
      piece [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] $y
    }
  }
}
# Swap at the axis of two nets: A runs on track ya left of the axis and yb
# right of it, B the other way round. A steps down to metal2 at -c, crosses
# under B and comes up at +c; B turns on metal3 at the axis.
proc cross {ya yb {c 0.72}} {
  v2 -$c $ya; m2 -$c $ya -$c $yb; m2 -$c $yb $c $yb; v2 $c $yb
  m3 0 $yb 0 $ya
}

# ---- latch block ---------------------------------------------------------------
set xl [block L $latch $YLP $YLN $yVDl $yVSl 1 m1]
# OP/ON arrive from the front end's risers; each crossing net's halves reach
# the axis (A at 0.72 from it, B at it); the clocks' drops land on their tracks.
# Trims, each set by make paircap: ON runs on to x = 6.5 and MB 1.52 past
# its last column, and MBX takes a 1 um metal2 stub beside M's column
# (below), which balance the swap's metal2 bridge and the neighbours that
# differ by side (the retiming latch beside M, MS under OP).
set mL {OP -3.2 ON {3.2 6.5} MB 9.5 MX/L -0.72 MX/R 0.72 MBX/L 0 MBX/R 0
        RE/N {-16.2 -15.9} REB/N {-18.22 -4.0 4.0} EN -13.9 PC -20.4
        CKD/N {-2.6 -24.54} CKB/N {-0.9 -18.78} ENB {-11.2 -5.1 5.1}
        REB/P {-4.0 4.0} RE/P -15.9 CKB/P -18.78 CKD/P -24.54 ENB/P {-5.1 5.1}}
tracks L $xl $mL
cross [ytrk L MX/L] [ytrk L MX/R]
# MBX's stub
v2 -3.66 [ytrk L MBX/L]; m2 -3.66 [ytrk L MBX/L] -3.66 [expr {[ytrk L MBX/L] + 1.0}]
rail n -32.6 22.4 $yVDl m1
r nwell -32.8 [expr {$yVDl - 0.45}] 22.6 [expr {$YLP + 1.0}]
rail p -32.6 22.4 $yVSl m1
pin Q m3 -28.36 [ytrk L Q]
pin QB m3 -31.24 [ytrk L QB]

# ---- clock block ---------------------------------------------------------------
set xc [block C $clock $YCP $YCN $yVDc $yVSc 0 m2]
set mC {CKB -0.9 CKD -2.6 RE -16.2 REB -18.22 EN -13.9 ENB -11.2 PC -20.4
        CK2B {-1.8 1.8} CK2D 0 CK2 1.0}
tracks C $xc $mC
rail n -28.2 22.4 $yVDc
r nwell -28.4 [expr {$YCP - 1.6}] 22.6 [expr {$yVDc + 0.5}]
rail p -28.2 22.4 $yVSc
pin CK m3 0 [ytrk C CK]
pin CK2 m3 1.0 [ytrk C CK2]
pin VDDD m2 -14.5 $yVDc

# ---- between the blocks and the front end -----------------------------------------
# Clock drops on metal4: one from the clock channel to each latch clock's X
# track; from there on to its L0 track, as a mirrored pair where both
# halves of the master take it (REB, ENB).
foreach {net key x} {CKB CKB/N -0.9 CKD CKD/N -2.6 RE RE/N -16.2 REB REB/N -18.22
                     EN EN -13.9 ENB ENB -11.2 PC PC -20.4} {
  v3 $x [ytrk C $net]; m4 $x [ytrk C $net] $x [ytrk L $key]; v3 $x [ytrk L $key]
}
foreach {from to xs} {RE/N RE/P -15.9 REB/N REB/P {-4.0 4.0} CKB/N CKB/P -18.78
                      CKD/N CKD/P -24.54 ENB ENB/P {-5.1 5.1}} {
  foreach xx $xs {
    v3 $xx [ytrk L $from]; m4 $xx [ytrk L $from] $xx [ytrk L $to]; v3 $xx [ytrk L $to]
  }
}
# CK2D down the axis, CK2B as a mirrored pair 1.8 from it, to the front end
v3 0 [ytrk C CK2D]; m4 0 [ytrk C CK2D] 0 $yck
foreach s {-1 1} {
  set y [expr {$ylg + 0.045}]
  v3 [expr {$s * 1.8}] [ytrk C CK2B]; m4 [expr {$s * 1.8}] [ytrk C CK2B] [expr {$s * 1.8}] $y
  v3 [expr {$s * 1.8}] $y; m3 [expr {$s * 1.8}] $y [expr {$s * 0.8}] $y
}
# OP and ON step out from the front end's risers to the latch inputs.
foreach s {1 -1} {
  set y [expr {$yvdda + 1.0}]
  m4 [expr {$s * 2.8}] $y [expr {$s * 3.2}] $y
  m4 [expr {$s * 3.2}] $y [expr {$s * 3.2}] [ytrk L ON]
  v3 [expr {$s * 3.2}] [ytrk L ON]
}
# VSSA of the clocks and latches: both rails on a metal4 spine of their own
# down the left edge and along the bottom to the VSSA pin, the one place
# where it meets the front end's VSSA. VDDD: both rails joined on the right.
set x -22.0
via $x $yVSc 2 4; via $x $yVSl 1 4
m4 $x $yVSc $x $yvss; m4 $x $yvss $xvss $yvss
via $xvss $yvss 2 4
set x 22.0
via $x $yVDl 1 4; m4 $x $yVDl $x $yVDc; via $x $yVDc 2 4

# ==== write ===================================================================
# Magic's own check while drawing (signoff runs the kit's decks on the GDS)
select top cell
drc check
drc catchup
puts "DRC: [drc listall count]"
foreach {why boxes} [drc listall why] {
  puts "DRC $why: [llength $boxes], at [lmap b [lrange $boxes 0 5] {lmap v $b {expr {$v * 0.005}}}] um"
}
file mkdir build/gds
gds write build/gds/decision_ff.gds
quit -noprompt
