# Logic bench on tables made from the circuits: 13 failures in 5 cases, then the cases chosen again

- Symptom: the logic bench (`make -s logic-bench`) gave failures = 0 in 98 cases on the tables of commit fb06a23's circuits (some figures estimates) and failures = 13 in 5 cases on the tables that `make -j2 logic-tables` made from the model bench's block decks on the tree of commit 8bf7bb3: ramp_tt_3p2 and ramp_tt_4p4 (the set path made no carry during the ramp), place_ss_50 and ramp_ss_5p0 (placement error -10.65 ps over the budget's 8.74 ps after lock at ss 5.0 GHz; ramp_ss_5p0 also three low pulses of 77.0 to 82.9 ps under 45% of 181.5 to 189.5 ps and 3 select violations), dither_ss_5p0 (the set path moved 22 times while the period path only dithered). 58 cases locked at 501 input cycles, where 87 had locked at 437.
- Cause, found by putting the old tables' figures back one group at a time (the bench on each mix, scratch runs, not committed) and by prints from a scratch copy of the bench: the retries (61 in the bench, every one alignment a's) come from t_fine0, 15.8 / 20.7 / 12.9 ps longer at tt / ss / ff (the fine line of six loaded nodes), against a's start estimate A_OFF_Q, set from the old tables; with the old t_fine0 alone 3 cases lock at 501. At ss 5.0 GHz the insertion delay now puts X a whole period further (n = 2 where it was 1; CPC 3 against tau / lsb = 3.605): the old t_mux alone (2.9 ps less), the old t_fine0 alone or the old strobe path figures alone (1.6 to 1.8 ps less) each bring n back to 1 and place_ss_50 and dither_ss_5p0 pass; the budget's terms there sum to 1.442 codes and the error is 1.76 codes (the term that the extra period misses is not found). The ramp cases choose their direction from the period path's fine code and end each leg on its coarse step, so whether the set path carries follows the codes it locked at (f1 4 with the ramp going up at tt 3.2 GHz, f1 5 going down at tt 4.4 GHz, no carry); ramp_ss_5p0's first leg now goes down, to 180.9 ps (5.53 GHz, above the range), where its runts and select violations come.
- Fix: none in the tables, which are measurements: the cases stay in as listed misses (signoff/pending, loquart:spec:logic_bench); the start estimates, the budget's term for a whole period more in X and the ramp cases' direction are to be set from the measured tables.
- Run: `make -j2 logic-tables` on commit 8bf7bb3 (clean), then `make -s logic-bench` on commit 8db9623, 22 s.
- Then the start estimates: A_OFF_Q and D_OFF_Q made again as the same ratios on the model bench's tables of the fine line of six loaded nodes (rtl/sequencer.sv's header, docs/design.md The model bench). The logic bench on the regenerated tables: failures = 7 in 5 cases (`make -s logic-bench` on the tree of commit 2695336 with the new estimates, 21 s): the two tt ramps as before, ramp_ss_5p0 one select violation (its first leg above the range), lock_ss_5p6 three low pulses of 77.5 ps under 45% of 178.6 ps, and retry_ss_4p35, whose input no longer costs a retry (the case's premise, to be chosen again); place_ss_50 and dither_ss_5p0 pass, every case that locks does so at 437 input cycles but place_ff_38, at 501. The model bench's cold starts lock after 444 input cycles at tt, ss and ff (500 / 444 / 500 before).

## The new cases on the measured tables

- Symptom: the bench's saturation, X-sweep, clamp, coarse-steps, retry-out and dither cases and its CPC, start and x_code checks had been written and their inputs chosen on the tables of commit fb06a23's circuits. On the measured tables with the new start estimates (`make -s logic-bench` on commit d760b2b) they gave failures = 49 in 15 of 113 cases: lock_ss_5p6, retry_ss_4p35, ramp_tt_4p4, ramp_ss_5p0, dither_ss_5p52, retry_out_tt_4p0, xend_ss_536 to xend_ss_560, xend and place_ss_48. Two cases that passed had lost their condition too. One was below_ff_2p8, where the mutation run's band6_lost survived. The other was clamp_ss_5p0, whose clamp flag stood from the cold start.
- Triage (prints from a scratch copy of the bench with the calc_x inputs and outputs at X, +only=NAME, +probe_corner/+probe_f, a lock scan of tt, ss and ff from 3.00 to 5.00 GHz by 0.01 and of ss to 5.60; scratch copies, not committed). Five cases were chosen to reach a condition that the same input no longer reaches, and were chosen again on the measured tables, each keeping its checks:
  - retry_ss_4p35 -> retry_ff_3p556. ss 4.35 GHz no longer costs a retry (437 input cycles). On the measured tables only ff 3.548 to 3.565 and 3.795 to 3.812 GHz retry (501 input cycles; no input at tt or ss does). At ff 3.556 GHz alignment a starts at coarse code 11, one code off, and retries to 10. The case is in the middle of the first range and is not the sweep's place_ff_38.
  - ramp_tt_4p4 -> ramp_tt_4p48. The set path makes no carry at tt 4.34 to 4.45 or 4.50 GHz. At 4.46 to 4.49 GHz X lies at (5, 2) and the ramp's first leg goes down, so the set path carries once.
  - retry_out_tt_4p0 -> retry_out_ff_3p0. At tt 4.0 GHz alignment a starts at coarse code 7 under the new A_OFF_Q, so the line's start ends the retries after 7, where 8 are needed (tt 4.8: 6; ss 3.0: 8, ending at code 0). ff 3.0 GHz starts at 11 and ends after 8 retries at code 3. The case now fails when a starts at or under MAX_RETRY, so it can no longer pass without proving anything.
  - xend (ss 5.36 to 5.60 GHz) -> ss 4.72 to 5.00 and 5.36 to 5.60 GHz by 0.04. The measured tables wrap X by a period at 5.02 GHz and up (X at (5, 6) to (6, 9), least x_code 21), so the old range never reached the line's start. X is at (0, 0) from 4.76 to 5.01 GHz and wrapped to (7, 7) from 4.95 to 4.98. The old range stays for what it catches (n = 2, below).
  - clamp_ss_5p0 -> clamp_ss_4p6. At ss 5.0 GHz X is at (0, 0) after calibration and calc_x's clamp flag is already up (below), so the flag check passed one cycle into the ramp without a tracking clamp. At ss 4.6 GHz X lies at (0, 3): the follower walks three steps down and the clamp flag rises after 462 cycles of ramp. Both clamp cases now fail when the flag stands before the ramp.
  - below_ff_2p8 (found by the mutation run: band6_lost survived). At ff 2.8 GHz T / tau7 = 13.99, so the band check does not judge there. Band 6 is now the band the cells ask from 2.743 to 2.883 GHz. below_ff_2p83 (every T / tau 0.11 or more from a whole number) judges it, and fails when it cannot. below_ff_2p8 stays as a below-range case.
- Real misses (kept then, signoff/pending loquart:spec:logic_bench and a row of the follower at n = 2, both since mended but ramp_ss_5p0: below):
  - place_ss_48, xend_ss_476, xend_ss_480: x_code 1, 2, 1 with the set path at (0, 0), CPC 3. This is inside the range, at ss 4.76 to 4.80 and 4.85 to 4.86 GHz. calc_x (place_ss_48: B = (5, 8), T = (9, 2), CPC 3) ends its normalisation with xc = -1 and a fine code of 4. It takes no whole cell out of a fine code of CPC or more while the cell is negative, so it clamps to (0, 0) and raises the clamp flag, where X = 1 code fits at (0, 1). x_est keeps the true 1. With X exactly 0 (xc = -1, fine code = CPC: ss 4.84 to 5.01 GHz) it raises the cold start's clamp flag at (0, 0) as well. In a scratch copy, one step after the fine-code loop (while xc < 0 and the fine code is at least CPC: one cell up) clears all of it and nothing else moves: failures 56 -> 47, no cold-start clamp flag in the X sweep.
  - xend_ss_496 (inside the range) and lock_ss_5p6, dither_ss_5p52, xend_ss_536 to xend_ss_560 (above it, within the frequency check's reach): n = nt + d_per = 2 at ss 4.95 to 4.98 and 5.02 to 5.60 GHz (none at tt or ff from 3.00 to 5.00 GHz). The set-path follower moves with the period path's limit cycle (10 and up to 40 changes), with placement up to -12.69 ps against static budgets of 8.74 to 9.65 ps. Each of its steps down gives a low pulse of T/2 - (t_reset - t_set) - lsb: at ss 5.6 GHz that is 89.29 - 5.75 - 6.06 = 77.5 ps, 43.4% of T, and 89.0 ps, 44.1%, at 4.96 GHz. The pulses are on the set path, fine line 1 to the latch, and come from the model's code landing. The model lands a code d_fine = 4.377 ps after fine line 1's rising output, which is t_fine0 + c lsb + d_fine = 61.8 + 6.06 c ps after the line's input. From c = 5 on (X at (5, 6..9)) that is after the falling edge has entered (T/2 = 89.3 ps), so the fall keeps the old code and the next rise takes the new one. The land deck's t_fland = 61.826 ps from the line's input lands before the fall at every code (signoff/pending logic_tables_format). With the model landing at t_fine0 + d_fine after the line's input (scratch copy) the low pulses go, in lock_ss_5p6 (6 -> 3 failures) and dither_ss_5p52 (4 -> 1), and the follower's moves and placement stay.
  - ramp_ss_5p0: 1 select violation, mux 2 from 2 to 1, a step down of the period path, in the first leg, which goes down to 180.8 ps (5.53 GHz, 8.3 cells a period). The landing comes t_mux + d_sel = 76.8 ps (3.5 cells) after the old tap's rise. For a step down the new tap has then fallen wherever T/2 < t_mux + d_sel + tau = 98.7 ps (above 5.07 GHz at ss; 1.3 ps to spare at 5.0 GHz). The rule (mux_rule, OWN_EDGE 1, LAND_CELLS 2) judges the landing 2 cells after the edge and lets the step through. In scratch copies, LAND_CELLS 3 holds the step (rule_wait), so the period path cannot follow (11 checks fail). LAND_CELLS 4 reads two low taps and lets the violation through. The measured landing is 3.52 / 3.65 / 3.81 cells at ss / tt / ff.
- Run: `make -s logic-bench` on commit a96d1ab (31 s): failures = 56 in 14 of 122 cases, all listed. `make reset-bench` gives 3670 checks, 0 unknown outputs; `make rtl-test`, `tclsh tests/all.tcl` (422 passed) and `make lint` pass.
- With tracking's rise sample on the same tables (docs/failures/tracking_early_rise_sample.md) ramp_tt_3p2 made no set-path carry again (24 changes, 0 carries): a scan of the ramp case by 0.04 GHz at tt from 3.00 to 3.48 GHz (a scratch copy of the bench with the ramp's input from a plusarg) carries at 3.16, 3.28 to 3.36, 3.44 and 3.48, none at 3.00 to 3.12, 3.20, 3.24 and 3.40; the case is ramp_tt_3p32 (1 carry in the bench), its purpose and checks the same. The n = 2 cases inside and above the range (lock_ss_5p6, dither_ss_5p52, xend_ss_496 and xend_ss_536 to 560) pass with the rise sample's smaller limit cycle: `make -s logic-bench` on the merged tree gives failures = 14 in 5 cases before this change (ramp_tt_3p2, ramp_ss_5p0, place_ss_48, xend_ss_476, xend_ss_480).
- calc_x mended (rtl/calc_x.sv, stage 3: while the cell is negative and the fine code is a cell or more, a whole cell back, twice at most; tests/cases/calc_x_tb.sv's reference the same, 108112 checks at its stride in make rtl-test): place_ss_48, xend_ss_476 and xend_ss_480 pass, with X at (0, 1), (0, 2) and (0, 1) and no clamp flag, and the X sweep raises no cold-start clamp flag. `make -s logic-bench` on the tree of commit 3d975fe: failures = 4 in 1 of 123 cases, ramp_ss_5p0 (its first leg to 174.9 ps, 5.72 GHz: placement 27.50 to 27.53 ps against 27.49, and the select violation above), the one listed case.
