# Agree bench: the long window's transistor run stops at 31.180 ns

- Symptom: with the window that holds the period path's turn and one limit cycle (8 + 149 input cycles at tt_0p70V_25C and ss_0p665V_105C, model/agree.tcl on commit 09323f2), `tclsh model/model_bench.tcl agree C DIR` exited 1 at both corners: the transistor deck (model/decks/agree_loop.sp) stopped with "Timestep too small; time = 3.118e-08, timestep = 2.5e-24: trouble with node a.xdut.xlogic.alg_out#branch_1_1" (tt; branch_1_0 at ss), 113 cycles after the step, after 1515 s (tt) and 1474 s (ss) of CPU. A third run at ss with 0.15 fF on four stack middles (a scratch copy) stopped at the same time. The former 8 + 40 cycles end at 12.6 ns.
- Reading: 31.180 ns is the end of the 122nd input rise, a corner of the input's PWL; the node is a dac_bridge output of the logic. The three runs share no circuit event at that time, only the sources. Cause not proven.
- Attempt, the first input edge at 350.37 ps (commit a4ad6ae's model/agree.tcl), so no PWL corner lies on a whole picosecond of the co-simulation's grid: at tt and ss both runs stopped again at the end of the 122nd rise, now 31.1804 ns: the stop moves with the input's corner, so the grid is not its cause. The PWL alone into 50 ohm and 5 fF reads whole. The logic alone with the same sources ran 40 ns without a stop.
- Fix: none yet. The window holds the turn at the new level alone (agree_nturns = 0, model/agree.tcl: 8 + 77 cycles at tt and ss, 8 + 101 at ff, ending by the 110th rise); one whole limit cycle (agree_nturns = 2) waits for this stop to be understood; the first edge is back at 350 ps.
