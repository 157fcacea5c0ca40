#------------------------------------------------------------------------------
# test_ff_offset.tcl: benches/ff_offset.sp's search against flip-flops of known offset
#------------------------------------------------------------------------------
# The bench runs in ngspice with the kit's devices replaced by plain ones (tests/cases/
# ff_offset_stubs.spice: resistors, a MIM as a capacitor, the kit buffers as smooth switches) and
# the flip-flop by a behavioural one: it reads 1 at CK's rise where v(INP) - v(INN) is above
# fvos + fh (0.5 - Q), Q its last decision, so that its trip after a 1 is fvos - fh/2 and after
# a 0 fvos + fh/2. The search resolves 128 mV / 2^10 = 0.125 mV: each trip within 0.0625 mV.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc readf {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

set bench [readf [file join $root benches ff_offset.sp]]
set stubs [readf [file join $root tests cases ff_offset_stubs.spice]]
set dir [file join $root build test_ff_offset]
file mkdir $dir

# One run: the flip-flop's subcircuit text ff, its offset and memory; returns the printed figures.
proc run_offset {name ff fvos fh} {
    global bench stubs dir
    set deck "* ff_offset.sp against a behavioural flip-flop ($name)\n.param vdd=1.8\n.param fvos=$fvos\n.param fh=$fh\n$stubs\n$ff\n$bench"
    set text [meas::ngspice $dir $name $deck]
    set out [dict create]
    foreach k {ff_vos_mv ff_hyst_mv ff_trip1_mv ff_trip0_mv} {
        if {![regexp -line "^$k = (\\S+)\\s*\$" $text -> v]} { error "$name: no $k printed" }
        dict set out $k [meas::number $v $k]
    }
    return $out
}
set ff_behav [readf [file join $root tests cases ff_offset_behav.spice]]
# A flip-flop whose Q never rises (its data tied low).
set ff_stuck [string map {{v(INP,INN)} {-1}} $ff_behav]

test ffoff-1 {offset +7.3 mV, memory +3 mV: trips 5.8 after a 1 and 8.8 after a 0} -body {
    set r [run_offset pos $ff_behav 7.3m 3m]
    list [near [dict get $r ff_vos_mv] 7.3 0.07] [near [dict get $r ff_hyst_mv] 3.0 0.13] \
        [near [dict get $r ff_trip1_mv] 5.8 0.07] [near [dict get $r ff_trip0_mv] 8.8 0.07]
} -result {1 1 1 1}
test ffoff-2 {offset -11.1 mV, memory -2 mV (favours a flip): trips -10.1 after a 1 and -12.1 after a 0} -body {
    set r [run_offset neg $ff_behav -11.1m -2m]
    list [near [dict get $r ff_vos_mv] -11.1 0.07] [near [dict get $r ff_hyst_mv] -2.0 0.13] \
        [near [dict get $r ff_trip1_mv] -10.1 0.07] [near [dict get $r ff_trip0_mv] -12.1 0.07]
} -result {1 1 1 1}
test ffoff-3 {an offset outside the +-128 mV search fails} -body {
    run_offset far $ff_behav 140m 0
} -returnCodes error -match glob -result {ngspice far*}
test ffoff-4 {a flip-flop that never reads 1 fails} -body {
    run_offset stuck $ff_stuck 0 0
} -returnCodes error -match glob -result {ngspice stuck*}
test ffoff-5 {no flip-flop in the netlist fails} -body {
    run_offset missing "" 0 0
} -returnCodes error -match glob -result {ngspice missing*}

cleanupTests
