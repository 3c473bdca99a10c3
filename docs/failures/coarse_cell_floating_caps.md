# coarse_cell: floating capacitor gates stopped the operating point

- Symptom: in most bands the operating point of a 6-cell chain failed ("timestep too small").
- Cause: a switch that is off leaves its MOS capacitor's gate floating.
- Fix: a pmos keeper gated by the band bit (by hb in vdc) holds each capacitor gate low while its switch is off.
