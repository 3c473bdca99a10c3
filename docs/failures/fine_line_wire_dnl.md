# fine_line: steps broke down once the wire load was added

- Symptom: with 0.15 fF on each load node the 7 to 8 step fell to about 0 LSB at tt; with the wire doubled it went negative at ss 105 C.
- Cause: the wire load is the same for every bit, so it is a large share of the small bits' loads.
- Fix: bit sizes trimmed by simulation and the n1/n2 drivers raised from nfin 2 to 4 with the capacitors about doubled, so that the wire is a smaller share. With the wire doubled the smallest step at ss 105 C is still 0.28 LSB (monotonic, under the 0.3 LSB aim): open for the wire-doubling milestone.
