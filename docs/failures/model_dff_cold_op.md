# Model bench: the flip-flop deck had no operating point at -20 C

- Symptom: `signoff sim signoff/loquart.toml model --corner ss_0p665V_105C --at temp=-20` stopped in its dff deck (model/decks/dff.sp, the kit's DFFHQNx1_ASAP7_75t_R for t_logic): gmin and source stepping failed, the transient operating point failed with "singular matrix" at nodes inside the kit's cell, then "Timestep too small; initial timepoint: trouble with node clk_in". At tt_0p70V_25C, -20 C the first iteration gave nan everywhere. The same deck ran at tt 25 and 105 C, ss 105 C and ff -20 and 105 C (bare ngspice with `scripts/header.tcl C DIR temp=T`, commit 509acca's deck).
- Cause: an operating point of the kit's extracted flop, a bistable cell whose regular-threshold devices at -20 C and 0.665 to 0.70 V leave its nodes with almost no conductance against the extraction's 1e-5 ohm resistors.
- Fix (commit f9294bc): no operating point. The supply rises from 0 V over 100 ps, the transient starts from 0 V at every node (uic), the first clock rise at 200 ps writes D, and blk::tcq takes the median over the QN edges after a clock rise, as before.
- Runs (bare ngspice, `scripts/header.tcl C DIR temp=T`, the deck of commit f9294bc against 509acca's): clock to QN rise / fall 45.796 / 44.728 ps at tt 25 C (45.796 / 44.731 before), 47.181 / 46.916 at tt 105 C (47.181 / 46.919), 62.983 / 63.457 at ss 105 C (62.983 / 63.464), 33.980 / 32.666 at ff -20 C (33.980 / 32.668), 36.536 / 35.925 at ff 105 C (36.536 / 35.927); new: 44.417 / 42.858 at tt -20 C, 60.164 / 58.414 at ss -20 C. The whole model bench then ran at ss -20 C and tt -20 C (docs/design.md, Both ends of the temperature range).
