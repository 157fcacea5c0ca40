#----------------------------------------------------------------------------------------------
# logic_tb.tcl: runs the test-mode logic's bench in Icarus
#----------------------------------------------------------------------------------------------
# A signoff command bench (no corners): compiles rtl/ with model/channel.sv and
# benches/logic_tb.sv, runs it in $SIGNOFF_DIR (build/logic_tb without signoff) and prints its
# figures, 127 "flip_errors = N" lines and "failures = N". A failed compile or run, or a
# transcript of any other shape, exits 1 with no figure.
namespace eval logic_tb {
    variable rtl {prbs7_gen.sv prbs7_check.sv err_count.sv tmode.sv}
}

# The figure lines of logic_tb.sv's transcript, checked for shape: exactly 127 flip_errors
# lines and one failures line, each a non-negative integer, the failures line after the flips,
# and the $finish line. Raises an error otherwise.
proc logic_tb::figures {text} {
    set flips {}
    set fails {}
    set finished 0
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} {
            if {![string is integer -strict $value] || $value < 0} { error "logic_tb: '$line' is not a count" }
            switch -- $name {
                flip_errors { if {[llength $fails]} { error "logic_tb: flip_errors after failures" }; lappend flips $value }
                failures { lappend fails $value }
                default { error "logic_tb: unexpected figure '$line'" }
            }
            lappend out "$name = $value"
        } elseif {[string match {*\$finish called*} $line]} {
            set finished 1
        }
    }
    if {[llength $flips] != 127} { error "logic_tb: [llength $flips] flip_errors lines, 127 expected" }
    if {[llength $fails] != 1} { error "logic_tb: [llength $fails] failures lines, 1 expected" }
    if {!$finished} { error "logic_tb: the bench did not reach \$finish" }
    return $out
}

proc logic_tb::main {} {
    global env
    variable rtl
    set root [pwd]
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_tb]}]
    file mkdir $dir
    set srcs {}
    foreach f $rtl { lappend srcs [file join $root rtl $f] }
    lappend srcs [file join $root model channel.sv] [file join $root benches logic_tb.sv]
    foreach f $srcs { if {![file exists $f]} { puts stderr "logic_tb: $f is missing"; exit 1 } }
    set vvp [file join $dir logic_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$srcs 2>@1} msg]} {
        puts stderr "logic_tb: iverilog failed: $msg"; exit 1
    }
    if {[catch {exec vvp -n $vvp 2>@1} text]} {
        puts stderr "logic_tb: vvp failed: $text"; exit 1
    }
    set f [open [file join $dir logic_tb.txt] w]; puts $f $text; close $f
    if {[catch {figures $text} lines]} { puts stderr $lines; exit 1 }
    # The bench's case lines, then the figures.
    foreach line [split $text \n] {
        if {[regexp {^(case |FAIL |channel )} $line]} { puts "# $line" }
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { logic_tb::main }
