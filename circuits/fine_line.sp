* fine_line: 4-bit binary-weighted switched-load fine delay line, its loads
* spread over six inverter nodes in two groups of three
*
* Ports (subcircuit order):
*   in    input   clock edge from the tap multiplexer (mux16 out)
*   out   output  delayed clock, same polarity as in
*   fa0   input   fine code bit 0 (LSB, weight 1) for group A's loads (nodes
*                 a0, a1 and n1), digital level, 1 = load on
*   fa1   input   fine code bit 1 (weight 2) for group A's loads
*   fa2   input   fine code bit 2 (weight 4) for group A's loads
*   fa3   input   fine code bit 3 (MSB, weight 8) for group A's loads
*   fb0 .. fb3  input  the same four bits for group B's loads (b1, b2, n2)
*   n1    output  group A's last node (in delayed by four inverters, same
*                 polarity as in), brought out for fine_land's landing clock
*                 of group A's code
*   n2    output  group B's last node (in delayed by seven inverters, not in),
*                 likewise for group B's code
*   vdd   supply
*   vss   supply
*
* Function: out = in delayed by d0 + code * lsb, code = 8*f3 + 4*f2 + 2*f1 + f0
* with fa = fb = f.  The two groups' codes are separate pins so that
* fine_land can land each group's code on that group's last node's edge:
* an edge has crossed all of group A (a0, a1, n1) when n1 has switched, and
* the next edge reaches group A's first driver (its input n0) a pulse later;
* group B (b1, b2, n2) likewise from n1 to n2.  In steady state both groups
* carry the same code.
* Topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II-C): eight inverters
* in > n0 > a0 > a1 > n1 > b1 > b2 > n2 > out (even count: non-inverting).
* The six nodes a0 .. n2 carry switched MOS capacitor loads: an nmos switch
* gated by a code bit in series with a pmos capacitor (gate on the load node
* c*, source/drain/bulk on vdd).  Each group carries one whole code, cut in
* three loads of weight 5: bit 3 in two halves (weight 4 each), bit 1 in two
* halves (weight 1 each), bit 0 and bit 2:
*   group A: a0 bit 3 half + bit 0, a1 bit 3 half + bit 1 half, n1 bit 2 +
*            bit 1 half (gates fa*)
*   group B: b1, b2, n2 the same (gates fb*)
* Rising on the input's rise: a0, n1, b2; falling: a1, b1, n2.  Each load
* sits on a rising node in one group and on a falling node in the other, so
* every edge meets each bit's load once rising and once falling at every
* code.
*
* Simulated (cell run, bare ngspice with scripts/header.tcl's header, not
* kept: the fine bench's short-pulse window cut down to one line: the
* receiver behind 100*rscale ohm with 12 ps source edges, cdc and coarse
* cells 1 to 3 at band 0 (saff_dload on t1 .. t3, tap_dummy on t3),
* mux16_path on tap 2 with the landing's gates on out and ck, this line with
* fine line 1's loads of benches/fine.sp (pd_sel, the set and reset pulse
* generators, the SR latch's input gates, fine_land's landing clocks on n1
* and n2 as MOS capacitors), its codes through code_drv (2n/2p, 12n/12p);
* a block of 1150 ps a code, four 5 GHz periods with highs of 50, 40, 60 and
* 60% of 200 ps; 2 ps steps, trap, the fine bench's tolerances and
* pseudo-transient; delays mo to fo at vdd/2; d0 at code 0 and range =
* delay(15) - delay(0), rise / fall, on the 50% period; lsb = rising
* range / 15; steps of the 16 codes in lsb, rising (falling); dev = the
* largest rising-edge shift at 40% or 60% duty from 50% over the 16 codes,
* in lsb; no pulse lost at any code):
*   ss 0.665 V 105 C:  d0 54.5 / 53.4 ps, range 72.6 / 73.0 ps, lsb 4.84 ps,
*                      steps 0.87 .. 1.31 (0.75 .. 1.34), dev 0.192 (60%)
*   ss 105 C, wire_scale 2: d0 62.9 / 62.5, range 78.4 / 78.5, lsb 5.23,
*                      steps 0.61 .. 1.13 (0.51 .. 1.25; the 3 to 4 step the
*                      least), dev 0.373
*   ss -20 C:          d0 48.8 / 47.7, range 59.9 / 61.1, lsb 3.99, steps
*                      0.89 .. 1.29 (0.71 .. 1.41), dev 0.088 (wire_scale 2:
*                      lsb 4.32, steps 0.66 .. 1.11 (0.54 .. 1.28), dev 0.088)
*   tt 0.70 V 25 C:    d0 40.5 / 39.8, range 56.2 / 57.2, lsb 3.75, steps
*                      0.85 .. 1.46 (0.70 .. 1.51), dev 0.067
*   ff 0.735 V -20 C:  d0 31.8 / 31.5, range 47.3 / 48.3, lsb 3.15, steps
*                      0.80 .. 1.59 (0.66 .. 1.67; the 7 to 8 step the most),
*                      dev 0.044
*   rise - fall of one code at most 1.78 ps (ss -20 C).
*   The line before (nfin 4 drivers, switches 20 / 4 / 4 / 22 and capacitors
*   39 / 8 / 8 / 42 fins; circuits/fine_line.sp of commit 4b096cd) in the
*   same deck at ss 105 C: d0 57.5 / 56.9, lsb 5.76, dev 0.328 (0.759 with
*   wire_scale 2, lsb 6.30).
*   Loaded nodes' 10-90% transitions at code 15 (rise / fall of the node on
*   the 50% period), ss 105 C: 24.4 .. 33.6 ps (n1 the longest; the line
*   before 27.6 .. 41.0 ps), wire_scale 2: 27.0 .. 36.4 ps (45.0), ss -20 C
*   18.7 .. 25.7 ps, tt 25 C 17.9 .. 24.8 ps.  Group spans (n0 to n1 / n1 to
*   n2, input rise; input fall in brackets) at ss 105 C: code 0 18.7 / 17.1
*   ps, code 8 36.4 / 36.9 (37.9 / 35.2), code 15 54.8 / 47.8 (44.9 / 61.3);
*   the line before 20.2 / 19.6, 41.1 / 43.2 and 63.2 / 56.6 (51.0 / 71.6);
*   wire_scale 2: code 8 39.9 / 39.9, code 15 59.9 / 52.2 (49.1 / 66.3),
*   the line before 45.9 / 47.6 and 70.4 / 63.0 (56.6 / 77.7).
*   Supply current of the line alone (its own vdd source), tt 25 C, 5 GHz
*   at 50% duty, mean over two periods: 43.6 uA at code 0 and 129.1 uA at
*   code 15 (30.5 and 90.4 uW at 0.70 V), the line before 33.9 and 101.9 uA.
* Behind the multiplexer (fine bench, both lines, mo to fo):
*   `signoff sim signoff/loquart.toml fine --corner C --at temp=T` at each
*   corner and temperature end, wire_scale 1 and 2 (the tree of commit
*   4b096cd with this line); fine line 1, rise / fall, ps; line 2 within
*   0.6 ps of it; cover the least over bands (band 7 each time); dev the
*   largest rising-edge shift at 40% or 60% duty from 50% (5 GHz, codes 0, 8
*   and 15), in LSB (pulse_dev_l1_lsb), with the code-15 shift at 60% in ps;
*   low the 80 ps low pulse at fo at code 15:
*   corner, temp   wire  d0            d15             cover   dev             low
*   ss 105 C       1     54.43 / 53.30  128.35 / 128.19  1.5519  0.187 (-0.90)  72.8
*   ss 105 C       2     62.94 / 61.48  142.98 / 142.48  1.2597  0.390 (-2.04)  67.4
*   ss -20 C       1     48.80 / 47.68  109.36 / 109.64  1.5100  0.080 (-0.32)  78.0
*   ss -20 C       2     56.47 / 55.18  122.02 / 122.00  1.2235  0.085 (-0.37)  76.6
*   tt 105 C       1     43.11 / 42.52  106.75 / 106.95  1.7014  0.108 (-0.45)  77.5
*   tt 105 C       2     48.24 / 47.48  115.85 / 115.87  1.4199  0.133 (-0.59)  76.2
*   tt -20 C       1     38.62 / 37.97   91.28 /  91.92  1.6720  0.051 (-0.18)  80.0
*   tt -20 C       2     43.27 / 42.51   99.17 /  99.61  1.3936  0.065 (-0.24)  80.1
*   ff 105 C       1     35.46 / 35.19   92.14 /  92.61  1.8585  0.086 (-0.32)  79.8
*   ff 105 C       2     38.50 / 38.10   97.61 /  97.97  1.6074  0.084 (-0.33)  79.4
*   ff -20 C       1     31.78 / 31.45   79.43 /  80.29  1.8454  0.054 (+0.17 at 40%) 80.8
*   ff -20 C       2     34.52 / 34.13   84.17 /  84.96  1.5934  0.049 (-0.16)  81.0
*   No pulse was lost in any run.  Every run meets the bench's quarter LSB
*   but ss 105 C with wire_scale 2 (0.390 / 0.392 LSB, lines 1 / 2), which
*   stays on signoff/pending (fine_pulse_delay); the line before read
*   0.3354 and 0.7857 LSB at ss 105 C (the same command on the tree of
*   commit 4b096cd), and cover 1.7967 and 1.4790 at the least (ss -20 C; the
*   sign-off run of commit a99add7) against 1.5100 and 1.2235 now.
* Why the choices:
* - Six loaded nodes in place of two (docs/failures/fine_line_lost_pulse.md):
*   the former line carried about 151 fins of switched capacitor on n1 and
*   74 on n2, each behind a driver of nfin 4; at code 15 n1's transition was
*   longer than an 80 ps pulse (5 GHz at 40% duty) at ss_0p665V_105C and the
*   pulse was lost.  A node's 50% delay is about half its transition, so the
*   range must be spread over nodes whose loaded transition stays well
*   inside the pulse: six nodes of weight 5 each keep every loaded node's
*   10-90% transition at code 15 under 37 ps at ss_0p665V_105C, 105 C,
*   wire_scale 2 (figures above).
* - Switches of about 0.64 of their capacitor's nfin, drivers nfin 6 and a
*   range of 72.6 ps at ss 105 C (the line before: switches about half their
*   capacitor, drivers nfin 4, range 86.4 ps): the rising edge after the 80
*   ps low phase of 60% duty came early because the loaded nodes had not
*   settled from the fall 80 ps before: at code 15 n1 was still 16.9 mV
*   above vss when its driver's input crossed vdd/2 for the next rise,
*   against 7.9 mV after the 100 ps low phase of 50% duty (b2 16.3 against
*   10.9 mV; the cell run above, ss 105 C, the line before), and n1's stage
*   gave 0.62 of the 1.90 ps.  The settling follows the load a node carries
*   at code 15 against its driver, and the capacitor's charge through the
*   switch's resistance settles slower than the node: with the capacitors'
*   gates on their nodes (no switch, every
*   load on) the shift was 0.13 ps at a delay of 129 ps, against 1.90 ps at
*   144 ps through the switches.  Cell runs as above, ss 105 C, code 15,
*   dev in lsb at wire_scale 1 / 2: drivers nfin 6 with switches as before
*   and capacitors 1.5 times (lsb 4.87): 0.234 / 0.457; drivers 6, switches
*   1.5 times, capacitors 1.2 times (lsb 4.88): 0.195 / 0.381 (this line
*   with bit 2's switch at 33 fins); capacitors 1.3 times (lsb 5.09): 0.216
*   / 0.425; 1.5 times (lsb 5.55): 0.267 / 0.532; drivers 8, capacitors 1.5
*   times (lsb 4.09): 0.149 / 0.249; drivers 8, capacitors 1.4 times (lsb
*   4.43): 0.169 / 0.305, about as drivers 6 with capacitors 1.1 times (lsb
*   4.59): 0.172 / 0.329; drivers 4, switches 1.5 times,
*   capacitors 0.75 times (lsb 5.71): 0.293 / 0.686.  So the shift follows
*   the range a node carries, a larger switch against its capacitor gives
*   less of it at the same range, and the driver's size hardly moves it at
*   a given range (nfin 6 for the larger switches' channel and the
*   capacitors sized with it); the range is the trade against
*   coverage: 72.6 ps keeps cover_ratio at 1.2235 or more with doubled wire
*   (limit 1; fine bench above) and meets the quarter LSB at wire_scale 1
*   everywhere, where the lsb of 4.09 ps that meets it with doubled wire in
*   the cell run would leave a cover of about 1.03 (1.2235 scaled by the
*   lsb with doubled wire, 4.38 against 5.23 ps).  Switch gates a group:
*   bit 0 6 fins, bit 1 12 (two halves), bit 2 30, bit 3 60 (two halves),
*   nmos, plus a park pmos of nfin 1 for each load: within the 6, 13, 30
*   and 64 fins that fine_land's landing inverters were sized for (its
*   header).
*   Not taken: switches twice the line before's (about their capacitors'
*   nfin, capacitors as before; lsb 4.93): 0.189 / 0.377, no better than
*   this line at about the same lsb, d0 3 ps higher, and past fine_land's
*   sizes; a transmission gate (a pmos switch of a third or all of the
*   nmos beside it, the complement from an inverter): the pmos channel adds
*   load, lsb 7.10 and 8.32 ps, dev 0.376 and 0.968; the capacitor as an
*   nmos whose source and drain go to vss through the switch (gate on the
*   node): its charge sits above vt, so a rising node's load comes after its
*   50% crossing (rise range 50 ps against fall 74 ps on the same-polarity
*   nodes) and dev did not fall; weights 6 / 5 / 4 a group in place of 5 /
*   5 / 5 (bit 1's second half moved from n1 to a0): 0.189 / 0.375, the
*   same; five nodes a group (0.13 against 0.24 lsb in an earlier cell run)
*   lengthens each group's span, which the group's code landing must clear.
* - Two groups of three, each group's code landing on its last node: fine_land
*   has two landing clocks (n1 high, n2 low), and a group's code must change
*   after the edge has crossed the group's last node and before the next
*   edge reaches the group's first driver.  Three nodes a group is the odd
*   count that keeps n1 rising and n2 falling on the input's rise with no
*   unloaded stage; n0 (the input inverter's output) is group A's driver
*   input and n1 group B's, as before.  A group's span, n0 to n1 (or n1 to
*   n2), is 3 stages and half the range: at code 8 36.4 / 36.9 ps, at code
*   15 54.8 / 47.8 ps (the cell run above, ss 105 C; the line before 41.1 /
*   43.2 and 63.2 / 56.6); bit 3's halves on the group's first two nodes.
*   The switch gates, 1.5 times the line before's, slow the landing's own
*   stage; the shorter spans gain more: the mux bench (codes 2 and 8,
*   `signoff sim signoff/loquart.toml mux --corner ss_0p665V_105C --at
*   temp=T`, the tree of commit 4b096cd with each line) reads a least
*   fine_slack of 15.784 / 8.548 ps at -20 / 105 C and 8.843 / 21.978 ps
*   with doubled wire, against 11.934 / 3.972 and 2.349 / 15.162 ps with the
*   line before (its rule margins and runts the same).
*   With the landing's own 25 to 35 ps at ss (docs/design.md, Fine landing on
*   each loaded node) after group spans of 45 to 61 ps at code 15 (ss 105
*   C, rise and fall), a code that lands while the old code is 15 on an 80
*   ps pulse reaches a group's first node about when the next edge does or
*   after it (an estimate from those figures); no bench judges the landing
*   at code 15 on the shortest pulse.
* - Weight 5 a node (bit 3 and bit 1 each in two halves): the heaviest node
*   sets the longest transition.  Two nodes a group (bit 3 on one, bits 0..2
*   on the other, and an unloaded stage for the polarity) gave n1 a 46.5 ps
*   transition at a 73.7 ps range; three a group with weights 5, 6 and 4
*   (bit 1 whole) 39.7 ps at a 94.8 ps range (cell runs of the line before,
*   ss 105 C, wire_scale 1, code 15).
* - Each bit's load sits on a rising node in one group and on a falling node
*   in the other (a0, n1, b2 rise on the input's rise): rise and fall see the
*   same load at every code; the rise - fall difference of one code is at
*   most 1.8 ps in the cell runs above (the former 2:1 split of n1 to n2 gave
*   up to 5.11 ps at ss).
* - pmos capacitor behind an nmos switch: the pmos capacitor is in inversion
*   (large) while c is low, where the nmos switch conducts well, and small near
*   vdd - vt, where the switch barely conducts, so little charge lags behind an
*   edge.
* - Weights are not exact powers of two in nfin: every load node c carries its
*   own 0.15 fF wire and a park junction, the same for every load, which makes
*   the small loads heavy, more so with doubled wire.  The ratios of the line
*   before are kept (its sizes were trimmed on its cell runs so that the
*   steps stay within about 0.6 .. 1.6 LSB at every corner and with doubled
*   wire): capacitors 47 / 10 / 10 / 50 fins (bit 3 half, bit 0, bit 1 half,
*   bit 2) for 39 / 8 / 8 / 42, switches 30 / 6 / 6 / 30 for 20 / 4 / 4 / 22
*   (bit 2's 30 rather than 33: fine_land's size); the steps above.
* - Range: 72.6 ps rising at ss 105 C in the cell run (86.4 before), 73.9
*   ps behind the multiplexer in the fine bench (128.35 - 54.43); the least
*   cover 1.5100 and 1.2235 with doubled wire (ss -20 C, band 7, rows
*   fine_covers_cell and fine_covers_cell_wire2x, limit 1), CPC at most 15
*   / 1.2235 = 12.3 codes a cell.  The LSB is below the line before's at
*   every corner (4.84 ps at ss 105 C behind the multiplexer, 5.76 before),
*   so the fine terms of the placement budget (docs/design.md, Error budget
*   against the 6 ps placement row at every corner) shrink with it.
* - Load-node drivers nfin 6 (each device): with the capacitors sized for
*   them (above).  The larger switches and drivers draw 1.27 to 1.29 times
*   the former supply current (figures above): about 0.01 to 0.03 mW more
*   for the two lines at 4 GHz at tt (scaled from 5 GHz), against the power
*   row's 2 mW (0.4815 mW in the README's table, the line before).
* - Input inverter nfin 3/3 (6 fins of gate, the multiplexer's load, as
*   before) drives a0's driver (12 fins).
* - Park pmos (nfin 1, gate f_i) on every load node c: holds c at vdd while its
*   switch is off, so no node floats. Without it the operating point failed at
*   ff 0.735 V -20 C (floating capacitor gates).
* - Output inverter nfin 2/2 (4 fins of gate): in the dll (circuits/dll.sp)
*   each fine line's out drives 14 fins of gate, fanout 3.5.  fo1: the set
*   pulse generator's input (its chain inverter 1n/1p and nand 2n/2p: 6
*   fins), the reset inverter (2n/2p: 4) and the clock select's input b (a
*   NAND input, 2n + 2p: 4); fo2: fo2_dummy's pulse generator and inverter
*   (6 + 4) and the data select's input a (4).  The same load on both keeps
*   the two paths' delays equal.
* - n1 and n2 are ports for fine_land's landing clocks (its n1 and n2 pins):
*   n1 carries 19 fins of gate (an aoi input, nmos 16 + pmos 3), n2 16 (an
*   oai input, pmos 10 + nmos 2, and the landing phase's inverter, nmos 2 +
*   pmos 2), on both lines.
* - The codes of the two groups are separate pins (fa, fb) so that each
*   group's code lands on its last node's edge (fine_land's header); the
*   devices and sizes are those of one code f.
*
* Device count: 16 inverter devices, 12 switches, 12 capacitors, 12 park
* devices = 52.

.subckt fine_line in out fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 n1 n2 vdd vss
* inverter chain: input, group A's drivers, group B's drivers, output
Nin_p n0 in vdd vdd pmos_lvt l=20n nfin=3
Nin_n n0 in vss vss nmos_lvt l=20n nfin=3
Nda0_p a0 n0 vdd vdd pmos_lvt l=20n nfin=6
Nda0_n a0 n0 vss vss nmos_lvt l=20n nfin=6
Nda1_p a1 a0 vdd vdd pmos_lvt l=20n nfin=6
Nda1_n a1 a0 vss vss nmos_lvt l=20n nfin=6
Nd1_p n1 a1 vdd vdd pmos_lvt l=20n nfin=6
Nd1_n n1 a1 vss vss nmos_lvt l=20n nfin=6
Ndb1_p b1 n1 vdd vdd pmos_lvt l=20n nfin=6
Ndb1_n b1 n1 vss vss nmos_lvt l=20n nfin=6
Ndb2_p b2 b1 vdd vdd pmos_lvt l=20n nfin=6
Ndb2_n b2 b1 vss vss nmos_lvt l=20n nfin=6
Nd2_p n2 b2 vdd vdd pmos_lvt l=20n nfin=6
Nd2_n n2 b2 vss vss nmos_lvt l=20n nfin=6
Nout_p out n2 vdd vdd pmos_lvt l=20n nfin=2
Nout_n out n2 vss vss nmos_lvt l=20n nfin=2
* group A (gates fa*): a0 bit 3 half + bit 0, a1 bit 3 half + bit 1 half,
* n1 bit 2 + bit 1 half
Nsw3p_a a0 fa3 c3p_a vss nmos_lvt l=20n nfin=30
Ncap3p_a vdd c3p_a vdd vdd pmos_lvt l=20n nfin=47
Npark3p_a c3p_a fa3 vdd vdd pmos_lvt l=20n nfin=1
Nsw0_a a0 fa0 c0_a vss nmos_lvt l=20n nfin=6
Ncap0_a vdd c0_a vdd vdd pmos_lvt l=20n nfin=10
Npark0_a c0_a fa0 vdd vdd pmos_lvt l=20n nfin=1
Nsw3q_a a1 fa3 c3q_a vss nmos_lvt l=20n nfin=30
Ncap3q_a vdd c3q_a vdd vdd pmos_lvt l=20n nfin=47
Npark3q_a c3q_a fa3 vdd vdd pmos_lvt l=20n nfin=1
Nsw1p_a a1 fa1 c1p_a vss nmos_lvt l=20n nfin=6
Ncap1p_a vdd c1p_a vdd vdd pmos_lvt l=20n nfin=10
Npark1p_a c1p_a fa1 vdd vdd pmos_lvt l=20n nfin=1
Nsw2_a n1 fa2 c2_a vss nmos_lvt l=20n nfin=30
Ncap2_a vdd c2_a vdd vdd pmos_lvt l=20n nfin=50
Npark2_a c2_a fa2 vdd vdd pmos_lvt l=20n nfin=1
Nsw1q_a n1 fa1 c1q_a vss nmos_lvt l=20n nfin=6
Ncap1q_a vdd c1q_a vdd vdd pmos_lvt l=20n nfin=10
Npark1q_a c1q_a fa1 vdd vdd pmos_lvt l=20n nfin=1
* group B (gates fb*): b1, b2 and n2 as a0, a1 and n1
Nsw3p_b b1 fb3 c3p_b vss nmos_lvt l=20n nfin=30
Ncap3p_b vdd c3p_b vdd vdd pmos_lvt l=20n nfin=47
Npark3p_b c3p_b fb3 vdd vdd pmos_lvt l=20n nfin=1
Nsw0_b b1 fb0 c0_b vss nmos_lvt l=20n nfin=6
Ncap0_b vdd c0_b vdd vdd pmos_lvt l=20n nfin=10
Npark0_b c0_b fb0 vdd vdd pmos_lvt l=20n nfin=1
Nsw3q_b b2 fb3 c3q_b vss nmos_lvt l=20n nfin=30
Ncap3q_b vdd c3q_b vdd vdd pmos_lvt l=20n nfin=47
Npark3q_b c3q_b fb3 vdd vdd pmos_lvt l=20n nfin=1
Nsw1p_b b2 fb1 c1p_b vss nmos_lvt l=20n nfin=6
Ncap1p_b vdd c1p_b vdd vdd pmos_lvt l=20n nfin=10
Npark1p_b c1p_b fb1 vdd vdd pmos_lvt l=20n nfin=1
Nsw2_b n2 fb2 c2_b vss nmos_lvt l=20n nfin=30
Ncap2_b vdd c2_b vdd vdd pmos_lvt l=20n nfin=50
Npark2_b c2_b fb2 vdd vdd pmos_lvt l=20n nfin=1
Nsw1q_b n2 fb1 c1q_b vss nmos_lvt l=20n nfin=6
Ncap1q_b vdd c1q_b vdd vdd pmos_lvt l=20n nfin=10
Npark1q_b c1q_b fb1 vdd vdd pmos_lvt l=20n nfin=1
* estimated wire loads on every driven net
Cw_n0 n0 vss {0.15f*wire_scale*cscale}
Cw_a0 a0 vss {0.15f*wire_scale*cscale}
Cw_a1 a1 vss {0.15f*wire_scale*cscale}
Cw_n1 n1 vss {0.15f*wire_scale*cscale}
Cw_b1 b1 vss {0.15f*wire_scale*cscale}
Cw_b2 b2 vss {0.15f*wire_scale*cscale}
Cw_n2 n2 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_c3p_a c3p_a vss {0.15f*wire_scale*cscale}
Cw_c0_a c0_a vss {0.15f*wire_scale*cscale}
Cw_c3q_a c3q_a vss {0.15f*wire_scale*cscale}
Cw_c1p_a c1p_a vss {0.15f*wire_scale*cscale}
Cw_c2_a c2_a vss {0.15f*wire_scale*cscale}
Cw_c1q_a c1q_a vss {0.15f*wire_scale*cscale}
Cw_c3p_b c3p_b vss {0.15f*wire_scale*cscale}
Cw_c0_b c0_b vss {0.15f*wire_scale*cscale}
Cw_c3q_b c3q_b vss {0.15f*wire_scale*cscale}
Cw_c1p_b c1p_b vss {0.15f*wire_scale*cscale}
Cw_c2_b c2_b vss {0.15f*wire_scale*cscale}
Cw_c1q_b c1q_b vss {0.15f*wire_scale*cscale}
.ends fine_line
