# Mux bench: the first pulse's fall at a slow fine output counted as a runt

- Symptom: mux bench at ss_0p665V_105C (105 C) with the multiplexer of tracking sections: runts = 1 in band 0's step up, whose output pulse was as expected; the fine output had two falling edges after the old tap's rise.
- Cause: the post script asked the fine output for exactly one rise and then one fall from the old tap's rise on the measuring pulse (r(o)) to the band's end. In band 0 at the slow corner (period 200 ps) with fine code 8, the multiplexer and fine line together (about 47 + 88 ps) outlast the input's low phase, so the band's first pulse was still high at the fine output at r(o) and its fall came after it: 3.4 ps before r(o) with the former multiplexer, 2.7 to 10.4 ps after it with the slower fall of the new one.
- Fix: scripts/mux_post.tcl expects that fall first when the fine output is high at r(o), then one rise and one fall; tests/mux_post.test has a fine output 80 ps behind its multiplexer (no runt) and the same with an extra pulse before the rise (a runt).
