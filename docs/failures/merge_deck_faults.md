# Decks that did not follow the cells they load (sign-off run of commit f8c76d6)

- Symptom: `.ci/run` on a clean clone at f8c76d6 ended SIGNOFF FAIL: (1) the model, loop and agree benches at tt_0p70V_25C stopped in the pd deck ("copy b: 13 cycles read the new level and 2 the old, at least 3 each needed"); (2) at ss_0p665V_105C in the line deck ("band 1, fine line 2: blk::segment_code: f2 is 8 at 709.6 ps, not the segment's 10"); (3) the agree bench at ff_0p735V_m20C at the end of its transistor run ("no such vector xdut.f2l_0"); (4) the fine bench at ff_0p735V_m20C, -20 C with "timestep too small" at a code driver's middle node (3 ps steps).
- Cause: each deck was written for the cells before fine_line's per-node codes and landing clocks and pd_sel's symmetric gate. (1) The sweep's placement fit was made with the former fine line and selects, and copy b's decision point moved to the sweep's end. (2) The codes stepped when the fine outputs alone were low, and the slower fine line at ss let the next pulse enter before the step. (3) The deck read the dll's former landed-code net. (4) One driver on both code sets; with a driver for each, still at 3 ps.
- Fix: (1) the sweep 32 cycles from 6 ps before the clock (model/model_bench.tcl); (2) the band and code steps wait for both fine outputs as well (model/decks/line.sp); (3) the deck reads f2l_n1_0..3 (model/decks/agree_loop.sp); (4) a driver for each code set and 2 ps steps (benches/fine.sp). Checked on commit 9cdf02b: the model bench at tt and the loop bench at tt and ss ran through their block measurements; the fine bench at ff -20 C ran through. The whole sign-off run was not made again.
