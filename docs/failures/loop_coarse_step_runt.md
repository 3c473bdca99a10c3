# Loop: a coarse step through the landing circuits cuts a strobe pulse to 43%

- Symptom: loop bench at tt_0p70V_25C with the select landing of mux16 and fine_land in the dll and the presets of mk/rtl.mk (m2 5, f 15, CPC 5, DF -2; `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): locked 1, placement_err_ps 3.771, edge_errors 0, coarse_steps 1, min_pulse_pct 43.22 (row runts_transistors: at least 45). Milestone 1's loop, codes straight from the logic, gave 46.63%.
- Cause, as far as the runs show: the step (m2 5 to 6, m1 4 to 5, inside one section; f 15 to 11, f1 13 to 9) lands its select on the multiplexer's edge and its fine code on the fine line's; the mux bench shows the fine code landing 36 to 68 ps after the fine line's output edge, mostly after the next edge has entered (docs/failures/fine_land_late.md), so one edge sees a fine code between the old and the new.
- Attempt 1, the run above: 43.22%.
- Attempt 2, from the model's locked state with D4's tracking (`signoff sim signoff/loquart.toml loop --corner C`): 46.36% at tt_0p70V_25C, 41.28% at ss_0p665V_105C (a step down, m1 5 to 4, f1 0 to 3), 47.93% at ff_0p735V_m20C.
- Attempt 3, the step run with the multiplexers' one landing decision of commit 5b0bea4 (`signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C` on commit 53bff9d): min_pulse_pct 48.76 at ss_0p665V_105C (step (3, 0) to (2, 3)), 48.49 at ff_0p735V_m20C ((9, 0) to (8, 4)), 47.62 at tt_0p70V_25C, all met.
- Fix: met in attempt 3; the pending row loop_coarse_step goes. Attempt 2's step at ss was not run again (these steps lie inside a section); the runts on steps down across a section boundary (docs/failures/mux_section_handover.md) are not exercised by the loop bench.
