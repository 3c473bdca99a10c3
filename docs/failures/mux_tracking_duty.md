# Multiplexer with tracking sections: the rule met at tt and ff, the strobe's duty moved

- Symptom: a reworked mux16 (tracking sections: one landing latch per Gray position for all four sections, section enables in the output combiner) with fine_land landing on the multiplexer's landing pulse (branch mux-tracking, commit 5b4bb36; its failure notes are on that branch) met the rule on the mux bench at tt and ff at both temperatures (3.737 / 1.392 ps at tt -20 / 105 C, 11.984 / 11.412 ps at ff), put the coarse step's pulse in the transistor loop at 46.74% at tt, and gave rule margins of -12.624 ps at ss 105 C and a runt at ss -20 C. In that tree's CI run (`.ci/run`) the model bench's shortest pulse fell from 47.7 to 47.8% to 44.05% (tt), 42.18% (ss) and 44.68% (ff), all in the 5.0 and 4.0 GHz runs: row runts_model (at least 45%), met before, missed at every corner, and the circuit fault aimed at it went uncaught.
- Cause: the new multiplexer's falling edge is slower than its rising edge (t_mux1_f - t_mux1_r +4.3 ps in band 0 at tt, against -2.5 ps before; model bench's delay tables of the two trees), and the strobe's reset comes from fine line 1's falling edge, its set from the rising edge: the high pulse grew by about 6.8 ps, the low pulse shrank by as much, 3.4% of a 5.0 GHz period.
- Fix: the tracking-section multiplexer is not on main (main keeps the one-hot landing latches, whose rows stand as before on signoff/pending); to come back it needs its rise and fall delays matched as the former multiplexer's were, or the reset edge from its own path (milestone 4's second multiplexer), and the mux bench's figures again.
