# Loop bench: the transistor run over its time-out on a slower machine

- Symptom: the loop bench as a command bench (model/model_bench.tcl loop) at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C, three `signoff sim signoff/loquart.toml loop --corner C` runs side by side with three other ngspice runs on the machine, stopped at its time-out (minutes = 25) inside the transistor run: the block measurements had taken 514 / 627 / 459 s (tt / ss / ff), the transistor run of 60 cycles had reached about 10.6 ns of its 15.35 ns.
- Cause: this machine runs ngspice about twice as slowly as the one of the CI runs recorded before: the div bench alone, `signoff sim signoff/loquart.toml div --corner tt_0p70V_25C`, took 188 s against 84 to 109 s a run in the CI run at commit 74540f1, with the machine full. The transistor loop at 2 ps steps took 361 s for 12 cycles and its 1 ns power-up (four runs side by side), about 25 s a cycle, against about 9 s a cycle in that CI run.
- Step sizes tried on the same 12-cycle start at tt (the strobe's edges against the 2 ps run): a 3 ps largest step 305 s, edges 1.3 to 1.4 ps later; 5 ps 255 s, edges 4.5 to 5.4 ps later; reltol 2e-3 no change of time or edges; no largest step given, ngspice takes the 2 ps print step, the same run. A shift of more than a fine step's quarter in the placement row's figure is not worth the time, so the step stays 2 ps.
- Fix: the time-outs follow the machine (loop and agree 60 minutes, model 40, mux 25), and signoff/loquart.toml lists the longest benches first (a sign-off run on this machine still ran the deck benches before the command benches). The CI budget of 20 minutes a run is not met on this machine by the loop and agree benches (their transistor runs alone take some 25 minutes); the closing figures of each CI run give the times.
- Second attempt at the bench's time (commit 53bff9d): the insertion search cut from three bits to two (d's window of four results, one code above the model's B), the transistor run's length from the logic's parameters (55 cycles in place of 84), and the step run (42 cycles, the coarse step down) side by side with it, so that the bench's wall time is the block measurements, the model's cold start and the insertion run. `signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C --out build/signoff/loop_ss`: 33.5 minutes (block measurements 449 s, the two transistor runs 1531 s, 27.8 s a cycle), with the machine's 1-minute load at 10.5 to 12.5 on 8 cores; tt_0p70V_25C 34.4 minutes (543 s, 1490 s, 27.1 s a cycle, the same load); ff_0p735V_m20C 31.6 minutes (523 s, 1342 s, 24.4 s a cycle, load 7 to 10). At the 19 s a cycle of the runs on commit 5b0bea4 the insertion run takes some 17 minutes, and with the block measurements at 3 minutes the bench some 21; the aim of 20 minutes is not shown met on this machine.
- Third attempt (commit 076a23c): the transistor runs' simulator options studied on a 20-cycle copy of the step run at tt_0p70V_25C (the design notes, The loop and agree benches: run lengths and simulator options). The deck's operating point, 3739 Newton iterations (about 120 s of one thread) a run, gave nothing: the transient started from 0 V at every node all the same (the failure note Loop and agree decks: an operating point that the transient did not start from); uic takes it out with every edge and decision the same. Looser Newton and charge tolerances cut 0.8 to 3.3% of the iterations (not adopted), a 2.5 ps step moved the strobe by up to 0.94 ps (rejected: the failure note Loop deck: looser tolerances and a longer time step for the whole dll). The runs' lengths stay 63 and 51 cycles: each is its proof's 16 cycles after settling plus the logic's own steps. `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`: the same figures to the last digit (placement_err_ps 2.920, min_pulse_pct 47.64, locked 1, edge_errors 0), the insertion run 1544 s and the step run 1279 s of CPU (34636 and 28135 iterations), the bench 31.9 minutes of wall at a 1-minute load of 5.7 to 7.5, when an iteration took about 45 ms against 32 to 34 ms in the runs before; at ss_0p665V_105C placement_err_ps 3.015, locked 1, edge_errors 0, min_pulse_pct 47.40 (47.42 on commit 9cdf02b), the two runs 1280 and 1078 s of CPU, the bench 32.5 minutes of wall; ff_0p735V_m20C not run. What is left open: at 32 ms an iteration the two runs take about 33 minutes of CPU a corner against the aim of 20 for the whole bench; the cost is the number of time points times about 3.8 iterations of 7315 equations, which no option tried here lowers at equal edges.
