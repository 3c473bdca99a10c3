# Fine landing: the fine code lands after the next edge has entered the fine line

- Symptom: with the fine codes stepping (mux bench, tt_0p70V_25C at -20 C), the landed fine bits changed 45.7 to 47.0 ps after the fine output's rising edge on the measuring pulse, and in most bands after the multiplexer's output had fallen, that is after the next edge had entered the fine line: fine_slack -42.6 to +23.9 ps (positive only in the step up of bands 5 to 7). That edge then meets the fine line's switched loads changing.
- Cause: the landing waits for the edge to leave the fine line (its output's rise, the multiplexer's output plus the fine line's 25 to 45 ps at tt), and fine_land's path is slow: a small landing clock (aoi nfin 2/1, inverter 2), latches with clock nfin 1, and the output drivers (nfin 8 on bit 3) into the fine line's switch gates (88 fins on bit 3). The window, from the fine output's rise to the next edge's arrival, is the input pulse less the fine line's delay, 35 to 55 ps at tt with the row's 80 ps pulses, shorter on a step down (the pulse loses a cell).
- Fix: open. The bench prints fine_slack per band and step and does not gate on it. A faster fine_land (a clock sized as mux16's, larger latches and drivers) or a landing clock taken inside the fine line, from its last loaded node, would move the landing 20 to 30 ps earlier; landing the fine code on the fine output's falling edge instead would leave one edge with the new tap and the old fine code, the error that fine_land was made to remove (docs/design.md, drift without disturbing the strobe).
- Second attempt (fine_land by hand: no enable flop of its own, mux16's fen; landing clock aoi nmos 5 / pmos 2 and inverter 6; land_lat latches, clock 3, data 4; drivers nfin 2, 4, 8, 16 behind inverters 1, 1, 2, 4): the landed bits change 33.9 to 34.8 ps after the fine output's edge at tt_0p70V_25C, -20 C, 49.1 to 51.2 ps at ss_0p665V_105C, 105 C, 27.6 to 28.5 ps at ff_0p735V_m20C, -20 C (the bench as committed, at most 2 ps a step), 9 to 17 ps sooner than before; the least fine_slack is -34.9, -50.9 and -15.9 ps there (-43.4, -65.4 and -28.8 ps with doubled wires), negative in the steps down of every band and in the steps up of the short-period bands. A landing from the fine output cannot meet it where the fine line's delay nears the pulse: at ss with fine code 8 the fine output rises a few ps before the multiplexer output falls, so the fine code would have to land within those few ps. Open: a landing clock from inside the fine line (its last loaded node, a port that fine_line does not have) or from the multiplexer's landing pulse through a replica of the fine line's delay; neither is built.
