#!/usr/bin/env tclsh
# div_post.tcl: the divider's figure (div bench, rx and tspc_div8 in
# transistors).
#
#   tclsh scripts/div_post.tcl VDD
#
# Reads, in the current folder (in a sign-off run, the run's folder
# $SIGNOFF_DIR), the files that benches/div.sp writes for each of its four
# runs k = 1 .. 4:
#   div_wave_k.txt  wrdata v(clk_in) v(rst_n) v(clk_log) v(clk_rx)
#   div_run_k.txt   lines `NAME = NUMBER` for tstop (the stop time of .tran),
#                   ncyc (input cycles), fin, duty and stop (1: the run with
#                   stops of the reference)
# VDD is the supply (first argument, as 0.665 or vdd=0.665; without one the
# environment variable vdd, else the sign-off run's SIGNOFF_VDD); every
# signal is read at VDD/2 (and clk_log also at 20% and 80% of VDD).
# Each run must have reached its end: its wave reaches tstop (within 1 ps,
# the deck's smallest largest step) and holds ncyc input rising edges.
# Prints
#   errors = N   the sum over the four runs of meas::div_errors (meas.tcl):
#                an output high at the release, glitches (a crossing of 20%
#                or 80% of VDD without its crossing of the middle), a first
#                output rise more than 10 input rises after the release,
#                output periods of other than 8 input rises, half periods
#                of other than 4, and output edges missing at the end
#   delay_3g_ps, delay_5g_ps   the divider's delay in the first run at
#                3.0 GHz and at 5.0 GHz (run 1, and the first run at 5.0 GHz
#                in the deck's order): for each rise r of clk_log after the
#                release, d = r - (the latest rise of clk_rx before r), at
#                VDD/2; the median of d over the run's clk_log rises, in ps
# and one `note:` line for each run with its counts.
# Exits 1, printing no figure, when a file or VDD is missing or malformed, a
# run did not reach its end, a count cannot be made, or a run at 3.0 or 5.0
# GHz has no clk_log rise after the release with a clk_rx rise before it.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

# delay_median: the median over the rises r of clk_log after the release
# trel of r - (the latest rise of clk_rx before r); {} when there is none
proc delay_median {t clk_rx clk_log vdd trel} {
    set thr [expr {$vdd / 2.0}]
    set rx [meas::crossings $t $clk_rx $thr rise]
    set d {}
    foreach r [meas::crossings $t $clk_log $thr rise] {
        if {$r < $trel} { continue }
        set a [meas::latest_before $rx $r]
        if {$a ne {}} { lappend d [expr {$r - $a}] }
    }
    if {![llength $d]} { return {} }
    return [meas::median $d]
}

proc div_post_main {argv} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set vdd [meas::post_vdd $argv div_post.tcl]
    set total 0
    set notes {}
    set delay [dict create]
    for {set k 1} {$k <= 4} {incr k} {
        set run [meas::read_values div_run_$k.txt {tstop ncyc fin duty stop}]
        set w [meas::read_wrdata div_wave_$k.txt {clk_in rst_n clk_log clk_rx}]
        set t [dict get $w t]
        set tstop [dict get $run tstop]
        if {[lindex $t end] < $tstop - 1e-12} {
            error "run $k ends at [format %.1f [expr {[lindex $t end] * 1e12}]] ps, before its stop time [format %.1f [expr {$tstop * 1e12}]] ps: the run did not reach its end"
        }
        set nin [llength [meas::crossings $t [dict get $w clk_in] [expr {$vdd / 2.0}] rise]]
        if {$nin != [dict get $run ncyc]} {
            error "run $k has $nin input rising edges, its deck made [format %g [dict get $run ncyc]]"
        }
        set c [meas::div_errors $t [dict get $w clk_in] [dict get $w rst_n] [dict get $w clk_log] $vdd]
        incr total [dict get $c errors]
        set parts {}
        foreach n {release glitch first period half last} { lappend parts "$n [dict get $c $n]" }
        lappend notes "run $k ([format %.1f [expr {[dict get $run fin] / 1e9}]] GHz, duty [format %.0f [expr {100 * [dict get $run duty]}]]%, [expr {[dict get $run stop] ? {two stops of the input} : {no stop}}]): [dict get $c periods] output periods, errors [dict get $c errors] ([join $parts {, }])"
        set g [format %.1f [expr {[dict get $run fin] / 1e9}]]
        if {$g in {3.0 5.0} && ![dict exists $delay $g]} {
            set trel [lindex [meas::crossings $t [dict get $w rst_n] [expr {$vdd / 2.0}] rise] 0]
            set d [delay_median $t [dict get $w clk_rx] [dict get $w clk_log] $vdd $trel]
            if {$d eq {}} { error "run $k: no clk_log rise after the release with a clk_rx rise before it" }
            dict set delay $g $d
        }
    }
    foreach g {3.0 5.0} {
        if {![dict exists $delay $g]} { error "no run at $g GHz" }
    }
    return [list $total $notes $delay]
}

if {[catch {div_post_main $argv} result]} {
    puts stderr "div_post.tcl: $result"
    exit 1
}
lassign $result total notes delay
foreach n $notes { puts "note: $n" }
puts [format "delay_3g_ps = %.2f" [expr {[dict get $delay 3.0] * 1e12}]]
puts [format "delay_5g_ps = %.2f" [expr {[dict get $delay 5.0] * 1e12}]]
puts "errors = $total"
