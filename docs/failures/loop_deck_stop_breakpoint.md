# Loop deck: a stop at the input's first edge

- Symptom: the loop bench from the insertion preset (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`, and the same at ss_0p665V_105C) ran to its end and wrote its waves, but the bench failed: the transistor run's log held "doAnalyses: Too many iterations without convergence", followed by "run simulation interrupted", at 350 ps. The deck stopped itself there first (`stop when time > tclk0`, a guard against an early rise of strobe_en), then at strobe_en's rise and 24 cycles after it; the later two stops printed ngspice's ordinary "doAnalyses: pause requested".
- Cause: 350 ps is the start of the input's first edge, a breakpoint of its pulse source; ngspice, pausing at that breakpoint, reported the step as not converged (the run went on after resume, and its figures, made again from its waves by `tclsh scripts/loop_post.tcl 0.7 --insert 4.3405` in its run folder, were placement_err_ps 4.504, locked 1, min_pulse_pct 48.51, edge_errors 0, core_power_mw 0.3733). The bench is right to fail on the line: it cannot tell that report from a real one.
- Fix: no guard stop. The deck stops only when strobe_en crosses vdd/2 and 24 cycles later (model/decks/loop.sp). strobe_en is 0 from the logic's reset in the insertion preset and its bridge puts out 0 before the logic's reset values, so no early rise happens; an early one would end the run early, and the figures would then fail (no unpark or not settled), never pass.
