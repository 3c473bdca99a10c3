# calc_x: slow-corner setup after the pipeline

- Symptom: with calc_x and d_start as pipelines (no multicycle path left), the flow's setup slack at slow read +0.0014 ns on commit 4bb686f, then -0.1709 ns on commit c1f698a (the mend of a negative cell added two compare-and-subtract steps to stage 3), worst path x_sel -> m1g[2], 45 cells (`make flow`).
- Cause: stage 3 (the cell inwards near an end, the clamps, the mend's two steps in series) sat behind the select of d's last bit, so x_sel ran through stage 3 and m1's Gray code in one logic clock; and the flow repaired against an SDC without the 5% derate that sign-off judges with.
- Attempt 1 (commit 6aa3b07): stage 3 for each result and the select after it: -0.2150 ns (CPC's copy -> stage 3 -> f1).
- Attempt 2 (commit a8f9a3c): the mend's two steps at once at the end of stage 2: -0.0207 ns (stage 2's flops, c_r through the cell count's sixteen products; the follower's threshold thr_hi[12] -14.8 ps). Both attempts: the logic bench the same line for line, calc_x_tb at every input (10485762 checks, 0 failed).
- Attempt 3 (commit 2d86c61): the 5% derate in sta/loquart.sdc, so that repair_timing repairs against what sign-off reads: `make flow FLOW_CORES=2`, setup +0.0629 / hold +0.0435 ns at slow, setup +0.4594 / hold +0.0162 ns at fast, 0 route violations. Met.
