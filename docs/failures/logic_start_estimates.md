# Logic: a start estimate a cell off, one search retry at 4.0 and 5.0 GHz

- Symptom: the model bench's cold starts at tt_0p70V_25C locked after 417 input cycles at 3.0 GHz and 481 at 4.0 and 5.0 GHz (bare ngspice, `make model CORNER=tt_0p70V_25C` at commit fb06a23; the CI run of 9fd5947 gave 545 at 4.0 and 5.0 GHz): alignment a started at m2 = 8 (5.0 GHz, band 0), ended at fine code 0 and ran again at m2 = 7, 64 input cycles more. At ss_0p665V_105C 5.0 GHz it did the same (m2 4, then 3).
- Cause: the per-band start estimates A_OFF_Q and D_OFF_Q came from the logic bench's delay table of the former fine line and before the landing circuits (t_mux 20 ps and t_fine0 25 ps, both estimates): a's offset t_mux + t_fine0 + tau is 3.75 cells in band 0 there and 4.9 cells on the model bench's measured blocks (t_mux2 33.8 ps, t_fine2 at code 0 26.4 ps, tau 15.6 ps at tt). The search starts half a cell below the estimate and gives up at code 0, so a crossing a cell lower costs a retry. After a's fix the d search retried in 12 of 42 cases of a 3.0 to 5.0 GHz sweep of the logic bench at tt and ss (its start's window reached only a quarter cell below the estimate at 4 codes a cell).
- Fix (rtl/sequencer.sv): A_OFF_Q and D_OFF_Q are the ratios of the measured block delays to the band's cell, (t_mux + t_fine0 + tau + t_cdc - t_vdc0 + decision point) / tau and (t_rx + t_cdc + t_set + the mux and fine-line mismatch) / tau, from the model bench's tables at the three corners, which agree within 1.3 quarter cells: no corner's figure is needed. d's start is the coarse code that puts the estimated crossing nearest fine code 7.5 with the CPC just measured, so that up to 6.5 - CPC / 2 codes of error cost no retry. The logic bench's tables take the same measured blocks (tests/cases/delays_*.txt). A sweep of the logic bench's lock case over 3.0 to 5.0 GHz in 0.1 GHz steps at the three tables then locked after 421 input cycles in all 63 cases, with no retry (scratch run, not committed); the model bench's figures are in docs/design.md (The model bench).
