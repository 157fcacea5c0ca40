#----------------------------------------------------------------------------------------------
# logic_reset.tcl: tmode synthesised to sky130_fd_sc_hd, reset in Icarus
#----------------------------------------------------------------------------------------------
# A signoff command bench (no corners): Yosys maps rtl/tmode.sv and its parts to the kit's
# typical Liberty; Icarus runs benches/logic_reset.sv on that netlist with the kit's cell
# models; prints "x_outputs = N". A failed synthesis, compile or run, an unmapped cell, or a
# transcript without exactly one figure exits 1 with no figure. Works in $SIGNOFF_DIR
# (build/logic_reset without signoff).
namespace eval logic_reset {
    variable rtl {prbs7_gen.sv prbs7_check.sv err_count.sv tmode.sv}
}

# The x_outputs figure of logic_reset.sv's transcript: exactly one "x_outputs = N" line, N a
# count from 0 to 18 (the outputs), and the $finish line. Raises an error otherwise.
proc logic_reset::figure {text} {
    set vals {}
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^x_outputs\s*=\s*(.*)$} $line -> v]} { lappend vals $v }
        if {[string match {*\$finish called*} $line]} { set finished 1 }
    }
    if {[llength $vals] != 1} { error "logic_reset: [llength $vals] x_outputs lines, 1 expected" }
    set v [lindex $vals 0]
    if {![string is integer -strict $v] || $v < 0 || $v > 18} { error "logic_reset: x_outputs '$v' is not a count of 18 outputs" }
    if {!$finished} { error "logic_reset: the bench did not reach \$finish" }
    return $v
}

# Cells in Yosys's netlist that are not the kit's: Yosys's own internal cells ($_DFF_P_ and the
# like) or unknown names. Returns the list; empty when every cell is a sky130_fd_sc_hd cell.
proc logic_reset::foreign_cells {netlist} {
    set bad {}
    foreach line [split $netlist \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*\($} $line -> cell inst] || [regexp {^\s*(\\\$\S+|\$\S+)\s+\S+\s*\(} $line -> cell]} {
            if {$cell in {module input output wire assign}} { continue }
            if {![string match sky130_fd_sc_hd__* $cell]} { lappend bad $cell }
        }
    }
    return [lsort -unique $bad]
}

proc logic_reset::main {} {
    global env
    variable rtl
    set root [pwd]
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_reset]}]
    file mkdir $dir
    if {![info exists env(PDK_ROOT)]} { puts stderr "logic_reset: PDK_ROOT is not set"; exit 1 }
    set ref [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set lib [file join $ref lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set srcs {}
    foreach f $rtl { lappend srcs [file join $root rtl $f] }
    foreach f [concat $srcs [list $lib]] { if {![file exists $f]} { puts stderr "logic_reset: $f is missing"; exit 1 } }
    # Yosys's abc hangs with TERM unset or a long TMPDIR.
    set env(TMPDIR) /tmp
    if {![info exists env(TERM)] || $env(TERM) eq ""} { set env(TERM) dumb }
    set net [file join $dir tmode_syn.v]
    file delete $net
    set ys [join [list \
        "read_slang [join $srcs] --top tmode" \
        "hierarchy -check -top tmode" \
        "synth -top tmode -flatten" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*" \
        "opt_clean -purge" \
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "write_verilog -noattr -noexpr $net" \
        "tee -o [file join $dir stat.txt] stat -liberty $lib"] "; "]
    if {[catch {exec yosys -q -l [file join $dir yosys.log] -p $ys 2>@1} msg]} {
        puts stderr "logic_reset: yosys failed: $msg"; exit 1
    }
    if {![file exists $net]} { puts stderr "logic_reset: yosys wrote no netlist"; exit 1 }
    set f [open $net r]; set text [read $f]; close $f
    set bad [foreign_cells $text]
    if {[llength $bad]} { puts stderr "logic_reset: cells not mapped to the kit: $bad"; exit 1 }
    set vvp [file join $dir logic_reset.vvp]
    set v [file join $ref verilog]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp \
            [file join $v primitives.v] [file join $v sky130_fd_sc_hd.v] $net \
            [file join $root benches logic_reset.sv] 2>@1} msg]} {
        puts stderr "logic_reset: iverilog failed: $msg"; exit 1
    }
    if {[catch {exec vvp -n $vvp 2>@1} out]} { puts stderr "logic_reset: vvp failed: $out"; exit 1 }
    set f [open [file join $dir logic_reset.txt] w]; puts $f $out; close $f
    if {[catch {figure $out} x]} { puts stderr $x; exit 1 }
    foreach line [split $out \n] { if {[string match gate-level* $line]} { puts "# $line" } }
    puts "x_outputs = $x"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { logic_reset::main }
