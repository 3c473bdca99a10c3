# Loop bench: the step run too short by the multiplexer rule's wait from reset

- Symptom: the loop bench at tt_0p70V_25C on commit 6db1670 (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C --out build/signoff/loop_tt`) failed after both transistor runs with "loop: step run: meas::loop_figures_unpark: the set path settled at input cycle 25.00, inside the last 16 cycles (from 17.00)". The step run (the track preset of the model's locked state, set path at (9, 0), follower e = 1) ran 34 cycles; its coarse step down, (9, 0) to (8, 3), was put out at input cycle 20, not at the first logic clock (input cycle 3.55, where strobe_en rose), and rule_wait rose at 3.54. The insertion run of the same bench gave its figures (placement_err_ps 5.400, locked 1, min_pulse_pct 47.90, edge_errors 0, core_power_mw 0.3830, read again by `tclsh scripts/loop_post.tcl 0.7 --insert 4.466` in its run folder).
- Cause: the multiplexer rule (rtl/mux_rule.sv, OWN_EDGE 1) reads the TDC word q_s, which rtl/period_encode.sv shows two clk edges after its sample and holds at 0 from reset; with a word of zeros both of the rule's indices read the same level only by accident, and here they did not, so the step asked at the first update waited two updates (rule_wait) and was made at the third. The length counted one update of wait, as a margin, not the rule's wait from reset.
- Fix: lstate::loop_cycles counts the rule's wait from reset, SYNC = 2 logic clocks (period_encode's two synchroniser flops), in the step run: 4 + 8 (SYNC + NSTEP - 1) + 5 + 16 + 1 = 42 cycles (commit 53bff9d). The step's pulses in that run were read from its waves (scripts/meas.tcl's crossings, vdd/2): the shortest after the unpark are low pulses of 119.1 ps (47.6%), one starting at input cycle 11.76, before the step, and one at 24.76, the one before the first strobe rise on the new code (that rise 2.9 ps earlier than the one before it); the step down cut no pulse below the tracking's own at tt.

## Again, with the pipelined logic

- Symptom: the loop bench at tt_0p70V_25C on the tree with the pipelined logic (X taken one edge after d ends, rtl/calc_x.sv; the tracking steps precomputed and registered, rtl/step_cand.sv), the strobe feedback of docs/failures/loop_insert_placement_ss.md and the 55 + 42 cycle runs (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C --out build/signoff/loop_tt`, 29.3 minutes): the bench exited 1, the insertion run's set path settled at input cycle 44.00 with the window from 38.00; the step run's waves, read with meas::loop_figures_unpark after the run, settled at 33.00 with the window from 25.00.
- Cause: lstate::loop_cycles counted no clock between a decision and its code; the pipelined logic has one in both runs (8 input cycles).
- Fix: a PIPE term of one logic clock in both lengths, and a second spare cycle in the step run, whose settled rise then falls on the window's first cycle: 63 and 51 cycles (model/lockstate.tcl, tests/lockstate.test).

## The wait taken out of the step run

- Symptom: the step run's 51 cycles were 16 more than its proof needs: its coarse step, asked at the first update, came at input cycle 28.00, held by the multiplexer rule until the TDC word of zeros from reset had left the synchroniser.
- Cause: the track preset started the model's locked state in every register but the TDC word's synchroniser (period_encode's q_meta and q_s), the rule's copy of the word (q_r, code_r) and the follower's first stage, all cleared from reset.
- Fix (commit 474cbe8): the track preset fills them with the model's TDC word at its last logic clock (Q_PRESET, QCODE_PRESET of rtl/loquart_ctrl.sv; the follower's S - S_cal from the preset's history), a parameter of the preset build only; lstate::loop_cycles takes no rule's wait: 35 cycles. The transistors' TDC must read the preset at the rule's two bits at the first two logic clocks (lstate::word_check), else the bench fails. `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`: the coarse step down (7, 0) to (6, 4) at input cycle 12.00, settled at 17.00, locked 1, min_pulse_pct 48.78, edge_errors 0, the transistors' words 0x1fc0 as the model's; 347 s of CPU for the run.
