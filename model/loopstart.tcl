# loopstart.tcl: the loop mode of model/model_bench.tcl (the loop bench:
# rows lock_tt, lock_corners, placement, runts_transistors,
# edges_transistors, power), sourced by it once the corner's delay table and
# the behavioural model are built. Not a script of its own.
#
# The specification's closed loop on transistors starts from preset codes
# with a phase error and runs until that has settled; cold start and
# calibration are the model's. The bench makes two transistor runs of the
# whole dll, side by side (two ngspice runs at once, each on one thread):
# the insertion run, whose X is the transistors' own, and the step run,
# whose tracking makes a coarse step down of the strobe's
# multiplexer on a fine underflow, which the logic's tracking cannot reach
# within the insertion run (its set path follower takes its first-lock sum
# 16 updates, 128 input cycles, into tracking).
# 1. The model's cold start at 4.0 GHz at this corner (the shipped logic,
#    700 cycles) and its state read back (model/lockstate.tcl): lock_state
#    (registers), then insert_state: band, CPC, a's result (the period
#    path's codes), c's result (T_lsb), the period, d's coarse code and
#    edge, and the model's result B, with X recomputed from them and
#    checked against the model's.
# 2. The insertion run's logic (make insert-rtl): from reset it runs d on
#    the transistors' strobe feedback with the strobe parked, searching the
#    last DBITS = 2 bits of the fine code, a window of four results
#    centred on the crossing at the model's own B (DSHIFT = 0): B - 1 ..
#    B + 2, of which the inner two, B and B + 1, are taken at once. The
#    model's crossing lies 0.5 to 0.9 of a code below the transistors' at
#    every corner (the stage-by-stage comparison of
#    docs/failures/loop_insert_window.md: the strobe feedback path itself
#    matches within 0.1 ps; fine line 1's table, multiplexer 1 outside the
#    section that the line deck measures and the selects make the rest),
#    so the transistors' result is B or B + 1; it stays so while the
#    model's crossing lies 0 to 1 code below theirs. A result at an
#    end of the window that is not 0 or 15 starts the whole search
#    (sequencer.sv, TRACK_PRESET 2), eight logic clocks (64 input cycles)
#    more than the run holds: that run does not unpark in time and fails,
#    with a note. Two bits with the window one code above the model's B
#    (DSHIFT = -1) put the transistors' result at ff at the window's
#    lower end; three bits centred on B (DSHIFT 0, 16 input cycles more)
#    were taken for an offset of two codes at tt that was the last trial,
#    7, read as the result, 6 (docs/failures/loop_insert_window.md).
#    An expected result within half the window (2) of a fine end moves a
#    cell over (lstate::d_start). Then X, the
#    unpark in a low phase and TRACK; the follower makes no step in the
#    run.
# 3. The step run's logic (make track-rtl, the agree bench's track preset,
#    lstate::step_start): the model's locked state (band, CPC, the period
#    path's codes and nt as the registers read them) with the set path at
#    (m_s, 0), one fine step short of an underflow, and the follower's steps
#    since its first lock at e = 1 against a first-lock sum that its
#    present sum matches to 2 (8 A_cal = 8 A + 1), and the TDC word that
#    the model's logic read at its last clk_log rise (lstate::model_word)
#    in period_encode's two synchroniser flops and the rule's copy of the
#    word, with the follower's first stage filled (Q_PRESET, QCODE_PRESET:
#    loquart_ctrl's track preset; the agree bench builds it with 0, cleared
#    as shipped): at its first update (the first logic clock, when
#    strobe_en rises) it asks a step down, which the multiplexer rule,
#    reading the preset word, lets through at the next logic clock and
#    which carries into m1: (m_s - 1, CPC - 1), within CPC / 2 codes of
#    the model's X. The rule's two bits for that step must lie in the word
#    (lstate::rule_bits), and after the runs the transistors' TDC must read
#    the same at them at the first two logic clocks (lstate::word_check),
#    the samples that the preset stands in for, else the bench fails.
# 4. The corner's whole transistor deck (model/decks/loop.sp) with each
#    logic, 4 GHz from reset, for a length that follows the logic
#    (lstate::loop_cycles, model/lockstate.tcl): the first logic clock at
#    input cycle C0 = 4 (the divider's first rise after reset), a logic
#    clock of 8 input cycles, a
#    search step of 1 + N_VOTE logic clocks (rtl/loquart_ctrl.sv's
#    N_VOTE), the multiplexer rule's wait from reset (SYNC = 0 logic
#    clocks: the step run's preset fills the synchroniser and the rule's
#    copy of the word, step 3; cleared from reset it would be 2, since the
#    rule reads the TDC word through period_encode's two synchroniser
#    flops; after that no step of one cell waits: rtl/mux_rule.sv,
#    LAND_CELLS 2 with 8 to 15 cells a period), the
#    strobe's lag of 5 input rises behind a code (meas::unpark_settle),
#    PIPE = 1 logic clock from a decision to its code (X one edge after d
#    ends, rtl/calc_x.sv; a tracking step one edge after its update,
#    rtl/step_cand.sv), then the 16 cycles that the figures read:
#      insertion run: C0 + 8 DBITS (1 + N_VOTE) + 8 PIPE (the unpark; at
#        input cycle 35.4 to 35.7 before the logic's registered stage) + 2
#        (the first strobe rise after it, X's codes landed while parked;
#        the settled rise came 0.5 to 1.3 cycles after the unpark) + 16 + 1
#        = 63 (79 with DBITS 3);
#      step run: C0 + 8 (SYNC + NSTEP - 1 + PIPE) (the last step's update,
#        NSTEP = 1, made one logic clock after it) + 5 + 16 + 2 = 35 (51
#        with the synchroniser cleared: the run of that form at
#        tt_0p70V_25C made its step at input cycle 28 and settled at 33, on
#        the first cycle of the window that 51 cycles leave).
# 5. Figures: meas::loop_figures_unpark (scripts/meas.tcl) for each run:
#    counted from the unpark; the window is the last 16 input cycles of the
#    run, which must all follow the first strobe rise after which the set
#    path's codes stay put to the run's end (the set path settled), else the
#    run fails. Printed: placement_err_ps, core_power_mw, the codes and d's
#    trials of the insertion run; beside its placement_err_ps the step
#    run's over its own last 16 cycles, step_placement_err_ps, a printed
#    figure that no row reads (lstate::placement_lines); min_pulse_pct the
#    least of both runs,
#    edge_errors their sum, locked 1 when both runs lock (the lock's
#    tolerance fine line 1's step of the block table, lsb_table_ps); the
#    step run must make a coarse step of the strobe's multiplexer, else the
#    bench fails. Notes give each run's figures and where its shortest pulse
#    and its coarse step lie.
# What each run proves, and why neither is shorter: the insertion run gives
# the placement, the power and a lock of the transistors' own X (d on the
# transistors' strobe feedback, X from it, the unpark), read over 16 cycles
# after its set path has settled (input cycle 44 at tt_0p70V_25C, the window
# from 46); the step run gives the coarse step of the strobe's multiplexer
# on a fine underflow in transistors at every corner, the pulses and edges
# over it (rows runts_transistors and edges_transistors), and the lock
# reached and held from preset codes one fine step short of it (rows
# lock_tt and lock_corners), read over 16 cycles after it has settled
# (its step at input cycle 12 by loop_cycles' count). Both lengths are the logic's own
# (step 4) with one or two cycles to spare. One run cannot hold both: the
# insertion run's follower takes its first-lock sum 128 input cycles into
# tracking, and the step run's X is the model's, not the transistors'.
# Each run's cost (the CPU time of its ngspice process, user and system,
# blk::run_cpu; ngspice's own analysis time, which is wall time; the
# iterations and time points of the deck's rusage) is a note.
# Reads from model_bench.tcl: dir, root, here, vdd, thr, htext, ntext,
# osdi, run_deck, deck, run_model, fail, note.

# The input: 4.0 GHz and 50% duty, as rows placement, power, lock_tt and
# lock_corners ask. Outside sign-off (make loop-at) LOOP_FIN, in Hz, and
# LOOP_DUTY, the input's high time over its period, in the environment set
# the transistor runs' input (model/decks/loop.sp's fin and duty) and the
# model's cold start's period, so that the range's corners (5.0 GHz, 40 and
# 60% duty) run on the same bench; the model's input keeps its 50% duty
# (model_bench.tcl, pwl_clock), which the state it hands over (band, CPC,
# the period path's codes, d's start) does not depend on. Neither is set in
# signoff/loquart.toml.
set loop_f0 4.0e9
set loop_duty 0.5
if {[info exists env(LOOP_FIN)] && $env(LOOP_FIN) ne ""} {
    if {![string is double -strict $env(LOOP_FIN)] || $env(LOOP_FIN) < 2.0e9 || $env(LOOP_FIN) > 6.0e9} { fail "loop: LOOP_FIN '$env(LOOP_FIN)' is not a frequency in Hz from 2.0e9 to 6.0e9" }
    set loop_f0 $env(LOOP_FIN)
}
if {[info exists env(LOOP_DUTY)] && $env(LOOP_DUTY) ne ""} {
    if {![string is double -strict $env(LOOP_DUTY)] || $env(LOOP_DUTY) < 0.3 || $env(LOOP_DUTY) > 0.7} { fail "loop: LOOP_DUTY '$env(LOOP_DUTY)' is not a duty from 0.3 to 0.7" }
    set loop_duty $env(LOOP_DUTY)
}
if {$loop_f0 != 4.0e9 || $loop_duty != 0.5} { note "loop: input at [format %.3f [expr {$loop_f0 / 1e9}]] GHz and [format %.1f [expr {100.0 * $loop_duty}]]% duty (LOOP_FIN, LOOP_DUTY), not the rows' 4.0 GHz and 50%: no sign-off figure" }
set loop_T0 [expr {1.0 / $loop_f0}]
set loop_ncold 700
set loop_dbits 2
set loop_dshift 0
set loop_c0 4
set loop_nstep 1
# the multiplexer rule's wait from reset in the step run: none, since its
# track preset starts period_encode's synchroniser, the rule's copy of the
# TDC word and the follower's first stage filled with the model's word
# (loquart_ctrl's Q_PRESET, step 3); 2 logic clocks with them cleared
set loop_sync 0
# logic clocks from a decision to its code: X one edge after d ends
# (rtl/calc_x.sv), a tracking step one edge after its update (rtl/step_cand.sv)
set loop_pipe 1

# loop_spawn: an ngspice run in folder sub of the run folder started in the
# background (the header, the cells, then deck text, as run_deck writes
# them); returns the folder. loop_join waits for it and passes it as
# run_deck passes a run: ngspice's exit code 0, the deck's end line in its
# log and no error line.
proc loop_spawn {sub text} {
    global dir htext ntext osdi
    set d [file join $dir $sub]
    file mkdir $d
    file delete -force [file join $d rc.txt]
    set fh [open [file join $d .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set numdgt=10"
    puts $fh "osdi $osdi"
    close $fh
    set lines [split $text "\n"]
    set fh [open [file join $d run.sp] w]
    puts $fh [lindex $lines 0]
    puts $fh $htext
    puts $fh $ntext
    puts $fh [join [lrange $lines 1 end] "\n"]
    close $fh
    # the shell's builtin times, after its wait for ngspice and before mv
    # runs, gives ngspice's CPU time (user and system) into cpu.txt
    # (blk::run_cpu)
    file delete -force [file join $d cpu.txt]
    exec sh -c "cd '$d' && { ngspice -b run.sp > run.log 2>&1 & echo \$! > pid.txt; wait \$!; echo \$? > rc.tmp; times > cpu.txt; mv rc.tmp rc.txt; }" &
    lappend ::loop_spawned $d
    return $d
}
# a bench that fails while a spawned run goes on stops that run (its
# ngspice, by the process id that the run's shell wrote)
set ::loop_spawned {}
proc loop_kill {} {
    foreach d $::loop_spawned {
        set pf [file join $d pid.txt]
        if {[file exists [file join $d rc.txt]] || ![file exists $pf]} continue
        set fh [open $pf]; set pid [string trim [read $fh]]; close $fh
        if {[string is integer -strict $pid]} { catch {exec kill $pid} }
    }
}
rename fail loop_fail_base
proc fail {msg} { loop_kill; loop_fail_base $msg }
proc loop_join {d endline} {
    set rcf [file join $d rc.txt]
    while {![file exists $rcf]} { after 2000 }
    set fh [open $rcf]; set rc [string trim [read $fh]]; close $fh
    set fh [open [file join $d run.log]]; set log [read $fh]; close $fh
    if {$rc ne "0"} { fail "ngspice failed in $d (exit $rc, see $d/run.log)" }
    if {[string first $endline $log] < 0} { fail "the run in $d did not reach its end (see $d/run.log)" }
    foreach pat {{^Error} {Unable to open} {simulation interrupted} {Timestep too small} {doAnalyses: }} {
        if {[regexp -line -nocase $pat $log]} { fail "the run in $d reports '$pat' (see $d/run.log)" }
    }
    return $d
}

# loop_read: a run folder's figures (meas::loop_figures_unpark), or the
# error message with fail set
proc loop_read {td lsb} {
    global vdd
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set w [meas::read_wrdata [file join $td loop_wave.txt] $names]
    set codes [meas::read_wrdata [file join $td loop_codes.txt] \
                   {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}]
    set park [meas::read_wrdata [file join $td loop_park.txt] {strobe_en pd_dsel}]
    set tstop [dict get [meas::read_values [file join $td loop_stop.txt] tstop] tstop]
    return [meas::loop_figures_unpark $w $codes $park $tstop $vdd $lsb]
}

# loop_words: the TDC words q0..q15 that the transistors' logic read in
# run folder td at its first n logic clocks: the first clock is the one
# whose flop raises strobe_en (its first rise through vdd/2 after the first
# input rise), the others 8 input periods apart; each word is the levels a
# quarter input period before that clock's rise (the time of strobe_en's
# rise less its driver's delay, well within the quarter). Returns the words.
proc loop_words {td n} {
    global vdd
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    set w [meas::read_wrdata [file join $td loop_wave.txt] $names]
    set park [meas::read_wrdata [file join $td loop_park.txt] {strobe_en pd_dsel}]
    set thr [expr {$vdd / 2.0}]
    set in_r [meas::crossings [dict get $w t] [dict get $w clk_in] $thr rise]
    set T [meas::period $in_r]
    set en_r [lmap x [meas::crossings [dict get $park t] [dict get $park strobe_en] $thr rise] {expr {$x >= [lindex $in_r 0] ? $x : [continue]}}]
    if {[llength $en_r] == 0} { error "strobe_en does not rise after the first input rise" }
    set words {}
    for {set i 0} {$i < $n} {incr i} {
        set tx [expr {[lindex $en_r 0] - $T / 4.0 + 8 * $i * $T}]
        set x 0
        for {set k 0} {$k < 16} {incr k} {
            if {[meas::sample_at [dict get $w t] [dict get $w q_$k] $tx] > $thr} { incr x [expr {1 << $k}] }
        }
        lappend words $x
    }
    return $words
}

# ---- 1. the model's state at this corner before its insertion alignment
source [file join $here lockstate.tcl]
# the model's TDC word (the logic's inputs q0..q15), for the step run's preset
for {set k 0} {$k < 16} {incr k} { lappend vcd_nodes d_q$k }
set ls [lock_state $loop_ncold $loop_T0]
set st [insert_state $ls]
# the expected crossing; within half the window of a fine end, one cell
# over (lstate::d_start), so that the window does not start at a coarse retry
lassign [lstate::d_start [dict get $st m1] [dict get $st bm] [dict get $st cpc] $loop_dshift $loop_dbits] m1_s centre
if {$m1_s != [dict get $st m1]} { note "loop: d starts at m1 $m1_s, a cell from the model's [dict get $st m1], where the expected result [expr {[dict get $st bm] - $loop_dshift}] is [expr {$centre}] codes" }
dict set st m1 $m1_s

# ---- 2. and 3. the logic builds and the dll
set tvvp [insert_build loop $st $loop_dbits $centre]
set dll_loop [dll_with_logic $tvvp loop]
if {[catch {lstate::step_start $ls} ss]} { fail "loop: step start: $ss" }
# the step run's TDC word: the model's at its last clk_log rise, which the
# track preset fills the synchroniser and the rule's copy with (Q_PRESET);
# the rule's two bits for the step down must lie in the word (rule_bits)
set fh [open [file join $root rtl loquart_ctrl.sv]]; set ctext [read $fh]; close $fh
if {[catch {lstate::seq_param $ctext LAND_CELLS} land]} { fail "loop: $land" }
if {[catch {lstate::model_word $::lock_wave} mw]} { fail "loop: $mw" }
lassign $mw qword qwords
if {[catch {lstate::rule_bits $qword $land [expr {[dict get $ss m_end] - [dict get $ss m1]}]} qbits]} { fail "loop: step run's TDC word: $qbits" }
dict set ss qword $qword
dict set ss qcode [lstate::tdc_code $qword]
note "loop: the model's TDC word at its last 8 logic clocks: [join [lmap x $qwords {format 0x%04x $x}] {, }]; the step run starts from [format 0x%04x $qword] (period code [dict get $ss qcode]), the rule's bits [join $qbits { and }] for the step down"
set svvp [track_build loopstep $ss]
set dll_step [dll_with_logic $svvp loopstep]
note "loop: step run from the set path at ([dict get $ss m1], [dict get $ss f1]) with the follower's e = [dict get $ss xoff] and 8 A_cal = [dict get $ss acal8] against A = [dict get $ss acal]: its first update steps down to ([dict get $ss m_end], [dict get $ss f_end]) (the model's X ([dict get $ls m1], [dict get $ls f1]))"

# ---- 4. the two transistor runs, side by side
if {[catch {lstate::seq_param $ctext N_VOTE} nvote]} { fail "loop: $nvote" }
if {[catch {lstate::loop_cycles $loop_c0 $loop_dbits $nvote $loop_nstep $loop_sync $loop_pipe} ncs]} { fail "loop: $ncs" }
lassign $ncs ncyc ncyc_s
set env(ROOT) $root
set t0 [clock milliseconds]
set lp [dict create fin $loop_f0 duty $loop_duty]
set tds [loop_spawn loopstep/tran [string map [list @DLL@ $dll_step] [deck loop [dict merge $lp [dict create ncyc $ncyc_s]]]]]
set td [run_deck loop/tran [string map [list @DLL@ $dll_loop] [deck loop [dict merge $lp [dict create ncyc $ncyc]]]] "loop_end_ns"]
set tran_s [expr {([clock milliseconds] - $t0) / 1000.0}]
loop_join $tds "loop_end_ns"
set tran_both [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---- 5. figures
# the fine step of fine line 1 from the block table: (code 15 less code 0)
# / 15 of its rising edge (lstate::table_fine_lsb)
if {[catch {lstate::table_fine_lsb [file join $dir delays.tcl]} lsb_t]} { fail "loop: $lsb_t" }
if {[catch {loop_read $td $lsb_t} figs]} { fail "loop: insertion run: $figs" }
if {[catch {loop_read $tds $lsb_t} sfigs]} { fail "loop: step run: $sfigs" }
note "loop: insertion run $ncyc cycles, [format %.0f $tran_s] s of wall, [format %.4f [expr {$ncyc / $tran_s}]] cycles/s of wall (one thread), in $td; step run $ncyc_s cycles, side by side, both done after [format %.0f $tran_both] s of wall, in $tds"
note "loop: cost of the transistor runs: insertion run [blk::run_cost $td]; step run [blk::run_cost $tds]"
foreach {run_name run_dir run_cyc} [list insertion $td $ncyc step $tds $ncyc_s] {
    if {![catch {blk::run_cpu $run_dir} run_us]} { note "loop: $run_name run: [format %.1f [expr {([lindex $run_us 0] + [lindex $run_us 1]) / $run_cyc}]] s of CPU an input cycle" }
}
set sd [dict create]
foreach {name value} $sfigs { if {$name ne "note"} { dict set sd $name $value } }
if {![dict exists $sd strobe_coarse_steps] || [dict get $sd strobe_coarse_steps] < 1} {
    fail "loop: the step run made no coarse step of the strobe's multiplexer"
}
foreach {name value} $sfigs {
    if {$name eq "note"} { note "loop: step run: $value" }
}
set sl {}
foreach {name value} $sfigs { if {$name ne "note"} { lappend sl "$name $value" } }
note "loop: step run: [join $sl {, }]"
set id [dict create]
foreach {name value} $figs { if {$name ne "note"} { dict set id $name $value } }
foreach k {min_pulse_pct edge_errors locked} {
    foreach {n v} [list insertion $id step $sd] { if {![dict exists $v $k]} { fail "loop: the $n run gives no $k" } }
}
if {[catch {lstate::placement_lines $figs $sfigs} plines]} { fail "loop: $plines" }
foreach {name value} $figs {
    switch -- $name {
        note { note "loop: insertion run: $value" }
        placement_err_ps { foreach line $plines { puts $line } }
        min_pulse_pct { puts "min_pulse_pct = [format %.2f [expr {min($value, [dict get $sd min_pulse_pct])}]]" }
        edge_errors { puts "edge_errors = [expr {$value + [dict get $sd edge_errors]}]" }
        locked { puts "locked = [expr {$value && [dict get $sd locked] ? 1 : 0}]" }
        default { puts "$name = $value" }
    }
}
puts "cycles = [expr {$ncyc + $ncyc_s}]"
# the step run's rule judged the step on the preset word: the transistors'
# TDC must show the same at the rule's two bits at the first two logic
# clocks (the samples that the preset stands in for), else the bench fails
# (after its figures, which then are no pass)
if {[catch {loop_words $tds 2} twords]} { fail "loop: step run's TDC words: $twords" }
if {[catch {lstate::word_check $qword $land [expr {[dict get $ss m_end] - [dict get $ss m1]}] $twords} wmis]} { fail "loop: step run's TDC words: $wmis" }
note "loop: step run: the transistors' TDC words at the first two logic clocks: [join [lmap x $twords {format 0x%04x $x}] {, }] against the preset [format 0x%04x $qword]"
if {[llength $wmis]} { fail "loop: step run: the preset TDC word is not the transistors' at the rule's bits: [join $wmis {; }]" }
exit 0
