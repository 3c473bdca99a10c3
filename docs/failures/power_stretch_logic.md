# Power with the logic over the stretch row's 1.2 mW

- Symptom: the stretch row power_stretch (at most 1.2 mW) reads 0.4757 mW in the loop bench, met by signoff, but the IP with its logic draws 1.7353 mW in tracking and 1.8015 mW in calibration (the loop bench's 0.4757 mW plus the flow bench's power_logic_track_mw 1.2596 / power_logic_cal_mw 1.3258, the sign-off runs of commits 19fd8df, fbf1002 and d302288). The binding power row (at most 2 mW) is met with the logic.
- Cause: the transistor run leaves the logic out (it runs in d_cosim and draws nothing). Of the routed logic's power the clock network and the flops' clock pins are most: 0.5320 and 0.6168 of 1.2371 mW in tracking on an earlier netlist (docs/design.md, The logic's power from its own switching), at 500 MHz, whatever the logic does.
- Fix: not made. The results tables give the row's status with the logic (scripts/tables.tcl); signoff/pending carries it as power_stretch_logic. The ways on are fewer clocked flops or gating clk_log while the codes hold (with power_tdc_gating), each a logic change weighed against the lock time and the flow's timing.
- Attempts: none.
