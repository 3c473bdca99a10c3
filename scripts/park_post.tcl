#!/usr/bin/env tclsh
# park_post.tcl: the park gate's figures (benches/park_gate.sp, transistors).
#
#   tclsh scripts/park_post.tcl VDD
#
# Reads park_wave.txt (v(q) v(en) v(out) v(clr)) in the current folder and
# prints, from meas::park_figures (meas.tcl):
#   delay_rise_ps, delay_fall_ps  out edge less the q edge that caused it
#   cut_pulses       out high pulses whose width differs from their q pulse's
#                    by more than 3 ps (a cut or a made high phase)
#   passed_pulses, parked_pulses  q high pulses that reached out, and those
#                    that did not
#   min_high_pct, min_low_pct     shortest out pulse as a share of q's period
#   clr_parks        1 when out is low from 50 ps after clr's rise to the end
# and, from park_race.txt (v(q) v(xgate.ckb) v(xgate.m2)) by park_race below:
#   hold_margin_ps   the hold race at q's rise, least over the rises of q at
#                    which the master's output m2 moves
#   race_edges       how many rises of q that least is taken over
# Exits 1, printing no figure, on a missing or garbled file or a run that did
# not end at 12 ns.
source [file join [file dirname [file normalize [info script]]] meas.tcl]

# park_race: the flop's hold margin at q's rise. The slave closes at q's
# rise (its p gate is q, its n gate ckb = not(q)); a new master output m2
# that reached the slave before ckb has fallen would pass into en_r inside
# the high phase. For every rise r of q (at vdd/2) with an m2 crossing (at
# vdd/2, either way) in [r, r + T/2), T the median period of q:
#   margin(r) = t(first m2 crossing after r) - t(first ckb fall after r)
#   hold_margin_ps = min over those rises of margin(r)
# Fails when q has fewer than 3 rises, when ckb has no fall after such a
# rise, or when m2 moves after no rise at all (nothing measured).
proc park_race {w vdd} {
    set t [dict get $w t]
    set thr [expr {$vdd / 2.0}]
    set qr [meas::crossings $t [dict get $w q] $thr rise]
    set cf [meas::crossings $t [dict get $w ckb] $thr fall]
    set m2 [meas::crossings $t [dict get $w m2] $thr both]
    if {[llength $qr] < 3} { error "park_race: q has [llength $qr] rises, at least 3 needed" }
    set T [meas::period $qr]
    set margins {}
    foreach r $qr {
        set tm {}
        foreach x $m2 { if {$x >= $r} { set tm $x; break } }
        if {$tm eq {} || $tm >= $r + $T / 2.0} { continue }
        set tc {}
        foreach x $cf { if {$x >= $r} { set tc $x; break } }
        if {$tc eq {}} { error "park_race: ckb does not fall after the rise of q at $r s" }
        lappend margins [expr {$tm - $tc}]
    }
    if {![llength $margins]} { error "park_race: m2 moves after no rise of q: no hold margin measured" }
    return [dict create hold_margin_ps [format %.2f [expr {[meas::least $margins] * 1e12}]] \
                race_edges [llength $margins]]
}
if {[info exists park_post_library]} { return }

if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: park_post.tcl VDD"; exit 1
}
if {[catch {
    set w [meas::read_wrdata park_wave.txt {q en out clr}]
    set tend [lindex [dict get $w t] end]
    if {$tend < 11.99e-9} { error "the run ended at $tend s, not at 12 ns" }
    set f [meas::park_figures $w [lindex $argv 0]]
    set r [meas::read_wrdata park_race.txt {q ckb m2}]
    if {[lindex [dict get $r t] end] < 11.99e-9} { error "park_race.txt ends before 12 ns" }
    set f [dict merge $f [park_race $r [lindex $argv 0]]]
} err]} {
    puts stderr "park_post.tcl: $err"; exit 1
}
dict for {k v} $f { puts "$k = $v" }
