# Loop: a coarse step through the landing circuits cuts a strobe pulse to 43%

- Symptom: loop bench at tt_0p70V_25C with the select landing of mux16 and fine_land in the dll and the presets of mk/rtl.mk (m2 5, f 15, CPC 5, DF -2; `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): locked 1, placement_err_ps 3.771, edge_errors 0, coarse_steps 1, and min_pulse_pct 43.22 (row runts_transistors: at least 45). Milestone 1's loop, with the codes straight from the logic, gave 46.63% on its coarse step.
- Cause, as far as the runs show: the step (m2 5 to 6 and m1 4 to 5, inside one multiplexer section; f 15 to 11 and f1 13 to 9) lands its select on the multiplexer's edge and its fine code on the fine line's edge; the mux bench shows the fine code landing 36 to 68 ps after the fine line's output edge, in most bands after the next edge has entered the fine line (docs/failures/fine_land_late.md), so one edge of the step sees a fine code between the old and the new. Not separated further by a run.
- Cause: the select and the fine code landed on different pulses. Each landing had its own enable flop, mux16's on the multiplexer's output mo and fine_land's on the fine line's output fo, which follows mo by the fine line's delay; clk_log comes from the divider on clk_rx, and where it falls after mo's high phase has ended but before fo's has, fine_land takes the enable one pulse before mux16. That pulse's fall then takes the new fine code with the old tap: 4 codes (17 ps) on a 250 ps period take a 50% pulse to 43.2%. A bare rerun of the former circuits (the same bench and header in bare ngspice, with the waves of mo1, fo1, the landed fine bits and the select lines added; the same figures as above: placement_err_ps 3.771, min_pulse_pct 43.22) shows it: at the coarse step the fine bits changed on pulse 24 of the run, 48 ps after fo1's rise and 14 ps after mo1 had fallen, and the select lines on pulse 25, 9 to 11 ps after mo1's rise; path 2 the same.
- Fix: fine_land takes its enable from mo, the same master-slave flop as mux16's, followed by a latch transparent while mo is high, and lands on fo's first rising edge after the multiplexer's landing edge (circuits/fine_land.sp), with larger latches and drivers. The rerun (same bench and presets, with the tracking-section mux16, `make rtl` then `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): locked 1, placement_err_ps 4.640, min_pulse_pct 46.72, edge_errors 0, coarse_steps 1 (f1_end 12, m1_end 5, period_code 13, as before: the lock point did not move; core power 0.4317 against 0.3771 mW). A bare copy of the bench that also wrote mo1, fo1, the landed fine bits and the position selects gave the same figures and shows the step on one pulse: both multiplexers' position lines change 14 to 17 ps after their output's rise (pulse 24 of the run, 6.52 and 6.54 ns), and the fine bits 36 ps after the fine outputs' rise on the same pulse, 24 and 17 ps before the multiplexers' outputs fall.
