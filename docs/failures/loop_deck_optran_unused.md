# Loop and agree decks: an operating point that the transient did not start from

- Symptom: the loop bench at tt_0p70V_25C (`tclsh model/model_bench.tcl loop tt_0p70V_25C DIR` on commit 2959f75's tree) spent about 120 s of one thread in each transistor run before the transient's first step. A 10 ps copy of the step run's deck took 124.5 s of analysis and 3815 Newton iterations: gmin and source stepping failed, then the 1 ns pseudo-transient (`optran 1 1 1 1p 1n 500p`) "finished successfully"; with `optran 1 0 0 1p 1n 500p` 87.9 s and 2348 iterations.
- Cause: the transient did not start from the pseudo-transient's state. Its Initial Transient Solution lists all 1542 entries within 2e-13 of 0, vdd among them: the transient powers the dll up itself from 0 V, before the reset's release at 300 ps. Why ngspice drops the state in this deck (with the logic's d_cosim) is not known.
- The agree deck (commit 076a23c's tree, the former optran put back, tt) had the same form: 3815 iterations, 148.8 s, all 1542 entries within 2e-13 of 0. At ff_0p735V_m20C the tt step deck with the ff header: all entries within 8e-14 of 0; with uic 6 cycles ran through; the whole bench was not run at ff with uic.
- Fix (commit 076a23c, loop and agree decks): `uic` on `.tran` and no optran.
- Run: a 20-cycle copy of the step run (bare ngspice) with uic against the former optran: every edge from the first input edge on within 0.003 ps, early and the TDC word the same at all 20 pd_clk falls; only the power-up's edges before the input moved (0.117 and 0.151 ps). Analysis 388.6 s against 534.6 s, 11418 iterations against 15159.
