# Loop bench: the strobe 9 to 10 ps early at ss after the insertion alignment on transistors

- Symptom: the loop bench from the insertion preset at ss_0p665V_105C (`signoff sim signoff/loquart.toml loop --corner ss_0p665V_105C --out build/signoff/loop_ss`, the deck that still stopped at the input's first edge, docs/failures/loop_deck_stop_breakpoint.md; figures made from its waves by `tclsh scripts/loop_post.tcl 0.665 --insert 5.7654` in its run folder, 5.7654 ps being fine line 1's step of its block table): placement_err_ps 10.200, locked 1, min_pulse_pct 49.49, edge_errors 0, core_power_mw 0.3376. The model's state: band 0, CPC 4, a's result (5, 6), c's (10, 5), T_lsb 45; d at m1 0, the model's B 7 and X 18 codes. On the transistors d found B = 2 (its last trial 2, two trials, no retry; the window 1..8), X = (2, 5), 13 codes, and the strobe rose 52.3 to 53.6 ps after each input rise over the last 23 cycles, 8.9 to 10.2 ps before T/4 = 62.5 ps, with a ripple of 1.3 ps that repeats every 8 cycles (one logic clock); the period path dithered f2 4 and 5 at m2 5. At tt_0p70V_25C the same bench (its first run) gave placement_err_ps 4.504.
- Cause: not found yet. The error is systematic (no dither reaches the strobe), so it is a difference between the strobe path as the detector nulls it in alignment d and the path to the pin, or in T/4 as X takes it from the model's c (T_lsb and CPC of the model's fine line, not the transistors'). By the arithmetic of D3 with nt = 1, X - B = T/4, where X's cells are counted as cells (a quarter of c's cells) and only c's fine part, fc + 1/2 = 5.5 codes, and the rounding of 3 mc / 4 depend on the fine step: with the transistors' fine step read by the previous loop bench at ss, 6.144 ps against the table's 5.765, that is 2.1 ps of T and 0.5 ps of the strobe, not the 9.6 ps seen. Candidates not run yet: the replica pin in strobe_fb is driven by a replica out_drv into 10 fF, the real receiver by the forwarded clock's 15 ps edges through 50 ohm, so the two receivers see different input edges; the data and clock selects (pd_sel) in front of the detector carry different loads (the detector's d and clk pins).
- Next: a cell run of the feedback path against the input path at ss (strobe_fb's output against vdc's through the two pd_sel, from the same edge), and alignments c and b on transistors (their T_lsb then the transistors'). Still open (signoff/pending, placement).

## Second attempt: the cause, in cell runs, and the fix

- Cell runs (scratch decks in bare ngspice behind `tclsh scripts/header.tcl C DIR`, the dll's nets and loads): benches/fb_path.sp puts the feedback path (the latch's q through strobe_fb and the data select to the detector's d pin) beside the path that the placement row reads (the same q through the park gate and out_drv to the pin with 10 fF; the input pin, 15 ps edges behind 50 ohm, through rx, vdc into the 16 TDC flops and the clock select to the detector's clk pin), with the strobe's edge walking 1 ps a cycle across the input's; benches/fb_sel.sp the detector behind its two selects in the alignments a, c and d; benches/fb_rx.sp the receiver on the replica pin against rx on the forwarded clock.
- Found, feedback to pd_d less input to pd_clk for the same pair of pin edges (positive: the feedback longer, so the alignment puts the strobe early by it), ss / tt / ff: +6.29 .. +6.77 / +3.02 .. +3.39 / +1.21 .. +1.64 ps, made of:
  - the replica receiver: +3.07 .. +3.31 / +0.78 .. +1.07 / -0.41 .. -0.15 ps. It sees the strobe's edge (the replica out_drv into 10 fF: 25.3 / 14.7 / 8.9 ps 10-90%), rx the forwarded clock's (12.0 ps at every corner); a receiver's delay grows with its input edge at about a fifth of it, so this term follows the corner's gate delay, as the loop bench's error did;
  - the selects: the data select 2.37 .. 2.47 / 1.55 .. 1.65 / 1.11 .. 1.24 ps slower into the d pin than the clock select into the clk pin. Two causes (fb_sel): the output NAND had one n stack, na on top, so the input that reaches out through nb (b: the strobe feedback on the data side, fo1 on the clock side) was 0.6 to 0.7 ps slower than a, different in each alignment (data less clock into the pins 2.08 ps in a, 1.41 in c, 2.72 in d at ss); and the d pin loads its select more than the clk pin, which the dummy on the data side made worse (0.98 ps with no dummy, 2.08 with it, at ss). The slower data select moved the detector's decision point, as the paths before the selects see it, to about -0.6 ps at ss (a data edge 0.6 ps before the clock's read early), where the logic takes the saff's own +2.14 ps (PD_OFF_8, subtracted (1/4 + nt) times from X);
  - cdc against vdc: +0.63 .. +0.82 / +0.46 .. +0.57 / +0.26 .. +0.43 ps (cdc's dummy stands for 18 clock pins, ck_tdc carries 16 and a select input);
  - the replica park gate and driver: +0.17 / +0.14 / +0.12 ps.
- The alignment's null in the same run: the strobe pin stood -4.3 ps from the input pin at ss and -1.3 ps at tt where the decision flipped, against the +2.14 and +1.79 ps that the logic's PD_OFF_8 takes: -6.4 and -3.1 ps. With the arithmetic of X at ss (X = (2, 5) from B = 2.5 codes at m1 0, the model's CPC 4, mc 10, fc 5, the table's tau 21.86 ps and LSB 5.77 ps: X - B is 58.1 ps where the nulled B needed 66.8 ps, the rounding of X to a code -2.2 ps, the half code that PD_OFF_8 takes off -2.9 ps, the CPC of 4 for 3.79 codes a cell +1.2 ps and the quarter of T -0.5 ps), this gives about -8.7 ps, against the 8.9 to 11.2 ps early that the loop bench read.
- Fix (circuits/strobe_fb.sp, circuits/pd_sel.sp, the selects' lines of circuits/dll.sp):
  - strobe_fb's receiver: rx's two inverters with the first 3n/2p (rx: 2n/3p) and a 2-fin MOS capacitor on its output, so that on the strobe's edge it takes rx's time on the forwarded clock's: +0.90 / -0.57 / -1.28 ps in fb_rx (other sizes in strobe_fb's header). No replica can match at all three corners, because the forwarded clock's edge is one time at every corner; a receiver insensitive to its edge (6n/2p in rx itself) would make rx's fall 4 to 7 ps slower than its rise, which the strobe's duty would carry;
  - strobe_fb's delay cell: vdc with hb = 0 into ck_tdc's load (the 16 TDC clock pins as 48n + 48p of MOS capacitors, and the select input), in place of cdc;
  - pd_sel: a symmetric output NAND (two 1-fin n stacks, na over nb and nb over na), so that a and b take the same time (a, c and d within 0.01 ps in fb_sel), and the dummy on the clock side (dum tied to pd_clk; the data side's to vss): data less clock into the pins +0.01 / -0.30 / -0.45 ps, the decision point at the select inputs about +2.1 / +1.9 / +1.8 ps, the saff's own.
- After the fix, fb_path: feedback less input +0.58 .. +1.05 / -1.05 .. -0.61 / -1.84 .. -1.45 ps; the pin against the input at the null +1.7 / +2.7 / +3.1 ps: -0.4 / +0.9 / +1.6 ps from what PD_OFF_8 takes (before: -4.3 / -1.3 / +0.1 ps, that is -6.4 / -3.1 / -1.4), each within half of the deck's 1 ps step. Run times of fb_path (24 cycles at 2 ps steps, about 1,300 devices): 191 s at ss on a load of 3 to 6, 265 to 273 s at tt and ff on a load of 10, 389 to 397 s at each corner after the fix on a load of 10 to 14; fb_sel 52 s, fb_rx 23 s.
- Loop bench on commit 4190f5c (`signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C`; docs/design.md, The loop bench, has the whole table): placement_err_ps 6.388 at ss_0p665V_105C (11.221 before), 0.570 at tt_0p70V_25C (5.400 before), no figure at ff_0p735V_m20C, where ngspice stopped at 1.015 ns of the transistor run (docs/failures/loop_ff_timestep_fb.md; 4.345 ps there on 5b0bea4); at ss the strobe stands 4.9 to 6.4 ps early over the last 16 cycles, at tt -0.35 to +0.57 ps. locked 1, edge_errors 0, min_pulse_pct 49.05 / 48.03, core_power_mw 0.3425 / 0.3872 (ss / tt).
- What is left at ss is X's arithmetic, not the feedback (figures in docs/design.md, The loop bench): X rounded to a code, CPC 4 for 3.70 codes a cell, the half code that PD_OFF_8 takes off against B long by 1.7 ps and the model's T_lsb 5.4 ps short of the period (the model's pd deck still hangs the selects' dummy on the data side: model/decks/pd.sp, line.sp and strobe.sp must follow circuits/dll.sp), and the search's result taken as r + 1/2. Still open (signoff/pending, placement): the second recorded attempt on the row.

## Met on the merged tree

- Runs: `signoff sim signoff/loquart.toml loop --corner C --out build/signoff/loop_C` on commit 9cdf02b (the feedback and selects above; the model's pd deck with the selects' present wiring and a sweep of 32 cycles; the fine line's per-node landing; the pipelined logic; runs of 63 + 51 cycles), tt and ss side by side with other runs at a load of about 8: placement_err_ps 2.920 at tt_0p70V_25C and 3.015 at ss_0p665V_105C, locked 1, min_pulse_pct 47.64 and 47.42, edge_errors 0, core_power_mw 0.4211 and 0.3686, X = (8, 4) and (3, 2). At ff_0p735V_m20C the sign-off run of commit f8c76d6 (with the multiplexer's section enables, since taken out) gave 0.780 ps; ff was not run again on 9cdf02b.
- What moved ss from 6.388 to 3.015 ps was not separated by a run: the model's T_lsb and decision point now come from a pd deck wired as the dll, and X took 2 in place of 2.125 codes before.
