# Mux bench: its run time against an aim of 2 minutes a run

- Symptom: the first mux bench, a transient a band, failed its operating point in three bands at tt_0p70V_25C and took 355 s.
- Cause: each operating point needed gmin and source stepping, half the time with the pre-pulses; in every later form the steps sit at the 2 ps limit, about 4 iterations a point, device evaluation about 90% of the time.
- Attempt 1, one transient with one operating point (a 400 ps power-up where it fails): 123 s at tt in bare ngspice; `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T` 152 to 199 s for the wire_scale pair.
- Attempt 2, only the front of the coarse line the figures read; a longer step (at most 3 ps) moved figures up to 0.91 ps and stopped at ff -20 C: kept at 2 ps.
- Attempt 3, section enables (commit 7728cdb): 350 to 701 s a pair.
- Attempt 4 (commit e3adad7: the power-up alone, reltol 2e-3, vntol 0.1 mV): at tt -20 C, wire_scale 1, bare ngspice, 276.1 s user against 327.5 s, 12528 Newton iterations against 13595, every margin within 0.013 ps, the same runts. Dropped: 2.5 and 3 ps steps (margins moved up to 0.615 ps), a shorter wait between bands (tau moved).
- Attempt 5, the bench of commit 4b096cd: vntol 1 mV and abstol 1 nA, 4 to 11% fewer iterations, margins within 0.052 ps, fine_slack within 0.066 ps, the same runts. Dropped: reltol 5e-3, 2.2 and 4 ps steps.
- Open (signoff/pending, mux_bench_time): 2 minutes a run needs about 2.5 times less work; the rest is the span (each band's wait, periods and line delays) at 2 ps over some 1810 devices.
