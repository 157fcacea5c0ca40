#------------------------------------------------------------------------------
# test_paircap.tcl: tests of tools/paircap.tcl, paired nets' wiring capacitance
#------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools paircap.tcl]
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc ff {x} { format %.3f [expr {$x * 1e15}] }
proc run {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root tools paircap.tcl] {*}$args 2>@1} out]
    list $rc $out
}
set small [slurp [file join $cases paircap_small.spice]]
set caps [paircap::read $small latch]

test paircap-1 {known answer: totals count ground and every coupling once; the difference's sign follows the order} -body {
    # m: 2 + 0.5 + 0.25 = 2.75 fF; mb: 4 + 0.5 + 0.75 = 5.25 fF (a coupling counted twice, or
    # left out, moves either by a factor near 2)
    set a [paircap::pair $caps M/MB]
    set b [paircap::pair $caps mb/m]
    list [lmap v [dict get $a values] {ff $v}] [ff [dict get $a diff]] [ff [dict get $a coupling]] \
        [lmap v [dict get $b values] {ff $v}] [ff [dict get $b diff]]
} -result {{2.750 5.250} -2.500 0.500 {5.250 2.750} 2.500}
test paircap-2 {known answer: the Miller couplings, in both orders; values with fF, f and p scales} -body {
    set a [paircap::pair $caps M-MBX/MB-MX]
    set b [paircap::pair $caps MB-MX/MBX-M]
    list [lmap v [dict get $a values] {ff $v}] [ff [dict get $a diff]] [lmap v [dict get $b values] {ff $v}] [ff [dict get $b diff]] \
        [ff [paircap::total $caps mx]]
} -result {{0.250 0.750} -0.500 {0.750 0.250} 0.500 2.250}
test paircap-3 {a hierarchical net matches by its last part; the file's other subcircuit is not read} -body {
    set p [paircap::pair $caps op/on]
    list [dict get $p names] [lmap v [dict get $p values] {ff $v}] [catch {paircap::net $caps a}]
} -result {{x1/op x1/on} {1.000 2.000} 1}
test paircap-4 {the printed lines, from the command line} -body {
    lassign [run [file join $cases paircap_small.spice] -cell latch M/MB M-MBX/MB-MX] rc out
    list $rc [string map [list [file join $cases paircap_small.spice] FILE] $out]
} -result {0 {paircap FILE: 8 capacitances, 12.0 fF in all
pair m/mb: 2.750 / 5.250 fF, difference -2.500 fF, coupling 0.500 fF
couplings m-mbx/mb-mx: 0.250 / 0.750 fF, difference -0.500 fF}}
test paircap-5 {a net that is not in the netlist fails} -body {
    lassign [run [file join $cases paircap_small.spice] -cell latch M/NOSUCH] rc out
    list $rc [string match "*no net nosuch*" $out] [regexp {pair } $out]
} -result {1 1 0}
test paircap-6 {a garbled C line, a missing file, two subcircuits with none named, a pair of one net, a bad pair fail} -body {
    list [lindex [run [file join $cases paircap_garbled.spice] M/MB] 0] \
        [lindex [run [file join $cases no_such.spice] M/MB] 0] \
        [lindex [run [file join $cases paircap_small.spice] M/MB] 0] \
        [catch {paircap::pair $caps M/m}] [catch {paircap::pair $caps M-MB/MB-M}] [catch {paircap::pair $caps M}] \
        [catch {paircap::read "C1 a b\n"}] [catch {paircap::read "C1 a a 1f\n"}] [catch {paircap::read "R1 a b 1k\n"}]
} -result {1 1 1 1 1 1 1 1 1}
test paircap-7 {values: scales and units} -body {
    list [paircap::value 1e-15] [paircap::value 0.5fF] [paircap::value 2F] [paircap::value 3p] [catch {paircap::value 1fx}] [catch {paircap::value -1f}]
} -result {1e-15 5e-16 2e-15 3e-12 1 1}
cleanupTests
