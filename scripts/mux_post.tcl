#!/usr/bin/env tclsh
# mux_post.tcl: the multiplexer timing rule on a coarse step (mux bench,
# transistors): margins of the select change against the two taps' levels,
# and runts at the multiplexers' outputs.
#
#   tclsh scripts/mux_post.tcl
#
# Reads, in the current folder (in a sign-off run, $SIGNOFF_DIR):
#   mux_runs.txt  8 lines `band tau_ps pulse_ps period_ps t_band_ps t_pulse_ps
#                 t_end_ps` (band 0..7 once each; t_band the band's start,
#                 t_pulse the measuring pulse's edge at the input, t_end the
#                 end of the band's checks)
#   mux_wave.txt  the run's waveforms (ngspice wrdata) of
#                 vdd t4 t5 a_sel3 a_sel4 a_mo a_fo b_sel3 b_sel4 b_mo b_fo clk_log
#                 a_fl1 a_fl3 b_fl1 b_fl3 (the landed fine-code bits 1 and 3 at
#                 the switch gates of the loads on each fine line's node n1)
#                 a_flb1 a_flb3 b_flb1 b_flb3 (the same bits at the switch gates
#                 of the loads on node n2)
#                 a_n0 a_n1 a_n2 b_n0 b_n1 b_n2 (each fine line's inner nodes:
#                 n0 = not in, the loaded nodes n1 = in and n2 = not in)
# In bands 0, 2, 4, 6 multiplexer A steps up from tap code 3 (input in3 =
# tap t4) to 4 (in4 = t5) and B steps down from 4 to 3; in bands 1, 3, 5, 7
# the other way round.  Each band has a first pulse, a second one and the
# measuring pulse; the codes land on the measuring pulse's rising edge, in
# its high level.  Every time is a crossing of vdd/2.
# The bench's clk_log case: in each band clk_log must fall once between
# t_band and t_end, after both multiplexers' outputs have fallen on the
# first pulse and before either fine line's output has: an enable flop on
# each output would then take it on different input cycles.  Its place is
# printed as clk_log_after_mo_b<b>_ps = t(clk_log falls) - max(t(a_mo
# falls), t(b_mo falls)) and clk_log_before_fo_b<b>_ps = min(t(a_fo falls),
# t(b_fo falls)) - t(clk_log falls), on that first pulse (each output's
# first rise after t4's first rise after t_band, then its fall); a band where
# either is not positive did not test the case and fails the run.
#
# For each band and step (old tap o, new tap n, old select line so, new sn),
# from the taps' first rising edges r after t_pulse and the falling edges f
# after them:
#   later_in    = max(r(o), r(n))       both taps high from here
#   earlier_out = min(f(o), f(n))       until here
#   t_first     = min(t(sn rises), t(so falls))   the select change starts
#   t_last      = max(t(sn rises), t(so falls))   and ends
#   margin_in   = t_first - later_in
#   margin_out  = earlier_out - t_last
#   margin      = min(margin_in, margin_out)
# rule_margin_ps = least margin over bands and both steps (row mux_rule).
# Each select line must change exactly once between t_band and t_end, and
# after t_pulse.
# Runts: at the multiplexer's output, from r(o) to t_end, exactly one rising
# and then one falling edge are expected: the output rises with the old tap
# and falls with the new one, so its pulse is expected to be
#   w_exp = f(n) - r(o) + d_f - d_r
# (one cell longer than the tap's pulse on a step up, one cell shorter on a
# step down), with d_r and d_f the output's rise and fall delays from the old
# tap on the band's first pulse (before the landing).  A runt is a missing or extra edge, or a pulse shorter than
# w_exp - 0.1 * pulse (pulse: the input's pulse of mux_runs.txt).  The same
# edge count (one rise, then one fall) is asked of each fine line's output,
# after the fall of the pulse before where the fine output is still high at
# r(o) (the multiplexer and fine line together slower than the input's low
# phase: at the slow corner in band 0 with fine code 8).
# Fine landing: each multiplexer's fine code steps between 8 and 2 with its
# select.  The fine line carries its switched loads on two nodes, n1 (in
# delayed by two inverters) and n2 (one more), and fine_land lands the code
# for each node on that node's own edge: so each landed bit, at either
# node's switch gates, must change exactly once between t_pulse and t_end,
# not from the fine output's first rise after the band's first pulse at the
# old tap on (the last band's fine code may land after t_band), and after
# the measuring pulse's rising edge has crossed vdd/2 at the bit's node (n1
# rises, n2 falls).  With l1 and l2 the later bit change at n1's and n2's
# switch gates:
#   fine_land_a = l1 - t(n1 rises)        fine_land_b = l2 - t(n2 falls)
# on the measuring pulse's rising edge; the next edge (the multiplexer
# output's fall) reaches the driver of n1 when n0 rises and the driver of
# n2 when n1 falls, so
#   fine_slack_a = t(n0 rises) - l1       fine_slack_b = t(n1 falls) - l2
#   fine_slack   = min(fine_slack_a, fine_slack_b)
# (a positive slack: that edge meets each node's loads already landed), and
#   fine_slack_entry = t(multiplexer output falls) - max(l1, l2)
# the time from the landing to that edge's entry into the fine line, the
# figure of the earlier single-node landing; all printed per band and step
# (not gating).
# Prints rule_margin_ps, fine_slack_ps (the least fine_slack), runts, per band and step the runts, the margins, the landing
# time t_first - r(o) with its window [later_in - r(o), earlier_out - r(o)]
# and the spread t_last - t_first, the fine landing, and a note line with the
# worst case.
# Exits 1, printing no figure, on a missing or garbled file, a missing band,
# a select line or fine bit that does not change exactly once after the
# measuring pulse's edge (the select lines) or after that edge at the bit's
# node (the fine bits), a fine bit that changes between the first pulse and
# the measuring pulse, or a band whose clk_log fall is not
# between the outputs' falls as above; exits 1 after the figures when
# runts > 0.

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
# names (t4, t5), so and sn the old and new select line names, mo and fo the
# output names, fl the two landed fine bits at n1's loads and flb those at
# n2's, nd the fine line's nodes n0 n1 n2, tb the band's start, ts the measuring pulse's start, te the
# end of the band's checks, pulse the input pulse, all in seconds. Returns a dict with margin_in, margin_out, margin, t_land (t_first
# - r(o)), win_lo (later_in - r(o)), win_hi (earlier_out - r(o)), runts,
# width (the output pulse, or {} when not one pulse).
proc muxpost::step {w vh old new so sn mo fo fl flb nd tb ts te pulse} {
    set t [dict get $w t]
    foreach tap [list $old $new] {
        set r [muxpost::after [meas::crossings $t [dict get $w $tap] $vh rise] $ts]
        if {$r eq {}} { error "tap $tap has no rising edge after the start" }
        set f [muxpost::after [meas::crossings $t [dict get $w $tap] $vh fall] $r]
        if {$f eq {}} { error "tap $tap has no falling edge after its rise" }
        dict set rise $tap $r
        dict set fall $tap $f
    }
    set later_in [expr {max([dict get $rise $old], [dict get $rise $new])}]
    set earlier_out [expr {min([dict get $fall $old], [dict get $fall $new])}]
    # the new select line rises once, the old one falls once, and neither
    # crosses in any other way during the run
    set up [muxpost::within [meas::crossings $t [dict get $w $sn] $vh both] $tb $te]
    set dn [muxpost::within [meas::crossings $t [dict get $w $so] $vh both] $tb $te]
    if {[llength $up] != 1 || [llength [muxpost::within [meas::crossings $t [dict get $w $sn] $vh rise] $tb $te]] != 1} {
        error "select line $sn changes [llength $up] times, expected one rise"
    }
    if {[llength $dn] != 1 || [llength [muxpost::within [meas::crossings $t [dict get $w $so] $vh fall] $tb $te]] != 1} {
        error "select line $so changes [llength $dn] times, expected one fall"
    }
    set tsn [lindex $up 0]
    set tso [lindex $dn 0]
    if {$tsn <= $ts || $tso <= $ts} {
        error "select lines $sn, $so change before the measuring pulse starts"
    }
    set t_first [expr {min($tsn, $tso)}]
    set t_last [expr {max($tsn, $tso)}]
    set m_in [expr {$t_first - $later_in}]
    set m_out [expr {$earlier_out - $t_last}]
    set ro [dict get $rise $old]
    set res [dict create margin_in $m_in margin_out $m_out \
        margin [expr {min($m_in, $m_out)}] t_land [expr {$t_first - $ro}] \
        win_lo [expr {$later_in - $ro}] win_hi [expr {$earlier_out - $ro}] \
        spread [expr {$t_last - $t_first}]]
    # the band's first pulse at the old tap (before the landing)
    set t1r [muxpost::after [meas::crossings $t [dict get $w $old] $vh rise] $tb]
    if {$t1r eq {} || $t1r >= $ro} { error "no first pulse at tap $old before the measuring pulse" }
    # runts at the multiplexer's output and edge count at the fine output
    set runts 0
    set width {}
    set mr [muxpost::within [meas::crossings $t [dict get $w $mo] $vh rise] $ro $te]
    set mf [muxpost::within [meas::crossings $t [dict get $w $mo] $vh fall] $ro $te]
    if {[llength $mr] != 1 || [llength $mf] != 1 || [lindex $mf 0] < [lindex $mr 0]} {
        incr runts
    } else {
        # the output's own rise and fall delays, from the band's first pulse
        # (the old tap, before the landing)
        set t1f [muxpost::after [meas::crossings $t [dict get $w $old] $vh fall] $t1r]
        set m1r [muxpost::after [meas::crossings $t [dict get $w $mo] $vh rise] $t1r]
        set m1f [muxpost::after [meas::crossings $t [dict get $w $mo] $vh fall] $t1f]
        if {$t1r eq {} || $t1f eq {} || $m1r eq {} || $m1f eq {} || $t1f >= $ro} {
            error "no first pulse at tap $old and output $mo before the measuring pulse"
        }
        set d_r [expr {$m1r - $t1r}]
        set d_f [expr {$m1f - $t1f}]
        if {$d_r <= 0 || $d_f <= 0 || $d_r >= $pulse || $d_f >= $pulse} {
            error "output $mo delays [expr {$d_r*1e12}], [expr {$d_f*1e12}] ps from the first pulse are not in (0, pulse)"
        }
        set width [expr {[lindex $mf 0] - [lindex $mr 0]}]
        set w_exp [expr {[dict get $fall $new] - $ro + $d_f - $d_r}]
        if {$width < $w_exp - 0.1 * $pulse} { incr runts }
    }
    # the fine output: one rise, then one fall; when it is still high at
    # r(o) (the pulse before has not left the fine line yet), that pulse's
    # fall comes first
    set fr [muxpost::within [meas::crossings $t [dict get $w $fo] $vh rise] $ro $te]
    set ff [muxpost::within [meas::crossings $t [dict get $w $fo] $vh fall] $ro $te]
    if {[meas::sample_at $t [dict get $w $fo] $ro] > $vh} {
        if {[llength $fr] != 1 || [llength $ff] != 2 || [lindex $fr 0] < [lindex $ff 0] \
            || [lindex $ff 1] < [lindex $fr 0]} {
            incr runts
        }
    } elseif {[llength $fr] != 1 || [llength $ff] != 1 || [lindex $ff 0] < [lindex $fr 0]} {
        incr runts
    }
    dict set res runts $runts
    dict set res width $width
    # fine landing: each bit once, after the measuring pulse's rising edge
    # at its own node (n1 rises, n2 falls)
    set mo_r [muxpost::after [meas::crossings $t [dict get $w $mo] $vh rise] $ro]
    if {$mo_r eq {}} { error "output $mo has no rising edge on the measuring pulse" }
    set mo_f [muxpost::after [meas::crossings $t [dict get $w $mo] $vh fall] $mo_r]
    if {$mo_f eq {}} { error "output $mo does not fall after the measuring pulse's rise" }
    lassign $nd n0 n1 n2
    set n1_r [muxpost::after [meas::crossings $t [dict get $w $n1] $vh rise] $mo_r]
    if {$n1_r eq {}} { error "fine line node $n1 does not rise on the measuring pulse" }
    set n2_f [muxpost::after [meas::crossings $t [dict get $w $n2] $vh fall] $n1_r]
    if {$n2_f eq {}} { error "fine line node $n2 does not fall on the measuring pulse" }
    # the next edge: n0 rises after the output's fall, then n1 falls
    set n0_r [muxpost::after [meas::crossings $t [dict get $w $n0] $vh rise] $mo_f]
    if {$n0_r eq {}} { error "fine line node $n0 does not rise after the output's fall" }
    set n1_f [muxpost::after [meas::crossings $t [dict get $w $n1] $vh fall] $n0_r]
    if {$n1_f eq {}} { error "fine line node $n1 does not fall after the output's fall" }
    set fo_1 [muxpost::after [meas::crossings $t [dict get $w $fo] $vh rise] $t1r]
    if {$fo_1 eq {}} { error "fine output $fo has no rising edge after the first pulse" }
    set last {}
    foreach bits [list $fl $flb] node [list $n1 $n2] t_node [list $n1_r $n2_f] {
        set l {}
        foreach bit $bits {
            set all [meas::crossings $t [dict get $w $bit] $vh both]
            if {[llength [muxpost::within $all $fo_1 $ts]] != 0} {
                error "fine bit $bit changes on the first or second pulse, before the measuring pulse"
            }
            set c [muxpost::within $all $ts $te]
            if {[llength $c] != 1} { error "fine bit $bit changes [llength $c] times, expected once" }
            if {[lindex $c 0] <= $t_node} { error "fine bit $bit changes before the edge at its node $node" }
            if {$l eq {} || [lindex $c 0] > $l} { set l [lindex $c 0] }
        }
        lappend last $l
    }
    lassign $last l1 l2
    dict set res fine_land_a [expr {$l1 - $n1_r}]
    dict set res fine_land_b [expr {$l2 - $n2_f}]
    dict set res fine_slack_a [expr {$n0_r - $l1}]
    dict set res fine_slack_b [expr {$n1_f - $l2}]
    dict set res fine_slack [expr {min($n0_r - $l1, $n1_f - $l2)}]
    dict set res fine_slack_entry [expr {$mo_f - max($l1, $l2)}]
    return $res
}

proc muxpost::main {} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set runs [dict create]
    foreach row [meas::read_rows mux_runs.txt 7 "band tau_ps pulse_ps period_ps t_band_ps t_pulse_ps t_end_ps"] {
        lassign $row lineno fields
        lassign $fields band tau pulse period tband tpulse tend
        if {![regexp {^[0-7]$} $band]} {
            error "mux_runs.txt line $lineno: band '$band' is not one of 0..7"
        }
        foreach x [lrange $fields 1 end] {
            if {![meas::is_number $x] || $x <= 0} {
                error "mux_runs.txt line $lineno: '$x' is not a positive number"
            }
        }
        if {!($tband < $tpulse && $tpulse < $tend)} {
            error "mux_runs.txt line $lineno: times not in the order t_band < t_pulse < t_end"
        }
        if {[dict exists $runs $band]} { error "mux_runs.txt line $lineno: band $band given twice" }
        dict set runs $band [lrange $fields 1 end]
    }
    set names {vdd t4 t5 a_sel3 a_sel4 a_mo a_fo b_sel3 b_sel4 b_mo b_fo clk_log a_fl1 a_fl3 b_fl1 b_fl3
        a_flb1 a_flb3 b_flb1 b_flb3 a_n0 a_n1 a_n2 b_n0 b_n1 b_n2}
    set w [meas::read_wrdata mux_wave.txt $names]
    set vh [expr {0.5 * [lindex [dict get $w vdd] 0]}]
    if {$vh <= 0} { error "mux_wave.txt: vdd is not positive" }
    set tl [lindex [dict get $w t] end]
    set results {}
    set clog {}
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $runs $b]} { error "mux_runs.txt: band $b is missing" }
        lassign [dict get $runs $b] tau pulse period tband tpulse tend
        if {$tl < $tend * 1e-12} { error "mux_wave.txt ends at $tl s, before band $b's end" }
        set tb [expr {$tband * 1e-12}]
        set ts [expr {$tpulse * 1e-12}]
        set te [expr {$tend * 1e-12}]
        set pw [expr {$pulse * 1e-12}]
        # even bands: A up (t4 to t5, sel3 to sel4), B down; odd bands back
        if {$b % 2 == 0} {
            set steps {up {t4 t5 a_sel3 a_sel4 a_mo a_fo {a_fl1 a_fl3} {a_flb1 a_flb3} {a_n0 a_n1 a_n2}}
                down {t5 t4 b_sel4 b_sel3 b_mo b_fo {b_fl1 b_fl3} {b_flb1 b_flb3} {b_n0 b_n1 b_n2}}}
        } else {
            set steps {up {t4 t5 b_sel3 b_sel4 b_mo b_fo {b_fl1 b_fl3} {b_flb1 b_flb3} {b_n0 b_n1 b_n2}}
                down {t5 t4 a_sel4 a_sel3 a_mo a_fo {a_fl1 a_fl3} {a_flb1 a_flb3} {a_n0 a_n1 a_n2}}}
        }
        # the clk_log case: one fall between t_band and t_end, after both
        # multiplexer outputs' falls and before both fine outputs' falls on
        # the band's first pulse
        set cf [muxpost::within [meas::crossings [dict get $w t] [dict get $w clk_log] $vh fall] $tb $te]
        if {[llength $cf] != 1} { error "band $b: clk_log falls [llength $cf] times in the band, expected once" }
        set cf [lindex $cf 0]
        # the first pulse: from the first rise of t4 after t_band (an output's
        # last edge of the band before may come after t_band)
        set r4 [muxpost::after [meas::crossings [dict get $w t] [dict get $w t4] $vh rise] $tb]
        if {$r4 eq {}} { error "band $b: t4 has no first pulse" }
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
        lappend clog $b $c_mo $c_fo
        foreach {dir args} $steps {
            lassign $args old new so sn mo fo fl flb nd
            if {[catch {muxpost::step $w $vh $old $new $so $sn $mo $fo $fl $flb $nd $tb $ts $te $pw} d]} {
                error "band $b, step $dir: $d"
            }
            lappend results [list $b $dir $d]
        }
    }
    return [list $results $clog]
}

if {[catch {muxpost::main} main]} {
    puts stderr "mux_post.tcl: $main"
    exit 1
}
lassign $main results clog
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
        puts [format "mux_pulse_b%d_%s_ps = %.3f" $b $dir [expr {[dict get $d width] * 1e12}]]
    }
    foreach k {fine_slack_a fine_slack_b fine_slack fine_slack_entry} {
        puts [format "%s_b%d_%s_ps = %.3f" $k $b $dir [expr {[dict get $d $k] * 1e12}]]
    }
}
foreach {b c_mo c_fo} $clog {
    puts [format "clk_log_after_mo_b%d_ps = %.3f" $b [expr {$c_mo * 1e12}]]
    puts [format "clk_log_before_fo_b%d_ps = %.3f" $b [expr {$c_fo * 1e12}]]
}
lassign $worst wb wdir wd
puts [format "rule_margin_ps = %.3f" [expr {[dict get $wd margin] * 1e12}]]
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
puts [format "note: worst case band %d, step %s: margin in %.3f ps, out %.3f ps; landing %.3f ps after the old tap's edge, window %.3f to %.3f ps" \
    $wb $wdir [expr {[dict get $wd margin_in] * 1e12}] [expr {[dict get $wd margin_out] * 1e12}] \
    [expr {[dict get $wd t_land] * 1e12}] [expr {[dict get $wd win_lo] * 1e12}] [expr {[dict get $wd win_hi] * 1e12}]]
if {$runts > 0} {
    puts stderr "mux_post.tcl: $runts runt(s) or lost edges at the multiplexer or fine outputs"
    exit 1
}
