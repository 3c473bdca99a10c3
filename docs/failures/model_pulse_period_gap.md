# model bench: a 0.08% pulse that was no runt

- Symptom: the first model bench run at tt_0p70V_25C (bare, tclsh model/model_bench.tcl) gave min_pulse_pct = 0.08 in the run where the reference stops for 150 ns and returns; no strobe pulse in that run was shorter than 86 ps.
- Cause: the pulse's period was taken as the input interval around its start; for the last pulse before the stop that interval was the 150 ns gap, so a normal pulse read as 0.08% of a "period".
- Fix: mfig::local_period takes the median of the three input intervals around the pulse (the smaller of two at the ends of the run), so that neither a stop nor a frequency step is the period of the pulse beside it; tests period-1 and pulse-4 in tests/model.test.
