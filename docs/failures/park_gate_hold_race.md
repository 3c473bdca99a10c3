# Park gate: hold race of its flop at the strobe's rise

- Symptom: the park gate's flop (a negative-edge master-slave flop clocked by the latch's q) had its master transmission gate on q and ckb = not(q), the same two clocks that close the slave. At q's rise the master opened as the slave closed, so an en that had moved in the low phase just before reached the slave's input (through the master's gate and one inverter) only about one gate delay after the slave's n gate (ckb) had turned off. Margin from ckb's fall to the master's output m2, both at vdd/2, least over 20 rises: 6.42 ps at tt_0p70V_25C, 9.50 ps at ss_0p665V_105C (105 C), 4.56 ps at ff_0p735V_m20C (-20 C) (benches/park_gate.sp and scripts/park_post.tcl, the same deck behind `tclsh scripts/header.tcl C DIR temp=T cells=park_gate,out_drv`). Had it gone negative, en_r would have moved inside a high phase of the strobe and cut or made a pulse at the pin.
- Cause: the master's clocks were not delayed against the slave's: the race was one gate delay either way.
- Fix: the master takes its own clocks, qd = not(ckb) and qdb = not(qd), two and three inverters after q (four devices of nfin 1), so it opens only after the slave has closed. The margin is now 17.70 ps at tt (25 C), 23.42 / 26.03 ps at ss (-20 / 105 C), 12.61 / 14.03 ps at ff (-20 / 105 C), with no cut pulse, 22 passed and 19 parked pulses in every run (20 and 21 before: the master now samples en three inverters after q's fall) and clr's park intact (circuits/park_gate.sp, its table). q's load fell from 10 to 8 fins (the master's two gates moved off q).
