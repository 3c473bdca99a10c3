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

## Each bench its own blocks: the line deck in one transient

- Symptom: with the shared block table gone (benches share no results and write no cache: docs/failures/model_shared_table_key.md), the model, agree and loop benches each measure the blocks at their corner, three times a corner in a sign-off run, against an aim of 3 minutes a corner for the measurements. Before the change the measurements took 379 / 483 / 406 s at tt / ss / ff (`signoff sim signoff/loquart.toml model --corner C` on commit ac20e13, two corners side by side, the bench's note), nine tenths of it the eight line-deck runs, each with its own operating point and a run length sized from the band above it and fine code 15 (band 7 a fixed 1.4 ns).
- What was done (model/decks/line.sp, model/model_bench.tcl): one operating point and one transient for the eight bands. A sequencer of XSPICE gates in the deck's sources (the bench's stimulus, read through adc bridges that load nothing) times each band by the circuit's own edges: the pulse falls when t6 rises, the band steps when the line's measured nodes are low again, the fine codes when the fine lines' outputs are, with the next pulse already in the line; the run stops after band 7 (`stop when`; the bench checks that the stop condition, and only it, ended the run). The strobe path left the line deck for a strobe deck of its own (a pulse that waited for the feedback path's fall added about 120 ps to every segment). No figure is measured twice: the strobe path comes only from the strobe deck, the detector's decision only from the pd deck.
- Run length and cost, the line deck against the eight runs it replaces, at tt_0p70V_25C: 4.41 ns simulated (segments 371 to 578 ps, input rise to the next) against 6.42 ns and eight operating points; 9776 transient iterations at 2943 time points against 13221 over the eight runs; but more equations (the dll's loads: about a quarter more devices), so each iteration costs more. Run side by side on this machine at one time (21:48 to 21:56 UTC, load average 9 to 11 on 8 cores): the line deck 390 s, the eight old runs 487 s (their wall times summed). The pulse's width: with the fall on t4 (4 cells) tau_f of band 7 came out 0.375 ps short of the old deck's at tt (its falling edge follows the rising one too closely); on t6 (6 cells) every line figure is within 0.15 ps.
- What did not come down: the block measurements as a whole took 633 s at tt in `signoff sim signoff/loquart.toml model --corner tt_0p70V_25C` (load average 11 to 14, two of this bench's runs side by side with four or more of other work): the line deck 404 s, the pd deck (now two copies of the detector, 24 vernier cycles) about 140 s, strobe, land, div and dff decks about 90 s together. The 3-minute aim is not met on this machine as it was loaded; the line deck's ngspice time is about 0.8 of what it replaced, run side by side, while it carries the dll's loads, and the pd deck's is several times the old one's (two copies, 24 cycles; the old deck's 36 cycles of one copy took 17 s). The whole model bench took 664 s at tt (block measurements, model generation, the four model runs of 23.5 s of ngspice).
- Not tried: fewer equations (every device of the deck loads a measured node, as in the dll); a longer step (2 ps moved t_vdc0_r by 0.28 ps, see above); the multiplexers on earlier taps (their edges would end sooner, but the taps 8 and 9 are the ones measured until now).

Table entries, this change against commit ac20e13's table (the same corner, `signoff sim signoff/loquart.toml model --corner C` for both; largest difference over each list, new less old, ps). The entries of blocks and loads that only the speed-up touches stay within 0.15 ps but for the band 7 and band 0 entries named below the table; the others moved by the change of what is measured (the dll's loads on the fine lines and the detector, the park gate in the strobe path, the detector's offset taken at its selects' inputs, mux16's own landing latches, the kit's flip-flop simulated at the corner):

| entry | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | why it moved |
|---|---|---|---|---|
| t_rx_r / t_rx_f | +0.040 / +0.044 | +0.034 / +0.030 | +0.077 / +0.064 | |
| t_cdc_r / t_cdc_f | -0.012 / -0.003 | -0.003 / +0.001 | -0.034 / -0.004 | |
| t_vdc0_r / t_vdc0_f | -0.105 / -0.093 | -0.118 / -0.109 | -0.105 / -0.082 | ck_tdc drives the detector's clock select, no fo1_dummy |
| tau_r / tau_f | -0.103 / +0.077 | -0.143 / +0.431 | -0.077 / -0.194 | |
| t_hb_r / t_hb_f | -0.023 / +0.144 | -0.059 / +0.523 | +0.020 / -0.291 | |
| t_mux1_r / t_mux1_f | -0.090 / +0.133 | -0.109 / +0.104 | +0.195 / +0.017 | |
| t_mux2_r / t_mux2_f | -0.083 / +0.075 | -0.118 / -0.309 | +0.167 / -0.047 | |
| t_div_r / t_div_f | 0.000 / 0.000 | +0.000 / +0.000 | +0.000 / +0.000 | |
| t_fine1_r / t_fine1_f | +6.433 / +2.394 | +7.025 / +3.916 | +5.456 / +1.851 | the dll's loads on fo1 (fine_land's clock, the detector's clock select) |
| t_fine2_r / t_fine2_f | +6.019 / +4.154 | +5.926 / +4.834 | +5.594 / +3.799 | the dll's loads on fo2 (fine_land's clock, the data select, fo2_dummy) |
| t_set / t_reset | +13.825 / +12.332 | +18.673 / +16.547 | +10.840 / +9.801 | the park gate between the latch and out_drv; fo1's loads; codes 0, 8, 15 |
| t_setq / t_resetq | +2.340 / +2.381 | +3.154 / +2.972 | +1.831 / +2.033 | fo1's slower edge; strobe_fb on q |
| pd_offset | -3.228 | -5.313 | -2.300 | taken at the selects' inputs, the mean of code 0 band 0 and code 15 band 7 |
| t_pd_r / t_pd_f | +1.110 / +0.374 | +1.362 / +0.531 | +0.976 / +0.270 | q into a flop's input pair (n and p) as in the dll |
| t_land | -13.669 | -19.376 | -9.651 | mux16's landing latches in place of the saff's clock to output |
| t_logic | -3.404 | -9.681 | -1.388 | the kit's flip-flop simulated at the corner in place of the Liberty's own corner |
| t_fb_r / t_fb_f, t_fland | new: 61.341 / 60.731, 47.018 | new: 85.472 / 84.041, 95.974 | new: 46.820 / 46.408, 36.441 | measured blocks that the model stood in for |

The three entries over 0.15 ps that the speed-up alone moved are band 7's falling edges at ss_0p665V_105C: tau_f +0.431, t_hb_f +0.523, t_mux2_f -0.309 ps. There the old deck's pulse was 250 ps (5.3 tau of band 7), the new one's the receiver, cdc and six cells, about 330 ps: the falling edge follows a wider high phase, and a line of switched MOS loads remembers it (the same effect, the other way, as the 0.375 ps of the t4 trigger at tt). At ff_0p735V_m20C four entries are 0.15 to 0.3 ps off: band 7's tau_f -0.194 and t_hb_f -0.291 ps, where the old pulse was a fixed 250 ps (9.7 tau) and the new one about 185 ps (the same memory of the high phase, the other way), and band 0's t_mux1_r +0.195 and t_mux2_r +0.167 ps, not explained here (band 0's old and new pulses are within 3 ps of each other; the taps now carry tap_dummy and the detector's select in place of its saff). The figures of the tt and ss columns are from the runs on commit e6b73e8; the line deck's operating point and its stop flag changed after them (docs/failures/model_line_op_ff.md), the ff column is from commit a97620c.
