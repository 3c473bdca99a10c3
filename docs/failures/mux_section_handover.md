# Multiplexer: a step down across sections shortens the output pulse

- Symptom: in the mux bench (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`), the steps down from tap code 4 to 3 gave output pulses shorter than their taps and the output's own delays predict by more than 10% of the input pulse (runts) in most bands whose margin was under about 20 ps (tt_0p70V_25C, -20 C: 5 of bands 2 to 7, margins 9.1 to 18.4 ps, pulses 10 to 12 ps short) and up to about 30 ps at ss_0p665V_105C (4 to 6 a run); with margins of 16.7 ps and more at ff_0p735V_m20C (-20 C) no step had one. With doubled wires every corner had 4 to 7. Steps up were clean everywhere.
- Cause: codes 3 and 4 sit in different sections. At the landing the new section's node y0 starts from vdd and discharges through its select and data devices (nfin 3 over nfin 2) against its pull-up, while the old section's node y1, released, rises through its own; when the new tap falls before y0 has reached its low level, y0 rises early and the output falls early. Within a section the node is shared and already low.
- Fix: tracking sections (circuits/mux16.sp). One latch per Gray position drives that position's select device in all four sections, so every section node follows its own tap, and four section enables choose in the combiner which node reaches out; a step across a section boundary keeps the position and moves only the enables, between two nodes that are both low, the new one enabled before the old one is released. No landing time was found that gives the former structure the 20 to 25 ps it needed at the slow corner (the whole step-down window at the clamp is 58 ps there, the section node alone 20). With single wires the mux bench now has no runt at tt_0p70V_25C and ff_0p735V_m20C at both temperature ends and at ss_0p665V_105C at 105 C (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`); at ss at -20 C band 2's step down has one, because the change comes 9 ps after the new tap's fall, so that the old enable's release itself cuts the pulse (docs/failures/mux_rule_landing_late.md). With doubled wires band 7's step up breaks the output at tt and ff at 105 C and at ss at 105 C, a failure of the tracking structure itself (docs/failures/mux_tracking_handover_dip.md).
