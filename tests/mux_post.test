# mux_post.test: tests of scripts/mux_post.tcl (the mux bench's timing-rule
# margin and runt count).
#
#   tclsh tests/mux_post.test     (or tclsh tests/all.tcl for every file)
#
# The tests write the bench's two files from edges placed by hand: every edge
# is a 10 ps ramp between 0 and vdd = 0.7 V, so it crosses vdd/2 at its start
# plus 5 ps, and each band b sits in its own 1000 ps slot. In each band the
# taps carry a first pulse and the measuring pulse (t4 rises at 200 ps, t5 one
# cell of 20 ps later, both high for 80 ps), so both steps have the window
# from t5's rise (220) to t4's fall (280). The select lines change at times
# that each test sets, so the margins are known: in every band by default
# the step up changes at 240 (new line) and 245 (old line), margins 20 and
# 35, and the step down at 250 and 252, margins 30 and 28. A margin taken
# from the earlier tap's rise, or the later tap's fall, or with a wrong
# unit, gives another answer. The worst is set in both orders (an early band
# and a late one, step up and step down). Runts (a glitch, a short pulse, a
# fall 12 ps early on the measuring pulse alone) must fail the run, while an
# output that is 12 ps slower to rise than to fall on every pulse is no runt:
# the expected pulse takes the output's own delays from the first pulse.
# The bench's clk_log case (its fall between the multiplexer outputs' falls
# and the fine outputs' falls on the first pulse) is read and checked.
# Missing or garbled input and a select line that changes at the wrong time
# must fail and print no figure.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts mux_post.tcl]
set tclsh [info nameofexecutable]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase mux_post_test_[pid]]
file delete -force $work
file mkdir $work
if {[info exists env(SIGNOFF_DIR)]} { unset env(SIGNOFF_DIR) }

set vdd 0.7

# levels: the values at t = 0, 1, .. tend (ps) of a waveform that starts at
# level v0 (0 or 1) and toggles at each time of the sorted list edges (ramp
# starts, ps; 10 ps ramps), formatted %.6f, in one pass over the edges: an
# edge is passed (its toggle taken) once t reaches its ramp's end, in order;
# before the next edge's start the level is v, within its ramp the ramp
proc levels {tend v0 edges} {
    global vdd
    # the values as the wave file writes them (%.6f), the two rails formatted
    # once
    set rail [list [format %.6f 0.0] [format %.6f $vdd]]
    set out {}
    set v $v0
    set i 0
    set n [llength $edges]
    for {set t 0} {$t <= $tend} {incr t} {
        while {$i < $n && $t >= [lindex $edges $i] + 10} { set v [expr {1 - $v}]; incr i }
        if {$i < $n && $t > [lindex $edges $i]} {
            set f [expr {($t - [lindex $edges $i]) / 10.0}]
            lappend out [format %.6f [expr {$vdd * ($v ? 1 - $f : $f)}]]
        } else {
            lappend out [lindex $rail $v]
        }
    }
    return $out
}

# make: writes DIR/mux_runs.txt and DIR/mux_wave.txt. opts (dict) may set
#   up.<b> {tnew told}    select changes of band b's step up (new rises, old
#                         falls), ps from the band's slot start; default 235
#                         240 (320 325 with fall.<b>)
#   down.<b> {tnew told}  as for the step down; default 245 247 (330 332
#                         with fall.<b>)
#   code.<b> c            the band's boundary: c to c+1 (3 by default, 7 or
#                         11), its taps t(c+1) and t(c+2) and select lines
#                         sel<c>, sel<c+1>; at 2 ps into each slot the
#                         select lines move to the band's start codes (the
#                         bench's reset pulse)
#   fall.<b>              lph 1, duty 40 (landing on the outputs' fall): a third
#                         pulse on the taps (t4 395 .. 475, t5 415 .. 495
#                         ramp starts), the codes land in the low level
#                         after the second pulse, between t5's fall (300)
#                         and t4's next rise (400); the outputs' third pulse
#                         is the new tap's
#   duty.<b> d            the duty written for band b (default 40 with
#                         fall.<b>, 60 without; the edges stay as above:
#                         the landing phase is lph's, not the duty's)
#   glitch.<b>            a 20 ps low glitch on the stepping-up multiplexer's
#                         output at 260 ps
#   short.<b>             the stepping-up multiplexer's output falls at 250
#   slowrise.<b>          the stepping-down multiplexer's output rises 12 ps
#                         later after its tap than it falls, on both pulses
#   earlyfall.<b>         the stepping-down multiplexer's output falls 12 ps
#                         sooner on the measuring pulse only
#   earlyrise.<b>         with fall.<b>: the stepping-up multiplexer's
#                         output rises 20 ps early on the third pulse (a
#                         shortened low pulse)
#   fearly.<b>            the landed fine bits at n1's loads change at 150
#                         ps, before the measuring pulse's edge at n1
#   fbeforen2.<b>         the landed fine bits at n2's loads change 2 ps
#                         after n1's rise on the measuring pulse, before n2's
#                         fall (a bit checked against the wrong node passes)
#   ffirst.<b>            the landed fine bits change at 85 ps, on the first
#                         pulse
#   flate_a.<b> d         the bits at n1's loads change d ps later
#   flate_b.<b> d         the bits at n2's loads change d ps later
#   lastfo.<b>            a pulse on b_fo at 12 .. 18 ps into band b, after
#                         t_band (10) and before the band's first pulse: the
#                         last edge of a band before, which a slow fine line
#                         brings after the next band's start
#   slowfine.<b>          both fine outputs follow their multiplexer's output
#                         by 80 ps (30 by default): the first pulse's fall at
#                         the stepping-up multiplexer's fine output comes
#                         after the measuring pulse's old tap has risen
#   foglitch.<b>          with slowfine: a 10 ps high glitch on the
#                         stepping-up multiplexer's fine output at 250 ps,
#                         between that fall and the measuring pulse's rise
#   clog.<b>              clk_log's fall (ramp start, ps) in band b; default
#                         140, between the multiplexer outputs' falls on the
#                         first pulse (130 and 135) and the fine outputs'
#                         (160 and 165): crossings 10 and 15 ps inside
# Each fine line's nodes follow its multiplexer's output: n0 inverted 4 ps
# later, n1 8 ps later, n2 inverted 16 ps later, the fine output 30 ps later.
# The bits at n1's loads change 12 ps (bit 1) and 17 ps (bit 3) after n1's
# ramp on the landing edge, those at n2's 14 and 19 ps after n2's:
# fine_land_a = 17, fine_land_b = 19, fine_slack_a = P - 21 and fine_slack_b
# = P - 27 with P the time from the output's landing edge to its next edge
# (100 ps on a step up, 60 on a step down, with fall.<b> 140 and 100),
# fine_slack_entry = P - 35.
# (ramp starts; the crossings are 5 ps later)
proc make {dir {opts {}}} {
    global vdd
    file mkdir $dir
    set fh [open [file join $dir mux_runs.txt] w]
    for {set b 0} {$b < 8} {incr b} {
        set B [expr {1000 * $b}]
        set c [expr {[dict exists $opts code.$b] ? [dict get $opts code.$b] : 3}]
        set lph [expr {[dict exists $opts fall.$b] ? 1 : 0}]
        set duty [expr {$lph ? 40 : 60}]
        if {[dict exists $opts duty.$b]} { set duty [dict get $opts duty.$b] }
        puts $fh "$b 20 80 200 [expr {$B + 10}] [expr {$B + 100}] [expr {$B + 900}] [expr {$B + 900}] $c $duty $lph"
    }
    close $fh
    # edges per waveform (ramp starts), built band by band
    set names {t4 t5 t8 t9 t12 t13}
    foreach m {a b} {
        foreach k {3 4 7 8 11 12} { lappend names ${m}_sel$k }
        lappend names ${m}_mo ${m}_fo
    }
    lappend names clk_log a_fl1 a_fl3 b_fl1 b_fl3 a_flb1 a_flb3 b_flb1 b_flb3 a_n0 a_n1 a_n2 b_n0 b_n1 b_n2
    foreach n $names { set e($n) {}; dict set v0 $n 0 }
    # A starts at tap code 3 (sel3 high), B at 4 (sel4 high)
    foreach {n v} {a_sel3 1 b_sel4 1 clk_log 1 a_fl3 1 b_fl1 1 a_flb3 1 b_flb1 1 a_n0 1 a_n2 1 b_n0 1 b_n2 1} {
        dict set v0 $n $v
    }
    set cur [dict filter $v0 key *_sel*]
    for {set b 0} {$b < 8} {incr b} {
        set B [expr {1000 * $b}]
        set c [expr {[dict exists $opts code.$b] ? [dict get $opts code.$b] : 3}]
        set fall [dict exists $opts fall.$b]
        set lo t[expr {$c + 1}]
        set hi t[expr {$c + 2}]
        set sl sel$c
        set sh sel[expr {$c + 1}]
        lappend e($lo) [expr {$B + 25}] [expr {$B + 105}] [expr {$B + 195}] [expr {$B + 275}]
        lappend e($hi) [expr {$B + 45}] [expr {$B + 125}] [expr {$B + 215}] [expr {$B + 295}]
        if {$fall} {
            lappend e($lo) [expr {$B + 395}] [expr {$B + 475}]
            lappend e($hi) [expr {$B + 415}] [expr {$B + 495}]
        }
        set cl 140
        if {[dict exists $opts clog.$b]} { set cl [dict get $opts clog.$b] }
        lappend e(clk_log) [expr {$B + $cl}] [expr {$B + 700}]
        set up [expr {$fall ? {320 325} : {235 240}}]
        set dn [expr {$fall ? {330 332} : {245 247}}]
        if {[dict exists $opts up.$b]} { set up [dict get $opts up.$b] }
        if {[dict exists $opts down.$b]} { set dn [dict get $opts down.$b] }
        # even bands: A up (sel<c+1> rises, sel<c> falls), B down (sel<c>
        # rises, sel<c+1> falls); odd bands: B up, A down
        if {$b % 2 == 0} { lassign {a b} mu md } else { lassign {b a} mu md }
        # the band's start codes (the bench's reset pulse): at 2 ps into the
        # slot every select line that is not at the band's start moves
        foreach m {a b} {
            foreach k {3 4 7 8 11 12} {
                set want [expr {($m eq $mu && "sel$k" eq $sl) || ($m eq $md && "sel$k" eq $sh) ? 1 : 0}]
                if {[dict get $cur ${m}_sel$k] != $want} {
                    lappend e(${m}_sel$k) [expr {$B + 2}]
                    dict set cur ${m}_sel$k $want
                }
            }
        }
        dict set cur ${mu}_$sl 0
        dict set cur ${mu}_$sh 1
        dict set cur ${md}_$sl 1
        dict set cur ${md}_$sh 0
        lappend e(${mu}_$sh) [expr {$B + [lindex $up 0]}]
        lappend e(${mu}_$sl) [expr {$B + [lindex $up 1]}]
        lappend e(${md}_$sl) [expr {$B + [lindex $dn 0]}]
        lappend e(${md}_$sh) [expr {$B + [lindex $dn 1]}]
        if {!$fall} {
            # outputs: first pulse from the old taps, then the measuring
            # pulse: up rises with lo and falls with hi, down rises with hi,
            # falls with lo
            set upfall [expr {$B + 320}]
            if {[dict exists $opts short.$b]} { set upfall [expr {$B + 245}] }
            set upe [list [expr {$B + 45}] [expr {$B + 125}] [expr {$B + 220}]]
            if {[dict exists $opts glitch.$b]} { lappend upe [expr {$B + 255}] [expr {$B + 265}] }
            lappend upe $upfall
            set rr1 50
            set rr2 240
            set ff2 300
            if {[dict exists $opts slowrise.$b]} { set rr1 62; set rr2 252 }
            if {[dict exists $opts earlyfall.$b]} { set ff2 288 }
            set dne [list [expr {$B + $rr1}] [expr {$B + 130}] [expr {$B + $rr2}] [expr {$B + $ff2}]]
            # the landing edge (rise) of each output
            set land_up [lindex $upe 2]
            set land_dn [lindex $dne 2]
            set e1 0
        } else {
            # three pulses: the second from the old taps (up: lo, 20 ps
            # later; down: hi, 5 ps later), the third from the new ones
            set r3 [expr {[dict exists $opts earlyrise.$b] ? 415 : 435}]
            set upe [list [expr {$B + 45}] [expr {$B + 125}] [expr {$B + 215}] [expr {$B + 295}] \
                [expr {$B + $r3}] [expr {$B + 515}]]
            set dne [list [expr {$B + 50}] [expr {$B + 130}] [expr {$B + 220}] [expr {$B + 300}] \
                [expr {$B + 400}] [expr {$B + 480}]]
            # the landing edge (fall of the second pulse)
            set land_up [lindex $upe 3]
            set land_dn [lindex $dne 3]
        }
        lappend e(${mu}_mo) {*}$upe
        lappend e(${md}_mo) {*}$dne
        if {[dict exists $opts lastfo.$b]} { lappend e(b_fo) [expr {$B + 12}] [expr {$B + 18}] }
        set fd [expr {[dict exists $opts slowfine.$b] ? 80 : 30}]
        # the loaded nodes and the landing move with a slow fine line
        set sh_ [expr {$fd - 30}]
        foreach m [list $mu $md] me [list $upe $dne] {
            lappend e(${m}_fo) {*}[lmap x $me { expr {$x + $fd} }]
            lappend e(${m}_n0) {*}[lmap x $me { expr {$x + $sh_ + 4} }]
            lappend e(${m}_n1) {*}[lmap x $me { expr {$x + $sh_ + 8} }]
            lappend e(${m}_n2) {*}[lmap x $me { expr {$x + $sh_ + 16} }]
        }
        if {[dict exists $opts foglitch.$b]} { lappend e(${mu}_fo) [expr {$B + 245}] [expr {$B + 255}] }
        # landed fine bits: 12 ps after n1's ramp on the landing edge at
        # n1's loads, 14 ps after n2's at n2's (bit 3 5 ps after bit 1)
        foreach m [list $mu $md] r [list $land_up $land_dn] {
            set f1 [expr {$r + $sh_ + 8 + 12}]
            set f2 [expr {$r + $sh_ + 16 + 14}]
            if {[dict exists $opts fearly.$b]} { set f1 [expr {$B + 150}] }
            if {[dict exists $opts fbeforen2.$b]} { set f2 [expr {$r + 8 + 2}] }
            if {[dict exists $opts flate_a.$b]} { set f1 [expr {$f1 + [dict get $opts flate_a.$b]}] }
            if {[dict exists $opts flate_b.$b]} { set f2 [expr {$f2 + [dict get $opts flate_b.$b]}] }
            if {[dict exists $opts ffirst.$b]} { set f1 [expr {$B + 85}]; set f2 [expr {$B + 85}] }
            lappend e(${m}_fl1) $f1
            lappend e(${m}_fl3) [expr {$f1 + 5}]
            lappend e(${m}_flb1) $f2
            lappend e(${m}_flb3) [expr {$f2 + 5}]
        }
    }
    set fh [open [file join $dir mux_wave.txt] w]
    foreach n $names { set e($n) [lsort -real $e($n)] }
    # each column as level gives it, t = 0 .. 8000 ps (levels, one pass)
    foreach n $names { set col($n) [levels 8000 [dict get $v0 $n] $e($n)] }
    for {set t 0} {$t <= 8000} {incr t 1} {
        set ts [format %.6e [expr {$t * 1e-12}]]
        set row "$ts $vdd"
        foreach n $names {
            append row " $ts " [lindex $col($n) $t]
        }
        puts $fh $row
    }
    close $fh
    return $dir
}

# post: runs the script in DIR; returns {exit-code output}
proc post {dir} {
    global tclsh script
    set old [pwd]
    cd $dir
    set rc [catch {exec $tclsh $script 2>@1} out]
    cd $old
    return [list $rc $out]
}

# fig: the value of figure NAME in the output, or {} when not printed
proc fig {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return {}
}

set base [make [file join $work base]]
set base_out [post $base]

test mux-known-answer {margins of the hand-placed edges: least 20 ps (step up, margin in)} -body {
    lassign $base_out rc out
    list $rc [fig $out rule_margin_ps] [fig $out runts] \
        [fig $out margin_in_b0_up_ps] [fig $out margin_out_b0_up_ps] \
        [fig $out margin_in_b0_down_ps] [fig $out margin_out_b0_down_ps] \
        [fig $out t_land_b0_up_ps] [fig $out win_lo_b0_up_ps] [fig $out win_hi_b0_up_ps]
} -result {0 20.000 0 20.000 35.000 30.000 28.000 40.000 20.000 80.000}

test mux-fine-landing {the fine bits land 17 ps after n1's rise and 19 ps after n2's fall; slack to the next edge at each node's driver and at the line's input} -body {
    lassign $base_out rc out
    list [fig $out fine_land_a_b0_up_ps] [fig $out fine_land_b_b5_down_ps] \
        [fig $out fine_slack_a_b0_up_ps] [fig $out fine_slack_b_b0_up_ps] \
        [fig $out fine_slack_a_b5_down_ps] [fig $out fine_slack_b_b5_down_ps] \
        [fig $out fine_slack_b5_down_ps] [fig $out fine_slack_entry_b5_down_ps] \
        [fig $out fine_slack_ps]
} -result {17.000 19.000 79.000 73.000 39.000 33.000 33.000 25.000 33.000}

test mux-fine-slack-min {fine_slack takes the smaller of the two nodes' slacks, in both orders} -body {
    lassign [post [make [file join $work fsa] {flate_a.2 20}]] rc out
    set r [list $rc [fig $out fine_slack_a_b2_down_ps] [fig $out fine_slack_b_b2_down_ps] [fig $out fine_slack_b2_down_ps]]
    lassign [post [make [file join $work fsb] {flate_b.2 20}]] rc out
    lappend r $rc [fig $out fine_slack_a_b2_down_ps] [fig $out fine_slack_b_b2_down_ps] [fig $out fine_slack_b2_down_ps]
} -result {0 19.000 33.000 19.000 0 39.000 13.000 13.000}

test mux-fine-slack-worst {the least fine_slack over bands and steps is picked and named, an early band or a late one} -body {
    lassign [post [make [file join $work fw1] {flate_b.1 40}]] rc out
    set r [list $rc [fig $out fine_slack_ps] [regexp {note: least fine_slack band 1, step down: 39.000 ps at n1's loads, -7.000 ps at n2's} $out]]
    lassign [post [make [file join $work fw2] {flate_b.1 40 flate_a.6 50}]] rc out
    lappend r $rc [fig $out fine_slack_ps] [regexp {note: least fine_slack band 6, step down: -11.000 ps} $out]
} -result {0 -7.000 1 0 -11.000 1}

test mux-fine-early {fine bits that change before the measuring pulse's edge at their node fail, printing no figure} -body {
    lassign [post [make [file join $work fe] {fearly.6 1}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {fine bit \S+ changes before the edge at its node} $out]
} -result {1 {} 1}

test mux-fine-wrong-node {bits at n2's loads that change after n1's edge but before n2's fail, printing no figure} -body {
    lassign [post [make [file join $work fn2] {fbeforen2.4 1}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {fine bit [ab]_flb1 changes before the edge at its node [ab]_n2} $out]
} -result {1 {} 1}

test mux-fine-first {fine bits that land on the band's first pulse fail, printing no figure} -body {
    lassign [post [make [file join $work f1] {ffirst.3 1}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {changes before the landing pulse} $out]
} -result {1 {} 1}

test mux-clog-case {clk_log's fall 10 ps after the later multiplexer output's fall and 15 ps before the earlier fine output's, in both orders of the two multiplexers} -body {
    lassign $base_out rc out
    list [fig $out clk_log_after_mo_b0_ps] [fig $out clk_log_before_fo_b0_ps] \
        [fig $out clk_log_after_mo_b1_ps] [fig $out clk_log_before_fo_b1_ps]
} -result {10.000 15.000 10.000 15.000}

test mux-clog-before-mo {a clk_log fall before a multiplexer output's fall does not make the case and fails, printing no figure} -body {
    lassign [post [make [file join $work cb] {clog.2 127}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {band 2: clk_log falls -3.000 ps after} $out]
} -result {1 {} 1}

test mux-clog-after-fo {a clk_log fall after a fine output's fall does not make the case and fails, printing no figure} -body {
    lassign [post [make [file join $work ca] {clog.5 158}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {band 5: .* -3.000 ps before} $out]
} -result {1 {} 1}

test mux-clog-first-pulse {a fine output's pulse of the band before, after t_band, is not taken for the first pulse} -body {
    lassign [post [make [file join $work lf] {lastfo.3 1}]] rc out
    list $rc [fig $out clk_log_after_mo_b3_ps] [fig $out clk_log_before_fo_b3_ps]
} -result {0 10.000 15.000}

test mux-pulse-widths {the output pulses: one cell longer on a step up, shorter on a step down} -body {
    lassign $base_out rc out
    list [fig $out mux_pulse_b3_up_ps] [fig $out mux_pulse_b3_down_ps]
} -result {100.000 60.000}

test mux-worst-early-band-down {the least margin is band 1's step down (margin out), picked and named} -body {
    lassign [post [make [file join $work w1] {down.1 {245 262}}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {note: worst case band 1, step down} $out]
} -result {0 13.000 1}

test mux-worst-late-band-up {the least margin is band 6's step up (margin in), with band 1's larger} -body {
    lassign [post [make [file join $work w2] {down.1 {245 262} up.6 {221 240}}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {note: worst case band 6, step up} $out]
} -result {0 6.000 1}

test mux-negative-margin {a select change after a tap has left the level gives a negative margin} -body {
    lassign [post [make [file join $work neg] {up.4 {235 285}}]] rc out
    list $rc [fig $out rule_margin_ps]
} -result {0 -10.000}

test mux-runt-glitch {a glitch at a multiplexer's output counts as a runt and fails the run} -body {
    lassign [post [make [file join $work gl] {glitch.2 1}]] rc out
    list $rc [fig $out runts] [expr {[fig $out rule_margin_ps] ne {}}]
} -result {1 2 1}

test mux-runt-short {an output pulse shorter than expected less 10% of the input pulse is a runt} -body {
    lassign [post [make [file join $work sh] {short.5 1}]] rc out
    list $rc [fig $out runts]
} -result {1 1}

test mux-own-delays {an output that rises slower than it falls, on every pulse, is no runt} -body {
    lassign [post [make [file join $work ff] {slowrise.4 1}]] rc out
    list $rc [fig $out runts] [fig $out runts_b4_down] [fig $out mux_pulse_b4_down_ps]
} -result {0 0 0 48.000}

test mux-runt-early-fall {an output that falls 12 ps sooner on the measuring pulse alone is a runt} -body {
    lassign [post [make [file join $work ef] {earlyfall.4 1}]] rc out
    list $rc [fig $out runts] [fig $out runts_b4_down]
} -result {1 1 1}

test mux-slow-fine-line {a fine output still high at the old tap's rise (its first pulse's fall comes after it) is no runt} -body {
    lassign [post [make [file join $work sf] {slowfine.3 1}]] rc out
    list $rc [fig $out runts] [fig $out runts_b3_up] [fig $out runts_b3_down] [fig $out fine_land_a_b3_up_ps]
} -result {0 0 0 0 17.000}

test mux-slow-fine-glitch {with that fall, an extra pulse at the fine output before its rise is a runt} -body {
    lassign [post [make [file join $work sg] {slowfine.3 1 foglitch.3 1}]] rc out
    list $rc [fig $out runts] [fig $out runts_b3_up] [fig $out runts_b3_down]
} -result {1 1 1 0}

test mux-early-landing {a select change before the measuring pulse fails, printing no figure} -body {
    lassign [post [make [file join $work early] {up.3 {60 240}}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {before the landing pulse starts} $out]
} -result {1 {} 1}

test mux-no-landing {a select line that does not change fails, printing no figure} -body {
    set d [make [file join $work none]]
    # rewrite band 7's slot of a_sel3 (column 16) as constant: the step down of
    # band 7 (multiplexer A) then never changes its old line
    set fh [open [file join $d mux_wave.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    set fh [open [file join $d mux_wave.txt] w]
    foreach r $rows {
        set f [regexp -all -inline {\S+} $r]
        if {[lindex $f 0] > 7.0e-9} { lset f 15 0.700000 }
        puts $fh [join $f " "]
    }
    close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [regexp {changes 0 times} $out]
} -result {1 {} 1}

test mux-missing-band {a missing band in mux_runs.txt fails, printing no figure} -body {
    set d [make [file join $work miss]]
    set fh [open [file join $d mux_runs.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    set fh [open [file join $d mux_runs.txt] w]; puts $fh [join [lrange $rows 0 6] "\n"]; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [regexp {band 7 is missing} $out]
} -result {1 {} 1}

test mux-garbled-runs {a garbled line in mux_runs.txt fails} -body {
    set d [make [file join $work garb]]
    set fh [open [file join $d mux_runs.txt] a]; puts $fh "3 20 eighty 200 10 100 900 900 3 60 0"; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps]
} -result {1 {}}

test mux-missing-wave {a missing waveform file fails} -body {
    set d [make [file join $work nowave]]
    file delete [file join $d mux_wave.txt]
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps]
} -result {1 {}}

test mux-no-node-columns {a waveform file without the fine lines' node columns (the former bench's) fails, printing no figure} -body {
    set d [make [file join $work nocol]]
    set fh [open [file join $d mux_wave.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    set fh [open [file join $d mux_wave.txt] w]
    foreach r $rows { puts $fh [join [lrange [regexp -all -inline {\S+} $r] 0 63] " "] }
    close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [fig $out fine_slack_ps]
} -result {1 {} {}}

test mux-short-wave {a waveform file that ends before the last band's end fails} -body {
    set d [make [file join $work cut]]
    set fh [open [file join $d mux_wave.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    set fh [open [file join $d mux_wave.txt] w]; puts $fh [join [lrange $rows 0 7500] "\n"]; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [regexp {before band 7's end} $out]
} -result {1 {} 1}

test mux-fall-known-answer {a 40% band lands in the low level after the second pulse: window from t5's fall to t4's next rise, margins 25 / 70 (up) and 35 / 63 (down)} -body {
    lassign [post [make [file join $work fka] {fall.2 1}]] rc out
    list $rc [fig $out margin_in_b2_up_ps] [fig $out margin_out_b2_up_ps] \
        [fig $out margin_in_b2_down_ps] [fig $out margin_out_b2_down_ps] \
        [fig $out t_land_b2_up_ps] [fig $out win_lo_b2_up_ps] [fig $out win_hi_b2_up_ps] \
        [fig $out win_lo_b2_down_ps] [fig $out win_hi_b2_down_ps] \
        [fig $out mux_low_b2_up_ps] [fig $out mux_low_b2_down_ps] [fig $out runts] \
        [regexp {note: band 2, step up: boundary 3 to 4, 40.00% duty, landing on the output's fall} $out]
} -result {0 25.000 70.000 35.000 63.000 45.000 20.000 120.000 0.000 100.000 140.000 100.000 0 1}

test mux-fall-fine {in a 40% band the fine bits land after n1's fall and n2's rise, and the slack runs to the output's next rise} -body {
    lassign [post [make [file join $work ffi] {fall.4 1}]] rc out
    list $rc [fig $out fine_land_a_b4_up_ps] [fig $out fine_land_b_b4_up_ps] \
        [fig $out fine_slack_a_b4_up_ps] [fig $out fine_slack_b_b4_up_ps] \
        [fig $out fine_slack_a_b4_down_ps] [fig $out fine_slack_entry_b4_down_ps]
} -result {0 17.000 19.000 119.000 113.000 79.000 65.000}

test mux-fall-early-select {in a 40% band a select change in the second pulse's high level (before t5 falls) gives a negative margin in} -body {
    lassign [post [make [file join $work fes] {fall.6 1 up.6 {290 292}}]] rc out
    list $rc [fig $out rule_margin_ps] [regexp {note: worst case band 6, step up} $out]
} -result {0 -5.000 1}

test mux-fall-runt {in a 40% band an output that rises 20 ps early on the third pulse (a short low pulse) is a runt} -body {
    lassign [post [make [file join $work frn] {fall.0 1 earlyrise.0 1}]] rc out
    list $rc [fig $out runts] [fig $out runts_b0_up] [fig $out runts_b0_down] [fig $out mux_low_b0_up_ps]
} -result {1 1 1 0 120.000}

test mux-boundaries {bands at the boundaries 7 to 8 and 11 to 12 read taps t8, t9 and t12, t13 and select lines sel7, sel8 and sel11, sel12} -body {
    lassign [post [make [file join $work bnd] {code.1 7 code.4 11 down.1 {245 262} up.4 {221 240}}]] rc out
    list $rc [fig $out margin_out_b1_down_ps] [fig $out margin_in_b4_up_ps] [fig $out rule_margin_ps] \
        [regexp {note: band 1, step down: boundary 7 to 8} $out] [regexp {note: band 4, step up: boundary 11 to 12} $out]
} -result {0 13.000 6.000 6.000 1 1}

test mux-boundary-wrong-lines {a band at boundary 7 to 8 whose sel7 and sel8 do not move (the change is on sel3 and sel4) fails} -body {
    set d [make [file join $work bwl]]
    set fh [open [file join $d mux_runs.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    lset rows 5 [lreplace [lindex $rows 5] 8 8 7]
    set fh [open [file join $d mux_runs.txt] w]; puts $fh [join $rows "\n"]; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [regexp {note: band 5 not measured: band 5: t8 has no first pulse} $out] \
        [fig $out margin_in_b0_up_ps]
} -result {1 {} 1 20.000}

test mux-margins-printed-on-failure {a step that cannot be measured fails the run, and every other step's margins are still printed} -body {
    lassign [post [make [file join $work mpf] {up.3 {60 240} down.1 {245 262}}]] rc out
    list $rc [fig $out rule_margin_ps] [fig $out margin_out_b1_down_ps] [fig $out margin_in_b3_down_ps] \
        [regexp {note: band 3, step up not measured: select lines} $out] \
        [regexp {note: least margin of the steps measured 13.000 ps \(band 1, step down\)} $out]
} -result {1 {} 13.000 30.000 1 1}

test mux-bad-duty {a duty outside 30 .. 70% in mux_runs.txt fails, printing no figure} -body {
    set d [make [file join $work bdu]]
    set fh [open [file join $d mux_runs.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    lset rows 2 [lreplace [lindex $rows 2] 9 9 80]
    set fh [open [file join $d mux_runs.txt] w]; puts $fh [join $rows "\n"]; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [fig $out margin_in_b0_up_ps] [regexp {duty '80'} $out]
} -result {1 {} {} 1}

test mux-bad-lph {an lph other than 0 or 1 in mux_runs.txt fails, printing no figure} -body {
    set d [make [file join $work blp]]
    set fh [open [file join $d mux_runs.txt]]; set rows [split [string trim [read $fh]] "\n"]; close $fh
    lset rows 4 [lreplace [lindex $rows 4] 10 10 2]
    set fh [open [file join $d mux_runs.txt] w]; puts $fh [join $rows "\n"]; close $fh
    lassign [post $d] rc out
    list $rc [fig $out rule_margin_ps] [regexp {lph '2'} $out]
} -result {1 {} 1}

test mux-phase-from-lph {the landing phase is lph's, not the duty's: a 50% band with lph 1 and a 44.5% band with lph 0 are judged in the low and the high level} -body {
    lassign [post [make [file join $work pfl] {fall.2 1 duty.2 50 duty.3 44.5}]] rc out
    list $rc [fig $out margin_in_b2_up_ps] [fig $out margin_out_b2_up_ps] \
        [fig $out margin_in_b3_up_ps] [fig $out margin_out_b3_up_ps] \
        [regexp {note: band 2, step up: boundary 3 to 4, 50.00% duty, landing on the output's fall} $out] \
        [regexp {note: band 3, step up: boundary 3 to 4, 44.50% duty, landing on the output's rise} $out]
} -result {0 25.000 70.000 20.000 35.000 1 1}

file delete -force $work
cleanupTests
