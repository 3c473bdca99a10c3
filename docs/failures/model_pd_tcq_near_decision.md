# model bench: the phase detector's clock-to-output read 15 ps slow

- Symptom: the first pd deck (model/decks/pd.sp, tt_0p70V_25C, bare ngspice) gave the saff's clock-to-output falling as 41.4 ps, against 25.8 ps in circuits/saff.sp's header.
- Cause: it was read on the cycle where the vernier's reading changes, the data edge within 0.5 ps of the decision point, where the latch resolves late.
- Fix: the deck clocks a second saff whose data toggles every cycle half a clock period from the clock's edges, and blk::tcq takes the median clock-to-output over its rises and falls (21.3 and 25.7 ps at tt); the vernier's saff gives only the decision point.
