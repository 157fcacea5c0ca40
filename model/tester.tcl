#----------------------------------------------------------------------------------------------
# tester.tcl: the trim tester, centre of the error-free codes less k steps
#----------------------------------------------------------------------------------------------
# Product code with its tests (tests/test_model.tcl). The procedure, as a tester runs it on the
# part (here on the channel model, benches/model.tcl):
#   1. with the test leg running PRBS7 (TEN = 1), step the trim pins over the codes and keep the
#      codes whose record has no error with the checker locked (tester::window; R3);
#   2. keep the centre of that window (tester::centre): where the window holds an even count of
#      codes, its midpoint lies between two codes, and the one with the higher threshold is kept;
#   3. lower the code by k steps of 2 Iu (S1), k chosen from the measured Iu and leg current so
#      that the threshold lands nearest half the target photocurrent (tester::choose_k, L10),
#      among the k that keep the zeros' Q at least 7.035 (error ratio 1e-12) at any light level;
#   4. hold that code (tester::hold).
# Thresholds are photocurrents into IN, in uA; a code's threshold rises with the code.
#
# Where the kept code lies (tester::placement). The error-free thresholds run from m to
# Ileg - m (the zeros' and the ones' margins are alike), centred on Ileg/2 whatever the offset,
# which shifts the codes' thresholds and not the window. The window's end codes lie within one
# step (2 Iu) inside its ends, so the midpoint of their thresholds lies within Iu of Ileg/2. An
# odd count keeps the code at that midpoint: -Iu .. +Iu. An even count puts the midpoint half a
# step from each middle code: keeping the higher gives 0 .. +2 Iu, the lower -2 Iu .. 0. The
# higher is kept, so the held threshold lies within -(Iu + DNL) .. +(2 Iu + DNL) of its ideal
# place. The zeros' level does not rise with the light, so their side sets the error ratio's
# floor; the ones' side, 2 Iu as before, sets the sensitivity.
package require Tcl 8.6
namespace eval tester {}

proc tester::num {w what} {
    if {![string is double -strict $w]} { error "$what: '$w' is not a number" }
    expr {double($w)}
}

# rows: {code threshold_ua errors ?lock?} for the codes stepped (lock, the checker's LOCK pin at
# the record's end, 1 where not given). Returns the error-free codes, those with no error and
# LOCK high, which must be one unbroken run of codes: {code ...} in code order. No error-free
# code, a code twice, a hole in the run or a garbled row is an error.
proc tester::window {rows} {
    if {![llength $rows]} { error "window: no code was stepped" }
    set seen [dict create]
    foreach r $rows {
        if {[llength $r] != 3 && [llength $r] != 4} { error "window: row '$r' is not {code threshold errors ?lock?}" }
        lassign $r c t e l
        if {[llength $r] == 3} { set l 1 }
        if {![string is integer -strict $c] || $c < 0 || $c > 31} { error "window: '$c' is not a 5-bit code" }
        num $t window
        if {![string is integer -strict $e] || $e < 0} { error "window: '$e' is not an error count" }
        if {$l ne "0" && $l ne "1"} { error "window: '$l' is not a LOCK level" }
        if {[dict exists $seen $c]} { error "window: code $c stepped twice" }
        dict set seen $c [list $t $e $l]
    }
    set ok {}
    foreach c [lsort -integer [dict keys $seen]] {
        lassign [dict get $seen $c] t e l
        if {$e == 0 && $l == 1} { lappend ok $c }
    }
    if {![llength $ok]} { error "window: no code is free of errors" }
    for {set j 1} {$j < [llength $ok]} {incr j} {
        if {[lindex $ok $j] != [lindex $ok [expr {$j - 1}]] + 1} {
            error "window: the error-free codes are not one run ([join $ok { }])"
        }
    }
    return $ok
}

# The window's centre. Returns dict: lo, hi (the window's codes), mid_ua (midpoint of the
# thresholds of its end codes), code (the kept code), code_ua (its threshold), between (1 where
# the midpoint lies between two codes).
proc tester::centre {rows} {
    set ok [window $rows]
    foreach r $rows { dict set thr [lindex $r 0] [num [lindex $r 1] centre] }
    set lo [lindex $ok 0]; set hi [lindex $ok end]
    set mid [expr {([dict get $thr $lo] + [dict get $thr $hi]) / 2.0}]
    if {[llength $ok] % 2} {
        set c [lindex $ok [expr {[llength $ok] / 2}]]
        set between 0
    } else {
        set a [lindex $ok [expr {[llength $ok] / 2 - 1}]]
        set b [lindex $ok [expr {[llength $ok] / 2}]]
        set c [expr {[dict get $thr $a] >= [dict get $thr $b] ? $a : $b}]
        set between 1
    }
    dict create lo $lo hi $hi mid_ua $mid code $c code_ua [dict get $thr $c] between $between
}

# The placement of the held threshold about its ideal place (see above): dict hi 2 Iu + DNL
# (the threshold at most this much high: the ones' side) and lo Iu + DNL (at most this much low:
# the zeros' side).
proc tester::placement {iu_ua dnl_ua} {
    if {[num $iu_ua placement] <= 0} { error "placement: Iu '$iu_ua' must be positive" }
    if {[num $dnl_ua placement] < 0} { error "placement: DNL '$dnl_ua' must not be negative" }
    dict create hi [expr {2 * $iu_ua + $dnl_ua}] lo [expr {$iu_ua + $dnl_ua}]
}

# k: of k = 0 .. kmax, the one whose threshold after centring, Ileg/2 - 2 k Iu (the centre sits
# at the leg's mean), lies nearest target/2; the smaller k of two equally near. With floor, a
# dict of prlo (the placement's zeros' side, uA), xh (X/2 at IN, uA), sigma (uA) and q, only the
# k whose zeros keep Q >= q at the lowest placement, (threshold - prlo - xh) / sigma, are chosen
# from: the zeros' level does not rise with the light, so that Q is the error ratio's floor.
proc tester::choose_k {iu_ua ileg_ua target_ua {kmax 3} {floor {}}} {
    foreach {w n} [list $iu_ua Iu $ileg_ua "leg current" $target_ua target] {
        if {[num $w choose_k] <= 0} { error "choose_k: $n '$w' must be positive" }
    }
    if {[llength $floor]} {
        foreach key {prlo xh sigma q} {
            if {![dict exists $floor $key]} { error "choose_k: the floor has no $key" }
            set fl($key) [num [dict get $floor $key] choose_k]
        }
        if {$fl(sigma) <= 0} { error "choose_k: sigma must be positive" }
    }
    set best {}
    for {set k 0} {$k <= $kmax} {incr k} {
        set t [expr {$ileg_ua / 2.0 - 2 * $k * $iu_ua}]
        if {$t <= 0} break
        if {[llength $floor] && ($t - $fl(prlo) - $fl(xh)) / $fl(sigma) < $fl(q)} continue
        set d [expr {abs($t - $target_ua / 2.0)}]
        if {$best eq "" || $d < [lindex $best 1] - 1e-12} { set best [list $k $d] }
    }
    if {$best eq ""} { error "choose_k: no k leaves a positive threshold with the zeros' floor kept" }
    lindex $best 0
}

# The held code: the centre lowered by k codes (each code moves the threshold by 2 Iu).
proc tester::hold {centre k} {
    set c [expr {[dict get $centre code] - $k}]
    if {$c < 0} { error "hold: the centre [dict get $centre code] less $k steps is below code 0" }
    return $c
}
