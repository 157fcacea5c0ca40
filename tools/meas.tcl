#----------------------------------------------------------------------------------------------
# meas.tcl: measurements on ngspice's output for the benches
#----------------------------------------------------------------------------------------------
# Product code with its own tests (tests/test_meas.tcl). Every procedure raises an error on a
# missing, short or garbled input, or where the answer does not exist (no crossing, no lock,
# a window outside the record): a measurement that can't be made is never a zero or a pass.
#
#   source tools/meas.tcl
#   set d [meas::read_wrdata run/ac.txt 2]       ;# dict: x, y1, y2 (ngspice wrdata layout)
#   meas::bandwidth $f $mag_db                    ;# -3 dB frequency
#   meas::phase_margin $f $mag_db $phase_deg      ;# degrees at the unity-gain crossing
#   meas::crossings $t $v $level                  ;# {time dir} ..., dir +1 rising, -1 falling
#   meas::sample $t $v $times                     ;# values at given times
#   meas::prbs7 $n                                ;# the test pattern as the logic sends it
#   meas::count_errors $rx $sent $preamble $counted $maxlag
#   meas::choose_code $table                      ;# trim code that centres the two levels
#   meas::integrate $t $y $t0 $t1                 ;# trapezoidal integral over a window
#   meas::ripple $t $v $t0 $t1                    ;# peak-to-peak over a window
#   meas::node_path $text $top $insts $pin        ;# a device pin's net, named from the top cell
#   meas::eye_at $t $v $starts $bits $v0 $v1 $phi  ;# inner eye at one sampling phase
#   meas::eye_closure $t $v $starts $bits $v0 $v1 $T $nphase   ;# ... at the best phase
#   meas::latency $t $v $starts $bits $level $T   ;# input edge to output crossing
#   meas::ngspice $dir $name $deck_text           ;# one batch run, its stdout; errors raised
package require Tcl 8.6
namespace eval meas {}

# One batch run of ngspice on a deck written to DIR/NAME.sp, run in DIR, stdout to NAME.log (or
# LOG) and stderr apart to NAME.err, so that a note on stderr never lands inside a printed
# number. Returns stdout. A non-zero exit, or a line of either that reports an error, an abort,
# a missing vector, a failed measure or a file that can't be opened, raises an error.
proc meas::ngspice {dir name deck {log ""}} {
    if {$log eq ""} { set log $name.log }
    set f [open [file join $dir $name.sp] w]; puts $f $deck; close $f
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $log 2> $name.err} msg]
    cd $here
    if {$failed} { error "ngspice $name failed: $msg; see [file join $dir $log]" }
    set f [open [file join $dir $log] r]; set text [read $f]; close $f
    set f [open [file join $dir $name.err] r]; set etext [read $f]; close $f
    foreach line [split "$text\n$etext" \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|is not available|\ymeas(ure)?\y.*\yfailed|unable to open|cannot open|can not be reused|mismatched} $line]} {
            error "ngspice $name: '$line'; see [file join $dir $log]"
        }
    }
    return $text
}

proc meas::number {word what} {
    if {![string is double -strict $word]} { error "$what: '$word' is not a number" }
    return [expr {double($word)}]
}

# ngspice's wrdata writes, for k vectors, 2k columns: x1 y1 x2 y2 ... with one x per vector.
# Returns a dict with keys x, y1 .. yk. nvec is how many vectors the deck wrote.
proc meas::read_wrdata {path nvec} {
    if {![file readable $path]} { error "read_wrdata: no file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set x {}
    for {set k 1} {$k <= $nvec} {incr k} { set y($k) {} }
    set n 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $nvec} {
            error "read_wrdata: $path line [expr {$n + 1}] has [llength $words] columns, not [expr {2 * $nvec}]"
        }
        lappend x [number [lindex $words 0] "read_wrdata $path"]
        for {set k 1} {$k <= $nvec} {incr k} {
            lappend y($k) [number [lindex $words [expr {2 * $k - 1}]] "read_wrdata $path"]
        }
        incr n
    }
    if {$n < 2} { error "read_wrdata: $path holds $n rows" }
    set out [dict create x $x]
    for {set k 1} {$k <= $nvec} {incr k} { dict set out y$k $y($k) }
    return $out
}

proc meas::check_pair {a b what} {
    if {[llength $a] != [llength $b]} { error "$what: [llength $a] abscissae against [llength $b] values" }
    if {[llength $a] < 2} { error "$what: fewer than two points" }
    foreach w [concat $a $b] { number $w $what }
}

# -3 dB bandwidth: the first frequency at which the magnitude (dB) falls 3 dB below its value at
# the lowest frequency, interpolated linearly in log frequency.
proc meas::bandwidth {f mag} {
    check_pair $f $mag bandwidth
    set ref [lindex $mag 0]
    set target [expr {$ref - 3.0}]
    for {set i 1} {$i < [llength $f]} {incr i} {
        set m0 [lindex $mag [expr {$i - 1}]]
        set m1 [lindex $mag $i]
        if {$m0 >= $target && $m1 < $target} {
            set f0 [lindex $f [expr {$i - 1}]]
            set f1 [lindex $f $i]
            if {$f0 <= 0 || $f1 <= 0} { error "bandwidth: frequencies must be positive" }
            set a [expr {($target - $m0) / ($m1 - $m0)}]
            return [expr {exp(log($f0) + $a * (log($f1) - log($f0)))}]
        }
    }
    error "bandwidth: the magnitude never falls 3 dB below its low-frequency value"
}

# Phase margin of a loop gain given as magnitude (dB) and phase (degrees), where a negative-
# feedback loop has a phase near 0 at low frequency and lags from there: PM = 180 + phase at the
# first frequency where the magnitude falls through 0 dB. The phase is unwrapped, then moved by
# whole turns so that the lowest frequency's phase lies in (-180, 180] (a simulator may print the
# same loop 360 degrees higher). A phase there more than 45 degrees from 0 is an error: either the
# loop's sign at DC is wrong (positive feedback starts at 180) or the sweep starts above the first
# pole, and neither gives a margin. A margin above 180 degrees is an error too (a phase that leads
# at the crossing: no lagging loop gain gives it).
proc meas::phase_margin {f mag phase} {
    check_pair $f $mag phase_margin
    check_pair $f $phase phase_margin
    if {[lindex $mag 0] <= 0} { error "phase_margin: the loop gain is below unity at the lowest frequency" }
    set p0 [expr {double([lindex $phase 0])}]
    set turn [expr {360.0 * ceil(($p0 - 180.0) / 360.0)}]
    set un [list [expr {$p0 - $turn}]]
    for {set i 1} {$i < [llength $phase]} {incr i} {
        set p [expr {[lindex $phase $i] - $turn}]
        set prev [lindex $un end]
        while {$p - $prev > 180} { set p [expr {$p - 360}] }
        while {$p - $prev < -180} { set p [expr {$p + 360}] }
        lappend un $p
    }
    if {abs([lindex $un 0]) > 45} {
        error "phase_margin: the loop gain's phase at the lowest frequency is [format %.1f [lindex $un 0]] degrees, not near 0 (a loop whose sign at DC is wrong, or a sweep that starts above its first pole)"
    }
    for {set i 1} {$i < [llength $f]} {incr i} {
        set m0 [lindex $mag [expr {$i - 1}]]
        set m1 [lindex $mag $i]
        if {$m0 >= 0 && $m1 < 0} {
            set a [expr {(0.0 - $m0) / ($m1 - $m0)}]
            set p [expr {[lindex $un [expr {$i - 1}]] + $a * ([lindex $un $i] - [lindex $un [expr {$i - 1}]])}]
            set pm [expr {180.0 + $p}]
            if {$pm > 180} { error "phase_margin: [format %.1f $pm] degrees, above 180: the phase leads at the unity crossing" }
            return $pm
        }
    }
    error "phase_margin: the loop gain never falls through unity"
}

# Times at which v crosses level, linearly interpolated, each as {time dir}.
proc meas::crossings {t v level} {
    check_pair $t $v crossings
    number $level crossings
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [expr {[lindex $v [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $v $i] - $level}]
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            set tc [expr {$t0 + ($t1 - $t0) * (0.0 - $v0) / ($v1 - $v0)}]
            lappend out [list $tc [expr {$v1 > $v0 ? 1 : -1}]]
        }
    }
    return $out
}

# The times of the crossings in one direction (+1 rising, -1 falling).
proc meas::edges {t v level dir} {
    set out {}
    foreach c [crossings $t $v $level] {
        if {[lindex $c 1] == $dir} { lappend out [lindex $c 0] }
    }
    return $out
}

# Values of v at the given times, linearly interpolated; a time outside the record is an error.
proc meas::sample {t v times} {
    check_pair $t $v sample
    set out {}
    set n [llength $t]
    set i 1
    foreach ts [lsort -real $times] {
        if {$ts < [lindex $t 0] || $ts > [lindex $t end]} { error "sample: time $ts is outside the record" }
        while {$i < $n - 1 && [lindex $t $i] < $ts} { incr i }
        set t0 [lindex $t [expr {$i - 1}]]
        set t1 [lindex $t $i]
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        set a [expr {$t1 > $t0 ? ($ts - $t0) / ($t1 - $t0) : 0.0}]
        dict set vals $ts [expr {$v0 + $a * ($v1 - $v0)}]
    }
    foreach ts $times { lappend out [dict get $vals $ts] }
    return $out
}

# Trapezoidal integral of y over [t0, t1], with the ends interpolated.
proc meas::integrate {t y t0 t1} {
    check_pair $t $y integrate
    if {$t1 <= $t0} { error "integrate: empty window $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { error "integrate: window $t0 .. $t1 is outside the record" }
    set xs [list $t0]
    set ys [sample $t $y [list $t0]]
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti > $t0 && $ti < $t1} { lappend xs $ti; lappend ys [lindex $y $i] }
    }
    lappend xs $t1
    lappend ys [lindex [sample $t $y [list $t1]] 0]
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set sum [expr {$sum + 0.5 * ([lindex $ys $i] + [lindex $ys [expr {$i - 1}]]) * ([lindex $xs $i] - [lindex $xs [expr {$i - 1}]])}]
    }
    return $sum
}

# Peak-to-peak of v over [t0, t1]: the largest less the smallest value, the window's ends
# interpolated; a window outside the record or an empty one is an error.
proc meas::ripple {t v t0 t1} {
    check_pair $t $v ripple
    number $t0 ripple
    number $t1 ripple
    if {$t1 <= $t0} { error "ripple: empty window $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { error "ripple: window $t0 .. $t1 is outside the record" }
    set vs [sample $t $v [list $t0 $t1]]
    foreach ti $t vi $v {
        if {$ti > $t0 && $ti < $t1} { lappend vs $vi }
    }
    expr {double([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs])}
}

# The subcircuits of a SPICE text: dict NAME (lower case) -> {ports {..} insts {INST {nodes sub}}},
# with continuation lines joined, comments dropped, quoted and braced parameter values taken out
# first (xschem writes ad='int((nf+1)/2) * W/nf * 0.29'). An instance's nodes are its words up to
# the first NAME=VALUE, less the last (its subcircuit or model).
proc meas::subckts {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else { lappend lines $line }
    }
    set out [dict create]
    set cur ""
    foreach line $lines {
        regsub -all {'[^']*'|\{[^\}]*\}} $line {''} line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set head [string tolower [lindex $words 0]]
        set nodes {}
        foreach w [lrange $words 1 end] { if {[string first = $w] >= 0} break; lappend nodes $w }
        if {$head eq ".subckt"} {
            if {$cur ne ""} { error "node_path: subcircuit [lindex $nodes 0] opens inside $cur" }
            set cur [string tolower [lindex $nodes 0]]
            dict set out $cur [dict create ports [lrange $nodes 1 end] insts [dict create]]
        } elseif {$head eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match x* $head]} {
            if {[llength $nodes] < 2} { error "node_path: instance '[lindex $words 0]' in $cur has no nodes" }
            dict set out $cur insts $head [list [lrange $nodes 0 end-1] [string tolower [lindex $nodes end]]]
        }
    }
    return $out
}

# The net on pin PIN (0 = the first node) of the instance path INSTS (from TOP down, e.g.
# {Xpa2 XMT}: postamp2's tail device), named as ngspice names it inside an instance of TOP: a
# net that is a port of the cell holding it is followed up to the cell above, so the name is the
# highest cell's own net, with the instances that lead to it (vbn, or xpa2.tail), in lower case.
# A missing cell, instance or pin, or a net that is a port of TOP itself, is an error.
proc meas::node_path {text top insts pin} {
    set cells [subckts $text]
    if {![string is integer -strict $pin] || $pin < 0} { error "node_path: pin '$pin' is not an index" }
    set cur [string tolower $top]
    set path {}
    foreach inst $insts {
        if {![dict exists $cells $cur]} { error "node_path: no subcircuit $cur" }
        set key [string tolower $inst]
        if {![dict exists $cells $cur insts $key]} { error "node_path: no instance $inst in $cur" }
        lassign [dict get $cells $cur insts $key] nodes sub
        lappend path [list $cur $key $nodes]
        set cur $sub
    }
    if {![llength $path]} { error "node_path: no instance given" }
    lassign [lindex $path end] cell - nodes
    if {$pin >= [llength $nodes]} { error "node_path: [lindex $insts end] has [llength $nodes] nodes, no pin $pin" }
    set net [lindex $nodes $pin]
    # Up through the ports: level k is the cell that holds instance k of the path.
    for {set k [expr {[llength $path] - 1}]} {$k >= 0} {incr k -1} {
        set cell [lindex $path $k 0]
        set i [lsearch -exact [lmap p [dict get $cells $cell ports] {string tolower $p}] [string tolower $net]]
        if {$i < 0} break
        if {$k == 0} { error "node_path: [lindex $insts end] pin $pin is on $net, a port of $top" }
        set up [lindex $path [expr {$k - 1}] 2]
        if {$i >= [llength $up]} { error "node_path: [lindex $path [expr {$k - 1}] 1] has no node for port $net of $cell" }
        set net [lindex $up $i]
    }
    set prefix [lmap e [lrange $path 0 [expr {$k - 1}]] {lindex $e 1}]
    string tolower [join [concat $prefix [list $net]] .]
}

# The PRBS7 (x^7 + x^6 + 1) bits as rtl/prbs7_gen.sv sends them after reset: the register starts
# at all ones, the output is its oldest bit, and each clock shifts in the XOR of the two oldest.
proc meas::prbs7 {n {seed 127}} {
    if {![string is integer -strict $n] || $n < 0} { error "prbs7: '$n' is not a bit count" }
    if {![string is integer -strict $seed] || $seed <= 0 || $seed > 127} { error "prbs7: seed '$seed' is not 1..127" }
    set r $seed
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b6 [expr {($r >> 6) & 1}]
        set b5 [expr {($r >> 5) & 1}]
        lappend out $b6
        set r [expr {(($r << 1) & 127) | ($b6 ^ $b5)}]
    }
    return $out
}

# Error count of received bits rx against the sent bits: rx(i) is compared with sent(i - lag).
# The lag (0 .. maxlag) is the one with the fewest mismatches over the preamble, rx(maxlag ..
# preamble - 1); errors are then counted over rx(preamble .. preamble + counted - 1). Returns a
# dict: lag, preamble_errors, errors, bits, tie. Where lags tie on the preamble (a stuck or
# inverted output) the smallest is taken and tie is 1; such a record has many errors anyway.
proc meas::count_errors {rx sent preamble counted maxlag} {
    foreach {v name} [list $preamble preamble $counted counted $maxlag maxlag] {
        if {![string is integer -strict $v] || $v < 0} { error "count_errors: $name '$v' is not a count" }
    }
    foreach b [concat $rx $sent] {
        if {$b ne "0" && $b ne "1"} { error "count_errors: '$b' is not a bit" }
    }
    if {$preamble <= $maxlag} { error "count_errors: the preamble ($preamble) must be longer than the largest lag ($maxlag)" }
    if {[llength $rx] < $preamble + $counted} { error "count_errors: [llength $rx] bits received, [expr {$preamble + $counted}] needed" }
    if {[llength $sent] < $preamble + $counted} { error "count_errors: [llength $sent] bits sent, [expr {$preamble + $counted}] needed" }
    set best {}
    for {set lag 0} {$lag <= $maxlag} {incr lag} {
        set e 0
        for {set i $maxlag} {$i < $preamble} {incr i} {
            if {[lindex $rx $i] != [lindex $sent [expr {$i - $lag}]]} { incr e }
        }
        lappend best [list $e $lag]
    }
    set best [lsort -integer -index 0 [lsort -integer -index 1 $best]]
    lassign [lindex $best 0] pe lag
    set tie [expr {[lindex $best 1 0] == $pe}]
    set e 0
    for {set i $preamble} {$i < $preamble + $counted} {incr i} {
        if {[lindex $rx $i] != [lindex $sent [expr {$i - $lag}]]} { incr e }
    }
    return [dict create lag $lag preamble_errors $pe errors $e bits $counted tie $tie]
}

# The trim code that centres the post-amplifier output between the test leg's two levels.
# table: {code level_off level_on} rows (volts, differential); the code whose two levels are most
# nearly symmetric about zero (smallest |off + on|) is returned; a tie is an error.
proc meas::choose_code {table} {
    if {[llength $table] < 2} { error "choose_code: fewer than two codes" }
    set rows {}
    foreach row $table {
        if {[llength $row] != 3} { error "choose_code: row '$row' is not {code off on}" }
        lassign $row c a b
        if {![string is integer -strict $c] || $c < 0 || $c > 31} { error "choose_code: '$c' is not a 5-bit code" }
        number $a choose_code
        number $b choose_code
        lappend rows [list [expr {abs($a + $b)}] $c]
    }
    set rows [lsort -real -index 0 $rows]
    if {[lindex $rows 0 0] == [lindex $rows 1 0]} { error "choose_code: codes [lindex $rows 0 1] and [lindex $rows 1 1] centre the levels equally" }
    return [lindex $rows 0 1]
}

# Print a figure as signoff reads it: "name = number".
proc meas::figure {name value} {
    number $value "figure $name"
    puts [format "%s = %.6g" $name $value]
}

# Trim figures from the receiver's operating points over the 32 codes (benches/rx_trim.sp).
# rows: {code k vp vt}: k = 0 with no photocurrent, k = 1 with delta amperes into IN; vp is the
# post-amplifier's differential output, vt the TIAs' (OUTR - OUTM), which stays linear over the
# DAC's range and serves as the ruler: the DAC's current at code c, referred to IN as a
# photocurrent, is (vt(c) - vt_mid) / st, with vt_mid the mean of codes 15 and 16 (the DAC's
# zero) and st the TIAs' transimpedance from the delta step. The post-amplifier output crosses
# zero between two codes; interpolating there gives the current that nulls it. Returns a dict:
#   offset_ua     input offset before trim, as a photocurrent into IN (the DAC at its zero)
#   code          best code (nearest to the null), residual_ua the offset left there (magnitude)
#   off15_ua, off16_ua   offset left at codes 15 and 16, one DAC step apart
#   range_ua      the smaller of the DAC's two full scales at IN, from its zero
#   step_ua       the mean DAC step, full scale to full scale over 31
proc meas::trim_figures {rows delta} {
    number $delta trim_figures
    if {$delta <= 0} { error "trim_figures: the photocurrent step must be positive" }
    foreach row $rows {
        if {[llength $row] != 4} { error "trim_figures: row '$row' is not {code k vp vt}" }
        lassign $row c k vp vt
        if {![string is integer -strict $c] || $c < 0 || $c > 31 || $k ni {0 1}} { error "trim_figures: bad row '$row'" }
        set p($c,$k) [number $vp trim_figures]
        set v($c,$k) [number $vt trim_figures]
    }
    for {set c 0} {$c < 32} {incr c} {
        foreach k {0 1} { if {![info exists p($c,$k)]} { error "trim_figures: no row for code $c, step $k" } }
    }
    set st 0.0
    for {set c 0} {$c < 32} {incr c} { set st [expr {$st + ($v($c,1) - $v($c,0)) / $delta / 32}] }
    if {$st <= 0} { error "trim_figures: the TIAs' output does not rise with photocurrent" }
    set mid [expr {($v(15,0) + $v(16,0)) / 2}]
    for {set c 0} {$c < 32} {incr c} { set idac($c) [expr {($v($c,0) - $mid) / $st}] }
    # The post-amplifier output must fall as the code rises (more units sinking from IN).
    if {$p(0,0) <= $p(31,0)} { error "trim_figures: the output does not fall from code 0 to code 31" }
    set null {}
    for {set c 0} {$c < 31} {incr c} {
        set a $p($c,0)
        set b $p([expr {$c + 1}],0)
        if {$a >= 0 && $b < 0} {
            set null [expr {$idac($c) + ($idac([expr {$c + 1}]) - $idac($c)) * $a / ($a - $b)}]
            break
        }
    }
    if {$null eq ""} {
        # Out of range: extrapolate from the end code by its own slope.
        set c [expr {$p(31,0) >= 0 ? 31 : 0}]
        set s [expr {($p($c,1) - $p($c,0)) / $delta}]
        if {$s <= 0} { error "trim_figures: no slope at code $c" }
        set null [expr {$idac($c) - $p($c,0) / $s}]
    }
    set best 0
    for {set c 1} {$c < 32} {incr c} {
        if {abs($idac($c) - $null) < abs($idac($best) - $null)} { set best $c }
    }
    dict create offset_ua [expr {-1e6 * $null}] code $best residual_ua [expr {1e6 * abs($idac($best) - $null)}] \
        off15_ua [expr {1e6 * ($idac(15) - $null)}] off16_ua [expr {1e6 * ($idac(16) - $null)}] \
        range_ua [expr {1e6 * min(abs($idac(0)), abs($idac(31)))}] step_ua [expr {1e6 * ($idac(0) - $idac(31)) / 31}]
}

# Checks shared by the eye measurements: levels, bits (0/1, both present), starts.
proc meas::eye_check {starts bits v0 v1 T} {
    foreach w [list $v0 $v1 $T] { number $w eye }
    if {$T <= 0} { error "eye: the bit period must be positive" }
    if {$v1 <= $v0} { error "eye: the steady 1 level ($v1) is not above the 0 level ($v0)" }
    if {[llength $starts] != [llength $bits]} { error "eye: [llength $starts] starts against [llength $bits] bits" }
    set ones 0
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} { error "eye: '$b' is not a bit" }
        incr ones $b
    }
    if {$ones == 0 || $ones == [llength $bits]} { error "eye: the stream needs both 1s and 0s" }
    foreach s $starts { number $s eye }
}

# The eye's figures from one sample a bit: dict low1 (lowest 1), high0 (highest 0), c1 = (v1 -
# low1) / (v1 - v0), c0 = (high0 - v0) / (v1 - v0), eye = (low1 - high0) / (v1 - v0).
proc meas::eye_levels {vals bits v0 v1} {
    set low1 {}; set high0 {}
    foreach x $vals b $bits {
        if {$b} {
            if {$low1 eq "" || $x < $low1} { set low1 $x }
        } elseif {$high0 eq "" || $x > $high0} { set high0 $x }
    }
    set sw [expr {double($v1) - $v0}]
    dict create low1 $low1 high0 $high0 c1 [expr {($v1 - $low1) / $sw}] \
        c0 [expr {($high0 - $v0) / $sw}] eye [expr {($low1 - $high0) / $sw}]
}

# Inner eye of a record v(t) of a bit stream at one sampling phase: bit k is bits(k) (0 or 1),
# starts at starts(k) and is sampled at starts(k) + phi (phi may exceed the bit period: a chain's
# latency); v0 and v1 are the record's steady levels for a long 0 and a long 1 (v1 > v0).
# Returns the dict of meas::eye_levels. A sample outside the record, a stream with no 1 or no 0,
# or v1 <= v0 is an error.
proc meas::eye_at {t v starts bits v0 v1 phi} {
    check_pair $t $v eye_at
    number $phi eye_at
    eye_check $starts $bits $v0 $v1 1.0
    set times {}
    foreach s $starts { lappend times [expr {$s + $phi}] }
    eye_levels [sample $t $v $times] $bits $v0 $v1
}

# The same at the best phase: phi = i T / nphase, i = 0 .. nphase - 1, the one with the widest
# opening low1 - high0 (the earliest of equals). Returns eye_at's dict with phase added.
proc meas::eye_closure {t v starts bits v0 v1 T nphase} {
    check_pair $t $v eye_closure
    eye_check $starts $bits $v0 $v1 $T
    if {![string is integer -strict $nphase] || $nphase < 2} { error "eye_closure: '$nphase' phases: at least 2" }
    # Every sample time in one call (meas::sample walks the record once).
    set times {}
    for {set i 0} {$i < $nphase} {incr i} {
        set phi [expr {$i * $T / $nphase}]
        foreach s $starts { lappend times [expr {$s + $phi}] }
    }
    set vals [sample $t $v $times]
    set n [llength $bits]
    set best {}
    for {set i 0} {$i < $nphase} {incr i} {
        set e [eye_levels [lrange $vals [expr {$i * $n}] [expr {($i + 1) * $n - 1}]] $bits $v0 $v1]
        if {$best eq "" || [dict get $e eye] > [dict get $best eye]} {
            set best $e
            dict set best phase [expr {$i * $T / $nphase}]
        }
    }
    return $best
}

# Latency of a chain from its input edges to its output crossings: for each bit that differs from
# the one before it, the first crossing of level by v, in the bit's direction, within one period
# after starts(k). Returns dict mean, min, max over those edges; an edge with no crossing within
# the period is an error.
proc meas::latency {t v starts bits level T} {
    check_pair $t $v latency
    number $level latency
    eye_check $starts $bits 0 1 $T
    set cr [crossings $t $v $level]
    set ds {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        if {$b == [lindex $bits [expr {$k - 1}]]} continue
        set s [lindex $starts $k]
        set dir [expr {$b ? 1 : -1}]
        set found {}
        foreach c $cr {
            lassign $c tc dc
            if {$tc >= $s && $tc <= $s + $T && $dc == $dir} { set found [expr {$tc - $s}]; break }
        }
        if {$found eq ""} { error "latency: no crossing of $level within a period after the edge at $s" }
        lappend ds $found
    }
    if {![llength $ds]} { error "latency: the stream has no edge" }
    set sum 0.0
    foreach d $ds { set sum [expr {$sum + $d}] }
    dict create mean [expr {$sum / [llength $ds]}] min [tcl::mathfunc::min {*}$ds] max [tcl::mathfunc::max {*}$ds]
}
