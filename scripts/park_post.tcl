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
# Exits 1, printing no figure, on a missing or garbled file or a run that did
# not end at 12 ns.
source [file join [file dirname [file normalize [info script]]] meas.tcl]

if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: park_post.tcl VDD"; exit 1
}
if {[catch {
    set w [meas::read_wrdata park_wave.txt {q en out clr}]
    set tend [lindex [dict get $w t] end]
    if {$tend < 11.99e-9} { error "the run ended at $tend s, not at 12 ns" }
    set f [meas::park_figures $w [lindex $argv 0]]
} err]} {
    puts stderr "park_post.tcl: $err"; exit 1
}
dict for {k v} $f { puts "$k = $v" }
