#------------------------------------------------------------------------------
# budget.tcl: the receiver's sensitivity budget per corner, from measured terms
#------------------------------------------------------------------------------
#   tclsh tools/budget.tcl -x_mv X CASE ...
# CASE is a corner of signoff/wigdec.toml (tt, ss_cold, ff_hot) or a crossing BASE:RES:TEMP:VDD
# (tools/crossing.tcl). For each case the script runs, on the schematic netlists:
#   dac_dc          Iu (iu_ua), its DNL and the test leg's current into IN (leg_on_ua), nominal;
#   dac_dc, 20 mismatch samples at the case's base corner: the worst DNL;
#   rx_noise        sigma at the decision (sigma_ua) and the DC transimpedance IN -> flip-flop
#                   input (zt_kohm);
#   rx_isi          the closure of the 1 and 0 levels where the flip-flop decides, at a small
#                   PRBS7 photocurrent (isi1_pct, isi0_pct),
# and prints each term and the sum (budget::terms). X, the flip-flop's decision voltage, is not
# measured by these benches: it is given by -x_mv and printed as given.
package require Tcl 8.6
namespace eval budget {}

# Figures of one bench from signoff sim's or tools/crossing.tcl's output: the line
# "BENCH CORNER: name=value, ..." or "BENCH_CROSSING: name=value, ..." -> dict name value.
proc budget::parse_line {text bench} {
    foreach line [split $text \n] {
        if {[regexp "^${bench}( \[a-z_\]+|_\\S+): (.*)\$" $line -> case body] && ![string match "* mismatch" $case]} {
            set out [dict create]
            foreach item [split $body ,] {
                if {![regexp {^\s*([A-Za-z]\w*)=(\S+)\s*$} $item -> k v] || ![string is double -strict $v]} {
                    error "budget: garbled figure '$item' of $bench"
                }
                dict set out $k [expr {double($v)}]
            }
            if {![dict size $out]} { error "budget: $bench printed no figure" }
            return $out
        }
    }
    error "budget: no figures of $bench in its output"
}

# Figures of a mismatch run: "BENCH CORNER mismatch: name=min..max(sigma s), ..." -> dict
# name {min max}.
proc budget::parse_mismatch {text bench} {
    foreach line [split $text \n] {
        if {[regexp "^${bench} \\S+ mismatch: (.*)\$" $line -> body]} {
            set out [dict create]
            foreach item [regexp -all -inline {[A-Za-z]\w*=[^,]+} $body] {
                if {![regexp {^([A-Za-z]\w*)=(\S+?)\.\.(\S+?)\(sigma \S+\)$} $item -> k lo hi]
                    || ![string is double -strict $lo] || ![string is double -strict $hi]} {
                    error "budget: garbled mismatch figure '$item' of $bench"
                }
                dict set out $k [list [expr {double($lo)}] [expr {double($hi)}]]
            }
            if {![dict size $out]} { error "budget: $bench's mismatch run printed no figure" }
            return $out
        }
    }
    error "budget: no mismatch figures of $bench in its output"
}

# The largest magnitude that a {min max} pair reaches.
proc budget::worst {pair} {
    if {[llength $pair] != 2} { error "budget: '$pair' is not {min max}" }
    lassign $pair lo hi
    expr {max(abs($lo), abs($hi))}
}

# The budget from its measured terms, all currents in uA at IN.
#   f: dict with iu_ua, dnl_ua, sigma_ua, zt_kohm, isi1_pct, isi0_pct; x_v: X in volts; k: the
#   tester's code steps down after centring; mean_iu: the test leg's mean, which the centring
#   cancels, in units of Iu (8 for a leg of 16 Iu).
# Ones side: the weakest 1 (Ipp less its ISI closure c1 Ipp) must clear the threshold placed high
# by the whole placement error, by 6 sigma and by X/2 at the flip-flop:
#   Ipp (1 - c1) = threshold + placement + 6 sigma + X/2,  threshold = (mean_iu - 2k) Iu,
#   placement = 2 Iu + DNL,  X/2 = X / (2 Zt);  isi = c1 Ipp (a linear chain's closure scales
#   with the signal), c1 = isi1_pct / 100, no credit taken for a negative closure.
# Zeros side, reported: threshold - placement - 6 sigma - c0 Ipp - X/2, which must not be negative.
proc budget::terms {f x_v {k 1} {mean_iu 8}} {
    foreach name {iu_ua dnl_ua sigma_ua zt_kohm isi1_pct isi0_pct} {
        if {![dict exists $f $name]} { error "budget: no $name" }
        set v [dict get $f $name]
        if {![string is double -strict $v]} { error "budget: $name '$v' is not a number" }
        set $name [expr {double($v)}]
    }
    if {![string is double -strict $x_v] || $x_v < 0} { error "budget: X '$x_v' is not a voltage" }
    if {![string is integer -strict $k] || $k < 0 || $k > 3} { error "budget: k '$k' is not 0 .. 3" }
    if {![string is double -strict $mean_iu] || $mean_iu <= 2 * $k} { error "budget: leg mean '$mean_iu' Iu leaves no threshold at k = $k" }
    if {$iu_ua <= 0} { error "budget: Iu $iu_ua is not positive" }
    if {$zt_kohm <= 0} { error "budget: transimpedance $zt_kohm is not positive" }
    if {$sigma_ua < 0 || $dnl_ua < 0} { error "budget: a negative sigma or DNL" }
    set c1 [expr {max(0.0, $isi1_pct / 100.0)}]
    set c0 [expr {max(0.0, $isi0_pct / 100.0)}]
    if {$c1 >= 1 || $c0 >= 1} { error "budget: the eye is closed (ISI $isi1_pct %, $isi0_pct %)" }
    set threshold [expr {($mean_iu - 2 * $k) * $iu_ua}]
    set placement [expr {2 * $iu_ua + $dnl_ua}]
    set noise [expr {6 * $sigma_ua}]
    set xin [expr {1e3 * $x_v / $zt_kohm}]
    set xhalf [expr {$xin / 2}]
    set ipp [expr {($threshold + $placement + $noise + $xhalf) / (1 - $c1)}]
    set isi [expr {$c1 * $ipp}]
    set zeros [expr {$threshold - $placement - $noise - $c0 * $ipp - $xhalf}]
    dict create iu $iu_ua dnl $dnl_ua threshold $threshold placement $placement sigma $sigma_ua \
        noise $noise isi $isi xin $xin xhalf $xhalf ipp $ipp zeros_margin $zeros k $k
}

# The tester's choice of k (L10): of k = 0 .. 3, the budget with the smallest Ipp whose zeros
# margin is not negative; where no k leaves the zeros a margin, the one with the largest margin.
proc budget::best_k {f x_v {mean_iu 8}} {
    set best {}
    foreach k {0 1 2 3} {
        if {$mean_iu <= 2 * $k} break
        set t [terms $f $x_v $k $mean_iu]
        if {$best eq ""} { set best $t; continue }
        set ok [expr {[dict get $t zeros_margin] >= 0}]
        set bok [expr {[dict get $best zeros_margin] >= 0}]
        if {($ok && !$bok) || ($ok && $bok && [dict get $t ipp] < [dict get $best ipp]) \
                || (!$ok && !$bok && [dict get $t zeros_margin] > [dict get $best zeros_margin])} {
            set best $t
        }
    }
    return $best
}

# X in mV at a corner from make ff_x's record (doc/results/ff_x.txt), lines
# "ff_x CORNER cx=N: x_mv=V, ...": the largest of the corner's lines (with and without the added
# inner-node capacitance), one line per cx value.
proc budget::x_from_record {text corner} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^ff_x $corner cx=(\\S+): (.*)\$" $line -> cx rest]} {
            if {![regexp {(?:^|,\s*)x_mv=([-+0-9.eE]+)(?:,|\s|$)} $rest -> x] || ![string is double -strict $x] || $x <= 0} {
                error "budget: garbled X in '$line'"
            }
            if {[dict exists $found $cx]} { error "budget: two X lines for $corner cx=$cx in the ff_x record" }
            dict set found $cx $x
        }
    }
    if {![dict size $found]} { error "budget: no X line for $corner in the ff_x record" }
    tcl::mathfunc::max {*}[dict values $found]
}

# The case whose Ipp is largest, from a dict case -> terms.
proc budget::worst_case {cases} {
    if {![dict size $cases]} { error "budget: no case" }
    set best {}
    dict for {name t} $cases {
        if {$best eq "" || [dict get $t ipp] > [dict get $cases $best ipp]} { set best $name }
    }
    return $best
}

# One line of the table.
proc budget::row {name t} {
    set verdict [expr {[dict get $t ipp] <= 8 ? "meets 8 and 12" : ([dict get $t ipp] <= 12 ? "meets 12, not 8" : "misses 12")}]
    if {[dict get $t zeros_margin] < 0} { append verdict "; zeros short" }
    format "%-34s %5.3f %5.3f | %5.2f %5.2f %5.2f %5.2f %5.2f | %5.2f | %6.2f | %s" $name \
        [dict get $t iu] [dict get $t dnl] [dict get $t threshold] [dict get $t placement] \
        [dict get $t noise] [dict get $t isi] [dict get $t xhalf] [dict get $t ipp] \
        [dict get $t zeros_margin] $verdict
}

# ---- running the benches ---------------------------------------------------------------
proc budget::run {args} {
    if {[catch {exec {*}$args 2>@1} out]} { error "budget: '$args' failed: $out" }
    return $out
}

proc budget::gather {case} {
    set parts [split $case :]
    if {[llength $parts] == 1} {
        set base $case
        set sim {}
        foreach b {dac_dc rx_noise rx_isi} {
            set out [run signoff sim signoff/wigdec.toml $b --corner $case --out build/budget/${b}_$case]
            set sim [dict merge $sim [parse_line $out $b]]
        }
    } elseif {[llength $parts] == 4} {
        lassign $parts base res temp vdd
        set sim {}
        foreach b {dac_dc rx_noise rx_isi} {
            set out [run tclsh tools/crossing.tcl $b $base $res $temp $vdd]
            set sim [dict merge $sim [parse_line $out $b]]
        }
    } else { error "budget: case '$case' is neither a corner nor BASE:RES:TEMP:VDD" }
    variable mm
    if {![info exists mm($base)]} {
        set out [run signoff sim signoff/wigdec.toml dac_dc --corner $base --samples 20 --out build/budget/dac_dc_mc_$base]
        set mm($base) [worst [dict get [parse_mismatch $out dac_dc] dnl_ua]]
    }
    dict set sim dnl_nom_ua [dict get $sim dnl_ua]
    dict set sim dnl_ua [expr {max([dict get $sim dnl_ua], $mm($base))}]
    return $sim
}

proc budget::main {argv} {
    set x_mv {}
    set cases {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-x_mv"} { set x_mv [lindex $argv [incr i]]; continue }
        if {$a eq "-x_file"} { set x_file [lindex $argv [incr i]]; continue }
        lappend cases $a
    }
    set usage "usage: tclsh tools/budget.tcl -x_mv X | -x_file doc/results/ff_x.txt CASE ..."
    if {[info exists x_file]} {
        if {$x_mv ne ""} { error $usage }
        if {[catch {open $x_file r} fh]} { error "budget: can't read $x_file" }
        set xtext [read $fh]; close $fh
    } elseif {$x_mv eq "" || ![string is double -strict $x_mv]} { error $usage }
    if {![llength $cases]} { error $usage }
    set all [dict create]
    set lines {}
    foreach c $cases {
        set f [gather $c]
        set xc $x_mv
        if {[info exists xtext]} { set xc [x_from_record $xtext [lindex [split $c :] 0]] }
        set t1 [terms $f [expr {$xc / 1e3}] 1]
        set t [best_k $f [expr {$xc / 1e3}]]
        dict set all $c $t
        lappend lines [row $c $t]
        lappend lines [format "    k = %d (the tester's choice: least Ipp with the zeros' margin kept); X = %s mV; with k = 1: threshold %.2f uA, Ipp %.2f uA, zeros margin %.2f uA" \
            [dict get $t k] $xc [dict get $t1 threshold] [dict get $t1 ipp] [dict get $t1 zeros_margin]]
        lappend lines [format "    from: Iu %s uA (dac_dc), DNL %s uA nominal, %s uA worst of 20 samples at %s; sigma %s uA, Zt %s kOhm (rx_noise); ISI %s %% / %s %% of the swing at the decision, %s %% / %s %% at the best phase, latency %s ns (rx_isi)" \
            [dict get $f iu_ua] [dict get $f dnl_nom_ua] [dict get $f dnl_ua] [lindex [split $c :] 0] \
            [dict get $f sigma_ua] [dict get $f zt_kohm] [dict get $f isi1_pct] [dict get $f isi0_pct] \
            [dict get $f isi1_best_pct] [dict get $f isi0_best_pct] [dict get $f lat_ns]]
        set m [expr {[dict get $f leg_on_ua] / [dict get $f iu_ua] / 2}]
        set tm [best_k $f [expr {$xc / 1e3}] $m]
        lappend lines [format "    the leg's measured mean (leg_on_ua / 2 = %.2f Iu) for 8 Iu: k = %d, threshold %.2f uA, Ipp %.2f uA, zeros margin %.2f uA" \
            $m [dict get $tm k] [dict get $tm threshold] [dict get $tm ipp] [dict get $tm zeros_margin]]
    }
    puts "# Sensitivity budget: Ipp = threshold + placement + 6 sigma + ISI + X/2 (uA at IN, schematic netlists)."
    puts "#   threshold = (8 - 2k) Iu, k per case: the least Ipp that keeps the zeros' margin; placement = 2 Iu + DNL;"
    puts "#   ISI = c1 Ipp, c1 the 1 level's closure at a small signal; zeros = threshold - placement - 6 sigma - c0 Ipp - X/2."
    if {[info exists x_file]} {
        puts "#   X/2 = X / (2 Zt), X per base corner from $x_file (make ff_x: the flip-flop alone, the larger of its lines with and without added capacitance, no noise, no mismatch)."
    } else {
        puts "#   X/2 = X / (2 Zt), X = $x_mv mV as given (not measured here)."
    }
    puts [format "%-34s %5s %5s | %5s %5s %5s %5s %5s | %5s | %6s | %s" case Iu DNL thresh place 6sig ISI X/2 Ipp zeros "against 12 (limit) and 8 (stretch)"]
    foreach l $lines { puts $l }
    set w [worst_case $all]
    puts [format "worst: %s, Ipp %.2f uA" $w [dict get $all $w ipp]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
