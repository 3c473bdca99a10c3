# Logic: a start estimate a cell off, one search retry at 4.0 and 5.0 GHz

- Symptom: the model bench's cold starts at tt_0p70V_25C locked after 417 input cycles at 3.0 GHz and 481 at 4.0 and 5.0 GHz (bare ngspice, `make model CORNER=tt_0p70V_25C` at commit fb06a23; the CI run of 9fd5947 gave 545 at 4.0 and 5.0 GHz): alignment a started at m2 = 8 (5.0 GHz, band 0), ended at fine code 0 and ran again at m2 = 7, 64 input cycles more.
- Cause: the start estimates A_OFF_Q and D_OFF_Q came from the logic bench's delay table of the former fine line: a's offset is 3.75 cells in band 0 there and 4.9 cells on the model bench's measured blocks (t_mux2 33.8 ps, t_fine2 26.4 ps at code 0, tau 15.6 ps at tt). The search starts half a cell below the estimate and gives up at code 0, so a crossing a cell lower costs a retry. After a's fix the d search retried in 12 of 42 cases of a 3.0 to 5.0 GHz sweep of the logic bench at tt and ss.
- Fix (rtl/sequencer.sv): A_OFF_Q and D_OFF_Q are ratios of the measured block delays to the band's cell, from the model bench's tables at the three corners (they agree within 1.3 quarter cells); d's start puts the estimated crossing nearest fine code 7.5, so up to 6.5 - CPC / 2 codes of error cost no retry. The logic bench's tables take the same blocks (tests/cases/delays_*.txt).
- Run: the logic bench's lock case over 3.0 to 5.0 GHz in 0.1 GHz steps at the three tables locked after 421 input cycles in all 63 cases, no retry (scratch run, not committed); model bench figures: docs/design.md (The model bench).
