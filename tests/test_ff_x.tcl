#------------------------------------------------------------------------------
# test_ff_x.tcl: tests of tools/ff_x.tcl, the flip-flop's X and index
#------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ff_x.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
proc line {amp err {uw 177.1}} { return "ff_tran tt amp=$amp cx=0.0: xoff_ns=0.03, amp_meas_mv=1, errors=$err, bits=40, ff_uw=$uw" }

test ffx-1 {X is the last error-free step from the top, in either order of the lines} -body {
    set a [join [list [line 0.1 0] [line 0.05 0] [line 0.01 0] [line 0.005 3] [line 0.002 21]] \n]
    set b [join [list [line 0.002 21] [line 0.01 0] [line 0.1 0] [line 0.005 3] [line 0.05 0]] \n]
    list [lrange [ffx::pick [ffx::parse $a tt]] 0 1] [lrange [ffx::pick [ffx::parse $b tt]] 0 1]
} -result {{0.01 0} {0.01 0}}
test ffx-1b {a line with more swept parameters than amp and cx reads the same} -body {
    set rows [ffx::parse "ff_tran tt amp=0.05 cx=1.0 ckskew=0.0: errors=0, ff_uw=180\nff_tran tt amp=0.1 cx=1.0 ckskew=0.0: errors=0, ff_uw=177" tt]
    lrange [ffx::pick $rows] 0 2
} -result {0.05 1 0.000177}
test ffx-2 {an error above an error-free step ends the run: X is the step above the first error} -body {
    lindex [ffx::pick [ffx::parse [join [list [line 0.1 0] [line 0.05 2] [line 0.01 0]] \n] tt]] 0
} -result 0.1
test ffx-3 {no error at the lowest step marks X as a bound; W is the power at the largest amp} -body {
    lassign [ffx::pick [ffx::parse [join [list [line 0.002 0 190] [line 0.1 0 177.1]] \n] tt]] x low w
    list $x $low [near $w 177.1e-6 1e-9]
} -result {0.002 1 1}
test ffx-4 {index 20 log10(VDD/X) F/W: 1.8 V, 4 mV, 177.1 uW, 250 MHz} -body {
    # 20 log10(450) = 53.064 dB; x 250e6 / 177.1e-6 = 7.491e13
    near [ffx::index 1.8 0.004 177.1e-6] 7.4907e13 1e-3
} -result 1
test ffx-5 {the corner's supply from the limits file} -body {
    set f [open [file join $root signoff decision_ff.limits.toml] r]; set t [read $f]; close $f
    list [ffx::corner_vdd $t tt] [ffx::corner_vdd $t ss_cold] [ffx::corner_vdd $t ff_hot] [catch {ffx::corner_vdd $t nokit_corner}]
} -result {1.8 1.62 1.98 1}
test ffx-6 {garbled and missing input fail: no line, no errors figure, a garbled figure, errors at the top} -body {
    list [catch {ffx::parse "ff_tran ss_cold amp=0.1: errors=0, ff_uw=1" tt}] \
        [catch {ffx::parse "ff_tran tt amp=0.1 cx=0.0: bits=40, ff_uw=1" tt}] \
        [catch {ffx::parse "ff_tran tt amp=0.1 cx=0.0: errors=0x, ff_uw=1" tt}] \
        [catch {ffx::pick [ffx::parse [line 0.1 4] tt]}] \
        [catch {ffx::index 1.8 0 1e-4}]
} -result {1 1 1 1 1}
cleanupTests
