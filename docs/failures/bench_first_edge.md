# line and fine benches: the first edge after the operating point, a band switch or a code switch is slow

- Symptom: the first rising edge through 16 cells of band 7 was 3% slower than the next one at ss_0p665V_105C (105 C), line bench; the first fine line edge after its loads were switched on was 6.9 ps slow (ss 105 C, wire_scale 2, code 15), fine bench.
- Cause: the operating point leaves the switched capacitors at their DC level (a capacitor behind an nmos switch charges to the full rail), which the periodic state, where the switch stops near vdd - vt, never has; a band or code switch that puts a load on leaves it at its keeper's level. Switching a load off leaves no such state: the first edge after it matched a run at a fixed code within 0.05 ps.
- Fix: each band window of both benches starts with a warm-up edge that is not measured, and every measured edge follows its predecessor by the same phase (250 ps line, 200 ps fine; 150 ps made band 7 1.6% faster at ss 105 C); the fine bench switches its codes from 15 to 0 (loads off) between its parts, so part B needs no second warm-up.
