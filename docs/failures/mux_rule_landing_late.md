# Multiplexer timing rule: the select change landed after the new tap had left the level

- Symptom: the first mux bench runs (bare ngspice, one thread) gave rule_margin_ps = -11.6 at tt_0p70V_25C (band 4, step down) and -27.9 at ss_0p665V_105C (105 C, band 1): the last select changed 60 to 63 ps (tt) and 83 to 88 ps (ss) after the old tap's rise, while the new tap leaves the high level at pulse - tau, 52.7 ps (tt, band 4) and 58.0 ps (ss, band 1).
- Cause: landing = data delay + landing clock + latch. The clock gate hung on out itself (an aoi of 8 + 4 fins and an inverter), so out rose 32 ps (tt) and 43 ps (ss) after the tap, against 24 and 32 ps; the clock then drove 16 latches with clocked feedback (32 fins), which took another 28 to 30 ps at tt.
- Fix: a second combiner ck = nand(y0..y3) (nfin 4) drives the landing clock, clock gate and latches; aoi 10/5 and inverter 10 on ck; latch clock nfin 3, data nfin 4, a weak always-on keeper for the clocked feedback.
- Run: on the cell bench the last select change came 41.1 ps (tt) and 52.8 ps (ss 105 C) after the old tap's edge, against 60.0 and 79.2 ps; the mux bench's figures are in docs/design.md (Multiplexer timing rule).
- Attempt, hand-written mux16 and the three-pulse bench: least margins 8.523 / 6.998 ps at tt_0p70V_25C (-20 / 105 C), -2.389 / -4.290 ps at ss_0p665V_105C, 9.427 / 8.644 ps at ff_0p735V_m20C; doubled wires 2.178, -0.787, -15.331, -17.302, 8.764, 7.551 ps.
- Open: at ss the landing stays past the step-down window in the short-period bands.
