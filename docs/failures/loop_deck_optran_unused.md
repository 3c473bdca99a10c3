# Loop and agree decks: an operating point that the transient did not start from

- Symptom: the loop bench at tt_0p70V_25C (`tclsh model/model_bench.tcl loop tt_0p70V_25C DIR` on commit 2959f75's tree, 1-minute load 4.1 at its start and 5.4 to 7.8 during it on the 8 cores) spent about 120 s of one thread in each transistor run before the transient's first step. A 10 ps copy of the step run's deck (the same header, cells, dll and logic, `rusage all` after `run`) took 124.5 s of analysis (ngspice's Total analysis time), 3815 Newton iterations, 76 of them the transient's: dynamic gmin stepping, true gmin stepping and source stepping each failed, then the deck's 1 ns pseudo-transient (`optran 1 1 1 1p 1n 500p`, supplies ramped over 500 ps) "finished successfully". With `optran 1 0 0 1p 1n 500p` (no gmin or source stepping) the same copy took 87.9 s and 2348 iterations.
- Cause: the transient did not start from the pseudo-transient's state. Its Initial Transient Solution lists all 1542 entries (node voltages and source currents) within 2e-13 of 0, vdd among them, in both runs of the bench and in the copies, and the supply current at its first time point (20 fs) is -1.45 A: the transient starts from 0 V everywhere with the supplies at vdd and powers the dll up itself, before the reset's release at 300 ps and the input's first edge at 350 ps. The deck's comment (a 1 ns power-up as the operating point) was not true; why ngspice drops the pseudo-transient's state in this deck (it holds the logic's d_cosim and its bridges) is not known. The model's line deck, with the same optran form and bridges, printed vdd = 0.35 V in its Initial Transient Solution in the same run (meas/line), half its supply: not looked into, not a deck of the loop bench.
- The agree deck had the same form: a 10 ps copy of it as the agree bench built it at tt_0p70V_25C (commit 076a23c's tree, the former optran put back) took 3815 iterations and 148.8 s of analysis, gmin and source stepping failed, the pseudo-transient finished, and its Initial Transient Solution lists all 1542 entries within 2e-13 of 0.
- At ff_0p735V_m20C (where the pseudo-transient had been brought in: the failure note Loop bench: no operating point at the fast corner, then at typical), the step run's deck of the tt bench above with the ff header in place of tt's (the logic's presets are tt's), 10 ps with the former optran: gmin and source stepping failed, the pseudo-transient finished (164.6 s of user time), and the Initial Transient Solution lists all 1542 entries within 8e-14 of 0. The same deck with uic for 6 cycles reached its end (1.85 ns) with no error line, 148.1 s of user time; the whole bench was not run at ff with uic.
- Fix: `uic` on the loop deck's `.tran` and no optran (commit 076a23c; the agree deck the same). A 20-cycle copy of the step run (bare ngspice, the same tree) with uic against the same copy with the former optran: every edge of the strobe, fo1, fo2, clk_log, ck_tdc and pd_clk from the first input edge on within 0.003 ps, the detector's early and the TDC word q0..q15 the same at each of the 20 pd_clk falls, early the same at both clk_log falls; only the power-up's own edges before the input (fo1 at 12 ps, fo2 at 56 ps) moved, by 0.117 and 0.151 ps. Analysis time 388.6 s against 534.6 s, 11418 iterations against 15159. The whole bench with uic: the design notes, The loop and agree benches: run lengths and simulator options.
