# Fine landing: the fine code landed one input cycle before the select

- Symptom: in the loop bench at ss_0p665V_105C, on the strobe multiplexer's step m1 5 to 4 with f1 0 to 3, one high pulse grew to 58.1% (the fine code in), the next rise came 18 ps late and that pulse ended 23 ps early (the select in): runts_transistors 41.28% (docs/failures/loop_coarse_step_runt.md). A transient at tt with taps 3 to 4 about 19 ps apart and the fine code 8 to 2, clk_log falling at 301 ps, between the multiplexer output's fall at 270 ps and the fine output's at 331 ps, landed the fine bits at 503 to 507 ps and the selects at 652 to 654 ps: the fine output's high pulse was 99.0 ps (39.6%); with clk_log falling at 216 ps both landed on one edge (119.0 ps, 47.6%).
- Cause: two decisions for one landing. mux16's enable flop took clk_log at the multiplexer output's fall, fine_land's own enable flop at the fine output's fall, one fine-line delay (23 to 117 ps) later; a clk_log fall between the two enabled the fine code one input cycle before the select.
- Fix: one decision. mux16 puts out fen = en_all and a latch of en_all taken while its landing clock g is high: fen rises on the landing pulse that lands the select and falls with en_all at clk_log's rise. fine_land has no enable flop of its own: it lands on the fine output's rising edge while fen is high, which is the same input edge (the fine line's delay is shorter than a period). The mux bench now makes this case in every band: clk_log falls about 10 ps after the later multiplexer output's fall on the band's first pulse, before the fine outputs fall, and its post script fails a band where the fall is not there and one where a fine bit changes before the measuring pulse (tests/mux_post.test).
- The bench's first placement of the fall, about 20 ps after the multiplexer outputs' fall (17 and 25 ps before the fine outputs' fall at tt), did not show the old fault: the old fine flop did not take so late a fall, and both codes landed on the measuring pulse. With the fall 8 to 13 ps after the later multiplexer output's fall (the bench as it is), the old cells (mux16 and fine_land of the commit before this change, under the bench with their old ports; tt_0p70V_25C, 25 C, bare ngspice) failed the post script in band 0: "fine bit a_fl1 changes before the fine output's edge": clk_log fell at 413.9 ps, 12.3 ps after multiplexer B's output fell and 32.7 ps before fine output A fell; A's fine bits landed at 619.6 to 625.6 ps, on the second pulse, and its selects at 714.2 to 716.3 ps, on the measuring pulse, one input cycle (200 ps) later. The new cells land both codes of both multiplexers on the measuring pulse in every band of every run of the bench (docs/design.md, Multiplexer timing rule).
