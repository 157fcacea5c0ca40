#----------------------------------------------------------------------------------------------
# post.tcl: bandwidth and phase margin from wrdata AC tables
#----------------------------------------------------------------------------------------------
#
#   tclsh tools/post.tcl bandwidth FILE NAME      FILE: frequency, magnitude (dB); prints NAME
#                                                 in MHz (the -3 dB frequency, meas::bandwidth)
#   tclsh tools/post.tcl phase_margin FILE NAME   FILE: frequency, |T| (dB), phase of T (deg);
#                                                 prints NAME in degrees (meas::phase_margin)
# FILE is read from $SIGNOFF_DIR (the run's folder) when it is set, else as given.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools meas.tcl]
if {[llength $argv] != 3} { puts stderr "usage: tclsh tools/post.tcl bandwidth|phase_margin FILE NAME"; exit 2 }
lassign $argv what file name
if {[info exists env(SIGNOFF_DIR)]} { set file [file join $env(SIGNOFF_DIR) $file] }
switch -- $what {
    bandwidth {
        set d [meas::read_wrdata $file 1]
        meas::figure $name [expr {[meas::bandwidth [dict get $d x] [dict get $d y1]] / 1e6}]
    }
    phase_margin {
        set d [meas::read_wrdata $file 2]
        meas::figure $name [meas::phase_margin [dict get $d x] [dict get $d y1] [dict get $d y2]]
    }
    default { puts stderr "post.tcl: unknown measurement '$what'"; exit 2 }
}
