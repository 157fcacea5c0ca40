#!/usr/bin/env tclsh
#----------------------------------------------------------------------------------------------
# run_tests.tcl: runs every tcltest file, exits 1 on a failure
#----------------------------------------------------------------------------------------------
# tcltest alone does not set the exit code; the closing line is "tcltest: N passed, N failed".
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set out [exec [info nameofexecutable] $file 2>@1]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        puts "[file tail $file]: no tcltest summary: counted as failed"
        incr broken
        continue
    }
    if {$s > 0} { puts "[file tail $file]: $s skipped: counted as failed"; incr failed $s }
    incr passed $p
    incr failed $f
}
puts "tcltest: $passed passed, [expr {$failed + $broken}] failed"
exit [expr {($failed + $broken) > 0}]
