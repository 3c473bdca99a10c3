# Loop bench: the strobe parked for its first four cycles, which the bench's edge count refuses

- Symptom: with the park gate, the detector's selects, the strobe feedback and the logic's drivers in the dll, the loop bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`) ran its 60 cycles to the end (transistor run 1248 s) and printed no figure: "meas::edge_errors: the strobe's first rise comes 4.25 periods after the first input rise, more than the strobe path's bound of 2: pulses are missing at the start".
- The same at ss_0p665V_105C (`signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C`, transistor run 1500 s): the first strobe rise 5.36 periods after the first input rise; that run's waves were not kept (the next run of the bench empties its folder), so it has no figures here.
- The same at ff_0p735V_m20C (`signoff sim signoff/loquart.toml loop --corner ff_0p735V_m20C`, transistor run 1722 s): the first strobe rise 4.35 periods after the first input rise; from its waves with the start bound at 5 periods: locked 0 (a phase of the last 16 cycles more than lsb_ps from their mean: the follower still steps a code a logic clock, the strobe 7.7 to 15.3 ps late over those cycles), placement_err_ps 15.317, min_pulse_pct 48.10, edge_errors 0, lsb_ps 3.689, core_power_mw 0.4680, coarse_steps 1.
- Cause: the strobe is parked until the logic enables it, as decision D7 has it. In the track preset the logic raises strobe_en at its first clk_log edge (1249 ps into the run, the fifth input rise at 358 + 4 x 250 ps); the park gate's flop takes en while q is high and passes it at q's next fall (en_r at 1294 ps), so the first strobe rise is at 1421 ps. Even with strobe_en high from reset the flop passes en only at a fall of q (its master loads en only in a high phase of q), so the first pulse of q passes only if the flop's power-up state happens to be the enabled one, and a strobe that starts within the bound of 2 periods that meas::edge_errors (scripts/meas.tcl) sets for the loop bench is not something this gate can promise. Waves of a 8-cycle copy of the same deck (v(xdut.strobe_q), v(xdut.strobe_en), v(xdut.xpark.en_r), v(xdut.strobe_g)) show no cut or extra pulse at the opening.
- Figures of that run with the start bound at 5 periods (meas::loop_figures in its tracking form on the run's own waves, the bound changed in a copy of the call, not in the bench): locked 1, placement_err_ps 13.772 (the strobe 8.5 to 13.8 ps late over the last 16 cycles, against 5.590 ps on the tree of commit 98ff5be), min_pulse_pct 46.99, edge_errors 0 counted from the first strobe rise, lsb_ps 4.414, core_power_mw 0.4021 (0.3424 before: the 60 drivers, the park gate and the feedback path with its replica driver on vdd), coarse_steps 1.
- Fix: not made here. The loop bench's start count has to begin where the park gate opens (for example at the first strobe rise after strobe_en has risen, or with the start bound moved by the logic's enable), in scripts/meas.tcl and model/loopstart.tcl; signoff/pending lists the rows that the bench gives no figure for until then.
