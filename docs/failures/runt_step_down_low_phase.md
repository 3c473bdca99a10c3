# A coarse step down that lands in the low phase at ss: a runt that the loop bench's step run does not make

- Symptom: at ss_0p665V_105C, 4.0 GHz, 50% input duty, band 0, a coarse step of the set path down on a fine underflow, (2, 0) to (1, 3) as rtl/step_cand.sv makes it, landing in the low phase (lph = 1), cuts the strobe's low pulse under runts_transistors' 45%. The sign-off run's step run (commit 19fd8df) lands its coarse step in the high phase and reads 47.91%, so signoff meets the row. The transistor run that showed the runt (a cold start with the shipped logic) is not kept in the project.
- Cause: the select lands, but the fine code lands only in part before the next edge has entered the fine line: the late fine-code landing in the shorter low phase that the mux bench prints as fine_slack, -12.829 ps at ss_0p665V_105C, 105 C, band 1, step down (the bench of commit 0e2cf4e in bare ngspice).
- Fix: not made. The row's status in the results tables (docs/row_notes) says where it holds; signoff/pending carries the miss under mux_fine_slack_short_low and mux_rule. It needs a fine_land change, or a landing phase rule that keeps the fall landing out of the shorter low phase.
- Attempts: none on this failure; the five attempts at the landing are in docs/failures/mux_rule_landing_late.md.
