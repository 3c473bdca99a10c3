# div_post.test: tests of meas::div_errors (scripts/meas.tcl) and
# scripts/div_post.tcl on synthetic divider runs with known answers.
#
#   tclsh tests/div_post.test        (or tclsh tests/all.tcl for every file)
#
# The waves are written by the tests themselves into a temporary folder,
# removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]
set tclsh [info nameofexecutable]
set script [file join $root scripts div_post.tcl]
if {[info exists env(vdd)]} { unset env(vdd) }

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase div_post_test_[pid]]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# level: a list of {time level} changes into a piecewise-linear list t v t v
# ..., starting at v0, each change a 10 ps ramp centred on its time (ps).
proc ramps {v0 changes} {
    set pwl [list 0.0 $v0]
    set level $v0
    foreach c [lsort -real -index 0 $changes] {
        lassign $c tc v
        lappend pwl [expr {$tc - 5.0}] $level [expr {$tc + 5.0}] $v
        set level $v
    }
    return $pwl
}

# pwl_at: values of a piecewise-linear list at the ascending times grid
proc pwl_at {pwl grid} {
    set pts {}
    foreach {x y} $pwl { lappend pts [list $x $y] }
    set n [llength $pts]
    set j 0
    set out {}
    foreach g $grid {
        while {$j < $n - 1 && [lindex $pts $j+1 0] <= $g} { incr j }
        lassign [lindex $pts $j] x0 y0
        if {$g <= $x0 || $j == $n - 1} {
            lappend out $y0
        } else {
            lassign [lindex $pts $j+1] x1 y1
            lappend out [expr {$y0 + ($y1 - $y0) * ($g - $x0) / ($x1 - $x0)}]
        }
    }
    return $out
}

# Synthetic run, times in ps, vdd 0.7 V: ncyc input cycles of period T and
# duty duty from 100 ps; stops: a list of {k kind len}: after input cycle k
# (counted from 0) the input stops for len ps, low (kind low) or high (kind
# high: it rises a quarter period after the cycle's end, holds, falls, and
# the next cycle starts half a period later; that rise is one more input
# rise). rst_n rises at 100 + 3.75 T. The output is the ideal divide-by-8 of
# the input rises after the release, delayed D: n counts those rises from 1;
# it rises at n = 4, 12, 20, ... and falls at n = 8, 16, ...; moves is a dict
# n -> n' that makes the edge due at n come at n' instead, drop lists the n
# whose edge is left out, stopafter leaves out every edge after n, and
# extra lists {t v} changes of the output added by hand; high 1 starts the
# output high until 50 ps after the release; shift s makes every edge come s
# input rises later (the first rise at n = 4 + s); clk_rx is clk_in rxd ps
# later (so the divider's delay from clk_rx is D - rxd). Returns {t clk_in
# rst_n clk_log clk_rx ncyc_rises tend}.
proc div_run {args} {
    set o [dict merge {T 200.0 ncyc 45 duty 0.5 stops {} D 80.0 moves {} drop {}
        stopafter {} extra {} high 0 shift 0 rxd 10.0 fin 5e9} $args]
    set vdd 0.7
    set T [dict get $o T]
    set rises {}
    set ch {}
    set tk 100.0
    for {set k 0} {$k < [dict get $o ncyc]} {incr k} {
        lappend rises $tk
        lappend ch [list $tk $vdd] [list [expr {$tk + [dict get $o duty] * $T}] 0.0]
        set tk [expr {$tk + $T}]
        foreach s [dict get $o stops] {
            lassign $s ks kind len
            if {$ks != $k} { continue }
            if {$kind eq "low"} {
                set tk [expr {$tk + $len}]
            } else {
                set tr [expr {$tk + 0.25 * $T}]
                lappend rises $tr
                lappend ch [list $tr $vdd] [list [expr {$tr + $len}] 0.0]
                set tk [expr {$tr + $len + 0.5 * $T}]
            }
        }
    }
    set tend [expr {$tk + 0.5 * $T}]
    set trel [expr {100.0 + 3.75 * $T}]
    set och {}
    if {[dict get $o high]} { lappend och [list [expr {$trel + 50.0}] 0.0] }
    set n 0
    foreach r $rises {
        if {$r < $trel} { continue }
        incr n
        set due {}
        set ns [expr {$n - [dict get $o shift]}]
        if {$ns <= 0} { continue }
        if {$ns % 8 == 4} { set due $vdd } elseif {$ns % 8 == 0} { set due 0.0 }
        if {$due eq {}} { continue }
        if {$n in [dict get $o drop]} { continue }
        if {[dict get $o stopafter] ne {} && $n > [dict get $o stopafter]} { continue }
        set at $n
        if {[dict exists [dict get $o moves] $n]} { set at [dict get [dict get $o moves] $n] }
        # the input rise number at, after the release
        set m 0
        foreach r2 $rises {
            if {$r2 < $trel} { continue }
            incr m
            if {$m == $at} { lappend och [list [expr {$r2 + [dict get $o D]}] $due]; break }
        }
    }
    foreach e [dict get $o extra] { lappend och $e }
    set sig(clk_in) [ramps 0.0 $ch]
    set sig(rst_n) [ramps 0.0 [list [list $trel $vdd]]]
    set sig(clk_log) [ramps [expr {[dict get $o high] ? $vdd : 0.0}] $och]
    set sig(clk_rx) [ramps 0.0 [lmap c $ch {list [expr {[lindex $c 0] + [dict get $o rxd]}] [lindex $c 1]}]]
    set grid {}
    for {set x 0.0} {$x <= $tend} {set x [expr {$x + 20.0}]} { lappend grid $x }
    foreach n {clk_in rst_n clk_log clk_rx} {
        foreach {x y} $sig($n) { if {$x >= 0 && $x <= $tend} { lappend grid $x } }
    }
    lappend grid $tend
    set grid [lsort -real -unique $grid]
    set out [list [lmap x $grid {expr {$x * 1e-12}}]]
    foreach n {clk_in rst_n clk_log clk_rx} { lappend out [pwl_at $sig($n) $grid] }
    lappend out [llength $rises] [expr {$tend * 1e-12}]
    return $out
}

# errs: meas::div_errors on a synthetic run, as the list of its counts
proc errs {args} {
    lassign [div_run {*}$args] t a b c
    set d [meas::div_errors $t $a $b $c 0.7]
    lmap k {release glitch first period half last errors periods} { dict get $d $k }
}

# ---------------------------------------------------------------- div_errors

# a clean run: 41 input rises after the release (n = 1 .. 41), output rises
# at n = 4, 12, 20, 28, 36 (4 periods), falls at 8 .. 40, then 1 input rise
test div-1 {a clean divide-by-8: no error, 4 periods} -body {
    errs
} -result {0 0 0 0 0 0 0 4}

test div-2 {stops of the input, low and high, are no error in themselves} -body {
    # after cycle 15 a 30 ns stop low, after cycle 28 one high (one more
    # input rise): counting is by input rises, not by time
    errs stops {{15 low 30000} {28 high 30000}}
} -result {0 0 0 0 0 0 0 4}

test div-3 {a divider delay of 1.5 periods is no error} -body {
    errs D 300.0
} -result {0 0 0 0 0 0 0 4}

test div-4 {a missing output pulse: one period of 16 and one low half of 12} -body {
    errs drop {20 24}
} -result {0 0 0 1 1 0 2 3}

test div-5 {a period of 7 then 9, and of 9 then 7} -body {
    list [errs moves {20 19}] [errs moves {20 21}]
} -result {{0 0 0 2 2 0 4 4} {0 0 0 2 2 0 4 4}}

test div-6 {halves of 3 and 5 in a period of 8} -body {
    errs moves {16 15}
} -result {0 0 0 0 2 0 2 4}

test div-7 {a full-swing runt inside a high half: two extra edges} -body {
    # clk_log high from n = 12; a 30 ps low pulse 250 ps after that rise
    # (after n = 13): the periods 12 -> runt (2 input rises) and runt -> 20
    # (6) are not 8; the halves 12 -> fall (2), fall -> rise (0) and rise ->
    # 16 (2) are not 4
    set r12 [expr {100.0 + (3 + 12) * 200.0 + 80.0}]
    errs extra [list [list [expr {$r12 + 250.0}] 0.0] [list [expr {$r12 + 280.0}] 0.7]]
} -result {0 0 0 2 3 0 5 5}

test div-8 {a dip to 60% of the supply inside a high half: a glitch, at 80% only} -body {
    set r12 [expr {100.0 + (3 + 12) * 200.0 + 80.0}]
    errs extra [list [list [expr {$r12 + 250.0}] 0.42] [list [expr {$r12 + 280.0}] 0.7]]
} -result {0 2 0 0 0 0 2 4}

test div-9 {a bump to 30% of the supply inside a low half: a glitch, at 20% only} -body {
    set f8 [expr {100.0 + (3 + 8) * 200.0 + 80.0}]
    errs extra [list [list [expr {$f8 + 250.0}] 0.21] [list [expr {$f8 + 280.0}] 0.0]]
} -result {0 2 0 0 0 0 2 4}

test div-10 {an output high at the release is one error} -body {
    errs high 1
} -result {1 0 0 0 0 0 1 4}

test div-11 {a first output rise after 11 input rises is late, after 10 it is not} -body {
    # the edges due at n = 4 and 8 left out: the first rise is at 12; every
    # edge 6 or 7 input rises later: the first rise is at 10 or 11
    list [errs drop {4 8}] [errs shift 6] [errs shift 7]
} -result {{0 0 1 0 0 0 1 3} {0 0 0 0 0 0 0 3} {0 0 1 0 0 0 1 3}}

test div-12 {a divider that stops toggling: the missing edges at the end} -body {
    # no edge after n = 20: 21 input rises after it, floor(19 / 4) = 4
    errs stopafter 20
} -result {0 0 0 0 0 4 4 2}

test div-13 {an output that never rises} -body {
    # 41 input rises after the release: first 1, last floor(39 / 4) = 9
    errs stopafter 0
} -result {0 0 1 0 0 9 10 0}

test div-14 {no release or no input edge fails} -body {
    lassign [div_run] t a b c
    set flat [lrepeat [llength $t] 0.0]
    list [catch {meas::div_errors $t $a $flat $c 0.7} e1] $e1 [catch {meas::div_errors $t $flat $b $c 0.7} e2] $e2
} -result {1 {meas::div_errors: rst_n is never released} 1 {meas::div_errors: the input has no rising edge}}

test count-1 {count_in: half-open window} -body {
    list [meas::count_in {1 2 3 4 5} 2 4] [meas::count_in {1 2 3} 0 1] [meas::count_in {} 0 9]
} -result {2 0 0}

# ---------------------------------------------------------------- div_post.tcl

# write_runs: four runs into folder name; runs is a list of four div_run
# option lists (fin, default 5e9, goes into the run file); fix is a dict
# k -> {tstop ncyc} overrides of the run file
proc write_runs {name runs {fix {}}} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set k 0
    foreach opts $runs {
        incr k
        lassign [div_run {*}$opts] t a b c rx nr tend
        set rows {}
        foreach x $t y1 $a y2 $b y3 $c y4 $rx {
            set ts [format %.9e $x]
            lappend rows "$ts [format %.6e $y1] $ts [format %.6e $y2] $ts [format %.6e $y3] $ts [format %.6e $y4]"
        }
        write_file [file join $dir div_wave_$k.txt] "[join $rows \n]\n"
        set stop [expr {[string match *stops* $opts] ? 1 : 0}]
        set tstop $tend
        set ncyc $nr
        if {[dict exists $fix $k]} { lassign [dict get $fix $k] tstop ncyc }
        set fin [dict get [dict merge {fin 5e9} $opts] fin]
        write_file [file join $dir div_run_$k.txt] "tstop = $tstop\nncyc = $ncyc\nfin = $fin\nduty = 0.5\nstop = $stop\n"
    }
    return $dir
}

proc run_post {dir args} {
    global tclsh script
    set old [pwd]
    cd $dir
    set rc [catch {exec $tclsh $script {*}$args 2>@1} out]
    cd $old
    list $rc $out
}

# the deck's four runs: 3.0 GHz (T 333.3 ps, clk_rx 10 ps after clk_in: the
# divider's delay from clk_rx 70 ps), 5.0 GHz at 40% (clk_rx 25 ps after:
# 55 ps) and 60%, and 5.0 GHz with the stops
set five [list {fin 3e9 T 333.3} {duty 0.4 rxd 25.0} {duty 0.6} {stops {{15 low 30000} {28 high 30000}}}]

test post-1 {four clean runs: errors = 0, a note for each run, the delays at 3.0 and 5.0 GHz} -body {
    lassign [run_post [write_runs p1 $five] 0.7] rc out
    list $rc [regexp -all -line {^note: run \d .* errors 0 \(release 0, glitch 0, first 0, period 0, half 0, last 0\)$} $out] \
        [regexp -line {^errors = 0$} $out] [regexp -inline -line {^delay_3g_ps = .*$} $out] \
        [regexp -inline -line {^delay_5g_ps = .*$} $out]
} -result {0 4 1 {{delay_3g_ps = 70.00}} {{delay_5g_ps = 55.00}}}

test post-1b {the delays follow their runs: swapped offsets give swapped delays} -body {
    set runs [list {fin 3e9 T 333.3 rxd 25.0} {duty 0.4 rxd 10.0} {duty 0.6} {stops {{15 low 30000} {28 high 30000}}}]
    lassign [run_post [write_runs p1b $runs] 0.7] rc out
    list $rc [regexp -inline -line {^delay_3g_ps = .*$} $out] [regexp -inline -line {^delay_5g_ps = .*$} $out]
} -result {0 {{delay_3g_ps = 55.00}} {{delay_5g_ps = 70.00}}}

test post-1c {a divider with no output rise at 3.0 GHz fails with no figure} -body {
    set runs [lreplace $five 0 0 {fin 3e9 T 333.3 stopafter 0}]
    lassign [run_post [write_runs p1c $runs] 0.7] rc out
    list $rc [string match {*run 1: no clk_log rise after the release*} $out] [string match {*errors =*} $out]
} -result {1 1 0}

test post-2 {the errors of the runs add up} -body {
    set runs [lreplace $five 1 1 {drop {20 24}}]
    set runs [lreplace $runs 3 3 {high 1}]
    lassign [run_post [write_runs p2 $runs] vdd=0.7] rc out
    list $rc [lindex [split $out \n] end]
} -result {0 {errors = 3}}

test post-3 {a run that did not reach its stop time fails with no figure} -body {
    lassign [run_post [write_runs p3 $five {3 {1e-6 45}}] 0.7] rc out
    list $rc [string match {*run 3 ends at * ps, before its stop time 1000000.0 ps*} $out] [string match {*errors =*} $out]
} -result {1 1 0}

test post-4 {an input with another count of rises than the deck made fails} -body {
    lassign [run_post [write_runs p4 $five [dict create 4 [list 1e-9 45]]] 0.7] rc out
    set dir [file join $::work p4]
    # the stop time is met (1 ns), the count is not (46 rises)
    list $rc [string match {*run 4 has 46 input rising edges, its deck made 45*} $out]
} -result {1 1}

test post-5 {a missing wave or run file, or a garbled one, fails with no figure} -body {
    set dir [write_runs p5 $five]
    file delete [file join $dir div_wave_2.txt]
    lassign [run_post $dir 0.7] rc1 out1
    set dir [write_runs p5b $five]
    write_file [file join $dir div_run_4.txt] "tstop = 1e-8\nncyc = 45\nfin = 5e9\nduty = half\nstop = 0\n"
    lassign [run_post $dir 0.7] rc2 out2
    set dir [write_runs p5c $five]
    file delete [file join $dir div_run_1.txt]
    lassign [run_post $dir 0.7] rc3 out3
    list $rc1 [string match {*cannot read div_wave_2.txt*} $out1] $rc2 [string match {*div_run_4.txt line 4*} $out2] \
        $rc3 [string match {*cannot read div_run_1.txt*} $out3] [string match {*errors =*} "$out1$out2$out3"]
} -result {1 1 1 1 1 1 0}

test post-6 {a missing or garbled vdd fails; at vdd 1.4 no input edge is seen, and it fails} -body {
    set dir [write_runs p6 $five]
    lassign [run_post $dir] rc1 out1
    lassign [run_post $dir 0.7x] rc2 out2
    lassign [run_post $dir 1.4] rc3 out3
    list $rc1 [string match {*supply voltage is missing*} $out1] $rc2 $rc3 [string match {*errors =*} "$out1$out2$out3"]
} -result {1 1 1 1 0}

file delete -force $work
cleanupTests
