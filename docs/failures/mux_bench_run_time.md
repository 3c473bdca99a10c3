# Mux bench: its run time against an aim of 2 minutes a run

- Symptom: the first mux bench ran one transient per band (each from its own operating point, a pre-pulse for tau, then the measuring pulse): at tt_0p70V_25C the transient operating point failed in bands 1, 3 and 7 ("Transient op failed, timestep too small"), and the 8 runs took 355 s on one thread, over the bench's 3-minute aim.
- Cause: each operating point of the line with the 16-saff TDC, two multiplexers with 16 landing latches each, the phase detector and the pulse generators needed gmin and source stepping (as in docs/failures/loop_op_ff.md), and some band codes defeated them; the operating points and the pre-pulses were half the time.
- Fix: one transient run with one operating point: the band code steps between bands while the taps are at rest, the first pulse of each band gives tau and conditions the landing enable, the measuring pulse lands the codes (multiplexer A steps up and B down in even bands, back in odd ones), and the run is steered by stops and source alters in .control. Where the operating point still fails (at -20 C at every process corner) ngspice takes a 400 ps pseudo-transient power-up (optran), which served every run. One run: 123 s at tt_0p70V_25C in bare ngspice on one thread; in `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, which runs wire_scale 1 and 2 side by side on the shared machine, 152 to 199 s for the pair.
- Second form (the select and the fine code on one decision, a third pulse a band for the bench's clk_log case): the bench carries only the front of the coarse line that the figures read, cdc and cells 1 to 6 with a next cell's load on t6, the TDC's saff on t1 to t6 and the multiplexers' inputs in6 to in15 at vss. A longer time step was tried and dropped: at most 3 ps a step (about 67 steps a cycle of the 200 ps clamp) moved every printed figure but the clk_log placement by at most 0.91 ps against at most 2 ps at tt_0p70V_25C, -20 C (fine_slack of band 2's step down; the rule margin 7.137 against 7.242 ps), under a quarter of the least fine step (3.61 ps at ff), and ran 1.3 times faster there, but both runs at ff_0p735V_m20C, -20 C stopped with "timestep too small" (at 0.76 and 2.31 ns); at most 4 ps stopped so at tt, -20 C, after ngspice had restarted its transient from 0 at a stop. The bench keeps at most 2 ps a step. The run times at each corner are in docs/design.md (Multiplexer timing rule); they stay above the aim of 2 minutes a run on the shared machine.
- With the section enables (docs/failures/mux_section_handover.md, third attempt; 112 devices more, 1820 in the deck): 350 to 701 s for a pair of runs side by side (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, commit 7728cdb, 1-minute load 7.5 to 11.0 at the start; times by corner in docs/design.md, Multiplexer timing rule, Section enables). No shorter form of the bench was run: the aim of 2 minutes a run stays open (signoff/pending, mux_bench_time).
- Where the time goes (the bench of commit 2959f75, tt_0p70V_25C, -20 C, wire_scale 1, bare ngspice on one thread with `tclsh scripts/header.tcl` and the deck with `rusage all` added at its end; 1-minute load 1.7 at the start): 330.9 s wall, 327.5 s user (`/usr/bin/time -v`). ngspice's own counts: 328.4 s of analysis, of which the operating point took 45.6 s (Newton, dynamic and true gmin stepping and source stepping all failed before the 400 ps power-up gave it) and the transient 282.8 s: 3423 time points over 6.95 ns, one rejected, 13595 Newton iterations (4.0 a point), device evaluation 255.0 s of it (90%), factoring 10.7 s, solving 2.8 s, truncation error 7.6 s. 3423 points over 6.95 ns is one every 2.03 ps: every step sits at the 2 ps limit, and the error control never asked for a shorter one. The deck has 1812 devices (the two mux16 882 of them, the two fine landings 248, the TDC's six flops 198). The 57 stops end at time points that the run takes anyway, so fewer stops would save nothing. Each band from its start (5 ps after the measuring pulse's fall at t5) has 150 ps before the first pulse enters, and that pulse reaches t4 246 to 311 ps after the band's start at this corner (bands 0 to 7); the band before has its last edges (the fine outputs' falls) in by 66 ps after the start at this corner and by 118 ps at ss_0p665V_105C, 105 C with doubled wire. So the time goes to time points at the 2 ps limit, 4 Newton iterations each, over 1812 devices, plus the failed operating point methods.
- Levers, each alone against that run's figures (the post script's margins per band and step and its runts), the gate being every margin within 0.2 ps and the same runt verdicts, at tt_0p70V_25C, -20 C, wire_scale 1 unless said; every lever after the first was run on top of the first, which gives the same state at this corner:
  - operating point from the power-up alone (`optran 0 0 0`): the same state to 4 uV at -20 C in 12.6 s against 39.4 s for the point alone (two runs of the deck that stop after 4 ps). At ss_0p665V_105C, 105 C source stepping had found a point in 19.8 s, with the TDC and detector flops' outputs at mid-supply (0.337 V) and the multiplexers' enable latch node at 0.63 V; the power-up alone takes 12.2 s there and resolves them (0.23 V). Source stepping without gmin stepping (`optran 1 0 1`) gave the same point as before at 105 C in 6.4 s but 37.8 s at -20 C, where it fails. Taken: the power-up alone.
  - reltol 2e-3: 13330 iterations against 13595 at the same 3423 points, every printed figure within 0.005 ps. Taken.
  - vntol 0.1 mV (from 1 uV), in a copy of the deck with the first two bands only: 3336 iterations against 3498 at the same 919 points, every edge that the post script reads within 0.013 ps. Taken.
  - at most 2.5 ps a step: 2751 points, 244.1 s of transient, but the rule margin moved by -0.267 ps and band 2's step down margin_out by -0.294 ps. Dropped.
  - at most 3 ps a step: 2304 points, 203.2 s, band 6's step down margin_out -0.615 ps, rule margin -0.311 ps. Dropped. At most 1.5 ps (4549 points, 363.3 s) moved every margin by at most 0.160 ps and the rule margin by 0.086 ps against 2 ps: the error grows quickly above 2 ps.
  - a shorter wait between bands: the first pulse 90 ps after the band's start in place of 150, clk_log's rise and the code changes 60 ps earlier with it, each band's checks ending 180 ps after the next band's start in place of 200: 3171 points (7% fewer), but band 7's tau, read on the first pulse, fell by 0.061 ps (the band loads of the cells had 60 ps less to settle after the band code's change), its period (8 tau) by 0.49 ps, and band 5's step down margin_out moved by -0.272 ps. Dropped: the band code cannot change earlier than the measuring pulse's fall at t5, whose edges at t4 and t5 the margins read.
  - saff_dload in place of the TDC's flops on t1, t2, t3 and t6, with MOS capacitors for their clock pins on ck_tdc (98 devices fewer): a short run (an ideal 12 ps edge into each pin, the charge drawn over 45 ps, tt_0p70V_25C, -20 C) gave the d pin the same charge with the clock high (0.4532 against 0.4532 fC) but 4% more with the clock low (0.4532 against 0.4361 fC; 0.4377 against 0.4260 fC at ss_0p665V_105C, 105 C), and a saff's clock pin 0.227 fC against 0.195 fC for MOS capacitors of nmos 3 and pmos 3 fins. Not the same input capacitance, so not run in the bench.
  - a power-up with 4 ps steps over 300 ps: 11.6 s against 12.6 s, and fine_land nodes 26 mV away from the 2 ps power-up's state; with 5 ps steps over 300 ps the detector flops came up the other way. Dropped.
- Result (commit e3adad7: the power-up alone, reltol 2e-3, vntol 0.1 mV): in bare ngspice at tt_0p70V_25C, -20 C, wire_scale 1 the same 3423 time points, 12528 Newton iterations against 13595, the operating point 14.6 s against 45.6 s, 275.3 s of analysis against 328.4 s and 276.1 s user against 327.5 s (both at 20.8 ms a Newton iteration; 1-minute load 5.5 against 1.7 at the start), every margin within 0.013 ps and the same runts. At 105 C the operating point had taken 12 to 20 s before (source stepping found one at every process corner) against about 13 s now, so the gain there is mostly the iterations (14130 against 15559 at tt_0p70V_25C, 105 C, doubled wire, the same 4299 points). The confirming runs at every corner and temperature are in Loquart: design decisions, section Multiplexer timing rule.
- Left open: with the levers taken the run keeps its 2 ps steps over the same span and the same 1812 devices, and the aim of 2 minutes a run is not reached. A run of 2 minutes needs about 2.5 times less work: steps longer than 2 ps move the margins by more than 0.2 ps, the span is the eight bands' three pulses at their periods plus the wait after each band code change that the first pulse's tau needs, and two thirds of the devices are the circuits under test (both mux16, both fine landings and fine lines).
