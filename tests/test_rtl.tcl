#----------------------------------------------------------------------------------------------
# test_rtl.tcl: the test-mode logic in Icarus, and its benches' parsers
#----------------------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
source [file join $root benches logic_tb.tcl]
source [file join $root benches logic_reset.tcl]
source [file join $root benches rx_prbs_logic.tcl]
source [file join $root benches flow flow.tcl]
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

# ---- logic_tb's transcript ------------------------------------------------------------------
proc tb_text {flips fails {finish 1}} {
    set t "channel LATENCY_NS 0.750 ns: CKT rises at 3.250 ns\n"
    foreach f $flips { append t "flip_errors = $f\n" }
    if {$fails ne ""} { append t "failures = $fails\n" }
    if {$finish} { append t "benches/logic_tb.sv:258: \$finish called at 1320901500 (1ps)\n" }
    return $t
}
proc ones {n {v 1}} { lrepeat $n $v }
test tb-1 {a whole transcript: 127 flips and the failures line, in order} -body {
    set l [logic_tb::figures [tb_text [concat [ones 126] 3] 2]]
    list [llength $l] [lindex $l 125] [lindex $l 126] [lindex $l end]
} -result {128 {flip_errors = 1} {flip_errors = 3} {failures = 2}}
test tb-2 {126 flips is not a whole transcript} -body {
    logic_tb::figures [tb_text [ones 126] 0]
} -returnCodes error -result {logic_tb: 126 flip_errors lines, 127 expected}
test tb-3 {no failures line} -body {
    logic_tb::figures [tb_text [ones 127] ""]
} -returnCodes error -result {logic_tb: 0 failures lines, 1 expected}
test tb-4 {a bench stopped before $finish} -body {
    logic_tb::figures [tb_text [ones 127] 0 0]
} -returnCodes error -result {logic_tb: the bench did not reach $finish}
test tb-5 {a garbled count} -body {
    logic_tb::figures [string map {"flip_errors = 1\nflip_errors = 1\nfailures" "flip_errors = 1\nflip_errors = x\nfailures"} [tb_text [ones 127] 0]]
} -returnCodes error -result {logic_tb: 'flip_errors = x' is not a count}
test tb-6 {a flip line after the failures line} -body {
    logic_tb::figures "[tb_text [ones 126] 0]flip_errors = 1\n"
} -returnCodes error -result {logic_tb: flip_errors after failures}

# ---- logic_reset's transcript and netlist ---------------------------------------------------
test rst-1 {x_outputs read as printed} -body {
    list [logic_reset::figure "gate-level LOCK first seen 41 bits\nx_outputs = 3\nx.sv:38: \$finish called at 841500 (1ps)\n"] \
         [logic_reset::figure "x_outputs = 0\n\$finish called at 1\n"]
} -result {3 0}
test rst-2 {no figure} -body {
    logic_reset::figure "gate-level LOCK first seen 41 bits\n\$finish called at 1\n"
} -returnCodes error -result {logic_reset: 0 x_outputs lines, 1 expected}
test rst-3 {more outputs than tmode has} -body {
    logic_reset::figure "x_outputs = 19\n\$finish called at 1\n"
} -returnCodes error -result {logic_reset: x_outputs '19' is not a count of 18 outputs}
test rst-4 {a garbled figure} -body {
    logic_reset::figure "x_outputs = 1e\n\$finish called at 1\n"
} -returnCodes error -result {logic_reset: x_outputs '1e' is not a count of 18 outputs}
test rst-5 {Yosys's own cells are found, the kit's pass} -body {
    set net "module tmode(CK, DIN);\n  input CK;\n  sky130_fd_sc_hd__dfrtp_1 _12_ (\n    .CLK(CK)\n  );\n  \\\$_DFF_P_  _13_ (\n    .C(CK)\n  );\n  \\\$_XOR_ _14_ (\n  );\nendmodule\n"
    list [logic_reset::foreign_cells $net] [logic_reset::foreign_cells [string map [list "\\\$_DFF_P_ " sky130_fd_sc_hd__xor2_1 "\\\$_XOR_" sky130_fd_sc_hd__xor2_1] $net]]
} -result [list [list "\\\$_DFF_P_" "\\\$_XOR_"] {}]

# ---- rx_prbs: LOCK and ERRCNT bridged out of the logic --------------------------------------
proc end_log {lock bits} {
    set t "lock_end            =  $lock\n"
    for {set b 0} {$b < 16} {incr b} { append t "ec${b}_end             =  [lindex $bits $b]\n" }
    return $t
}
test rxl-1 {ERRCNT bit 0 is the least significant: bits 0 and 15 give 32769, bits 1 and 2 give 6} -body {
    set z [lrepeat 16 0.000000e+00]
    list [rx_logic::read_end [end_log 1.000000e+00 [lreplace [lreplace $z 0 0 1.0] 15 15 0.99]]] \
         [rx_logic::read_end [end_log 2.1e-03 [lreplace [lreplace $z 1 1 1.0] 2 2 1.0]]]
} -result {{lock 1 errcnt 32769} {lock 0 errcnt 6}}
test rxl-2 {a missing bit} -body {
    rx_logic::read_end [string map {"ec7_end" "ec7_x"} [end_log 1 [lrepeat 16 0]]]
} -returnCodes error -result {rx_logic: no ec7_end in the log}
test rxl-3 {a level between 0 and 1} -body {
    rx_logic::read_end [end_log 0.5 [lrepeat 16 0]]
} -returnCodes error -result {rx_logic: LOCK at 0.5 V is neither 0 nor 1}
test rxl-4 {a garbled value} -body {
    rx_logic::read_end [end_log 1 [lreplace [lrepeat 16 0] 3 3 1.0e]]
} -returnCodes error -result {rx_logic: ERRCNT[3] '1.0e' is not a number}
test rxl-5 {a bit measured twice} -body {
    rx_logic::read_end "[end_log 1 [lrepeat 16 0]]ec3_end = 1\n"
} -returnCodes error -result {rx_logic: ec3_end measured twice}

# ---- flow: detailed routing's report and the timing runs ----------------------------------
test flow-1 {DRC markers: an empty report is 0, three markers are 3} -body {
    set r "violation type: Short\n\tsrcs: net12 net40 \n\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n"
    append r "violation type: Metal Spacing\n\tsrcs: net3 \n\tbbox = ( 1, 2 ) - ( 1.1, 2.2 ) on Layer met2\n"
    append r "violation type: Short\n\tsrcs: VPWR net7 \n\tbbox = ( 5, 6 ) - ( 5.2, 6.1 ) on Layer met1\n"
    list [flow::drc_markers ""] [flow::drc_markers $r]
} -result {0 3}
set sta_ok "OpenROAD 26Q2\nwigdec setup_slack = 0.2921\nwigdec hold_slack = -0.0724\n\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 3 pin violations.\n"
test flow-2 {setup and hold read apart, the sign kept} -body {
    list [flow::sta_value $sta_ok setup_slack] [flow::sta_value $sta_ok hold_slack] [flow::antenna_nets $sta_ok]
} -result {0.2921 -0.0724 2}
test flow-3 {no setup line} -body {
    flow::sta_value [string map {"wigdec setup_slack" "wigdec setup"} $sta_ok] setup_slack
} -returnCodes error -result {flow: 0 'setup_slack' lines in the timing run, 1 expected}
test flow-4 {two hold lines} -body {
    flow::sta_value "${sta_ok}wigdec hold_slack = 0.1\n" hold_slack
} -returnCodes error -result {flow: 2 'hold_slack' lines in the timing run, 1 expected}
test flow-5 {a garbled slack} -body {
    flow::sta_value [string map {"= 0.2921" "= 0.29.21"} $sta_ok] setup_slack
} -returnCodes error -result {flow: setup_slack '0.29.21' is not a number}
test flow-6 {no antenna count} -body {
    flow::antenna_nets [string map {"Found 2 net violations" "Found two nets"} $sta_ok]
} -returnCodes error -result {flow: 0 antenna counts in the timing run, 1 expected}

cleanupTests
