# fine_line: floating load nodes at the fast corner

- Symptom: "Transient op failed" at ff_0p735V_m20C.
- Cause: the capacitor nodes floated while their switch was off.
- Fix: a pmos (nfin=1), gated by the same code bit, holds each load node at vdd while its switch is off.
