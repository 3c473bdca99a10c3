# Mux bench: per-band runs lost their operating point and took 6 minutes

- Symptom: the first mux bench ran one transient per band (each from its own operating point, a pre-pulse for tau, then the measuring pulse): at tt_0p70V_25C the transient operating point failed in bands 1, 3 and 7 ("Transient op failed, timestep too small"), and the 8 runs took 355 s on one thread, over the bench's 3-minute aim.
- Cause: each operating point of the line with the 16-saff TDC, two multiplexers with 16 landing latches each, the phase detector and the pulse generators needed gmin and source stepping (as in docs/failures/loop_op_ff.md), and some band codes defeated them; the operating points and the pre-pulses were half the time.
- Fix: one transient run with one operating point: the band code steps between bands while the taps are at rest, the first pulse of each band gives tau and conditions the landing enable, the measuring pulse lands the codes (multiplexer A steps up and B down in even bands, back in odd ones), and the run is steered by stops and source alters in .control. Where the operating point still fails (at -20 C at every process corner) ngspice takes a 400 ps pseudo-transient power-up (optran), which served every run. One run: 123 s at tt_0p70V_25C in bare ngspice on one thread; in `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, which runs wire_scale 1 and 2 side by side on the shared machine, 152 to 199 s for the pair.
- Second form (the select and the fine code on one decision, a third pulse a band for the bench's clk_log case): the bench carries only the front of the coarse line that the figures read, cdc and cells 1 to 6 with a next cell's load on t6, the TDC's saff on t1 to t6 and the multiplexers' inputs in6 to in15 at vss. A longer time step was tried and dropped: at most 3 ps a step (about 67 steps a cycle of the 200 ps clamp) moved every printed figure but the clk_log placement by at most 0.91 ps against at most 2 ps at tt_0p70V_25C, -20 C (fine_slack of band 2's step down; the rule margin 7.137 against 7.242 ps), under a quarter of the least fine step (3.61 ps at ff), and ran 1.3 times faster there, but both runs at ff_0p735V_m20C, -20 C stopped with "timestep too small" (at 0.76 and 2.31 ns); at most 4 ps stopped so at tt, -20 C, after ngspice had restarted its transient from 0 at a stop. The bench keeps at most 2 ps a step. The run times at each corner are in docs/design.md (Multiplexer timing rule); they stay above the aim of 2 minutes a run on the shared machine.
- With the section enables (docs/failures/mux_section_handover.md, third attempt; 112 devices more, 1820 in the deck): 350 to 701 s for a pair of runs side by side (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, commit 7728cdb, 1-minute load 7.5 to 11.0 at the start; times by corner in docs/design.md, Multiplexer timing rule, Section enables). No shorter form of the bench was run: the aim of 2 minutes a run stays open (signoff/pending, mux_bench_time).
