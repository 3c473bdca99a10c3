# Loop: the preset start after the fine line was widened and the landing went in

- Symptom: with the widened fine line (4.25 ps a code at tt against 2.9) and the select and fine-code landing in the dll, the loop bench at tt_0p70V_25C (`make rtl CPC=... DF=... F_PRESET=... M2_PRESET=...` then `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`) kept lock but made no coarse step from the old presets (m2 7, f 14): the tracking ran down to f 8 to 10, away from the overflow, so min_pulse_pct and edge_errors were not given. Placement error 7.338 ps with DF -1 and 3.139 ps with DF -2 (CPC 5, f 14 and 15); with m2 6 and f 15 the code still settled at f 13 (3.771 ps, no coarse step).
- Cause: the presets were the typical corner's figures for the former fine step; a wider step puts the period path's lock point at fewer codes above the preset, and the larger mux delay of the landing latches (about 11 ps) moved it too.
- Fix: presets m2 5, f 15 (below the lock point by about three codes, one step short of an overflow), CPC 5, DF -2 in mk/rtl.mk: the rerun at tt made its coarse step and locked (locked 1, placement_err_ps 3.771, edge_errors 0), but its coarse step cut a strobe pulse to 43.22% (docs/failures/loop_coarse_step_runt.md). The presets stay typical-corner numbers; per-corner start codes come with the calibrated start (docs/design.md, D3).
