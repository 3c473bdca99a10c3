# Model bench: the one-transient line deck's operating point failed at ff

- Symptom: `signoff sim signoff/loquart.toml model --corner ff_0p735V_m20C` on commit f8b7d48 stopped in its line deck (model/decks/line.sp): "Transient op failed, timestep too small" after a singular matrix at a fine line load node. tt and ss ran.
- Cause: the operating point came from the pseudo-transient alone (optran 0 0 0 4p 200p 100p); with the dll's loads more load nodes nearly float at -20 C, and the ramp met a singular matrix.
- Attempt 1: optran 1 1 1 1p 300p 200p found the point at ff.
- Attempt 2, at ff on commit 65af163 the run ended with "doAnalyses: Too many iterations without convergence" after its stop condition: stopping the code counter after band 7 (commit c05b64b) did not remove it, so it is ngspice's way of ending at a stop. Fix (commit a97620c): model/model_bench.tcl's run_deck takes that message or "pause requested" once, after the condition's line, and requires eight segments in their bands.
- Run: `signoff sim signoff/loquart.toml model --corner tt_0p70V_25C` on commit 3880686 against commit e6b73e8: every row the same, every table entry within 0.03 ps but t_fine2_r at code 8, +0.708 ps, the first edge after the operating point (signoff/pending, model_line_first_segment).
- Attempt 3, the deck cut to the blocks it reads: `optran 0 0 0 1p 300p 200p` found the point at all corners.
- Attempt 4, a conditioning pulse before segment 0: at tt t_fine2_r(8) moved -0.877 ps against commit 62c340a's table; at ss_0p665V_105C the code counter stepped during segment 0, cause not found; left out.
- Fix, since commit d98b6b6: no operating point, the deck powers up from 0 V (uic; docs/failures/model_line_first_segment.md) and runs at both temperature ends of every corner (docs/design.md, Both ends of the temperature range).
