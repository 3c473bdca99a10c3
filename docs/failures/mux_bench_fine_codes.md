# Mux bench: the fine codes did not step as the bench meant

- Symptom: a first check of the landed fine bits (a copy of the bench that also wrote them, tt_0p70V_25C, bare ngspice) found them changed once in the whole run, in band 1, where every band should step them (8 to 2 and back); the select lines stepped in every band.
- Cause: the .control section kept the fine codes in vectors named fa1, fa3, fb1, fb3, the names of the code nodes. Once the transient had begun, these names read the nodes' waveforms from the run's plot, so the source alters took the waveform's first value (0) and made a glitch and no step. The select codes (sa, sb; nodes sa2, sb2) had no such twin. When the fine steps were right, a second fault showed: clk_log rose for the next band 17 ps after the band's start, while the last fine code was still landing 22 ps after it, so the bench could close the fine latches in mid-change.
- Fix: the .control vectors carry names that no node has (c_sa .. c_fb3); the post script now reads the landed fine bits 1 and 3 of both lines and asks each to change once per band, after the fine output's rising edge on the measuring pulse and not on the first pulse (it prints fine_land per band and step); clk_log rises 130 ps after a band's start and the band's first pulse enters 150 ps after it, so that the last landing is done first (at tt_0p70V_25C, 105 C, with doubled wires the last fine code landed 65 ps after the band's start). The select figures of the earlier runs were not affected (their codes stepped), the fine output checks were.
