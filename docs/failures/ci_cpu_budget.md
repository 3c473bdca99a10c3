# CI's CPU budget: runs on a loaded machine, and a sum of wall seconds

- Symptom: `.ci/run` on a clean clone of commit cc1dc86 was green in 283.0 CPU-minutes (the `times` line), over the budget of 240.
- Correction: that run had other work on the machine, and its per-bench figures were ngspice's Total analysis time, which is wall; the bench notes now read each process's CPU. A quiet `.ci/run` of commit 509acca took 188.1 CPU-minutes; the budget is judged on a quiet run.
- Cause: every deck runs at its largest step, 90% of the time is device evaluation, and a longer step moves edges; the transistor-loop cycles of the loop and agree benches are about two thirds of a run.
- Attempt 1, the cell benches cut (docs/failures/cell_bench_time.md).
- Attempt 2, the model and loop decks and run lengths (docs/failures/model_bench_time.md, docs/failures/loop_bench_time.md).
- Attempt 3, simulator options, uic: 329.5 CPU-minutes (commit ac20e13) down to 283.0 (commit cc1dc86).
- Attempt 4 (commit 474cbe8), the step run without the rule's wait, 35 cycles in place of 51: about 8 CPU-minutes saved (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`).
- Attempt 5, the sign-off run of commit a99add7: failed before the `times` line; about 280 CPU-minutes by process records.
- Attempt 6, the sign-off run of commit 36a715e (quiet): green, 241.6 CPU-minutes, 1.6 over.
- Attempt 7, the sign-off run of commit 996b9ea (quiet): green, 257.4 CPU-minutes, 17.4 over.
- With the flow bench back in: 284.3, 265.2, 218.8 CPU-minutes (commits 19fd8df, fbf1002, d302288), a spread beyond the margin.
- Open: the row stays on signoff/pending (ci_cpu_budget); left: the loop bench's two runs (63 + 35 cycles a corner), the mux bench's 12 runs and the block decks each of the model, loop and agree benches makes again (about 11 CPU-minutes each).
