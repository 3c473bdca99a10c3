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
# The waves before fine_split (fine_split.txt, written by the deck) are the
# short-pulse window (fine_pulses below: codes 0, 8 and 15, a 200 ps period
# at 50%, 40% and 60% duty); per line L and code c, in ps:
#   pulse_d50_cC_lL_ps     the rising edge's delay, moL to foL, at 50% duty
#   pulse_dev40_cC_lL_ps   the rising edge at 40% duty less that at 50%
#   pulse_dev60_cC_lL_ps   the rising edge at 60% duty less that at 50%
#   pulse_hi_out_cC_lL_ps, pulse_lo_out_cC_lL_ps  the 40% high and the 60%
#                          duty's low pulse at foL
#   pulse_lsb_lL_ps        (d50 at 15 - d50 at 0) / 15
#   pulse_dev_lL_lsb       the largest |dev40| or |dev60| over codes / LSB,
#                          with its code and duty (40 or 60)
#   pulse_dev_worst_lsb    the larger of both lines'
# and the run fails (exit 1, after every figure) where pulse_dev_lL_lsb is
# over 0.25; a lost pulse fails it with no figure.
# A range may be negative (a line slower at code 0): it is a figure, and it
# gives a negative cover.
# Exits 1, printing no figure at all, when a file is missing or garbled,
# a band is missing, or any window or block fails the checks.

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

# read_split: the time that ends the short-pulse window, from the line
# "fine_split = <s>" that the deck writes into fine_split.txt.
proc read_split {path} {
    if {![file exists $path]} { error "no $path (the deck did not reach its end)" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp {^\s*fine_split\s*=\s*(\S+)\s*$} $text -> x] || ![string is double -strict $x] || $x <= 0} {
        error "$path: no positive fine_split = <seconds> line"
    }
    return $x
}

# fine_pulses: each fine line's own delay, moL to foL, at the shortest
# pulses, from the short-pulse window's waves w (dict of read_wrdata with t,
# vdd, mo1, mo2, fo1, fo2, f1_0 .. f2_3).  The window has one block per code
# of codes, each of four input periods tp with highs 0.5, 0.4, 0.6 and 0.6
# tp: edges r0 f0 r1 f1 r2 f2 r3 f3 (r0 after the code change only warms the
# line up).  Thresholds vdd/2 of the first sample.  Equations, the n-th edge
# of foL paired with the n-th of moL, 0 < d < 2 tp:
#   d(e)      = foL(e) - moL(e)
#   d50       = d(r1)   (after a low of 0.5 tp and a high of 0.5 tp: 50% duty)
#   dev40     = d(r2) - d50   (r2 after the 0.4 tp high f1 - r1 and a
#                              0.6 tp low: the rising edge at 40% duty)
#   dev60     = d(r3) - d50   (r3 after a 0.6 tp high and the 0.4 tp low
#                              f2 - r2: the rising edge at 60% duty)
#   hi_out    = foL(f1) - foL(r1)   (the 0.4 tp high pulse at the output)
#   lo_out    = foL(r3) - foL(f2)   (the 0.4 tp low pulse at the output)
#   lsb       = (d50 at the highest code - d50 at the lowest) / (their
#               difference in codes), which must be positive
#   dev_lsb   = the largest |dev40| or |dev60| over the blocks / lsb
# A lost pulse leaves foL with fewer edges than moL: the proc fails, naming
# both counts.  Every code bit of the line reads the block's code (above 0.9
# vdd for a 1, below 0.1 vdd for a 0) at moL of r0 and foL of f3 and at both
# ends of r1, r2 and r3.  Returns a dict L -> dict lsb dev_lsb worst_code
# worst_kind and per code c: d50_c dev40_c dev60_c hi_out_c lo_out_c.
proc fine_pulses {w codes tp} {
    foreach k {t vdd mo1 mo2 fo1 fo2 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3} {
        if {![dict exists $w $k]} { error "fine_pulses: no signal $k" }
    }
    set nblk [llength $codes]
    if {$nblk < 2} { error "fine_pulses: needs two codes or more, got '$codes'" }
    set t [dict get $w t]
    set vdd [lindex [dict get $w vdd] 0]
    if {![string is double -strict $vdd] || $vdd <= 0} { error "fine_pulses: vdd $vdd is not positive" }
    set thr [expr {$vdd / 2.0}]
    set n [expr {8 * $nblk}]
    set out [dict create]
    foreach l {1 2} {
        foreach node [list mo$l fo$l] {
            set e($node) [meas::edges $t [dict get $w $node] $thr]
        }
        if {[llength $e(mo$l)] != $n} {
            error "fine_pulses: mo$l has [llength $e(mo$l)] edges in the short-pulse window, expected $n ($nblk blocks of 8)"
        }
        if {[llength $e(fo$l)] != $n} {
            error "fine_pulses: lost pulse: fo$l has [llength $e(fo$l)] edges where mo$l has $n in the short-pulse window"
        }
        foreach node [list mo$l fo$l] {
            for {set i 0} {$i < $n} {incr i} {
                set want [expr {$i % 2 ? "fall" : "rise"}]
                if {[lindex $e($node) $i 1] ne $want} { error "fine_pulses: edge $i at $node is a [lindex $e($node) $i 1], expected a $want" }
            }
        }
        set r [dict create]
        set worst {}
        for {set j 0} {$j < $nblk} {incr j} {
            set code [lindex $codes $j]
            set i0 [expr {8 * $j}]
            for {set k 0} {$k < 8} {incr k} {
                set d($k) [expr {[lindex $e(fo$l) [expr {$i0 + $k}] 0] - [lindex $e(mo$l) [expr {$i0 + $k}] 0]}]
                if {$d($k) <= 0 || $d($k) >= 2.0 * $tp} {
                    error "fine_pulses: line $l code $code edge $k: delay $d($k) is not between 0 and [expr {2.0 * $tp}]"
                }
            }
            set checks [list [lindex $e(mo$l) $i0 0] [lindex $e(fo$l) [expr {$i0 + 7}] 0]]
            foreach k {2 4 6} {
                lappend checks [lindex $e(mo$l) [expr {$i0 + $k}] 0] [lindex $e(fo$l) [expr {$i0 + $k}] 0]
            }
            foreach tx $checks {
                for {set b 0} {$b < 4} {incr b} {
                    set v [meas::sample_at $t [dict get $w f${l}_$b] $tx]
                    set bit [expr {($code >> $b) & 1}]
                    if {($bit && $v < 0.9 * $vdd) || (!$bit && $v > 0.1 * $vdd)} {
                        error "fine_pulses: line $l block $j at $tx: code bit f${l}_$b is $v V, not code $code's"
                    }
                }
            }
            dict set r d50_$code $d(2)
            dict set r dev40_$code [expr {$d(4) - $d(2)}]
            dict set r dev60_$code [expr {$d(6) - $d(2)}]
            dict set r hi_out_$code [expr {[lindex $e(fo$l) [expr {$i0 + 3}] 0] - [lindex $e(fo$l) [expr {$i0 + 2}] 0]}]
            dict set r lo_out_$code [expr {[lindex $e(fo$l) [expr {$i0 + 6}] 0] - [lindex $e(fo$l) [expr {$i0 + 5}] 0]}]
        }
        set cmin [tcl::mathfunc::min {*}$codes]
        set cmax [tcl::mathfunc::max {*}$codes]
        set lsb [expr {([dict get $r d50_$cmax] - [dict get $r d50_$cmin]) / double($cmax - $cmin)}]
        if {$lsb <= 0} { error "fine_pulses: line $l: the LSB $lsb from codes $cmin and $cmax is not positive" }
        dict set r lsb $lsb
        set worst [list -1 {} {}]
        foreach code $codes {
            foreach kind {dev40 dev60} {
                set x [expr {abs([dict get $r ${kind}_$code]) / $lsb}]
                if {$x > [lindex $worst 0]} { set worst [list $x $code $kind] }
            }
        }
        dict set r dev_lsb [lindex $worst 0]
        dict set r worst_code [lindex $worst 1]
        dict set r worst_kind [lindex $worst 2]
        dict set out $l $r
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
    set wall [meas::read_wrdata $path {t2 t10 fo1 fo2 b0 b1 b2 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 vdd mo1 mo2}]
    # the short-pulse window before the split, the band windows after it
    set split [read_split fine_split.txt]
    set w [meas::window $wall $split inf]
    set pulses [fine_pulses [meas::window $wall -inf $split] {0 8 15} 200e-12]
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
    # the short pulses: a run fails where a rising edge at 40% or 60% duty
    # is more than a quarter of the LSB from its delay at 50% duty
    set fail {}
    foreach l {1 2} {
        set p [dict get $pulses $l]
        foreach code {0 8 15} {
            foreach k {d50 dev40 dev60 hi_out lo_out} {
                lappend out [format "pulse_%s_c%d_l%d_ps = %.3f" $k $code $l [expr {[dict get $p ${k}_$code] * 1e12}]]
            }
        }
        lappend out [format "pulse_lsb_l%d_ps = %.3f" $l [expr {[dict get $p lsb] * 1e12}]]
        lappend out [format "pulse_dev_l%d_lsb = %.4f" $l [dict get $p dev_lsb]]
        lappend out "pulse_dev_worst_code_l$l = [dict get $p worst_code]"
        lappend out "pulse_dev_worst_duty_l$l = [string range [dict get $p worst_kind] 3 end]"
        if {[dict get $p dev_lsb] > 0.25} {
            lappend fail [format "line %d: rising edge at code %s (%s) %.4f LSB from its 50%% duty delay, over 0.25" \
                $l [dict get $p worst_code] [dict get $p worst_kind] [dict get $p dev_lsb]]
        }
    }
    set worst [expr {max([dict get $pulses 1 dev_lsb], [dict get $pulses 2 dev_lsb])}]
    lappend out [format "pulse_dev_worst_lsb = %.4f" $worst]
    return [list $out $fail]
}

if {[catch {fine_post_main} res]} {
    puts stderr "fine_post.tcl: $res"
    exit 1
}
lassign $res lines fail
puts [join $lines "\n"]
if {[llength $fail]} {
    puts stderr "fine_post.tcl: [join $fail {; }]"
    exit 1
}
exit 0
