#!/usr/bin/env tclsh
# plot_lock.tcl: the lock transient of a loop run as a small PNG: the fine
# code f1, the coarse code m1 and the placement error against input cycle.
#
#   tclsh scripts/plot_lock.tcl WAVE VDD OUT.png "run label"
#
# WAVE is the loop bench's loop_wave.txt (the vectors that
# scripts/loop_post.tcl reads). Per strobe rise ts, with tin the latest input
# rise before it and T the median input period:
#   cycle = index of tin among the input rises
#   e     = wrap(ts - tin - T/4, T)           (meas::placement_errors)
#   m1,f1 = codes sampled at tin              (as loop_post.tcl takes them)
# The table goes to OUT.dat beside the PNG; gnuplot draws it. Fails when the
# wave file or gnuplot is missing.
set here [file dirname [file normalize [info script]]]
source [file join $here meas.tcl]

proc fail {msg} { puts stderr "plot_lock.tcl: $msg"; exit 1 }
if {[llength $argv] != 4} { fail "usage: plot_lock.tcl WAVE VDD OUT.png LABEL" }
lassign $argv wave vdd png label
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed" }
set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
if {[catch {meas::read_wrdata $wave $names} w]} { fail $w }
set thr [expr {$vdd / 2.0}]
set t [dict get $w t]
set in_r [meas::crossings $t [dict get $w clk_in] $thr rise]
set st_r [meas::crossings $t [dict get $w strobe] $thr rise]
if {![llength $st_r]} { fail "the strobe never rises" }
set T [meas::period $in_r]

set dat [file rootname $png].dat
file mkdir [file dirname $png]
set fh [open $dat w]
puts $fh "# cycle placement_error_ps m1 f1   ($label)"
foreach p [meas::placement_errors $in_r $st_r $T] {
    lassign $p ts tin e
    set cyc [lsearch -exact $in_r $tin]
    set mb {}; set fb {}
    foreach n {m1_0 m1_1 m1_2 m1_3} { lappend mb [meas::sample_at $t [dict get $w $n] $tin] }
    foreach n {f1_0 f1_1 f1_2 f1_3} { lappend fb [meas::sample_at $t [dict get $w $n] $tin] }
    puts $fh [format "%d %.3f %d %d" $cyc [expr {$e * 1e12}] \
        [meas::gray_to_bin [meas::bits_to_code $mb $thr]] [meas::bits_to_code $fb $thr]]
}
close $fh

set gp [open "|gnuplot 2>@1" w]
puts $gp "set terminal png size 640,420 font ',9' noenhanced"
puts $gp "set output '$png'"
puts $gp "set multiplot layout 2,1 title '[string map {' {}} $label]'"
puts $gp "set grid; set xlabel 'input cycle'; set ylabel 'code'; set key top left"
puts $gp "plot '$dat' using 1:4 with steps lw 2 title 'fine code f1', '' using 1:3 with steps lw 2 title 'coarse code m1'"
puts $gp "set ylabel 'placement error (ps)'; set yrange \[-20:20\]"
puts $gp "plot '$dat' using 1:2 with linespoints pt 7 ps 0.5 title 'strobe - input - T/4, mod T', 6 lt 0 lw 2 dt 2 title '6 ps row', -6 lt 0 lw 2 dt 2 notitle"
puts $gp "unset multiplot"
if {[catch {close $gp} err]} { fail "gnuplot: $err" }
if {![file exists $png]} { fail "gnuplot wrote no $png" }
