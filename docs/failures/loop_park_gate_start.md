# Loop bench: the strobe parked for its first four cycles, which the bench's edge count refuses

- Symptom: with the park gate, selects, strobe feedback and drivers in the dll, the loop bench (`signoff sim signoff/loquart.toml loop --corner C`) ran its 60 cycles and printed no figure: "meas::edge_errors: the strobe's first rise comes 4.25 periods after the first input rise, more than the strobe path's bound of 2: pulses are missing at the start" at tt_0p70V_25C (transistor run 1248 s); 5.36 periods at ss_0p665V_105C (1500 s, waves not kept); 4.35 periods at ff_0p735V_m20C (1722 s).
- Cause: the strobe is parked until the logic enables it (decision D7). In the track preset the logic raises strobe_en at its first clk_log edge (1249 ps, the fifth input rise); the park gate's flop passes en at q's next fall (en_r at 1294 ps), so the first strobe rise is at 1421 ps. Even with strobe_en high from reset the flop passes en only at a fall of q, so a start within the 2-period bound of meas::edge_errors (scripts/meas.tcl) is not something this gate can promise.
- Run, tt with the start bound at 5 periods (meas::loop_figures on the run's own waves, the bound changed in a copy of the call): locked 1, placement_err_ps 13.772 (5.590 ps on commit 98ff5be), min_pulse_pct 46.99, edge_errors 0, lsb_ps 4.414, core_power_mw 0.4021 (0.3424 before), coarse_steps 1.
- Run, ff, the same way: locked 0 (the follower still stepping), placement_err_ps 15.317, min_pulse_pct 48.10, edge_errors 0, lsb_ps 3.689, core_power_mw 0.4680.
- Fix: not made here. The start count has to begin where the park gate opens (at the first strobe rise after strobe_en, or with the bound moved by the logic's enable), in scripts/meas.tcl and model/loopstart.tcl; signoff/pending lists the rows without a figure until then.
