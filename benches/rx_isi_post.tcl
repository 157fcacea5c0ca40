#------------------------------------------------------------------------------
# rx_isi_post.tcl: rx_isi's eye figures from its log and waveform
#------------------------------------------------------------------------------
# Reads $SIGNOFF_DIR/rx_isi_log.txt (isi_set, isi_rec, isi_dc lines) and rx_isi.txt (postamp2's
# differential output), both written by the same run of benches/rx_isi.sp, checks that the record is the PRBS7 that the test
# logic sends, and prints, over the period's 127 bits (each with eight bits of history):
#   lat_ns              mean delay from the photocurrent's edge to the output's mid-level crossing
#   isi1_pct, isi0_pct  closure of the 1 and 0 levels in % of the steady swing v1 - v0, where the
#                       flip-flop decides: tdecide after the crossing at its input
#   eye_pct             the inner eye there, over the steady swing
#   isi1_best_pct, isi0_best_pct, eye_best_pct, phase_best_ns   the same at the widest phase
#   zt_isi_kohm         steady swing over the photocurrent step (DC transimpedance)
set root [pwd]
source [file join $root tools meas.tcl]
proc fail {msg} { puts stderr "rx_isi_post: $msg"; exit 1 }
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set dir $env(SIGNOFF_DIR)
set log [file join $dir rx_isi_log.txt]
if {![file readable $log]} { fail "no $log" }
set f [open $log r]; set text [read $f]; close $f
set set {}; set dc {}; array set rec {}
foreach line [split $text \n] {
    if {[regexp {^isi_set (\S+) (\S+) (\S+) (\d+) (\d+) (\S+)\s*$} $line -> ipp tb t0 nlead nbits tdec]} {
        set set [list $ipp $tb $t0 $nlead $nbits $tdec]
    }
    if {[regexp {^isi_rec (\d+) (\S+)\s*$} $line -> j b]} { set rec($j) $b }
    if {[regexp {^isi_dc (\S+) (\S+)\s*$} $line -> v0 v1]} { set dc [list $v0 $v1] }
}
if {$set eq "" || $dc eq ""} { fail "no isi_set or isi_dc line in $log" }
lassign $set ipp tb t0 nlead nbits tdec
lassign $dc v0 v1
if {[catch {foreach w [list $ipp $tb $t0 $tdec $v0 $v1] { meas::number $w rx_isi_post }} msg]} { fail $msg }
if {$nbits < $nlead + 127} { fail "$nbits bits in the record: fewer than $nlead + 127" }
# The record must be one PRBS7 period, cyclically extended, as meas::prbs7 gives it.
set prbs [meas::prbs7 127]
for {set j 0} {$j < $nbits} {incr j} {
    if {![info exists rec($j)]} { fail "no bit $j in $log" }
    set want [lindex $prbs [expr {($j - $nlead + 127) % 127}]]
    if {$rec($j) != $want} { fail "bit $j is $rec($j), PRBS7 says $want" }
}
set starts {}; set bits {}
for {set j $nlead} {$j < $nlead + 127} {incr j} {
    lappend starts [expr {$t0 + $j * $tb}]
    lappend bits $rec($j)
}
if {[catch {
    set d [meas::read_wrdata [file join $dir rx_isi.txt] 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set lat [meas::latency $t $v $starts $bits [expr {($v0 + $v1) / 2.0}] $tb]
    set e [meas::eye_at $t $v $starts $bits $v0 $v1 [expr {[dict get $lat mean] + $tdec}]]
    set b [meas::eye_closure $t $v $starts $bits $v0 $v1 $tb 64]
} msg]} { fail $msg }
meas::figure lat_ns [expr {1e9 * [dict get $lat mean]}]
meas::figure isi1_pct [expr {100 * [dict get $e c1]}]
meas::figure isi0_pct [expr {100 * [dict get $e c0]}]
meas::figure eye_pct [expr {100 * [dict get $e eye]}]
meas::figure isi1_best_pct [expr {100 * [dict get $b c1]}]
meas::figure isi0_best_pct [expr {100 * [dict get $b c0]}]
meas::figure eye_best_pct [expr {100 * [dict get $b eye]}]
meas::figure phase_best_ns [expr {1e9 * [dict get $b phase]}]
meas::figure zt_isi_kohm [expr {1e-3 * ($v1 - $v0) / $ipp}]
