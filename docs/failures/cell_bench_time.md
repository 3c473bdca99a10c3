# Cell benches: line, fine and div over their time aims

- Symptom: in CI's run at ac20e13 the cell benches took two thirds of the 240 CPU-minutes that the whole run may take: fine 463 to 593 s a run (12 runs), line 417 to 445 s (6), div 193 to 210 s (3), against aims of 2 minutes a run for line and fine and 1 minute for div. In the sign-off run of 453098b: line 298 to 320 s, fine 387 to 514 s, div 88 to 103 s a run.
- Cause: the time is ngspice's device evaluation, the same cost at every time point for a device that moves and for one that rests, and the kit's compiled model gives no truncation-error step control, so every run goes at its largest step throughout (docs/failures/bench_time_step.md). A line-bench run was about 1850 devices over 9.9 ns at 2.2 ps: its first two windows took 85 s for 1005 time points, about 46 us a device and time point, on this machine beside other runs. Of its devices, the two mux16 (their decoder and landing latches at rest) were about 40%, the TDC's 16 saff about 28%, the line about 24%; all are what hangs on the taps in the dll, but no figure of the line or fine bench reads a flop's output or a multiplexer's landing. In the div bench, most time points are the 60 ns of the reference's two stops at the largest step.
- First attempts (kept): div: four runs in place of five (the stop run covers the 5.0 GHz 50% case), 28 input cycles where no stop is run, cdc and vdc replaced by their input gates on rx, clk_log loaded by the four landing cells' pins: 104 to 133 s a run against 297 to about 350 s, errors 0 at every corner both times. fine: the TDC's flops on the five taps that no figure reads left out, the dll's loads on fo1 and fo2 added. line: the fine lines and phase detector behind the multiplexers replaced by the fine line's input gate, t16's missing next-cell load added. Neither of the last two was faster. Tried and not taken then: a 4 ps step in the line bench (27% less time, tau 0.6% high in band 0 at ss), abstol 1e-9 with vntol 1e-4 (6% less time), coarser steps in the div bench (timestep too small at ff_0p735V_m20C: 4 ps in the runs without stops, 5 ps in the run with them).
- Done (this round; the decks' headers give every figure and command):
  - Where no figure reads a multiplexer's landing, the benches instance its data path alone: mux16_path (sections, combiner and clock combiner, 60 devices in place of mux16's 441) with a static one-hot select, so each tap still carries the data gates of both multiplexers; the landing's gates on out and on ck are MOS capacitors there.
  - Where no figure reads a TDC flop, its tap carries saff_dload (circuits/saff_dload.sp): the saff's devices that the d pin reaches, with their sizes and wire loads, 8 devices in place of 33, and the flops' clock pins on ck_tdc are MOS capacitors. Against the 16 saff (line bench, tt_0p70V_25C, -20 C) it reads tau 0.015 to 0.080 ps higher (its input pair is on at every clock phase); a copy of the saff's input side with its clocked StrongARM latch read the saffs' tau to 0.001 ps but cost a third more time, and is not used.
  - The loads are the dll's (circuits/dll.sp): ck_tdc drives the 16 TDC flops and the clock select's input a, and cdc's dummy is that load (nmos 50 + pmos 50 fins, in place of 18 clock pins); in the fine bench fo1 drives the clock select's input b and fo2 the data select's input a (pd_sel, both at s = 0) in place of fo1_dummy and the detector's d pin. That load change, not the step, moved the fine figures most: both fine lines' ranges 1.6 to 1.7 ps lower at ss_0p665V_105C, -20 C, wire_scale 2 (74.61 against 76.33 ps in band 7, line 1, at 2 ps both), their own delay mo to fo 2.5 ps (code 0) and 5.0 ps (code 15) lower (rising, line 2), tau the same to 0.01 ps: a saff's d pin (whose latch kicks back into it) loaded the fine outputs more than a NAND input does.
  - The fine bench carries cdc and cells 1 to 12 of the line with a next cell's dummy on t12 (cells 13 to 16 reach t10 only through two cells or more; tau within 0.004 ps and the ranges within 0.012 ps of the 16-cell deck at ss, -20 C, wire_scale 2), as the mux bench carries the front of the line.
  - Steps: line 3 ps (was 2.2 ps), fine 3 ps (was 2 ps: the 3 ps failure at ff -20 C came with mux16's landing latches, and every run of the rows now runs at 3 ps), div 3 ps in runs 1 to 3 and 4 ps in the run with the stops (were 2 and 3 ps). The step's error reads delays high: with saff_dload's share, the line's tau 0.03 to 0.13 ps high against the deck before (band 0 at ff the step's most), the fine bench's tau +0.04 to +0.05 ps and its ranges -0.04 to -0.09 ps from the step alone, the divider's delay +0.21 to +0.51 ps, all under a quarter of the least fine step (0.9 ps).
  - Kept: the warm-up edge of each line window (after a band switch the first edge's delay a cell was 0.01 to 0.22 ps above the measured edge of its polarity in windows that start rising, 0.19 to 1.30 ps in windows that start falling: the deck before at tt_0p70V_25C, -20 and 105 C), thalf, the window lengths, and the divider's two 30 ns stops (a stop shorter than the about 20 ns that the dynamic nodes took to leak at ss before the keepers would not test the keepers). A larger step only in the stops is not to be had: ngspice keeps one largest step for a transient, and at 30 ps a run of the stop case ended at the reset release with no error message (ff_0p735V_m20C and ss_0p665V_105C, bare ngspice).
- Run times, `signoff sim signoff/loquart.toml BENCH --corner C` on the tree of this change (two runs at a time, the machine shared with other sessions' runs at a 1-minute load of 11 to 14 on its 8 cores, so that a run's wall time is 1.5 to 1.8 times its CPU time), CPU time a run:
  - line (both temperatures): 94 s (ff), 107 s (ss), 114 s (tt); wall 168, 156 and 193 s for each pair; the deck before, the same command at tt at a load of 3 to 10: 325 s a run, 370 s wall for the pair.
  - fine (four runs a corner): 153 s (ff), 138 s (ss), 145 s (tt); wall 468, 427 and 437 s for each four; the deck before, one run at ss, -20 C, wire_scale 2 (bare ngspice, load 11 to 14): 460 s CPU, 753 s wall.
  - div (its four runs in one deck), side by side with the deck before at the same time: 77 s (tt), 78 s (ss), 81 s (ff) against 98, 103 and 102 s; wall 117, 113 and 134 s against 138, 138 and 160 s.
  - Figures against the deck before, at each corner run (every row's figure, each run side by side or against the runs of the former headers; the decks' headers list them): line every tau 0.03 to 0.13 ps higher (f_high at ss 105 C 5.6962 against 5.7105 GHz, f_low at ff -20 C 2.4013 against 2.4129 GHz, band_overlap at ss 105 C 75.768 against 75.748%); fine cover_ratio 1.8 to 3.0% lower at every corner, tau 0.06 to 0.09 ps higher (ss, -20 C, wire_scale 2), the least 1.7152 (ss -20 C) against 1.7475 and with the wire doubled 1.3751 (ss -20 C) against 1.4099; div errors 0 everywhere, its delay 0.21 to 0.51 ps longer (delay_3g_ps at ff 52.88 against 52.37 ps).
- Still open (signoff/pending, cell_bench_time): the fine bench stays 15 to 28% over its aim in CPU time and the div bench 28 to 35%; at the machine's load during these runs no bench met its aim in wall time. Left for fine: window lengths from each band's own tau (the windows are sized for ss 105 C with the wire doubled, so a self-timed stimulus would shorten the tt and ff runs, not the slowest), and a step above 3 ps (not tried on this deck; 3 ps ran every corner). Left for div: its two 30 ns stops at 4 ps are 15,000 of its 24,000 steps; a longer step in the stops alone needs a transient whose largest step can change, which ngspice does not give, or a stop run of its own from a saved state (not tried).
- Not changed here, and now out of step with these benches: the Makefile's line-mux3 target makes its third multiplexer from benches/line.sp's Xmux2 line as a mux16 instance, which the line bench no longer has (the target's own check stops it); circuits/vdc.sp's header still gives its load as 18 clock pins.
