#------------------------------------------------------------------------------
# crossing.tcl: one bench at a crossing corner the lock omits
#------------------------------------------------------------------------------
#
#   tclsh tools/crossing.tcl BENCH BASE RES TEMP VDD [NAME=VALUE ...]
#
# BASE is a corner of signoff/wigdec.toml (its transistor models are kept); RES is low or high
# (resistors and capacitors both moved there: the passives against the transistors); TEMP and
# VDD replace the corner's. signoff sim (--schematic, so that device names stay) writes the bench's deck for BASE into
# build/crossing/BENCH_BASE_RES_TEMP_VDD; this script edits a copy of that deck's corner lines
# (the kit's res/cap parameter and corner files, .temp and the supply value) and runs it in
# ngspice in the same folder. It prints the deck's "name = number" lines under the crossing's
# name, and exits 1 when signoff sim or ngspice fails, when a corner line is missing from the
# deck, or when the deck printed no figure. Each NAME=VALUE replaces the value of the deck's own
# `.param NAME=` line (a figure that the bench takes from another block's run at its corner, such
# as ff_tran's postamp2 common mode); a NAME that the deck does not set is an error. The crossing's
# log replaces the base run's run.log, so that a post script reads the crossing's rows.
source [file join [file dirname [info script]] meas.tcl]
if {[llength $argv] < 5} { puts stderr "usage: tclsh tools/crossing.tcl BENCH BASE RES TEMP VDD \[NAME=VALUE ...\]"; exit 1 }
lassign $argv bench base res temp vdd
set overrides {}
foreach a [lrange $argv 5 end] {
    if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $a -> pn pv]} { puts stderr "crossing: '$a' is not NAME=VALUE"; exit 1 }
    dict set overrides [string tolower $pn] $pv
}
if {$res ni {low high}} { puts stderr "crossing: RES must be low or high, not '$res'"; exit 1 }
foreach {n v} [list TEMP $temp VDD $vdd] {
    if {![string is double -strict $v]} { puts stderr "crossing: $n '$v' is not a number"; exit 1 }
}
# Each NAME must be set by a `.param NAME=` line of the bench's own deck (as signoff/wigdec.toml
# names it): checked on the deck's source before anything is built or simulated, and again on
# the deck that signoff writes.
if {[dict size $overrides]} {
    set f [open signoff/wigdec.toml r]; set toml [read $f]; close $f
    set src ""
    foreach block [lrange [split [string map [list {[[bench]]} \x01] $toml] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$bench\"" $block]} { regexp -line {^deck\s*=\s*"([^"]*)"} $block -> src }
    }
    if {$src eq ""} { puts stderr "crossing: bench $bench has no deck in signoff/wigdec.toml to set a .param in"; exit 1 }
    if {[catch {open $src r} f]} { puts stderr "crossing: can't read $bench's deck $src"; exit 1 }
    set srctext [read $f]; close $f
    foreach pn [dict keys $overrides] {
        if {![regexp -nocase -line "^\\.param\\s+$pn\\s*=" $srctext]} { puts stderr "crossing: the deck of $bench sets no .param $pn"; exit 1 }
    }
}
set name "${bench}_${base}_res${res}_${temp}C_${vdd}V"
if {[dict size $overrides]} { append name _ [join [lmap {k v} $overrides {string cat $k $v}] _] }
set out [file join build crossing $name]
file delete -force $out
if {[catch {exec signoff sim signoff/wigdec.toml $bench --corner $base --schematic --out $out 2>@1} msg]} {
    puts stderr "crossing: signoff sim $bench at $base failed: $msg"; exit 1
}
set runs [glob -nocomplain -directory [file join $out spec $bench $base] run.sp]
if {[llength $runs] != 1} { puts stderr "crossing: no deck of $bench at $base in $out"; exit 1 }
set dir [file dirname [lindex $runs 0]]
set f [open [lindex $runs 0] r]; set deck [read $f]; close $f

# The corner lines that signoff wrote: resistor and capacitor files, temperature, supply.
set edits 0
set lines {}
set basevdd ""
regexp {\* run at \S+, ([0-9.]+) V} $deck -> basevdd
if {$basevdd eq ""} { puts stderr "crossing: the deck names no supply voltage"; exit 1 }
foreach line [split $deck \n] {
    if {[regsub {parameters_res_(high|low|nom)\.spice} $line "parameters_res_$res.spice" line]} { incr edits }
    if {[regsub {parameters_cap_(high|low|nom)\.spice} $line "parameters_cap_$res.spice" line]} { incr edits }
    if {[regsub {rescap/res_\w+?__cap_\w+?(__lin)?\.spice} $line "rescap/res_${res}__cap_${res}\\1.spice" line]} { incr edits }
    if {[regsub {^\.temp\s+\S+} $line ".temp $temp" line]} { incr edits }
    if {[regexp {^\.param\s+vdd\s*=} $line]} { set line ".param vdd=$vdd"; incr edits }
    if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> pn] && [dict exists $overrides [string tolower $pn]]} {
        set line ".param $pn=[dict get $overrides [string tolower $pn]]"
        dict set done [string tolower $pn] 1
    }
    lappend lines $line
}
foreach pn [dict keys $overrides] {
    if {![info exists done] || ![dict exists $done $pn]} { puts stderr "crossing: the deck of $bench sets no .param $pn"; exit 1 }
}
if {$edits < 6} { puts stderr "crossing: only $edits of the 6 corner lines were found in the deck"; exit 1 }
set lines [lreplace $lines 0 0 "* crossing $name (from: [lindex $lines 0])"]
# ngspice writes run.log, as signoff names a deck's log, for the bench's post script below.
if {[catch {meas::ngspice $dir crossing [join $lines \n] run.log} log]} { puts stderr "crossing: $log"; exit 1 }
set figs {}
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { lappend figs "$k=$v" }
}
# The bench's post script, as signoff/wigdec.toml names it, on what the crossing deck wrote.
set f [open signoff/wigdec.toml r]; set toml [read $f]; close $f
set post ""
foreach block [lrange [split [string map [list {[[bench]]} \x01] $toml] \x01] 1 end] {
    if {[regexp -line "^name\\s*=\\s*\"$bench\"" $block]} { regexp -line {^post\s*=\s*"([^"]*)"} $block -> post }
}
if {$post ne ""} {
    set env(SIGNOFF_DIR) [file normalize $dir]
    if {[catch {exec {*}$post 2>@1} ptext]} { puts stderr "crossing: post '$post' failed: $ptext"; exit 1 }
    foreach line [split $ptext \n] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { lappend figs "$k=$v" }
    }
}
if {![llength $figs]} { puts stderr "crossing: $bench printed no figure at $name"; exit 1 }
puts "$name: [join $figs {, }]"
