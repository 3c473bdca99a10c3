#!/usr/bin/env tclsh
# line_post.tcl: the coarse line's range and band overlap (line bench,
# transistors).
#
#   tclsh scripts/line_post.tcl
#
# Reads line_tau.txt in the current folder (in a sign-off run, $SIGNOFF_DIR): 8 lines `band tau_ps`, one for
# each band 0..7 (blank lines are skipped), tau the cell delay of that band
# at the corner. A band serves 1/(16 tau) to 1/(8 tau); prints (see
# meas::line_figures in meas.tcl):
#   f_low_ghz   = 1000 / (16 * max tau)
#   f_high_ghz  = 1000 / (8 * min tau)
#   overlap_pct = least over bands adjacent in tau order of
#                 100 * max(0, 1/(8 tau_slow) - 1/(16 tau_fast)) / (1/(16 tau_slow))
# Exits 1, printing no figure, on a missing file, a line that is not
# `band tau`, a band outside 0..7 or given twice, a missing band, or tau <= 0.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc line_post_main {} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set path line_tau.txt
    set taus [dict create]
    foreach row [meas::read_rows $path 2 "band tau_ps"] {
        lassign $row lineno fields
        lassign $fields band tau
        if {![regexp {^[0-7]$} $band]} {
            error "$path line $lineno: band '$band' is not one of 0..7"
        }
        if {![meas::is_number $tau] || $tau <= 0} {
            error "$path line $lineno: tau '$tau' is not a positive number"
        }
        if {[dict exists $taus $band]} {
            error "$path line $lineno: band $band given twice"
        }
        dict set taus $band $tau
    }
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $taus $b]} { error "$path: band $b is missing" }
    }
    return [meas::line_figures [dict values $taus]]
}

if {[catch {line_post_main} fig]} {
    puts stderr "line_post.tcl: $fig"
    exit 1
}
puts [format "f_low_ghz = %.4f" [dict get $fig f_low_ghz]]
puts [format "f_high_ghz = %.4f" [dict get $fig f_high_ghz]]
puts [format "overlap_pct = %.3f" [dict get $fig overlap_pct]]
