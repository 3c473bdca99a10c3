# Placement at ss: on the limit once the loop bench's time step is counted

- Symptom: the placement row reads 5.363 ps at ss_0p665V_105C in the sign-off run of commit 19fd8df, met. A cold start on transistors with the shipped logic and the strobe at 10 fF x cscale, at 1.25 ps steps, puts the placement at ss on the 6 ps limit: it reaches the same codes as at 2 ps (band 0, X = (2, 3)), and with those codes held a finer step moves the strobe earlier again. That run is not kept in the project.
- Cause: the loop bench's 2 ps step reads placement low: 3.771 ps at 1 ps steps against 2.982 ps at 2 ps, at tt (the loop bench side by side on commit e0c9fce; model/decks/loop.sp, its analysis section), about 0.8 ps, a fifth of a fine step. At ss the figure's margin, 0.637 ps, is under that error; the design's own budget gives 7.4 ps root-sum-square at ss (docs/design.md, Error budget against the 6 ps placement row).
- Fix: not made. The row's status in the results tables (docs/row_notes) and the budget's reading in docs/design.md say that at ss the figure is within the time-step error of 6 ps. A 1 ps step in the loop bench took 1044 s against 684 s at tt (the same runs), over CI's CPU budget (signoff/pending, ci_cpu_budget), and no cost attempt is made before the whole specification is built.
- Attempts: none.
