# Agree bench: the long window's transistor run stops at 31.180 ns

- Symptom: with the window that holds the period path's turn and one limit cycle (8 + 149 input cycles at tt_0p70V_25C and ss_0p665V_105C, model/agree.tcl on commit 09323f2), `tclsh model/model_bench.tcl agree C DIR` exited 1 at both corners: the transistor deck (model/decks/agree_loop.sp) stopped with "Timestep too small; time = 3.118e-08, timestep = 2.5e-24: trouble with node a.xdut.xlogic.alg_out#branch_1_1" (tt; branch_1_0 at ss), 113 cycles after the step, after 1515 s (tt) and 1474 s (ss) of CPU of the ngspice process (1-minute load 5 to 8 on the 8 cores, other work beside them). A third run at ss with 0.15 fF of wire on the four stack middles of park_gate and pd_sel that have none (nor_m, nand_m, na_m, nb_m; a scratch copy of the circuits, not committed) stopped at the same time (branch_1_2). The former 8 + 40 cycles end at 12.6 ns and never reached it.
- Reading: 31.180 ns is the end of the 122nd input rise (counting from 1), a corner of the input's PWL; the last time points before it were 31.1650 (the rise's start), 31.1700 and 31.1780 ns, and the step to the corner failed. The three runs have different device models, supplies and logic clock-to-output (45.3 ps at tt, 63.2 ps at ss), so their circuits share no event at that time: only the sources do. Every corner of the PWL lay on a whole picosecond (first edge at 350 ps, 15 ps edges, half periods of 125 and 127.5 ps, periods of 250 and 255 ps), the time grid of the logic's co-simulation (`timescale 1ps/1ps` in rtl/, Icarus through d_cosim); the node named is a dac_bridge output of the logic. Cause not proven: a logic event and a source corner within a rounding of each other is the reading that fits all three runs, and no run isolated it (the logic alone with the same sources and a clk_log pulse, in bare ngspice, ran 40 ns without a stop).
- Tried: the first input edge at 350.37 ps (commit a4ad6ae's model/agree.tcl), so that no corner of the PWL lies on a whole picosecond; the model's run took the same input. At tt and ss both runs stopped again at the end of the 122nd input rise, now 31.1804 ns ("time = 3.11804e-08", branch_1_1 and branch_1_0), after 31.1744 ns: the stop moves with the input's corner, so the picosecond grid is not its cause. The input's PWL alone (its 157 rises, in bare ngspice into 50 ohm and 5 fF) reads whole, so the source is not cut short. Left: what in the dll or the logic turns the 122nd rise's corner into a stop at two corners whose period path codes there differ (41 at tt, 25 at ss).
- Fix: none yet. The bench's window holds the turn at the new level alone (agree_nturns = 0, model/agree.tcl: 8 + 77 cycles at tt and ss, 8 + 101 at ff, ending by the 110th rise), and one whole limit cycle (agree_nturns = 2) waits for this stop to be understood; the first edge is back at 350 ps.
