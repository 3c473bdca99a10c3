# Tracking: early sampled at clk_log's rise cut the loop delay, and the agree bench's trajectory figure rose

- Attempt (commit 266dda5; taken back by commit 33ec41f, then taken again, below): tracking took the detector's
  output at clk_log's rising edge (early_p) and again at the next falling edge (early_s), and the update
  at the rise after that selected with early_s: two flops for every tracking use, and a loop delay of
  two updates instead of three (early_n at the fall e + 3/2, early_s at the fall e + 5/2, the update at
  rise e + 3). The alignments kept early_n. Stage by stage, in input cycles from the rise e that sets a
  code (a logic clock is eight): code flop 0; clk_log falls 4; the landing (mux16's enable takes
  clk_log low at its output's fall, the select and the fine code land on the next rise, the new code
  rides the rise after it) 5 to 7; the detector's first decision on the new code 6 to 7 (the period
  path is a period long, so the decision falls on an input cycle two or three after the fall); first
  sample 12 before (early_n), 8 with the attempt (early_p, rise e + 1: it races only the decision of
  its own input cycle, and that one and the one before were both made on the new code); second flop
  20 before, 12 with it; the update 24 before (rise e + 3), 16 with it (rise e + 2). One update is out
  of reach either way: no clk_log edge lies between the first decision (cycle 6 or 7) and the update at
  rise e + 1 (cycle 8). Tracking takes one decision an update, so no vote is in this loop.
- What it gave:
  - Logic bench (`make logic-bench`): 98 cases, 0 failures; every alignment and lock figure the same
    (437 input cycles in every lock case); the dither cases (the detector one and two logic clocks late)
    5 codes over about 10 updates (tt 4.0 GHz, A 41 .. 46; 7 over 14 before) and 7 over about 14 (ss
    5.0 GHz; 9 over 18); the ramps' worst placement +8.69 / -8.39 / -12.82 / -13.64 ps at tt 3.2, tt 4.4,
    ss 4.0, ss 5.0 GHz (+6.29 / -8.18 / -13.15 / -11.70 before, each within its budget); step_ff_4p0's
    set path moved two codes 71 cycles after the step (one code at 135 before; the rule asks 1.72).
  - Model bench (`signoff sim signoff/loquart.toml model --corner C`), the period path's limit cycle
    over each cold start's last cycles in lock (the note of mfig::limit_cycle_p2p): 3 fine codes peak to
    peak at 3.0, 4.0 and 5.0 GHz at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C, about 6.4 to 6.8
    updates a cycle, against 5 codes (about 10 updates) on commit 7b4e15b at each (5.0 GHz at tt and
    ff: 4 codes over the 53 cycles in lock there); every row's figure the same as on 7b4e15b (lock_cycles
    500 / 444 / 500, relock 72, min_pulse_pct 48.85 / 47.38 / 48.69 at tt / ss / ff; lor 3, parked 1,
    edge errors 0, below range 1 at each).
  - Loop bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): the
    same figures as the sign-off run of commit 36a715e: placement_err_ps 0.343, min_pulse_pct 48.4,
    edge_errors 0, locked 1, core_power_mw 0.4815, step_placement_err_ps 2.208.
  - Agree bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C`): the
    model's turn at cycle 36 after the step (was 60), so the transistor window 8 + 53 cycles (8 + 77),
    704 s of CPU in the transistor run (11.5 s a cycle; 32286 Newton iterations, 8003 time points);
    placement_err_pct 4.58% (4.59%); trajectory_err_pct **40.00%** (28.57%). The same bench on the
    kept logic (commit b98c4bd): 8 + 77 cycles, 1265 s of CPU (44781 Newton iterations, 11085 time
    points), 28.57% and 4.59%. The window at ss_0p665V_105C and ff_0p735V_m20C, from the model part of
    `tclsh model/model_bench.tcl agree C DIR` (stopped before the transistor run): 8 + 53 at both (the
    model's turn at cycle 36, limit cycles 22 .. 25 and 47 .. 50), against 8 + 77 and 8 + 101: 183
    transistor cycles over the three corners in place of 279.
- Cause of the rise: the same one update decided otherwise at the top as in every run of
  docs/failures/agree_trajectory.md. The two trajectories are the same code for code for 36 cycles
  after the step (31 up a code a logic clock to 35); the model then turns down to 34 and the
  transistors go on to 36 and turn a logic clock later: 2 codes apart, as before, but against a
  transistor excursion of 5 codes (31 .. 36) instead of 7, because the limit cycle is smaller. The
  detector's x came out 0.6 to 1.3 ps under the model's (fine line 2 -1.30 ps mean), as before.
- Margin of the rise sample, from the logic bench's delay tables (tests/cases/delays_*.txt): the first
  decision on a new code falls in the third input cycle after the fall, or earlier, while the path after
  the multiplexer plus clk_log's lag behind the detector's clock (R + t_div - t_cdc) stays under a
  period; past it, in the fourth, the one the rise races. The period path (R = fine line 2, 0 to 15
  codes): 66 to 132 ps at tt, 93 to 181 ps at ss, 50 to 104 ps at ff, under 200 ps at 5.0 GHz, with 19 ps
  to spare at ss and code 15; a decision that comes late only makes that update's loop delay three, as
  before. The alignments were left on early_n: d's strobe path (fine line 1, the set pulse generator,
  park gate, driver and the feedback's replicas) gives 155 to 220 ps at tt, 214 to 300 ps at ss and 118 to
  173 ps at ff, so at 5.0 GHz its first decision can fall in the raced cycle, and a search that reads the old code's decision
  takes a wrong bit; a second flop there adds an edge to every search step (17 logic clocks, 136 input
  cycles, past the lock time).
- The follower's hysteresis of half a code (rtl/set_follower.sv HYST_Q = 3, scratch builds, not
  committed; `make logic-bench`): with the rise sample 98 cases, 0 failures, the dither cases' set path
  still unmoved, the ramps' worst placement +7.54 / -7.24 / -11.29 / +12.79 ps (tt 3.2, tt 4.4, ss 4.0,
  ss 5.0 GHz); with the kept sample (three updates) 20 failures: dither_ss_5p0 moved the set path 22
  times, place_tt_41, place_ss_32, place_ss_33, place_ff_32, place_ff_33, place_ff_45 over their budgets
  and the bias case failed. Half a code waits for the shorter limit cycle.
- First not kept (commit 33ec41f took it back): the agree bench at tt is worse by its figure. Then
  taken again (rtl/sequencer.sv and rtl/loquart_ctrl.sv as in commit 266dda5): the trajectory figure's
  rise is the same 2-code disagreement against a smaller excursion, row agree_trajectory was already
  missed (28.57%) and stays on signoff/pending with both figures, no other row's figure moved (the model bench at
  the three corners, the loop bench at tt), and the change gives a limit cycle of 3 codes where it was 5, an agree window of 8 + 53 cycles at
  every corner (183 transistor cycles in place of 279 over the three corners) and the room for the
  follower's half-code hysteresis. On the merged tree (the logic bench's regenerated tables, the new
  start estimates, the saturation cases): `make logic-bench` failures = 13 in 7 of 113 cases against 49
  in 15 with the falling-edge pair (the runts above the range at ss and the n = 2 placements went with
  the smaller limit cycle).
