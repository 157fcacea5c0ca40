#----------------------------------------------------------------------------------------------
# test_rtl.tcl: prbs7_gen in Icarus against meas::prbs7
#----------------------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
set build [file join $root build tests]
file mkdir $build

test rtl-1 {prbs7_gen sends meas::prbs7's sequence from reset on} -body {
    exec iverilog -g2012 -o [file join $build prbs7_gen_tb.vvp] [file join $root rtl prbs7_gen.sv] [file join $root tests rtl prbs7_gen_tb.sv]
    set out [exec vvp -n [file join $build prbs7_gen_tb.vvp]]
    set bits {}
    foreach line [split $out \n] {
        set line [string trim $line]
        if {$line in {0 1 X}} { lappend bits $line }
    }
    list [llength $bits] [expr {$bits eq [meas::prbs7 300]}]
} -result {300 1}

cleanupTests
