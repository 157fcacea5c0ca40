#------------------------------------------------------------------------------
# test_tools.tcl: tests of crossing.tcl, post.tcl and break_loop.tcl
#------------------------------------------------------------------------------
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
test crossing-4 {a parameter override that is not NAME=VALUE fails} -body {
    lassign [run tools/crossing.tcl ff_tran ss_cold low -40 1.62 vcm2:1.35] rc out
    list $rc [string match "*'vcm2:1.35' is not NAME=VALUE*" $out]
} -result {1 1}
test crossing-5 {a parameter that the deck does not set fails before anything is built or simulated} -body {
    # Read from the deck's source (benches/tia_ac.sp): no netlist or earlier build is needed.
    set out_dir [file join $root build crossing tia_ac_ss_cold_reslow_-40C_1.62V_nosuch1]
    file delete -force $out_dir
    lassign [run tools/crossing.tcl tia_ac ss_cold low -40 1.62 nosuch=1] rc out
    list $rc [string match "*sets no .param nosuch*" $out] [file exists $out_dir]
} -result {1 1 0}
test crossing-6 {a parameter for a command bench, which has no deck, fails} -body {
    lassign [run tools/crossing.tcl rx_prbs tt low 27 1.8 vdd=1.8] rc out
    list $rc [string match "*has no deck*" $out]
} -result {1 1}
test post-1 {a garbled AC table fails and prints no figure} -body {
    lassign [run tools/post.tcl bandwidth [file join $cases wrdata_garbled.txt] bw_mhz] rc out
    list $rc [regexp {bw_mhz\s*=} $out]
} -result {1 0}
test post-2 {a missing AC table fails} -body {
    lindex [run tools/post.tcl bandwidth [file join $cases no_such_file.txt] bw_mhz] 0
} -result 1

# tools/break_loop.tcl on a small netlist as xschem writes one (written here, in a temporary file).
set brk_dir [file join $root build tests]
file mkdir $brk_dir
set brk_in [file join $brk_dir brk_in.spice]
set brk_out [file join $brk_dir brk_out.spice]
set f [open $brk_in w]
puts $f {** sch_path: /x/amp.sch
**.subckt amp IN OUT VDD VSS
*.iopin IN
XM1 D IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2' mult=1 m=1
XM2 OUT D X VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XR1 X VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
**.ends
.end}
close $f
proc brk_lines {} {
    global brk_out
    set f [open $brk_out r]; set t [read $f]; close $f
    return [lrange [split [string trim $t] \n] 1 end]
}
test break-1 {known answer: the device's pin moves to the new port, the inner net becomes a port} -body {
    file delete -force $brk_out
    lassign [run tools/break_loop.tcl $brk_in $brk_out amp XM2 D DG] rc out
    set l [brk_lines]
    list $rc [lindex $l 0] [lindex $l 2] [lindex $l 1] [lindex $l end]
} -result {0 {.subckt amp_brk IN OUT VDD VSS D DG} {XM2 OUT DG X VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1} {XM1 D IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' pd='2' mult=1 m=1} {.ends amp_brk}}
test break-2 {a net that is already a port is not added twice} -body {
    file delete -force $brk_out
    lassign [run tools/break_loop.tcl $brk_in $brk_out amp XM2 OUT FB] rc out
    set l [brk_lines]
    list $rc [lindex $l 0] [lsearch -inline $l XM2*]
} -result {0 {.subckt amp_brk IN OUT VDD VSS FB} {XM2 FB D X VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1}}
test break-3 {a net on two pins of the device is ambiguous and fails} -body {
    file delete -force $brk_out
    lassign [run tools/break_loop.tcl $brk_in $brk_out amp XR1 VSS FB] rc out
    list $rc [string match "*2 pins on VSS*" $out] [file exists $brk_out]
} -result {1 1 0}
test break-4 {a device that is not in the cell fails} -body {
    lassign [run tools/break_loop.tcl $brk_in $brk_out amp XM9 D DG] rc out
    list $rc [string match "*0 devices named XM9*" $out]
} -result {1 1}
test break-5 {a cell that is not in the file fails} -body {
    lassign [run tools/break_loop.tcl $brk_in $brk_out bias XM2 D DG] rc out
    list $rc [string match "*no subcircuit bias*" $out]
} -result {1 1}
test break-6 {a missing netlist or argument fails} -body {
    list [lindex [run tools/break_loop.tcl [file join $cases no_such.spice] $brk_out amp XM2 D DG] 0] \
         [lindex [run tools/break_loop.tcl $brk_in $brk_out amp XM2 D] 0]
} -result {1 1}
test break-7 {a net that the device does not touch fails} -body {
    lassign [run tools/break_loop.tcl $brk_in $brk_out amp XM2 IN DG] rc out
    list $rc [string match "*0 pins on IN*" $out]
} -result {1 1}

file delete -force $brk_in $brk_out
cleanupTests
