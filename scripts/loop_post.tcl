#!/usr/bin/env tclsh
# loop_post.tcl: the closed loop's figures (loop bench, transistors).
#
#   tclsh scripts/loop_post.tcl VDD [--model | --track | --insert LSB_PS]
#
# --insert LSB_PS: the loop bench's run from the insertion preset (parked,
# the insertion alignment, the unpark, tracking: model/loopstart.tcl, which
# computes the same figures in its own run); the figures are counted from
# the unpark (meas::loop_figures_unpark), the lock judged with the fine step
# LSB_PS (ps; the bench takes fine line 1's step of its block table), and
# the file loop_park.txt (wrdata strobe_en pd_dsel) is read too; loop_stop.txt
# holds the time at which the run was to end.
# --model: the run is the behavioural model's, which draws no supply
# current and has no cs outputs: core_power_mw is left out, with a note line,
# never printed as 0, and loop_codes.txt is not read.
# --track: the logic tracks as decision D4 has it (the loop bench's build,
# model/loopstart.tcl, which computes the same figures in its own run): the
# lock's reversal is f2's, the coarse step m1's (meas::loop_figures, track).
# Reads, in the current folder (in a sign-off run, the run's folder
# $SIGNOFF_DIR), the files that the deck writes with ngspice:
#   loop_wave.txt   wrdata v(clk_in) v(strobe) i_core m1_0 m1_1 m1_2 m1_3
#                   f1_0 f1_1 f1_2 f1_3 q_0 ... q_15
#   loop_codes.txt  wrdata m2_0..m2_3 f2_0..f2_3 early rule_wait cs0..cs3
#                   (cs: the logic's coarse_steps, applied coarse steps)
#   loop_stop.txt   the one line `tstop = SECONDS`, the stop time of .tran
# (i_core is the core supply's branch current; the code bits and the TDC
# outputs are analog voltages). VDD is the supply (first argument, as 0.7 or
# vdd=0.7; without an argument the environment variable vdd, else the
# sign-off run's SIGNOFF_VDD, is used); every signal is read at VDD/2.
# The run must have reached its end: both wave files reach tstop and the
# input has at least 60 rising edges, else no figure is printed.
# Prints, as `name = number` lines (see meas::loop_figures in meas.tcl for
# each equation), and `note:` lines where a figure is left out or set for a
# stated reason:
#   T_ps             T = median of the input's rising-edge intervals
#   placement_err_ps max |e| over the strobe rises of the last 16 input
#                    cycles, e = ((ts - tin - T/4) mod T) in [-T/2, T/2)
#   min_pulse_pct    100 * (shortest strobe pulse, high or low, after the
#                    strobe's first rise) / T, over the whole run
#   edge_errors      edges after the first input rise and before the first
#                    window, plus the sum over input period windows
#                    [tin + d0 - T/4, tin + d0 + 3T/4) of |rises - 1| +
#                    |falls - 1| of the strobe, d0 the first strobe rise's
#                    delay from the first input rise (at most 2 periods, else
#                    no figure: pulses missing at the start); windows cut off
#                    by the end of the run not counted
#                    (min_pulse_pct and edge_errors only when the logic made
#                    a coarse step, cs > 0 at the end; else a note)
#   core_power_mw    P = -vdd * mean(i_core), trapezoid mean over the last 16
#                    input cycles (a delivering supply has negative current);
#                    no figure at or below 0; the logic's power is not in it
#   lsb_ps           median |delta e| / |delta f1| over consecutive strobe
#                    rises where f1 changed and m1 did not
#   locked           1 when, over the last 16 cycles, every e is within
#                    lsb_ps of their mean, f1 reverses at least once, m1 and
#                    the logic's cs do not change (else 0, with a note)
#   period_code      index + 1 of the highest set bit of q_0..q_15 at the end
#   coarse_steps     changes of m1, sampled at each strobe rise's input rise
#   f1_end, m1_end   the codes at the end of the run
# Exits 1, printing no figure, when a file or VDD is missing or malformed,
# the run did not reach its end, or a figure cannot be measured.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc loop_post_main {argv} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    # --model: the behavioural model, which has no supply current
    set model 0
    set track 0
    set insert {}
    if {[lindex $argv end-1] eq "--insert"} {
        set insert [lindex $argv end]
        if {![meas::is_number $insert] || $insert <= 0} { error "--insert needs the fine step in ps, a positive number, not '$insert'" }
        set argv [lrange $argv 0 end-2]
    } elseif {[lindex $argv end] eq "--model"} {
        set model 1
        set argv [lrange $argv 0 end-1]
    } elseif {[lindex $argv end] eq "--track"} {
        set track 1
        set argv [lrange $argv 0 end-1]
    }
    set vdd [meas::post_vdd $argv loop_post.tcl]
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set w [meas::read_wrdata loop_wave.txt $names]
    set codes {}
    if {!$model} {
        set codes [meas::read_wrdata loop_codes.txt \
            {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}]
    }
    set tstop [dict get [meas::read_values loop_stop.txt tstop] tstop]
    if {$insert ne {}} {
        set park [meas::read_wrdata loop_park.txt {strobe_en pd_dsel}]
        return [meas::loop_figures_unpark $w $codes $park $tstop $vdd [expr {$insert * 1e-12}]]
    }
    # every figure is made before any is printed
    set figs [meas::loop_figures $w $codes $tstop $vdd $model $track]
    return $figs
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
