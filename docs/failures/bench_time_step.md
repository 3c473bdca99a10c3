# line and fine benches: the time step, not the circuit, set the delays' error and the run time

- Symptom: the line bench took about 15 minutes a run (nine runs of 1750 ps at 1 ps steps); at 2.5 ps steps band 0 at ff_0p735V_m20C (-20 C) read 0.96% slow, at 4 ps band 0 at ss_0p665V_105C 0.8% slow.
- Cause: ngspice runs these decks at the largest step (tmax) throughout: tightening trtol or reltol changed no time point (the kit's compiled device model gives no truncation-error control here), so the error in tau grows as about (tmax / tau)^2 and the cost as 1 / tmax. Each band's own operating point cost about 11 s at ff -20 C (gmin stepping).
- Fix: both benches run the eight bands in one transient with one operating point (a pseudo-transient, docs/failures/fine_bench_op_ff.md), band bits switched through inverter drivers between windows, and the line bench at 2.2 ps steps (tau within 0.75% of the 1 ps figures at every corner compared); reltol 3e-3 in place of 1e-3 cut the Newton iterations by a third with tau unchanged to 0.02% (band 0 at ff -20 C, band 7 at ss 105 C).
- Correction to the cause, from a later reading: ngspice's OSDI interface does compute a device truncation error for the kit's compiled model, so "no truncation-error control" is not shown; what was seen stands (the steps sit at the largest step, and tolerances change no time point), but its reason is not found. ngspice also sets trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"; docs/failures/loop_deck_sim_options.md).
