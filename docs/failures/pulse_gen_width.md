# pulse_gen: pulse too short for the latch at the fast corner

- Symptom: at ff_0p735V_m20C the pulse was only 1.08 times the latch's own set time.
- Cause: a slow latch core and a 25 ps pulse.
- Fix: a stronger NOR pull-up in the latch, a lighter qb inverter and two MOS capacitors in the pulse chain: 29.2 ps at tt, 20.9 ps at ff (2.1 times the latch's set time).
