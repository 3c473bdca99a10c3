#!/usr/bin/env tclsh
# loop_post.tcl: the closed loop's figures (loop bench, transistors) from one
# of its runs' folders.
#
#   tclsh scripts/loop_post.tcl VDD --insert LSB_PS
#
# The loop bench (model/model_bench.tcl loop, model/loopstart.tcl) makes two
# transistor runs, the insertion run and the step run, and computes these
# figures for each in its own run; this script makes them again from one
# run's folder (a run that was kept, or a run made by hand). The figures are
# counted from the unpark (meas::loop_figures_unpark in scripts/meas.tcl,
# where each equation is stated), the lock judged with the fine step LSB_PS
# (ps; the bench takes fine line 1's step of its block table). VDD is the
# supply (first argument, as 0.7 or vdd=0.7; without an argument the
# environment variable vdd, else the sign-off run's SIGNOFF_VDD, is used);
# every signal is read at VDD/2.
# Reads, in the current folder (in a sign-off run, $SIGNOFF_DIR), the files
# that model/decks/loop.sp writes with ngspice:
#   loop_wave.txt   wrdata v(clk_in) v(strobe) i_core m1_0 m1_1 m1_2 m1_3
#                   f1_0 f1_1 f1_2 f1_3 q_0 ... q_15
#   loop_codes.txt  wrdata m2_0..m2_3 f2_0..f2_3 early rule_wait cs0..cs3
#                   (cs: the logic's coarse_steps of the period path)
#   loop_park.txt   wrdata strobe_en pd_dsel
#   loop_stop.txt   the one line `tstop = SECONDS`, the stop time of .tran
# The run must have reached its end (every file reaches tstop), else no
# figure is printed.
# Prints `name = number` lines and `note:` lines (see meas::loop_figures_unpark).
# Exits 1, printing no figure, when a file or VDD is missing or malformed,
# the run did not reach its end, or a figure cannot be measured.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

proc loop_post_main {argv} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    if {[lindex $argv end-1] ne "--insert"} { error "usage: loop_post.tcl VDD --insert LSB_PS" }
    set insert [lindex $argv end]
    if {![meas::is_number $insert] || $insert <= 0} { error "--insert needs the fine step in ps, a positive number, not '$insert'" }
    set argv [lrange $argv 0 end-2]
    set vdd [meas::post_vdd $argv loop_post.tcl]
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set w [meas::read_wrdata loop_wave.txt $names]
    set codes [meas::read_wrdata loop_codes.txt \
        {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}]
    set tstop [dict get [meas::read_values loop_stop.txt tstop] tstop]
    set park [meas::read_wrdata loop_park.txt {strobe_en pd_dsel}]
    # every figure is made before any is printed
    return [meas::loop_figures_unpark $w $codes $park $tstop $vdd [expr {$insert * 1e-12}]]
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
