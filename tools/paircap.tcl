#----------------------------------------------------------------------------------------------
# paircap.tcl: wiring capacitance of paired nets from a C-only extraction
#----------------------------------------------------------------------------------------------
#   tclsh tools/paircap.tcl NETLIST [-cell NAME] PAIR ...
#
# NETLIST is a C-only extraction as signoff extract writes it (build/extracted/CELL.spice, lines
# "Cw0 CK CK2 4.949e-17") or as Magic's ext2spice writes it ("C0 a b 0.47fF"): one capacitor a
# line between two nets, or a net and ground. The capacitors of subcircuit NAME are read (by
# default the file's only subcircuit, or the lines outside any where it has none). A PAIR is
#   A/B       two nets: each net's total (every capacitor on it, to ground and to other nets),
#             the difference A - B and the coupling between A and B
#   A-B/C-D   two couplings (the Miller pairs of a latch): C(A,B), C(C,D) and their difference
# all in fF. Names match without regard to case; a name matches a hierarchical net by its last
# part too (x1/m for m), once only. Device capacitance is not in an extraction's C lines: these
# are the wiring's figures. A missing or unreadable file, a garbled C line, a net that no
# capacitor touches, a net that matches twice or a pair of one net exits 1.
namespace eval paircap {}

# A SPICE value with an optional scale (t g meg k m u n p f a, any case) and an optional unit F.
proc paircap::value {word} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $word -> num suf]} {
        error "paircap: '$word' is not a capacitance"
    }
    set suf [string tolower $suf]
    set scale 1.0
    if {[string match meg* $suf]} {
        set scale 1e6; set suf [string range $suf 3 end]
    } elseif {$suf ne "" && [dict exists {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string index $suf 0]]} {
        set scale [dict get {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string index $suf 0]]
        set suf [string range $suf 1 end]
    }
    if {$suf ni {"" f}} { error "paircap: '$word' is not a capacitance" }
    expr {$num * $scale}
}

# The capacitors of one cell: dict caps {a b} (lower case, sorted) -> farads, summed over lines.
proc paircap::read {text {cell ""}} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else { lappend lines $line }
    }
    set cells {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { lappend cells [string tolower $n] }
    }
    if {$cell eq ""} {
        if {[llength $cells] > 1} { error "paircap: [llength $cells] subcircuits ([join $cells {, }]): name one with -cell" }
        set cell [lindex $cells 0]
    } elseif {[string tolower $cell] ni $cells} {
        error "paircap: no subcircuit $cell"
    }
    set cell [string tolower $cell]
    set in [expr {$cell eq ""}]
    set caps [dict create]
    set n 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} { set in [expr {[string tolower [lindex $words 1]] eq $cell}]; continue }
        if {$head eq ".ends"} { if {$cell ne ""} { set in 0 }; continue }
        if {!$in || ![string match c* $head]} continue
        if {[llength $words] != 4} { error "paircap: garbled capacitor line '$line'" }
        lassign $words - a b v
        if {[catch {value $v} c]} { error "paircap: garbled capacitor line '$line'" }
        set a [string tolower $a]; set b [string tolower $b]
        if {$a eq $b} { error "paircap: capacitor line '$line' has one net on both ends" }
        set key [lsort [list $a $b]]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $c}]
        incr n
    }
    if {!$n} { error "paircap: no capacitor in [expr {$cell eq "" ? "the file" : $cell}]" }
    return $caps
}

# The netlist's net for a given name: itself, or the one hierarchical net whose last part it is.
proc paircap::net {caps name} {
    set name [string tolower $name]
    set nets [lsort -unique [concat {*}[dict keys $caps]]]
    if {$name in $nets} { return $name }
    set hits {}
    foreach n $nets { if {[string first / $n] >= 0 && [lindex [split $n /] end] eq $name} { lappend hits $n } }
    if {[llength $hits] == 1} { return [lindex $hits 0] }
    if {[llength $hits] > 1} { error "paircap: net $name matches [join $hits {, }]" }
    error "paircap: no net $name in the netlist"
}

# Total capacitance on a net and coupling between two nets, in farads.
proc paircap::total {caps net} {
    set sum 0.0
    dict for {k c} $caps { if {$net in $k} { set sum [expr {$sum + $c}] } }
    return $sum
}
proc paircap::coupling {caps a b} {
    set key [lsort [list $a $b]]
    expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}
}

# One PAIR -> dict kind (nets or couplings), names, values {x y} (F), diff (x - y, F) and, for
# nets, coupling (F).
proc paircap::pair {caps spec} {
    if {[regexp {^([^/-]+)-([^/-]+)/([^/-]+)-([^/-]+)$} $spec -> a b c d]} {
        set a [net $caps $a]; set b [net $caps $b]; set c [net $caps $c]; set d [net $caps $d]
        if {$a eq $b || $c eq $d} { error "paircap: '$spec' couples a net to itself" }
        if {[lsort [list $a $b]] eq [lsort [list $c $d]]} { error "paircap: '$spec' pairs a coupling with itself" }
        set x [coupling $caps $a $b]; set y [coupling $caps $c $d]
        return [dict create kind couplings names [list $a-$b $c-$d] values [list $x $y] diff [expr {$x - $y}]]
    }
    if {[regexp {^([^/]+)/([^/]+)$} $spec -> a b]} {
        set a [net $caps $a]; set b [net $caps $b]
        if {$a eq $b} { error "paircap: '$spec' pairs a net with itself" }
        set x [total $caps $a]; set y [total $caps $b]
        return [dict create kind nets names [list $a $b] values [list $x $y] diff [expr {$x - $y}] coupling [coupling $caps $a $b]]
    }
    error "paircap: '$spec' is neither A/B nor A-B/C-D"
}

# The printed line of one pair (fF, three decimals).
proc paircap::line {p} {
    lassign [dict get $p names] a b
    lassign [dict get $p values] x y
    set s [format "%s %s/%s: %.3f / %.3f fF, difference %.3f fF" [expr {[dict get $p kind] eq "nets" ? "pair" : "couplings"}] \
        $a $b [expr {$x * 1e15}] [expr {$y * 1e15}] [expr {[dict get $p diff] * 1e15}]]
    if {[dict get $p kind] eq "nets"} { append s [format ", coupling %.3f fF" [expr {[dict get $p coupling] * 1e15}]] }
    return $s
}

proc paircap::main {argv} {
    set cell ""
    set specs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-cell"} { set cell [lindex $argv [incr i]]; if {$cell eq ""} { error "paircap: -cell needs a name" }; continue }
        lappend specs $a
    }
    if {[llength $specs] < 2} { error "usage: tclsh tools/paircap.tcl NETLIST \[-cell NAME\] PAIR ..." }
    set specs [lassign $specs file]
    if {[catch {open $file r} f]} { error "paircap: can't read $file" }
    set text [::read $f]; close $f
    set caps [read $text $cell]
    set all 0.0
    dict for {k c} $caps { set all [expr {$all + $c}] }
    set pairs [lmap s $specs {pair $caps $s}]
    puts [format "paircap %s: %d capacitances, %.1f fF in all" $file [dict size $caps] [expr {$all * 1e15}]]
    foreach p $pairs { puts [line $p] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {paircap::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
