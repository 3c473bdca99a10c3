# Model bench: a late strobe counted no missing edge

- Symptom (read off model/modelfig.tcl and a mutation run of tests/model.test, not off a simulation): mfig::edge_errors started each segment's windows at the input rise just before the strobe's first rise, so a strobe 20 periods late into a segment gave 0 errors; a segment with no strobe edge skipped its parked stretch, so a strobe rise while parked after it went uncounted; and two mutations (no errors for a segment without a strobe edge; min_pulse_pct keeping pulses after the input's last rise) left tests/model.test passing.
- Cause: the windows took their start from the strobe itself, with no bound on its delay, and the tests had no segment without a strobe edge and no pulse after the input's last rise.
- Fix: the windows start at the segment's first input rise, and the strobe's first rise takes its offset from the first input rise within 2 periods of it, so the rises before count two errors each, as the loop's count (meas::edge_errors) does; an empty segment counts its parked stretch. Tests edges-late, edges-late-seg, edges-empty and pulse-5 in tests/model.test, and mutants of each in tests/mutations.sh.
- Then: the model bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml model --corner tt_0p70V_25C`) gave edge_errors 140 in run cold_4p0: after the reference returned, strobe_en rose at 334.9 ns and the first strobe rise came at 352.8 ns, when lor fell, 71 periods later. The model's park gate is cleared while lor stands (model/gen_beh.tcl), so the pin stayed parked by design while segments taken from strobe_en alone asked for pulses. Fix: the segments are the park gate's enable, strobe_en = 1 and lor = 0 (mfig::gate_segments, called by model/model_bench.tcl), with tests gate-seg-1 and gate-seg-2.
