# calc_x: slow-corner setup after the pipeline, three forms of its last stages

- Symptom: with calc_x and d_start as pipelines (no multicycle path left), the flow's setup slack at the slow corner read +0.0014 ns on the tree of commit 4bb686f (`make flow FLOW_CORES=2`), then -0.1709 ns on commit c1f698a's tree (`make flow FLOW_CORES=6`: calc_x's mend of a negative cell added two compare-and-subtract steps to stage 3), the worst path x_sel -> m1g[2], 45 cells.
- Cause: stage 3 (the cell inwards near an end, the clamps, and the mend's two steps one after the other) was worked out behind the select of d's last bit, so x_sel, set at d's decision one edge before X is taken, ran through stage 3's adders and compares and m1's Gray code in one logic clock.
- Attempt 1 (commit 6aa3b07): stage 3 for each result and the select after it: -0.2150 ns, the worst path now CPC's copy c_r -> stage 3 (the mend's two steps in series) -> f1.
- Attempt 2 (commit a8f9a3c): the mend's two steps at once (both differences, em - c and em - 2c, in parallel) at the end of stage 2, stage 3 as before the mend: -0.0207 ns, the worst endpoints stage 2's own flops (-20.7 to -15.2 ps: c_r through the sixteen products and compares of the cell count k) and the set path follower's threshold thr_hi[12] (-14.8 ps). Both attempts: the logic bench the same line for line, calc_x_tb at every input (10485762 checks, 0 failed on commit a8f9a3c).
- Left: CPC's multiples (c j, j = 1..16) registered one stage ahead of stage 2, so that k comes from compares alone, and the follower's threshold path (rtl/set_follower.sv); rows setup_slow and bench_flow on signoff/pending.
