# Logic: the set path toggled with the period path's dither

- Symptom: in the logic bench (tt table, 4.0 GHz) the set path stepped a code down and back after lock; the worst placement went from -1.08 to -4.07 ps.
- Cause: the set path followed the sum of the last four A against A_cal, times 5 (the factor 4 nt + 1 with nt = 1). With two updates of loop delay the bang-bang's limit cycle spans three codes over six updates, so a four-sample sum still moves by up to 2, and times 5 it crossed the hysteresis of 3/4 of a code; A_cal itself (the search's floor) sat off the dither's mean.
- Fix: the sum of the last eight A, against the same sum taken at the first lock after eight updates of tracking (rtl/sequencer.sv).
