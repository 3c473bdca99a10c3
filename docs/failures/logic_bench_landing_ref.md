# Logic bench: select landings late once the multiplexer delay was measured

- Symptom: with the logic bench's t_mux taken from the model bench's block measurements (48.2 ps at ss_0p665V_105C, against an estimate of 27.6 ps), ramp_ss_4p0 failed: two select violations on a step down and a low pulse of 97.5 ps at a 218.4 ps period (`make logic-bench`).
- Cause: the analog model lands each select bit d_sel after the multiplexer's output edge; the d_sel estimates (41 to 54 ps at ss) had been typed against the estimated t_mux, so the landing moved 20 ps later with the measured one, to 90 to 100 ps after the tap, past the step-down window at the ramp's shortest period. The mux bench measures the landing from the old tap's edge: 58 to 65 ps at ss (circuits/mux16.sp header).
- Fix (tests/cases/delays_*.txt): d_sel is the mux bench's landing from the tap less the measured t_mux (9.8 to 16.8 ps at ss, 6.6 to 10.6 ps at tt, 7.4 to 10.4 ps at ff), so the landing stands where the circuit has it. The logic bench then passed its 18 cases (failures = 0).
