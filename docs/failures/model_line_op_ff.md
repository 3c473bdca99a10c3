# Model bench: the one-transient line deck's operating point failed at ff

- Symptom: `signoff sim signoff/loquart.toml model --corner ff_0p735V_m20C` on commit f8b7d48 stopped in its line deck (model/decks/line.sp, the eight bands in one transient with the dll's loads): "Transient op failed, timestep too small" after "singular matrix: check node n.xfl2.ncap3_a#di", then "Timestep too small; initial timepoint". tt_0p70V_25C and ss_0p665V_105C ran.
- Cause: the deck's operating point came from the pseudo-transient alone (optran 0 0 0 4p 200p 100p, as the eight per-band decks before it). With the dll's loads the deck has fine_land driving the fine lines' switches and more floating-gate load nodes (fine line 2's switched capacitors, fo2_dummy's, the last coarse cell's); at -20 C their leakage leaves those nodes nearly floating, the matrix singular in the ramp's first steps, and the ramp failed.
- Fix: optran 1 1 1 1p 300p 200p (gmin and source stepping first, as model/decks/strobe.sp already had): a 150 ps run of the same deck at ff reached its operating point by source stepping ("Source stepping completed") and ran on. The change is in the operating point only; the sequencer starts the first segment 100 ps after it.
- Seen next, at ff on commit 65af163: the run reached its stop condition (all eight segments in the wave) and ended with "doAnalyses: Too many iterations without convergence" at the same time point, which the bench fails (it allows the stop's own pause only). At that point the code counter stepped from 7 to 8 and every fine code switched at once. First fix: the code counter stops after band 7, and the stop flag rises when band 7's fine line edges are out, with nothing switching (commit c05b64b). That did not remove the message: it came again at ff, and at tt in a copy with tests/faults/out_drv_weak_pulldown.patch, each time after the "condition met" line and with all eight segments in the wave. So it is ngspice's way of ending a run at a stop whose time point was being cut, not a failure of a segment. Fix (commit a97620c): model/model_bench.tcl's run_deck takes, for a deck that ends by its stop condition, exactly one of "pause requested" and "Too many iterations without convergence", and only after the condition's line; the bench then requires seq_done's last sample over the stop level (0.3 V) and blk::line_segments eight segments in their bands. Any other analysis message still fails the run.
- Seen after the fix: `signoff sim signoff/loquart.toml model --corner tt_0p70V_25C` on commit 3880686 (operating point by gmin and source stepping) against the same run on commit e6b73e8 (pseudo-transient alone): every row the same, every table entry within 0.03 ps but t_fine2_r at code 8, +0.708 ps. Code 8 of fine line 2 is measured in segment 0, the first edge after the operating point; the line's switched-load nodes whose switches are off float, and their voltage at the first edge is what the operating point left them (later segments find what the edges before them left). Fix, not made: a conditioning pulse before segment 0 (a segment that is not measured), so that no measured edge is the first after the operating point; until then segment 0's fine line 2 figure carries this (signoff/pending, model_line_first_segment).
- Since (model/decks/line.sp with only the blocks its figures read, docs/failures/model_bench_time.md): the operating point by the pseudo-transient alone, `optran 0 0 0 1p 300p 200p`; the direct iteration, gmin stepping and source stepping that `optran 1 1 1` tried first had all failed at tt_0p70V_25C (about 65 s of the deck) before the same pseudo-transient found the point, so at tt the point and segment 0's figures are those of before. The pseudo-transient at 1 ps steps found the point at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C; the 4 ps steps that failed at ff are not used.
- The conditioning pulse, tried and left out: a first input pulse in band 0 at segment 0's fine codes, not measured, with the sequencer's counters started on the second pulse. At tt_0p70V_25C it ran, and t_fine2_r(8) moved by -0.877 ps against commit 62c340a's table (every other line entry within 0.16 ps); at ss_0p665V_105C its sequencing failed twice: with the code counter's start taken as a level (fine line 1's output high once the second pulse had started) the conditioning pulse's own output, still high 24 ps into the second pulse, started it, and every segment ran the next one's codes; with the start a flop on fine line 1's rise (and, once more, 1 ps after that rise) the code counter still stepped during segment 0, 7 ps after fine line 1's rise, which the bench's new check of each segment's codes (blk::segment_code) caught; the cause of that step was not found. The pulse is out of the deck until a sequencer that counts nine pulses with the band and codes from tables (pulse 0 at band 0 and segment 0's codes) is built and run at the three corners. Seen with it at tt: fine line 2 at code 8 (band 0, segment 0) read 65.15 ps where fine line 1 at code 8 (band 4, segment 4) reads 68.58 ps, against 0.2 ps between the two lines at every other measured code: the switched-load nodes that are off at code 8 keep what earlier codes left them, so the first segment's figure depends on what came before it, not only on the operating point.
- Since commit d98b6b6 the deck has no operating point: it powers up from 0 V in its transient (uic), since the pseudo-transient's end state was not the transient's start (docs/failures/model_line_first_segment.md); it reaches its end at both temperature ends of every corner, ff_0p735V_m20C at -20 C among them (docs/design.md, Both ends of the temperature range).
