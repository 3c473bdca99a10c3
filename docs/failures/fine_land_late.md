# Fine landing: the fine code lands after the next edge has entered the fine line

- Symptom: with the fine codes stepping (mux bench, tt_0p70V_25C at -20 C), the landed fine bits changed 45.7 to 47.0 ps after the fine output's rising edge on the measuring pulse, and in most bands after the multiplexer's output had fallen, that is after the next edge had entered the fine line: fine_slack -42.6 to +23.9 ps (positive only in the step up of bands 5 to 7). That edge then meets the fine line's switched loads changing.
- Cause: the landing waits for the edge to leave the fine line (its output's rise, the multiplexer's output plus the fine line's 25 to 45 ps at tt), and fine_land's path is slow: a small landing clock (aoi nfin 2/1, inverter 2), latches with clock nfin 1, and the output drivers (nfin 8 on bit 3) into the fine line's switch gates (88 fins on bit 3). The window, from the fine output's rise to the next edge's arrival, is the input pulse less the fine line's delay, 35 to 55 ps at tt with the row's 80 ps pulses, shorter on a step down (the pulse loses a cell).
- Fix, in part: fine_land now takes its landing decision from the multiplexer's output (the same pulse as the select change, docs/failures/loop_coarse_step_runt.md) and has a faster path (landing clock aoi nmos 4, latches 3 to 4, drivers nfin 3, 6, 12, 24, fanout about 5). The landed bits change 34.0 to 35.8 ps after the fine output's edge at tt_0p70V_25C -20 C (38.3 to 40.0 at 105 C), 44.0 to 45.1 and 49.0 to 50.3 ps at ss_0p665V_105C (-20 / 105 C), 27.9 to 29.6 and 31.2 to 33.2 ps at ff_0p735V_m20C, single wires (mux bench, `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`); the least fine_slack is -23.3, -31.5, -50.1, -56.1, -6.6 and -11.2 ps in those runs, positive at ff_0p735V_m20C -20 C in every step up and in the steps down of bands 0 to 4. The rest is the fine line itself: at the 200 ps clamp a step down's output pulse is 53.7 ps at ss 105 C in band 0 and the fine line takes 56 ps with code 2 there from the multiplexer's rise to its own, so the fine output rises after the next edge has entered: no landing clock taken from the fine output is in time there. A clock taken at the fine line's last loaded node (a new fine_line pin) would gain the output inverter's 8 to 10 ps; not built. Open.
