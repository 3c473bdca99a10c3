# Loop bench: the insertion window set for a model without the park gate

- Symptom: in the sign-off run of commit 453098b (`signoff run signoff/loquart.toml`, `.ci/run` on a clean clone), the loop bench exited 1 at tt_0p70V_25C and ff_0p735V_m20C with "meas::loop_figures_unpark: the logic never unparked the strobe ... the alignment did not end in the run": the insertion alignment had not finished in the deck's 84 cycles, so no loop row got a figure there. At ss_0p665V_105C the same run unparked at input cycle 51.74 and gave placement_err_ps 11.221, locked 1, min_pulse_pct 49.38, edge_errors 0, core_power_mw 0.3457.
- Cause: model/loopstart.tcl centred the insertion preset's window of eight results (the last three bits of alignment d) five codes below the model's B (DSHIFT = 5). That offset was set from the first runs of the insertion preset, when the model had no park gate and lighter fine-line loads than the dll, so its strobe path was short of the transistors'. In the same merge the model's blocks got the park gate, the selects, the feedback path and the dll's loads, and its B moved to the transistors'. At tt the model found B = 2 at m1 4; the preset moved the window a cell down (m1 2, centre 5, expected -3 at m1 4); the transistors' search at m1 2 went 6, 8, 9 and, at the window's end, restarted the whole search (12, 10, ...), the crossing at fine code 10 of m1 2, which is B = 2 at m1 4, the model's own. The restart needs more logic clocks than the 84 cycles hold. At ss the transistors' result was 3 against the model's 1 at m1 0, inside a window clipped at code 0.
- Read from the tt run's waves (m1 and f1 against time, from loop_wave.txt in the run's loop/tran folder).
- Fix: DSHIFT = 0, the window centred on the model's B (commit 5b0bea4). The loop bench on that commit (`signoff sim signoff/loquart.toml loop --corner C` at each corner) found B = 3 at m1 4, 3 at m1 0 and 6 at m1 5 (the model's 2, 1 and 4), inside the window at every corner, unparked at input cycle 51.4 to 51.7 and gave placement_err_ps 5.400 / 11.221 / 4.345, locked 1 / 1 / 1, min_pulse_pct 47.90 / 49.38 / 48.99, edge_errors 0, core_power_mw 0.3850 at tt (tt / ss / ff). The sign-off run of the whole configuration was not made again on that commit.
- Later (commit 53bff9d, to shorten the run): the window cut to four results (DBITS 2) centred one code above the model's B (DSHIFT = -1), from the offsets above (the transistors' B one code above the model's at tt, two at ss and ff), so that B + 1 and B + 2 lie inside it. `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C`: at tt_0p70V_25C the window 2..5, last trial 3, X (8, 3); at ss_0p665V_105C 1..4, last trial 2, X (2, 5): the same X as with eight results, no retry, unpark at input cycle 35.55 and 35.74; at ff_0p735V_m20C 4..7, last trial 5, X (9, 2), unpark at 35.43 (the same X as on commit 5b0bea4 at all three). A B three or more codes above the model's, or at it, ends at the window's end and restarts the search, which the run's 55 cycles do not hold.
- Again (the fine line of six loaded nodes, the landing cells of the longer phase and the wires on the park gate's and the selects' nodes, the tree of commit ef42251): `signoff sim signoff/loquart.toml loop --corner ff_0p735V_m20C --out build/signoff/loop_ff` exited 1 with "the logic never unparked the strobe": the model found B = 3 at m1 5, the window of four centred one code above it (3..6) ran 5, 4 and ended at its end, and the whole search (8, 4, 2, ...) had not finished when the run's 63 cycles ended. The offset that DSHIFT = -1 stood for had moved with the cells (at tt_0p70V_25C the transistors' result is now two codes above the model's, 7 against 5; at ff at it).
- Fix: three bits (DBITS 3), a window of eight results centred on the model's own B (DSHIFT 0, no hand-set shift), the six inside it B - 2 .. B + 3 taken at once; lstate::d_start keeps half the window (4 codes) from a fine end. The insertion run is 79 cycles (16 more). The same bench on commit e63cf83: ff the model's B = 3 at m1 5 moved a cell down (m1 4, centre 8), the transistors' result 8 at m1 4 in two trials, unpark at input cycle 59.43, placement_err_ps 1.022, min_pulse_pct 48.29, edge_errors 0, locked 1; tt (`--corner tt_0p70V_25C`) the result 7 at m1 2 against the model's 5, unpark at 59.55, placement_err_ps 0.326, min_pulse_pct 48.41, locked 1. The insertion run took 1058 s (ff) and 1027 s (tt) of ngspice CPU with the machine loaded (1-minute load 4 to 8). ss_0p665V_105C was run on the tree before the fix (two bits, placement_err_ps 1.08, locked 1) and not again.
- Read again (the insertion runs of the sign-off run of commit a99add7, DBITS 3: f1 at each input rise, early, and f1 once d has ended, from each run's loop_wave.txt, loop_codes.txt and loop_park.txt): d's result is the last trial that read early (rtl/sequencer.sv: a trial that reads early is kept), not its last trial, d_f1. At tt_0p70V_25C the trials 6 (early), 8 and 7 (late) gave 6, one code above the model's B = 5 at m1 2: the "7 against 5" above is the last trial. At ss_0p665V_105C 6 (early), 8, 7 (late) gave 6 against the model's 5 at m1 10. At ff_0p735V_m20C 9 (late), 7, 8 (early) gave 8 at m1 4, the model's B = 3 at m1 5 carried a cell down with CPC 5; at m1 4 the model's own table puts its crossing between 7 and 8. So at each corner the transistors' result is one code above the model's at the same coarse code, not two.
- Where the model's d path and the dll's differ, stage by stage: a copy of each corner's insertion deck of that run (its loop/tran/run.sp; the circuits are the same up to commit 4b096cd) cut to 24 input cycles and writing the nets along the path, run in bare ngspice (`ROOT=<the run's tree> ngspice -b run.sp`, 321 / 318 / 341 s of CPU (user and system) at tt / ss / ff, 1-minute load 1 to 10). Rise to rise at vdd/2, the mean over the first trial's cycles (tt m1 2 band 1, ss m1 10 band 0 with d_per 1, ff m1 4 band 3), the model's entry of the same run's delays.tcl first (ps):

| stage | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C |
|---|---|---|---|
| cdc (t_cdc_r) | 24.11 / 24.24 | 32.23 / 32.29 | 19.20 / 19.37 |
| cells to the tap (3, 11, 5 tau_r) | 57.25 / 56.45 | 240.45 / 240.75 | 90.50 / 89.76 |
| multiplexer 1 (t_mux1_r, the line deck's in7; the dll's in2, in10, in4) | 37.25 / 36.76 | 49.42 / 47.25 | 29.86 / 29.83 |
| fine line 1 (t_fine1_r) at the trial codes | code 6 68.09 / 66.37, code 8 81.18 / 77.45 | code 6 91.37 / 88.99, code 8 106.94 / 102.78 | code 9 67.78 / 65.85, code 7 56.78 / 56.12 |
| fo1 to strobe_q (t_setq, the strobe deck's mean of codes 0, 8 and 15) | 29.63 / 30.23 (6), 29.63 (8) | 40.76 / 41.52 (6), 40.62 (8) | 22.83 / 22.93 (9), 23.36 (7) |
| strobe_q to fb_out (t_fb_r: park gate replica, driver, pin, receiver, vdc replica) | 59.75 / 59.70 | 82.92 / 82.91 | 45.73 / 45.81 |
| clock side: clk_rx to ck_tdc (t_vdc0_r) | 23.90 / 24.03 | 31.98 / 32.06 | 19.05 / 19.24 |
| the selects: fb_out to pd_d (b, pd_dsel 1) / ck_tdc to pd_clk (a); the model has none and one decision offset at their inputs for every alignment (pd_offset) | 13.16 / 13.71 (pd_offset 1.627) | 18.71 / 18.96 (1.010) | 9.87 / 10.45 (1.493) |
| pd_d less pd_clk at the detector's pins, and its reading | code 6 -0.81 (-1.28 .. -0.45) early, code 8 +9.82 late | code 6 +1.40 (+0.80 .. +1.82) early, code 8 +14.33 late | code 9 +3.73 late, code 7 -5.68 early |

- Read: the strobe feedback path itself, strobe_q to fb_out, is the model's within 0.1 ps at every corner. The model's d path is longer than the dll's by about 2.5 ps (tt), 3.5 ps (ss) and 0.9 to 2.5 ps (ff) before the selects, and the selects add 0.25 to 0.58 ps more (the data select through b is that much faster than the clock select in d, which one decision offset for every alignment cannot carry), about 0.5 to 0.9 of a fine code in all (the fine step there is 4.9 to 6.9 ps): the model's crossing lies under a code below the transistors' at every corner. Most of it comes ahead of the latch, outside the strobe deck: fine line 1's rising delays (1.7 to 2.4 ps long at code 6, 3.7 to 4.2 ps at code 8, 0.7 and 1.9 ps at ff's 7 and 9: the line deck's first rise after a bit turns on, docs/failures/model_line_first_segment.md, on signoff/pending) and multiplexer 1 outside the section that the line deck measures (0.5 ps long at in2, 2.2 ps at in10, none at in4); the cells differ by -0.3 to +0.8 ps. The strobe deck's one fo1-to-q figure for every code is 0.6 to 0.8 ps short at code 6 (within 0.14 ps at code 8), the other sign. Nothing in the strobe deck or the model's feedback path was changed: mending only that part moves the model's crossing the wrong way.
- Fix: two bits again (DBITS 2), the window of four results centred on the model's own B (DSHIFT 0, no hand-set shift): B - 1 .. B + 2, its inner two B and B + 1, which hold a transistors' crossing 0 to 1 code above the model's wherever the model's lies within its code. `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C` on commit 4b096cd with DBITS 2 (tt and ff side by side, then ss; 1-minute load 8 to 11): tt_0p70V_25C window 4..7 at m1 2, trials 6 (early) and 7 (late), result 6 (B + 1), X (5, 7); ss_0p665V_105C window 4..7 at m1 10, trials 6 and 7, result 6 (B + 1), X (2, 4); ff_0p735V_m20C window 2..5 at m1 5 (no cell move: the model's 3 lies 2 codes from the fine end), trials 4 (late) and 3 (early), result 3 (B), X (8, 5). The same X as with three bits at each corner, and the same figures: placement_err_ps 0.326 / 1.080 / 1.022, locked 1, min_pulse_pct 48.41 / 47.90 / 48.29, edge_errors 0, core_power_mw 0.4814 / 0.3974 / 0.6041 (tt / ss / ff); the unpark at input cycle 43.55 / 43.74 / 43.43, 16 cycles sooner. The insertion run is 63 cycles: 34918 / 34110 / 36654 iterations and 8820 / 8813 / 8814 time points against 43609 / 42592 / 45690 and 11000 / 10992 / 10993 with three bits (the sign-off run of commit a99add7), 723 / 864 / 749 s of ngspice CPU against 1194 / 1180 / 1235 s at other loads (the step runs, the same 35 cycles in both, took 416 / 466 / 416 s against 511 / 528 / 546 s: scaled by them the saving is about 250, 280 and 190 s a corner).
- Not mended in the model: fine line 1's first-rise error (the line deck), multiplexer 1's delay at sections other than the measured one (the line deck) and one decision offset for the selects in every alignment (the pd deck and the model's detector). Mending them moves the model's crossing up by about 2 ps (ff), 3 ps (tt) and 4.5 to 6 ps (ss, where the saff's own decision point at the pins is only bounded, above 1.82 ps), to within a few tenths of a code of the transistors', on either side; a model crossing above theirs ends at the window's lower end where the model's lies low in its code. So the window's centre is to be read again (the stage table above) when the fine line is rebuilt or those tables change.
