#----------------------------------------------------------------------------------------------
# rx_trim_post.tcl: rx_trim's figures from its printed rows
#----------------------------------------------------------------------------------------------
# Reads the rows that benches/rx_trim.sp printed in $SIGNOFF_DIR/run.log.
set root [pwd]
source [file join $root tools meas.tcl]
if {![info exists env(SIGNOFF_DIR)]} { puts stderr "rx_trim_post: SIGNOFF_DIR is not set"; exit 1 }
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} { puts stderr "rx_trim_post: no $log"; exit 1 }
set f [open $log r]; set text [read $f]; close $f
set rows {}
foreach line [split $text \n] {
    if {[regexp {^trim (\d+) ([01]) (\S+) (\S+)\s*$} $line -> c k vp vt]} { lappend rows [list $c $k $vp $vt] }
}
set d [meas::trim_figures $rows 0.5e-6]
foreach name {offset_ua residual_ua range_ua off15_ua off16_ua step_ua} { meas::figure $name [dict get $d $name] }
meas::figure best_code [dict get $d code]
