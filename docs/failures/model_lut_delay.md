# Model: every lookup table added 1 ps

- Symptom: in the model's cold start at 4.0 GHz, tt_0p70V_25C, tap 10 rose 165.95 ps after the line's input in band 0, against 10 tau = 155.95 ps of the table, and the multiplexer's output 36.8 ps after its tap against 33.8 ps (eprvcd of the model's nodes, a copy of the run's deck ending at 150 ns).
- Cause: ngspice-45's d_lut delays its output by at least 1 ps: a d_lut given 1 fs (the generator's stand-in for no delay) gave 1.000 ps, and 2 ps and 5 ps were kept (a d_buffer and a d_lut in a small deck on this machine). The model's band pick behind each coarse cell, the multiplexers' two decode levels and band pick, the fine lines' code select, vdc's half-cell pick, the pulse generators, the latch and the park gate are luts, so every cell was 1 ps long (6% of tau in band 0 at tt), each multiplexer 3 ps, each fine line 2 ps, the strobe 3 ps.
- Fix (model/gen_beh.tcl): every lut takes LUT_PS = 1 ps, and the buffer in front of a chain of n luts on a signal path is n LUT_PS shorter, so that each path keeps the table's delay; a delay that leaves a buffer nothing fails. The detector's two selects keep their lut each: they delay its data and clock alike, as the circuits' matched dummies do. Tests gen-2c and gen-2d of tests/model.test. In the same run tap 10 then rose 10 tau after the line's input.
