# Multiplexer timing rule: the select change landed after the new tap had left the level

- Symptom: the first mux bench runs gave rule_margin_ps = -11.6 at tt_0p70V_25C and -27.9 at ss_0p665V_105C (105 C), steps down: the select changed 60 to 88 ps after the old tap's rise, after the new tap (a cell earlier) had fallen.
- Cause: the landing is the multiplexer's data delay, the landing clock, the latch and the select's way to the section, timed from the old tap; a step down's window from the old tap is the level less a cell.
- Attempt 1, a clock combiner ck off the output, aoi 10/5, land_lat latches: 41.1 / 52.8 ps on the cell bench (tt / ss) against 60.0 / 79.2; the slow corner still missed at the 200 ps clamp.
- Attempt 2, the hand-written mux16 (fen, guard): -2.389 / -4.290 ps at ss (-20 / 105 C), 8.5 to 9.4 ps at tt and ff.
- Attempt 3, section enables: 3.6 to 5.0 ps later, -8.321 ps at ss 105 C; taken out (docs/failures/mux_section_enable_landing.md).
- Attempt 4, landing in the longer phase (lph): met at 40% and 60% (least 12.892 ps at ss 105 C), but the mux bench at 50%, 44.1% (lph low) and 56.25% (lph high) on the tree of commit 2d86c61 read -17.147 ps (band 1, step down, the fall landing 86.6 ps after the old tap's fall) and -32.913 ps with doubled wire, a runt in each (`signoff sim`-equivalent bare runs at ss_0p665V_105C, 105 C).
- Attempt 5, the landing clock from the earlier of the landed and the next tap, on clock stacks of their own, with the old select falling two stages after the new one on a rise landing's step down (docs/design.md, Multiplexer timing rule, the fifth attempt at the landing): the runs and what is left are there.
