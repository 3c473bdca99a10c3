# Logic bench: three arithmetic slips survived its placement check

- Symptom: of ten mutants of the logic, three survived the logic bench: X rounded down instead of to the nearest code (placement -5.44 ps), the detector offset's correction with its sign flipped (5.94 ps), and the half-cell pass's read dropped.
- Cause: the bench judged placement against a flat 6 ps, the specification's row, which a noiseless model meets with room for a code's slip; the placement during and after ramps and steps was printed, not judged; nothing checked the period in half cells.
- Fix: every settled strobe edge is judged against the model's own quantisation budget (docs/design.md, The logic bench's placement budget), ramps and steps included; a placement sweep of 63 lock cases adds a bias check of the mean static placement, which moves by half a code or more under the rounding and sign slips (-0.716 and +0.659 codes against -0.208 unmutated, bound 0.282); register 12's period in half cells is checked against the model's cells. The mutation run, tests/logic_mutations.sh (`make logic-mutations`), catches the three (docs/design.md, The logic bench's mutation run).
- Met on the way: with the budget, the sweep showed legitimate static errors of -8.38 ps (ss 4.95 GHz) and 7.17 ps (ss 3.35 GHz), which the former flat 6 ps would have failed: the bench's cases had missed them.
