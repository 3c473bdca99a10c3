# model bench: the block measurements took over 4 minutes a corner

- Symptom: the model bench's block measurements (eleven ngspice runs of model/decks, one at a time) took 346, 410 and 307 s of ngspice at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C in the sign-off run at commit 3f03a8d, against an aim of about 4 minutes for the bench; the eight line-deck runs were nine tenths of it (35 to 55 s each at tt), the pd deck 17 s, div 7 s, strobe 1.5 s.
- Cause: as in the line bench (docs/failures/bench_time_step.md), ngspice runs the line deck at its largest step, 1 ps, throughout, with about 3 Newton iterations a time point on 4983 equations, and the device model's load is nine tenths of the time (ngspice's rusage in band 0 at tt: 2216 iterations, 626 time points, 20.4 of 22.9 s in matrix load); the pseudo-transient operating point, 300 ps at 2 ps steps, took about 400 of those iterations in every band. The pd deck runs 7.3 ns at 1 ps.
- Fix: the line deck at 1.5 ps steps with reltol 3e-3 and vntol 1e-5, its optran 200 ps at 4 ps steps; the pd deck at 1.5 ps with the same tolerances. Band 0 at tt: 1419 iterations in place of 2216. The line decks of bands 0 and 7 of that sign-off run, run again at each corner with the change: no delay moved by more than 0.141 ps (t_vdc0_r at ff). Not taken: 2 ps steps (t_vdc0_r 0.281 ps later at ff band 0, near the 0.3 ps that the comparison below allows); abstol 1e-10 and vntol 1e-4 (2% fewer iterations or less).
- Time, old and new decks run side by side in copies of the tree on the shared machine (`signoff sim signoff/loquart.toml model --corner CORNER`, one ngspice run each at a time, the bench's own note "block measurements: N s of ngspice"): tt 392 s before, 256 s after (234 s in a second run of the new decks); ss 444 s before, 300 s after; ff 323 s before, 201 s after: a third less. The model's own runs (about 30 s of ngspice) are not touched.
- Delay table (delays.tcl, 149 figures: scalars, per band, per fine code), before against after, each figure within 0.3 ps or 1% asked: at every corner all 149 are; the largest change is 0.152 ps (t_fine2_r at ss), and the one over 1% is pd_offset, 0.041 ps at tt and 0.027 ps at ff, under a tenth of the pd deck's own 0.52 ps vernier step. The strobe, div and Liberty figures did not move (those decks are unchanged). The model's figures at tt: min_pulse_pct 47.74 before, 47.70 after; lock_cycles 481, lor_flag_hk_cycles 4, lor_parked_low 1, relock_cycles 53, edge_errors 0, below_range_flag 1 both times; at ff min_pulse_pct 46.67 before, 46.65 after, the others equal.

Largest change of each figure over its band or code list, after less before, in ps (and as a share of the figure before), from the side-by-side runs above:

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C |
|---|---|---|---|
| t_rx_r | +0.023 (0.23%) | +0.033 (0.26%) | -0.005 (0.06%) |
| t_rx_f | +0.006 (0.06%) | +0.018 (0.15%) | +0.001 (0.01%) |
| t_cdc_r | +0.064 (0.27%) | +0.037 (0.11%) | +0.120 (0.63%) |
| t_cdc_f | +0.063 (0.25%) | +0.039 (0.11%) | +0.084 (0.42%) |
| t_vdc0_r | +0.067 (0.28%) | +0.053 (0.17%) | +0.141 (0.74%) |
| t_vdc0_f | +0.065 (0.26%) | +0.040 (0.12%) | +0.084 (0.42%) |
| tau_r | -0.064 (0.19%) | -0.122 (0.25%) | -0.035 (0.14%) |
| tau_f | +0.025 (0.12%) | +0.016 (0.06%) | +0.028 (0.19%) |
| t_hb_r | -0.034 (0.41%) | -0.023 (0.11%) | -0.031 (0.26%) |
| t_hb_f | -0.026 (0.23%) | -0.020 (0.13%) | -0.030 (0.29%) |
| t_mux1_r | -0.031 (0.09%) | -0.025 (0.05%) | -0.011 (0.04%) |
| t_mux1_f | +0.071 (0.23%) | +0.047 (0.10%) | +0.069 (0.29%) |
| t_mux2_r | -0.015 (0.04%) | -0.034 (0.07%) | +0.012 (0.04%) |
| t_mux2_f | +0.054 (0.17%) | +0.040 (0.09%) | +0.074 (0.31%) |
| t_fine1_r | -0.096 (0.10%) | -0.130 (0.10%) | -0.082 (0.11%) |
| t_fine2_r | -0.111 (0.12%) | -0.152 (0.12%) | +0.066 (0.33%) |
| t_fine1_f | +0.038 (0.14%) | +0.022 (0.06%) | +0.051 (0.25%) |
| t_fine2_f | +0.061 (0.24%) | +0.053 (0.15%) | +0.078 (0.40%) |
| t_set | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_reset | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_setq | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_resetq | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_pgs | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_pgr | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| w_set | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| w_reset | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| pd_offset | +0.041 (2.29%) | -0.005 (0.23%) | +0.027 (1.85%) |
| t_pd_r | +0.023 (0.11%) | +0.004 (0.01%) | +0.048 (0.31%) |
| t_pd_f | +0.003 (0.01%) | -0.001 (0.00%) | +0.037 (0.20%) |
| t_div_r | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_div_f | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
| t_land | +0.013 (0.06%) | +0.001 (0.00%) | +0.042 (0.25%) |
| t_logic | +0.000 (0.00%) | +0.000 (0.00%) | +0.000 (0.00%) |
