# Loop bench: no operating point at the fast corner, then at typical

- Symptom: at ff_0p735V_m20C the loop bench stopped before its first time point ("Transient op failed, timestep too small"); tt and ss found their operating point by source stepping. After the band loads were retuned, tt failed the same way in the CI run, also with the first transient operating point (below).
- Cause: the whole DLL's operating point failed only with the 16-saff TDC in it (at ff a run without the TDC found it; the TDC alone, or 8 saff, found it too): many bistable output latches at rest, with the rest of the line. Gmin and source steps (60 each), more iterations, rshunt and nodesets on q0..q15 did not help; the logic's bridges are not the cause (the same failure with the codes from fixed sources, and with the bridges' unknown level at vdd/2 or 0).
- Fix: the deck asks ngspice for its transient operating point where the usual three methods fail. A 300 ps pseudo-transient without a supply ramp (optran 1 1 1 1p 300p 0) served ff but failed at tt after the retune; a 1 ns one whose supplies ramp over 500 ps, a power-up (optran 1 1 1 1p 1n 500p), starts the run at all three corners (checked on a one-cycle run at each).
