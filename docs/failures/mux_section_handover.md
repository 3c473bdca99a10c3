# Multiplexer: a step down across sections shortens the output pulse

- Symptom: in the mux bench (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`), the steps down from tap code 4 to 3 gave output pulses shorter than their taps and the output's own delays predict by more than 10% of the input pulse (runts) in most bands whose margin was under about 20 ps (tt_0p70V_25C, -20 C: 5 of bands 2 to 7, margins 9.1 to 18.4 ps, pulses 10 to 12 ps short) and up to about 30 ps at ss_0p665V_105C (4 to 6 a run); with margins of 16.7 ps and more at ff_0p735V_m20C (-20 C) no step had one. With doubled wires every corner had 4 to 7. Steps up were clean everywhere.
- Cause: codes 3 and 4 sit in different sections. At the landing the new section's node y0 starts from vdd and discharges through its select and data devices (nfin 3 over nfin 2) against its pull-up, while the old section's node y1, released, rises through its own; when the new tap falls before y0 has reached its low level, y0 rises early and the output falls early. Within a section the node is shared and already low.
- Fix: open. It needs the new select on some 20 ps (tt) before the new tap falls: either a landing that much earlier, which the latch path does not give (docs/failures/mux_rule_landing_late.md), or a two-phase change (new select added on the rising edge, old one removed in the low level), described in docs/design.md (Multiplexer timing rule) and not built. The bench's runt check keeps the fault visible: a run with a runt fails.
- Again with the hand-written mux16 (mux_sec sections, land_lat latches, one landing decision with the fine code) and the three-pulse mux bench: the steps down across the boundary still give runts in 5 to 7 of the 8 bands at tt_0p70V_25C and ss_0p665V_105C, both temperatures, both wire scales (tt -20 C and ss 105 C from the bench as committed, at most 2 ps a step; tt 105 C and ss -20 C with at most 3 ps), at ff_0p735V_m20C in 4 bands with doubled wires and in band 5 at 105 C with a single wire load; none at ff_0p735V_m20C, -20 C with a single wire load (docs/design.md, Multiplexer timing rule). At tt, -20 C band 4's step down gave a 37.1 ps pulse against some 51 ps that the taps and the output's own delays predict; its last select change came 8.5 ps before the new tap fell. In this cell the new select already rises one stage before the old one falls (the latch's pmos side is clocked by g_b, one inverter before g), so the runt is not an overlap gap: the new section's node needs some 15 to 20 ps low before its tap falls. Still open: a landing that much earlier, or a section node kept at its tap's level before the change (each section's input to the combiner masked while not selected, one more gate in the data and landing paths), are weighed in docs/design.md and not built.
