#----------------------------------------------------------------------------------------------
# rx_prbs_logic.tcl: reads tmode's LOCK and ERRCNT at the end of rx_prbs
#----------------------------------------------------------------------------------------------
# benches/rx_prbs.tcl bridges LOCK and ERRCNT[15:0] out of the co-simulated logic to analog
# nodes at 0 / 1 V and measures each once at the end of the run ("lock_end = v", "ec0_end = v"
# .. "ec15_end = v" in ngspice's log). Tested in tests/test_rtl.tcl.
namespace eval rx_logic {}

# One bridged logic level: below 0.2 V is 0, above 0.8 V is 1; anything else (a level still
# moving, a wrong bridge) is an error.
proc rx_logic::level {v what} {
    if {![string is double -strict $v]} { error "rx_logic: $what '$v' is not a number" }
    if {$v < 0.2} { return 0 }
    if {$v > 0.8} { return 1 }
    error "rx_logic: $what at $v V is neither 0 nor 1"
}

# LOCK and ERRCNT from ngspice's log text: each of lock_end and ec0_end .. ec15_end exactly once.
# Returns a dict: lock (0 or 1), errcnt (0 .. 65535, ec0 the least significant bit).
proc rx_logic::read_end {text} {
    set want [list lock_end]
    for {set b 0} {$b < 16} {incr b} { lappend want ec${b}_end }
    foreach line [split $text \n] {
        if {[regexp {^\s*(lock_end|ec\d+_end)\s*=\s*(\S+)} $line -> name v]} {
            if {[info exists got($name)]} { error "rx_logic: $name measured twice" }
            set got($name) $v
        }
    }
    foreach name $want { if {![info exists got($name)]} { error "rx_logic: no $name in the log" } }
    set lock [level $got(lock_end) LOCK]
    set n 0
    for {set b 0} {$b < 16} {incr b} { incr n [expr {[level $got(ec${b}_end) "ERRCNT\[$b\]"] << $b}] }
    return [dict create lock $lock errcnt $n]
}
