# Loop bench: ngspice stops at 1.015 ns at ff with the new strobe feedback and selects

- Symptom: on commit 4190f5c (circuits/strobe_fb.sp with its receiver for the strobe's edge and vdc, circuits/pd_sel.sp with its symmetric output NAND and the dummy on the clock side), `signoff sim signoff/loquart.toml loop --corner ff_0p735V_m20C --out build/signoff/loop_ff` exited 1 after 958 s: the block measurements (682 s) and the model's cold start ran, and the transistor deck (model/decks/loop.sp) found no operating point by gmin or source stepping (singular-matrix warnings on xdut.b0, xdut.pd_clk and the internal drain of strobe_fb's 48-fin pmos dummy, as with the former cells at ff: docs/failures/loop_op_ff.md), took it from the 1 ns power-up pseudo-transient, and then stopped in the transient at 1.015 ns with "Timestep too small; time = 1.015e-09, timestep = 2.5e-24: cause unrecorded". No loop row got a figure at ff. The same bench on the same commit ran to its end at tt_0p70V_25C and ss_0p665V_105C (docs/design.md, The loop bench), and at ff on commit 5b0bea4, before the change.
- Tried: the ff run's transistor deck in bare ngspice (its run.sp, ROOT set) cut to 1 input cycle, with pd_sel as on 5b0bea4 and the new strobe_fb, and with strobe_fb as on 5b0bea4 and the new pd_sel: both reached their end (0.6 ns), which does not reach the 1.015 ns where the full run stopped. The same cut to 4 cycles (1.35 ns), with both new cells and with strobe_fb as on 5b0bea4 (pd_sel new): both stopped at 1.015 ns, as the full run, so the new strobe_fb alone is not what stops it. With pd_sel as on 5b0bea4 and the new strobe_fb, and with the new pd_sel plus the estimated wire load (0.15 fF) on its output NAND's two stack middles, out_m1 and out_m2: both reached their end (1.35 ns).
- Cause: the symmetric output NAND of pd_sel (two 1-fin n stacks) left its stacks' middle nodes without any capacitance of their own (they carried no wire load, as the one stack's middle had not); a node whose only charge is the devices' own can leave the step nothing to hold on to when both devices beside it are off; the state at 1.015 ns was not read, the reading rests on the two 4-cycle runs above (the one-stack NAND, and the same symmetric NAND with the two loads, both ran through).
- Fix: the estimated wire load on both middle nodes (circuits/pd_sel.sp, Cw_out_m1, Cw_out_m2), as every local net has. The whole transistor deck of the ff run with the fix (its run.sp with the fixed pd_sel, 84 cycles, in bare ngspice, figures by `tclsh scripts/loop_post.tcl 0.735 --insert 3.721` in its folder, 3.721 ps being fine line 1's step of the ff run's block table; 2048 s on a load of 6 to 8) reached its end: placement_err_ps 1.068, locked 1, min_pulse_pct 49.06, edge_errors 0, core_power_mw 0.5055, d at m1 5 last trial 7, X = (9, 3). The runs at tt and ss (docs/design.md, The loop bench) were made before the fix, without the two 0.15 fF loads, and not run again.
