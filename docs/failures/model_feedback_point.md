# model: the strobe 22 ps late with the feedback taken before the latch

- Symptom: with the strobe feedback of alignment d (decision D3) taken from fine line 1's edge behind the set pulse generator's delay, the model's locked strobe stood 22 to 23 ps after T/4 at 3.0, 4.0 and 5.0 GHz (model bench, tt_0p70V_25C, shipped logic).
- Cause: the logic adds OUT_CODES = 7 fine codes (about 20 ps) for what lies after the feedback point, the park gate and the driver; with the feedback before the latch, the latch lay after it too (t_set - t_pgs = 32.3 ps at tt), and the alignment took it for part of the period.
- Fix: the model takes the feedback from the SR latch's output, before the park gate, as the logic assumes; the placement error is then +0.2, +3.4 and -0.5 ps at 3.0, 4.0 and 5.0 GHz (same run set). The circuits' feedback tap, not built yet, must sit at the latch's output, or OUT_CODES must follow it.
