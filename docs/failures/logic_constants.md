# Logic: the cold start's OUT_CODES and PD_OFF_8 no longer said what they meant

- Symptom: OUT_CODES = 7 (the park gate and driver, "20 ps at 2.96 ps a code") and PD_OFF_8 = 6 (the detector's offset, "2.3 ps at 2.96 ps a code") were typed at the former fine LSB; the widened fine line's LSB is 4.35 ps at tt_0p70V_25C (model bench's line deck), so they stood for 30 and 3.3 ps. The model bench's placement notes at tt read -5.1, -2.5 and -2.0 ps at 3.0, 4.0 and 5.0 GHz, at ss -6.7 and -5.4 ps (bare ngspice, commit fb06a23).
- Cause 1: the built feedback (circuits/strobe_fb.sp, decision D7) passes replicas of the park gate and driver, so nothing of the strobe path lies after it, while the model took its feedback at the latch's output and the logic added 7 codes for the rest.
- Cause 2: the detector's decision point is positive for a data edge after the clock's (model bench's pd deck: 1.79, 2.14, 1.46 ps at tt, ss, ff), so B and T_lsb read long by it; the logic added it back instead of taking it off, and the logic bench's analog model had the opposite sign, which hid it.
- Fix: the model's feedback passes the driver's delay (model/gen_beh.tcl: fb = q + t_set - t_setq + t_rx + t_cdc), as the logic bench's analog model does through t_park + t_drv; OUT_CODES = 0; PD_OFF_8 = 3 (0.41, 0.37, 0.40 codes at tt, ss, ff: one figure serves), taken off; the analog model reads early for a data edge up to pd_off after the clock's.
- Run: the model bench's placement notes after the fix are in docs/design.md (The model bench).
