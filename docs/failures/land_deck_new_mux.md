# Model bench: the land deck on the hand-written mux16 and fine_land

- Symptom 1: the land deck (model/decks/land.sp) moved to mux16's new ports (fen and frc into fine_land, as circuits/dll.sp wires them), run in bare ngspice behind scripts/header.tcl's header at ss_0p665V_105C: "singular matrix" at xmux.g (mux16's landing clock) and at nodes of its enable flop, gmin and source stepping failed, then "Transient op failed, timestep too small"; the run wrote an empty wave. tt_0p70V_25C ran.
- Cause 1: the deck took its operating point from the transient's own (Newton, gmin and source stepping); the new mux16 holds more latches and keepers (sixteen land_lat, the enable flop, fen's latch, the guard's flop) that rest with no driven state.
- Fix 1: optran 1 1 1 1p 300p 200p, as the line deck and the strobe deck: the deck ran at all three corners (about 23 s a run alone).
- Symptom 2: with the old timing (the fine code's step back one or two periods after its step up, in an ordinary 200 ps period) the step back of bit 3 landed 184 ps after the fine output's rise at tt_0p70V_25C (t_fland_b 183.6 ps, t_fland_a 35.3 ps), 168 ps at ss; at ff it landed 27.8 ps after.
- Cause 2: at code 8 the fine line's output falls 70 ps after the multiplexer's (31 ps for its rise, tt), so its low phase is 55 to 96 ps of the period (ss to ff), and fine_land's landing clock g falls 22 to 39 ps after the fine output (ff to ss); the code's change reached fine_land's inputs while g was still high and passed the open latch, before the next rising edge.
- Fix 2: the input clock's third low phase is 100 ps longer (parameter tx) and the step back comes in it, reaching fine_land 40 to 107 ps after g's fall and 67 to 122 ps before the fine output's next rise (ss to ff); the step up comes one period after the first landing pulse, so that fen has long been high at both landings. blk::land_delays now reads fen and fails when fen is low at the fine output's rise that a landing is timed from (tests/model.test, land-3). Deck alone: t_land 10.20 / 13.41 / 7.78 ps, t_fland 35.25 / 47.67 / 27.51 ps at tt / ss / ff, near the mux bench's fine landing of 33.9 to 34.8, 49.1 to 51.2 and 27.6 to 28.5 ps (fine_land's header).
