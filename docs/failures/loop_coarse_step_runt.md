# Loop: a coarse step through the landing circuits cuts a strobe pulse to 43%

- Symptom: loop bench at tt_0p70V_25C with the select landing of mux16 and fine_land in the dll and the presets of mk/rtl.mk (m2 5, f 15, CPC 5, DF -2; `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): locked 1, placement_err_ps 3.771, edge_errors 0, coarse_steps 1, and min_pulse_pct 43.22 (row runts_transistors: at least 45). Milestone 1's loop, with the codes straight from the logic, gave 46.63% on its coarse step.
- Cause, as far as the runs show: the step (m2 5 to 6 and m1 4 to 5, inside one multiplexer section; f 15 to 11 and f1 13 to 9) lands its select on the multiplexer's edge and its fine code on the fine line's edge; the mux bench shows the fine code landing 36 to 68 ps after the fine line's output edge, in most bands after the next edge has entered the fine line (docs/failures/fine_land_late.md), so one edge of the step sees a fine code between the old and the new. Not separated further by a run.
- Fix: not made yet; this is the first recorded attempt at landing the codes on their own edges in the loop. The next: land the fine code on the multiplexer's output edge with the select, before the edge reaches the fine line's loaded nodes, or the two-phase select change weighed in docs/design.md (multiplexer timing rule). The row stays on signoff/pending with this figure.
- Second run, from the model's locked state (the loop bench of docs/design.md, The loop bench; `signoff sim signoff/loquart.toml loop --corner C`, the strobe multiplexer's coarse step in each run, with the tracking of D4): 46.36% at tt_0p70V_25C, 41.28% at ss_0p665V_105C (the step's high pulse 145.2 ps, the next low one 103.2 ps), 47.93% at ff_0p735V_m20C. The step that cuts the pulse at ss is a step down (m1 5 to 4, f1 0 to 3). Still open.
- Third run, the coarse step on the transistors again, now in the loop bench's step run (docs/design.md, The loop bench: the track preset of the model's locked state with the set path at (m_s, 0) and the follower's e = 1, so that its first step is a coarse step down; the multiplexers' one landing decision of commit 5b0bea4; `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C` on commit 53bff9d): at ss_0p665V_105C the step (3, 0) to (2, 3) at input cycle 20 left a low pulse of 121.9 ps (48.76%) just before the first strobe rise on the new code, against 123.5 ps (49.40%) as the shortest of the insertion run; min_pulse_pct 48.76 (met); at ff_0p735V_m20C the step (9, 0) to (8, 4) at input cycle 20 left 121.2 ps (48.49%, met; the insertion run's shortest 49.00%); at tt_0p70V_25C 47.62% (met; the same run again on commit 53bff9d). At tt_0p70V_25C (a first run of the same start on commit 6db1670, read from its waves): the step (9, 0) to (8, 3) at input cycle 20 left low pulses of 119.1 ps (47.6%), as short as the tracking's own before it. The step of the second run (m1 5 to 4, f1 0 to 3, at ss, 41.28%, before the multiplexers' one landing decision) was not run again: these steps are m1 3 to 2 and 9 to 8 (twice), each inside a multiplexer section, as the step nearest the model's X falls. The row is met in these runs, and the pending row loop_coarse_step goes; the mux bench's runts on steps down across a section boundary (docs/failures/mux_section_handover.md) are not exercised by the loop bench.
