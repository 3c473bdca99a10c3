# Agree bench: the model's and the transistors' bang-bang trajectories part

- Symptom: the agree bench at tt_0p70V_25C (`tclsh model/model_bench.tcl agree tt_0p70V_25C build/agree/tt`, and runs of the same script on that run's block table) gave agree.trajectory_err_pct far over the 20% row in four attempts, each recorded here:
  1. The track preset from one read of the period path's code (A = 42, the top of the model's dither 39 to 42), 16 cycles at 250 ps then 64 at 255 ps: 133.33%, placement_err_pct 3.26% (model 50.68 ps, transistors 49.08 ps against T/4 = 63.75 ps). The follower's first-lock sum was taken as 8 A of that one read: the model's own sum was lower, so the set path stepped down at once in both runs (the model's placement 58.34 ps before the step fell to about 50 ps).
  2. A the mean of eight reads (41), the sum still 8 A; 8 then 48 cycles: 33.33% and 16.26% (model 46.37 ps, transistors 39.88 ps).
  3. The follower's state read back (its first-lock sum 326 and its steps, registers 15, 6 and 7, decision of this bench): 50.00% and 13.44% (model 57.49 ps, transistors 50.68 ps). The model starts at its cold start's placement, 58.3 ps; the transistors at 50.7 ps from the same codes.
  4. With the state read back and the model's divider fixed (its clk_log rose at the first input rise after reset, the transistors' TSPC at the fourth, so the model's codes changed three cycles ahead; model/gen_beh.tcl now clocks stages 2 and 3 on the falling edge of the stage before, as tspc_div8): the code changes fall on the same input cycles, and the figure is 66.67% at tt with placement_err_pct 7.20% (model 60.59 ps, transistors 65.29 ps). Before that fix, `signoff sim signoff/loquart.toml agree` at each corner gave 66.67% at tt, ss and ff and placement_err_pct 9.66, 11.26 and 7.82%.
- Cause: from the same codes the first phase-detector decision differs: the model's period path is long at A = 41 (down), the transistors' short (up). The two paths differ by about one fine code (4.2 ps) over 250 ps, and a bang-bang loop keeps such a difference as a phase shift of its limit cycle: the trajectories stay one to two codes apart against an excursion of four. The 7 ps between the two placements is the model's error on the strobe path (receiver, set path, pulse generator, latch, driver) from the same set codes.
- Fix: open. The row needs the model's period path within a fraction of a fine code of the transistors', or a comparison of the loop's response that a one-code offset of the limit cycle does not decide; the bench's definitions are in docs/design.md (The agree bench) and stay as they are. The model is never tuned on the transistor run.
- Attempt 5, the model with the dll's loads (commit e6b73e8's block decks: every measured node with its load in circuits/dll.sp, which now has the park gate, the detector's selects and the strobe feedback; the strobe path measured through the park gate; the detector's decision taken at its selects' inputs at two codes and bands; mux16's and fine_land's landing measured; t_logic the kit's flip-flop simulated at the corner), `signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C` on commit f8b7d48: trajectory_err_pct 50.00%, placement_err_pct 4.13% (model 55.35 ps, transistors 53.16 ps; before 7.78%). The two trajectories from the step are the same code for code over the first 36 cycles (33, 32, back up a code a logic clock to 35); then the model turns down at 35, the transistors go on to 36 and turn there: one update decided differently, two codes apart at most against an excursion of four (32 to 36).
- The period path stage by stage in that run (blk::period_stages, model/stages.tcl, run on the run's agree_stages.txt after it: the bench's own note failed to read the file, whose columns the deck had gained after the run's script was loaded), transistors less model over the 47 cycles after the step, rising edges: receiver +0.56 ps (the agree deck's input has 15 ps edges through 50 ohm, the line deck's 12 ps through 100 ohm), cdc +0.14, line to the landed tap 11 +0.33, mux 2 +0.18, vdc +0.15, fine line 2 at its landed codes 3 and 4 -1.54 ps mean and -2.34 ps at most. Every stage but fine line 2 is within 1 ps. The detector's comparison x (fo2 less the next ck_tdc) came out 0.6 to 1.5 ps below the model's at the same codes, and varies by up to 0.8 ps from cycle to cycle in the transistors (-5.54 to -6.38 ps at one code; the model's does not move).
- What the same decisions need, against what the detector resolves. Each update compares x with the decision offset; with the fine step s (about 4.3 ps at tt, the table's t_fine2 per code) the loop turns between the two codes whose x lie either side of the offset, at distances phi s and (1 - phi) s, phi in 0..1 set by the period. The model makes the same decision at a code only when its error e in (x - offset) is smaller than that code's distance; for a phi that the period step places anywhere, the chance that one turn is decided the same is 1 - 2|e|/s, and the row's three-code excursion (two turns and the codes between) needs every one of them. With e of 1 ps (the run above: the x difference, and the detector's offset, which the model takes as the mean of -0.88 ps at code 0 band 0 and -1.91 ps at code 15 band 7 at tt, -1.76 and -4.61 ps at ss) that chance is about 0.5 a turn, as found; 0.9 a turn needs |e| under 0.2 ps. The detector itself resolves far less than that in a noiseless run (the vernier's 0.5 ps steps read one clean step at every code and band measured), so the limit is the model's accuracy, not the detector's: the fine line's codes between the measured ones (3 and 4 here are interpolated between 2 and 5: the measured codes 0, 2, 5, 7, 8, 10, 13, 15 never set bit 0 without bit 2, so the bit weights cannot be told apart, and the line's step across its middle code differs by 0.7 ps from the others), the fine line's load, which the deck holds with fine_land transparent where the dll's toggles, the offset's dependence on code and band, and the transistors' own cycle-to-cycle spread of x, about 0.8 ps, which no delay table carries.
- What would close more of it, not done: measure each fine line at all 16 codes (or at codes that separate the four bits, with the line's delay taken as a sum of bit weights); the fine_land in the line deck running (rst_n high, clk_log low, the codes landing as in tracking); the detector's offset per band and code from more vernier copies. Each costs block-measurement time that this bench has not got (docs/failures/model_bench_time.md).
- Seen since, with the blocks measured by the decks that build only what each figure reads (commit 1e84cdf at tt_0p70V_25C; `signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C`, 8 + 48 cycles): trajectory_err_pct 50.00%, placement_err_pct 5.07% (settled placement model 53.50 ps, transistors 50.92 ps). The two trajectories are the same code for code for the first 36 cycles after the step (33, down to 32, then up a code a logic clock to 35); then the model turns down to 34 and the transistors go on to 36 for a logic clock and turn there. The stages, transistors less model over 47 cycles: receiver +0.56, cdc +0.15, line to the tap +0.48, mux 2 +0.21, vdc +0.15 ps, fine line 2 at its codes 3 and 4 -1.74 ps mean (-2.64 ps largest); the detector's x 0.6 to 1.5 ps under the model's at the same codes, as before. The agree bench's run is now 8 + 40 cycles, the shortest whose figures are the 56-cycle run's (model/agree.tcl). As committed (commit 7a68b56's tree, 8 + 40 cycles, at tt): 50.00% and 6.04% (model 51.23 ps, transistors 48.31 ps), from A = 43, the same codes for 36 cycles after the step, then the model turns at 45 and the transistors go to 46.
- Met since: on commit 9cdf02b at tt_0p70V_25C (`signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C`, 8 + 40 cycles) trajectory_err_pct 0.00% and placement_err_pct 4.74%, and in the sign-off run of commit cc1dc86 (`.ci/run` on a clean clone, empty HOME) 0.00% at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C, placement_err_pct 4.74 / 11.20 / 3.03%. The same decisions are reached at every corner on that tree; the analysis above still holds (the same decisions need the model within about 0.2 ps of the detector's margin), so a later change of a block of the period path can move the row again. The row left signoff/pending with that run.
- Not met after all: the window ended before the turn. On commit 509acca's tree the 8 + 40 cycles read 0.00% at every corner because the period path never turned in them: after the step its code climbs one code a logic clock along a leg of its limit cycle, a triangle of five codes and 80 input cycles (in the model at tt_0p70V_25C 40 up to 46, the top at cycle 60 after the step, down to 41 at 100, up to 46 at 140; ss_0p665V_105C 22 up to 28 and the same cycles; ff_0p735V_m20C 45 up to 54, the top at 84, down to 49 at 124, up at 164; `tclsh model/model_bench.tcl agree C DIR` with the model's window lengthened, commit 509acca's blocks), and 40 cycles read one leg of it: the same ramp in both runs. The ramp is the limit cycle, not the step (before the step register 10 reads 40 and 45 at tt).
- The window now holds the turn at the new level (model/agree.tcl: the model runs first, mfig::turn_window finds its turn, the transistor run's window is the turn's cycle + 1 + 16, and the bench fails when the transistors show no turn in it). A window of one whole limit cycle as well (8 + 149 cycles at tt and ss) was built and run at both corners: the transistor deck stopped at the end of the 122nd input rise at both (docs/failures/agree_window_timestep.md), and over the 113 cycles after the step that it ran the transistors turned at cycle 68, a logic clock after the model and a code above it (tt 47 against 46, ss 29 against 28), so that the two trajectories stood 2 codes apart from cycle 60 to 99 at both corners; at ss the transistors turned up again at cycle 108 from 24, a logic clock after the model's bottom and a code above it (23), and at tt they were still going down at cycle 112 (41 from cycle 108), where the model had turned up from 41 at cycle 100 and stood at 43: 28.57% over those 113 cycles at both corners, 2 codes against a transistor excursion of 7 (read from the two runs' waves, commit 09323f2's tree, against the model's codes of a run of the same bench and blocks at each corner).
- On the turn's window (8 + 77 cycles at tt and ss, 8 + 101 at ff; `tclsh model/model_bench.tcl agree C DIR` on commit 2ab46b9's tree, and `signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C` at tt with the same figures): trajectory_err_pct 28.57% at tt and ss, 20.00% at ff, placement_err_pct 4.75 / 11.21 / 3.23%. At every corner the two trajectories are the same up to the model's top (cycle 60, 60 and 84 after the step); the transistors then go a code higher and turn a logic clock later (47, 29 and 55 at cycle 68, 68 and 92): one update decided differently at the top, as in attempts 1 to 5, 2 codes against transistor excursions of 7, 7 and 10. The row is back on signoff/pending with these figures; the analysis above (the same decisions need the model's detector input within about 0.2 ps, against a cycle-to-cycle spread of about 0.8 ps in the transistors' own) stands.
