# Loop bench: the strobe moved before the first input edge

- Symptom: with the operating point taken from the transient power-up (optran with a supply ramp), the strobe rose at 10.5 ps and fell again before the first input rising edge at 107.5 ps (tt_0p70V_25C); the edge-matching measure then failed: no input edge before the strobe's first rise.
- Cause: the pseudo-transient's end state is not a DC state of every node: the SR latch and the output driver settle in the first picoseconds of the run, before any input edge has been launched.
- Fix: meas::loop_figures leaves strobe transitions before the first input rising edge out of every figure and prints a note with their count and time (tests/meas.test, loop-2c); the loop's figures from the first input edge on are unchanged (lock 1, placement 2.07 ps, shortest pulse 46.6%, no edge error at tt). Parking the strobe low from reset (strobe_en, milestone 2) is the design's own answer.
- Rule since the loop figures were made able to fail: meas::edge_errors itself leaves strobe edges before the first input rise out (the start state), and counts every strobe edge after it: one that comes before the first input edge's window is an error, and the first strobe rise must come within 2 periods of the first input rise (the strobe path's delay), else the figure fails. The real start (a rise, then a fall, before the first input edge) is a test of its own (tests/meas.test, loop-2d).
