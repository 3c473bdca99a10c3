# loopstart.tcl: the loop mode of model/model_bench.tcl (the loop bench:
# rows lock_tt, lock_corners, placement, runts_transistors,
# edges_transistors, power), sourced by it once the corner's delay table and
# the behavioural model are built. Not a script of its own.
#
# The specification's closed loop on transistors starts from preset codes
# with a phase error and runs until that has settled; cold start and
# calibration are the model's. Here the preset is the state that the
# model's calibration had just before the insertion alignment (D3, step 4),
# and the alignment itself, the set position X and the unpark run on the
# transistors:
# 1. The model's cold start at 4.0 GHz at this corner (the shipped logic,
#    700 cycles) and its state read back (model/lockstate.tcl): lock_state
#    (registers), then insert_state: band, CPC, a's result (the period
#    path's codes), c's result (T_lsb), the period, d's coarse code and
#    edge, and the model's result B, with X recomputed from them and
#    checked against the model's.
# 2. The logic built with that insertion preset (make insert-rtl): from
#    reset it runs d on the transistors' strobe feedback with the strobe
#    parked, searching the last DBITS = 3 bits of the fine code in a window
#    of eight results centred on the model's B less DSHIFT = 0 codes: the
#    model's blocks now carry the park gate, the selects, the feedback path
#    and the dll's fine-line loads (each measured from its cell at the
#    corner), so no shortfall of the model's B is known; with DSHIFT = 5,
#    set while the model had no park gate and lighter fine-line loads, the
#    sign-off run of commit 453098b found the transistors' result at the
#    model's B at tt_0p70V_25C (B = 2 at m1 4; the search at m1 2 ended at
#    fine code 10, past the window's end, and restarted) and 2 codes above
#    it at ss_0p665V_105C (3 against 1 at m1 0), and the runs at tt and
#    ff_0p735V_m20C did not unpark within their 84 cycles
#    (docs/failures/loop_insert_window.md); an expected result
#    within 2 codes of a fine end moves a cell over (lstate::d_start); a result at an end of the window starts the whole
#    search (sequencer.sv, TRACK_PRESET 2), so the window costs time when it
#    is wrong, never the result. Then X, the unpark in a low phase and TRACK,
#    the d_cosim delay the table's t_logic, in circuits/dll.sp.
# 3. The corner's whole transistor deck (model/decks/loop.sp), 4 GHz from
#    reset, for ncyc = 4 + 8 (2 DBITS + 1) + NAFTER = 84 input cycles at
#    DBITS 3: the first logic clock at about input cycle 4, 2 DBITS logic
#    clocks of search, one to the strobe_en flop, then NAFTER = 24 cycles
#    (the park gate opens at the latch's next fall, the set codes have
#    landed, and the window of 16 cycles follows). The loop bench's runs at
#    tt, ss and ff unparked at input cycle 51.6 to 51.8. A window that is
#    wrong costs a whole search (64 cycles): that run does not unpark in
#    time, and its figures fail (no unpark), a note says so.
# 4. Figures: meas::loop_figures_unpark (scripts/meas.tcl): counted from the
#    unpark; the window is the last 16 input cycles of the run, which must
#    all follow the first strobe rise after which the set path's codes stay
#    put to the run's end (the set path settled), else the run prints no
#    placement; the lock's tolerance is fine line 1's step of the block
#    table (the strobe moves no fine code in this run), printed as
#    lsb_table_ps.
# Reads from model_bench.tcl: dir, root, here, vdd, thr, run_deck, deck,
# run_model, fail, note.

set loop_f0 4.0e9
set loop_T0 [expr {1.0 / $loop_f0}]
set loop_ncold 700
set loop_dbits 3
set loop_dshift 0
set loop_nafter 24

# ---- 1. the model's state at this corner before its insertion alignment
source [file join $here lockstate.tcl]
set ls [lock_state $loop_ncold $loop_T0]
set st [insert_state $ls]
# the expected crossing; within 2 codes of a fine end, one cell over
# (lstate::d_start), so that the window does not start at a coarse retry
lassign [lstate::d_start [dict get $st m1] [dict get $st bm] [dict get $st cpc] $loop_dshift] m1_s centre
if {$m1_s != [dict get $st m1]} { note "loop: d starts at m1 $m1_s, a cell from the model's [dict get $st m1], where the expected result [expr {[dict get $st bm] - $loop_dshift}] is [expr {$centre}] codes" }
dict set st m1 $m1_s

# ---- 2. the logic and the dll
set tvvp [insert_build loop $st $loop_dbits $centre]
set dll_loop [dll_with_logic $tvvp loop]

# ---- 3. the transistor run
set ncyc [expr {4 + 8 * (2 * $loop_dbits + 1) + $loop_nafter}]
set dtext [string map [list @DLL@ $dll_loop] [deck loop [dict create ncyc $ncyc]]]
set env(ROOT) $root
set t0 [clock milliseconds]
set td [run_deck loop/tran $dtext "loop_end_ns"]
set tran_s [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---- 4. figures
# the fine step of fine line 1 from the block table: (code 15 less code 0)
# / 15 of its rising edge (lstate::table_fine_lsb)
if {[catch {lstate::table_fine_lsb [file join $dir delays.tcl]} lsb_t]} { fail "loop: $lsb_t" }
set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
if {[catch {
    set w [meas::read_wrdata [file join $td loop_wave.txt] $names]
    set codes [meas::read_wrdata [file join $td loop_codes.txt] \
                   {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}]
    set park [meas::read_wrdata [file join $td loop_park.txt] {strobe_en pd_dsel}]
    set tstop [dict get [meas::read_values [file join $td loop_stop.txt] tstop] tstop]
    meas::loop_figures_unpark $w $codes $park $tstop $vdd $lsb_t
} figs]} { fail "loop: $figs" }
set ncyc_run [expr {round(([lindex [dict get $w t] end] - 350e-12) / $loop_T0)}]
note "loop: transistor run [format %.0f $tran_s] s of ngspice for $ncyc_run cycles, [format %.3f [expr {$ncyc_run / $tran_s}]] cycles/s (one thread), in [file join $td]"
foreach {name value} $figs {
    if {$name eq "note"} { note "loop: $value" } else { puts "$name = $value" }
}
exit 0
