#------------------------------------------------------------------------------
# test_model.tcl: tests of the channel model's fit, Q, eye and tester
#------------------------------------------------------------------------------
# Known answers tight enough to catch a factor of 2, a swapped edge or sign; unequal cases in
# both orders where a worst or a centre is picked; missing or garbled input, which must fail.
# The last tests run model/channel.sv in Icarus (iverilog -g2012).
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
source [file join $root model fit.tcl]
source [file join $root model tester.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- Q and the error ratio --------------------------------------------------------------------
test ber-1 {Q = 6 gives 9.87e-10 (about 1e-9), Q = 7.03 gives 1.03e-12} -body {
    list [near [fit::ber 6] 9.866e-10 0.01e-10] [near [expr {[fit::ber 7.03] / 1e-12}] 1.03 0.01]
} -result {1 1}
test ber-2 {erfc at known points; Q = 3 is not Q = 6 / 2's answer} -body {
    list [near [fit::erfc 0] 1.0 1e-7] [near [fit::erfc 1] 0.157299 1e-6] [near [fit::erfc -1] 1.842701 1e-6] \
        [near [fit::ber 3] 1.3499e-3 0.0002e-3]
} -result {1 1 1 1}
test ber-3 {a closed eye errs on half its bits} -body { fit::ber -2 } -result 0.5
test ber-4 {a garbled Q fails} -body { fit::ber six } -returnCodes error -match glob -result {*not a number*}

# ---- eye and crossings of a first-order RC channel driven by PRBS7 ---------------------------
# Bit n holds V_n (0 or 1) over [n T, (n + 1) T]; within it v = V_n + (v(t_n) - V_n) exp(-(t - t_n)/RC),
# so v(t_n) = V + (v(t_n-1) - V) exp(-T/RC), and the 0.5 crossing in bit n, where v starts on the
# other side, is at t_n + RC ln((v(t_n) - V_n)/(0.5 - V_n)).
proc rc_record {rc T nbits} {
    set bits [meas::prbs7 $nbits]
    set t {}; set v {}; set ends {}; set cross {}; set starts {}
    set vn 0.0
    set n 0
    foreach b $bits {
        set t0 [expr {$n * $T}]
        lappend starts $t0
        for {set j 0} {$j < 200} {incr j} {
            set tt [expr {$t0 + $j * $T / 200.0}]
            lappend t $tt
            lappend v [expr {$b + ($vn - $b) * exp(-($tt - $t0) / $rc)}]
        }
        if {($vn - 0.5) * ($b - 0.5) < 0} {
            lappend cross [list [expr {$t0 + $rc * log(($vn - $b) / (0.5 - $b))}] [expr {$b ? 1 : -1}]]
        }
        set vn [expr {$b + ($vn - $b) * exp(-$T / $rc)}]
        lappend ends $vn
        incr n
    }
    lappend t [expr {$n * $T}]; lappend v $vn
    list $t $v $bits $ends $cross $starts
}
lassign [rc_record 1.5 4.0 140] rc_t rc_v rc_bits rc_ends rc_cross rc_starts

test rc-1 {crossing times and directions from the recursion} -body {
    set got [meas::crossings $rc_t $rc_v 0.5]
    set ok [expr {[llength $got] == [llength $rc_cross]}]
    foreach g $got w $rc_cross {
        if {[lindex $g 1] != [lindex $w 1] || ![near [lindex $g 0] [lindex $w 0] 0.003]} { set ok 0 }
    }
    list $ok [llength $got]
} -result {1 66}
test rc-2 {the inner eye at the end of each bit: lowest 1 and highest 0 of the recursion} -body {
    # bits 13 .. 139: one PRBS7 period after the start-up
    set s [lrange $rc_bits 13 139]; set e [lrange $rc_ends 13 139]
    set want1 1e9; set want0 -1e9
    foreach b $s x $e { if {$b} { set want1 [expr {min($want1, $x)}] } else { set want0 [expr {max($want0, $x)}] } }
    set eye [fit::eye $s $e]
    # and the same from the waveform, sampled at the bit's end
    set ends {}
    foreach st [lrange $rc_starts 13 139] { lappend ends [expr {$st + 4.0 - 1e-9}] }
    set eye2 [fit::eye $s [meas::sample $rc_t $rc_v $ends]]
    # exp(-4/1.5) = 0.0695: a lone 1 after a long run of 0s reaches 1 - 0.0695 = 0.9305
    list [near [dict get $eye m1] $want1 1e-12] [near [dict get $eye m0] $want0 1e-12] \
        [near [dict get $eye2 m1] $want1 1e-3] [near [dict get $eye m1] 0.9305 0.001] [near [dict get $eye m0] 0.0695 0.001]
} -result {1 1 1 1 1}
test rc-3 {RC twice as long closes the eye to the recursion's values, not the first ones} -body {
    lassign [rc_record 3.0 4.0 140] t v bits ends
    set eye [fit::eye [lrange $bits 13 139] [lrange $ends 13 139]]
    # exp(-4/3) = 0.2636
    list [near [dict get $eye m1] [expr {1 - exp(-4.0 / 3)}] 0.002] [near [dict get $eye m0] [expr {exp(-4.0 / 3)}] 0.002]
} -result {1 1}
test eye-1 {a record with only 1s, or a garbled bit or value, fails} -body {
    list [catch {fit::eye {1 1 1} {0.5 0.6 0.7}}] [catch {fit::eye {1 2 0} {0.5 0.6 0.7}}] \
        [catch {fit::eye {1 0 0} {0.5 x 0.7}}] [catch {fit::eye {1 0} {0.5 0.6 0.7}}]
} -result {1 1 1 1}

# ---- Q of an eye at the worst placement, and the least Ipp ---------------------------------
# Eye about the threshold (uA at IN): m1 = 0.98 Ipp - 4, m0 = 0.01 Ipp - 4 (threshold 4 uA),
# sigma 0.2, X/2 0.1 uA, placement +-2 uA. At Ipp 10: Q1 = (5.8 - 2 - 0.1)/0.2 = 18.5,
# Q0 = (-2 + 3.9 - 0.1)/0.2 = 9. Least Ipp for Q 6 (ones): (6 x 0.2 + 2 + 0.1 + 4)/0.98 = 7.449;
# the zeros there: (-2 - (0.07449 - 4) - 0.1)/0.2 = 9.128.
proc lin_eye {ipp} { dict create m1 [expr {0.98 * $ipp - 4}] m0 [expr {0.01 * $ipp - 4}] }
test q-1 {Q at the worst placement: ones at +p, zeros at -p} -body {
    set q [fit::q_worst [lin_eye 10] 0.2 0.1 2.0]
    list [near [dict get $q q1] 18.5 1e-9] [near [dict get $q q0] 9.0 1e-9] [near [dict get $q q] 9.0 1e-9]
} -result {1 1 1}
test q-2 {a higher threshold helps the zeros and hurts the ones, by p / sigma each} -body {
    set a [fit::q_at [lin_eye 10] 0.2 0.1 0.5]
    set b [fit::q_at [lin_eye 10] 0.2 0.1 -0.5]
    list [near [expr {[dict get $a q1] - [dict get $b q1]}] -5.0 1e-9] [near [expr {[dict get $a q0] - [dict get $b q0]}] 5.0 1e-9]
} -result {1 1}
test q-3 {unequal placement bounds: ones at +pr, zeros at -prlo, not swapped; a negative bound fails} -body {
    set a [fit::q_worst [lin_eye 10] 0.2 0.1 2.0 1.0]
    set b [fit::q_worst [lin_eye 10] 0.2 0.1 1.0 2.0]
    list [near [dict get $a q1] 18.5 1e-9] [near [dict get $a q0] 14.0 1e-9] \
        [near [dict get $b q1] 23.5 1e-9] [near [dict get $b q0] 9.0 1e-9] [catch {fit::q_worst [lin_eye 10] 0.2 0.1 2.0 -1.0}]
} -result {1 1 1 1 1}
test sens-5 {the zeros' side of the placement moves the zeros' Q only: prlo 1 against 2} -body {
    set a [fit::sens 4 [lin_eye 4] 16 [lin_eye 16] 0.2 0.1 2.0 6.0 1.0]
    list [near [dict get $a ipp] 7.44898 1e-4] [near [dict get $a q0] 14.1276 1e-3]
} -result {1 1}
test worst-1 {the offset of largest magnitude, its sign kept, in either order} -body {
    list [fit::worst_abs {3 -5 4}] [fit::worst_abs {-5 4.9}] [fit::worst_abs {4.9 -5}] \
        [fit::worst_abs {5.1 -5}] [fit::worst_abs {-5 5.1}]
} -result {-5.0 -5.0 -5.0 5.1 5.1}
test worst-2 {no offsets, or a garbled one, fail} -body {
    list [catch {fit::worst_abs {}}] [catch {fit::worst_abs {3 x 4}}]
} -result {1 1}
test refer-1 {an offset at the decision referred to IN through the limiter: sign kept, atanh beyond the linear} -body {
    # 10 mV, Vlim 650 mV, Zdc 30.77 kOhm: 650 atanh(10/650)/30.77 = 0.32502 uA; 325 mV: 650 atanh(0.5)/30.77 = 11.604 uA
    list [near [fit::refer_vos 10 650 30.77] 0.32502 1e-5] [near [fit::refer_vos -10 650 30.77] -0.32502 1e-5] \
        [near [fit::refer_vos 325 650 30.77] 11.6038 1e-3] [fit::refer_vos 0 650 30.77]
} -result {1 1 1 0.0}
test refer-2 {an offset beyond the limiting level, or garbled, fails} -body {
    list [catch {fit::refer_vos 700 650 30.77}] [catch {fit::refer_vos x 650 30.77}] [catch {fit::refer_vos 10 0 30.77}]
} -result {1 1 1}
test sens-1 {the least Ipp for Q 6, from two records, in both orders} -body {
    set a [fit::sens 4 [lin_eye 4] 16 [lin_eye 16] 0.2 0.1 2.0 6.0]
    set b [fit::sens 16 [lin_eye 16] 4 [lin_eye 4] 0.2 0.1 2.0 6.0]
    list [near [dict get $a ipp] 7.44898 1e-4] [near [dict get $b ipp] 7.44898 1e-4] [near [dict get $a q0] 9.1276 1e-3]
} -result {1 1 1}
test sens-2 {doubling sigma moves the figure by 6 sigma / 0.98 (placement +-1 uA)} -body {
    set a [fit::sens 4 [lin_eye 4] 16 [lin_eye 16] 0.2 0.1 1.0]
    set b [fit::sens 4 [lin_eye 4] 16 [lin_eye 16] 0.4 0.1 1.0]
    list [near [dict get $a ipp] 6.42857 1e-4] [near [expr {[dict get $b ipp] - [dict get $a ipp]}] [expr {1.2 / 0.98}] 1e-6]
} -result {1 1}
test sens-3 {zeros short of Q 6 at every Ipp fail} -body {
    fit::sens 4 [lin_eye 4] 16 [lin_eye 16] 0.2 0.1 3.5
} -returnCodes error -match glob -result {*zeros reach only*}
test sens-4 {two records at one Ipp fail} -body {
    fit::sens 4 [lin_eye 4] 4 [lin_eye 4] 0.2 0.1 2.0
} -returnCodes error -match glob -result {*same Ipp*}

# ---- fits of the block responses ------------------------------------------------------------
proc lp2_resp {h0 f0 q freqs} {
    set re {}; set im {}
    foreach f $freqs {
        set x [expr {double($f) / $f0}]
        set dr [expr {1 - $x * $x}]; set di [expr {$x / $q}]
        set m [expr {$dr * $dr + $di * $di}]
        lappend re [expr {$h0 * $dr / $m}]; lappend im [expr {-$h0 * $di / $m}]
    }
    list $re $im
}
set fl {}
for {set i 0} {$i <= 120} {incr i} { lappend fl [expr {1e3 * 10 ** ($i / 20.0)}] }
test lp2-1 {a known second-order response, complex poles and real poles} -body {
    lassign [lp2_resp 3400 1.0e9 0.7 $fl] re im
    set a [fit::lp2 $fl $re $im]
    lassign [lp2_resp 9.0 0.8e9 0.45 $fl] re im
    set b [fit::lp2 $fl $re $im]
    list [near [dict get $a h0] 3400 1e-6] [near [dict get $a f0_hz] 1.0e9 1e3] [near [dict get $a q] 0.7 1e-6] \
        [near [dict get $b f0_hz] 0.8e9 1e3] [near [dict get $b q] 0.45 1e-6]
} -result {1 1 1 1 1}
test lp2-2 {an inverting response keeps its sign; its magnitude at f0 is |H0| Q} -body {
    lassign [lp2_resp -50 2.0e8 1.2 $fl] re im
    set a [fit::lp2 $fl $re $im]
    list [near [dict get $a h0] -50 1e-9] [near [fit::lp2_mag $a 2.0e8] 60 1e-6]
} -result {1 1}
test lp2-3 {a response that never falls, or garbled, fails} -body {
    set ones {}; set zeros {}
    foreach f $fl { lappend ones 1.0; lappend zeros 0.0 }
    list [catch {fit::lp2 $fl $ones $zeros}] [catch {fit::lp2 $fl [lreplace $ones 3 3 x] $zeros}] \
        [catch {fit::lp2 [lrange $fl 0 5] $ones $zeros}]
} -result {1 1 1}
test limiter-1 {tanh limiter: zero crossing, slope and level} -body {
    set i {}; set v {}
    for {set k -80} {$k <= 80} {incr k} { lappend i [expr {$k * 0.5}]; lappend v [expr {400 * tanh(($k * 0.5 - 2.0) * 30 / 400.0)}] }
    set l [fit::limiter $i $v]
    list [near [dict get $l i0] 2.0 0.01] [near [dict get $l slope] 30 0.5] [near [dict get $l vlim] 400 1]
} -result {1 1 1}
test limiter-2 {a sweep short of the limits, or falling, fails} -body {
    set i {}; set v {}; set vf {}
    for {set k -10} {$k <= 10} {incr k} { lappend i $k; lappend v [expr {30.0 * $k}]; lappend vf [expr {-30.0 * $k + 1}] }
    list [catch {fit::limiter $i $v}] [catch {fit::limiter $i $vf}]
} -result {1 1}

# ---- the tester ----------------------------------------------------------------------------------
# L9 (ff_hot, Iu 1.016 uA): error-free thresholds 2.2 to 14.06 uA; codes at 2.30 + 2.032 j uA; the
# six at 2.30 ... 12.46 are error-free, their midpoint 7.38 lies between 6.364 and 8.396; the one
# with the higher threshold (8.396) is kept, so that the threshold lies at most Iu below the true
# centre 8.13 (the zeros' side, which sets the error ratio's floor) and at most 2 Iu above it.
proc l9_rows {first_code dir offset} {
    set rows {}
    for {set j -3} {$j <= 8} {incr j} {
        set t [expr {$offset + 2.30 + 2.032 * $j}]
        set e [expr {($t >= 2.2 && $t <= 14.06) ? 0 : 3}]
        lappend rows [list [expr {$first_code + $dir * $j}] $t $e]
    }
    return $rows
}
test tester-1 {L9's six-code case: midpoint 7.38, the higher code at 8.396 kept (centre 8.13: +0.27 Iu)} -body {
    set c [tester::centre [l9_rows 10 1 0.0]]
    list [dict get $c lo] [dict get $c hi] [near [dict get $c mid_ua] 7.38 1e-9] [dict get $c code] \
        [near [dict get $c code_ua] 8.396 1e-9] [dict get $c between]
} -result {10 15 1 13 1 1}
test tester-2 {its mirror image (thresholds 16.26 - t): midpoint 8.88, code at 9.896 kept (centre 8.13: +1.74 Iu)} -body {
    set rows {}
    foreach r [l9_rows 10 1 0.0] { lassign $r c t e; lappend rows [list [expr {31 - $c}] [expr {16.26 - $t}] $e] }
    set rows [lsort -integer -index 0 $rows]
    set c [tester::centre $rows]
    list [dict get $c lo] [dict get $c hi] [near [dict get $c mid_ua] 8.88 1e-9] [dict get $c code] \
        [near [dict get $c code_ua] 9.896 1e-9]
} -result {16 21 1 19 1}
test tester-3 {rows in any order give the same centre} -body {
    set a [tester::centre [l9_rows 10 1 0.0]]
    set b [tester::centre [lreverse [l9_rows 10 1 0.0]]]
    expr {$a eq $b}
} -result 1
test tester-4 {an odd window keeps its middle code} -body {
    set rows {{5 1.0 2} {6 3.0 0} {7 5.0 0} {8 7.0 0} {9 9.0 0} {10 11.0 0} {11 13.0 1}}
    set c [tester::centre $rows]
    list [dict get $c code] [dict get $c between] [near [dict get $c mid_ua] 7.0 1e-9]
} -result {8 0 1}
test tester-5 {two windows, no window, a code twice or a garbled row fail} -body {
    list [catch {tester::centre {{1 1 0} {2 3 5} {3 5 0}}}] [catch {tester::centre {{1 1 4} {2 3 5}}}] \
        [catch {tester::centre {{1 1 0} {1 3 0}}}] [catch {tester::centre {{1 x 0}}}] \
        [catch {tester::centre {{1 1 -1}}}] [catch {tester::centre {{32 1 0}}}] [catch {tester::centre {}}]
} -result {1 1 1 1 1 1 1}
test tester-8 {LOCK low: an end code with no error but LOCK low leaves the window, one inside splits it} -body {
    set rows {{5 1.0 0 0} {6 3.0 0 1} {7 5.0 0 1} {8 7.0 0 1} {9 9.0 0 1} {10 11.0 0 1} {11 13.0 1 1}}
    set a [tester::centre $rows]
    set rows2 {{5 1.0 2 1} {6 3.0 0 1} {7 5.0 0 1} {8 7.0 0 0} {9 9.0 0 1} {10 11.0 0 1} {11 13.0 1 1}}
    list [dict get $a lo] [dict get $a hi] [dict get $a code] [catch {tester::centre $rows2}] \
        [catch {tester::centre {{5 1.0 0 2}}}] [catch {tester::centre {{5 1.0 0 1 1}}}]
} -result {6 10 8 1 1 1}
test tester-6 {k nearest half the target: L9's Iu, leg 16 Iu; tt's figures} -body {
    list [tester::choose_k 1.016 16.256 8] [tester::choose_k 1.016 16.256 12] \
        [tester::choose_k 0.853 13.21 8] [tester::choose_k 0.732 11.49 12]
} -result {2 1 2 0}
test tester-9 {k with the zeros' floor: ff_hot's figures (Iu 1.047, leg 16.054, X/2 0.157, sigma 0.2146)} -body {
    # k = 2: threshold 3.839 uA; placement's zeros' side Iu + DNL = 1.172 gives Q0 (3.839 - 1.172
    # - 0.157) / 0.2146 = 11.70, kept; with 2 Iu + DNL = 2.219, Q0 = 6.82 < 7.035 and k = 1 is chosen.
    set fl [dict create prlo 1.172 xh 0.157 sigma 0.2146 q 7.035]
    set fl2 [dict replace $fl prlo 2.219]
    list [tester::choose_k 1.047 16.054 8 3 $fl] [tester::choose_k 1.047 16.054 8 3 $fl2] \
        [tester::choose_k 1.047 16.054 8] [catch {tester::choose_k 1.047 16.054 8 3 [dict remove $fl sigma]}] \
        [catch {tester::choose_k 1.047 16.054 8 3 [dict replace $fl q 99]}]
} -result {2 1 2 1 1}
test tester-10 {placement: ones' side 2 Iu + DNL, zeros' side Iu + DNL; not swapped; bad input fails} -body {
    set p [tester::placement 1.016 0.125]
    list [near [dict get $p hi] 2.157 1e-9] [near [dict get $p lo] 1.141 1e-9] \
        [catch {tester::placement 0 0.1}] [catch {tester::placement 1.0 -0.1}] [catch {tester::placement x 0.1}]
} -result {1 1 1 1 1}
# The offset cancelled by the centring: codes at (2 c - 31) Iu, each read through an offset vos
# (uA at IN, unknown to the tester), error-free where the true threshold (2 c - 31) Iu + vos lies
# in [m, Ileg - m]. The held centre's true threshold lies within -Iu .. +2 Iu of Ileg/2 (one
# step), whatever vos: unequal offsets in both signs, and a sweep over two steps.
proc vos_rows {iu ileg m vos} {
    set rows {}
    for {set c 0} {$c < 32} {incr c} {
        set t [expr {(2 * $c - 31) * $iu}]
        set tt [expr {$t + $vos}]
        lappend rows [list $c $t [expr {($tt >= $m && $tt <= $ileg - $m) ? 0 : 5}]]
    }
    return $rows
}
proc vos_err {iu ileg m vos} {
    set c [tester::centre [vos_rows $iu $ileg $m $vos]]
    expr {(2 * [dict get $c code] - 31) * $iu + $vos - $ileg / 2.0}
}
test tester-11 {the centring cancels an offset of +0.93 or -1.37 uA (Iu 0.853, leg 16 Iu) within one step} -body {
    set a [vos_err 0.853 13.648 0.9 0.93]
    set b [vos_err 0.853 13.648 0.9 -1.37]
    set a0 [vos_err 0.853 13.648 0.9 0.0]
    # known answers: vos 0, window 17..22 (six codes), midpoint 6.824 between codes 19 and 20,
    # the higher (20, 9 Iu = 7.677) kept: +Iu; vos +0.93, window 16..22, code 19 (7 Iu + 0.93):
    # +0.077; vos -1.37, window 17..23, code 20 (9 Iu - 1.37): -0.517
    list [near $a0 0.853 1e-9] [near $a [expr {7 * 0.853 + 0.93 - 6.824}] 1e-9] \
        [near $b [expr {9 * 0.853 - 1.37 - 6.824}] 1e-9] \
        [expr {$a > -0.853 && $a <= 2 * 0.853}] [expr {$b > -0.853 && $b <= 2 * 0.853}]
} -result {1 1 1 1 1}
test tester-12 {a sweep of the offset over two steps: the held threshold stays within -Iu .. +2 Iu} -body {
    set bad {}
    for {set j -40} {$j <= 40} {incr j} {
        set vos [expr {$j * 0.0437}]
        set e [vos_err 1.016 16.256 1.1 $vos]
        if {$e <= -1.016 - 1e-9 || $e > 2 * 1.016 + 1e-9} { lappend bad $vos }
    }
    set bad
} -result {}
test tester-7 {k: a garbled or zero Iu fails; hold below code 0 fails} -body {
    list [catch {tester::choose_k x 16 8}] [catch {tester::choose_k 0 16 8}] \
        [catch {tester::hold [dict create code 1] 2}] [tester::hold [dict create code 19] 2]
} -result {1 1 1 17}

# ---- the model itself (Icarus) ------------------------------------------------------------------
# The channel's defaults, read from its source.
set f [open [file join $root model channel.sv] r]; set src [read $f]; close $f
set idac_names {}
for {set c 0} {$c < 32} {incr c} { lappend idac_names [format IDAC_%02d $c] }
foreach p [concat {ZT_KOHM APA F1_GHZ Q1 IOFF_UA X_MV VLIM_MV ILEG_UA VOS_MV} $idac_names] {
    if {![regexp "parameter real $p\\s*=\\s*(\[-0-9.eE+\]+)" $src -> def($p)]} { error "no default of $p in channel.sv" }
}
set zdc [expr {$def(ZT_KOHM) * $def(APA)}]
set mdir [file join $root build test_model]
file mkdir $mdir
proc run_model {args} {
    global mdir
    set here [pwd]; cd $mdir
    set failed [catch {exec vvp -n model_tb.vvp {*}$args 2>@1} out]
    cd $here
    if {$failed} { error "vvp: $out" }
    return $out
}
proc model_eye {ipp trim} {
    global zdc
    set s {}; set v {}
    foreach line [split [run_model +mode=light +trim=$trim +ipp_ua=$ipp +nbits=127] \n] {
        if {[regexp {^bit \d+ \d+ ([01]) [01] (\S+)$} $line -> b x]} { lappend s $b; lappend v [expr {$x / $zdc}] }
    }
    if {[llength $s] != 127} { error "model record at $ipp uA: [llength $s] bits" }
    fit::eye $s $v
}
set rtl {}
foreach f {prbs7_gen prbs7_check err_count tmode} { lappend rtl [file join $root rtl $f.sv] }
set compiled [expr {![catch {exec iverilog -g2012 -o [file join $mdir model_tb.vvp] \
    [file join $root model channel.sv] {*}$rtl [file join $root benches model_tb.sv] 2>@1}]}]
test model-1 {the defaults: a PRBS7 on td at trim 19 decides with no error, the checker locked with none} -body {
    if {!$compiled} { error "iverilog failed" }
    set n 0; set e 0; set chk {}
    foreach line [split [run_model +mode=codes +code_lo=19 +code_hi=19 +nbits=127] \n] {
        if {[regexp {^bit 19 \d+ ([01]) ([01]) } $line -> s o]} { incr n; if {$s != $o} { incr e } }
        if {[regexp {^chk 19 ([01]) (\d+)} $line -> l c]} { set chk [list $l $c] }
    }
    list $n $e $chk
} -result {127 0 {1 0}}
test model-2 {doubling sigma moves sens_uapp by about 6 sigma (L8)} -body {
    # trim 18 held, placement +-1.7 uA, sigma 0.17 then 0.34 uA: the ones bind, so the figure
    # moves by 6 x 0.17 uA over the lowest 1's slope (about 1)
    set a [model_eye 4 18]; set b [model_eye 12 18]
    set xh [expr {$def(X_MV) / 2 / $zdc}]
    set s1 [fit::sens 4 $a 12 $b 0.17 $xh 1.7]
    set s2 [fit::sens 4 $a 12 $b 0.34 $xh 1.7]
    set d [expr {[dict get $s2 ipp] - [dict get $s1 ipp]}]
    # and the figure itself: threshold + placement + 6 sigma + X/2 with no ISI to speak of
    set want [expr {$def(IDAC_18) - $def(IOFF_UA) + 1.7 + 6 * 0.17 + $xh}]
    list [near $d 1.02 0.03] [near [dict get $s1 ipp] $want 0.1]
} -result {1 1}
test model-3 {the model's TIA bandwidth from a sine sweep against w0^2/(s^2 + s w0/Q + w0^2)} -body {
    set f {}; set m {}
    foreach line [split [run_model +mode=ac +nf=30 +f_lo_mhz=30 +f_hi_mhz=2000] \n] {
        if {[regexp {^ac (\S+) (\S+)$} $line -> a b]} { lappend f $a; lappend m [expr {20 * log10($b)}] }
    }
    # |H|^2 = 1/2 where x^2 = c + sqrt(c^2 + 1), c = 1 - 1/(2 Q^2), x = f/f0
    set c [expr {1 - 1 / (2 * $def(Q1) ** 2)}]
    set want [expr {1e9 * $def(F1_GHZ) * sqrt($c + sqrt($c * $c + 1))}]
    set bw [meas::bandwidth $f $m]
    list [near [expr {$bw / $want}] 1.0 0.01] [near [lindex $m 0] [expr {20 * log10($def(ZT_KOHM))}] 0.02]
} -result {1 1}
test model-4 {a record with no mode does not run to its end (the bench needs "done")} -body {
    regexp -line {^done$} [run_model]
} -result 0

# The flip-flop's offset in the model, cancelled by the tester's centring on the checker: the
# defaults with VOS_MV +60 and -45 mV (1.95 and -1.46 uA at IN: unequal, both signs, each more
# than half a step), the leg running PRBS7 over codes 12 to 26, the checker's LOCK and ERRCNT
# read at each record's end as the tester reads them. The true threshold of the kept code, its
# DAC current less the input offset plus the flip-flop's offset referred to IN, lies within
# -Iu .. +2 Iu (one step) of the leg's mean, and the code moves down for +60 mV and up for -45.
proc vos_centre {vos_mv} {
    global root mdir rtl def
    set d [file join $mdir vos_$vos_mv]
    file mkdir $d
    set f [open [file join $d channel_params.svh] w]
    puts $f "`define CHANNEL_PARAMS .VOS_MV($vos_mv)"
    close $f
    exec iverilog -g2012 -DCHANNEL_PARAMS_FILE -I $d -o [file join $d model_tb.vvp] \
        [file join $root model channel.sv] {*}$rtl [file join $root benches model_tb.sv] 2>@1
    set here [pwd]; cd $d
    set failed [catch {exec vvp -n model_tb.vvp +mode=codes +code_lo=12 +code_hi=26 +nbits=127 2>@1} out]
    cd $here
    if {$failed} { error "vvp: $out" }
    set rows {}
    for {set c 12} {$c <= 26} {incr c} {
        if {![regexp -line "^chk $c (\[01\]) (\\d+)\\s*\$" $out -> lock cnt]} { error "code $c: no checker line" }
        lappend rows [list $c [expr {$def([format IDAC_%02d $c]) - $def(IOFF_UA)}] $cnt $lock]
    }
    set cen [tester::centre $rows]
    set code [dict get $cen code]
    set vos_ua [fit::refer_vos $vos_mv $def(VLIM_MV) [expr {$def(ZT_KOHM) * $def(APA)}]]
    set err [expr {$def([format IDAC_%02d $code]) - $def(IOFF_UA) + $vos_ua - $def(ILEG_UA) / 2.0}]
    list $code $err $vos_ua
}
test model-5 {the model's default offset at the decision is 0} -body { set def(VOS_MV) } -result 0.0
test model-6 {the tester's centring on the checker cancels the flip-flop's offset within one step, +60 and -45 mV} -body {
    if {!$compiled} { error "iverilog failed" }
    set iu [expr {($def(IDAC_31) - $def(IDAC_00)) / 62.0}]
    lassign [vos_centre 60] c1 e1 u1
    lassign [vos_centre -45] c2 e2 u2
    lassign [vos_centre 0] c0 e0 u0
    list [near $u1 1.953 0.01] [near $u2 -1.464 0.01] [expr {$c1 < $c0}] [expr {$c2 > $c0}] \
        [expr {$e1 > -$iu - 0.05 && $e1 < 2 * $iu + 0.05}] [expr {$e2 > -$iu - 0.05 && $e2 < 2 * $iu + 0.05}] \
        [expr {$e0 > -$iu - 0.05 && $e0 < 2 * $iu + 0.05}] $c0 $c1 $c2
} -result {1 1 1 1 1 1 1 19 18 20}

cleanupTests
