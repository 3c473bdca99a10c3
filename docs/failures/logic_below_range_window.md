# Logic: inputs under 3.0 GHz calibrated (frequency window of one count)

- Symptom: with the frequency check's window of FREQ_WIN = 2 housekeeping cycles (FREQ_MIN = 7), 2.7 GHz at tt and 2.6 GHz at ss and ff calibrated and enabled the strobe; 2.5 GHz at tt failed (design review's runs of the logic bench's model).
- Cause: two housekeeping cycles hold 2.5 clk_log counts a GHz, one count is 0.4 GHz, and a measured count lies within one of the true one: the window cannot tell 2.6 from 3.0 GHz.
- Fix: the check counts clk_log cycles between housekeeping edges in the clk_log domain over FREQ_WIN = 9 cycles (90 ns, 33.75 counts at 3.0 GHz, 31.5 at 2.8 GHz) with FREQ_MIN = 33, and passes as soon as the count reaches 33, so that the verdict stands at 316 to 332 input cycles, before the alignments end (input cycle 388), and lock stays at 421 input cycles at every corner. The elaboration checks FREQ_WIN against FREQ_MIN and FREQ_MAX. Cases at 2.0, 2.6 and 2.8 GHz fail calibration at each corner's delays, 3.0 GHz locks at each (`make logic-bench`; docs/design.md, Below range: the frequency check).
- Met on the way: the first run of the new check failed 3.0 GHz in the bench's first case only (cal_fail): the toggle's synchroniser left reset with its previous-sample flop at 0 and its sample at 1, which read as a housekeeping edge that had not happened, so the window started early and counted short. The edge detector now waits three clk_log edges after reset before it reads a change.
