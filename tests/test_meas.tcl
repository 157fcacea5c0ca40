#----------------------------------------------------------------------------------------------
# test_meas.tcl: tests of the bench measurements in meas.tcl
#----------------------------------------------------------------------------------------------
# Known answers tight enough to catch a factor of 2 or a swapped edge or
# sign, unequal values in both orders wherever a worst or best is picked, and missing or garbled
# input, which must fail.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
set cases [file join $root tests cases]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc logspace {f0 f1 per_dec} {
    set out {}
    set n [expr {int(round(log10($f1 / $f0) * $per_dec))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$f0 * pow(10, double($i) / $per_dec)}] }
    return $out
}

# ---- bandwidth ---------------------------------------------------------------------------
proc one_pole {fs fp gain_db} {
    set m {}
    foreach f $fs { lappend m [expr {$gain_db - 10 * log10(1 + pow($f / $fp, 2))}] }
    return $m
}
test bw-1 {one pole at 170 MHz, 20 points a decade} -body {
    set f [logspace 1e3 1e10 20]
    near [meas::bandwidth $f [one_pole $f 170e6 70]] 170e6 2e6
} -result 1
test bw-2 {a pole at 340 MHz reads twice the one at 170 MHz} -body {
    set f [logspace 1e3 1e10 20]
    set r [expr {[meas::bandwidth $f [one_pole $f 340e6 70]] / [meas::bandwidth $f [one_pole $f 170e6 70]]}]
    near $r 2.0 0.02
} -result 1
test bw-3 {peaking of 2 dB before the roll-off: the -3 dB point is on the way down} -body {
    # Two-pole with Q = 1.2: |H| = 1 / sqrt((1 - x^2)^2 + (x/Q)^2), x = f/f0; |H|^2 = 1/2 where
    # u = x^2 solves u^2 - (2 - 1/Q^2) u - 1 = 0
    set f [logspace 1e3 1e10 50]
    set m {}
    foreach fi $f {
        set x [expr {$fi / 100e6}]
        lappend m [expr {-10 * log10(pow(1 - $x * $x, 2) + pow($x / 1.2, 2))}]
    }
    set b [expr {2 - 1 / 1.44}]
    set x3 [expr {sqrt(($b + sqrt($b * $b + 4)) / 2)}]
    list [expr {[lindex $m 0] < 0.01 && [tcl::mathfunc::max {*}$m] > 2}] [near [meas::bandwidth $f $m] [expr {$x3 * 100e6}] 1e6]
} -result {1 1}
test bw-4 {never 3 dB down fails} -body {
    set f [logspace 1e3 1e6 10]
    meas::bandwidth $f [one_pole $f 1e9 0]
} -returnCodes error -match glob -result {*never falls*}
test bw-5 {garbled and short input fail} -body {
    list [catch {meas::bandwidth {1 2 3} {0 x -5}}] [catch {meas::bandwidth {1 2} {0 -5 -6}}] [catch {meas::bandwidth {1} {0}}]
} -result {1 1 1}

# ---- phase margin ------------------------------------------------------------------------
# T = A / ((1 + jf/p1)(1 + jf/p2)): the analytic margin is 180 - atan(fc/p1) - atan(fc/p2).
proc two_pole_loop {fs a p1 p2} {
    set m {}; set p {}
    foreach f $fs {
        lappend m [expr {20 * log10($a) - 10 * log10(1 + pow($f / $p1, 2)) - 10 * log10(1 + pow($f / $p2, 2))}]
        lappend p [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
    }
    list $m $p
}
proc analytic_pm {a p1 p2} {
    set lo 1.0; set hi 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        set g [expr {$a / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        if {$g > 1} { set lo $f } else { set hi $f }
    }
    expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}
}
test pm-1 {two poles, 52 degrees or so: within 0.5 degree} -body {
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 1.3e8] m p
    near [meas::phase_margin $f $m $p] [analytic_pm 100 1e6 1.3e8] 0.5
} -result 1
test pm-2 {a lower second pole gives a lower margin (order of the poles swapped)} -body {
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 3e7] m p
    lassign [two_pole_loop $f 100 3e7 1e6] m2 p2
    list [near [meas::phase_margin $f $m $p] [analytic_pm 100 1e6 3e7] 0.5] [near [meas::phase_margin $f $m2 $p2] [analytic_pm 100 1e6 3e7] 0.5]
} -result {1 1}
test pm-3 {phase given as a wrapped angle is unwrapped} -body {
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 1.3e8] m p
    set w {}
    foreach x $p { lappend w [expr {$x < -90 ? $x + 360 : $x}] }
    near [meas::phase_margin $f $m $w] [analytic_pm 100 1e6 1.3e8] 0.5
} -result 1
test pm-4 {no unity crossing fails; gain below unity from the start fails} -body {
    set f [logspace 1e3 1e5 10]
    lassign [two_pole_loop $f 100 1e9 1e10] m p
    lassign [two_pole_loop $f 0.5 1e9 1e10] m2 p2
    list [catch {meas::phase_margin $f $m $p}] [catch {meas::phase_margin $f $m2 $p2}]
} -result {1 1}
test pm-5 {the same loop with its phase printed 360 degrees higher (or lower) reads the same margin} -body {
    # two poles, 1 MHz and 100 MHz, DC gain 100: 52.558 degrees (|T| = 1 at 78.61 MHz)
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 1e8] m p
    set up {}; set dn {}
    foreach x $p { lappend up [expr {$x + 360}]; lappend dn [expr {$x - 720}] }
    set pm [meas::phase_margin $f $m $p]
    list [near $pm [analytic_pm 100 1e6 1e8] 0.05] [expr {abs([meas::phase_margin $f $m $up] - $pm) < 1e-9}] \
        [expr {abs([meas::phase_margin $f $m $dn] - $pm) < 1e-9}] [format %.2f $pm]
} -result {1 1 1 52.56}
test pm-6 {positive feedback at DC (phase from 180 or -180 degrees) fails, not a margin near 230} -body {
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 1.3e8] m p
    set pos {}; set neg {}
    foreach x $p { lappend pos [expr {$x + 180}]; lappend neg [expr {$x - 180}] }
    list [catch {meas::phase_margin $f $m $pos} msg] [string match "*not near 0*" $msg] [catch {meas::phase_margin $f $m $neg}]
} -result {1 1 1}
test pm-7 {a phase that leads to the crossing (margin above 180) fails} -body {
    set f [logspace 1e3 1e11 50]
    lassign [two_pole_loop $f 100 1e6 1.3e8] m p
    set lead {}
    foreach x $p { lappend lead [expr {-$x / 4}] }
    list [catch {meas::phase_margin $f $m $lead} msg] [string match "*above 180*" $msg]
} -result {1 1}
test pm-8 {an unstable three-pole loop reads a negative margin, not a wrapped positive one} -body {
    set f [logspace 1e3 1e11 50]
    set m {}; set p {}
    foreach x $f {
        lappend m [expr {20 * log10(100) - 30 * log10(1 + pow($x / 1e6, 2))}]
        lappend p [expr {-3 * atan($x / 1e6) * 180 / acos(-1)}]
    }
    # |T| = 1 where 1 + (f/p)^2 = 100^(2/3): f = 4.5326 MHz, phase -3 atan(4.5326) = -232.68
    set pm [meas::phase_margin $f $m $p]
    expr {abs($pm - (-52.68)) < 0.5}
} -result 1

# ---- crossings, sampling, integration ----------------------------------------------------
test cross-1 {a sine of 1 ns period crosses zero at known times, edges in the right direction} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 400} {incr i} { lappend t [expr {$i * 1e-11}]; lappend v [expr {sin(2 * acos(-1) * $i * 1e-11 / 1e-9 + 0.3)}] }
    set c [meas::crossings $t $v 0]
    # zeros of sin(2 pi t/T + 0.3): t = (k pi - 0.3) T / (2 pi); first falling at k = 1, first rising at k = 2
    set t1 [expr {(acos(-1) - 0.3) * 1e-9 / (2 * acos(-1))}]
    set t2 [expr {(2 * acos(-1) - 0.3) * 1e-9 / (2 * acos(-1))}]
    list [llength $c] [lindex $c 0 1] [near [lindex $c 0 0] $t1 1e-13] [lindex $c 1 1] [near [lindex $c 1 0] $t2 1e-13]
} -result {8 -1 1 1 1}
test cross-2 {edges keeps one direction} -body {
    meas::edges {0 1 2 3 4} {0 2 0 2 0} 1 1
} -result {0.5 2.5}
test cross-3 {a level above the record gives no crossing; garbled input fails} -body {
    list [meas::crossings {0 1 2} {0 1 0} 5] [catch {meas::crossings {0 1 2} {0 a 0} 0.5}]
} -result {{} 1}
test sample-1 {linear interpolation, times in any order} -body {
    meas::sample {0 1 2} {0 10 30} {1.5 0.25}
} -result {20.0 2.5}
test sample-2 {a time outside the record fails} -body {
    meas::sample {0 1 2} {0 10 30} {2.5}
} -returnCodes error -match glob -result {*outside*}
test int-1 {integral of a ramp over part of the record} -body {
    # y = 2t over [0.5, 1.5]: t^2 from 0.25 to 2.25 = 2
    near [meas::integrate {0 1 2} {0 2 4} 0.5 1.5] 2.0 1e-12
} -result 1
test int-2 {window outside the record or empty fails} -body {
    list [catch {meas::integrate {0 1 2} {0 2 4} 1.5 2.5}] [catch {meas::integrate {0 1 2} {0 2 4} 1 1}]
} -result {1 1}

# ---- eye crossings of a first-order channel (the jitter-generator recursion) -------------
# "A Study of a Digitally Controlled Jitter Generation Circuit for Testing High-Speed I/O
# Interface Circuits" (conference slides, in Japanese): an RC low-pass driven by a bit pattern
# has v(t_n) = VDD + (v(t_n-1) - VDD) exp(-T/RC) after a one and v(t_n-1) exp(-T/RC) after a
# zero, so each crossing of VDD/2 lies at a time that the preceding run length fixes exactly.
# Their example: R = 7 kOhm, C = 0.13 pF, 0.5 GHz clock (T = 2 ns), VDD = 3.0 V.
test eye-1 {crossing times of an RC channel over PRBS7 match the recursion within 1 ps} -body {
    set vdd 3.0; set tau [expr {7e3 * 0.13e-12}]; set T 2e-9; set dt 2e-12
    set bits [meas::prbs7 40]
    set t {}; set v {}; set v0 0.0; set expect {}
    for {set n 0} {$n < 40} {incr n} {
        set target [expr {[lindex $bits $n] ? $vdd : 0.0}]
        # analytic crossing of vdd/2 within this bit, if the level passes through it
        set ratio [expr {($vdd / 2 - $target) / ($v0 - $target)}]
        if {$ratio > 0 && $ratio < 1} { lappend expect [expr {$n * $T - $tau * log($ratio)}] }
        for {set k 0} {$k < int($T / $dt)} {incr k} {
            lappend t [expr {$n * $T + $k * $dt}]
            lappend v [expr {$target + ($v0 - $target) * exp(-$k * $dt / $tau)}]
        }
        set v0 [expr {$target + ($v0 - $target) * exp(-$T / $tau)}]
    }
    set got {}
    foreach c [meas::crossings $t $v [expr {$vdd / 2}]] { lappend got [lindex $c 0] }
    set worst 0
    foreach a $got b $expect { set worst [expr {max($worst, abs($a - $b))}] }
    list [expr {[llength $got] == [llength $expect]}] [expr {$worst < 1e-12}]
} -result {1 1}

# ---- PRBS7 -------------------------------------------------------------------------------
test prbs-1 {period 127, 64 ones, recurrence b(n) = b(n-6) xor b(n-7)} -body {
    set b [meas::prbs7 254]
    set ones 0; foreach x [lrange $b 0 126] { incr ones $x }
    set ok 1
    for {set n 7} {$n < 254} {incr n} {
        if {[lindex $b $n] != ([lindex $b [expr {$n - 6}]] ^ [lindex $b [expr {$n - 7}]])} { set ok 0 }
    }
    list [expr {[lrange $b 0 126] eq [lrange $b 127 253]}] $ones $ok [lrange $b 0 8]
} -result {1 64 1 {1 1 1 1 1 1 1 0 0}}
test prbs-2 {longest runs: seven ones, six zeros} -body {
    set s [join [meas::prbs7 254] ""]
    list [string match *1111111* $s] [string match *11111111* $s] [string match *000000* $s] [string match *0000000* $s]
} -result {1 0 1 0}
test prbs-3 {bad arguments fail} -body {
    list [catch {meas::prbs7 -1}] [catch {meas::prbs7 10 0}] [catch {meas::prbs7 x}]
} -result {1 1 1}

# ---- error count -------------------------------------------------------------------------
proc received {lag n {flip {}}} {
    set sent [meas::prbs7 $n]
    set rx [concat [lrepeat $lag 1] [lrange $sent 0 end-$lag]]
    foreach i $flip { lset rx $i [expr {1 - [lindex $rx $i]}] }
    list $rx $sent
}
test err-1 {clean record at lag 3: no error, lag found} -body {
    lassign [received 3 167] rx sent
    set d [meas::count_errors $rx $sent 40 127 6]
    list [dict get $d lag] [dict get $d errors] [dict get $d bits]
} -result {3 0 127}
test err-2 {one flipped bit in the counted part counts once, at lag 0 and at the largest lag} -body {
    lassign [received 0 167 {100}] rx sent
    lassign [received 6 167 {100}] rx2 sent2
    list [dict get [meas::count_errors $rx $sent 40 127 6] errors] [dict get [meas::count_errors $rx2 $sent2 40 127 6] errors]
} -result {1 1}
test err-3 {a flip in the preamble is not counted; three flips later count three} -body {
    lassign [received 2 167 {20 50 60 70}] rx sent
    set d [meas::count_errors $rx $sent 40 127 6]
    list [dict get $d preamble_errors] [dict get $d errors]
} -result {1 3}
test err-4 {an inverted output reads as many errors, not as none} -body {
    lassign [received 2 167] rx sent
    set inv {}; foreach b $rx { lappend inv [expr {1 - $b}] }
    expr {[dict get [meas::count_errors $inv $sent 40 127 6] errors] > 30}
} -result 1
test err-5 {a stuck output reads as many errors (every lag ties: the smallest is taken)} -body {
    lassign [received 2 167] rx sent
    list [expr {[dict get [meas::count_errors [lrepeat 167 0] $sent 40 127 6] errors] > 50}] [expr {[dict get [meas::count_errors [lrepeat 167 1] $sent 40 127 6] errors] > 50}]
} -result {1 1}
test err-6 {short or garbled records fail} -body {
    lassign [received 2 167] rx sent
    set bad $rx; lset bad 50 x
    list [catch {meas::count_errors [lrange $rx 0 100] $sent 40 127 6}] [catch {meas::count_errors $bad $sent 40 127 6}] [catch {meas::count_errors $rx $sent 5 127 6}]
} -result {1 1 1}

# ---- trim code choice (the leg's two levels centred) -------------------------------------
test code-1 {the centring code is chosen wherever it stands in the table} -body {
    set a {{18 -0.30 0.10} {19 -0.22 0.21} {20 -0.12 0.30}}
    set b {{20 -0.12 0.30} {18 -0.30 0.10} {19 -0.22 0.21}}
    list [meas::choose_code $a] [meas::choose_code $b]
} -result {19 19}
test code-2 {the sum, not the difference, decides: a code with the larger swing but centred wins} -body {
    meas::choose_code {{10 0.05 0.06} {11 -0.4 0.41}}
} -result 11
test code-3 {sign matters: off + on, not |off| - |on|} -body {
    meas::choose_code {{5 -0.30 -0.28} {6 -0.31 0.30}}
} -result 6
test code-4 {a tie, a garbled row or a bad code fails} -body {
    list [catch {meas::choose_code {{1 -0.1 0.2} {2 -0.2 0.1}}}] [catch {meas::choose_code {{1 a 0.2} {2 -0.2 0.1}}}] [catch {meas::choose_code {{40 0 0.2} {2 -0.2 0.1}}}] [catch {meas::choose_code {{1 0 0.2}}}]
} -result {1 1 1 1}

# ---- ngspice wrdata files ----------------------------------------------------------------
test wr-1 {a two-vector file reads as x, y1, y2} -body {
    set d [meas::read_wrdata [file join $cases wrdata_two.txt] 2]
    list [llength [dict get $d x]] [lindex [dict get $d x] 1] [dict get $d y1] [dict get $d y2]
} -result {3 1e-9 {1.0 2.0 3.0} {1.8 0.9 0.0}}
test wr-2 {missing file, wrong column count and a garbled number fail} -body {
    list [catch {meas::read_wrdata [file join $cases no_such_file.txt] 1}] [catch {meas::read_wrdata [file join $cases wrdata_two.txt] 1}] [catch {meas::read_wrdata [file join $cases wrdata_garbled.txt] 2}]
} -result {1 1 1}

# ---- trim figures ------------------------------------------------------------------------
# A synthetic receiver: DAC current (into IN, as photocurrent) = (31 - 2 c) * iu with a DNL error
# on code bits, an input offset ioff, TIA transimpedance zt, post-amplifier gain g limiting at
# 0.4 V (tanh), and a post-amplifier offset vos referred to its input.
proc synth {ioff iu {vos 0} {delta 0.5e-6}} {
    set rows {}
    set zt 3000.0
    for {set c 0} {$c < 32} {incr c} {
        foreach k {0 1} {
            set iin [expr {$ioff + (31 - 2 * $c) * $iu + $k * $delta}]
            set vt [expr {$zt * $iin + 0.01}]
            set vp [expr {0.4 * tanh(9 * ($zt * $iin + $vos) / 0.4)}]
            lappend rows [list $c $k $vp $vt]
        }
    }
    return $rows
}
test trim-1 {offset, best code, residual and range of a known receiver} -body {
    set d [meas::trim_figures [synth 5.3e-6 0.93e-6] 0.5e-6]
    # null where (31 - 2c) iu = -5.3 uA: c = 18.35; best code 18, left 18 - 18.35 = -0.35 steps of 2 iu
    list [near [dict get $d offset_ua] 5.3 0.01] [dict get $d code] [near [dict get $d residual_ua] 0.651 0.01] \
        [near [dict get $d range_ua] [expr {31 * 0.93}] 0.01] [near [dict get $d step_ua] 1.86 0.001] \
        [near [expr {[dict get $d off16_ua] - [dict get $d off15_ua]}] -1.86 0.001]
} -result {1 18 1 1 1 1}
test trim-2 {a negative offset, and a post-amplifier offset, read with their signs} -body {
    set a [meas::trim_figures [synth -4.0e-6 0.93e-6] 0.5e-6]
    set b [meas::trim_figures [synth 0 0.93e-6 0.006] 0.5e-6]
    list [near [dict get $a offset_ua] -4.0 0.01] [dict get $a code] [near [dict get $b offset_ua] 2.0 0.01]
} -result {1 13 1}
test trim-3 {a unit twice as large doubles the range and the step} -body {
    set a [meas::trim_figures [synth 1e-6 0.7e-6] 0.5e-6]
    set b [meas::trim_figures [synth 1e-6 1.4e-6] 0.5e-6]
    near [expr {[dict get $b range_ua] / [dict get $a range_ua]}] 2.0 0.001
} -result 1
test trim-4 {an offset beyond the range is extrapolated, not hidden} -body {
    set d [meas::trim_figures [synth 40e-6 0.7e-6] 0.5e-6]
    list [dict get $d code] [expr {[dict get $d residual_ua] > 15}]
} -result {31 1}
test trim-5 {missing codes, a garbled value, a swapped sign of the output fail} -body {
    set rows [synth 1e-6 0.9e-6]
    set bad $rows; lset bad 10 2 nan
    set flipped {}; foreach r $rows { lassign $r c k vp vt; lappend flipped [list $c $k [expr {-$vp}] $vt] }
    list [catch {meas::trim_figures [lrange $rows 0 60] 0.5e-6}] [catch {meas::trim_figures $bad 0.5e-6}] [catch {meas::trim_figures $flipped 0.5e-6}]
} -result {1 1 1}


# ---- eye closure and latency -------------------------------------------------------------
# A first-order channel (time constant tau) fed with PRBS7 steps delayed by D: inside bit k the
# output is L + (v_s - L) exp(-(x - D)/tau) for x >= D, with v_s its value at start + D; the
# recursion gives every sample exactly, so the closures and crossing times are known.
proc rc_record {n T D tau dt} {
    set bits [meas::prbs7 $n]
    set vs {}; set v0 0.0
    foreach b $bits { lappend vs $v0; set v0 [expr {$b + ($v0 - $b) * exp(-$T / $tau)}] }
    set t {}; set v {}
    set np [expr {int(round(($n * $T + $D) / $dt))}]
    for {set i 0} {$i <= $np} {incr i} {
        set x [expr {$i * $dt}]
        set k [expr {int(floor(($x - $D) / $T + 1e-9))}]
        if {$k < 0} { set y 0.0 } else {
            if {$k >= $n} { set k [expr {$n - 1}] }
            set b [lindex $bits $k]
            set y [expr {$b + ([lindex $vs $k] - $b) * exp(-($x - $D - $k * $T) / $tau)}]
        }
        lappend t $x; lappend v $y
    }
    set starts {}
    for {set k 0} {$k < $n} {incr k} { lappend starts [expr {$k * $T}] }
    list $t $v $starts $bits $vs
}
# Exact closures at phase phi (D <= phi < T + D) over bits first .. n-1.
proc rc_closure {bits vs T D tau phi first} {
    set low1 1e9; set high0 -1e9
    for {set k $first} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        set y [expr {$b + ([lindex $vs $k] - $b) * exp(-($phi - $D) / $tau)}]
        if {$b} { set low1 [expr {min($low1, $y)}] } else { set high0 [expr {max($high0, $y)}] }
    }
    list [expr {1 - $low1}] $high0
}
test eye-at-1 {first-order channel: closures of both levels at a known phase} -body {
    lassign [rc_record 140 1.0 0.3 0.25 0.002] t v starts bits vs
    set e [meas::eye_at $t $v [lrange $starts 13 end] [lrange $bits 13 end] 0 1 0.8]
    lassign [rc_closure $bits $vs 1.0 0.3 0.25 0.8 13] c1 c0
    # exp(-0.5/0.25) = 0.135: a factor of 2 in tau or phase moves it far beyond 2e-3
    list [near [dict get $e c1] $c1 2e-3] [near [dict get $e c0] $c0 2e-3] [expr {$c1 > 0.1}] \
        [near [dict get $e eye] [expr {1 - $c1 - $c0}] 4e-3]
} -result {1 1 1 1}
test eye-at-2 {a phase past the period samples the bit through the chain's latency} -body {
    lassign [rc_record 140 1.0 0.9 0.1 0.002] t v starts bits vs
    set e [meas::eye_at $t $v [lrange $starts 13 end-2] [lrange $bits 13 end-2] 0 1 1.6]
    lassign [rc_closure [lrange $bits 0 end-2] [lrange $vs 0 end-2] 1.0 0.9 0.1 1.6 13] c1 c0
    list [near [dict get $e c1] $c1 2e-3] [near [dict get $e c0] $c0 2e-3]
} -result {1 1}
test eye-at-3 {inverted bits read as an eye closed past zero, not as an open one} -body {
    lassign [rc_record 140 1.0 0.3 0.25 0.002] t v starts bits vs
    set inv {}; foreach b $bits { lappend inv [expr {1 - $b}] }
    expr {[dict get [meas::eye_at $t $v [lrange $starts 13 end] [lrange $inv 13 end] 0 1 0.8] eye] < -0.5}
} -result 1
test eye-at-4 {swapped levels, a stream of ones, garbled bits, unequal lists, a phase off the record fail} -body {
    lassign [rc_record 40 1.0 0.3 0.25 0.01] t v starts bits vs
    set bad $bits; lset bad 5 2
    list [catch {meas::eye_at $t $v $starts $bits 1 0 0.8}] \
        [catch {meas::eye_at $t $v $starts [lrepeat 40 1] 0 1 0.8}] \
        [catch {meas::eye_at $t $v $starts $bad 0 1 0.8}] \
        [catch {meas::eye_at $t $v [lrange $starts 1 end] $bits 0 1 0.8}] \
        [catch {meas::eye_at $t $v $starts $bits 0 1 5.0}]
} -result {1 1 1 1 1}
# A record open only in a window of each bit and inverted elsewhere: the best phase lies there,
# wherever the window is (early or late), and the eye there is whole.
proc window_record {bits T w0 w1 dt} {
    set t {}; set v {}
    set n [llength $bits]
    for {set i 0} {$i <= int(round($n * $T / $dt))} {incr i} {
        set x [expr {$i * $dt}]
        set k [expr {min($n - 1, int(floor($x / $T + 1e-9)))}]
        set ph [expr {$x - $k * $T}]
        set b [lindex $bits $k]
        lappend t $x; lappend v [expr {($ph >= $w0 && $ph <= $w1) ? $b : 1 - $b}]
    }
    set starts {}
    for {set k 0} {$k < $n} {incr k} { lappend starts [expr {$k * $T}] }
    list $t $v $starts
}
test eye-best-1 {the widest phase is found whether the open window is early or late in the bit} -body {
    set bits [meas::prbs7 60]
    lassign [window_record $bits 1.0 0.15 0.3 0.005] t v starts
    set a [meas::eye_closure $t $v [lrange $starts 0 end-1] [lrange $bits 0 end-1] 0 1 1.0 40]
    lassign [window_record $bits 1.0 0.65 0.8 0.005] t v starts
    set b [meas::eye_closure $t $v [lrange $starts 0 end-1] [lrange $bits 0 end-1] 0 1 1.0 40]
    list [expr {[dict get $a phase] >= 0.15 && [dict get $a phase] <= 0.3}] [near [dict get $a eye] 1.0 1e-9] \
        [expr {[dict get $b phase] >= 0.65 && [dict get $b phase] <= 0.8}] [near [dict get $b eye] 1.0 1e-9]
} -result {1 1 1 1}
test eye-best-2 {first-order channel: the widest phase is the last one of the grid (0.95 of the bit)} -body {
    # phases below the delay 0.3 still see the bit before, so they read a closed eye
    lassign [rc_record 140 1.0 0.3 0.25 0.002] t v starts bits vs
    set e [meas::eye_closure $t $v [lrange $starts 13 end-1] [lrange $bits 13 end-1] 0 1 1.0 20]
    lassign [rc_closure [lrange $bits 0 end-1] [lrange $vs 0 end-1] 1.0 0.3 0.25 0.95 13] c1 c0
    list [near [dict get $e phase] 0.95 1e-9] [near [dict get $e c1] $c1 2e-3] [expr {[catch {meas::eye_closure $t $v $starts $bits 0 1 1.0 1}]}]
} -result {1 1 1}
test lat-1 {latency of a first-order channel: the mean crossing delay after each edge} -body {
    lassign [rc_record 140 1.0 0.3 0.25 0.001] t v starts bits vs
    set sum 0.0; set n 0
    for {set k 14} {$k < 139} {incr k} {
        set b [lindex $bits $k]
        if {$b == [lindex $bits [expr {$k - 1}]]} continue
        set x [expr {0.3 + 0.25 * log(([lindex $vs $k] - $b) / (0.5 - $b))}]
        set sum [expr {$sum + $x}]; incr n
    }
    set d [meas::latency $t $v [lrange $starts 14 138] [lrange $bits 14 138] 0.5 1.0]
    list [near [dict get $d mean] [expr {$sum / $n}] 2e-3] [expr {[dict get $d min] > 0.3 && [dict get $d max] < 0.3 + 0.25 * log(2) + 2e-3}]
} -result {1 1}
test lat-2 {a level the record never crosses fails} -body {
    lassign [rc_record 40 1.0 0.3 0.25 0.01] t v starts bits vs
    meas::latency $t $v [lrange $starts 1 30] [lrange $bits 1 30] 1.5 1.0
} -returnCodes error -match glob -result {*no crossing*}

# ---- one batch run of ngspice ---------------------------------------------------------------
set ngdir [file join [pwd] build test_meas_ngspice]
file mkdir $ngdir
set divider "* divider: 2 V over 1 k and 3 k
V1 a 0 2
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end"
test ng-1 {a divider run: its stdout, with v(b) = 1.5 V (not 0.5: the resistors' order)} -body {
    set text [meas::ngspice $ngdir div $divider]
    regexp -line {^v\(b\)\s*=\s*(\S+)} $text -> vb
    list [near $vb 1.5 1e-9] [file exists [file join $ngdir div.sp]] [file exists [file join $ngdir div.log]]
} -result {1 1 1}
test ng-2 {stdout to a log of another name} -body {
    meas::ngspice $ngdir div2 $divider run2.log
    file exists [file join $ngdir run2.log]
} -result 1
test ng-3 {a vector that does not exist fails} -body {
    meas::ngspice $ngdir bad [string map {{print v(b)} {print v(nowhere)}} $divider]
} -returnCodes error -match glob -result {ngspice bad*}
test ng-4 {a failed measure fails} -body {
    meas::ngspice $ngdir badmeas [string map {{print v(b)} "tran 1n 10n\nmeas tran x when v(b)=5 rise=1"} $divider]
} -returnCodes error -match glob -result {ngspice badmeas*}
test ng-5 {a deck that does not parse fails} -body {
    meas::ngspice $ngdir garbled "* garbled\nQ1 a b\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice garbled*}

# meas::ripple: peak-to-peak over a window, the ends interpolated.
test ripple-1 {known answers: a window inside the spike reads the interpolated ends, a wider one the whole swing; the mirrored record the same} -body {
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set v {0 0 0 3 0 0 0 -1 0 0 0}
    set r [lreverse $v]
    # [3.5, 6.5]: 1.5 at 3.5, -0.5 at 6.5: 2.0; [2, 8]: 3 - (-1) = 4; mirrored: [3.5, 6.5] holds
    # 1.5 at 6.5 and -0.5 at 3.5 again
    list [meas::ripple $t $v 3.5 6.5] [meas::ripple $t $v 2 8] [meas::ripple $t $r 3.5 6.5] [meas::ripple $t $r 2 8]
} -result {2.0 4.0 2.0 4.0}
test ripple-2 {a window outside the record, an empty window or a garbled value fails} -body {
    set t {0 1 2 3}
    list [catch {meas::ripple $t {0 1 0 1} 0.5 3.5}] [catch {meas::ripple $t {0 1 0 1} 2 2}] \
        [catch {meas::ripple $t {0 1 x 1} 0.5 2.5}] [catch {meas::ripple $t {0 1 0} 0.5 2.5}]
} -result {1 1 1 1}

# meas::node_path on a small two-level netlist as xschem and rx_top write them.
set np_text {* top
.subckt top A B VDD VSS
XA A B MID VDD VSS amp
XB MID OUT VB VDD VSS amp
Xbias VB VDD VSS bias
.ends top
.subckt amp IN OUT GB VDD VSS
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XMT OUT GB N1 VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends amp
.subckt bias VB VDD VSS
XN1 VB VB VSS VSS sky130_fd_pr__nfet_01v8 L={2*0.5} W=2
.ends bias
}
test node-1 {known answers: a gate on a port follows it up to the top's net; an inner net keeps its instance path} -body {
    list [meas::node_path $np_text top {XB XMT} 1] [meas::node_path $np_text top {XA XMT} 1] \
        [meas::node_path $np_text top {XB XM1} 0] [meas::node_path $np_text top {XB XMT} 0] \
        [meas::node_path $np_text top {Xbias} 0] [meas::node_path $np_text TOP {xbias xn1} 1]
} -result {vb mid xb.n1 out vb vb}
test node-2 {a missing instance, cell or pin, or a net that is a port of the top, fails} -body {
    list [catch {meas::node_path $np_text top {XC XMT} 1}] [catch {meas::node_path $np_text other {XB XMT} 1}] \
        [catch {meas::node_path $np_text top {XB XMT} 4}] [catch {meas::node_path $np_text top {XA XM1} 1} msg] \
        [string match "*port of top*" $msg] [catch {meas::node_path $np_text top {XB XM9} 1}]
} -result {1 1 1 1 1 1}

cleanupTests
