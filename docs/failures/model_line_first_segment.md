# Model bench, line deck: the start it did not take, and the first rise after a bit turns on

- Symptom: in the sign-off run of commit cc1dc86 the line deck (model bench, tt_0p70V_25C) finished its pseudo-transient but its Initial Transient Solution gave vdd 0.35 V: the transient did not start powered. Fine line 2 at code 8, read in segment 0, came out 2.56 ps under fine line 1 at code 8 in segment 4 (signoff/pending, model_line_first_segment); the lines agreed within 0.2 ps at every other code.
- Attempt 1 (commit d98b6b6): uic with the supply at vdd, no operating point. Against commit 509acca the table moved only at t_fine2_r(8), -0.644 ps, and in band 0 by up to 0.045 ps. Then (`signoff sim signoff/loquart.toml model --corner C`, commit d98b6b6) fine line 2 less fine line 1 at code 8, rising: -3.104 ps at tt_0p70V_25C, -2.685 ps at ss_0p665V_105C, (+0.22 to +0.41 ps at other codes): not the start.
- Cause (a deck copy, bare ngspice, tt): the deck lands codes while n2 is high. The step 7 to 8 turns on bit 3: its load node c3_b, parked at vdd, is coupled above vdd (0.93 to 0.95 V, against 0.61 V settled), and the output's next rise has that charge more to remove: 70.63 ps in segment 4 against 67.46 ps with code 8 held from power-up.
- In the dll fine_land lands n2's code while n2 is low (no such boost), n1's while n1 is high (not simulated): the tables carry the error the other way round from the dll.
- Not fixed: a deck that lands codes as fine_land does, or a settled second pulse in each segment; the fine line is to be rebuilt, and the line deck with it.
