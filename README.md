# Loquart

Loquart is a receive-side clock DLL for a die-to-die link, product IP on
ASAP7 low-threshold FinFETs (0.7 V +-5%, -20 to 105 C). It takes the
forwarded clock of 3.0 to 5.0 GHz and delivers a strobe a quarter cycle
late, by the flash time-to-digital technique: a 16-cell NAND coarse line with
switched-MOS load bands that a TDC of 16 sense-amplifier flops reads in one
pass, two pseudo-NMOS tap multiplexers each with a 4-bit fine line, a
sense-amplifier bang-bang phase detector, pulse generators and an SR latch.
Circuits are hand-written SPICE, the logic is SystemVerilog run inside
ngspice through d_cosim, the measurement scripts are Tcl; pre-layout, on the
kit's predictive models.

## Block diagram

```
clk_in -> rx -> clk_rx -+-> cdc -> coarse line (16 NAND cells, bands b2..b0) -> t1..t16 (t16: a next cell's dummy load)
                        |                                      |
                        +-> vdc (hb) -> ck_tdc --clk--> TDC (16 saff) -> q0..q15 --> logic
                        |                 |                    |
                        |                 +------clk---+  mux16 #2 (m2, lands on its own edge, with f2) -> fine line #2 (f2 via fine_land) -> fo2
                        |                              +-> saff phase detector (d: pd_sel fo2 | strobe_fb, clk: pd_sel ck_tdc | fo1) -> early --> logic
                        |                                   mux16 #1 (m1, lands on its own edge, with f1) -> fine line #1 (f1 via fine_land) -> fo1
                        |                        fo1 rise -> pulse_gen -> set  -+
                        |                        fo1 fall -> pulse_gen -> reset +-> sr_latch (reset by rst_n) -> park_gate (strobe_en) -> out_drv -> strobe
                        |                                                            sr_latch q -> strobe_fb (replicas: park gate, driver, pin, receiver, vdc) -> pd_sel
                        +-> tspc_div8 -> clk_log --> logic (loquart_ctrl, d_cosim): b, en, hb, m1, f1, m2, f2, flags, registers on clk_hk
clk_hk (100 MHz) -> logic: loss of reference, frequency check, register block
```

## Results

<!-- results:begin -->
Made by `make tables` (scripts/tables.tcl) from the run of `signoff run signoff/loquart.toml` at commit 996b9ea, table of 2026-12-21 06:53 UTC; verdict of that run: SIGNOFF OPEN. Every figure is from the schematic (transistors, no layout) or, where the row says so, the behavioural model; each row's bench is named, and its corner is the Where column.

| Row | Bench | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| range_low: Input range, low end: 1/(16 tau) of the slowest band, the lowest frequency whose period the 16 cells span in one pass (line bench, transistors) | line | at most 3 | 2.4013 | GHz | ff_0p735V_m20C temp=-20 | 1.311 | 2.4013 | met on the schematic |
| range_high: Input range, high end: 1/(8 tau) of the fastest band, the highest frequency whose period still spans half the line (line bench, transistors) | line | at least 5 | 5.6966 | GHz | ss_0p665V_105C temp=105 | 5.6966 | 10.131 | met on the schematic |
| band_overlap: Band overlap: least, over adjacent bands, of the shared frequency span as a share of the slower band's window (line bench, transistors) | line | at least 10 | 75.765 | % | ss_0p665V_105C temp=105 | 75.765 | 79.538 | met on the schematic |
| fine_covers_cell: Fine range (code 15 less code 0) over one coarse cell, least over bands and both fine lines, each behind its multiplexer (fine bench, transistors) | fine | at least 1 |  |  |  |  |  | not measured |
| mux_rule: Multiplexer timing rule on a coarse step (the reference paper, Section II-D): the select change must land while the old and the new tap stand at the same level. Least, over bands, both step directions and the shortest input pulse (40% of the band's shortest period, max(8 tau, 200 ps)), of the time from the later of the two taps' edges into that level to the select change at the multiplexer, and from the select change to the earlier of their edges out of it (mux bench, transistors) | mux | at least 0 | 12.892 | ps | ss_0p665V_105C temp=105 | 12.892 | 21.122 | met on the schematic |
| lock_tt: The transistor loop, from preset codes one fine step short of an overflow and a phase error, reaches and holds lock at 4 GHz: 1 when the strobe phase stays within one fine step of its mean over the last 16 cycles | loop | at least 1 | 1 |  | tt_0p70V_25C | 1 | 1 | met on the schematic |
| lock_corners: As lock_tt, at every corner | loop | at least 1 | 1 |  | tt_0p70V_25C | 1 | 1 | met on the schematic |
| placement: Quarter-cycle placement error after calibration at 4 GHz: largest \|t(strobe rise) - t(input rise) - T/4\| modulo T over the last 16 cycles, pins of the IP (transistors) | loop | at most 6 | 5.339 | ps | ss_0p665V_105C | 0.341 | 5.339 | met on the schematic |
| runts_transistors: Shortest output pulse, high or low, as a share of the period, over the whole run with its code steps and the coarse step on fine overflow (transistors) | loop | at least 45 | 47.91 | % | ss_0p665V_105C | 47.91 | 48.33 | met on the schematic |
| edges_transistors: Extra or missing strobe edges against input edges over the whole run (transistors) | loop | at most 0 | 0 |  | tt_0p70V_25C | 0 | 0 | met on the schematic |
| power: Power of the IP less its output driver, locked at 4 GHz, average over the last 16 cycles (transistors) | loop | at most 2 | 0.4755 | mW | tt_0p70V_25C | 0.4755 | 0.4755 | met on the schematic |
| power_stretch: Stretch: power as above at most 1.2 mW | loop | at most 1.2 | 0.4755 | mW | tt_0p70V_25C | 0.4755 | 0.4755 | met on the schematic (stretch) |
| supply_jitter: Strobe jitter peak to peak with 10 mV peak-to-peak, 250 MHz ripple on vdd and vddo together, locked at 4 GHz, over at least two ripple periods (transistors) | ripple | at most 6 |  | ps |  |  |  | not measured |
| duty_low: Output duty, least, for input duty 40 to 60% at 4 GHz after period calibration and without trim, worst of nominal and 20 fixed mismatch seeds (sigma 15 mV on every transistor): line with both multiplexer paths and the SR latch (duty bench, transistors) | duty | at least 47 |  | % |  |  |  | not measured |
| duty_high: Output duty, greatest, as duty_low | duty | at most 53 |  | % |  |  |  | not measured |
| duty_corners_low: Output duty, least, as duty_low without mismatch, at every corner | duty | at least 47 |  | % |  |  |  | not measured |
| duty_corners_high: Output duty, greatest, as duty_high without mismatch, at every corner | duty | at most 53 |  | % |  |  |  | not measured |
| fine_covers_cell_wire2x: As fine_covers_cell, with every wire load doubled | fine | at least 1 |  |  |  |  |  | not measured |
| mux_rule_wire2x: As mux_rule, with every wire load doubled | mux | at least 0 |  | ps |  |  |  | not measured |
| duty_low_wire2x: As duty_low, with every wire load doubled | duty | at least 47 |  | % |  |  |  | not measured |
| duty_high_wire2x: As duty_high, with every wire load doubled | duty | at most 53 |  | % |  |  |  | not measured |
| divider: TSPC divide-by-8: output periods that are not eight input periods, driven by the receiver at 3.0 and 5.0 GHz (div bench, transistors) | div | at most 0 | 0 |  | tt_0p70V_25C | 0 | 0 | met on the schematic |
| lock_time: Lock time from reference valid, in forwarded cycles, worst of 3.0, 4.0 and 5.0 GHz (model) | model | at most 512 | 444 |  | tt_0p70V_25C | 444 | 444 | met in the model |
| lor_flag: Loss of reference flagged within this many 100 MHz housekeeping cycles after the last input edge (model) | model | at most 4 | 3 |  | tt_0p70V_25C | 3 | 3 | met in the model |
| lor_parked: 1 when the strobe is parked low from the flag on, with no runt on the way (model) | model | at least 1 | 1 |  | tt_0p70V_25C | 1 | 1 | met in the model |
| relock: Relock from kept codes after the reference returns, in forwarded cycles (model) | model | at most 128 | 72 |  | tt_0p70V_25C | 72 | 72 | met in the model |
| runts_model: Shortest output pulse as a share of the period during start, band change and stop (model) | model | at least 45 | 48.35 | % | ss_0p665V_105C | 48.35 | 48.85 | met in the model |
| edges_model: Extra or missing strobe edges during start, band change and stop (model) | model | at most 0 | 0 |  | tt_0p70V_25C | 0 | 0 | met in the model |
| below_range: A 2.0 GHz input, below range, makes calibration fail and raises the flag, with the strobe parked low (model) | model | at least 1 | 1 |  | tt_0p70V_25C | 1 | 1 | met in the model |
| agree_trajectory: Model against transistors after a 2% input period step at 4 GHz: largest difference of the fine-code trajectories, as a share of the transistor loop's code excursion | agree | at most 20 | 50 | % | tt_0p70V_25C | 0 | 50 | missed on the schematic |
| agree_placement: Model against transistors after the same step: difference of the settled strobe placements, as a share of the transistor loop's | agree | at most 20 | 9.87 | % | ss_0p665V_105C | 3.82 | 9.87 | met on the schematic |
| random_jitter: Stretch: estimated added random jitter, rms, from .noise on the line and multiplexer at the bias points of the cycle; an estimate, not a simulated jitter | noise | at most 0.4 |  | ps |  |  |  | not measured (stretch) |
| logic_bench: Self-checking bench of the logic closing its loops around the model: failed checks | logic | at most 0 | 4 |  | tt_0p70V_25C | 4 | 4 | missed |
| logic_cases: Cases that the logic bench ran, among them lock at 3.0, 4.0 and 5.0 GHz, calibration that cannot succeed (input below range), loss of reference with relock, and a coarse step on fine overflow | logic | at least 6 | 123 |  | tt_0p70V_25C | 123 | 123 | met |
| logic_reset: Reset test in Icarus: outputs of the logic unknown after reset | reset | at most 0 | 0 |  | tt_0p70V_25C | 0 | 0 | met |
| setup_slow: Setup slack after the kit's stock OpenROAD flow, slow corner, 5% derate, logic clock of a 5.0 GHz input divided by 8 and the 100 MHz housekeeping clock | flow | at least 0 |  | ns |  |  |  | not measured |
| hold_slow: Hold slack, slow corner, as setup_slow | flow | at least 0 |  | ns |  |  |  | not measured |
| setup_fast: Setup slack, fast corner, as setup_slow | flow | at least 0 |  | ns |  |  |  | not measured |
| hold_fast: Hold slack, fast corner, as setup_slow | flow | at least 0 |  | ns |  |  |  | not measured |
| routed: Violations left after detailed routing of the logic | flow | at most 0 |  |  |  |  |  | not measured |

Rows not met in that run, each with its reason:

- fine_covers_cell (not measured): fine bench on the fine line of six loaded nodes, sign-off run of commit 36a715e (`.ci/run` on a clean clone, empty HOME, nothing else running): cover met in every run, least 1.7967 (ss_0p665V_105C -20 C, band 7; 1.8516 at ss 105 C, 1.9812 / 2.0193 at tt -20 / 105 C, 2.1748 / 2.1975 at ff), but the run at ss_0p665V_105C, 105 C fails the bench's short-pulse check (row fine_pulse_delay), so the row has no value there (signoff/pending)
- supply_jitter (not measured): the ripple bench (250 MHz, 10 mV ripple on vdd and vddo, locked loop) is not built yet (signoff/pending)
- duty_low (not measured): the duty bench (line, both multiplexer paths, SR latch, 20 mismatch seeds) is not built yet (signoff/pending)
- duty_high (not measured): the duty bench is not built yet (signoff/pending)
- duty_corners_low (not measured): the duty bench is not built yet (signoff/pending)
- duty_corners_high (not measured): the duty bench is not built yet (signoff/pending)
- fine_covers_cell_wire2x (not measured): as fine_covers_cell with doubled wire, the same run: cover least 1.4781 (ss -20 C, band 7; 1.5258 at ss 105 C, 1.6707 / 1.7060 at tt, 1.8965 / 1.9173 at ff), but the run at ss_0p665V_105C, 105 C fails the short-pulse check (fine_pulse_delay) (signoff/pending)
- mux_rule_wire2x (not measured): mux bench with doubled wire and the fourth attempt, landing on the input's longer phase (lph; boundaries 11|12, 7|8 and 3|4, 40% and 60% duty, band bits through logic_drv_heavy, fine outputs on pd_sel; `signoff sim signoff/loquart.toml mux --corner C --at temp=T` on commit cc086d3, the bench with the Newton tolerances vntol 1 mV and abstol 1 nA): tt_0p70V_25C -20 C 20.529 ps (band 7, up); tt_0p70V_25C 105 C 18.998 ps (band 0, down); ss_0p665V_105C -20 C 5.236 ps (band 0, down); ss_0p665V_105C 105 C 20.095 ps (band 0, down), 2 runts; ff_0p735V_m20C -20 C 17.609 ps (band 7, up); ff_0p735V_m20C 105 C 17.636 ps (band 7, up) (on commit a7f0386: 20.538, 18.973, 5.243, 20.094 with the same 2 runts, 17.604 and 17.641 ps); before it (commit cc1dc86): 2.157 / -0.764 ps at tt -20 / 105 C, -15.211 / -17.421 ps at ss, 8.765 / 7.543 ps at ff, runts in every run; with nfin 4 (commit 45943bb) 1.709 ps at ss 105 C and -9.135 ps at ss -20 C; the runts are at the fine outputs, not the multiplexers': in band 0 at ss_0p665V_105C 105 C the 90 ps input pulse is 61.5 ps high at t12 and 37.5 ps at multiplexer A's output, and both fine lines lose it (the fine line's short-pulse loss), so signoff takes no value from that run; the logic does not drive lph yet (row mux_landing_phase), so the dll still lands on the rise (signoff/pending)
- duty_low_wire2x (not measured): the duty bench is not built yet; its doubled-wire run with it (signoff/pending)
- duty_high_wire2x (not measured): the duty bench is not built yet; its doubled-wire run with it (signoff/pending)
- agree_trajectory (missed on the schematic): agree bench with tracking's rise sample (a loop delay of two updates, the period path's limit cycle 3 codes where it was 5) and its window of 8 + 53 cycles at every corner, sign-off run of commit 996b9ea (`.ci/run` on a clean clone, empty HOME, nothing else running): trajectory_err_pct 50% at tt_0p70V_25C, 0.00% at ss_0p665V_105C and ff_0p735V_m20C, placement_err_pct 4.57, 9.87 and 3.82%; `signoff sim signoff/loquart.toml agree --corner C` on commit 266dda5's logic 40.00% at tt (placement 4.58%) and on commit 4e913a5's tree 50% at ff (3.86%): the same one update decided otherwise at the top, 2 codes apart, against a transistor excursion of 4 to 5 codes, so which corner misses moves from run to run; before the rise sample (8 + 77 and 8 + 101 cycles, sign-off run of commit 36a715e): 28.57% at tt and ff, 0.00% at ss, placement 4.59, 9.39 and 4.98%; the two trajectories are the same code for code up to the model's turn, then the transistors go a code higher and turn a logic clock later (docs/failures/tracking_early_rise_sample.md, docs/failures/agree_trajectory.md); a window of one whole limit cycle stops with a time step too small at the 122nd input rise (docs/failures/agree_window_timestep.md); the same decisions need the model's detector input within about 0.2 ps, against a cycle-to-cycle spread of about 0.8 ps in the transistors' own (signoff/pending)
- random_jitter (not measured (stretch)): a stretch row, printed and gating nothing; its bench (noise) is on signoff/pending
- logic_bench (missed): listed miss of the logic bench on the measured tables (`make -s logic-bench` on commit 3d975fe, with calc_x's normalisation mended, tracking's rise sample and the start estimates of the measured tables; the sign-off run of commit 996b9ea the same): failures = 4 in 1 of 123 cases, ramp_ss_5p0 (a listed case of the mutation run, tests/logic_mutations.sh LISTED_CASES): its first leg goes down from 200.0 ps to 174.9 ps (5.72 GHz, above the range's 5.0 GHz and the frequency check's 5.6), where the placement reaches 27.50 to 27.53 ps against the budget's 27.49 ps (3 checks) and a period-path step down lands against the multiplexer rule (1 select violation): for a step down the new tap has already fallen wherever T/2 is under the landing's 3.5 cells at ss (above 5.07 GHz), and the rule's LAND_CELLS = 2 (rtl/loquart_ctrl.sv) lets the step through (the landing measures 3.52 / 3.65 / 3.81 cells at ss / tt / ff; LAND_CELLS 3 holds tracking's steps and fails 11 checks, 4 still lets the violation through, in scratch builds); before the mends on the same tables: failures = 56 in 14 of 122 cases (commit a96d1ab: calc_x's clamp of X = 1 or 2 codes to (0, 0) at ss 4.76 to 4.86 GHz, place_ss_48, xend_ss_476, xend_ss_480, mended in rtl/calc_x.sv's stage 3; the set path follower at n = 2, lock_ss_5p6, dither_ss_5p52, xend_ss_496 and xend_ss_536 to 560, which pass with the rise sample's limit cycle of 3 codes, whose mean ripple of about 0.25 codes times n + 1/4 = 2.25 stays inside the follower's whole code of hysteresis), 13 in 5 of 98 on the tables alone (commit 8db9623), 0 on the tables of commit fb06a23's circuits, which these replace; the fault logic_rule_step_down's row fails without its patch while this row stands (row loquart:faults:logic_rule_step_down) (docs/failures/logic_tables_regenerated.md) (signoff/pending)
- setup_slow (not measured): the flow bench (make flow) is not in signoff/loquart.toml: its cost, 53.3 CPU-minutes in this run, is over its aim of 20, and CI without it already exceeds its budget of 240 (257.4 CPU-minutes in the .ci/run of commit 996b9ea; rows bench_flow, ci_cpu_budget); `make flow FLOW_CORES=8` on commit a8f9a3c (the flow bench's recipe: flow/config.mk at 50%, then each corner in its own OpenROAD session on 6_final.odb with its SPEF, names unescaped, and a 5% derate): setup_slack_slow_ns -0.0207, the worst endpoints calc_x's stage 2 (s2_r0[9] -20.7 ps, s2_r1[3] -18.2, s2_r0[8] -17.2: CPC's copy c_r through the cell count k's sixteen products and compares, the move of k cells and the whole cells out of a fine code of a cell or more under a negative cell, which stage 2 took on from stage 3 in that commit) and the set path follower's threshold thr_hi[12] (-14.8 ps); the same recipe on commit 6aa3b07 (those cells in stage 3, behind the select) -0.2150 (CPC's copy -> stage 3 -> f1), on commit c1f698a (stage 3 behind d's last bit's select) -0.1709 (x_sel -> m1g), on commit 4bb686f (the pipelines alone) +0.0014 at 2 cores, on the logic of commit 7b4e15b (calc_x's three-cycle multicycle path) -0.3049; left: CPC's multiples registered ahead of stage 2 (k from compares alone), and the follower's threshold path (signoff/pending)
- hold_slow (not measured): the flow bench (make flow) is not in signoff/loquart.toml: its cost, 53.3 CPU-minutes in this run, is over its aim of 20, and CI without it already exceeds its budget of 240 (257.4 CPU-minutes in the .ci/run of commit 996b9ea; rows bench_flow, ci_cpu_budget); `make flow FLOW_CORES=8` on commit a8f9a3c (the flow bench's recipe: flow/config.mk at 50%, then each corner in its own OpenROAD session on 6_final.odb with its SPEF, names unescaped, and a 5% derate): hold_slack_slow_ns +0.0440, met (+0.0508 on commit c1f698a, +0.0484 on the logic of commit 7b4e15b) (signoff/pending)
- setup_fast (not measured): the flow bench (make flow) is not in signoff/loquart.toml: its cost, 53.3 CPU-minutes in this run, is over its aim of 20, and CI without it already exceeds its budget of 240 (257.4 CPU-minutes in the .ci/run of commit 996b9ea; rows bench_flow, ci_cpu_budget); `make flow FLOW_CORES=8` on commit a8f9a3c (the flow bench's recipe: flow/config.mk at 50%, then each corner in its own OpenROAD session on 6_final.odb with its SPEF, names unescaped, and a 5% derate): setup_slack_fast_ns +0.4592, met (+0.4485 on commit c1f698a) (signoff/pending)
- hold_fast (not measured): the flow bench (make flow) is not in signoff/loquart.toml: its cost, 53.3 CPU-minutes in this run, is over its aim of 20, and CI without it already exceeds its budget of 240 (257.4 CPU-minutes in the .ci/run of commit 996b9ea; rows bench_flow, ci_cpu_budget); `make flow FLOW_CORES=8` on commit a8f9a3c (the flow bench's recipe: flow/config.mk at 50%, then each corner in its own OpenROAD session on 6_final.odb with its SPEF, names unescaped, and a 5% derate): hold_slack_fast_ns +0.0076, met (+0.0162 on commit c1f698a, +0.0142 on the logic of commit 7b4e15b) (signoff/pending)
- routed (not measured): the flow bench (make flow) is not in signoff/loquart.toml: its cost, 53.3 CPU-minutes in this run, is over its aim of 20, and CI without it already exceeds its budget of 240 (257.4 CPU-minutes in the .ci/run of commit 996b9ea; rows bench_flow, ci_cpu_budget); `make flow FLOW_CORES=8` on commit a8f9a3c (the flow bench's recipe: flow/config.mk at 50%, then each corner in its own OpenROAD session on 6_final.odb with its SPEF, names unescaped, and a 5% derate): route_violations 0, met (signoff/pending)
<!-- results:end -->

Each row's definition, its bench and its least and greatest figures are in
docs/datasheet.md, made by the same `make tables`.

That run was `.ci/run` on a clean clone of commit 996b9ea with an empty
HOME, on 8 cores with nothing else on the machine: 52.5 minutes of wall
(3152 s), every bench whole, the spec check OPEN (21 of 38 rows met, every
miss on signoff/pending), the faults check OPEN (1 of 2, on signoff/pending),
SIGNOFF OPEN, and 257.4 CPU-minutes (255.7 user, 1.6 system) against CI's
budget of 240 (signoff/pending, row ci_cpu_budget).

The IP's power with its logic is the line under the table: the power row's
transistor run leaves the logic out (it runs in d_cosim there and draws
nothing), and the flow bench of the same run gives the routed logic's power
from its own switching at 500 MHz (clk_log of a 4.0 GHz input), in tracking
and in calibration (docs/design.md, The flow bench).

## State

Milestone 1 (the whole DLL in transistors at the typical corner) is built.
Of milestone 2, built: the whole logic with its cold start, its
self-checking bench and reset test; the behavioural model bench (each bench
measures its own blocks at its corner with the dll's loads); the agree bench
(the model against the whole transistor deck after a 2% period step); the
multiplexers' select and fine-code landing on one decision of the
multiplexer's own edge; the line, fine, mux and div benches in the sign-off
configuration. The dll and the model carry park_gate (between latch and
driver), pd_sel (the phase detector's data and clock selects), strobe_fb
(the strobe's feedback through replicas) and a transistor driver between
every logic output and its net (logic_drv, and logic_drv_heavy for the band
bits and the landing phase; docs/design.md, D3 and D7). The logic sets the
landing phase lph from the TDC word, so that both multiplexers and both
fine landings land a code in the input's longer phase (docs/design.md, The
landing phase from the TDC word). The transistor loop (loop bench) starts at
each corner from the state that the model's calibration has just before the
insertion alignment, and runs that alignment (decision D3, step 4), the set
path's computation, the unpark and the tracking on the transistors; a second
transistor run from the model's locked state makes a coarse step down of the
strobe's multiplexer on a fine underflow early in its tracking. The logic's
timing is judged after the kit's stock OpenROAD flow by the flow bench
(`make flow`; docs/design.md, The flow bench), in the sign-off
configuration, its cost over its aim (signoff/pending, bench_flow).

Everything open is on signoff/pending, which CI prints, each row with its
reason and best figure; the list under Results names the open rows of the
last run. Not on it, as it is no row yet: milestone 4's third tap
multiplexer for the detector (decision D4, docs/design.md) is decided and
not built.

The design's decisions (bands, fine LSB, the milestone-2 decisions D1 to D7
with their numbers, the model bench's scenarios, the multiplexer timing
rule, the placement error budget at every corner) are in docs/design.md;
design failures met on the way, each with its cause and fix, in
docs/failures/.

## Sign-off

The project needs `signoff` (installed on every machine; `signoff help`): it
runs the project's benches at the corners of the locked limits
(signoff/loquart.limits.toml, a copy of the specification's limits) and
judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every miss is on the pending list, signoff/pending, which
also lists every bench, block and fault of the specification not built yet.
The project writes no runner or judge of its own for what signoff checks.

## Use

`make test` is the test command (what CI runs): the Tcl measurement tests,
the logic's lint (Verilator and yosys read_slang) and its Icarus benches,
then `signoff run` on each configuration in signoff/, and the pending list.
It builds the logic from source on a fresh machine with the kit in
$PDK_ROOT.

    make loop     # the loop bench at typical: the model's calibration at the
                  # corner, then the whole dll in transistors at 4 GHz (the
                  # insertion alignment, X, the unpark and tracking, 63
                  # cycles, and a coarse step run, 35); prints its figures,
                  # writes docs/plots/lock_tt.png
    make lock-plots RUN_DIR=... RUN_LABEL=...
                  # the lock transient of every corner (docs/plots/lock_tt,
                  # lock_ss and lock_ff.png, drawn from the sign-off run of
                  # commit 36a715e) from a whole sign-off run's loop bench
    make test     # the tests, as above

Other targets: `make model` (the behavioural model bench at typical in bare
ngspice), `make agree` (the agree bench at typical in bare ngspice, about 25
minutes), `make model-plot` (its cold starts, docs/plots/model_lock_tt.png),
`make fine CORNER=ss_0p665V_105C TEMP=105 WIRE=2` (one fine-bench run),
`make park CORNER=...` (the park gate's cell bench), `make bare BENCH=line
CORNER=tt_0p70V_25C` (a deck in bare ngspice with the header of
scripts/header.tcl), `make logic-bench`, `make reset-bench`, `make lint`,
`make flow` (the flow bench from the shell: the logic through the kit's
stock OpenROAD flow in build/flow at 2 cores (FLOW_CORES), then its route
violations, its setup and hold slack at the slow and fast corners, each
corner timed in its own session with the flow's SPEF and a 5% derate, and
the logic's power and clock-tree input load at the typical corner; 23.4
minutes of wall and 42.4 CPU-minutes at 2 cores on commit 2d86c61, 12.4
minutes and 53.3 CPU-minutes at 8 on commit a8f9a3c; signoff runs it as
the bench flow; the pre-placement estimate `make sta` is retired: it read
+26.7 ps of setup at SS where the flow reads -305 ps), `make loop-at
CORNER=C FIN=F DUTY=D` (the loop bench at another input frequency and duty,
outside sign-off),
`make tables RUN_DIR=...` (the table above and docs/datasheet.md from a
sign-off run's folder, build/signoff/loquart by default). Only the targets
that draw a plot install gnuplot.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one block a file: the leaf blocks (rx, cdc, vdc, coarse_cell, saff (and saff_dload, the load of its d pin for benches that read no flop), the multiplexer's sections mux_sec and landing latches land_lat, fine_land, fine_line, pulse_gen, sr_latch, out_drv, tspc_div8, park_gate, pd_sel, logic_drv, logic_drv_heavy) and the levels mux16 with its data path mux16_path and its landing mux16_land, coarse_line, tdc, strobe_fb, the dummy loads and dll |
| rtl/ | the logic in SystemVerilog, one module a file, its d_cosim bit map and its README with the register map |
| benches/ | ngspice decks: line, fine, mux, div (in the sign-off configuration), park_gate (make park), logic_drv (make bare BENCH=logic_drv) and mux_guard (mux16's guard of a stopped output: make bare BENCH=mux_guard CORNER=...) |
| model/ | the behavioural model bench and, in its agree and loop modes (model/agree.tcl, model/loopstart.tcl, with model/lockstate.tcl), the agree and loop benches: block decks, the two transistor loop decks, their arithmetic, the model's generator and its figures |
| scripts/ | Tcl: the measurement library meas.tcl, post scripts, header, generators, tables, plots |
| sta/ | the logic's SDC (loquart.sdc), which the flow and the flow bench's timing sessions read |
| flow/ | the flow bench (make flow): the stock flow's config.mk, the corner timing (timing.tcl) and the figures (figures.tcl) |
| tests/ | Tcl tests (tcltest), tests/cases for inputs and benches the project writes (the logic bench, reset test, analog model and delay tables), tests/faults for planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design.md, failures/, the plots and the datasheet |
