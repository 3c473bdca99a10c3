# Agree bench: the model's and the transistors' bang-bang trajectories part

- Symptom: the agree bench at tt_0p70V_25C (`tclsh model/model_bench.tcl agree tt_0p70V_25C build/agree/tt`, and runs of the same script on that run's block table) gave agree.trajectory_err_pct far over the 20% row in four attempts, each recorded here:
  1. The track preset from one read of the period path's code (A = 42, the top of the model's dither 39 to 42), 16 cycles at 250 ps then 64 at 255 ps: 133.33%, placement_err_pct 3.26% (model 50.68 ps, transistors 49.08 ps against T/4 = 63.75 ps). The follower's first-lock sum was taken as 8 A of that one read: the model's own sum was lower, so the set path stepped down at once in both runs (the model's placement 58.34 ps before the step fell to about 50 ps).
  2. A the mean of eight reads (41), the sum still 8 A; 8 then 48 cycles: 33.33% and 16.26% (model 46.37 ps, transistors 39.88 ps).
  3. The follower's state read back (its first-lock sum 326 and its steps, registers 15, 6 and 7, decision of this bench): 50.00% and 13.44% (model 57.49 ps, transistors 50.68 ps). The model starts at its cold start's placement, 58.3 ps; the transistors at 50.7 ps from the same codes.
  4. With the state read back and the model's divider fixed (its clk_log rose at the first input rise after reset, the transistors' TSPC at the fourth, so the model's codes changed three cycles ahead; model/gen_beh.tcl now clocks stages 2 and 3 on the falling edge of the stage before, as tspc_div8): the code changes fall on the same input cycles, and the figure is 66.67% at tt with placement_err_pct 7.20% (model 60.59 ps, transistors 65.29 ps). Before that fix, `signoff sim signoff/loquart.toml agree` at each corner gave 66.67% at tt, ss and ff and placement_err_pct 9.66, 11.26 and 7.82%.
- Cause: from the same codes the first phase-detector decision differs: the model's period path is long at A = 41 (down), the transistors' short (up). The two paths differ by about one fine code (4.2 ps) over 250 ps, and a bang-bang loop keeps such a difference as a phase shift of its limit cycle: the trajectories stay one to two codes apart against an excursion of four. The 7 ps between the two placements is the model's error on the strobe path (receiver, set path, pulse generator, latch, driver) from the same set codes.
- Fix: open. The row needs the model's period path within a fraction of a fine code of the transistors', or a comparison of the loop's response that a one-code offset of the limit cycle does not decide; the bench's definitions are in docs/design.md (The agree bench) and stay as they are. The model is never tuned on the transistor run.
