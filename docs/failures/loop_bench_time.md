# Loop bench: the transistor run over its time-out on a slower machine

- Symptom: three `signoff sim signoff/loquart.toml loop --corner C` runs (tt, ss, ff) beside three other ngspice runs stopped at their time-out (minutes = 25) inside the transistor run, about 10.6 ns of its 15.35 ns.
- Cause: this machine runs ngspice about twice as slowly as the CI runs recorded before (the div bench at tt 188 s against 84 to 109 s at commit 74540f1); the transistor loop at 2 ps steps took about 25 s a cycle against about 9. A 3 or 5 ps step moved the edges 1.3 to 5.4 ps: the step stays 2 ps.
- Attempt 1: the time-outs follow the machine (loop and agree 60 minutes, model 40, mux 25) and signoff/loquart.toml lists the longest benches first.
- Attempt 2 (commit 53bff9d): the insertion search cut to two bits, 55-cycle insertion run and 42-cycle step run side by side: `signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C --out build/signoff/loop_ss` 33.5 minutes (27.8 s a cycle, load 10.5 to 12.5), tt 34.4 minutes, ff 31.6 minutes.
- Attempt 3 (commit 076a23c): uic in place of the deck's operating point (docs/failures/loop_deck_optran_unused.md); looser tolerances and a 2.5 ps step not adopted (docs/failures/loop_deck_sim_options.md); runs of 63 and 51 cycles. `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`: the same figures to the last digit (placement_err_ps 2.920, min_pulse_pct 47.64), the two runs 1544 and 1279 s of CPU, 31.9 minutes of wall; at ss_0p665V_105C placement_err_ps 3.015, min_pulse_pct 47.40, 1280 and 1078 s of CPU, 32.5 minutes; ff not run.
- Open: the two runs take about 33 CPU-minutes a corner against the bench's aim of 20; no option tried lowers it at equal edges.
