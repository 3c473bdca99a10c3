# Loop bench: the strobe 9 to 10 ps early at ss after the insertion alignment on transistors

- Symptom: the loop bench from the insertion preset at ss_0p665V_105C (`signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C --out build/signoff/loop_ss`; figures from its waves by `tclsh scripts/loop_post.tcl 0.665 --insert 5.7654`): placement_err_ps 10.200, the strobe 8.9 to 10.2 ps before T/4 over the last 23 cycles. At tt_0p70V_25C: 4.504 ps.
- Cause (cell runs, benches/fb_path.sp, fb_sel.sp and fb_rx.sp, bare ngspice): the feedback to the detector's d pin was longer than the input to its clk pin by +6.29 .. +6.77 / +3.02 .. +3.39 / +1.21 .. +1.64 ps at ss / tt / ff, so alignment d put the strobe early by it: at ss the replica receiver on the strobe's slow edge +3.07 .. +3.31 ps, the data select 2.37 .. 2.47 ps slower (one n stack in its NAND, the dummy on the data side), cdc against vdc +0.63 .. +0.82 ps.
- Attempt 1: not found (X's arithmetic explains 0.5 ps).
- Attempt 2 (circuits/strobe_fb.sp, circuits/pd_sel.sp, circuits/dll.sp): a receiver sized as rx, vdc into ck_tdc's load, a symmetric NAND, the dummy on the clock side. fb_path after the fix: feedback less input +0.58 .. +1.05 / -1.05 .. -0.61 / -1.84 .. -1.45 ps. `signoff sim signoff/loquart.toml loop --corner C` on commit 4190f5c: placement_err_ps 6.388 at ss (11.221 before), 0.570 at tt (5.400), no figure at ff (docs/failures/loop_ff_timestep_fb.md).
- Attempt 3, the merged tree, the same command on commit 9cdf02b: placement_err_ps 2.920 at tt_0p70V_25C and 3.015 at ss_0p665V_105C, locked 1, edge_errors 0; at ff_0p735V_m20C 0.780 ps in the sign-off run of commit f8c76d6, not run again on 9cdf02b.
- Fix: met. What moved ss from 6.388 to 3.015 ps was not separated by a run.
