# Model bench, line deck: the start it did not take, and the first rise after a bit turns on

- Symptom: in the sign-off run of commit cc1dc86 the line deck's run log (model bench, tt_0p70V_25C) said the pseudo-transient (`optran 0 0 0 2p 300p 200p`) finished, and its Initial Transient Solution gave vdd 0.35 V with fo2, f2_0 and clk_rx within 2 uV of 0: the transient did not start from the powered state that the deck's comment described. The same run at ss_0p665V_105C, -20 C (commit f9294bc) gave vdd 0.3325 V. The land, pd, strobe and div decks of those runs start at the full vdd. Fine line 2 at code 8, read in segment 0, came out 2.56 ps under fine line 1 at code 8 in segment 4 at tt (signoff/pending, model_line_first_segment), where the two lines agreed within 0.2 ps at every other code.
- First fix (commit d98b6b6): no operating point. The transient starts from 0 V at every node with the supply at vdd (uic, as the loop and agree decks do) and the sequencer starts at 300 ps, when the blocks have powered up with the input low. Against the deck before (commit 509acca, `signoff sim signoff/loquart.toml model --corner tt_0p70V_25C` both) the table moved only at t_fine2_r(8), -0.644 ps (68.099 to 67.455), and in band 0 by up to 0.045 ps (t_mux1_r); every other entry within 0.003 ps, every row's figure the same but runts_model (48.77 to 48.90%). The two line decks side by side in bare ngspice at tt_0p70V_25C (1-minute load 4.7 to 5.6 on the 8 cores): 131.0 s of CPU against 132.8 s. The whole model bench ran with it at both ends of every corner (docs/design.md, Both ends of the temperature range).
- Read with it (`signoff sim signoff/loquart.toml model --corner C`, commit d98b6b6, at each corner's own temperature): fine line 2 at code 8 (segment 0) less fine line 1 at code 8 (segment 4), rising edge, -3.104 ps at tt_0p70V_25C and -2.685 ps at ss_0p665V_105C; at every other measured code fine line 2 reads +0.22 to +0.30 ps (tt) and +0.23 to +0.41 ps (ss) over fine line 1, and on the falling edge code 8 reads like the others (+0.52 ps at tt). So the start was not the cause.
- Cause, from a copy of the deck that also wrote each fine line's loaded nodes, load nodes and landed bits (bare ngspice, tt_0p70V_25C, commit d98b6b6's tree, not kept): the deck lands each segment's fine codes with the landing latches held transparent while the line is low, so n1 is low and n2 high when a bit's switches turn on. The step 7 to 8 turns on bit 3: its n2-side load node c3_b, parked at vdd while the bit was off, is coupled above vdd by its switch's gate rising while n2 is high (0.93 to 0.95 V just after the step, 0.903 V at the next input edge, against 0.61 V once it has followed n2 for a cycle), and the next fall of n2, the output's rise, has that charge more to remove: fine line 1's rise in segment 4 is 70.63 ps where code 8 held from the power-up (fine line 2, segment 0, c3_b at 0.620 V) gives 67.46 ps. The falling edge of the same pulse finds c3_b settled. So the outlier is the first rise after the turn-on, not segment 0: segment 0 gives the settled figure, and every later segment's rising figure is the first rise after its step's bits turned on, by an amount that grows with the bits' weight (the other codes' steps turn on the same bits in both lines, so the two lines agree there).
- In the dll fine_land lands n2's code while n2 is low (circuits/fine_land.sp), so n2's load nodes see no such boost; it lands n1's code while n1 is high, where the same coupling would act on n1's load node before the output's fall (not simulated). The model's tables carry the deck's first-rise error at each code's turned-on bits and no first-fall error, which is the other way round from the dll.
- Not fixed: a deck that lands the codes as fine_land does (its landing clocks on n1 and n2 with fen and frc as the dll drives them), or a second, settled pulse in each segment. The fine line is to be rebuilt (a stage for each bit or pair of bits) and the line deck with it. Until then the row model_line_first_segment on signoff/pending keeps these figures.
