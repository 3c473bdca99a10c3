# loopstart.tcl: the loop mode of model/model_bench.tcl (the loop bench:
# rows lock_tt, lock_corners, placement, runts_transistors,
# edges_transistors, power), sourced by it once the corner's delay table and
# the behavioural model are built. Not a script of its own.
#
# The specification's closed loop on transistors starts from preset codes
# with a phase error and runs until that has settled; cold start and
# calibration are the model's. So:
# 1. The model's cold start at 4.0 GHz at this corner (the shipped logic,
#    700 cycles) and its locked state read back through the registers
#    (model/lockstate.tcl, lock_state): band, CPC, the period path's codes
#    and mean A, the set path's codes X = (m1, f1), nt, the follower's
#    first-lock sum and steps e.
# 2. The set path's start: one fine step short of an overflow or an
#    underflow, d fine codes (2 <= d <= CPC + 1) from X, with e moved by d
#    against it (mfig::set_preset): from reset the follower steps the set
#    path back to X, one code a logic clock, and its first step is a coarse
#    step of the strobe's multiplexer under the timing rule. The period path
#    starts at the model's codes and tracks on the transistors' detector.
# 3. The logic built with that track preset (make track-rtl), its d_cosim
#    delay the table's t_logic, in circuits/dll.sp (lockstate.tcl).
# 4. The corner's whole transistor deck (model/decks/loop.sp), 4 GHz from
#    reset, ncyc = max(60, 8 d + 24) cycles: the d steps land by cycle
#    4 + 8 (d - 1) and leave 16 cycles of settled tracking and more.
# 5. Figures: meas::loop_figures (scripts/meas.tcl, with track = 1: the
#    lock's reversal is the period path's bang-bang, the coarse step the
#    strobe path's), printed as the loop bench's rows name them, with notes
#    of the start, the run's seconds and its cycles a second.
# What the start takes from the model: the state that calibration reaches
# (the model's cold start at this corner, from this corner's block
# measurements); the transistor run measures and tracks the period path on
# its own and derives the set path from it; the insertion alignment itself
# (D3, step d) ran in the model, not in this run (signoff/pending,
# dll_calibrated_start).
# Reads from model_bench.tcl: dir, root, here, vdd, thr, run_deck, deck,
# run_model, fail, note.

set loop_f0 4.0e9
set loop_T0 [expr {1.0 / $loop_f0}]
set loop_ncold 700

# ---- 1. the model's locked state at this corner
source [file join $here lockstate.tcl]
set ls [lock_state $loop_ncold $loop_T0]

# ---- 2. the set path's start
if {[catch {mfig::set_preset [dict get $ls m1] [dict get $ls f1] [dict get $ls cpc] [dict get $ls xoff]} sp]} { fail "loop: $sp" }
note "loop: set path start m1 [dict get $sp m1] f1 [dict get $sp f1] (the model's m1 [dict get $ls m1] f1 [dict get $ls f1], CPC [dict get $ls cpc]): [dict get $sp d] codes [expr {[dict get $sp dir] eq {up} ? {below} : {above}}] it, one step short of an [expr {[dict get $sp dir] eq {up} ? {overflow} : {underflow}}]; follower e [dict get $sp xoff] (the model's [dict get $ls xoff]); after the steps m1 [dict get $sp m_end] f1 [dict get $sp f_end], the code's split [dict get $sp shift] cell(s) from the model's"
set ps $ls
foreach k {m1 f1 xoff} { dict set ps $k [dict get $sp $k] }

# ---- 3. the logic and the dll
set tvvp [track_build loop $ps]
set dll_loop [dll_with_logic $tvvp loop]

# ---- 4. the transistor run
set ncyc [expr {max(60, 8 * [dict get $sp d] + 24)}]
set dtext [string map [list @DLL@ $dll_loop] [deck loop [dict create ncyc $ncyc]]]
set env(ROOT) $root
set t0 [clock milliseconds]
set td [run_deck loop/tran $dtext "loop_end_ns"]
set tran_s [expr {([clock milliseconds] - $t0) / 1000.0}]
note "loop: transistor run [format %.0f $tran_s] s of ngspice for $ncyc cycles, [format %.3f [expr {$ncyc / $tran_s}]] cycles/s (one thread), in [file join $td]"

# ---- 5. figures
set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
if {[catch {
    set w [meas::read_wrdata [file join $td loop_wave.txt] $names]
    set codes [meas::read_wrdata [file join $td loop_codes.txt] \
                   {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}]
    set tstop [dict get [meas::read_values [file join $td loop_stop.txt] tstop] tstop]
    meas::loop_figures $w $codes $tstop $vdd 0 1
} figs]} { fail "loop: $figs" }
foreach {name value} $figs {
    if {$name eq "note"} { note "loop: $value" } else { puts "$name = $value" }
}
exit 0
