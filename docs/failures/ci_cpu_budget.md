# CI's CPU budget: runs on a loaded machine, and a sum of wall seconds

- Correction (read first): the runs of 283.0 CPU-minutes (commit cc1dc86) and 327.3 (commit 03d98cb) below were made with other work on the machine; CPU a Newton iteration rises by about a third at a 1-minute load of 14 (Known on this machine, Run times and cost), so they are not the budget's figure. `.ci/run` of commit 509acca on a clean clone with an empty HOME and nothing else running took 188.1 CPU-minutes (186.6 user, 1.5 system, the `times` line) and 47.2 minutes of wall on 8 cores, green (SIGNOFF OPEN), within the 240. The budget is judged on such a quiet run of the final tree.
- Correction: "187 of them" below is a sum of wall seconds, not of CPU. The 8488 s and 2755 s are ngspice's Total analysis time of each transistor run, which is wall time (Known on this machine, Run times and cost: a small run pinned beside a busy loop logged 35.69 s of it against 17.87 s of user and system CPU; on a core of its own the two come close, 539 s of it against 531 s of CPU in the agree bench's transistor run of commit 2e37cbb at tt_0p70V_25C), here of runs side by side on a loaded machine; their CPU time was not read. The bench notes now read the CPU of each ngspice process (blk::run_cpu, model/blockmeas.tcl: the user and system time of the run shell's children, from its builtin times) and give the analysis time as wall (blk::run_cost).
- Since then the agree bench's window holds the period path's turn at its new level (docs/failures/agree_trajectory.md): its transistor run grew from 8 + 40 cycles a corner to 8 + 77 at tt_0p70V_25C and ss_0p665V_105C and 8 + 101 at ff_0p735V_m20C (the model's turns on commit 509acca's blocks), 135 cycles more over the three corners; at 9 to 14 s of CPU a cycle, 20 to 32 CPU-minutes more. A window of one whole limit cycle (8 + 149 and 8 + 173 cycles, 351 more, 53 to 82 CPU-minutes) was built, and its runs stop (docs/failures/agree_window_timestep.md). The CPU of each run is in the row ci_cpu_budget.

The note as first written, for the record: its whole-run CPU-minutes are those of loaded runs, and its figures of the transistor runs (141.5 and 45.9 "CPU-minutes", the "187 of them" and the 95.6 left "by difference") are ngspice's analysis times, wall, not CPU:


- Symptom: `.ci/run` on a clean clone of commit cc1dc86 with an empty HOME (8 cores, every bench of signoff/loquart.toml run whole, both faults rerun) was green, SIGNOFF OPEN, 24 of 38 rows met, in 57.8 minutes of wall and 283.0 CPU-minutes (281.4 user, 1.6 system, the `times` line that `.ci/run` prints). The budget is at most 240 CPU-minutes in all, so that a machine of 2 cores still finishes inside CI's 120 minutes, and milestones 3 and 4 still add the ripple, duty, noise and flow benches.
- Where it goes (the same run; ngspice's own "Total analysis time" of each transistor run, the other benches by difference):
  - the loop bench's transistor runs, two a corner side by side (the insertion run, 63 input cycles, and the step run, 51): 1492.6 + 1280.7 s at tt_0p70V_25C, 1508.0 + 1306.6 s at ss_0p665V_105C, 1564.9 + 1335.1 s at ff_0p735V_m20C, 8488 s, 141.5 CPU-minutes;
  - the agree bench's transistor run, 8 + 40 cycles: 957.4 / 879.5 / 918.2 s, 45.9 CPU-minutes;
  - everything else, 95.6 CPU-minutes: the block measurements, made again by each of the model, loop and agree benches and by the model bench's three fault reruns (12 times, 269 to 490 s of wall each at a 1-minute load of up to 11), the mux bench (12 runs, 236 to 488 s of wall), the fine bench (12, 164 to 221 s), the line bench (6, 99 to 115 s), the div bench (3, 93 to 104 s), the Tcl tests, the logic's benches and lint.
- Attempts, each recorded:
  1. the cell benches cut to the blocks their figures read, with real loads (docs/failures/cell_bench_time.md);
  2. the model, loop and agree benches: block decks that build only what each figure reads, run lengths from what each row needs (docs/failures/model_bench_time.md, docs/failures/loop_bench_time.md);
  3. the tree of this run: simulator options studied deck by deck against the figures (docs/failures/loop_deck_sim_options.md, docs/failures/mux_bench_run_time.md, docs/failures/cell_bench_time.md, docs/failures/model_bench_time.md), the whole-dll decks started with uic in place of an operating point that the transient never started from (docs/failures/loop_deck_optran_unused.md), the line deck's flops built as far as their pins reach, the pd sweep of 16 cycles, the fine bench's latch as its input gates. CI went from 329.5 CPU-minutes (commit ac20e13) to 283.0 with every bench run whole (the run of commit f8c76d6, 270.7, had three benches stop early).
- Cause: in every deck the time steps sit at the deck's largest step (2 ps for the loop, agree, mux and fine decks, 1.5 and 3 ps for the model's line deck and the line bench), so the error control never shortens them; Newton takes 3.6 to 4 iterations a point whatever the tolerance (looser tolerances took 1 to 9% of them away); 90% of the time is the kit's BSIM-CMG evaluation; a longer step moved edges by 0.3 to 0.9 ps and changed decisions. The cost is time points times devices, and the whole dll in transistors costs 15 to 25 s of one thread a 4 GHz cycle here: the 486 transistor-loop cycles of the loop and agree benches (3 x (63 + 51 + 48)) are two thirds of the run.
- What is left open: fewer simulated transistor cycles. The step run's coarse step comes at input cycle 28, after the multiplexer rule's wait from reset (the period encoder's two synchroniser flops hold a word of zeros until two logic clocks have passed; docs/failures/loop_step_rule_wait.md); a track preset that starts those flops from the model's TDC word would bring its coarse step to the first update, about 16 cycles sooner (some 400 s of CPU a corner, 20 CPU-minutes of the run). Not built or run.
- 2026-12-20, built (commits 474cbe8, c4c2a73): the step run's track preset fills period_encode's two synchroniser flops and the rule's copy of the word with the model's TDC word and the set path follower's first stage from the preset's history (Q_PRESET of loquart_ctrl, a parameter of the track preset build only; the module's defaults and the agree bench's build clear them as shipped), so its coarse step comes at input cycle 12.00 in place of 28.00 and the run is 35 cycles in place of 51 (lstate::loop_cycles with no rule's wait); the transistors' TDC must read the preset's word at the rule's two bits at the first two logic clocks, else the bench fails. `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C` (1-minute load 4.4 to 6.0): placement_err_ps 0.716, min_pulse_pct 48.78, edge_errors 0, locked 1, step_placement_err_ps 4.727; the step run 347 s of CPU (9.9 s a cycle), the insertion run 644 s (10.2 s a cycle); the 51-cycle step run of the tree before, not run again, is some 505 s at that rate: about 158 s a corner, some 8 CPU-minutes of a CI run, saved (the 400 s above took 25 s a cycle, a loaded machine's rate). Not run at ss_0p665V_105C or ff_0p735V_m20C. What no figure needs in the two runs was looked at and stays (the design notes, The loop and agree benches: run lengths and simulator options). The aims of a run per bench sum to about 190 CPU-minutes; with the loop's two runs they cannot be met here, and the row stays on signoff/pending (ci_cpu_budget) with this run's figure.
- The sign-off run of commit a99add7 (`.ci/run` on a clean clone, empty HOME, nothing else on the machine; signoff's own runs brought the 1-minute load to 11 on the 8 cores): 62 minutes wall, SIGNOFF FAIL at the faults check (the model bench's strobe deck stopped before fb_out's fall with the fault out_drv_weak_pulldown at ss_0p665V_105C; mended after it), so .ci/run's `times` line was not reached. The ngspice processes of the model, loop and agree benches and the fault's reruns took 196.5 CPU-minutes by their own records (the transistor runs 14.5 to 15.6 s a cycle there); the 33 deck runs of fine, mux, line and div were not timed, about 80 CPU-minutes by their runs one by one: about 280 in all, over the 240. The transistor cycles are 621 against 486 (the agree window that holds the turn 135 more, d's three bits 48 more, the step run without the rule's wait 48 fewer). What is left is the same: fewer transistor cycles, now chiefly the agree window, which shrinks with the period path's limit cycle.
- The sign-off run of commit 36a715e (`.ci/run` on a clean clone, empty HOME, nothing else running on the 8 cores): green, SIGNOFF OPEN (22 of 38 rows, faults 2 of 2), 50.2 minutes wall (3009 s) and 241.6 CPU-minutes (240.2 user, 1.4 system, the `times` line): 1.6 over the 240. Saved since the run of commit a99add7, each measured against the figures it touches: d's insertion window of two bits centred on the model's own B (63 cycles in place of 79 a corner; the transistors' result one code inside the window at every corner, docs/failures/loop_insert_window.md), the forwarded clock of the loop and agree decks as a B source without breakpoints (6% fewer iterations; every code the same at every strobe rise, the strobe 0.12 ps later on the mean), the model's pd sweep of 13 cycles placed by the deck itself, the mux deck's Newton tolerances (4 to 11% fewer iterations, margins within 0.052 ps) and the fine deck's band input without breakpoints (6 to 7% fewer). By the run's own records the ngspice processes of the loop, agree and model benches and the fault's reruns took 161.4 CPU-minutes (196.5 before), of them the transistor runs 118.4; the deck runs of fine, mux, line and div took 38.7, 63.3, 7.1 and 2.5 minutes of wall. Not taken: a looser reltol in the mux deck (margins moved up to 0.106 ps, and more iterations at ss), the line deck's shorter segments (table entries moved by up to 0.49 ps), larger time steps anywhere (edges moved by up to 1 ps). What is left is the same: fewer transistor cycles (the agree window, which waits on the period path's limit cycle) and device evaluation, 90% of every deck's time.
- The sign-off run of commit 996b9ea (`.ci/run` on a clean clone, empty HOME, nothing else running on the 8 cores; tracking's rise sample, the agree window 8 + 53 cycles at every corner, the logic's new benches; the flow bench out of the configuration for its own cost, 50.8 CPU-minutes): green, SIGNOFF OPEN (21 of 38 rows, faults 1 of 2), 52.5 minutes wall (3152 s) and 257.4 CPU-minutes (255.7 user, 1.6 system, the `times` line): 17.4 over. By the runs' own records (cpu.txt): the loop bench 84.9 CPU-minutes (insertion runs 916 / 947 / 906 s at tt / ss / ff for 63 cycles, 14.4 to 15.0 s a cycle; step runs 495 / 523 / 482 s), the agree bench 59.2 (its transistor runs 888 / 932 / 932 s for 8 + 53 cycles, 14.6 to 15.3 s a cycle, against 12.0 to 11.6 in the run of commit 36a715e and 11.5 in a bench run at tt at a 1-minute load of about 10), the model bench 14.2, the model fault's reruns 12.9 (three whole reruns, 7.0 in the run of 36a715e); the decks' wall 40.5 (fine), 68.3 (mux), 7.2 (line) and 3.5 (div) minutes, 5 to 8% over the run of 36a715e. The agree window's 96 fewer transistor cycles saved about 22 CPU-minutes at that run's cost a cycle, and a cycle cost 20 to 25% more in this run, on the same decks: the machine's own speed moves a run's CPU by more than the margin that is left, so the budget is not met by this run, and the row stays. Left: the loop bench's two runs (63 + 35 cycles a corner), the mux bench (12 runs) and the block decks that each of the model, loop and agree benches makes again (about 11 CPU-minutes each).
