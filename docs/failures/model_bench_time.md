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

## Only the blocks each figure reads, the line deck's operating point, shorter pd and div sweeps

- Symptom: in the sign-off run of commit 453098b the model bench took 478 to 524 s a run, its block measurements about 400 to 470 s (the line deck about 327 s at tt, the pd deck about 140 s); each of the model, loop and agree benches makes them, three times a corner. Run again on commit 62c340a (`signoff sim signoff/loquart.toml model --corner C`, the bench cut after its table, load average 5 to 11 on the 8 cores): block measurements 586 / 586 / 480 s at tt / ss / ff, of them the line deck 400 / 435 / 319 s, the pd deck 123 / 122 s (tt / ss), land 24 to 31, strobe 18 to 19, div 13 to 14, dff 3 to 4 s.
- Causes found: (1) the line deck built both whole mux16 cells (441 devices each, 381 of them the landing cell, which no figure of this deck reads) and the whole coarse line (16 cells) where the figures read cdc_out, t8 and t9; (2) its operating point, `optran 1 1 1`, tried the direct iteration, gmin stepping and source stepping, which all failed at tt before the pseudo-transient found the point: a 150 ps cut of the deck spent about 65 s on its operating point; (3) the pd deck's vernier ran 24 cycles of which the decision's bracket uses two and the proc's check three either side; (4) the div deck ran 22 input cycles for two clk_log rises and a fall.
- What was done (model/decks/line.sp, pd.sp, div.sp, model/model_bench.tcl): the line deck builds cdc and cells 1 to 10 (t10 with tap_dummy, the next cell's load, as the dll puts on t16; taps t11..t16 held at vss at the TDC's d pins and the multiplexers' inputs, low at both of ck_tdc's edges in the whole line too), each multiplexer's data path (mux16_path: mux16 split into mux16_path and mux16_land in commit b8f505e, no device changed) with the parts of its landing cell that load timed nodes: the selected section's four landing latches (transparent, as in reset), on out the landing enable flop's clock input (its inverter and four clocked gates), on ck the landing clock's aoi input; the operating point by the pseudo-transient alone (`optran 0 0 0 1p 300p 200p`, the same pseudo-transient that had found it after the failed stepping); the pd sweep 16 cycles from about 4 ps before the clock (the 24-cycle sweep's cycles 4 to 19: at tt, ss and ff the decision lay between its cycles 8 and 14, so at least 4 readings stay either side); the div deck 14 cycles (every clk_log edge after the reset came at the same delay to 0.001 ps in the 22-cycle run). A conditioning pulse before segment 0 (row model_line_first_segment) was built and left out: it added one band-0 segment, about 250 time points (8% of the line deck), and its sequencing failed at ss (below; docs/failures/model_line_op_ff.md).
- First attempt, not kept: the data paths alone, the landing cell's loads left off (ck open, selects at the rails): t_mux1 and t_mux2 came out 2.0 to 2.5 ps fast at tt and ff (7 to 8%): mux16_land's enable flop and its inverter put 6 fins of gate on out, as much as the fine line's input, and the combiner drives it weakly. With those gates and the latches back, every multiplexer entry is within 0.16 ps (0.5%) of commit 62c340a's at tt.
- Met on the way, the conditioning pulse's sequencing: with the code counter's start taken as a level (fine line 1's output high and the second pulse started), at ss_0p665V_105C the conditioning pulse's fine output was still high when segment 0's pulse started (fo1 falls 64 ps after t9, the lead is 40 ps), so the code counter stepped during segment 0 and every segment ran the next one's codes (the pd deck's sweep, placed from them, then missed its decision point: "16 cycles read the new level and 0 the old"). As a flop on fine line 1's rise (also 1 ps after it) the counter still stepped 7 ps after segment 0's rise of fine line 1, cause not found. The bench now checks each segment's fine codes from the fine line's input rise to its output's fall (blk::segment_code), which caught the second fault, so that a sequencing fault fails the run instead of moving the table; the conditioning pulse is out of the deck.
- Result (commit fb3c7f8's tree; `signoff sim signoff/loquart.toml model --corner C`, tt and ss side by side from 04:30 UTC, ff after them; load average 9.7 to 13.6 on the 8 cores, other work beside them), against commit 62c340a's runs of the first bullet (load 1.4 to 11, the block measurements only):

| | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | aim |
|---|---|---|---|---|
| block measurements, s, commit 62c340a | 586 | 586 | 480 | |
| block measurements, s, now | 447 | 505 | 279 | 180 |
| of them line / pd / strobe / land / div / dff, s, now | 296 / 75 / 26 / 26 / 13 / 6 | 384 / 65 / 18 / 21 / 10 / 3 | 179 / 51 / 17 / 20 / 8 / 2 | |
| whole bench (model-rtl, blocks, model, figures), s, now | 475 | 534 | 309 | 300 |
| line deck devices / transient iterations / time points, commit 62c340a | 2484 / 9697 / 2931 | 2484 / 11820 / 3854 | 2484 / 8536 / 2393 | |
| the same, now | 1674 / 9756 / 2931 | 1674 / 11941 / 3855 | 1674 / 8434 / 2391 | |

  So the line deck does two thirds of the device evaluations it did, without the 65 s of failed operating-point methods; the pd deck 2/3 and the div deck 0.64 of their simulated time. The wall times above were taken on a machine loaded more than for commit 62c340a's runs and do not show the whole of it: the aims of 3 minutes for the blocks and 5 for the bench are not met at any corner on this machine as it was loaded (at ff the bench took 309 s).
- Table entries, now against commit 62c340a's (the same corner, largest difference over each list, now less before): every entry within 0.15 ps or 1% at tt and ff; at ss all but t_hb_r, -0.183 ps (1.07%) in band 4. Beyond that, moved by the loads made the dll's: t_fland -0.900 / -1.434 / -0.629 ps at tt / ss / ff (the land deck's fo now drives the data select and, behind it, the detector's saff, as fo2 in the dll, where a saff's d pin stood); t_div_r +1.827 / +2.309 / +1.533 and t_div_f +1.538 / +1.931 / +1.394 ps (clk_log into both multiplexers' clk_log pins, 4n + 4p fins, where 2 nmos fins stood); pd_offset -0.112 / -0.268 / -0.171 ps (the doubled wire on vdc's outputs left out, the clock's edge and with it the vernier's points move by up to 0.27 ps, and the offset is the middle of two points 0.5 ps apart: within the vernier's resolution; at ff copy b's reading moved by one point, -0.42 ps); t_hb_r at ss, the half-cell pair's load 100 fins and without its doubled wire, as ck_tdc's in the dll. Not explained: t_land at ss_0p665V_105C, 18.219 ps against 13.414 ps: the first landing (tap 8 to 9) reads 21.160 ps against 11.552 ps, the second 15.277 ps both times. The land deck of this run with only the old load on fo put back (a saff's d pin), in bare ngspice: 11.552 ps exactly; with the dll's load the multiplexer's output rise that the select lands on comes at 301.9 ps (308.1 ps with the old load) and the select at 323.0 ps (319.7 ps). At tt and ff t_land is the same to 0.001 ps.
- The model's rows, now: lock_cycles 420, lor_flag_hk_cycles 4, lor_parked_low 1, relock_cycles 56, edge_errors 0, below_range_flag 1 at every corner (as before); min_pulse_pct 48.83 / 49.32 / 48.80 % at tt / ss / ff (the sign-off run of commit 453098b: 48.82 to 49.5 %).
- Not tried, for the next step: the TDC's flops on the taps that are not built (t11..t16: 198 devices, 12% of the line deck) as clock-pin loads only, which would move t_vdc0 by what a MOS capacitor differs from a saff's clock pin; the lead of 40 ps (4% of the line deck's time at 20 ps); the agree deck's operating point (model/decks/agree_loop.sp, `optran 1 1 1 1p 1n 500p`: at tt_0p70V_25C the direct iteration, gmin and source stepping all failed before its 1 ns pseudo-transient of the whole dll, as in the line deck; `optran 0 0 0` would give the same point there and was not run at ss and ff).

## The flops and the divider as far as their pins reach, a 16-cycle pd sweep, only the written vectors kept

- Symptom: on commit 2959f75 `signoff sim signoff/loquart.toml model --corner C -j 1` took 442 / 491 / 416 s of block measurements at tt / ss / ff (line deck 260 / 308 / 208 s, pd deck 119 / 126 / 141 s, strobe 21 / 21 / 20, land 27 / 20 / 34, div 9 / 9 / 8, dff 4 / 4 / 2; the bench's note, wall time of each ngspice run) and 475 / 526 / 443 s for the whole bench (466 / 515 / 431 s of user CPU, `/usr/bin/time -v`); tt and ss side by side from a 1-minute load of 2.0, ff from 5.9. Aims: 180 s for the blocks, 300 s for the bench.
- Causes found: (1) the line deck's device evaluations are nine tenths of its time (ngspice's rusage at tt, of the deck with the TDC and divider below: matrix load 171.5 of 189.6 s of analysis, truncation 5.3 s, factor and solve 7.0 s) and 407 of its 1782 devices were parts of loads whose pins are two or more stages away: the TDC's output latches and the logic loads on q0..q15 and early (no figure reads q), the divider's stages 2 and 3 (held by q1_b while rst_n is low), six identical TDC flops on taps held at vss; (2) ngspice kept every node of every deck at every time point; (3) the pd deck's 32 vernier cycles, of which the decision's bracket uses two and blk::pd_figures three either side.
- What was done (model/decks/line.sp, pd.sp, every deck's .save, model/model_bench.tcl, blk::pd_start in model/blockmeas.tcl): the line deck builds the TDC's flops and the detector's saff as saff_in (the saff's own devices from d and clk through the StrongARM latch, the output latch's gates on s_b and r_b as MOS capacitors), the six flops of taps t11..t16 as one saff_in of six times every fin and wire, the divider as its reset inverter and first stage (tspc_div8_in): 1375 devices in place of 1782 (counted with the deck's subcircuits expanded); tests/model.test checks that both subcircuits hold their cells' own devices and sizes. Every deck saves only what it writes. The pd sweep runs 16 cycles, each copy's start moved from the former placement by a whole number of 0.5 ps steps (so that the same points are read), from a fit of the decision points of the 32-cycle sweep at tt, ss and ff against t_fine2_r and t_vdc0_r: the decision lies 6.5 to 9.4 cycles into the 16 at the three corners (cycles 0 to 2 of copy b still settle, reading the new level far before the decision).
- Tried and not taken: a band step when the line alone is low (busy on t4, t6, t9, t10 and the half-cell pair, the codes on their own counter at the fine lines' fall, the next pulse 40 ps after the band step, so that a segment's fine line edges overlap the next one's line; bare ngspice, commit 2959f75's header and cells): 3038 in place of 3398 time points at tt, 4007 in place of 4473 at ss, and every table entry within 0.15 ps at tt and ff, but t_fine1_r at code 8 +0.277 ps and t_fine2_r at code 15 -0.224 ps at ss. Those are the segments after the largest code steps (7 to 8, 13 to 15), whose fine line rising edges came 136 ps sooner after the code step (229 to 487 ps after it at ss, 338 to 559 ps before): the fine lines' delay still depends on the time since the last code step and fall at some hundreds of ps. reltol 5e-3 in place of 3e-3: 2% fewer iterations at tt, every entry within 0.008 ps; not worth the looser tolerance. The land deck's operating point by the pseudo-transient alone (`optran 0 0 0`, as the line deck): 17 in place of 25 s of CPU at tt, entries within 0.01 ps at tt and ff, but at ss_0p665V_105C the first landing read 11.556 ps in place of 21.153 ps (t_land 13.416 in place of 18.215 ps; the second landing 15.277 ps both ways): the first landing after the operating point depends on how the point was found (source stepping as run, where gmin stepping fails), which is the t_land at ss that the section above could not explain. Which of the two first landings the dll's steady landing follows is left open; the deck is as it was.
- Result (commit fde8073, `signoff sim signoff/loquart.toml model --corner C -j 1`; tt and ff side by side from a 1-minute load of 6.0, ss after them from 5.9, other work on the machine beside them; wall of each ngspice run as the bench notes it, CPU of the whole bench from `/usr/bin/time -v`, user + system):

| | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | aim |
|---|---|---|---|---|
| block measurements, s, commit 2959f75 | 442 | 491 | 416 | |
| block measurements, s, commit fde8073 | 277 | 287 | 281 | 180 |
| of them line / pd / strobe / land / div / dff, s, commit fde8073 | 165 / 64 / 18 / 19 / 6 / 2 | 193 / 55 / 14 / 16 / 7 / 2 | 155 / 68 / 20 / 26 / 7 / 2 | |
| whole bench, s wall (CPU), commit 2959f75 | 475 (473) | 526 (523) | 443 (437) | |
| whole bench, s wall (CPU), commit fde8073 | 303 (303) | 314 (315) | 308 (306) | 300 |
| line deck transient iterations / time points (both commits) | 11181 / 3398 | 13769 / 4473 | 9677 / 2779 | |

  On commit 9dde6a3 (the same decks, every node kept), tt and ss side by side from a load of 7.4: blocks 340 / 399 s (line 201 / 243, pd 69 / 89 s), bench 374 / 436 s wall. The line deck alone in bare ngspice at tt, run side by side with and without .save: 171.0 and 181.7 s of user CPU, the same wave to the last digit. The loads differ between the runs of the table (2.0 to 6.0), which makes the wall times of commit 2959f75 the lower bound of what they would have been beside the others.
- Table entries (delays.tcl, commit fde8073 less commit 2959f75, the same corner, largest over each list): within 0.001 ps at tt, ss and ff but t_pd_r / t_pd_f +0.017 / +0.030 ps at tt and +0.001 / -0.010 ps at ff (medians over 8 in place of 16 clock-to-output edges); pd_offset the same to 0.001 ps (copy a / b at tt 1.739 / 0.370 ps against 1.732 / 0.375, at ss 1.572 / -1.823 against 1.568 / -1.821, at ff 1.771 / 0.980 against 1.771 / 0.979).
- The model's rows, both commits, every corner: lock_cycles 444, lor_flag_hk_cycles 3, lor_parked_low 1, relock_cycles 72, edge_errors 0, below_range_flag 1; min_pulse_pct 48.77 / 48.89 / 48.95 % at tt / ss / ff.
- Then (commits 519ea5f and 845c698): the line deck's operating point by its pseudo-transient at 2 ps steps in place of 1 ps (the same table to 0.001 ps at tt, ss and ff; 10.2 / 10.6 s of CPU for the point in place of 15.3 / 16.8 s at ff / ss), and the land and pd decks' by source stepping without the direct iteration and the gmin stepping that failed at every corner (`optran 1 0 1`; the same methods then find the same points, the waves the same to the last digit at tt, ss and ff; the land deck 25.7 / 21.2 / 32.4 s of CPU in place of 27.9 / 28.5 / 42.8 s at tt / ss / ff, run side by side).
- Side by side in bare ngspice at tt_0p70V_25C (the header and cells of the sign-off run of commit 2959f75, each deck of that commit against the new one at the same time, user CPU from `/usr/bin/time -v`, 1-minute load 4.9 to 7.3 at the starts): line deck 299.6 s against 227.5 s (commit 519ea5f, 0.76); pd deck, 32 cycles, 160.6 s against 86.7 s (16 cycles, commit 519ea5f, 0.54); land deck 32.9 against 21.0 s, strobe deck 21.3 against 19.4 s (commit 845c698); div deck 6.5, 10.0 and 12.9 s against 10.4, 12.7 and 12.1 s and dff deck 2.0, 3.4 and 3.2 s against 3.7, 3.2 and 3.8 s (three pairs each: within the spread of short runs on this machine, where the decks differ only by .save). Together (div and dff as the means of their pairs) 527 s against 370 s of CPU (0.70). The line deck with and without .save, one pair at tt: 171.0 and 181.7 s. The benches on commit 519ea5f, run while the machine was busier (1-minute load 6.8 at the start and 7 to 8 during, with other runs beside them), took 402 / 468 s of block measurements at tt / ss (line deck 249 / 306 s) and 450 / 542 s for the whole bench (397 / 472 s of CPU): on this machine a run's time moves by half with what runs beside it, so the runs to compare are the ones made side by side.
- The benches on commit 845c698 (`signoff sim signoff/loquart.toml model --corner C -j 1`, tt and ff side by side from a 1-minute load of 4.5, 6 to 7 during): 383 / 368 s of block measurements at tt / ff (line 237 / 203, strobe 23 / 25, pd 83 / 86, land 23 / 36, div 11 / 11, dff 4 / 3 s), 450 / 435 s for the whole bench (414 / 400 s of CPU); every table entry as on commit fde8073 (within 0.001 ps of commit 2959f75's but t_pd_r, t_pd_f), the same rows. At ss on commit cfaeefd (the same decks, from a load of 5.0, alone): 390 s of block measurements (line 250, strobe 21, pd 80, land 23, div 10, dff 3 s), 463 s for the whole bench (438 s of CPU), the same table and rows.
- What is left: the blocks take 277 to 287 s against 180, the bench 303 to 314 s against 300, on this machine at a load of 6 (commit fde8073), and 368 to 390 s and 435 to 463 s while it was busier (commits 845c698 and cfaeefd); about 0.7 of the CPU of commit 2959f75's decks side by side. The line deck is the eight segments' edges at 1.5 ps and 1375 devices (coarse cells 260, saff_in 252, fine_land 248, mux16_path 120); its time points did not change. Not tried: a longer step (2 ps moved t_vdc0_r by 0.281 ps at ff, above); fo2_dummy and the fo1 edge circuits as their first stages (the pd deck's 76 of 637 devices; the decision reads fo2's edge through them); a shorter pd period (the fine line's memory of its last edge moves the data edge, and a reading near the decision may flip by a step).
- 2026-12-21, the pd and line decks again (the model bench's decks of the sign-off run of commit a99add7, bare ngspice, side by side, 1-minute load 6 to 10): the pd deck's four pulse sources as B sources of the same waveform (no breakpoints at their corners) and a sweep that places itself from its own cycle 1 took 38.5 / 42.4 / 38.5 s of CPU at tt / ss / ff against 44.1 / 46.0 / 44.8 (2208 against 2818 to 2871 time points), 28.0 s at tt with 13 cycles, the table within 0.038 ps and every figure of the model bench the same (taken, commit 44f62ff and 13 cycles in model/model_bench.tcl). The line deck was not changed: its power-up 150 ps shorter moved t_fine2_r at code 8 by -0.140 ps for 1.7% fewer iterations, a lead of 20 ps in place of 40 moved t_hb_r in band 4 by -0.493 ps for 2.8%, bypass=1 changed nothing; 92% of its time is device evaluation at the 1.5 ps step. The blocks stay over their aim (signoff/pending, model_bench_time).
