# Loop: the park gate, the detector's selects and the strobe feedback in the preset loop

- Symptom: with the park gate between latch and driver, the two pd_sel cells in front of the phase detector (both held at 0) and the strobe_fb replica path hung on the latch, the loop bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`, presets of mk/rtl.mk) ended with locked = 0 and placement_err_ps = 19.633 (DF = -2, the preset) and 7.156 (DF = -6); without them, the same bench gives locked = 1 and 2.068 ps.
- Cause: the strobe path grew by about 17.6 ps (the gate's two stages, about 11 ps in its cell bench, and the latch's q now driving the gate, the replica gate and their clock pins instead of out_drv alone), and the preset set-path offset is a typical-corner number fixed before the gate existed; the change of the detector's inputs moved the period path's lock point, and 60 cycles no longer held a settled lock window from the preset codes.
- Fix: not in the dll yet. The cells (park_gate, pd_sel, logic_drv) and the strobe_fb level are built and the park gate has its cell bench (make park); they go into the dll with the calibrated start (docs/design.md, D3), in which the logic measures the insertion instead of a preset offset carrying it. signoff/pending lists the integration.
- Since: the cells and the strobe_fb level are in the dll, with a transistor driver on every logic output, while the alignments still run in the model and the loop bench starts from the model's locked state (docs/design.md, D3; docs/failures/loop_park_gate_start.md has that bench's run at tt_0p70V_25C).
