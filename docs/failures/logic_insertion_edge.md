# Logic: the 5.0 GHz cold start at ss failed where the strobe path is longer than the period

- Symptom: the model bench at ss_0p665V_105C (bare ngspice, `make model CORNER=ss_0p665V_105C` at commit fb06a23): the cold start at 5.0 GHz never enabled the strobe; cal_fail rose at 91.8 ns, in alignment d.
- Cause: d aligns the strobe path from input edge n with edge n+1. At ss 5.0 GHz (band 0, tau 21.9 ps) the whole strobe path with its feedback equals the period at m1 = 0 and a fine code of about 2, and about half a cell under m1 = 0 once the feedback passes the driver's replica (docs/failures/logic_constants.md). The start estimate clamped to m1 = 0, the search ended at fine code 0, and a saturated result at m1 = 0 was cal_fail.
- Fix (rtl/sequencer.sv): where the estimated crossing with edge n+1 lies under one cell, d takes the crossing with edge n+2, one period further up (X is a position modulo the period); a result of 0 at m1 = 0 (15 at m1 = 15) moves d by one period as a retry instead of failing.
- Run: the cold start at ss 5.0 GHz then locked after 417 input cycles (model bench, ss_0p665V_105C; docs/design.md, The model bench).
- Seen on the way: with d on edge n+2, tracking still stepped X by (nt + 1/4) of A's drift; in a period ramp at ss 5.0 GHz (scratch run) the set path changed 4 times and the strobe drifted to -36.9 ps. The sequencer keeps d_per (d's periods beyond the first) and tracks with nt + d_per + 1/4: 108 set-path changes and -12.9 ps in the same ramp (ramp_ss_5p0 in the logic bench; docs/failures/logic_drift_placement.md).
