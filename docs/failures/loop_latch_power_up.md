# Loop: the SR latch powered up high, and the first input edge's set was lost

- Symptom: loop bench at tt_0p70V_25C after the milestone-2 logic and the divider's keepers went in (`signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C`): loop_post failed with "the strobe's first rise comes 2.20 periods after the first input rise, more than the strobe path's bound of 2: pulses are missing at the start". Moving the input's start to 350 ps did not change it; starting the input in its high phase put an input rise at t = 0 from the operating point and a 74.7 ps strobe pulse (min_pulse_pct 29.87, edge_errors 1).
- Cause: the latch's state after the pseudo-transient operating point was q high, so the set pulse of the first input edge found the strobe already high; the first strobe edge was the reset, and the first rise came one period late. Nothing in the IP set the latch's state before the first edge.
- Fix: the SR latch takes the IP's reset (port rst, one nmos nfin 3 on nq beside r's own), driven by an inverter of rst_n in the dll, so the strobe is low from power-up until the first input edge; the input starts low at 350 ps, after reset and after the logic holds its preset codes. The rerun's first strobe rise came from the first input edge (edge_errors 0 at tt).
