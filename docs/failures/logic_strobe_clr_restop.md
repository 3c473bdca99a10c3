# Logic: the strobe clear lost when the reference stops again soon after lor falls

- Symptom: tests/cases/strobe_clr_tb.sv (tt, 4.0 GHz, make rtl-test) on the tree before the repair (ab1a464): 148 passed, 23 failed. With 0, 1 or 2 clk_log edges between lor's fall and a second stop of the input, and for bursts of 24 to 136 input cycles of reference between two stops, strobe_en stayed 1 after lor rose again and through the stop; with 0 edges the sequencer never saw the second loss (the lock flag not cleared at the restart).
- Cause: strobe_clr_n = rst_v[7] & ~(lor & ~restarted); restarted is lor through three clk_log flops, which cannot follow lor's fall while clk_log is stopped, so it stood at 1 when lor rose again, and lor_l with it.
- Fix: lor's three flops into clk_log are reset while lor_hd (lor one clk_hk cycle later) is 0, so restarted is 0 at every rise of lor (rtl/loquart_ctrl.sv; docs/design.md, The strobe clear after a short restart). The same bench: 171 passed, 0 failed; make logic-bench the same output line by line, make reset-bench unknown_outputs 0.
