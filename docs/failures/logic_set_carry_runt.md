# Logic: a set-path carry up from fine code 15 gives a runt at ss 5.0 GHz (open)

- Symptom: the logic bench's override walk at ss 5.0 GHz (set path from (0, 4) two cells up) gave low pulses of 77.2 and 88.7 ps (38.6% and 44.4% of T) at each carry from (m, 15) to (m + 1, 16 - CPC) (a trial case, ovr_ss_5p0, not kept in the bench; the same case at tt 3.0, 4.0, 5.0, ss 3.0, 4.0 and ff 3.0, 4.0, 5.0 GHz passes).
- Cause: the select lands at the multiplexer's rising output edge, so the pulse on which it lands falls through the new tap, a cell later; the fine code lands 36.8 + 15 x 5.85 + 16.6 = 141 ps after the multiplexer's rising edge at fine code 15, while that pulse's fall enters the fine line 100 + 21.7 = 121.7 ps after it. So the fall takes the new select with the old fine code and the next rise both new codes: the low pulse is short by a cell less the step's three codes. It is the model's form of signoff/pending fine_land_late. Tracking makes the same carry where the set path follows a drift up through fine code 15; no tracking case of the bench has made one at ss 5.0 GHz (ramp_ss_5p0: no set-path carry).
- Fix: open. Ways: carry the set path at a fine code whose landing window holds at the slow corner (in the model, 11 or under at ss 5.0 GHz), or land the fine code before the pulse's fall (the circuits' fine_land_late).
