# Loop bench: no operating point at the fast corner

- Symptom: at ff_0p735V_m20C the loop bench stopped before its first time point ("Transient op failed, timestep too small"); tt and ss found their operating point by source stepping.
- Cause: the whole DLL's operating point failed only with the 16-saff TDC in it (a run without the TDC found it; the TDC alone, or 8 saff, found it too): many bistable output latches at rest, together with the rest of the line. Gmin and source steps (60 each), more iterations, rshunt and nodesets on q0..q15 did not help; the logic's bridges are not the cause (the same failure with the codes from fixed sources).
- Fix: the deck asks ngspice for its transient operating point (optran 1 1 1 1p 300p 0), which is used only where the three usual methods fail; the ff run then starts.
