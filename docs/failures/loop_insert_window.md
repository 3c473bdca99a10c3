# Loop bench: the insertion window set for a model without the park gate

- Symptom: in the sign-off run of commit 453098b the loop bench exited 1 at tt_0p70V_25C and ff_0p735V_m20C, "the logic never unparked the strobe": the insertion alignment had not ended in 84 cycles. At ss_0p665V_105C placement_err_ps 11.221.
- Cause: model/loopstart.tcl centred the window of alignment d's last bits five codes below the model's B (DSHIFT = 5), set when the model had no park gate; with it the model's B moved, the transistors' result fell at the window's end and the search restarted.
- Attempt 1, DSHIFT = 0 (commit 5b0bea4; `signoff sim signoff/loquart.toml loop --corner C`): placement_err_ps 5.400 / 11.221 / 4.345 at tt / ss / ff.
- Attempt 2, two bits one code above B (commit 53bff9d): the same X, 55 cycles.
- Attempt 3, on commit ef42251's cells ff never unparked again; three bits on B (commit e63cf83): placement_err_ps 0.326 (tt), 1.022 (ff), 79 cycles.
- Attempt 4, stage by stage: d's result one code above the model's B at every corner; the model's d path 0.9 to 3.5 ps longer than the dll's, chiefly fine line 1's first-rise error (docs/failures/model_line_first_segment.md).
- Fix: two bits, the window B - 1 .. B + 2 on the model's own B (DSHIFT 0). `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C` on commit 4b096cd: placement_err_ps 0.326 / 1.080 / 1.022, locked 1, edge_errors 0; 63 cycles, 723 / 864 / 749 s of CPU against 1194 / 1180 / 1235 s with three bits.
- Open: mending the model's line and pd decks moves its crossing by 2 to 6 ps, to either side of the transistors'; the window's centre is to be read again when those tables change.
