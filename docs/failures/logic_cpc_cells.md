# Logic: placement 10 ps early from an integer CPC on every cell of T

- Symptom: in the logic bench (tt table, 4.0 GHz) every strobe edge stood 10.05 ps before T/4; 7.9 to 10.3 ps early at the other cases.
- Cause: the set position was X = B - round(3 T_lsb / 4) with T_lsb = m2c * CPC + f2c and B = m1 * CPC + f1, CPC an integer (5 against 5.32 codes a cell in band 0 at tt): the rounding error of CPC entered once per cell of T (13 cells, 4 codes). Beyond it, both search results are floors (half a code short each), and the detector's decision offset makes B and T read short, which the "+T" branch multiplies by 1.25.
- Fix: X is worked out in cells and fine codes (CPC enters only the quarter cells of 3 m2c / 4 and the fine code's normalisation), in eighths of a code with each result taken as r + 1/2 and the detector's offset (PD_OFF_8) added back by (1/4 + nt); rtl/sequencer.sv. The logic bench's 11 lock cases then lie within -1.91 .. +1.41 ps, and a sweep of 3.0 to 5.0 GHz in 0.1 GHz steps at the three tables within -5.55 .. +1.41 ps (scratch run of the bench's lock case, not committed).
