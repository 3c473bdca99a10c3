# Logic bench: 13 failures in 5 cases on tables made from the circuits

- Symptom: the logic bench (`make -s logic-bench`) gave failures = 0 in 98 cases on the tables of commit fb06a23's circuits (some figures estimates) and failures = 13 in 5 cases on the tables that `make -j2 logic-tables` made from the model bench's block decks on the tree of commit 8bf7bb3: ramp_tt_3p2 and ramp_tt_4p4 (the set path made no carry during the ramp), place_ss_50 and ramp_ss_5p0 (placement error -10.65 ps over the budget's 8.74 ps after lock at ss 5.0 GHz; ramp_ss_5p0 also three low pulses of 77.0 to 82.9 ps under 45% of 181.5 to 189.5 ps and 3 select violations), dither_ss_5p0 (the set path moved 22 times while the period path only dithered). 58 cases locked at 501 input cycles, where 87 had locked at 437.
- Cause, found by putting the old tables' figures back one group at a time (the bench on each mix, scratch runs, not committed) and by prints from a scratch copy of the bench: the retries (61 in the bench, every one alignment a's) come from t_fine0, 15.8 / 20.7 / 12.9 ps longer at tt / ss / ff (the fine line of six loaded nodes), against a's start estimate A_OFF_Q, set from the old tables; with the old t_fine0 alone 3 cases lock at 501. At ss 5.0 GHz the insertion delay now puts X a whole period further (n = 2 where it was 1; CPC 3 against tau / lsb = 3.605): the old t_mux alone (2.9 ps less), the old t_fine0 alone or the old strobe path figures alone (1.6 to 1.8 ps less) each bring n back to 1 and place_ss_50 and dither_ss_5p0 pass; the budget's terms there sum to 1.442 codes and the error is 1.76 codes (the term that the extra period misses is not found). The ramp cases choose their direction from the period path's fine code and end each leg on its coarse step, so whether the set path carries follows the codes it locked at (f1 4 with the ramp going up at tt 3.2 GHz, f1 5 going down at tt 4.4 GHz, no carry); ramp_ss_5p0's first leg now goes down, to 180.9 ps (5.53 GHz, above the range), where its runts and select violations come.
- Fix: none in the tables, which are measurements: the cases stay in as listed misses (signoff/pending, loquart:spec:logic_bench); the start estimates, the budget's term for a whole period more in X and the ramp cases' direction are to be set from the measured tables.
- Run: `make -j2 logic-tables` on commit 8bf7bb3 (clean), then `make -s logic-bench` on commit 8db9623, 22 s.
- Then the start estimates: A_OFF_Q and D_OFF_Q made again as the same ratios on the model bench's tables of the fine line of six loaded nodes (rtl/sequencer.sv's header, docs/design.md The model bench). The logic bench on the regenerated tables: failures = 7 in 5 cases (`make -s logic-bench` on the tree of commit 2695336 with the new estimates, 21 s): the two tt ramps as before, ramp_ss_5p0 one select violation (its first leg above the range), lock_ss_5p6 three low pulses of 77.5 ps under 45% of 178.6 ps, and retry_ss_4p35, whose input no longer costs a retry (the case's premise, to be chosen again); place_ss_50 and dither_ss_5p0 pass, every case that locks does so at 437 input cycles but place_ff_38, at 501. The model bench's cold starts lock after 444 input cycles at tt, ss and ff (500 / 444 / 500 before).
