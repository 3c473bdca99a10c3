# Multiplexer timing rule: the select change landed after the new tap had left the level

- Symptom: the first mux bench runs gave rule_margin_ps = -11.6 at tt_0p70V_25C and -27.9 at ss_0p665V_105C (105 C), steps down: the select changed after the new tap (a cell earlier) had fallen.
- Cause: the landing (data delay, clock, latch, select) was timed from the old tap; a step down's window from it is the level less a cell.
- Attempt 1, a clock combiner off the output, land_lat latches: 41.1 / 52.8 ps on the cell bench (tt / ss) against 60.0 / 79.2.
- Attempt 2, the hand-written mux16 (fen, guard): -2.389 / -4.290 ps at ss (-20 / 105 C).
- Attempt 3, section enables: -8.321 ps at ss 105 C; taken out (docs/failures/mux_section_enable_landing.md).
- Attempt 4, landing in the longer phase (lph): met at 40% and 60% (12.892 ps at ss 105 C); at 50% and the landing phase's hysteresis edges (the bench of commit 0e2cf4e, bare ngspice, on the cells of commit 2d86c61) -17.147 ps at ss 105 C (band 1, step down, a fall landing) and -32.913 ps with doubled wire.
- Attempt 5, the landing clock from the earlier of the landed and the next tap on clock stacks of their own, make before break on a rise landing's step down: met with a single wire load everywhere, least 7.409 ps (ss 105 C); doubled wire -1.632 ps at ss 105 C (`signoff sim signoff/loquart.toml mux` on commit 13b4ecf). Not kept: in the loop bench it moved runts_transistors to 44.11 / 43.52 / 45.20% and placement to 6.468 / 3.983 / 3.256 ps at tt / ff / ss, power to 0.5765 mW at tt (commit 93d38e0); the cells are attempt 4's.
