# Logic: placement during a large period drift exceeds 6 ps (open)

- Symptom: in the logic bench's ramp cases, which move the period until the period path's fine code overflows and underflows (up to 10% of T), the worst placement from the start of the ramp on is -4.77 ps (tt, 3.2 GHz), -7.79 ps (tt, 4.4 GHz) and +5.62 ps (ss, 4.0 GHz) (make logic-bench). The bench prints this figure and does not judge it: the placement row of the specification holds after calibration, which the bench checks before each ramp (within -1.91 .. -1.18 ps there).
- Cause: CPC is an integer (5 or 6 against 5.32 to 5.45 codes a cell in band 0): each coarse step of the period path and each carry of the set path moves the delay by up to 0.7 code more or less than the logic counts, and the error adds up over the drift; the bang-bang's lag during the ramp and the set path's hysteresis of 3/4 of a code add to it.
- Fix: open. A CPC with a fraction (several neighbour pairs averaged, or the mean of the dither at two coarse codes) costs search time that the lock-time budget does not have at 5 GHz; a re-measure of B during tracking would need the detector time-shared.
- Since the follower of rtl/set_follower.sv (16-update window, a hysteresis of a whole code; `make logic-bench`): -14.13 ps (ss 4.0 GHz), -13.13 (ss 5.0), -8.09 (tt 4.4) and +7.32 ps (tt 3.2) during the ramps, and -7.26 ps (ff 4.0 GHz, -2%) and -5.70 ps (tt 4.0 GHz, +2%) after the step cases' 2% period steps, printed and not judged: the whole code of hysteresis leaves up to a code between the set path and its derived position (3/4 before), and the period path's limit-cycle mean moves in steps of a code (at ff a shift of 1.38 codes moved it by two, and the set path by three codes where the first-order rule asks 1.72).
- Since the logic bench judges every settled strobe edge against the model's quantisation budget (docs/design.md, The logic bench's placement budget), ramps and steps included, on the restructured logic with the lock window of five updates (`make logic-bench`): the ramps' worst placements, 6.29 ps (tt 3.2 GHz), -8.18 ps (tt 4.4), -13.15 ps (ss 4.0) and -11.70 ps (ss 5.0), lie within the budgets of 21.56, 22.02, 24.84 and 27.16 ps there; after the 2% steps the placement from 512 input cycles on is -1.35 ps (tt, +2%) and +1.21 ps (ff, -2%), and -5.70 and +4.83 ps in the 512 before (printed, not judged). The logic does what its terms allow, and the drift terms (the follower's whole code of hysteresis, the period path's mean known to a code, the integer CPC at each coarse step and carry) are what take the ramps' placement past 6 ps. Still open: a placement within 6 ps during drift needs those terms smaller.
