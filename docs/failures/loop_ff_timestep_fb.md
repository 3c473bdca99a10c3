# Loop bench: ngspice stops at 1.015 ns at ff with the new strobe feedback and selects

- Symptom: on commit 4190f5c (the new circuits/strobe_fb.sp and circuits/pd_sel.sp), `signoff sim signoff/loquart.toml loop --corner ff_0p735V_m20C --out build/signoff/loop_ff` exited 1 after 958 s: the transistor deck (model/decks/loop.sp) took its operating point from the power-up pseudo-transient and stopped at 1.015 ns with "Timestep too small; time = 1.015e-09, timestep = 2.5e-24: cause unrecorded". No loop row got a figure at ff. The same bench ran to its end at tt_0p70V_25C and ss_0p665V_105C on that commit, and at ff on commit 5b0bea4, before the change.
- Tried (the ff run's deck in bare ngspice cut to 4 cycles, 1.35 ns): with both new cells, and with strobe_fb as on 5b0bea4, both stopped at 1.015 ns; with pd_sel as on 5b0bea4, and with the new pd_sel plus 0.15 fF of wire on its NAND's two stack middles (out_m1, out_m2), both reached their end.
- Cause: the symmetric NAND of pd_sel (two 1-fin n stacks) left its stacks' middle nodes with no capacitance of their own; a node whose only charge is the devices' own can leave the step nothing to hold when both devices beside it are off. The state at 1.015 ns was not read; the reading rests on the 4-cycle runs.
- Fix: the estimated wire load on both middle nodes (circuits/pd_sel.sp, Cw_out_m1, Cw_out_m2), as every local net has.
- Run: the ff run's whole deck with the fix (84 cycles, bare ngspice, `tclsh scripts/loop_post.tcl 0.735 --insert 3.721`; 2048 s on a load of 6 to 8) reached its end: placement_err_ps 1.068, locked 1, min_pulse_pct 49.06, edge_errors 0, core_power_mw 0.5055. The tt and ss runs (docs/design.md, The loop bench) were made without the two loads and not run again.
