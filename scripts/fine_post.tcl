#!/usr/bin/env tclsh
# fine_post.tcl: how far the fine lines reach over one coarse cell (fine
# bench, transistors).
#
#   tclsh scripts/fine_post.tcl
#
# Reads fine_wave.txt in the current folder (in a sign-off run,
# $SIGNOFF_DIR), written by benches/fine.sp with ngspice wrdata: the vectors
# t2, t10, fo1, fo2, b0 b1 b2, f1_0 .. f1_3, f2_0 .. f2_3, vdd, mo1 and mo2
# (the multiplexer outputs, the fine lines' inputs) of the one transient
# that runs the eight bands in windows one after another. For each
# band (see meas::fine_windows in meas.tcl; codes hi 15 and lo 0, 8 cells,
# the warm-up edge within 2 ps of tau, fine path delays under two of the
# 200 ps phases, each fine edge paired with the tap edge of its index):
#   tau_ps          = cell delay, (t10 - t2) / 8, of the two part A edges
#   fine_range_lL   = fine line L's delay from t2 to foL at code 15 less that
#                     at code 0, each the mean of a rising and a falling edge
#   cover_lL        = fine_range_lL / tau_ps
# printed per band with the rising and falling ranges and the delays at
# both codes, all in ps; then
#   cover_ratio       = least over bands and lines of cover_lL
#   cover_worst_band  = the band of that least cover
#   cover_worst_line  = the fine line (1 or 2) of that least cover
# and the fine lines' own delays, moL to foL (the n-th edge of foL paired
# with the n-th of moL, every edge of moL checked as at foL, each delay
# between 0 and two 200 ps phases), as the mean over the eight windows:
#   fine_line_d0_rise_lL_ps, fine_line_d0_fall_lL_ps    at code 0 (e4, e5)
#   fine_line_d15_rise_lL_ps, fine_line_d15_fall_lL_ps  at code 15 (e2, e1)
# A range may be negative (a line slower at code 0): it is a figure, and it
# gives a negative cover.
# Exits 1, printing no figure at all, when the file is missing or garbled,
# a band is missing, or any window fails the checks.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

# fine_line_delays: the fine lines' own delays from the waves w (dict of
# read_wrdata with t, mo1, mo2, fo1, fo2, vdd), nwin windows of six edges
# (rise fall rise fall rise fall: e0 .. e5) at vdd/2 of the first sample:
#   dL(e)    = foL(e) - moL(e), 0 < dL(e) < 2 thalf, the n-th edge of foL
#              with the n-th of moL (both 6 nwin edges, polarities in turn)
#   d15_rise = mean over windows of dL(e2), d15_fall = of dL(e1)
#   d0_rise  = mean over windows of dL(e4), d0_fall  = of dL(e5)
# Returns a dict L -> dict d0_rise d0_fall d15_rise d15_fall (units of t).
proc fine_line_delays {w nwin thalf} {
    set t [dict get $w t]
    set thr [expr {[lindex [dict get $w vdd] 0] / 2.0}]
    set n [expr {6 * $nwin}]
    set out [dict create]
    foreach l {1 2} {
        foreach node [list mo$l fo$l] {
            set e($node) [meas::edges $t [dict get $w $node] $thr]
            if {[llength $e($node)] != $n} {
                error "$node has [llength $e($node)] edges, expected $n ($nwin windows of 6)"
            }
            for {set i 0} {$i < $n} {incr i} {
                set want [expr {$i % 2 ? "fall" : "rise"}]
                if {[lindex $e($node) $i 1] ne $want} { error "edge $i at $node is a [lindex $e($node) $i 1], expected a $want" }
            }
        }
        foreach {k j} {d15_fall 1 d15_rise 2 d0_rise 4 d0_fall 5} {
            set sum 0.0
            for {set win 0} {$win < $nwin} {incr win} {
                set i [expr {6 * $win + $j}]
                set d [expr {[lindex $e(fo$l) $i 0] - [lindex $e(mo$l) $i 0]}]
                if {$d <= 0 || $d >= 2.0 * $thalf} {
                    error "window $win line $l edge e$j: fine line delay $d is not between 0 and [expr {2.0 * $thalf}]"
                }
                set sum [expr {$sum + $d}]
            }
            dict set out $l $k [expr {$sum / $nwin}]
        }
    }
    return $out
}

proc fine_post_main {} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set path fine_wave.txt
    if {![file exists $path]} { error "no $path (the transient failed or stopped early)" }
    set w [meas::read_wrdata $path {t2 t10 fo1 fo2 b0 b1 b2 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 vdd mo1 mo2}]
    set bands [meas::fine_windows $w 8 8 2e-12 200e-12 15 0]
    set own [fine_line_delays $w 8 200e-12]
    set out {}
    set least {}
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $bands $b]} { error "band $b is missing" }
        set d [dict get $bands $b]
        lappend out [format "tau_b%d_ps = %.3f" $b [expr {[dict get $d tau] * 1e12}]]
        foreach l {1 2} {
            foreach {name key} [list fine_dhi dhi$l fine_dlo dlo$l fine_range range$l \
                                    fine_range_rise range_rise$l fine_range_fall range_fall$l] {
                lappend out [format "%s_b%d_l%d_ps = %.3f" $name $b $l [expr {[dict get $d $key] * 1e12}]]
            }
            set cv [dict get $d cover$l]
            lappend out [format "cover_b%d_l%d = %.4f" $b $l $cv]
            if {$least eq {} || $cv < [lindex $least 0]} { set least [list $cv $b $l] }
        }
    }
    lassign $least cv b l
    lappend out [format "cover_ratio = %.4f" $cv]
    lappend out "cover_worst_band = $b"
    lappend out "cover_worst_line = $l"
    foreach l {1 2} {
        foreach k {d0_rise d0_fall d15_rise d15_fall} {
            lappend out [format "fine_line_%s_l%d_ps = %.3f" $k $l [expr {[dict get $own $l $k] * 1e12}]]
        }
    }
    return $out
}

if {[catch {fine_post_main} lines]} {
    puts stderr "fine_post.tcl: $lines"
    exit 1
}
puts [join $lines "\n"]
