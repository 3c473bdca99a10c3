# Logic bench on tables made from the circuits: 13 failures in 5 cases, then the cases chosen again

- Symptom: the logic bench (`make -s logic-bench`) gave failures = 0 in 98 cases on the tables of commit fb06a23's circuits and failures = 13 in 5 cases on the tables that `make -j2 logic-tables` made on commit 8bf7bb3: ramp_tt_3p2, ramp_tt_4p4, place_ss_50 and ramp_ss_5p0 (placement -10.65 ps against a budget of 8.74 ps at ss 5.0 GHz), dither_ss_5p0.
- Cause: the measured t_fine0 is 15.8 / 20.7 / 12.9 ps longer at tt / ss / ff than a's start estimate assumed (retries); at ss 5.0 GHz X lies a period further (n = 2); cases chosen on the old tables no longer reach their condition.
- Fix: none in the tables, which are measurements; the estimates and cases are set from them, and a failing case stays listed (signoff/pending, loquart:spec:logic_bench).
- Run: `make -s logic-bench` on commit 8db9623 (22 s).
- Attempt, A_OFF_Q and D_OFF_Q made again on the measured tables (commit 2695336): failures = 7 in 5 cases.
- Attempt, six cases chosen again on the measured tables, each keeping its checks: failures = 56 in 14 of 122 cases, all listed (commit a96d1ab, 31 s); misses: calc_x's clamp at X = 1 code, n = 2 runts at ss, ramp_ss_5p0's select violation.
- Attempt, tracking's rise sample (docs/failures/tracking_early_rise_sample.md): the n = 2 cases pass; failures = 14 in 5 cases on the merged tree, ramp_tt_3p2 among them, then chosen again as ramp_tt_3p32 (1 carry).
- Attempt, calc_x mended (rtl/calc_x.sv, stage 3): `make -s logic-bench` on commit 3d975fe gives failures = 4 in 1 of 123 cases, ramp_ss_5p0 (first leg to 5.72 GHz: placement 27.50 to 27.53 ps against 27.49, and a select violation), the one listed case.
