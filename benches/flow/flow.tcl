#----------------------------------------------------------------------------------------------
# flow.tcl: the test-mode logic through the stock OpenROAD flow
#----------------------------------------------------------------------------------------------
# A signoff command bench (no corners): runs $FLOW_HOME/Makefile on benches/flow/config.mk
# with WORK_HOME in $SIGNOFF_DIR/orfs (build/flow/orfs without signoff), then benches/flow/
# sta.tcl on the routed design once at the slow and once at the fast Liberty corner, and prints
# route_violations (detailed routing's DRC markers plus antenna violations on the final
# database), setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns.
# A failed flow, or any figure that cannot be read, exits 1 with no figure.
namespace eval flow {
    variable libs {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

# DRC markers in detailed routing's report (5_route_drc.rpt): one "violation type:" line each;
# an empty report is 0.
proc flow::drc_markers {text} {
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} { incr n }
    }
    return $n
}

# One "wigdec NAME = X" line of sta.tcl's output, X a number; none, two, or a non-number is an
# error.
proc flow::sta_value {text name} {
    set vals {}
    foreach line [split $text \n] {
        if {[regexp "^wigdec $name = (\\S+)\\s*\$" $line -> v]} { lappend vals $v }
    }
    if {[llength $vals] != 1} { error "flow: [llength $vals] '$name' lines in the timing run, 1 expected" }
    set v [lindex $vals 0]
    if {![string is double -strict $v]} { error "flow: $name '$v' is not a number" }
    return $v
}

# Nets that check_antennas finds in violation: its one "Found N net violations" line.
proc flow::antenna_nets {text} {
    set vals [regexp -all -inline {Found (\d+) net violations} $text]
    if {[llength $vals] != 2} { error "flow: [expr {[llength $vals] / 2}] antenna counts in the timing run, 1 expected" }
    return [lindex $vals 1]
}

proc flow::main {} {
    global env
    variable libs
    set root [pwd]
    foreach v {FLOW_HOME PDK_ROOT} {
        if {![info exists env($v)]} { puts stderr "flow: $v is not set"; exit 1 }
    }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    set work [file join $dir orfs]
    file delete -force $work
    file mkdir $work
    set env(WIGDEC_ROOT) $root
    set env(TMPDIR) /tmp
    if {![info exists env(TERM)] || $env(TERM) eq ""} { set env(TERM) dumb }
    set t0 [clock seconds]
    set log [file join $dir flow.log]
    set here [pwd]
    cd $work
    set failed [catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root benches flow config.mk] WORK_HOME=$work NUM_CORES=2 \
        > $log 2>@1} msg]
    cd $here
    if {$failed} { puts stderr "flow: the stock flow failed ($msg); see $log"; exit 1 }
    set res [file join $work results sky130hd tmode base]
    set rpt [file join $work reports sky130hd tmode base 5_route_drc.rpt]
    if {![file exists $rpt]} { puts stderr "flow: no detailed-routing report $rpt"; exit 1 }
    set f [open $rpt r]; set drc [drc_markers [read $f]]; close $f
    set env(WIGDEC_ODB) [file join $res 6_final.odb]
    set env(WIGDEC_SDC) [file join $res 6_final.sdc]
    set env(WIGDEC_SPEF) [file join $res 6_final.spef]
    set out {}
    foreach {corner lib} $libs {
        set env(WIGDEC_LIB) [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $lib]
        set slog [file join $dir sta_$corner.log]
        if {[catch {exec openroad -no_init -exit [file join $root benches flow sta.tcl] > $slog 2>@1} msg]} {
            puts stderr "flow: the $corner timing run failed ($msg); see $slog"; exit 1
        }
        set f [open $slog r]; set text [read $f]; close $f
        if {[catch {
            lappend out setup_slack_${corner}_ns [sta_value $text setup_slack]
            lappend out hold_slack_${corner}_ns [sta_value $text hold_slack]
            set ant($corner) [antenna_nets $text]
        } msg]} { puts stderr "$msg; see $slog"; exit 1 }
    }
    puts "# flow: [expr {[clock seconds] - $t0}] s for the stock flow and two timing runs"
    puts "route_violations = [expr {$drc + $ant(slow)}]"
    foreach {k v} $out { puts "$k = $v" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { flow::main }
