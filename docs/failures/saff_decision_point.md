# saff: decision point differed between rising and falling data

- Symptom: with d on the left input of the StrongARM pair and db from an inverter on the right, the decision point was +2.7 ps for a rising d and +6.7 ps for a falling d (tt_0p70V_25C, 12 ps edges, 0.5 ps sweep of the d edge).
- Cause: the latch decides on whichever input gate falls; db lags d by the inverter's delay (about 4.3 ps). With an ideal complementary db both directions gave 6.7 ps.
- Fix: d reaches the left input through two 1-fin transmission gates in series, which match the inverter's delay: +1.8 / +2.8 ps. One gate gave +2.3 / +5.3 ps.
