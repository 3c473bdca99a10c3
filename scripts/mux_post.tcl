#!/usr/bin/env tclsh
# mux_post.tcl: the multiplexer timing rule on a coarse step (mux bench,
# transistors): margins of the select change against the two taps' levels,
# and runts at the multiplexers' outputs.
#
#   tclsh scripts/mux_post.tcl
#
# Reads, in the current folder (in a sign-off run, $SIGNOFF_DIR):
#   mux_runs.txt  8 lines `band tau_ps pulse_ps period_ps t_band_ps t_pulse_ps
#                 t_end_ps t_sel_ps code duty lph` (band 0..7 once each; t_band
#                 the start of the band's checks, t_pulse the landing pulse's
#                 edge at the input, t_end the end of the band's edge checks,
#                 t_sel the end of its select checks (before the next band's
#                 start codes move the select lines), code the boundary c
#                 (3, 7 or 11: a step between codes c and c+1, inputs in<c> =
#                 t(c+1) and in<c+1> = t(c+2)), duty the input's duty in %
#                 (30 to 70: 50, the landing phase's hysteresis edges, 40
#                 and 60), lph the landing phase (0 low, the rise; 1 high,
#                 the fall))
#   mux_wave.txt  the run's waveforms (ngspice wrdata) of
#                 vdd t4 t5 t8 t9 t12 t13, for multiplexer a and then b
#                 sel3 sel4 sel7 sel8 sel11 sel12 mo fo, then clk_log
#                 a_fl1 a_fl3 b_fl1 b_fl3 (the landed fine-code bits 1 and 3 at
#                 the switch gates of the loads on each fine line's node n1)
#                 a_flb1 a_flb3 b_flb1 b_flb3 (the same bits at the switch gates
#                 of the loads on node n2)
#                 a_n0 a_n1 a_n2 b_n0 b_n1 b_n2 (each fine line's inner nodes:
#                 n0 = not in, the loaded nodes n1 = in and n2 = not in)
# In the even bands multiplexer A steps up from code c (old tap t(c+1)) to
# c+1 (new tap t(c+2)) and B steps down; in the odd bands the other way
# round.  The codes land in the phase that lph picks, whatever the duty:
# with lph 0 (phase rise) on the landing pulse's rise, in its high level;
# with lph 1 (phase fall) on its fall, in the low level after it.  The
# landing pulse at a tap is the band's last pulse there (phase rise) or the
# one before it (phase fall), counted from the band's end, since a tap far
# down the line may carry the first pulse after the landing pulse has
# entered the line.  Every time is a crossing of vdd/2.
# The bench's clk_log case: in each band clk_log must fall once between
# t_band and t_end, after both multiplexers' outputs have fallen on the
# first pulse and before either fine line's output has: an enable flop on
# each output would then take it on different input cycles.  Its place is
# printed as clk_log_after_mo_b<b>_ps = t(clk_log falls) - max(t(a_mo
# falls), t(b_mo falls)) and clk_log_before_fo_b<b>_ps = min(t(a_fo falls),
# t(b_fo falls)) - t(clk_log falls), on that first pulse (each output's
# first rise after the lower tap's first rise after t_band, then its fall);
# a band where either is not positive did not test the case and is not
# measured.
#
# For each band and step (old tap o, new tap n, old select line so, new sn),
# from the taps' landing pulses, rising edges r, falling edges f and the
# next rising edges r2:
#   phase rise: later_in = max(r(o), r(n))   earlier_out = min(f(o), f(n))
#   phase fall: later_in = max(f(o), f(n))   earlier_out = min(r2(o), r2(n))
#                                       (both taps at one level in between)
#   t_first     = min(t(sn rises), t(so falls))   the select change starts
#   t_last      = max(t(sn rises), t(so falls))   and ends
#   margin_in   = t_first - later_in
#   margin_out  = earlier_out - t_last
#   margin      = min(margin_in, margin_out)
# rule_margin_ps = least margin over bands and both steps (row mux_rule).
# Each select line must change exactly once between t_band and t_sel, and
# after the old tap's fall before the landing pulse (phase rise) or the
# landing pulse's rise (phase fall); t_land, win_lo and win_hi are taken
# from the old tap's edge into the level (r(o) or f(o)).
# Runts: at the multiplexer's output, from r(o) to t_end, phase rise: one
# rising and then one falling edge, the output rising with the old tap and
# falling with the new one, its pulse expected to be
#   w_exp = f(n) - r(o) + d_f - d_r
# (one cell longer than the tap's pulse on a step up, one cell shorter on a
# step down), with d_r and d_f the output's rise and fall delays from the old
# tap on the band's first pulse (before the landing); a runt is a missing or
# extra edge, or a pulse shorter than w_exp - 0.1 * pulse (pulse: the input's
# high pulse of mux_runs.txt).  Phase fall: two rises and two falls, the
# low pulse between them expected r2(n) - f(o) + d_r - d_f (a runt when
# shorter by 0.1 * (period - pulse)) and the new tap's pulse after it
# f2(n) - r2(n) + d_f - d_r (a runt when shorter by 0.1 * pulse).  The same
# edge count is asked of each fine line's output, after the fall of the
# pulse before where the fine output is still high at r(o) (the multiplexer
# and fine line together slower than the input's low phase: at the slow
# corner in band 0 with fine code 8).
# Fine landing: each multiplexer's fine code steps between 8 and 2 with its
# select.  The fine line carries its switched loads on two nodes, n1 (in
# delayed by two inverters) and n2 (one more), and fine_land lands the code
# for each node on that node's own edge: so each landed bit, at either
# node's switch gates, must change exactly once between the earliest time
# above and t_end, not from the fine output's first rise after the band's
# first pulse at the old tap to that time, and after the landing edge has
# crossed vdd/2 at the bit's node (phase rise: n1 rises, n2 falls; phase
# fall: n1 falls, n2 rises).  With l1 and l2 the later bit change at n1's
# and n2's switch gates:
#   fine_land_a = l1 - t(n1's landing edge)   fine_land_b = l2 - t(n2's)
# and the next edge of the multiplexer output (phase rise its fall, phase
# fall its rise) reaches the driver of n1 when n0 moves and the driver of
# n2 when n1 moves, so
#   fine_slack_a = t(n0 moves) - l1       fine_slack_b = t(n1 moves) - l2
#   fine_slack   = min(fine_slack_a, fine_slack_b)
# (a positive slack: that edge meets each node's loads already landed), and
#   fine_slack_entry = t(multiplexer output's next edge) - max(l1, l2)
# the time from the landing to that edge's entry into the fine line, the
# figure of the earlier single-node landing; all printed per band and step
# (not gating).
# Prints rule_margin_ps, fine_slack_ps (the least fine_slack), runts, per
# band and step the runts, the margins, the landing time t_first less the
# old tap's edge into the level with its window [win_lo, win_hi] and the
# spread t_last - t_first, the output's pulse (mux_pulse, phase rise) or
# low pulse (mux_low, phase fall), the fine landing, a note with the band's
# boundary, duty and landing edge, and a note line with the worst case.
# Exits 1, printing no figure, on a missing or garbled file or a missing
# band.  A band whose clk_log case cannot be read, or a step whose select
# line or fine bit does not change exactly once in its window, changes
# before the earliest time above, or lacks an edge, is not measured: a note
# names it, every other band's and step's figures are still printed, the
# least margin of those measured is given in a note in place of
# rule_margin_ps, and the script exits 1.  It exits 1 after the figures
# when runts > 0.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval muxpost {}

# after: the first time of a list that is later than t0, or {} when none is
proc muxpost::after {times t0} {
    foreach x $times { if {$x > $t0} { return $x } }
    return {}
}

# within: the times of a list that lie in (t0, t1]
proc muxpost::within {times t0 t1} {
    return [lmap x $times { expr {$x > $t0 && $x <= $t1 ? $x : [continue]} }]
}

# step: margins of one step. w is the dict of waveforms, old and new the tap
# names, so and sn the old and new select line names, mo and fo the output
# names, fl the two landed fine bits at n1's loads and flb those at n2's, nd
# the fine line's nodes n0 n1 n2, tb the start of the band's checks, ts the
# landing pulse's start, te the end of the band's edge checks, tsel the end
# of its select checks, pulse the input's high pulse and period its period,
# all in seconds; phase rise (the codes land on the landing pulse's rise, in
# its high level) or fall (on its fall, in the low level after it). Returns
# a dict with margin_in, margin_out, margin, t_land (t_first less the old
# tap's edge into the level), win_lo, win_hi (the window from that edge),
# runts, width (the output's high pulse, or for phase fall its low pulse, or
# {} when the edges are not as expected), and the fine landing figures.
proc muxpost::step {w vh old new so sn mo fo fl flb nd tb ts te tsel pulse period phase} {
    set t [dict get $w t]
    # the landing pulse at each tap, counted from the band's last pulse (a
    # tap far down the line may carry the first pulse after the landing
    # pulse has entered the line): the last pulse of the band (phase rise)
    # or the one before it (phase fall)
    set back [expr {$phase eq "rise" ? 1 : 2}]
    foreach tap [list $old $new] {
        set rs [muxpost::within [meas::crossings $t [dict get $w $tap] $vh rise] $tb $te]
        if {[llength $rs] < $back + 1} { error "tap $tap has [llength $rs] pulses in the band, expected a first pulse and the landing pulse" }
        set r [lindex $rs end-[expr {$back - 1}]]
        if {$r <= $ts} { error "tap $tap rises at [expr {$r*1e12}] ps, before the landing pulse enters at [expr {$ts*1e12}] ps" }
        set f [muxpost::after [meas::crossings $t [dict get $w $tap] $vh fall] $r]
        if {$f eq {}} { error "tap $tap has no falling edge after its rise" }
        set r2 [muxpost::after [meas::crossings $t [dict get $w $tap] $vh rise] $f]
        set f2 {}
        if {$r2 ne {}} { set f2 [muxpost::after [meas::crossings $t [dict get $w $tap] $vh fall] $r2] }
        if {$phase eq "fall" && ($r2 eq {} || $f2 eq {})} { error "tap $tap has no pulse after the landing pulse" }
        dict set rise $tap $r
        dict set fall $tap $f
        dict set rise2 $tap $r2
        dict set fall2 $tap $f2
    }
    if {$phase eq "rise"} {
        # both taps high from later_in to earlier_out
        set later_in [expr {max([dict get $rise $old], [dict get $rise $new])}]
        set earlier_out [expr {min([dict get $fall $old], [dict get $fall $new])}]
        set ref [dict get $rise $old]
    } else {
        # both taps low from the later fall to the earlier next rise
        set later_in [expr {max([dict get $fall $old], [dict get $fall $new])}]
        set earlier_out [expr {min([dict get $rise2 $old], [dict get $rise2 $new])}]
        set ref [dict get $fall $old]
    }
    # the new select line rises once, the old one falls once, and neither
    # crosses in any other way in the band's select window
    set up [muxpost::within [meas::crossings $t [dict get $w $sn] $vh both] $tb $tsel]
    set dn [muxpost::within [meas::crossings $t [dict get $w $so] $vh both] $tb $tsel]
    if {[llength $up] != 1 || [llength [muxpost::within [meas::crossings $t [dict get $w $sn] $vh rise] $tb $tsel]] != 1} {
        error "select line $sn changes [llength $up] times, expected one rise"
    }
    if {[llength $dn] != 1 || [llength [muxpost::within [meas::crossings $t [dict get $w $so] $vh fall] $tb $tsel]] != 1} {
        error "select line $so changes [llength $dn] times, expected one fall"
    }
    # the earliest a change may come: the old tap's fall before the landing
    # pulse (phase rise) or the landing pulse's rise (phase fall); a change
    # from there to the edge into the level is a negative margin in
    set ro [dict get $rise $old]
    if {$phase eq "rise"} {
        set fb [lindex [muxpost::within [meas::crossings $t [dict get $w $old] $vh fall] $tb $ro] end]
        if {$fb eq {}} { error "tap $old has no fall before the landing pulse" }
        set ts_tap $fb
    } else {
        set ts_tap $ro
    }
    set tsn [lindex $up 0]
    set tso [lindex $dn 0]
    if {$tsn <= $ts_tap || $tso <= $ts_tap} {
        error "select lines $sn, $so change before the landing pulse starts"
    }
    set t_first [expr {min($tsn, $tso)}]
    set t_last [expr {max($tsn, $tso)}]
    set m_in [expr {$t_first - $later_in}]
    set m_out [expr {$earlier_out - $t_last}]
    set res [dict create margin_in $m_in margin_out $m_out \
        margin [expr {min($m_in, $m_out)}] t_land [expr {$t_first - $ref}] \
        win_lo [expr {$later_in - $ref}] win_hi [expr {$earlier_out - $ref}] \
        spread [expr {$t_last - $t_first}]]
    # the band's first pulse at the old tap (before the landing)
    set t1r [muxpost::after [meas::crossings $t [dict get $w $old] $vh rise] $tb]
    if {$t1r eq {} || $t1r >= $ro} { error "no first pulse at tap $old before the landing pulse" }
    # runts at the multiplexer's output and edge count at the fine output:
    # phase rise, one rise and one fall from r(o) on; phase fall, two of each
    set npulse [expr {$phase eq "rise" ? 1 : 2}]
    set runts 0
    set width {}
    set mr [muxpost::within [meas::crossings $t [dict get $w $mo] $vh rise] $ro $te]
    set mf [muxpost::within [meas::crossings $t [dict get $w $mo] $vh fall] $ro $te]
    set order_ok [expr {[llength $mr] == $npulse && [llength $mf] == $npulse}]
    if {$order_ok} {
        for {set i 0} {$i < $npulse} {incr i} {
            if {[lindex $mf $i] < [lindex $mr $i]} { set order_ok 0 }
            if {$i > 0 && [lindex $mr $i] < [lindex $mf [expr {$i - 1}]]} { set order_ok 0 }
        }
    }
    if {!$order_ok} {
        incr runts
    } else {
        # the output's own rise and fall delays, from the band's first pulse
        # (the old tap, before the landing)
        set t1f [muxpost::after [meas::crossings $t [dict get $w $old] $vh fall] $t1r]
        set m1r [muxpost::after [meas::crossings $t [dict get $w $mo] $vh rise] $t1r]
        set m1f [muxpost::after [meas::crossings $t [dict get $w $mo] $vh fall] $t1f]
        if {$t1r eq {} || $t1f eq {} || $m1r eq {} || $m1f eq {} || $t1f >= $ro} {
            error "no first pulse at tap $old and output $mo before the landing pulse"
        }
        set d_r [expr {$m1r - $t1r}]
        set d_f [expr {$m1f - $t1f}]
        if {$d_r <= 0 || $d_f <= 0 || $d_r >= $pulse || $d_f >= $pulse} {
            error "output $mo delays [expr {$d_r*1e12}], [expr {$d_f*1e12}] ps from the first pulse are not in (0, pulse)"
        }
        if {$phase eq "rise"} {
            # the pulse: from the old tap's rise to the new tap's fall
            set width [expr {[lindex $mf 0] - [lindex $mr 0]}]
            set w_exp [expr {[dict get $fall $new] - $ro + $d_f - $d_r}]
            if {$width < $w_exp - 0.1 * $pulse} { incr runts }
        } else {
            # the low pulse: from the old tap's fall to the new tap's rise,
            # then the new tap's whole pulse
            set width [expr {[lindex $mr 1] - [lindex $mf 0]}]
            set w_exp [expr {[dict get $rise2 $new] - [dict get $fall $old] + $d_r - $d_f}]
            if {$width < $w_exp - 0.1 * ($period - $pulse)} { incr runts }
            set w3 [expr {[lindex $mf 1] - [lindex $mr 1]}]
            set w3_exp [expr {[dict get $fall2 $new] - [dict get $rise2 $new] + $d_f - $d_r}]
            if {$w3 < $w3_exp - 0.1 * $pulse} { incr runts }
        }
    }
    # the fine output: as many rises and falls, alternating; when it is
    # still high at r(o) (the pulse before has not left the fine line yet),
    # that pulse's fall comes first
    set fr [muxpost::within [meas::crossings $t [dict get $w $fo] $vh rise] $ro $te]
    set ff [muxpost::within [meas::crossings $t [dict get $w $fo] $vh fall] $ro $te]
    set lead [expr {[meas::sample_at $t [dict get $w $fo] $ro] > $vh ? 1 : 0}]
    set ok [expr {[llength $fr] == $npulse && [llength $ff] == $npulse + $lead}]
    if {$ok} {
        for {set i 0} {$i < $npulse} {incr i} {
            if {[lindex $ff [expr {$i + $lead}]] < [lindex $fr $i]} { set ok 0 }
            if {($i > 0 || $lead) && [lindex $fr $i] < [lindex $ff [expr {$i + $lead - 1}]]} { set ok 0 }
        }
    }
    if {!$ok} { incr runts }
    dict set res runts $runts
    dict set res width $width
    # fine landing: each bit once, after the landing edge at its own node
    # (phase rise: n1 rises, n2 falls; phase fall: n1 falls, n2 rises)
    set mo_r [muxpost::after [meas::crossings $t [dict get $w $mo] $vh rise] $ro]
    if {$mo_r eq {}} { error "output $mo has no rising edge on the landing pulse" }
    set mo_f [muxpost::after [meas::crossings $t [dict get $w $mo] $vh fall] $mo_r]
    if {$mo_f eq {}} { error "output $mo does not fall after the landing pulse's rise" }
    lassign $nd n0 n1 n2
    if {$phase eq "rise"} {
        set e1 rise; set e2 fall; set mo_e $mo_r; set mo_n $mo_f
    } else {
        set mo_n [muxpost::after [meas::crossings $t [dict get $w $mo] $vh rise] $mo_f]
        if {$mo_n eq {}} { error "output $mo does not rise after the landing pulse" }
        set e1 fall; set e2 rise; set mo_e $mo_f
    }
    set n1_e [muxpost::after [meas::crossings $t [dict get $w $n1] $vh $e1] $mo_e]
    if {$n1_e eq {}} { error "fine line node $n1 has no $e1 on the landing edge" }
    set n2_e [muxpost::after [meas::crossings $t [dict get $w $n2] $vh $e2] $n1_e]
    if {$n2_e eq {}} { error "fine line node $n2 has no $e2 on the landing edge" }
    # the next edge: n0 moves after the output's next edge, then n1
    set n0_n [muxpost::after [meas::crossings $t [dict get $w $n0] $vh $e1] $mo_n]
    if {$n0_n eq {}} { error "fine line node $n0 does not move after the output's next edge" }
    set n1_n [muxpost::after [meas::crossings $t [dict get $w $n1] $vh $e2] $n0_n]
    if {$n1_n eq {}} { error "fine line node $n1 does not move after the output's next edge" }
    set fo_1 [muxpost::after [meas::crossings $t [dict get $w $fo] $vh rise] $t1r]
    if {$fo_1 eq {}} { error "fine output $fo has no rising edge after the first pulse" }
    set last {}
    foreach bits [list $fl $flb] node [list $n1 $n2] t_node [list $n1_e $n2_e] {
        set l {}
        foreach bit $bits {
            set all [meas::crossings $t [dict get $w $bit] $vh both]
            if {[llength [muxpost::within $all $fo_1 $ts_tap]] != 0} {
                error "fine bit $bit changes before the landing pulse"
            }
            set c [muxpost::within $all $ts_tap $te]
            if {[llength $c] != 1} { error "fine bit $bit changes [llength $c] times, expected once" }
            if {[lindex $c 0] <= $t_node} { error "fine bit $bit changes before the edge at its node $node" }
            if {$l eq {} || [lindex $c 0] > $l} { set l [lindex $c 0] }
        }
        lappend last $l
    }
    lassign $last l1 l2
    dict set res fine_land_a [expr {$l1 - $n1_e}]
    dict set res fine_land_b [expr {$l2 - $n2_e}]
    dict set res fine_slack_a [expr {$n0_n - $l1}]
    dict set res fine_slack_b [expr {$n1_n - $l2}]
    dict set res fine_slack [expr {min($n0_n - $l1, $n1_n - $l2)}]
    dict set res fine_slack_entry [expr {$mo_n - max($l1, $l2)}]
    return $res
}

# clog_case: the bench's clk_log case in band b (lo the band's lower tap,
# tb and te its check window, seconds): returns {c_mo c_fo}, the fall's
# place after the later multiplexer output's fall and before the earlier
# fine output's fall on the band's first pulse; an error when it is not there
proc muxpost::clog_case {w vh b lo tb te} {
    set cf [muxpost::within [meas::crossings [dict get $w t] [dict get $w clk_log] $vh fall] $tb $te]
    if {[llength $cf] != 1} { error "band $b: clk_log falls [llength $cf] times in the band, expected once" }
    set cf [lindex $cf 0]
    # the first pulse: from the first rise of the lower tap after t_band
    set r4 [muxpost::after [meas::crossings [dict get $w t] [dict get $w $lo] $vh rise] $tb]
    if {$r4 eq {}} { error "band $b: $lo has no first pulse" }
    set mo_f {}
    set fo_f {}
    foreach m {a b} {
        foreach kind {mo fo} {
            set r [muxpost::after [meas::crossings [dict get $w t] [dict get $w ${m}_$kind] $vh rise] $r4]
            if {$r eq {}} { error "band $b: ${m}_$kind has no first pulse" }
            set f [muxpost::after [meas::crossings [dict get $w t] [dict get $w ${m}_$kind] $vh fall] $r]
            if {$f eq {}} { error "band $b: ${m}_$kind does not fall on the first pulse" }
            lappend ${kind}_f $f
        }
    }
    set c_mo [expr {$cf - max([lindex $mo_f 0], [lindex $mo_f 1])}]
    set c_fo [expr {min([lindex $fo_f 0], [lindex $fo_f 1]) - $cf}]
    if {$c_mo <= 0 || $c_fo <= 0} {
        error [format "band %d: clk_log falls %.3f ps after the later multiplexer output's fall and %.3f ps before the earlier fine output's fall: the case is not made" $b [expr {$c_mo*1e12}] [expr {$c_fo*1e12}]]
    }
    return [list $c_mo $c_fo]
}

proc muxpost::main {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set runs [dict create]
    foreach row [meas::read_rows mux_runs.txt 11 "band tau_ps pulse_ps period_ps t_band_ps t_pulse_ps t_end_ps t_sel_ps code duty lph"] {
        lassign $row lineno fields
        lassign $fields band tau pulse period tband tpulse tend tsel code duty lph
        if {$lph ni {0 1}} { error "mux_runs.txt line $lineno: lph '$lph' is not 0 or 1" }
        if {![regexp {^[0-7]$} $band]} {
            error "mux_runs.txt line $lineno: band '$band' is not one of 0..7"
        }
        foreach x [lrange $fields 1 end-1] {
            if {![meas::is_number $x] || $x <= 0} {
                error "mux_runs.txt line $lineno: '$x' is not a positive number"
            }
        }
        if {$code ni {3 7 11}} { error "mux_runs.txt line $lineno: code '$code' is not 3, 7 or 11" }
        if {$duty < 30 || $duty > 70} { error "mux_runs.txt line $lineno: duty '$duty' is not in 30 .. 70 %" }
        if {!($tband < $tpulse && $tpulse < $tsel && $tsel <= $tend)} {
            error "mux_runs.txt line $lineno: times not in the order t_band < t_pulse < t_sel <= t_end"
        }
        if {[dict exists $runs $band]} { error "mux_runs.txt line $lineno: band $band given twice" }
        dict set runs $band [lrange $fields 1 end]
    }
    set names {vdd t4 t5 t8 t9 t12 t13}
    foreach m {a b} {
        foreach k {3 4 7 8 11 12} { lappend names ${m}_sel$k }
        lappend names ${m}_mo ${m}_fo
    }
    lappend names clk_log a_fl1 a_fl3 b_fl1 b_fl3 a_flb1 a_flb3 b_flb1 b_flb3 a_n0 a_n1 a_n2 b_n0 b_n1 b_n2
    set w [meas::read_wrdata mux_wave.txt $names]
    set vh [expr {0.5 * [lindex [dict get $w vdd] 0]}]
    if {$vh <= 0} { error "mux_wave.txt: vdd is not positive" }
    set tl [lindex [dict get $w t] end]
    set results {}
    set clog {}
    set failed {}
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $runs $b]} { error "mux_runs.txt: band $b is missing" }
        lassign [dict get $runs $b] tau pulse period tband tpulse tend tsel code duty lph
        if {$tl < $tend * 1e-12} { error "mux_wave.txt ends at $tl s, before band $b's end" }
        set tb [expr {$tband * 1e-12}]
        set ts [expr {$tpulse * 1e-12}]
        set te [expr {$tend * 1e-12}]
        set tse [expr {$tsel * 1e-12}]
        set pw [expr {$pulse * 1e-12}]
        set per [expr {$period * 1e-12}]
        # the landing phase, as the bench set lph
        set phase [expr {$lph ? "fall" : "rise"}]
        # the boundary's taps and select lines: codes c and c+1 are inputs
        # in<c> = t(c+1) and in<c+1> = t(c+2)
        set lo t[expr {$code + 1}]
        set hi t[expr {$code + 2}]
        set sl sel$code
        set sh sel[expr {$code + 1}]
        # even bands: A up (lo to hi), B down; odd bands back
        set a [list a_$sl a_$sh a_mo a_fo {a_fl1 a_fl3} {a_flb1 a_flb3} {a_n0 a_n1 a_n2}]
        set bb [list b_$sl b_$sh b_mo b_fo {b_fl1 b_fl3} {b_flb1 b_flb3} {b_n0 b_n1 b_n2}]
        if {$b % 2 == 0} {
            set steps [list up [list $lo $hi {*}$a] down [list $hi $lo {*}[lreplace $bb 0 1 b_$sh b_$sl]]]
        } else {
            set steps [list up [list $lo $hi {*}$bb] down [list $hi $lo {*}[lreplace $a 0 1 a_$sh a_$sl]]]
        }
        # the clk_log case: one fall between t_band and t_end, after both
        # multiplexer outputs' falls and before both fine outputs' falls on
        # the band's first pulse; a band where it cannot be read is not
        # measured (the others are still printed, and the run fails)
        if {[catch {muxpost::clog_case $w $vh $b $lo $tb $te} cc]} {
            lappend failed [list $b {} $cc]
            continue
        }
        lappend clog $b {*}$cc
        foreach {dir args} $steps {            lassign $args old new so sn mo fo fl flb nd
            if {[catch {muxpost::step $w $vh $old $new $so $sn $mo $fo $fl $flb $nd $tb $ts $te $tse $pw $per $phase} d]} {
                # a step that cannot be measured: the others are still
                # printed, and the run fails
                lappend failed [list $b $dir $d]
                continue
            }
            dict set d phase $phase
            dict set d code $code
            dict set d duty $duty
            lappend results [list $b $dir $d]
        }
    }
    return [list $results $clog $failed]
}

if {[catch {muxpost::main} main]} {
    puts stderr "mux_post.tcl: $main"
    exit 1
}
lassign $main results clog failed
set worst {}
set runts 0
foreach r $results {
    lassign $r b dir d
    incr runts [dict get $d runts]
    if {$worst eq {} || [dict get $d margin] < [dict get [lindex $worst 2] margin]} { set worst $r }
}
foreach r $results {
    lassign $r b dir d
    foreach k {margin_in margin_out t_land win_lo win_hi spread fine_land_a fine_land_b} {
        puts [format "%s_b%d_%s_ps = %.3f" $k $b $dir [expr {[dict get $d $k] * 1e12}]]
    }
    puts "runts_b${b}_$dir = [dict get $d runts]"
    if {[dict get $d width] ne {}} {
        set wname [expr {[dict get $d phase] eq "rise" ? "mux_pulse" : "mux_low"}]
        puts [format "%s_b%d_%s_ps = %.3f" $wname $b $dir [expr {[dict get $d width] * 1e12}]]
    }
    foreach k {fine_slack_a fine_slack_b fine_slack fine_slack_entry} {
        puts [format "%s_b%d_%s_ps = %.3f" $k $b $dir [expr {[dict get $d $k] * 1e12}]]
    }
    puts [format "note: band %d, step %s: boundary %d to %d, %.2f%% duty, landing on the output's %s" \
        $b $dir [dict get $d code] [expr {[dict get $d code] + 1}] [dict get $d duty] [dict get $d phase]]
}
foreach {b c_mo c_fo} $clog {
    puts [format "clk_log_after_mo_b%d_ps = %.3f" $b [expr {$c_mo * 1e12}]]
    puts [format "clk_log_before_fo_b%d_ps = %.3f" $b [expr {$c_fo * 1e12}]]
}
foreach f $failed {
    lassign $f b dir msg
    if {$dir eq {}} {
        puts "note: band $b not measured: $msg"
    } else {
        puts "note: band $b, step $dir not measured: $msg"
    }
}
if {$results ne {}} {
    lassign $worst wb wdir wd
    if {$failed eq {}} {
        puts [format "rule_margin_ps = %.3f" [expr {[dict get $wd margin] * 1e12}]]
    } else {
        puts [format "note: least margin of the steps measured %.3f ps (band %d, step %s); rule_margin_ps is not given" \
            [expr {[dict get $wd margin] * 1e12}] $wb $wdir]
    }
    # the least fine_slack over bands and steps, and where it is
    set fworst {}
    foreach r $results {
        if {$fworst eq {} || [dict get [lindex $r 2] fine_slack] < [dict get [lindex $fworst 2] fine_slack]} { set fworst $r }
    }
    lassign $fworst fb fdir fd
    puts [format "fine_slack_ps = %.3f" [expr {[dict get $fd fine_slack] * 1e12}]]
    puts [format "note: least fine_slack band %d, step %s: %.3f ps at n1's loads, %.3f ps at n2's" \
        $fb $fdir [expr {[dict get $fd fine_slack_a] * 1e12}] [expr {[dict get $fd fine_slack_b] * 1e12}]]
    puts "runts = $runts"
    puts [format "note: worst case band %d, step %s: margin in %.3f ps, out %.3f ps; landing %.3f ps after the old tap's edge into the level, window %.3f to %.3f ps" \
        $wb $wdir [expr {[dict get $wd margin_in] * 1e12}] [expr {[dict get $wd margin_out] * 1e12}] \
        [expr {[dict get $wd t_land] * 1e12}] [expr {[dict get $wd win_lo] * 1e12}] [expr {[dict get $wd win_hi] * 1e12}]]
}
if {$failed ne {}} {
    puts stderr "mux_post.tcl: [llength $failed] band(s) or step(s) could not be measured"
    exit 1
}
if {$runts > 0} {
    puts stderr "mux_post.tcl: $runts runt(s) or lost edges at the multiplexer or fine outputs"
    exit 1
}
