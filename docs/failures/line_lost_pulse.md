# line bench: a pulse lost in the slowest bands at 4 GHz

- Symptom: at ss_0p665V_105C, bands 6 and 7 lost the first 4 GHz pulse on its way to t16 (it reached 0.32 V).
- Cause: the MOS capacitors start from their DC state and the rise/fall drift adds up over 16 slow cells; these bands serve only the low end of the range, never 4 GHz.
- Fix: the bench measures tau at 2 GHz on the second edges and checks that the first edges agree within 2 ps (a lost pulse fails the band, and then no range figure is made).
