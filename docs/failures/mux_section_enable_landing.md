# Multiplexer: with the section enables the landing stopped in the land deck at tt

- Symptom: the model bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml model --corner tt_0p70V_25C`, mux16 with section enables, commit 7728cdb) failed in its land deck: "blk::land_delays: sel_new never rises". After the select's change in the multiplexer's low phase (215 ps) the old select fell near 250 to 300 ps, the new one never rose, and the output made no edge to the end of the run, both for a step across a section boundary (tap 8 to 9) and inside a section (tap 9 to 10, a copy of the deck). At ff_0p735V_m20C the deck ran through in the sign-off run of commit f8c76d6. The same deck at tt in bare ngspice with the cells of commit b8f505e (no enables) landed the select at 300 ps.
- Cause, as far as the runs show: a section whose selects are all low is switched off and taken out of both combiners, and the landing clock is a copy of the output; a moment with the old select fallen and the new one not yet risen turns every section off, the landing clock stops, the latches close with no select high, and nothing lands again. Not separated further by a run.
- Fix: the enables are taken out (the cells of commit b8f505e: mux16_path and mux16_land, no device changed). The runts on steps down across a section boundary come back (docs/failures/mux_section_handover.md); rows mux_rule and mux_rule_wire2x stay on signoff/pending. A handover that keeps a section selected until the new one conducts, with a landing clock no select change can stop, is not built.
