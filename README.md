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
Made by `make tables` (scripts/tables.tcl) from the run of `signoff run signoff/loquart.toml` at commit d302288, table of 2026-12-22 04:13 UTC; verdict of that run: SIGNOFF OPEN. Figures from the schematic (transistors, no layout), or the behavioural model where the status says so; each row's definition, bench, least and greatest figure: docs/datasheet.md. The statuses of placement, runts_transistors, duty_low, duty_high, duty_corners_low, duty_corners_high, duty_low_wire2x, duty_high_wire2x, power_stretch narrow signoff's, which judge the run's figure alone (docs/row_notes; power_stretch's from the power with the logic).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| range_low | at most 3 GHz | 2.4013 GHz | ff_0p735V_m20C temp=-20 | met on the schematic |
| range_high | at least 5 GHz | 5.6966 GHz | ss_0p665V_105C temp=105 | met on the schematic |
| band_overlap | at least 10 % | 75.765 % | ss_0p665V_105C temp=105 | met on the schematic |
| fine_covers_cell | at least 1 |  |  | not measured |
| mux_rule | at least 0 ps |  |  | not measured |
| lock_tt | at least 1 | 1 | tt_0p70V_25C | met on the schematic |
| lock_corners | at least 1 | 1 | tt_0p70V_25C | met on the schematic |
| placement | at most 6 ps | 5.363 ps | ss_0p665V_105C | met on the schematic; at ss_0p665V_105C on the limit: the loop bench's 2 ps step reads placement about 0.8 ps low (3.771 against 2.982 ps at 1 and 2 ps steps, tt, the loop bench on commit e0c9fce) |
| runts_transistors | at least 45 % | 47.91 % | ss_0p665V_105C | met at 50% input duty for a coarse step that lands in the high phase; fails for a coarse step down that lands in the low phase at ss_0p665V_105C (signoff/pending: mux_rule, mux_fine_slack_short_low); at other input duties the strobe's steady pulses follow the input (41.15% high at 40%, ss 5.0 GHz, make loop-at on commit e6f1add) |
| edges_transistors | at most 0 | 0 | tt_0p70V_25C | met on the schematic |
| power | at most 2 mW | 0.4757 mW | tt_0p70V_25C | met on the schematic |
| power_stretch | at most 1.2 mW | 0.4757 mW | tt_0p70V_25C | missed with the logic: 1.7353 mW in tracking (0.4757 mW of transistors plus the routed logic's 1.2596 mW, flow bench, same run) |
| supply_jitter | at most 6 ps |  |  | not measured |
| duty_low | at least 47 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| duty_high | at most 53 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| duty_corners_low | at least 47 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| duty_corners_high | at most 53 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| fine_covers_cell_wire2x | at least 1 |  |  | not measured |
| mux_rule_wire2x | at least 0 ps |  |  | not measured |
| duty_low_wire2x | at least 47 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| duty_high_wire2x | at most 53 % |  |  | missed: the strobe follows the input duty; duty correction (milestone 4) is not built |
| divider | at most 0 | 0 | tt_0p70V_25C | met on the schematic |
| lock_time | at most 512 | 445 | ss_0p665V_105C | met in the model |
| lor_flag | at most 4 | 3 | tt_0p70V_25C | met in the model |
| lor_parked | at least 1 | 1 | tt_0p70V_25C | met in the model |
| relock | at most 128 | 72 | tt_0p70V_25C | met in the model |
| runts_model | at least 45 % | 48.35 % | ss_0p665V_105C | met in the model |
| edges_model | at most 0 | 0 | tt_0p70V_25C | met in the model |
| below_range | at least 1 | 1 | tt_0p70V_25C | met in the model |
| agree_trajectory | at most 20 % | 50 % | tt_0p70V_25C | missed on the schematic |
| agree_placement | at most 20 % | 9.9 % | ss_0p665V_105C | met on the schematic |
| random_jitter | at most 0.4 ps |  |  | not measured (stretch) |
| logic_bench | at most 0 | 4 | tt_0p70V_25C | missed |
| logic_cases | at least 6 | 133 | tt_0p70V_25C | met |
| logic_reset | at most 0 | 0 | tt_0p70V_25C | met |
| setup_slow | at least 0 ns | 0.0631 ns | tt_0p70V_25C | met |
| hold_slow | at least 0 ns | 0.0486 ns | tt_0p70V_25C | met |
| setup_fast | at least 0 ns | 0.4789 ns | tt_0p70V_25C | met |
| hold_fast | at least 0 ns | 0.0193 ns | tt_0p70V_25C | met |
| routed | at most 0 | 0 | tt_0p70V_25C | met |

The IP's power with its logic, beside row power (whose transistor run leaves the logic out): 1.7353 mW in tracking and 1.8015 mW in calibration, the row's 0.4757 mW plus the routed logic's own switching at 500 MHz from the flow bench of the same run (power_logic_track_mw 1.2596, power_logic_cal_mw 1.3258), within the row's limit (at most 2 mW).

Placement holds with the strobe loaded by 10 fF that follows the corner's capacitor spread (10 fF x cscale, as the feedback replica's pin in strobe_fb: 12 fF at ss_0p665V_105C, 8 fF at ff_0p735V_m20C) and with the forwarded clock behind 50 ohm with 15 ps 0-100% edges (12.0 ps 10-90%). Another load or edge moves the strobe by the change in the output driver's or the receiver's delay, which calibration does not correct (a receiver's delay grows by about a fifth of a change in its input edge: strobe_fb's header, benches/fb_rx.sp on commit 4190f5c).

Rows not met in that run (their reasons: signoff/pending, which CI prints):

- fine_covers_cell: not measured; no figure in this run (signoff/pending)
- mux_rule: not measured; no figure in this run (signoff/pending)
- power_stretch: missed with the logic: 1.7353 mW in tracking (0.4757 mW of transistors plus the routed logic's 1.2596 mW, flow bench, same run); a stretch row, gating nothing (signoff/pending, power_stretch_logic)
- supply_jitter: not measured; no figure: its bench is not built
- duty_low: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- duty_high: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- duty_corners_low: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- duty_corners_high: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- fine_covers_cell_wire2x: not measured; no figure in this run (signoff/pending)
- mux_rule_wire2x: not measured; no figure in this run (signoff/pending)
- duty_low_wire2x: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- duty_high_wire2x: missed: the strobe follows the input duty; duty correction (milestone 4) is not built; no figure: its bench is not built
- agree_trajectory: missed on the schematic; worst 50 % at tt_0p70V_25C in this run
- random_jitter: not measured (stretch); no figure (a stretch row, gating nothing)
- logic_bench: missed; worst 4 at tt_0p70V_25C in this run
<!-- results:end -->

Each row's definition, its bench and its least and greatest figures are in
docs/datasheet.md, made by the same `make tables`.

That run was `.ci/run` on a clean clone of commit d302288 with an empty
HOME, on 8 cores with nothing else on the machine: 43.9 minutes of wall
(2633 s), every bench whole, the flow bench among them; the spec check OPEN
(25 of 38 items met, every miss on signoff/pending), the faults check OPEN
(1 of 2, on signoff/pending), SIGNOFF OPEN, and 218.8 CPU-minutes (215.3
user, 3.5 system) against CI's budget of 240, which the same benches took
265.2 and 284.3 CPU-minutes in the runs of commits fbf1002 and 19fd8df
(signoff/pending, row ci_cpu_budget).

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
                  # commit 19fd8df) from a whole sign-off run's loop bench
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
sign-off run's folder, build/signoff/loquart by default, with the
statuses that docs/row_notes narrows and the conditions it writes under
the tables). Only the targets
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
| docs/ | design.md, failures/, the plots, the datasheet and row_notes (the project's words on rows of the results tables) |
