#!/usr/bin/env tclsh
# loop_post.tcl: the closed loop's figures (loop bench, transistors).
#
#   tclsh scripts/loop_post.tcl VDD
#
# Reads loop_wave.txt in the current folder (in a sign-off run, the run's
# folder $SIGNOFF_DIR), written by ngspice
#   wrdata loop_wave.txt v(clk_in) v(strobe) i_core m1_0 m1_1 m1_2 m1_3
#          f1_0 f1_1 f1_2 f1_3 q_0 ... q_15
# (i_core is the core supply's branch current; the code bits and the TDC
# outputs are analog voltages). VDD is the supply (first argument, as 0.7 or
# vdd=0.7; without an argument the environment variable vdd, else the
# sign-off run's SIGNOFF_VDD, is used); every
# signal is read at VDD/2. Prints, as `name = number` lines (see
# meas::loop_figures in meas.tcl for each equation):
#   T_ps             T = median of the input's rising-edge intervals
#   placement_err_ps max |e| over the strobe rises of the last 16 input
#                    cycles, e = ((ts - tin - T/4) mod T) in [-T/2, T/2)
#   min_pulse_pct    100 * (shortest strobe pulse, high or low, after the
#                    strobe's first rise) / T, over the whole run
#   edge_errors      sum over input period windows [tin + d0 - T/4,
#                    tin + d0 + 3T/4) of |rises - 1| + |falls - 1| of the
#                    strobe, d0 the first strobe rise's offset from its input
#                    rise (windows cut off by the end of the run not counted)
#   core_power_mw    P = -vdd * mean(i_core), trapezoid mean over the last 16
#                    input cycles (a delivering supply has negative current)
#   lsb_ps           median |delta e| / |delta f1| over consecutive strobe
#                    rises where f1 changed and m1 did not
#   locked           1 when every e of the last 16 cycles is within lsb_ps
#                    of their mean (0, with a `note:` line, when lsb_ps
#                    cannot be measured)
#   period_code      index + 1 of the highest set bit of q_0..q_15 at the end
#   coarse_steps     changes of m1, sampled at each strobe rise's input rise
#   f1_end, m1_end   the codes at the end of the run
# Exits 1, printing no figure, when the file or VDD is missing or malformed
# or a figure cannot be measured.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc loop_post_main {argv} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    if {[llength $argv] >= 1} {
        set vdd [lindex $argv 0]
        regexp {^vdd=(.*)$} $vdd -> vdd
    } elseif {[info exists env(vdd)]} {
        set vdd $env(vdd)
    } elseif {[info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    } else {
        error "usage: loop_post.tcl VDD (the supply voltage is missing)"
    }
    if {![meas::is_number $vdd] || $vdd <= 0 || $vdd > 2} {
        error "vdd '$vdd' is not a supply voltage"
    }
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set w [meas::read_wrdata loop_wave.txt $names]
    # every figure is made before any is printed
    return [meas::loop_figures $w $vdd]
}

if {[catch {loop_post_main $argv} figures]} {
    puts stderr "loop_post.tcl: $figures"
    exit 1
}
foreach {name value} $figures {
    if {$name eq "note"} {
        puts "note: $value"
    } else {
        puts "$name = $value"
    }
}
