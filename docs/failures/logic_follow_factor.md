# Logic: the set path followed a period drift by a quarter of what it needed

- Symptom: in the logic bench's ramp case (tt table, 4.4 GHz, the period ramped up by 46 ps to force a coarse step) the placement error grew to -49 ps while the set path moved by 4 codes.
- Cause: the first-order rule X_now = X_cal + (A - A_cal) / 4 holds for X = T/4 - insertion; but the insertion is larger than T/4 here, so X = B - 3 T / 4 + T with B = T - insertion, which moves by 5/4 of dT, not 1/4.
- Fix: X follows (nt + 1/4) (A - A_cal), nt the number of periods added to X at calibration (0, 1 or 2; rtl/sequencer.sv). The same factor holds for a uniform drift of every delay, since the offsets are in fine codes.
