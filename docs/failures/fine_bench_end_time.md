# fine bench: bands 6 and 7 failed with the wire loads doubled

- Symptom: at ss_0p665V_105C with wire_scale=2, the fine bench found no second falling edge at t16 in bands 6 and 7.
- Cause: with tau at 63.5 ps, t16's second falling edge comes at about 1.9 ns, after the deck's 1750 ps end (the end that benches/line.sp also has).
- Fix: benches/fine.sp ran to 2100 ps. Both benches now run the bands in windows of one transient, sized for the slowest case their rows ask for (line: ss 105 C; fine: ss 105 C with wire_scale 2); an edge cut off by its window's end fails the post script's edge count, and no figure is made.
