#----------------------------------------------------------------------------------------------
# ff_x.tcl: each polarity's threshold, decision voltage X, offset, power W and index from a sweep
#----------------------------------------------------------------------------------------------
#   tclsh tools/ff_x.tcl CORNER CX LOG [AMPS]
# LOG is what `signoff sim signoff/decision_ff.toml ff_tran --corner CORNER --at amp=A1,A2,...
# --at cx=CX` printed; AMPS (A1,A2,..., as given to --at) makes a step with no line an error.
# Prints its ff_tran lines, then one summary line:
#   ff_x CORNER cx=CX: a1_mv=A1, a0_mv=A0, x_mv=X, vos_mv=VOS, x_both_mv=XB, w_uw=W, index_dbhz_per_w=I
# a1 is the smallest amp with no error on the sent ones (err_ones) whose larger steps have none
# either, a0 the same for the sent zeros (err_zeros). The flip-flop's static threshold Vos is the
# differential input INP - INN at which its decision flips, positive when it favours zeros (a one
# then needs more input); X is the decision voltage, the peak-to-peak input that an ideal
# threshold needs. A sent one (+amp/2) is decided right when amp/2 - Vos > X/2 and a zero (-amp/2)
# when amp/2 + Vos > X/2, so a1 = X + 2 Vos and a0 = X - 2 Vos:
#   X = (a1 + a0) / 2,   Vos = (a1 - a0) / 4.
# Both are read at the sweep's steps (each threshold lies between its step and the next lower
# one). x_both is the smallest amp with no error at all, the larger of a1 and a0. W is the mean
# power at the sweep's largest amp; index = 20 log10(VDD/X) F/W with F = 250 MHz (the decision
# circuit performance index of the technique's source, section 2.1), VDD the corner's from
# signoff/decision_ff.limits.toml. A missing or garbled line, errors that are not err_ones plus
# err_zeros, or a polarity with errors at the largest step exits 1.
namespace eval ffx {}

# The ff_tran lines of a sweep -> list of dicts with amp, errors, err_ones, err_zeros, ff_uw.
proc ffx::parse {text corner} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp "^ff_tran $corner (.*)\$" $line -> rest]} continue
        if {![regexp {^amp=([^\s:]+)((?: \w+=[^\s:]+)*):\s*(.*)$} $rest -> amp - figs]} { error "ff_x: garbled line '$line'" }
        set d [dict create amp $amp]
        foreach kv [split $figs ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $kv -> k v]} { error "ff_x: garbled figure '$kv' in '$line'" }
            dict set d $k $v
        }
        foreach k {amp errors err_ones err_zeros ff_uw} {
            if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { error "ff_x: no $k in '$line'" }
        }
        if {[dict get $d errors] != [dict get $d err_ones] + [dict get $d err_zeros]} {
            error "ff_x: errors are not err_ones plus err_zeros in '$line'"
        }
        lappend rows $d
    }
    if {![llength $rows]} { error "ff_x: no ff_tran line for $corner" }
    return $rows
}

# Every step of AMPS (a comma-separated list) must have exactly one row.
proc ffx::check_steps {rows amps} {
    foreach a [split $amps ,] {
        if {![string is double -strict $a]} { error "ff_x: step '$a' is not a number" }
        set n 0
        foreach r $rows { if {[dict get $r amp] == $a} { incr n } }
        if {$n != 1} { error "ff_x: $n lines for the step amp=$a" }
    }
}

# One polarity's threshold from the rows: sorted by amp, falling; the last amp of the run from the
# top with no error in KEY (err_ones or err_zeros). Returns {amp at_lowest}: at_lowest = 1 where
# even the lowest step had none (the threshold is then a bound).
proc ffx::least {rows key} {
    set rows [lsort -decreasing -real -index 1 [lmap r $rows {list $r [dict get $r amp]}]]
    set a {}
    set n 0
    foreach r $rows {
        if {[dict get [lindex $r 0] $key] != 0} break
        set a [lindex $r 1]
        incr n
    }
    if {$a eq ""} { error "ff_x: $key at the largest amp, [lindex $rows 0 1] V" }
    list $a [expr {$n == [llength $rows]}]
}

# The figures of a sweep: dict a1, a0 (V), low1, low0 (bounds), x, vos, x_both (V), w (W, at the
# largest amp).
proc ffx::pick {rows} {
    lassign [least $rows err_ones] a1 low1
    lassign [least $rows err_zeros] a0 low0
    set top [lindex [lsort -decreasing -real -index 1 [lmap r $rows {list $r [dict get $r amp]}]] 0 0]
    dict create a1 $a1 a0 $a0 low1 $low1 low0 $low0 x [expr {($a1 + $a0) / 2.0}] vos [expr {($a1 - $a0) / 4.0}] \
        x_both [expr {max($a1, $a0)}] w [expr {1e-6 * [dict get $top ff_uw]}]
}

# 20 log10(VDD/X) F/W in dB Hz/W.
proc ffx::index {vdd x w {f 250e6}} {
    foreach {n v} [list VDD $vdd X $x W $w F $f] {
        if {![string is double -strict $v] || $v <= 0} { error "ff_x: $n '$v' is not positive" }
    }
    expr {20 * log10(double($vdd) / $x) * $f / $w}
}

# A corner's supply from a limits file's [[corner]] tables.
proc ffx::corner_vdd {toml corner} {
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $toml] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$corner\"" $block] && [regexp -line {^vdd\s*=\s*([0-9.]+)\s*$} $block -> v]} {
            return $v
        }
    }
    error "ff_x: no corner $corner with a vdd"
}

proc ffx::main {argv} {
    if {[llength $argv] ni {3 4}} { error "usage: tclsh tools/ff_x.tcl CORNER CX LOG \[AMPS\]" }
    lassign $argv corner cx log amps
    if {[catch {open $log r} f]} { error "ff_x: can't read $log" }
    set text [read $f]; close $f
    set f [open signoff/decision_ff.limits.toml r]; set toml [read $f]; close $f
    set rows [parse $text $corner]
    if {$amps ne ""} { check_steps $rows $amps }
    foreach line [split $text \n] { if {[string match "ff_tran $corner *" $line]} { puts $line } }
    set p [pick $rows]
    set note ""
    if {[dict get $p low1]} { append note " (no error on ones at the lowest step: a1 is at most this)" }
    if {[dict get $p low0]} { append note " (no error on zeros at the lowest step: a0 is at most this)" }
    puts [format "ff_x %s cx=%s: a1_mv=%g, a0_mv=%g, x_mv=%g, vos_mv=%g, x_both_mv=%g, w_uw=%.4g, index_dbhz_per_w=%.3e%s" \
        $corner $cx {*}[lmap k {a1 a0 x vos x_both} {expr {1e3 * [dict get $p $k]}}] \
        [expr {[dict get $p w] * 1e6}] [index [corner_vdd $toml $corner] [dict get $p x] [dict get $p w]] $note]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ffx::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
