# Model bench: the land deck on the hand-written mux16 and fine_land

- Symptom 1: the land deck (model/decks/land.sp) on mux16's new ports, bare ngspice behind scripts/header.tcl's header at ss_0p665V_105C: "singular matrix" at xmux.g (the landing clock) and its enable flop, then "Transient op failed, timestep too small". tt_0p70V_25C ran.
- Cause 1: the deck took its operating point from the transient's own; the new mux16 holds more latches and keepers that rest with no driven state.
- Fix 1: optran 1 1 1 1p 300p 200p, as the line and strobe decks: the deck ran at all three corners (about 23 s a run).
- Symptom 2: with the old timing (the fine code's step back one or two periods after its step up, in a 200 ps period) the step back of bit 3 landed 184 ps after the fine output's rise at tt_0p70V_25C, 168 ps at ss; at ff 27.8 ps after.
- Cause 2: at code 8 the fine output falls 70 ps after the multiplexer's (tt), and fine_land's landing clock g falls 22 to 39 ps after it; the code's change reached fine_land while g was still high and passed the open latch before the next rise.
- Fix 2: the input's third low phase is 100 ps longer (parameter tx) and the step back comes in it, 40 to 107 ps after g's fall (ss to ff). blk::land_delays fails when fen is low at the rise a landing is timed from (tests/model.test, land-3).
- Run, the deck alone: t_land 10.20 / 13.41 / 7.78 ps, t_fland 35.25 / 47.67 / 27.51 ps at tt / ss / ff, near the mux bench's fine landing of 33.9 to 34.8, 49.1 to 51.2 and 27.6 to 28.5 ps (fine_land's header).
