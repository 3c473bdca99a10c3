# Loop bench at ss: placement 5.338 ps where it was 1.200, with the start estimates of the measured tables

- Symptom: `signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C` on the tree of commit 4e913a5 (the start estimates A_OFF_Q and D_OFF_Q of the measured tables, tracking's rise sample) gave placement_err_ps 5.338 (limit 6), against 1.200 in the `.ci/run` of commit ae0d2b6; tt and ff gave 0.343 and 1.067 ps as before (the same bench on commit 950123c), and the step run 5.618 ps at ss as before.
- Cause (the two runs' notes): the cold start reached the same crossings in another form. Alignment a ended at (m2, f2) = (4, 6) where it had ended at (5, 2) (22 fine codes both, CPC 4), and d started at m1 9 where it had started at m1 10, so the model's B was (9, 8) (before (10, 5)) and the transistors' d search found (9, 10) where it had found (10, 7): 46 fine codes against 47, X (2, 3) against (2, 4), one code less. d's start puts the estimated crossing nearest fine code 7.5, and with true estimates it lands there; fine line 1's code-8 entry of the model's table reads about 3 ps high (row model_line_first_segment), which moves the model's B near code 8. The placement moved by 4.1 ps, two thirds of the 6.07 ps fine LSB at ss: the quantisation of X. Not run: the former D_OFF_Q alone.
- Fix: none taken; the row is met at every corner. The model's line deck (row model_line_first_segment) is where the code-8 error is to be mended.
- Runs: the loop bench at ss on commit 4e913a5's tree (`signoff sim`, 919 s of wall, 14.5 and 14.3 s of CPU a cycle), at tt and ff on commit 950123c's.
