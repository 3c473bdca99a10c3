# Logic setup at 5.0 GHz / 8: the set estimate behind the detector's sample

- Symptom: the pre-placement estimate (`make sta`, commit 3845df0; docs/design.md, Logic timing estimate) gave setup WNS -2438.1 ps at SS and -750.9 ps at FF with clk_log at 1600 ps.
- Cause: the worst paths start at early_n, the detector's sample on clk_log's fall (decision D5), which makes alignment d's last decision; the set estimate calc_x reads it at once, and its arithmetic (60 cells into m1, f1 and clamp) has half a period, 800 ps.
- Fix: early's sample only selects between next states worked out for 0 and 1; X is a unit (rtl/calc_x.sv) on a multicycle path; d's start is worked out ahead (rtl/d_start.sv); the follower is a pipeline (rtl/step_cand.sv); the reset releases through ten flops (rtl/rst_tree.sv); band_search keeps a running best.
- Attempt, first restructuring: -1331.8 / -221.7 ps (SS / FF).
- Attempt, the and-or select: -385.8 / +436.3 ps.
- Attempt, commit 2adddbe: -328.2 / +437.0 ps.
- Attempt, d's start as a two-stage pipeline: -351.6 ps at SS, recovery -173.9 ps.
- Attempt, commit df5f875: -495.7 ps at SS (the band choice alone), +455.2 ps at FF.
- Attempt, commit bad1a3f: -506.3 / +477.7 ps.
- Attempt, commit 37d7cba (the same band choice: logic bench, 98 cases, failures = 0): +26.7 ps at SS, +410.1 ps at FF, recovery +180.1 / +764.6 ps, hold +10.6 / +2.9 ps (`make sta`).
- Open: the worst SS paths run from early_n through the sample's select, one cell driving 55 to 59 pins; two equivalent band_search forms gave +11.4 and -56.6 ps (scratch `make sta`), so that margin lies between -56.6 and +126.7 ps over four mappings. A buffer tree or a split of the net would end it; not done.
