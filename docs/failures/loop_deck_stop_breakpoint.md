# Loop deck: ngspice's stop when in the transistor loop

- Symptom: the loop bench from the insertion preset (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`, and the same at ss_0p665V_105C) ran to its end and wrote its waves, but the bench failed: the transistor run's log held "doAnalyses: Too many iterations without convergence", followed by "run simulation interrupted", at 350 ps. The deck stopped itself there first (`stop when time > tclk0`, a guard), then at strobe_en's rise and 24 cycles after; those two printed the ordinary "doAnalyses: pause requested".
- First guess: 350 ps is the input's first edge, a breakpoint of its source, and ngspice, pausing there, reported the step as not converged (the run went on; its figures from its waves, `tclsh scripts/loop_post.tcl 0.7 --insert 4.3405`: placement_err_ps 4.504, locked 1, min_pulse_pct 48.51, edge_errors 0, core_power_mw 0.3733). The bench rightly fails on it: it cannot tell that report from a real one. The guard stop was dropped.
- Second try (commit c8fbda7): no guard stop, the first stop at strobe_en's rise. The rerun at tt_0p70V_25C (same command) printed the same "doAnalyses: Too many iterations without convergence" at that first pause (13.25 ns), and "pause requested" at the second; its figures from its waves (same post script) were the first run's to the last digit. So the report comes with ngspice's first pause in this deck, not the breakpoint; why is not known.
- Fix: the deck stops no more; it runs a fixed length from the sequence, 84 cycles (model/loopstart.tcl, model/decks/loop.sp), as the loop deck ran before. Run so far only for 1 cycle (bare ngspice with the tt run's header, cells and dll: it reached its end with no error line and wrote its files); its 84 cycles are not run yet.
