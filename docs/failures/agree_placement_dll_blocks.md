# Agree bench: the settled placement parts once the park gate, selects and drivers are in the dll

- Symptom: with the park gate, the detector's selects, the strobe feedback and the logic's drivers in the dll, the agree bench's settled placements after the 2% period step are model 62.17 ps against transistors 76.11 ps at tt_0p70V_25C (agree_placement 18.31%, met) and model 59.69 ps against transistors 76.16 ps at ss_0p665V_105C (21.63%, over the specification's 20%), model 58.42 ps against 69.08 ps at ff_0p735V_m20C (15.42%); agree_trajectory stays at 66.67% at all three (`signoff sim signoff/loquart.toml agree --corner C`). Before, agree_placement was 5.69 to 7.84% over the three corners.
- Cause: the model's strobe deck and table do not know the park gate's two stages, the heavier latch output (16 fins for 11) or the selects in front of the detector, so the model places the strobe 11 to 16 ps earlier than the transistors, about those blocks' delay (the park gate alone 10.9 / 9.5 ps q to out at tt, 14.7 / 13.2 ps at ss: circuits/park_gate.sp).
- Fix: not made here (the model is not changed in this step): the model's strobe deck takes the park gate between latch and driver and the detector deck the selects, or the insertion alignment runs on the transistors (signoff/pending, dll_calibrated_start).
