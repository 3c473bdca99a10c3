# Loop bench: the strobe 9 to 10 ps early at ss after the insertion alignment on transistors

- Symptom: the loop bench from the insertion preset at ss_0p665V_105C (`signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C --out build/signoff/loop_ss`, the deck that still stopped at the input's first edge, docs/failures/loop_deck_stop_breakpoint.md; figures made from its waves by `tclsh scripts/loop_post.tcl 0.665 --insert 5.7654` in its run folder, 5.7654 ps being fine line 1's step of its block table): placement_err_ps 10.200, locked 1, min_pulse_pct 49.49, edge_errors 0, core_power_mw 0.3376. The model's state: band 0, CPC 4, a's result (5, 6), c's (10, 5), T_lsb 45; d at m1 0, the model's B 7 and X 18 codes. On the transistors d found B = 2 (its last trial 2, two trials, no retry; the window 1..8), X = (2, 5), 13 codes, and the strobe rose 52.3 to 53.6 ps after each input rise over the last 23 cycles, 8.9 to 10.2 ps before T/4 = 62.5 ps, with a ripple of 1.3 ps that repeats every 8 cycles (one logic clock); the period path dithered f2 4 and 5 at m2 5. At tt_0p70V_25C the same bench (its first run) gave placement_err_ps 4.504.
- Cause: not found yet. The error is systematic (no dither reaches the strobe), so it is a difference between the strobe path as the detector nulls it in alignment d and the path to the pin, or in T/4 as X takes it from the model's c (T_lsb and CPC of the model's fine line, not the transistors'). By the arithmetic of D3 with nt = 1, X - B = T/4, where X's cells are counted as cells (a quarter of c's cells) and only c's fine part, fc + 1/2 = 5.5 codes, and the rounding of 3 mc / 4 depend on the fine step: with the transistors' fine step read by the previous loop bench at ss, 6.144 ps against the table's 5.765, that is 2.1 ps of T and 0.5 ps of the strobe, not the 9.6 ps seen. Candidates not run yet: the replica pin in strobe_fb is driven by a replica out_drv into 10 fF, the real receiver by the forwarded clock's 15 ps edges through 50 ohm, so the two receivers see different input edges; the data and clock selects (pd_sel) in front of the detector carry different loads (the detector's d and clk pins).
- Next: a cell run of the feedback path against the input path at ss (strobe_fb's output against vdc's through the two pd_sel, from the same edge), and alignments c and b on transistors (their T_lsb then the transistors'). Still open (signoff/pending, placement).
