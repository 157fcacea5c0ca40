#------------------------------------------------------------------------------
# test_ff_x.tcl: tests of tools/ff_x.tcl, the flip-flop's X and index
#------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ff_x.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
proc line {amp e1 e0 {uw 177.1}} {
    return "ff_tran tt amp=$amp cx=0.0: xoff_ns=0.03, amp_meas_mv=1, errors=[expr {$e1 + $e0}], err_ones=$e1, err_zeros=$e0, bits=40, ff_uw=$uw"
}
proc mv {p} { lmap k {a1 a0 x vos x_both} { format %.4g [expr {1e3 * [dict get $p $k]}] } }
# Ones fail below 10 mV, zeros below 4 mV: a1 = 10, a0 = 4, X = 7, Vos = +1.5 mV (favours zeros).
set sweep [list [line 0.1 0 0] [line 0.05 0 0] [line 0.02 0 0] [line 0.01 0 0] [line 0.008 3 0] [line 0.005 19 0] [line 0.004 19 0] [line 0.002 19 12]]
set mirror [list [line 0.1 0 0] [line 0.05 0 0] [line 0.02 0 0] [line 0.01 0 0] [line 0.008 0 3] [line 0.005 0 21] [line 0.004 0 21] [line 0.002 12 21]]

test ffx-1 {a1, a0, X = (a1 + a0)/2, Vos = (a1 - a0)/4 and x_both, with the lines in either order} -body {
    set shuffled [lmap i {5 0 7 2 4 1 6 3} {lindex $sweep $i}]
    list [mv [ffx::pick [ffx::parse [join $sweep \n] tt]]] [mv [ffx::pick [ffx::parse [join $shuffled \n] tt]]]
} -result {{10 4 7 1.5 10} {10 4 7 1.5 10}}
test ffx-1a {the mirror image (zeros fail first) gives the same X and the opposite Vos} -body {
    mv [ffx::pick [ffx::parse [join [lreverse $mirror] \n] tt]]
} -result {4 10 7 -1.5 10}
test ffx-1b {a line with more swept parameters than amp and cx reads the same} -body {
    set rows [ffx::parse "ff_tran tt amp=0.05 cx=1.0 ckskew=0.0: errors=1, err_ones=0, err_zeros=1, ff_uw=180\nff_tran tt amp=0.1 cx=1.0 ckskew=0.0: errors=0, err_ones=0, err_zeros=0, ff_uw=177" tt]
    set p [ffx::pick $rows]
    list [dict get $p a1] [dict get $p low1] [dict get $p a0] [dict get $p low0] [dict get $p w]
} -result {0.05 1 0.1 0 0.000177}
test ffx-2 {an error above an error-free step ends the run: the threshold is the step above the first error} -body {
    set p [ffx::pick [ffx::parse [join [list [line 0.1 0 0] [line 0.05 2 0] [line 0.01 0 0]] \n] tt]]
    list [dict get $p a1] [dict get $p a0] [dict get $p low0]
} -result {0.1 0.01 1}
test ffx-3 {no error at the lowest step marks a bound; W is the power at the largest amp} -body {
    set p [ffx::pick [ffx::parse [join [list [line 0.002 0 0 190] [line 0.1 0 0 177.1]] \n] tt]]
    list [dict get $p a1] [dict get $p low1] [dict get $p low0] [near [dict get $p w] 177.1e-6 1e-9]
} -result {0.002 1 1 1}
test ffx-4 {index 20 log10(VDD/X) F/W: 1.8 V, 4 mV, 177.1 uW, 250 MHz} -body {
    # 20 log10(450) = 53.064 dB; x 250e6 / 177.1e-6 = 7.491e13
    near [ffx::index 1.8 0.004 177.1e-6] 7.4907e13 1e-3
} -result 1
test ffx-5 {the corner's supply from the limits file} -body {
    set f [open [file join $root signoff decision_ff.limits.toml] r]; set t [read $f]; close $f
    list [ffx::corner_vdd $t tt] [ffx::corner_vdd $t ss_cold] [ffx::corner_vdd $t ff_hot] [catch {ffx::corner_vdd $t nokit_corner}]
} -result {1.8 1.62 1.98 1}
test ffx-6 {garbled and missing input fail: no line, no err_ones, a garbled figure, errors that do not add up, errors at the top} -body {
    list [catch {ffx::parse "ff_tran ss_cold amp=0.1: errors=0, err_ones=0, err_zeros=0, ff_uw=1" tt}] \
        [catch {ffx::parse "ff_tran tt amp=0.1 cx=0.0: errors=0, err_zeros=0, bits=40, ff_uw=1" tt}] \
        [catch {ffx::parse "ff_tran tt amp=0.1 cx=0.0: errors=0, err_ones=0x, err_zeros=0, ff_uw=1" tt}] \
        [catch {ffx::parse "ff_tran tt amp=0.1 cx=0.0: errors=2, err_ones=1, err_zeros=0, ff_uw=1" tt}] \
        [catch {ffx::pick [ffx::parse [line 0.1 4 0] tt]}] \
        [catch {ffx::pick [ffx::parse [line 0.1 0 4] tt]}] \
        [catch {ffx::index 1.8 0 1e-4}]
} -result {1 1 1 1 1 1 1}
test ffx-7 {a step of the sweep with no line, or with two, fails} -body {
    set rows [ffx::parse [join [lrange $sweep 0 end-1] \n] tt]
    set twice [ffx::parse [join [concat $sweep [list [line 0.01 0 0]]] \n] tt]
    set all 0.1,0.05,0.02,0.01,0.008,0.005,0.004,0.002
    list [catch {ffx::check_steps $rows $all} msg] [string match "*0 lines for the step amp=0.002*" $msg] \
        [catch {ffx::check_steps $twice $all}] [catch {ffx::check_steps [ffx::parse [join $sweep \n] tt] $all}]
} -result {1 1 1 0}
test ffx-8 {the command line: the summary of a sweep log, and a log missing a step fails} -body {
    set dir [file join $root build tests]
    file mkdir $dir
    set log [file join $dir ffx_log.txt]
    set f [open $log w]; puts $f [join $sweep \n]; close $f
    set here [pwd]; cd $root
    set rc1 [catch {exec [info nameofexecutable] tools/ff_x.tcl tt 0 $log 0.1,0.05,0.02,0.01,0.008,0.005,0.004,0.002 2>@1} out1]
    set rc2 [catch {exec [info nameofexecutable] tools/ff_x.tcl tt 0 $log 0.1,0.05,0.003 2>@1} out2]
    cd $here
    file delete $log
    # 20 log10(1.8/0.007) = 48.203 dB; x 250e6 / 177.1e-6 = 6.8046e13
    list $rc1 [lindex [split $out1 \n] end] $rc2
} -result {0 {ff_x tt cx=0: a1_mv=10, a0_mv=4, x_mv=7, vos_mv=1.5, x_both_mv=10, w_uw=177.1, index_dbhz_per_w=6.805e+13} 1}
cleanupTests
