# Multiplexer: a step down across sections shortens the output pulse

- Symptom: with the select change inside the rule's window (mux bench, tt_0p70V_25C at -20 C: margin 9.1 ps in the worst band), every step down from tap code 4 to 3 in bands 2 to 7 gave an output pulse 10 to 12 ps shorter than its taps and the output's own delays predict (more than 10% of the input pulse), counted as runts; steps up and steps down of bands 0 and 1 were clean.
- Cause: codes 3 and 4 are in different sections. At the landing the new section's node y0 starts from vdd and discharges through its select and data devices (nfin 3 over nfin 2) against the pull-up, while the old section's node y1, released, rises through its pull-up; when the new tap falls less than about 20 ps (tt) after the new select turned on, y0 has not reached its low level, rises early, and the output falls about 12 ps early. Within a section the node is shared and already low, so a step there has no such delay.
- Fix: open. The landing would have to come some 20 ps earlier at tt in the short-period bands, or the new section's node be discharged before the landing; the bench's runt check keeps the fault visible (the run fails while it is there).
