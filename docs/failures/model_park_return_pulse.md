# model: one strobe pulse out at the reference's return while parked

- Symptom: with the park gate between the latch and the driver modelled as strobe_en taken at the latch's falling edge alone, run cold_4p0 of the model bench (tt_0p70V_25C, the tt delay table, the shipped logic) counted 2 edge errors: one whole strobe pulse at the first returning input cycle, with strobe_en still 0 (lor).
- Cause: the input stopped with the latch low, so no falling edge took strobe_en = 0 into the gate while the reference was away; at the return the gate still held the old 1 and let the first pulse out.
- Fix: the model clears the gate's flop at once while the logic's lor stands (the gate's asynchronous park), so the stop parks it without an edge; edge_errors 0 in the same run. The dll has no park gate yet: its circuit needs that clear from lor.
