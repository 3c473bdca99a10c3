# sr_latch: set and reset reached q at different times

- Symptom: set reached q 1.8 ps after reset, then 2.4 ps before it with smaller set inverters (tt).
- Cause: a NOR latch reaches q in one more stage on reset than on set.
- Fix: the two set inverters sized (3/3, 2/2) against a larger NOR (3n/5p): from the pulse_gen input, set and reset reach q within 0.4 ps at every corner.
