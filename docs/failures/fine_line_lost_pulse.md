# fine_line: an 80 ps pulse lost at code 15 at the slow corner

- Symptom: fine_line with the dll's loads on its outputs, its input through 100 ohm times rscale and a driver, at ss_0p665V_105C, 105 C: a 5 GHz input at 40% duty (80 ps high) was lost at code 15 (fo peaked at 0.015 V) and at code 12 (0.27 V); behind the real mux16 and fine_land fo stayed at or below 0.04 V for every 80 ps pulse at code 15; at tt code 15 passed but an 80 ps pulse came out as 55.6 ps. A cell run of the same line, a stand-in driver of two inverters (2n/2p, 4n/4p) behind 100 ohm, 12 ps source edges, the dll's gate loads on out, n1 and n2 as MOS capacitors (bare ngspice, ss_0p665V_105C, 105 C, wire_scale 1, not kept), lost 3 of 12 pulses at code 15 with n1's 10-90% transition 91 / 82 ps (rise / fall) and n1 swinging 0.015 to 0.50 V on the 80 ps pulses.
- Cause: n1 carried about 151 fins of switched pmos capacitor (and n2 74) behind drivers of nfin 4, so n1's transition at code 15 was longer than the shortest pulse. A node's 50% delay is about half its transition, so a range of 88 ps on two nodes cannot pass an 80 ps pulse. Nothing caught it: the fine bench ran 200 ps half-periods, the mux bench codes 2 and 8, the loop bench 4 GHz at 50%, and the model takes delays measured on isolated edges.
- Fix: the same loads spread over six inverter nodes, two groups of three (a0, a1, n1 and b1, b2, n2), each node of weight 5 (bit 3 and bit 1 in halves), every node with its own nfin 4 driver; each group's code lands on its last node (n1, n2), so fine_line's and fine_land's ports stay (circuits/fine_line.sp). The fine bench now drives both lines behind their multiplexers at 5 GHz at 50%, 40% and 60% duty at codes 0, 8 and 15 and fails a run on a lost pulse or on a rising edge more than a quarter of the LSB from its 50% delay (benches/fine.sp, scripts/fine_post.tcl).
- Runs: the fine bench, `signoff sim signoff/loquart.toml fine --corner C` at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C (each at -20 and 105 C, wire_scale 1 and 2; tree of commit 40c793f): no pulse lost in any run; cover_ratio at least 1.7979 and 1.4795 with doubled wire (ss -20 C, band 7; 1.6824 and 1.3523 before); the cell runs of the header: every loaded node's 10-90% transition at code 15 at most 44.6 ps at ss 105 C with doubled wire, against the former n1's 91 ps. With the new line and the pd deck's sweep placed anew (blk::pd_start; the former fit put the code-15 decision before the sweep, and the model bench stopped in its pd deck at every corner), on the tree of commit d1b7f41 (the commits after it change headers and docs only): `signoff sim signoff/loquart.toml model --corner C` runs whole at tt, ss and ff (lock 500, 444 and 500 cycles, runts_model 48.74, 47.99 and 48.14%); `... loop --corner ss_0p665V_105C`: placement 2.738 ps, runts_transistors 48.61%, locked; `... agree --corner ss_0p665V_105C`: trajectory 0%, placement 7.87%; `... mux --corner ss_0p665V_105C`: least fine_slack 2.185 / 3.004 ps at -20 / 105 C (2.496 / 3.118 with doubled wire), rule margins and runts as on signoff/pending (mux_rule).
- Left open: the rising edge after the 80 ps low phase of 60% duty comes early at code 15 at ss 105 C, 0.282 LSB (1.62 ps) and 0.591 LSB (3.73 ps) with doubled wire, over the bench's quarter LSB, so those two runs fail (signoff/pending, fine_pulse_delay): the nodes have not settled from the falling edge 80 ps before. A transmission gate did not change it; a range of 73.5 ps in place of 87 (0.18 against 0.24 LSB in the cell run) costs coverage, five nodes a group (0.13 against 0.24) costs a group span of 72 ps at code 15 and 50 ps at code 8, which a group's landing must clear within the pulse. The landing at code 15 on the shortest pulse (group span 57 to 70 ps at ss plus the landing's 25 to 35 ps) is past the next edge's arrival at the group's first node already with three nodes a group; no bench judges it.
- Second attempt, not kept: the early rising edge after the shortest low phase. Cell runs of the line behind its multiplexer (ss_0p665V_105C, 105 C, code 15, bare ngspice) put 1.90 ps of the 1.93 ps on the capacitors' charge lagging through the switches' resistance (0.13 ps with the capacitors' gates on their nodes and no switch). Switches 1.5 times their nfin (30 / 6 / 6 / 30 fins for bit 3 half, bit 0, bit 1 half, bit 2), capacitors 1.2 times (47 / 10 / 10 / 50), load-node drivers nfin 6 and a range of 72.6 ps (86.4 before) met the check at ss 105 C at wire_scale 1 (0.1916 LSB against 0.3354) and halved it with doubled wire (0.3922 against 0.7857), no pulse lost, cover at least 1.5100 and 1.2235 with doubled wire (`signoff sim signoff/loquart.toml fine --corner C --at temp=T` at every corner and temperature end, commit fe7e4f8's line on the tree of commit 4b096cd); the model bench at ss ran whole (lock 500 cycles, runts_model 47.55%). The loop bench with that line (`signoff sim signoff/loquart.toml loop --corner C`, tree of commit 3d3dba0, which also has d's two bits and the clock as a B source) missed placement at every corner, 5.219 / 7.126 / 7.530 ps at tt / ss / ff (6 ps at most; 0.326 / 1.080 / 1.022 on the same tree with the line before, commit 4b096cd plus d's two bits), and runts_transistors at ss, 42.83% (45 at least); the LSB fell to 3.86 / 5.05 / 3.23 ps (lsb_table_ps). The cause was not found in the time; the line of commit 4b096cd stays, and with it the miss at ss 105 C (signoff/pending, fine_pulse_delay). A third attempt starts from the loop's placement with the smaller LSB: X and the preset's CPC and offsets against the new table, before the line itself.
