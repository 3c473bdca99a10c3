# Loop bench: the step run too short by the multiplexer rule's wait from reset

- Symptom: the loop bench at tt_0p70V_25C on commit 6db1670 (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C --out build/signoff/loop_tt`) failed: "loop: step run: meas::loop_figures_unpark: the set path settled at input cycle 25.00, inside the last 16 cycles (from 17.00)". The step run (34 cycles) made its coarse step down at input cycle 20, not at the first logic clock (3.55): rule_wait rose at 3.54. The insertion run gave placement_err_ps 5.400, min_pulse_pct 47.90.
- Cause: the multiplexer rule (rtl/mux_rule.sv, OWN_EDGE 1) reads the TDC word q_s, which rtl/period_encode.sv holds at 0 from reset for two clk edges; with zeros the rule's indices agreed only by accident, so the step waited two updates. The run length counted one update of wait.
- Attempt 1 (commit 53bff9d): lstate::loop_cycles counts SYNC = 2 logic clocks in the step run, 42 cycles; the step cut no pulse below the tracking's own (119.1 ps, 47.6%).
- Attempt 2, the pipelined logic (rtl/calc_x.sv, rtl/step_cand.sv), 55 + 42 cycles: the insertion run settled at 44.00 inside the window from 38.00, the step run at 33.00 (from 25.00): lstate::loop_cycles counted no clock between a decision and its code. Fix: a PIPE term of one logic clock and a second spare cycle: 63 and 51 cycles (model/lockstate.tcl, tests/lockstate.test).
- Attempt 3 (commit 474cbe8): the track preset fills the synchroniser, the rule's copy and the follower's first stage with the model's TDC word (rtl/loquart_ctrl.sv); no rule's wait, 35 cycles; lstate::word_check fails the bench unless the transistors' TDC reads the preset. `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`: the step (7, 0) to (6, 4) at input cycle 12.00, settled at 17.00, locked 1, min_pulse_pct 48.78, edge_errors 0, words 0x1fc0 as the model's; 347 s of CPU.
