# Multiplexer: a step down across sections shortens the output pulse

- Symptom: in the mux bench (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`), steps down from tap code 4 to 3 gave runts: 5 of bands 2 to 7 at tt_0p70V_25C, -20 C, 4 to 6 a run at ss_0p665V_105C, none at ff_0p735V_m20C, -20 C; 4 to 7 at every corner with doubled wires. Steps up were clean.
- Cause: codes 3 and 4 sit in different sections. The new section's node y0 starts from vdd; when the new tap falls before y0 is low, y0 rises early and the output falls early.
- Attempt 1, the first cells: runts as above.
- Attempt 2, hand-written mux16, three-pulse bench: runts in 5 to 7 of 8 bands at tt and ss, both temperatures and wire scales; band 4 at tt -20 C gave 37.1 ps against some 51 ps.
- Attempt 3, section enables, a section not selected held low (commit 7728cdb): no runt at the multiplexer outputs, but a landing after the new tap's fall makes the fall late (ss 105 C band 0: 93.8 ps against 54.7 ps). Taken out (docs/failures/mux_section_enable_landing.md). scripts/mux_post.tcl now expects the fine output's late fall in band 0, which it had counted as a runt at ss 105 C.
- Attempt 4, landing on the input's longer phase lph (commit a7f0386, every corner, temperature, wire scale): met with a single wire load (least 12.880 ps, ss 105 C, band 0, step down at 40% duty), no runt; doubled wires least 5.243 ps, two runts at ss 105 C band 0: both fine lines lose the first pulse.
- Fix: open. The logic does not drive lph; circuits/dll.sp ties it low (signoff/pending, mux_landing_phase). Figures: docs/design.md (Multiplexer timing rule).
