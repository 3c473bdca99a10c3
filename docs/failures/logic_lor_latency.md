# Logic: loss of reference flagged at up to 39.63 ns

- Symptom: lor rose at the fourth housekeeping edge after the last count change (the fifth where the first synchroniser flop resolved the changing bit the old way); over 120 stop phases of the input the flag came 39.63 ns after the last input edge at worst, against the specification's 4 housekeeping cycles (40 ns), and lock_detect's comment said "the third or fourth" edge.
- Cause: one synchroniser on the rising edge of clk_hk: the final count is seen up to 10 ns after it changes, and two flops and the comparison add three more edges.
- Fix: the Gray count is sampled on both edges of clk_hk (a second two-flop synchroniser on the falling edge); lor is set at the first rising edge at which either chain is still, and cleared when both have moved. Within 35 ns of the last count change (the header of rtl/lock_detect.sv). The logic bench sweeps the stop phase over 24 points across 10.5 ns of clk_hk: 24.12 to 34.62 ns after the last input edge (`make logic-bench`, case lor_tt_4p0), judged against 40 ns and 35 ns; mutant lor_one_chain (the falling-edge chain ignored) is caught by that sweep.
