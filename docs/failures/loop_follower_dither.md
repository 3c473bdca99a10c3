# Loop: the set path follower carries the period path's limit cycle to the strobe

- Symptom: the loop bench from the model's locked state at each corner (`signoff sim signoff/loquart.toml loop --corner C`, 60 cycles at 4 GHz, the set path started 2 to 4 codes off, one step short of a coarse step; docs/design.md, The loop bench) gave placement_err_ps 5.590 at tt_0p70V_25C, 6.899 at ss_0p665V_105C and 7.719 at ff_0p735V_m20C over the last 16 cycles, locked at tt and ss and not at ff. Per cycle (codes at each input rise, the strobe's phase e): at every corner the period path's fine code swings four codes (tt: f2 6 down to 2 by cycle 28, up to 5 by cycle 52; ss: 8 to 4 to 7; ff: 8 to 4 to 7), and the set path's f1 follows it a code at a time (tt: 13, 14 at cycle 28, 13 at cycle 44, e from +0.3 to +5.5 and back to +0.5 ps; ss: f1 3, 2, 1 after the coarse step, e 12, 6, 0.3 ps; ff: f1 4, 3, 2, 1, 0, e 15.6, 11.1, 7.7, 3.6, 0.3 ps, the last step at cycle 57). The set path's first coarse step waited two updates under the rule at every corner (rule_wait from cycle 4, the step at cycle 20), as the TDC word comes through its two-flop synchroniser after reset.
- Cause: the tracking of decision D4 keeps the dither off the strobe only while the follower's sum of eight A spans the limit cycle; on the transistors the bang-bang's limit cycle spans four codes and eight or more updates (one update a logic clock, two updates of loop delay and the fine code's landing while clk_log is low), so the rolling sum moves by about a code over the cycle and the follower, stepping at 3/4 of a code, moves the strobe by a fine step with it. At ff the run's 60 cycles also end while the follower is still working off the start's 4 codes and the period path's swing together.
- Fix, first attempt: not made in that run; it was the first recorded attempt at lock_corners and placement from the model's calibrated state (the earlier loop runs started from the typical corner's presets). What the figures point to: the follower's sum over a whole limit cycle (16 A, or the limit cycle's own turns), or a hysteresis of a whole code, and a transistor run long enough for one limit cycle after the start's steps (about 80 cycles, over 30 minutes on this machine). The rows stay on signoff/pending with these figures.
- Fix, second attempt (the logic; the transistor loop not run on it yet): the follower moved out of rtl/sequencer.sv into rtl/set_follower.sv with a running sum of the last 16 A (two limit cycles of eight updates) against the same sum at the first lock, and a step only when (4 n + 1) (S - S_cal) / 64 - e leaves -1 .. +1: a hysteresis of a whole code, against 3/4 of a code (half a code of hysteresis) before. In the logic bench (`make logic-bench`) the dither cases give the model a longer limit cycle than the transistors' (the detector's decisions one and two logic clocks late from the start of tracking: 5 codes over 10 updates at tt 4.0 GHz, 7 over 14 at ss 5.0 GHz) and the set path moves 0 times in 200 updates; a scratch build of the same bench with the former window and threshold moved it 40 and 115 times. A 2% period step still moves it (tt +2%: one code, 135 input cycles after the step; ff -2%: three codes, 55 cycles after), and the placement after the step is printed, not judged (-5.70 and -7.26 ps at worst: the hysteresis leaves up to a code between the set path and its derived position, and the period path's limit-cycle mean moves in steps of a code). The loop delay of two updates is not cut (docs/design.md, D4: the landing after clk_log's fall and the race at its rise). The loop bench's lock now also needs the set path held over the last 16 cycles' codes (meas::loop_figures, meas::loop_settled), so a run that ends inside a follower step reads locked = 0. The rows lock_corners and placement stay on signoff/pending until the loop bench runs on this logic at the three corners.
- Seen with it: from the model's set code the transistors' strobe comes late at tt. A 10-cycle transistor run of the loop deck at tt with the set code held at (5, 15), each stage timed at vdd/2 against the model's delay table: fine line 1 at code 15 96.7 to 97.0 ps (table 92.25), fo1 to the set pulse 13.5 ps (10.33), the rest within 0.7 ps: 305.5 ps against the model's 296.9. The model's line deck loads the fine lines with the pulse generators' input gates alone and no dummies; band 7's deck with the dll's loads gave fine line 1 at code 15 96.827 ps. Decks with the dll's loads are on branch wip/model-fine-load, not on main (signoff/pending, model_fine_load).
