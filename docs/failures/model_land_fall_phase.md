# The model's land deck in the fall landing phase

- Symptom: the land deck run with lph = 1 gave t_land_f 94.4 ps at ff_0p735V_m20C (21 and 167 ps for its two select steps), and later t_fland_f 165.1 ps at ss_0p665V_105C (199 and 132 ps), where the rise landing reads 15.2 and 61.8 ps (`signoff sim signoff/loquart.toml model --corner ff_0p735V_m20C`, and make loop-at at ss, on commits 30aa2e0 and e6f1add).
- Cause: the changes came while the landing latch was already open, so they flowed through and were timed from an earlier edge. The select's step back fell in the long low phase, which is a landing (open) phase for the fall landing; and fine_land's clock of n1's loads with lph high closes 72 to 86 ps after n2 falls at ss, so the first fine step, in time at ff, passed straight through at ss.
- Fix: with lph = 1 the deck's clock is the same wave inverted (every change stays in the phase before its landing edge, the long phase a high one), the fine step back comes 30 ps later, inside the closed clock at every corner (34 ps after it closes at ss, 45 ps before it opens at ff), and t_fland_f is taken from that step alone (model/decks/land.sp, blk::land_delays). Run: the deck in bare ngspice at tt, ss and ff with fine_land's ga and n2 written (commit e4bcdb1's cells): t_land_f 20.6 / 36.1 ps (ff / ss), t_fland_f 82 / 101 / 132 ps (ff / tt / ss).
- Left: fine_land's slow close in the fall phase is not a hazard in the dll (its codes change after clk_log's rise, with fen falling), but a faster pull-up there would let the deck keep both steps.
