#!/usr/bin/env tclsh
# plot_model.tcl: the behavioural model's cold starts at 3.0, 4.0 and 5.0 GHz
# as a small PNG: the period path's fine code f2, the placement error, and
# the strobe enable and lock flag, against input cycle from reference valid.
#
#   tclsh scripts/plot_model.tcl RUNDIR OUT.png "run label"
#
# RUNDIR is a model bench run folder (make model: build/model/CORNER), whose
# lock_3p0.dat, lock_4p0.dat and lock_5p0.dat model/model_bench.tcl writes:
# one row per input cycle k, k, e (ps, the placement error of the strobe's
# rise in that cycle, wrap(ts - tin - T/4, T), '?' when there is none), m2,
# f2, strobe_en, locked ('?' while unknown). Rows of cycle 700 and later
# (the band change and the stop) are left out. gnuplot draws them. Fails
# when a file or gnuplot is missing, a row is garbled or a file has no row.
proc fail {msg} { puts stderr "plot_model.tcl: $msg"; exit 1 }
if {[llength $argv] != 3} { fail "usage: plot_model.tcl RUNDIR OUT.png LABEL" }
lassign $argv dir png label
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed" }
set ncold 700
file mkdir [file dirname $png]
set dats {}
foreach f {3p0 4p0 5p0} {
    set src [file join $dir lock_$f.dat]
    if {[catch {open $src} fh]} { fail "cannot read $src" }
    set rows 0
    set out [file join [file dirname $png] .model_lock_$f.tmp]
    set oh [open $out w]
    while {[gets $fh line] >= 0} {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 6 || ![string is integer -strict [lindex $line 0]]} { fail "$src: cannot read '$line'" }
        if {[lindex $line 0] >= $ncold} continue
        puts $oh $line
        incr rows
    }
    close $fh
    close $oh
    if {!$rows} { fail "$src has no row" }
    lappend dats $f $out
}
set gp [open "|gnuplot 2>@1" w]
puts $gp "set terminal png size 640,560 font ',9' noenhanced"
puts $gp "set output '$png'"
puts $gp "set datafile missing '?'"
puts $gp "set multiplot layout 3,1 title '[string map {' {}} $label]'"
puts $gp "set grid; set xrange \[0:$ncold\]; set key top left horizontal"
set p {}
foreach {f out} $dats { lappend p "'$out' using 1:4 with steps lw 1.2 title 'f2, [string map {p .} $f] GHz'" }
puts $gp "set ylabel 'fine code f2'; set yrange \[-0.5:17\]"
puts $gp "plot [join $p {, }]"
set p {}
foreach {f out} $dats { lappend p "'$out' using 1:2 with points pt 7 ps 0.3 title '[string map {p .} $f] GHz'" }
puts $gp "set ylabel 'placement error (ps)'; set yrange \[-20:20\]"
puts $gp "plot [join $p {, }], 6 lt 0 lw 2 dt 2 title '6 ps row', -6 lt 0 lw 2 dt 2 notitle"
set p {}
set off 0
foreach {f out} $dats {
    lappend p "'$out' using 1:(\$5 + $off) with steps lw 1.5 lc $off notitle"
    lappend p "'$out' using 1:(\$6 * 0.8 + $off + 0.1) with steps lw 1.5 lc $off dt 2 notitle"
    incr off 2
}
puts $gp "set ylabel 'strobe_en (solid), locked (dashed)'; set yrange \[-0.5:5.5\]; set ytics ('3.0 GHz' 0.5, '4.0 GHz' 2.5, '5.0 GHz' 4.5); set xlabel 'input cycle from reference valid'"
puts $gp "plot [join $p {, }]"
puts $gp "unset multiplot"
if {[catch {close $gp} err]} { fail "gnuplot: $err" }
foreach {f out} $dats { file delete $out }
if {![file exists $png]} { fail "gnuplot wrote no $png" }
