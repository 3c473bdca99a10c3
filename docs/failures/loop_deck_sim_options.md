# Loop deck: looser tolerances and a longer time step for the whole dll

- Tried: on a 20-cycle copy of the loop bench's step run (the deck as the bench builds it at tt_0p70V_25C on commit 2959f75's tree, `ncyc` cut to 20, bare ngspice, one thread, uic), ngspice's Newton and charge tolerances and the largest time step, each against the deck's options; the bar: every edge of the strobe, fo1 and fo2 within 0.2 ps of the reference and every decision (early and the TDC word) the same.
- Tolerances (reltol 2e-3; reltol 3e-3 with vntol 1e-5; abstol 1e-10 with chgtol 1e-13): every edge within 0.004 ps and every decision the same, but 11254, 11040 and 11328 Newton iterations against 11418, 0.8 to 3.3% fewer, for the same time points. Cause: about 3.8 iterations a time point whatever the tolerances, and 90% of the time is device evaluation (Matrix load time 349.7 of 388.6 s). Not adopted: a gain within the machine's spread of run times, for a tolerance not run at ss_0p665V_105C and ff_0p735V_m20C.
- Largest step 2.5 ps (`.tran 2p {tstop} 0 2.5p`): 2418 time points against 2934, 9598 iterations, 280 s against 389 s, but the strobe's edges moved by up to 0.938 ps, fo1's by 0.615 and fo2's by 0.693 ps, and at 9 of the 20 pd_clk falls the TDC word differed (q15). Rejected: 2.5 ps steps shift the dll's edges (3 and 5 ps steps moved them 1.3 and 4.5 to 5.4 ps), and a changed TDC word is a changed input to the logic.
- Open: the cost is time points times about 3.8 iterations of 7315 equations; fewer time points need a coarser step, which the edges forbid; other Newton settings (a predictor, device bypass) not looked into.
