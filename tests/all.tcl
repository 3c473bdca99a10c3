#!/usr/bin/env tclsh
# all.tcl: runs every tests/*.test, each in its own tclsh, and sums their
# tcltest results.
#
#   tclsh tests/all.tcl
#
# Prints each file's output and, last, the line
#   tcltest: N passed, M failed
# A file that exits non-zero or prints no tcltest summary counts as one
# failure. Exits 1 when M > 0 or no test file is found.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
foreach f $files {
    set name [file tail $f]
    set rc [catch {exec $tclsh $f 2>@1} out opts]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> nt np ns nf]} {
        incr passed $np
        incr failed $nf
        if {$rc && $nf == 0} {
            puts "all.tcl: $name exited with an error"
            incr failed
        }
    } else {
        puts "all.tcl: $name printed no tcltest summary"
        incr failed
    }
}
if {[llength $files] == 0} {
    puts "all.tcl: no test file found in $here"
    incr failed
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
