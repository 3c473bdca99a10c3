# Mux bench: per-band runs lost their operating point and took 6 minutes

- Symptom: the first mux bench ran one transient per band (each from its own operating point, a pre-pulse for tau, then the measuring pulse): at tt_0p70V_25C the transient operating point failed in bands 1, 3 and 7 ("Transient op failed, timestep too small"), and the 8 runs took 355 s on one thread, over the bench's 3-minute aim.
- Cause: each operating point of the line with the 16-saff TDC, two multiplexers with 16 landing latches each, the phase detector and the pulse generators needed gmin and source stepping (as in docs/failures/loop_op_ff.md), and some band codes defeated them; the operating points and the pre-pulses were half the time.
- Fix: one transient run with one operating point: the band code steps between bands while the taps are at rest, the first pulse of each band gives tau and conditions the landing enable, the measuring pulse lands the codes (multiplexer A steps up and B down in even bands, back in odd ones), and the run is steered by stops and source alters in .control. Where the operating point still fails (at -20 C at every process corner) ngspice takes a 400 ps pseudo-transient power-up (optran), which served every run. One run: 123 s at tt_0p70V_25C in bare ngspice on one thread; in `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, which runs wire_scale 1 and 2 side by side on the shared machine, 152 to 199 s for the pair.
