# Agree bench: the model's and the transistors' bang-bang trajectories part

- Symptom: the agree bench at tt_0p70V_25C (`tclsh model/model_bench.tcl agree tt_0p70V_25C build/agree/tt`) gave agree.trajectory_err_pct far over the 20% row.
- Cause: from the same codes one phase-detector decision at a turn differs, and a bang-bang loop keeps it: the trajectories stand one to two codes apart against an excursion of four to seven. The same decisions need the model's detector input within about 0.2 ps, against the transistors' cycle-to-cycle spread of about 0.8 ps.
- Attempt 1, the track preset from one read of the period code: 133.33%, placement_err_pct 3.26%.
- Attempt 2, A the mean of eight reads: 33.33% and 16.26%.
- Attempt 3, the follower's state read back: 50.00% and 13.44%.
- Attempt 4, the model's divider phase fixed (model/gen_beh.tcl): 66.67% and 7.20% at tt.
- Attempt 5, blocks measured with the dll's loads (`signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C` on commit f8b7d48): 50.00% and 4.13%.
- Seen, 8 + 40 cycles: 0.00% at every corner in the sign-off run of commit cc1dc86, but that window ended before the period path's turn.
- The window that holds the turn (8 + 77 cycles at tt and ss, 8 + 101 at ff; commit 2ab46b9's tree): 28.57% at tt and ss, 20.00% at ff: one update decided otherwise at the top. A whole limit cycle stopped at 31.180 ns (docs/failures/agree_window_timestep.md).
- With tracking's rise sample (docs/failures/tracking_early_rise_sample.md): 40.00% at tt.
- Fix: none; the model is never tuned on the transistor run. The row is locked out of reach (signoff/loquart.limits.toml, out_of_reach): 28.57 / 0.00 / 28.57% at tt / ss / ff in the sign-off run of commit 36a715e, 50 / 0.00 / 0.00% in that of commit 996b9ea; no further attempt is made.
