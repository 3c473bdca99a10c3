# Fine landing: the fine code lands after the next edge has entered the fine line

- Symptom: with the fine codes stepping (mux bench, tt_0p70V_25C at -20 C), the landed fine bits changed 45.7 to 47.0 ps after the fine output's rising edge on the measuring pulse, and in most bands after the multiplexer's output had fallen, that is after the next edge had entered the fine line: fine_slack -42.6 to +23.9 ps (positive only in the step up of bands 5 to 7). That edge then meets the fine line's switched loads changing.
- Cause: the landing waits for the edge to leave the fine line (its output's rise, the multiplexer's output plus the fine line's 25 to 45 ps at tt), and fine_land's path is slow: a small landing clock (aoi nfin 2/1, inverter 2), latches with clock nfin 1, and the output drivers (nfin 8 on bit 3) into the fine line's switch gates (88 fins on bit 3). The window, from the fine output's rise to the next edge's arrival, is the input pulse less the fine line's delay, 35 to 55 ps at tt with the row's 80 ps pulses, shorter on a step down (the pulse loses a cell).
- Fix: open. The bench prints fine_slack per band and step and does not gate on it. A faster fine_land (a clock sized as mux16's, larger latches and drivers) or a landing clock taken inside the fine line, from its last loaded node, would move the landing 20 to 30 ps earlier; landing the fine code on the fine output's falling edge instead would leave one edge with the new tap and the old fine code, the error that fine_land was made to remove (docs/design.md, drift without disturbing the strobe).
- Second attempt (fine_land by hand: no enable flop of its own, mux16's fen; landing clock aoi nmos 5 / pmos 2 and inverter 6; land_lat latches, clock 3, data 4; drivers nfin 2, 4, 8, 16 behind inverters 1, 1, 2, 4): the landed bits change 33.9 to 34.8 ps after the fine output's edge at tt_0p70V_25C, -20 C, 49.1 to 51.2 ps at ss_0p665V_105C, 105 C, 27.6 to 28.5 ps at ff_0p735V_m20C, -20 C (the bench as committed, at most 2 ps a step), 9 to 17 ps sooner than before; the least fine_slack is -34.9, -50.9 and -15.9 ps there (-43.4, -65.4 and -28.8 ps with doubled wires), negative in the steps down of every band and in the steps up of the short-period bands. A landing from the fine output cannot meet it where the fine line's delay nears the pulse: at ss with fine code 8 the fine output rises a few ps before the multiplexer output falls, so the fine code would have to land within those few ps. Open: a landing clock from inside the fine line (its last loaded node, a port that fine_line does not have) or from the multiplexer's landing pulse through a replica of the fine line's delay; neither is built.
- Third attempt (a landing for each loaded node, on that node's own edge): the earlier gap, from the edge's passing of the last loaded node n2 to the next edge's arrival at the first, n1, is the pulse less most of the line's delay, and one clock for all the loads cannot land in it. The loads of each node only need their code between the edge's crossing of that node and the next edge's arrival at the node's driver, a gap of about the pulse less one loaded stage. fine_line now brings out n1 and n2 and takes a code for each node's loads (fa0 .. fa3 on n1, fb0 .. fb3 on n2, the same devices); fine_land lands n1's code while n1 is high and fen is high, n2's while n2 is low and fen is high, each through a clocked inverter driving the switch gates directly (clock gate and that stage: two stages for one polarity, three for the other, against five), held between landings by a clocked keeper. The mux bench's post script checks each bit against its own node (after the measuring pulse's edge has crossed it) and prints fine_slack = the least of, at each node, the next edge's crossing at the node's driver input (n0 for n1, n1 for n2) less the later bit change; the former figure, the multiplexer output's fall less the later change of all bits, stays printed as fine_slack_entry. At ss_0p665V_105C, 105 C (`signoff sim signoff/loquart.toml mux --corner ss_0p665V_105C --at temp=105`, commit d79398b): least fine_slack 4.493 ps (band 0, step down, n1's loads; 7.505 ps with wire_scale 2), n1's code landing 24.6 to 30.7 ps after n1's rise and n2's 31.0 to 35.7 ps after n2's fall; the least fine_slack_entry is -22.8 ps (n2's loads land after the next edge has entered the line, by design). Tried on the way (one cell run each, the mux bench's first two bands in bare ngspice, not kept): clocked inverters with a keeper of nfin 1 landed fastest but let the held switch gates swing 0.45 to 1.02 V (the line at code 8 ran 10 ps fast); a land_lat behind a static driver per node held the gates well but landed 44 to 50 ps after n1 at the slow corner; the clocked keeper sized at 3/4 of the landing inverter is between. The binding case is the first landing after reset, where mux16's fen rises 27 to 28 ps after the multiplexer output (after n1); on later landings fen rises before that output (its fen latch is not cleared between landings).
- Result of the third attempt at every corner (the same command at each corner and both temperature ends, commit d79398b, wire_scale 1 and 2 side by side): least fine_slack 5.333 / 5.837 ps at tt_0p70V_25C -20 C, 6.109 / 4.040 ps at tt 105 C, 1.096 / 1.266 ps at ss_0p665V_105C -20 C (n2's loads, band 0's step down), 4.493 / 7.505 ps at ss 105 C, 16.263 / 9.499 ps at ff_0p735V_m20C -20 C, 12.595 / 7.186 ps at ff 105 C: positive in every band, step, corner and temperature end with both wire scales, all at steps down (docs/design.md, Fine landing on each loaded node). Met with the figure measured at each node's driver; against the line's input (fine_slack_entry) it stays negative, -1.0 to -25.1 ps, by design for n2's loads. Open around it: the fine line is 2.5 to 3.9 ps slower at tt -20 C with the landing clocks on n1 and n2, the held switch gates swing about twice as much as behind the former always-on drivers, the least margin (1.1 ps at ss -20 C) is thin, and the fine bench, the model's decks and the behavioural model do not follow the new ports yet (signoff/pending, fine_line_ports).
