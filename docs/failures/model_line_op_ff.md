# Model bench: the one-transient line deck's operating point failed at ff

- Symptom: `signoff sim signoff/loquart.toml model --corner ff_0p735V_m20C` on commit f8b7d48 stopped in its line deck (model/decks/line.sp, the eight bands in one transient with the dll's loads): "Transient op failed, timestep too small" after "singular matrix: check node n.xfl2.ncap3_a#di", then "Timestep too small; initial timepoint". tt_0p70V_25C and ss_0p665V_105C ran.
- Cause: the deck's operating point came from the pseudo-transient alone (optran 0 0 0 4p 200p 100p, as the eight per-band decks before it). With the dll's loads the deck has fine_land driving the fine lines' switches and more floating-gate load nodes (fine line 2's switched capacitors, fo2_dummy's, the last coarse cell's); at -20 C their leakage leaves those nodes nearly floating, the matrix singular in the ramp's first steps, and the ramp failed.
- Fix: optran 1 1 1 1p 300p 200p (gmin and source stepping first, as model/decks/strobe.sp already had): a 150 ps run of the same deck at ff reached its operating point by source stepping ("Source stepping completed") and ran on. The change is in the operating point only; the sequencer starts the first segment 100 ps after it.
- Seen next, at ff on commit 65af163: the run reached its stop condition (all eight segments in the wave) and ended with "doAnalyses: Too many iterations without convergence" at the same time point, which the bench fails (it allows the stop's own pause only). At that point the code counter stepped from 7 to 8 and every fine code switched at once. First fix: the code counter stops after band 7, and the stop flag rises when band 7's fine line edges are out, with nothing switching (commit c05b64b). That did not remove the message: it came again at ff, and at tt in a copy with tests/faults/out_drv_weak_pulldown.patch, each time after the "condition met" line and with all eight segments in the wave. So it is ngspice's way of ending a run at a stop whose time point was being cut, not a failure of a segment. Fix (commit a97620c): model/model_bench.tcl's run_deck takes, for a deck that ends by its stop condition, exactly one of "pause requested" and "Too many iterations without convergence", and only after the condition's line; the bench then requires seq_done's last sample over the stop level (0.3 V) and blk::line_segments eight segments in their bands. Any other analysis message still fails the run.
- Seen after the fix: `signoff sim signoff/loquart.toml model --corner tt_0p70V_25C` on commit 3880686 (operating point by gmin and source stepping) against the same run on commit e6b73e8 (pseudo-transient alone): every row the same, every table entry within 0.03 ps but t_fine2_r at code 8, +0.708 ps. Code 8 of fine line 2 is measured in segment 0, the first edge after the operating point; the line's switched-load nodes whose switches are off float, and their voltage at the first edge is what the operating point left them (later segments find what the edges before them left). Fix, not made: a conditioning pulse before segment 0 (a segment that is not measured), so that no measured edge is the first after the operating point; until then segment 0's fine line 2 figure carries this (signoff/pending, model_line_first_segment).
