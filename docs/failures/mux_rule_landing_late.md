# Multiplexer timing rule: the select change landed after the new tap had left the level

- Symptom: the first mux bench runs (bare ngspice, one thread) gave rule_margin_ps = -11.6 at tt_0p70V_25C (band 4, step down) and -27.9 at ss_0p665V_105C (105 C; band 1, step down): the last select line changed 60 to 63 ps (tt) and 83 to 88 ps (ss) after the old tap's rising edge, while on a step down the new tap (one cell earlier) leaves the high level at pulse - tau, 52.7 ps at tt in band 4 (pulse 80 ps, the 200 ps clamp) and 58.0 ps at ss in band 1.
- Cause: the landing time is the multiplexer's data delay plus the landing clock and latch. The clock gate was fed by out itself: its aoi (nmos 8, pmos 4 fins) and the enable flop's inverter nearly tripled out's load, so out rose 32 ps (tt) and 43 ps (ss) after the tap, against 24 and 32 ps before; the clock then drove 16 latches with clocked feedback (32 fins a clock net) through an aoi and an inverter, and the latches (clock nfin 1, data nfin 2) took another 28 to 30 ps at tt.
- Fix: a second combiner ck = nand(y0..y3) (nfin 4/4) drives the landing clock, so that the clock gate and the latches hang on ck, not on out (out still carries the landing enable flop's clocks and their inverter, 3n + 3p fins, beside the fine line's input: 12 fins, 6 of them the flop's); aoi 10/5 and inverter 10 on ck; latch clock nfin 3, data nfin 4, and a weak always-on keeper (two series nfin 1 devices) in place of the clocked feedback, which halves the clock load. On the cell bench the last select change came 41.1 ps (tt) and 52.8 ps (ss 105 C) after the old tap's edge, against 60.0 and 79.2 ps. The rule's figures of the mux bench with it are in docs/design.md (Multiplexer timing rule); at the slow corner the landing stays at the window's end in the short-period bands (open).
- With the hand-written mux16 (its fen latch and guard on the landing clock g, 5 fins more on its 48) and the three-pulse bench, the least margins are 8.523 / 6.998 ps at tt_0p70V_25C (-20 / 105 C), -2.389 / -4.290 ps at ss_0p665V_105C and 9.427 / 8.644 ps at ff_0p735V_m20C, -20 / 105 C (tt 105 C and ss -20 C from the bench with at most 3 ps a step, the others as committed, at most 2 ps), 0.6 to 1.3 ps less than before at tt and ss; with doubled wires 2.178, -0.787, -15.331, -17.302, 8.764 and 7.551 ps. At ss the landing stays past the step-down window in the short-period bands: still open.
