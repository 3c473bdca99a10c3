# The landing phase's logic against setup at the slow corner

- Symptom: with lph_ctrl in the logic, the flow bench's setup slack at slow went from +0.0629 ns (commit 2d86c61) to -0.1374 ns (`make flow FLOW_CORES=1` on commit 25eebb2), the worst endpoints u_lph.run_n and u_lph.lph.
- Cause: in one logic clock lph_ctrl ran the bubble filter's output through three priority searches for the word's first transitions, the two runs' difference, the verdict and its run counter (1.84 ns at SS against 1.6); and lph's update waited for codes_still, the next state's codes compared with the present, through the whole next-state logic of the sequencer.
- Attempt 1 (commit b194d45): two registered stages in lph_ctrl (the word, then its transitions): -0.1222 ns at u_lph.lph (`make flow FLOW_CORES=2` on commit 1058280), now through codes_still, and the compare's load put the sequencer's m2g at -37.8 ps.
- Attempt 2 (commit 2a8d666): no codes_still; lph may change at an edge that moves a code, and lph_pend (from lph_ctrl's flops) makes the multiplexer rule ask a step of both phases at that edge (rtl/step_cand.sv): setup +0.0631 / hold +0.0486 ns at slow, +0.4789 / +0.0193 ns at fast, 0 route violations (`make flow FLOW_CORES=2` on commit 2a8d666). The logic bench the same (failures = 4 in the listed case, 133 cases, lock_cycles 501); the mutation run the same (every mutant caught but rule_skip_down).
