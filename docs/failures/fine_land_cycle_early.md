# Fine landing: the fine code landed one input cycle before the select

- Symptom: in the loop bench at ss_0p665V_105C, on the strobe multiplexer's step m1 5 to 4 with f1 0 to 3, one high pulse grew to 58.1% (the fine code in) and the next ended 23 ps early (the select in): runts_transistors 41.28% (docs/failures/loop_coarse_step_runt.md). A transient at tt with clk_log falling between the multiplexer output's fall and the fine output's landed the fine bits at 503 to 507 ps and the selects at 652 to 654 ps: a 99.0 ps high pulse (39.6%); with clk_log falling earlier both landed on one edge (119.0 ps, 47.6%).
- Cause: two decisions for one landing. mux16's enable flop took clk_log at the multiplexer output's fall, fine_land's own enable flop at the fine output's fall, one fine-line delay (23 to 117 ps) later; a clk_log fall between the two enabled the fine code one input cycle before the select.
- Fix: one decision. mux16 puts out fen = en_all and a latch of en_all taken while its landing clock g is high; fine_land, with no enable flop, lands on the fine output's rise while fen is high, the same input edge. The mux bench makes this case in every band (clk_log falling 8 to 13 ps after the later multiplexer output's fall) and its post script fails a band where a fine bit changes before the measuring pulse (tests/mux_post.test).
- Run: the old cells under that bench (tt_0p70V_25C, 25 C, bare ngspice) failed in band 0, "fine bit a_fl1 changes before the fine output's edge", the fine bits landing one input cycle (200 ps) before the selects; the new cells land both codes of both multiplexers on the measuring pulse in every band of every run (docs/design.md, Multiplexer timing rule).
