# coarse_cell: rise and fall parted in the slowest band

- Symptom: with the middle node's band capacitors at nfin 2 and 4, band 7 rose 2.35 ps slower than it fell (tt_0p70V_25C).
- Cause: a load on the middle node slows the output's rising edge more than its falling edge.
- Fix: the middle node's b1 and b2 capacitors at nfin 1: 1.58 ps.
