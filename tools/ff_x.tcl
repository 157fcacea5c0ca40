#----------------------------------------------------------------------------------------------
# ff_x.tcl: decision voltage X, power W and index from a sweep
#----------------------------------------------------------------------------------------------
#   tclsh tools/ff_x.tcl CORNER CX LOG
# LOG is what `signoff sim signoff/decision_ff.toml ff_tran --corner CORNER --at amp=A1,A2,...
# --at cx=CX` printed. Prints its ff_tran lines, then one summary line:
#   ff_x CORNER cx=CX: x_mv=X, w_uw=W, index_dbhz_per_w=I
# X is the smallest amp with no error whose larger steps are all error-free too; W the mean power
# at the sweep's largest amp; index = 20 log10(VDD/X) F/W with F = 250 MHz (the decision circuit
# performance index of the technique's source, section 2.1), VDD the corner's from
# signoff/decision_ff.limits.toml. A missing or garbled line, or a sweep with no error-free step,
# exits 1.
namespace eval ffx {}

# The ff_tran lines of a sweep -> list of dicts with amp, errors, ff_uw.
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
        foreach k {amp errors ff_uw} {
            if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { error "ff_x: no $k in '$line'" }
        }
        lappend rows $d
    }
    if {![llength $rows]} { error "ff_x: no ff_tran line for $corner" }
    return $rows
}

# X from the rows: sorted by amp, falling; the last amp of the error-free run from the top.
# Returns {x_v at_lowest w_w}: at_lowest = 1 where even the lowest step had no error (X is then
# a bound), w_w the power at the largest amp.
proc ffx::pick {rows} {
    set rows [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a amp] < [dict get $b amp] ? -1 : ([dict get $a amp] > [dict get $b amp] ? 1 : 0)}
    }}} $rows]
    set x {}
    set n 0
    foreach r $rows {
        if {[dict get $r errors] != 0} break
        set x [dict get $r amp]
        incr n
    }
    if {$x eq ""} { error "ff_x: errors at the largest amp, [dict get [lindex $rows 0] amp] V: no X" }
    list $x [expr {$n == [llength $rows]}] [expr {1e-6 * [dict get [lindex $rows 0] ff_uw]}]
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
    if {[llength $argv] != 3} { error "usage: tclsh tools/ff_x.tcl CORNER CX LOG" }
    lassign $argv corner cx log
    if {[catch {open $log r} f]} { error "ff_x: can't read $log" }
    set text [read $f]; close $f
    set f [open signoff/decision_ff.limits.toml r]; set toml [read $f]; close $f
    set rows [parse $text $corner]
    foreach line [split $text \n] { if {[string match "ff_tran $corner *" $line]} { puts $line } }
    lassign [pick $rows] x low w
    set note [expr {$low ? " (no error at the lowest step: X is at most this)" : ""}]
    puts [format "ff_x %s cx=%s: x_mv=%g, w_uw=%.4g, index_dbhz_per_w=%.3e%s" $corner $cx \
        [expr {$x * 1e3}] [expr {$w * 1e6}] [index [corner_vdd $toml $corner] $x $w] $note]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ffx::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
