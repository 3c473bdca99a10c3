# Loop bench: the insertion window set for a model without the park gate

- Symptom: in the sign-off run of commit 453098b (`signoff run signoff/loquart.toml`, `.ci/run` on a clean clone), the loop bench exited 1 at tt_0p70V_25C and ff_0p735V_m20C with "meas::loop_figures_unpark: the logic never unparked the strobe ... the alignment did not end in the run": the insertion alignment had not finished in the deck's 84 cycles, so no loop row got a figure there. At ss_0p665V_105C the same run unparked at input cycle 51.74 and gave placement_err_ps 11.221, locked 1, min_pulse_pct 49.38, edge_errors 0, core_power_mw 0.3457.
- Cause: model/loopstart.tcl centred the insertion preset's window of eight results (the last three bits of alignment d) five codes below the model's B (DSHIFT = 5). That offset was set from the first runs of the insertion preset, when the model had no park gate and lighter fine-line loads than the dll, so its strobe path was short of the transistors'. In the same merge the model's blocks got the park gate, the selects, the feedback path and the dll's loads, and its B moved to the transistors'. At tt the model found B = 2 at m1 4; the preset moved the window a cell down (m1 2, centre 5, expected -3 at m1 4); the transistors' search at m1 2 went 6, 8, 9 and, at the window's end, restarted the whole search (12, 10, ...), the crossing at fine code 10 of m1 2, which is B = 2 at m1 4, the model's own. The restart needs more logic clocks than the 84 cycles hold. At ss the transistors' result was 3 against the model's 1 at m1 0, inside a window clipped at code 0.
- Read from the tt run's waves (m1 and f1 against time, from loop_wave.txt in the run's loop/tran folder).
- Fix: DSHIFT = 0, the window centred on the model's B (commit 5b0bea4). The loop bench on that commit (`signoff sim signoff/loquart.toml loop --corner C` at each corner) found B = 3 at m1 4, 3 at m1 0 and 6 at m1 5 (the model's 2, 1 and 4), inside the window at every corner, unparked at input cycle 51.4 to 51.7 and gave placement_err_ps 5.400 / 11.221 / 4.345, locked 1 / 1 / 1, min_pulse_pct 47.90 / 49.38 / 48.99, edge_errors 0, core_power_mw 0.3850 at tt (tt / ss / ff). The sign-off run of the whole configuration was not made again on that commit.
- Later (commit 53bff9d, to shorten the run): the window cut to four results (DBITS 2) centred one code above the model's B (DSHIFT = -1), from the offsets above (the transistors' B one code above the model's at tt, two at ss and ff), so that B + 1 and B + 2 lie inside it. `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C`: at tt_0p70V_25C the window 2..5, last trial 3, X (8, 3); at ss_0p665V_105C 1..4, last trial 2, X (2, 5): the same X as with eight results, no retry, unpark at input cycle 35.55 and 35.74; at ff_0p735V_m20C 4..7, last trial 5, X (9, 2), unpark at 35.43 (the same X as on commit 5b0bea4 at all three). A B three or more codes above the model's, or at it, ends at the window's end and restarts the search, which the run's 55 cycles do not hold.
- Again (the fine line of six loaded nodes, the landing cells of the longer phase and the wires on the park gate's and the selects' nodes, the tree of commit ef42251): `signoff sim signoff/loquart.toml loop --corner ff_0p735V_m20C --out build/signoff/loop_ff` exited 1 with "the logic never unparked the strobe": the model found B = 3 at m1 5, the window of four centred one code above it (3..6) ran 5, 4 and ended at its end, and the whole search (8, 4, 2, ...) had not finished when the run's 63 cycles ended. The offset that DSHIFT = -1 stood for had moved with the cells (at tt_0p70V_25C the transistors' result is now two codes above the model's, 7 against 5; at ff at it).
- Fix: three bits (DBITS 3), a window of eight results centred on the model's own B (DSHIFT 0, no hand-set shift), the six inside it B - 2 .. B + 3 taken at once; lstate::d_start keeps half the window (4 codes) from a fine end. The insertion run is 79 cycles (16 more). The same bench on commit e63cf83: ff the model's B = 3 at m1 5 moved a cell down (m1 4, centre 8), the transistors' result 8 at m1 4 in two trials, unpark at input cycle 59.43, placement_err_ps 1.022, min_pulse_pct 48.29, edge_errors 0, locked 1; tt (`--corner tt_0p70V_25C`) the result 7 at m1 2 against the model's 5, unpark at 59.55, placement_err_ps 0.326, min_pulse_pct 48.41, locked 1. The insertion run took 1058 s (ff) and 1027 s (tt) of ngspice CPU with the machine loaded (1-minute load 4 to 8). ss_0p665V_105C was run on the tree before the fix (two bits, placement_err_ps 1.08, locked 1) and not again.
