#!/usr/bin/env tclsh
# line_post.tcl: the coarse line's cell delay per band, range and band
# overlap (line bench, transistors).
#
#   tclsh scripts/line_post.tcl
#
# Reads line_wave.txt in the current folder (in a sign-off run,
# $SIGNOFF_DIR), written by benches/line.sp with ngspice wrdata: the vectors
# clk_rx, cdc out, t1, t16, b0, b1, b2 and vdd of the one transient that
# runs the eight bands in windows one after another. For each band (see
# meas::line_windows in meas.tcl; 16 cells, the warm-up edge within 2 ps of
# tau of the measured edge of its polarity):
#   tau = ((t16 - cdc) of the measured falling edge + (t16 - cdc) of the
#          measured rising edge) / (2 * 16)
# printed with its rising and falling parts, the insertion t1 - clk_rx and
# the cdc delay cdc - clk_rx (measured rising edge), all in ps; then (see
# meas::line_figures):
#   f_low_ghz   = 1000 / (16 * max tau)
#   f_high_ghz  = 1000 / (8 * min tau)
#   overlap_pct = least over bands adjacent in tau order of
#                 100 * max(0, 1/(8 tau_slow) - 1/(16 tau_fast)) / (1/(16 tau_slow))
# Exits 1, printing no figure at all, when the file is missing or garbled,
# a band is missing, or any window's edges fail the checks.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc line_post_main {} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set path line_wave.txt
    if {![file exists $path]} { error "no $path (the transient failed or stopped early)" }
    set w [meas::read_wrdata $path {clk_rx cdc t1 t16 b0 b1 b2 vdd}]
    set bands [meas::line_windows $w 8 16 2e-12]
    set out {}
    set taus {}
    for {set b 0} {$b < 8} {incr b} {
        if {![dict exists $bands $b]} { error "band $b is missing" }
        set d [dict get $bands $b]
        lappend taus [expr {[dict get $d tau] * 1e12}]
        foreach {name key} {tau tau tau_rise tau_r tau_fall tau_f insertion insertion cdc_delay cdc_delay} {
            lappend out [format "%s_b%d_ps = %.3f" $name $b [expr {[dict get $d $key] * 1e12}]]
        }
    }
    set fig [meas::line_figures $taus]
    lappend out [format "f_low_ghz = %.4f" [dict get $fig f_low_ghz]]
    lappend out [format "f_high_ghz = %.4f" [dict get $fig f_high_ghz]]
    lappend out [format "overlap_pct = %.3f" [dict get $fig overlap_pct]]
    return $out
}

if {[catch {line_post_main} lines]} {
    puts stderr "line_post.tcl: $lines"
    exit 1
}
puts [join $lines "\n"]
