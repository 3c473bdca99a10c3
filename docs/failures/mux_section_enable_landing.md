# Multiplexer: with the section enables the landing stopped in the land deck at tt

- Symptom: the model bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml model --corner tt_0p70V_25C`, tree with mux16's section enables of commit 7728cdb) failed in its land deck: "blk::land_delays: sel_new never rises". The deck drives all sixteen multiplexer inputs from one receiver. After the select's change in the multiplexer's low phase (215 ps) the old select fell near 250 to 300 ps, the new one never rose, and the output made no edge to the end of the run; this happened both for the deck's step across a section boundary (tap 8 to 9) and for a step inside a section (tap 9 to 10, tried in a copy of the deck). At ff_0p735V_m20C the deck ran through in the sign-off run of commit f8c76d6. The land deck at tt in bare ngspice (scripts/header.tcl, then the deck) with mux_sec, mux16_path, mux16_land and mux16 of commit b8f505e (no enables) landed the select at 300 ps.
- Cause, as far as the runs show: with the enables a section whose selects are all low is switched off and its output taken out of both combiners, and the landing clock is a copy of the output through the clock combiner; a moment in which the old select has fallen and the new one has not yet risen turns every section off, the clock combiner's output stops, the landing latches close with no select high, and nothing lands again (the guard of a stopped output needs a low phase of clk_log, which the deck holds low). Not separated further by a run.
- Fix: the enables are taken out (the cells of commit b8f505e: the split into mux16_path and mux16_land, no device changed from before). The mux bench's runts on the steps down across a section boundary therefore come back (docs/failures/mux_section_handover.md); rows mux_rule and mux_rule_wire2x stay on signoff/pending. A handover that keeps a section selected until the new one conducts (the new select on before the old one is let go, with the landing clock taken from a node that no select change can stop) is not built.
