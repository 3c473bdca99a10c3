# Tracking: early sampled at clk_log's rise cut the loop delay, and the agree bench's trajectory figure rose

- Symptom: tracking took the detector's output at clk_log's fall (early_n): a loop delay of three updates and a period path limit cycle of 5 fine codes (about 10 updates).
- Fix (commit 266dda5): tracking samples early at clk_log's rise (early_p) and again at the next fall (early_s), the update selecting with early_s: a loop delay of two updates. The alignments keep early_n. Margin: the period path plus clk_log's lag, at most 181 ps (ss), stays under the 200 ps period at 5.0 GHz; a late decision only makes that update's delay three.
- Run, model bench (`signoff sim signoff/loquart.toml model --corner C`): a limit cycle of 3 codes at 3.0, 4.0 and 5.0 GHz at all three corners (5 on commit 7b4e15b). Loop bench (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): placement_err_ps 0.343, as in the sign-off run of commit 36a715e. `make logic-bench`: 98 cases, 0 failures.
- Run, agree bench (`signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C`): window 8 + 53 cycles (8 + 77 before), 704 s of CPU against 1265; placement_err_pct 4.58%; trajectory_err_pct 40.00% (28.57% on commit b98c4bd). At ss and ff the window is 8 + 53 too: 183 transistor cycles over three corners in place of 279.
- Cause of the rise: the one update decided otherwise at the top (docs/failures/agree_trajectory.md): 2 codes apart, against an excursion of 5 codes instead of 7.
- Attempt 1, taken back (commit 33ec41f): the agree figure was worse.
- Attempt 2, taken again: no other row moved, the window is shorter, and a half-code follower hysteresis has room. On the merged tree `make logic-bench`: failures = 13 in 7 of 113 cases, 49 in 15 with the falling-edge pair.
