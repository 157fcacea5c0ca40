# Tests of the command-line checks of tools/crossing.tcl and tools/post.tcl: a garbled or
# missing argument or input must fail before anything is simulated or printed as a figure.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
proc run {args} {
    global root
    set here [pwd]
    cd $root
    set rc [catch {exec [info nameofexecutable] {*}$args 2>@1} out]
    cd $here
    return [list $rc $out]
}

test crossing-1 {a resistor corner that is neither low nor high fails} -body {
    lassign [run tools/crossing.tcl bias_start ss_cold typical -40 1.62] rc out
    list $rc [string match "*RES must be low or high*" $out]
} -result {1 1}
test crossing-2 {a garbled supply voltage fails} -body {
    lassign [run tools/crossing.tcl bias_start ss_cold low -40 1.62x] rc out
    list $rc [string match "*VDD '1.62x' is not a number*" $out]
} -result {1 1}
test crossing-3 {a missing argument fails} -body {
    lindex [run tools/crossing.tcl bias_start ss_cold low -40] 0
} -result 1
test post-1 {a garbled AC table fails and prints no figure} -body {
    lassign [run tools/post.tcl bandwidth [file join $cases wrdata_garbled.txt] bw_mhz] rc out
    list $rc [regexp {bw_mhz\s*=} $out]
} -result {1 0}
test post-2 {a missing AC table fails} -body {
    lindex [run tools/post.tcl bandwidth [file join $cases no_such_file.txt] bw_mhz] 0
} -result 1

cleanupTests
