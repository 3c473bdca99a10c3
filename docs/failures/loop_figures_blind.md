# Loop figures that could not fail

- Symptom (read off scripts/meas.tcl and a mutation run of the Tcl suite, not off a simulation): the loop bench's figures passed on runs that should fail. edge_errors counted from the strobe's first rise, so a strobe whose first 20 pulses were missing gave edge_errors = 0; locked was 1 for a loop still slewing one fine step an update (every phase within one step of the mean, 15 ps placement); a run cut short by ngspice (which exits 0) still printed figures; min_pulse_pct and edge_errors passed on runs that never crossed a coarse step, which those rows are about; a zero or sign-flipped supply current passed the power row. Six code mutations (power over 8 cycles, lock tolerance doubled, codes sampled at the strobe's rise, the median in place of the mean, a 12-cycle window, the real start state kept) left the suite passing.
- Cause: the figures had no condition of their own to fail on, and the synthetic runs of the tests had no case where the mutated code would give another answer.
- Fix: loop_figures fails unless the wave and codes files reach the deck's stop time (loop_stop.txt, written by benches/loop.sp) and hold at least 60 input rises; edge_errors counts from the first input rise with the strobe's first rise bounded to 2 periods; min_pulse_pct and edge_errors print only when the logic's cs (coarse_steps) is above 0, else a note; locked also needs an f1 reversal and no m1 or cs change in the last 16 cycles; core_power_mw fails at or below 0. tests/meas.test has a test for each, and tests/mutations.sh reruns the six mutations (all caught).
