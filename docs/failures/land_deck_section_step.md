# Land deck: a select step across a section boundary with all taps on one edge does not land

- Symptom: the model bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml model --corner tt_0p70V_25C --out build/signoff/model_tt_0p70V_25C`, tree of commit f8c76d6 with the pd sweep and line deck changes after it) failed in its land deck: "blk::land_delays: sel_new never rises". In the deck's waves the multiplexer's output rose once (93 ps) and fell (195 ps); after the select's change from tap 8 to tap 9 (Gray 0100 to 1100, sel7 to sel8, the sections of taps 5 to 8 and 9 to 12) at 215 ps, sel7 fell near 300 ps, sel8 never rose, and the output made no edge to the end of the run. At ff_0p735V_m20C the same deck ran through in the sign-off run of commit f8c76d6.
- The deck drives all sixteen multiplexer inputs from one receiver, so the old and the new tap have one edge; in the dll and in the mux bench neighbouring taps are a cell apart, and the mux bench's steps across the boundary between the sections of codes 0 to 3 and 4 to 7 (codes 3 and 4) landed in every band, corner, temperature end and wire scale with the section enables (docs/failures/mux_section_handover.md).
- Cause: not found. The section enables (circuits/mux16_path.sp: the new section's select rises, its enable falls one nor later, then the old section's enable rises) are the change since the deck last ran at tt; with both taps on one edge the old section's select is let go at the landing edge and the new section never reaches the output, so the landing clock, a copy of the output, stops. Not separated further by a run.
- What was done: the land deck steps inside a section (tap 9 to 10, sel8 to sel9), where no enable changes, which is what its figure, the landing latches' delay, reads. The step across a boundary with coincident taps stays open: the guard of a stopped output (mux16_land: it forces the landing in a low phase of clk_log that has no landing pulse) is not exercised here, because the deck holds clk_log low. Listed in signoff/pending (mux_section_coincident_taps).
