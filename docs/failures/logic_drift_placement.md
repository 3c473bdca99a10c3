# Logic: placement during a large period drift exceeds 6 ps (open)

- Symptom: in the logic bench's ramp cases (the period moved up to 10% of T), the worst placement from the ramp's start on is -4.77 ps (tt, 3.2 GHz), -7.79 ps (tt, 4.4 GHz) and +5.62 ps (ss, 4.0 GHz) (`make logic-bench`). After calibration, before each ramp, it is -1.91 .. -1.18 ps.
- Cause: CPC is an integer (5 or 6 against 5.32 to 5.45 codes a cell in band 0): each coarse step and carry moves the delay up to 0.7 code off what the logic counts, adding up over the drift; the bang-bang's lag and the 3/4-code hysteresis add to it.
- Fix: open. A fractional CPC costs search time the 5 GHz lock budget lacks; re-measuring B while tracking needs the detector time-shared.
- Attempt, the follower of rtl/set_follower.sv (16-update window, a whole code of hysteresis; `make logic-bench`): -14.13 ps (ss 4.0 GHz), -13.13 (ss 5.0), -8.09 (tt 4.4), +7.32 ps (tt 3.2) during the ramps; -7.26 ps (ff 4.0 GHz, -2%) and -5.70 ps (tt 4.0 GHz, +2%) after the 2% steps.
- Attempt, the restructured logic with the five-update lock window (`make logic-bench`; budget: docs/design.md, The logic bench's placement budget): the ramps' worst, 6.29 ps (tt 3.2 GHz), -8.18 (tt 4.4), -13.15 (ss 4.0), -11.70 ps (ss 5.0), lie within budgets of 21.56, 22.02, 24.84 and 27.16 ps; after the 2% steps -1.35 ps (tt, +2%) and +1.21 ps (ff, -2%) from 512 input cycles on.
- Open: the drift terms (the follower's whole code of hysteresis, the period path's mean known to a code, the integer CPC at each coarse step and carry) take the ramps' placement past 6 ps; a placement within 6 ps during drift needs them smaller.
