# Loop figures: locked while the set path stepped inside the window

- Symptom (a synthetic run of the test harness, tests/meas.test's loop_rows, not a simulation): with the tracking of D4 (loop_post.tcl --track) a set path stepping one code every 12 cycles, f1 4 to 5 inside the last 16 cycles, gave locked = 1 and a placement of 7 ps.
- Cause: with track = 1 the lock took its reversal from f2, which always dithers, and judged the phase only by its spread about its mean, which a one-code step keeps within a fine step; m1 had to hold, f1 did not.
- Fix: the lock also needs the set path (m1, f1) held over every code that the strobe follows in the last 16 cycles: meas::loop_settled (the set path's last move, the strobe following five rises later) must give 16 settled cycles. The probe is test loop-track-probe (locked = 0 now), with loop-track-settle and settled-1 to -5, and mutants in tests/mutations.sh.
