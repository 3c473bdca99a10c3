# Fine landing: the fine code lands after the next edge has entered the fine line

- Symptom: with the fine codes stepping (mux bench, tt_0p70V_25C at -20 C), the landed fine bits changed 45.7 to 47.0 ps after the fine output's rise, mostly after the next edge had entered the line: fine_slack -42.6 to +23.9 ps.
- Cause: the landing waits for the edge to leave the fine line (25 to 45 ps at tt), and fine_land's path was slow; the window, the pulse less the line's delay, is 35 to 55 ps at tt with 80 ps pulses, shorter on a step down.
- Attempt 1, the first fine_land: the figures above (the bench prints fine_slack, not gated).
- Attempt 2, fine_land by hand (mux16's fen, larger clock, latches and drivers): bits 9 to 17 ps sooner; least fine_slack -34.9, -50.9, -15.9 ps at tt -20 C, ss 105 C, ff -20 C (-43.4, -65.4, -28.8 doubled wire).
- Attempt 3, a landing for each loaded node on its own edge (n1's code while n1 is high, n2's while n2 is low; fine_slack measured at each node's driver): `signoff sim signoff/loquart.toml mux --corner C --at temp=T` on commit d79398b gives least fine_slack from 1.096 ps (ss_0p665V_105C -20 C, band 0's step down) to 16.263 ps (ff_0p735V_m20C -20 C), positive at every corner, temperature end and wire scale (docs/design.md, Fine landing on each loaded node); fine_slack_entry stays negative, -1.0 to -25.1 ps, by design.
- Open: the line is 2.5 to 3.9 ps slower at tt -20 C with the landing clocks, the held gates swing about twice as much, the least margin is thin, and the fine bench, model decks and behavioural model do not follow the new ports (signoff/pending, fine_line_ports).
