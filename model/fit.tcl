#----------------------------------------------------------------------------------------------
# fit.tcl: channel model parameters from block benches, and Q
#----------------------------------------------------------------------------------------------
# Product code with its tests (tests/test_model.tcl). Currents in uA, voltages in mV unless a
# name says otherwise. Every procedure raises an error on a missing, short or garbled input,
# or where the answer does not exist: a figure that can't be made is never a zero or a pass.
#   fit::lp2 $f $re $im            ;# H0 / (1 + j w/(w0 Q) - w^2/w0^2) fitted to a response
#   fit::lp2_mag $fit $f           ;# |H| of such a fit at f
#   fit::cdiv $ar $ai $br $bi      ;# complex a / b, element by element
#   fit::limiter $i $v             ;# zero crossing, slope there and limiting level of a DC sweep
#   fit::erfc $x, fit::ber $q      ;# error ratio 1/2 erfc(Q / sqrt 2)
#   fit::eye $sent $v              ;# inner levels: lowest 1, highest 0, over a record
#   fit::q_at $eye $p              ;# Q of an eye (uA at IN) with the threshold moved by p
#   fit::q_worst $eye $s $xh $pr ?$prlo?  ;# Q at the worst placement in [-prlo, +pr]
#   fit::sens $eye_a $eye_b $p_range $q  ;# least Ipp with Q >= q over a placement range
#   fit::worst_abs $values         ;# the value of largest magnitude, its sign kept
#   fit::refer_vos $vos $vlim $zdc ;# an offset at the decision (mV) referred to IN (uA)
package require Tcl 8.6
namespace eval fit {}

proc fit::num {w what} {
    if {![string is double -strict $w]} { error "$what: '$w' is not a number" }
    expr {double($w)}
}

proc fit::check_lists {what args} {
    set n [llength [lindex $args 0]]
    if {$n < 2} { error "$what: fewer than two points" }
    foreach l $args {
        if {[llength $l] != $n} { error "$what: lists of unequal length" }
        foreach w $l { num $w $what }
    }
}

# Complex division a / b, element by element: returns {re im}.
proc fit::cdiv {ar ai br bi} {
    check_lists cdiv $ar $ai $br $bi
    set re {}; set im {}
    foreach a $ar b $ai c $br d $bi {
        set m [expr {$c * $c + $d * $d}]
        if {$m == 0} { error "cdiv: division by zero" }
        lappend re [expr {($a * $c + $b * $d) / $m}]
        lappend im [expr {($b * $c - $a * $d) / $m}]
    }
    list $re $im
}

# Second-order low-pass H = H0 / (1 + j w a1 - w^2 a2), a1 = 1/(w0 Q), a2 = 1/w0^2, fitted to a
# complex response over its band: H0 is the response at the lowest frequency (it must be real
# there: phase within 5 degrees of 0 or 180), and a1, a2 are least squares of H0/H(jw) - 1 =
# j w a1 - w^2 a2 over the points up to the -3 dB frequency of |H|. Returns dict h0 f0_hz q.
proc fit::lp2 {f re im} {
    check_lists lp2 $f $re $im
    set h0r [lindex $re 0]; set h0i [lindex $im 0]
    set h0 [expr {hypot($h0r, $h0i)}]
    if {$h0 == 0} { error "lp2: no response at the lowest frequency" }
    if {abs($h0i) > $h0 * sin(5 * acos(-1) / 180)} { error "lp2: the response is not real at the lowest frequency" }
    if {$h0r < 0} { set h0 [expr {-$h0}] }
    set swa 0.0; set sww 0.0; set swb 0.0; set sw4 0.0; set n 0
    foreach x $f a $re b $im {
        if {$x <= 0} { error "lp2: frequencies must be positive" }
        if {hypot($a, $b) < abs($h0) / sqrt(2)} break
        set w [expr {2 * acos(-1) * $x}]
        # H0 / H = H0 (a - j b) / (a^2 + b^2)
        set m [expr {$a * $a + $b * $b}]
        set rr [expr {$h0 * $a / $m}]; set ri [expr {-$h0 * $b / $m}]
        set sww [expr {$sww + $w * $w}]
        set swa [expr {$swa + $w * $ri}]
        set sw4 [expr {$sw4 + $w ** 4}]
        set swb [expr {$swb + $w * $w * (1.0 - $rr)}]
        incr n
    }
    if {$n < 4} { error "lp2: fewer than four points inside the band" }
    if {$n == [llength $f]} { error "lp2: the response never falls 3 dB" }
    set a1 [expr {$swa / $sww}]
    set a2 [expr {$swb / $sw4}]
    if {$a1 <= 0 || $a2 <= 0} { error "lp2: not a second-order low-pass (a1 $a1, a2 $a2)" }
    set w0 [expr {1.0 / sqrt($a2)}]
    dict create h0 $h0 f0_hz [expr {$w0 / (2 * acos(-1))}] q [expr {1.0 / ($w0 * $a1)}]
}

# |H(j 2 pi f)| of an lp2 fit.
proc fit::lp2_mag {fit f} {
    set x [expr {$f / [dict get $fit f0_hz]}]
    expr {abs([dict get $fit h0]) / hypot(1.0 - $x * $x, $x / [dict get $fit q])}
}

# A DC sweep of the chain, output v against input current i (rising i): returns dict i0 (the
# input at the output's zero crossing), slope (dv/di there, from the two points beside it) and
# vlim, the level of v = vlim tanh(slope (i - i0) / vlim) that fits the sweep best (least
# squares, golden-section search between the largest |v| and ten times it). The sweep must
# reach limiting: the slope at each end under half the slope at the crossing.
proc fit::limiter {i v} {
    check_lists limiter $i $v
    set n [llength $i]
    if {$n < 5} { error "limiter: fewer than five points" }
    set k -1
    for {set j 1} {$j < $n} {incr j} {
        set a [lindex $v [expr {$j - 1}]]; set b [lindex $v $j]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            if {$k >= 0} { error "limiter: the output crosses zero more than once" }
            set k $j
        }
    }
    if {$k < 0} { error "limiter: the output never crosses zero" }
    set i1 [lindex $i [expr {$k - 1}]]; set i2 [lindex $i $k]
    set v1 [lindex $v [expr {$k - 1}]]; set v2 [lindex $v $k]
    set slope [expr {($v2 - $v1) / ($i2 - $i1)}]
    if {$slope <= 0} { error "limiter: the output falls with the input" }
    set i0 [expr {$i1 - $v1 / $slope}]
    set s_lo [expr {([lindex $v 1] - [lindex $v 0]) / ([lindex $i 1] - [lindex $i 0])}]
    set s_hi [expr {([lindex $v end] - [lindex $v end-1]) / ([lindex $i end] - [lindex $i end-1])}]
    if {abs($s_lo) > 0.5 * $slope || abs($s_hi) > 0.5 * $slope} { error "limiter: the sweep does not reach limiting" }
    set vm 0.0
    foreach x $v { set vm [expr {max($vm, abs($x))}] }
    set a $vm; set b [expr {10 * $vm}]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    for {set it 0} {$it < 60} {incr it} {
        set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
        if {[limiter_err $i $v $i0 $slope $c] < [limiter_err $i $v $i0 $slope $d]} { set b $d } else { set a $c }
    }
    dict create i0 $i0 slope $slope vlim [expr {($a + $b) / 2}]
}
proc fit::limiter_err {i v i0 slope vlim} {
    set e 0.0
    foreach x $i y $v { set e [expr {$e + ($y - $vlim * tanh($slope * ($x - $i0) / $vlim)) ** 2}] }
    return $e
}

# erfc by its Chebyshev fit (fractional error under 1.2e-7 everywhere).
proc fit::erfc {x} {
    set x [num $x erfc]
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set r [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418 \
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587 \
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    expr {$x >= 0 ? $r : 2.0 - $r}
}

# The error ratio of a Gaussian decision at Q: 1/2 erfc(Q / sqrt 2); a closed eye (Q <= 0)
# errs on its weak side, half the bits at most: 0.5.
proc fit::ber {q} {
    set q [num $q ber]
    if {$q <= 0} { return 0.5 }
    expr {0.5 * [erfc [expr {$q / sqrt(2.0)}]]}
}

# Inner levels of a record: sent bits (0/1) and the decision-point values v; returns dict m1
# (lowest value of a 1), m0 (highest of a 0), n.
proc fit::eye {sent v} {
    if {[llength $sent] != [llength $v]} { error "eye: [llength $sent] bits against [llength $v] values" }
    set m1 {}; set m0 {}
    foreach b $sent x $v {
        if {$b ne "0" && $b ne "1"} { error "eye: '$b' is not a bit" }
        set x [num $x eye]
        if {$b} {
            if {$m1 eq "" || $x < $m1} { set m1 $x }
        } elseif {$m0 eq "" || $x > $m0} { set m0 $x }
    }
    if {$m1 eq "" || $m0 eq ""} { error "eye: the record needs both 1s and 0s" }
    dict create m1 $m1 m0 $m0 n [llength $sent]
}

# Q of an eye given in uA at IN about the decision threshold (dict m1 m0, from fit::eye over
# v_lin / Zdc), with sigma (uA) and X/2 referred to IN (xh, uA), the threshold moved up by p:
#   Q1 = (m1 - p - xh) / sigma,  Q0 = (p - m0 - xh) / sigma,  Q = min(Q1, Q0).
proc fit::q_at {eye sigma xh p} {
    foreach w [list $sigma $xh $p] { num $w q_at }
    if {$sigma <= 0} { error "q_at: sigma must be positive" }
    set q1 [expr {([dict get $eye m1] - $p - $xh) / $sigma}]
    set q0 [expr {($p - [dict get $eye m0] - $xh) / $sigma}]
    dict create q [expr {min($q1, $q0)}] q1 $q1 q0 $q0
}

# Q at the worst placement within [-prlo, pr] (prlo = pr unless given): ones at +pr, zeros at
# -prlo.
proc fit::q_worst {eye sigma xh pr {prlo ""}} {
    if {$prlo eq ""} { set prlo $pr }
    foreach w [list $pr $prlo] { if {[num $w q_worst] < 0} { error "q_worst: a placement bound '$w' is negative" } }
    set a [q_at $eye $sigma $xh $pr]
    set b [q_at $eye $sigma $xh [expr {-$prlo}]]
    set q1 [dict get $a q1]; set q0 [dict get $b q0]
    dict create q [expr {min($q1, $q0)}] q1 $q1 q0 $q0
}

# The least Ipp at which Q at the worst placement (ones at +pr, zeros at -prlo; prlo = pr unless
# given) reaches qt, from the eyes of two records of the same pattern at ipp_a != ipp_b (the
# chain is linear before its limiter, so each inner level is a + b Ipp). Returns dict ipp, q1
# and q0 there; an Ipp that no amplitude reaches (the zeros short, or the ones not rising) is an
# error.
proc fit::sens {ipp_a eye_a ipp_b eye_b sigma xh pr {qt 6.0} {prlo ""}} {
    if {$prlo eq ""} { set prlo $pr }
    foreach w [list $ipp_a $ipp_b $sigma $xh $pr $qt $prlo] { num $w sens }
    if {$ipp_a == $ipp_b} { error "sens: two records at the same Ipp" }
    set s1 [expr {([dict get $eye_b m1] - [dict get $eye_a m1]) / ($ipp_b - $ipp_a)}]
    set c1 [expr {[dict get $eye_a m1] - $s1 * $ipp_a}]
    set s0 [expr {([dict get $eye_b m0] - [dict get $eye_a m0]) / ($ipp_b - $ipp_a)}]
    set c0 [expr {[dict get $eye_a m0] - $s0 * $ipp_a}]
    if {$s1 <= 0} { error "sens: the lowest 1 does not rise with Ipp" }
    # (c1 + s1 Ipp - pr - xh) / sigma = qt
    set ipp [expr {($qt * $sigma + $pr + $xh - $c1) / $s1}]
    if {$ipp < 0} { set ipp 0.0 }
    set q0 [expr {(-$prlo - ($c0 + $s0 * $ipp) - $xh) / $sigma}]
    if {$q0 < $qt} { error [format "sens: the zeros reach only Q %.2f at %.2f uA: no Ipp gives Q %.1f" $q0 $ipp $qt] }
    set q1 [expr {($c1 + $s1 * $ipp - $pr - $xh) / $sigma}]
    dict create ipp $ipp q1 $q1 q0 $q0
}

# The value of largest magnitude in a list, its sign kept (the first of two equal magnitudes).
# An empty list or a word that is not a number is an error.
proc fit::worst_abs {values} {
    if {![llength $values]} { error "worst_abs: no values" }
    set w {}
    foreach v $values {
        set v [num $v worst_abs]
        if {$w eq "" || abs($v) > abs($w)} { set w $v }
    }
    return $w
}

# An offset vos (mV) at the flip-flop, which decides on v_dec = vlim tanh(v_lin / vlim), referred
# to IN: the input current whose v_lin gives v_dec = vos, vlim atanh(vos / vlim) / zdc (uA, zdc in
# kOhm = mV/uA). An offset at or beyond the limiting level can't be reached: an error.
proc fit::refer_vos {vos vlim zdc} {
    set vos [num $vos refer_vos]; set vlim [num $vlim refer_vos]; set zdc [num $zdc refer_vos]
    if {$vlim <= 0 || $zdc <= 0} { error "refer_vos: vlim and zdc must be positive" }
    if {abs($vos) >= $vlim} { error "refer_vos: offset $vos mV at or beyond the limiting level $vlim mV" }
    set x [expr {$vos / $vlim}]
    expr {$vlim * 0.5 * log((1 + $x) / (1 - $x)) / $zdc}
}
