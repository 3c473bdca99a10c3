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
* Simulated (cell run of this netlist, commit 40c793f's line, bare ngspice
* with scripts/header.tcl's header, not
* kept: a stand-in driver of two inverters, 2n/2p then 4n/4p, behind
* 100*rscale ohm, 12 ps source edges, 6 fins of gate on in; out into 14
* fins of gate, n1 into 19 (nmos 16 + pmos 3) and n2 into 12 (pmos 10 +
* nmos 2), as MOS capacitors: fine_land's landing clocks as they were then;
* fine_land now puts 16 fins on n2, its landing-phase inverter n2_b's 2n +
* 2p more, which this run did not carry; operating point by a 300 ps
* pseudo-transient;
* one run a code, three 4 GHz cycles at 50% duty, then three 5 GHz cycles
* each at 50%, 40% and 60% duty; delay at vdd/2 of the last 5 GHz 50% edge;
* range = delay(15) - delay(0), rise / fall; steps in lsb = range/15 of the
* rising edge; dev = the rising edge at 40% or 60% duty less that at 50%,
* in lsb; every run passed all 12 pulses at every code):
*   ss 0.665 V 105 C:  d0 52.5 / 52.8 ps, range 86.9 / 87.9 ps, lsb 5.79 ps,
*                      steps 0.86 .. 1.24, dev 0.24 (60%, code 15)
*   ss 105 C, wire_scale 2: d0 61.6 / 61.8, range 95.0 / 96.0, lsb 6.33,
*                      steps 0.64 .. 1.16 (the 3 to 4 step the least),
*                      dev 0.37
*   ss -20 C:          range 71.4 / 73.2, lsb 4.76, steps 0.88 .. 1.21,
*                      dev 0.11 (wire_scale 2: steps 0.67 .. 1.14, dev 0.16)
*   tt 0.70 V 25 C:    d0 38.8 / 39.4, range 67.0 / 68.4, lsb 4.46, steps
*                      0.82 .. 1.40, dev 0.09
*   ff 0.735 V -20 C:  d0 30.2 / 31.1, range 56.2 / 57.8, lsb 3.75, steps
*                      0.78 .. 1.55 (the 7 to 8 step the most), dev 0.05
*   rise - fall of one code at most 1.40 ps (ss 105 C), 2.36 ps (ff).
*   Loaded nodes' 10-90% transitions at code 15, ss 105 C: 26.7 .. 40.5 ps
*   (wire_scale 1), 30.1 .. 44.6 ps (wire_scale 2, n1 the longest, with the
*   landing clock's 19 fins), 20.7 .. 30.7 ps at -20 C; the former line's
*   n1 91 / 82 ps in the same run, where at code 8 its rising edge after
*   an 80 ps low phase came 2.21 ps early (this line's 0.39 ps).  Group spans (input rise, n0 to n1 / n1
*   to n2) at ss 105 C: code 0 19.1 / 19.0 ps, code 8 40.4 / 42.7, code 15
*   62.6 / 57.0 (wire_scale 2: 22.3 / 22.0, 44.9 / 47.1, 69.7 / 63.5).
* Behind the multiplexer (fine bench, both lines, mo to fo):
*   `signoff sim signoff/loquart.toml fine --corner C`, each corner at -20
*   and 105 C with wire_scale 1 and 2 (the tree of commit 40c793f, whose
*   bench loaded n2 with the 12 fins above: before its stand-in loads
*   followed the landing cells of the longer phase, and before the sign-off
*   runs below); fine line 1, rise / fall, ps; line 2 within 0.6 ps of it;
*   cover the least over bands (band 7 each time);
*   dev the largest rising-edge shift at 40% or 60% duty from 50% (5 GHz,
*   codes 0, 8 and 15), in LSB, with the code-15 shift at 60% in ps:
*   corner, temp   wire  d0            d15             cover   dev
*   ss 105 C       1     56.52 / 55.50  144.88 / 144.78  1.8529  0.282 (-1.62)
*   ss 105 C       2     67.07 / 65.68  164.20 / 163.73  1.5268  0.591 (-3.73)
*   ss -20 C       1     50.72 / 49.77  122.78 / 123.57  1.7979  0.118 (-0.56)
*   ss -20 C       2     60.25 / 59.07  139.46 / 139.96  1.4795  0.149 (-0.78)
*   tt 105 C       1     44.35 / 44.00  120.09 / 120.44  2.0215  0.141 (-0.70)
*   tt 105 C       2     50.71 / 50.18  132.10 / 132.30  1.7073  0.192 (-1.02)
*   tt -20 C       1     39.76 / 39.38  102.13 / 103.31  1.9817  0.070 (-0.29)
*   tt -20 C       2     45.51 / 45.00  112.51 / 113.55  1.6713  0.077 (-0.34)
*   ff 105 C       1     36.16 / 36.23  103.30 / 104.03  2.1970  0.102 (-0.45)
*   ff 105 C       2     39.88 / 39.84  110.52 / 111.18  1.9184  0.115 (-0.53)
*   ff -20 C       1     32.42 / 32.42   88.61 /  90.04  2.1750  0.058 (-0.22)
*   ff -20 C       2     35.77 / 35.73   94.83 /  96.23  1.8972  0.069 (-0.27)
*   No pulse was lost in any run; the 80 ps high pulse leaves the line as
*   74.7 to 79.5 ps and the 80 ps low pulse as 68.6 to 79.9 ps at code 15
*   (ss 105 C wire_scale 2 the shortest; the multiplexer's output already
*   narrows the low pulse there: 74.3 ps at the line's output at code 0).
*   The former line, the same bench before its short-pulse window (its
*   header's runs): d0 43.19 / 40.29, d15 131.54 / 122.94 at ss 105 C; cover
*   1.7019, 1.6824 (ss 105 / -20 C), 1.3633, 1.3523 with wire_scale 2.
*   The same bench on this netlist with its stand-in loads of the landing
*   cells of the longer phase (n1 19 fins, n2 pmos 12 + nmos 4 = 16), the
*   sign-off runs of commits a99add7 and 36a715e (`.ci/run` on a clean
*   clone, empty HOME; the same figures in both; signoff/pending rows
*   fine_covers_cell, fine_covers_cell_wire2x and fine_pulse_delay); cover
*   and dev as above, dev of both lines where they differ:
*   corner, temp   wire  cover   dev
*   ss 105 C       1     1.8516  0.3354 / 0.3338 (lines 1 / 2)
*   ss 105 C       2     1.5258  0.7833 / 0.7857
*   ss -20 C       1     1.7967  0.1185
*   ss -20 C       2     1.4781  0.1704
*   tt 105 C       1     2.0193  0.1554
*   tt 105 C       2     1.7060  0.2151
*   tt -20 C       1     1.9812  0.0648
*   tt -20 C       2     1.6707  0.0851
*   ff 105 C       1     2.1975  0.1071
*   ff 105 C       2     1.9173  0.1171
*   ff -20 C       1     2.1748  0.0483
*   ff -20 C       2     1.8965  0.0697
*   The rising edge after the 80 ps low phase of 60% duty comes early at
*   code 15 at ss 105 C, 0.3354 LSB in those runs (0.282 on the tree of
*   commit 40c793f, in the table before), over the bench's quarter LSB, so
*   both ss 105 C runs fail (signoff/pending, fine_pulse_delay; their covers
*   above are printed, and signoff takes no value from a failed run).  The
*   cause is the capacitors' charge lagging through the switches: cell runs
*   of the line behind its multiplexer (ss_0p665V_105C, 105 C, code 15,
*   bare ngspice, not kept; docs/failures/fine_line_lost_pulse.md, second
*   attempt) put 1.90 ps of the 1.93 ps early edge on the charge lagging
*   through the switches' resistance, and read 0.13 ps with the capacitors'
*   gates on their nodes and no switch.  A transmission gate in place of
*   the nmos switch (below) left the shift the same in LSB; larger switches
*   with a smaller range met the check but not the loop bench (below).
* Why the choices:
* - Six loaded nodes in place of two (docs/failures/fine_line_lost_pulse.md):
*   the former line carried about 151 fins of switched capacitor on n1 and
*   74 on n2, each behind a driver of nfin 4; at code 15 n1's transition was
*   longer than an 80 ps pulse (5 GHz at 40% duty) at ss_0p665V_105C and the
*   pulse was lost.  A node's 50% delay is about half its transition, so the
*   range must be spread over nodes whose loaded transition stays well
*   inside the pulse: six nodes of weight 5 each (the heaviest node carries a
*   third of a group's range) keep every loaded node's 10-90% transition
*   at code 15 under 45 ps at ss_0p665V_105C, 105 C, wire_scale 2 (figures
*   above).
* - Two groups of three, each group's code landing on its last node: fine_land
*   has two landing clocks (n1 high, n2 low), and a group's code must change
*   after the edge has crossed the group's last node and before the next
*   edge reaches the group's first driver.  Three nodes a group is the odd
*   count that keeps n1 rising and n2 falling on the input's rise with no
*   unloaded stage; n0 (the input inverter's output) is group A's driver
*   input and n1 group B's, as before.  A group's span, n0 to n1 (or n1 to
*   n2), is 3 stages and half the range: at code 8 40.4 / 42.7 ps against
*   the former n0 to n1 and n1 to n2 of 36.4 / 26.9 ps (the cell run above,
*   ss 105 C; bit 3's halves on the group's first two nodes), at code 15
*   longer (figures above).  The mux bench (codes 2 and 8; `signoff sim
*   signoff/loquart.toml mux --corner ss_0p665V_105C` on the tree of commit
*   d1b7f41, before fine_land's landing phase) reads a least fine_slack of
*   2.185 / 3.004 ps at ss -20 / 105 C (docs/design.md, Fine landing on
*   each loaded node).  Five nodes a group (weights 3, 3, 3, 4, 2; twelve
*   inverters) halved the early rising edge after an 80 ps low phase in the
*   cell run above (0.13 against 0.24 LSB at ss 105 C, 0.19 against 0.37
*   with wire_scale 2) but made the group's span 72 ps at code 15 and about
*   50 ps at code 8 (against 62 and 40), which the landing of each group's
*   code must clear within the pulse, and d0 69 ps against 52: not taken.
* - Weight 5 a node (bit 3 and bit 1 each in two halves): the heaviest node
*   sets the longest transition.  Two nodes a group (bit 3 on one, bits 0..2
*   on the other, and an unloaded stage for the polarity) gave n1 a 46.5 ps
*   transition at a 73.7 ps range; three a group with weights 5, 6 and 4
*   (bit 1 whole) 39.7 ps at a 94.8 ps range, and the rising edge after an
*   80 ps low phase 1.9 ps (0.30 LSB) early (cell runs as above, ss 105 C,
*   wire_scale 1, code 15).
* - Each bit's load sits on a rising node in one group and on a falling node
*   in the other (a0, n1, b2 rise on the input's rise): rise and fall see the
*   same load at every code; the rise - fall difference of one code is at
*   most 2.4 ps in the cell runs above (the former 2:1 split of n1 to n2 gave
*   up to 5.11 ps at ss).
* - pmos capacitor behind an nmos switch: the pmos capacitor is in inversion
*   (large) while c is low, where the nmos switch conducts well, and small near
*   vdd - vt, where the switch barely conducts, so little charge lags behind an
*   edge.  A transmission gate (a pmos switch of a third of the nmos beside
*   it, complementary gates from ideal sources in a cell run) left the early
*   rising edge after a short low phase the same in LSB (0.25).  That does
*   not clear the switch: the cell runs of the second attempt (above and
*   docs/failures/fine_line_lost_pulse.md) put 1.90 of the 1.93 ps early
*   edge on the capacitors' charge lagging through the nmos switches'
*   resistance, 0.13 ps with no switch.
* - Weights are not exact powers of two in nfin: every load node c carries its
*   own 0.15 fF wire and a park junction, the same for every load, which makes
*   the small loads heavy, more so with doubled wire.  Sizes trimmed on the
*   cell runs above so that the steps stay within about 0.6 .. 1.6 LSB at
*   every corner and with doubled wire: bit 0's capacitor 8 fins and bit
*   2's 42, where 7 and 39 gave a 0.74 LSB 0 to 1 step and a 1.34 LSB 3 to 4
*   step at ff, and 7 and 43 a 0.73 LSB 3 to 4 step with doubled wire.
* - Range: capacitors sized so that the range behind the multiplexer stays
*   about the former line's (88.35 ps rising at ss 105 C, wire_scale 1, in
*   the fine bench; 88.36 on the tree of commit 40c793f), which covers at
*   least 1.3 coarse cells of the slowest band with every wire load doubled
*   (row fine_covers_cell_wire2x, limit 1; 1.4781 at least, ss -20 C, band
*   7, in the sign-off runs above; 1.4795 on the tree of commit 40c793f)
*   and keeps the LSB where the placement budget has it (docs/design.md,
*   Error budget against the 6 ps placement row at every corner).  A smaller
*   range shortens the nodes (range 73.5 ps: the early rising edge after an
*   80 ps low phase 0.18 LSB) but covers too little: the coverage and the
*   short-pulse delay trade against each other here.
* - Switches about half their capacitor's nfin: a larger switch (1.5 times)
*   raised the range by 19% and the early rising edge after a short low
*   phase from 0.25 to 0.46 LSB (ss 105 C, wire_scale 1).  The second
*   attempt (switches 1.5 times together with capacitors 1.2 times,
*   load-node drivers nfin 6 and a range of 72.6 ps; fine bench at every
*   corner and temperature end, commit fe7e4f8's line on the tree of commit
*   4b096cd) met the short-pulse check at ss 105 C (0.1916 against 0.3354
*   LSB, 0.3922 against 0.7857 with doubled wire), but the loop bench with
*   that line (`signoff sim signoff/loquart.toml loop --corner C`, tree of
*   commit 3d3dba0) missed placement at every corner, 5.219 / 7.126 / 7.530
*   ps at tt / ss / ff against 6 ps (0.326 / 1.080 / 1.022 with this line),
*   and runts_transistors at ss (42.83% against 45), so this line stays
*   (docs/failures/fine_line_lost_pulse.md).
* - Load-node drivers nfin 4 (all six, n and p alike): the size of the
*   former line's n1 and n2 drivers, kept for the six nodes; not swept on
*   this line alone.  On the former line nfin 2 made every bit's wire share
*   twice as large and the 7 to 8 step went negative with doubled wire at
*   ss 105 C; nfin 4 with the capacitors about doubled kept it monotonic,
*   0.28 LSB the least (docs/failures/fine_line_wire_dnl.md; the first
*   cut's header).  The capacitors here are sized for nfin 4: the cell runs
*   above give steps of 0.64 .. 1.55 LSB over the corners and wire scales
*   run, against the 0.6 .. 1.6 aim (0.64 at ss 105 C with doubled wire,
*   1.55 at ff), and loaded nodes' 10-90% transitions at code 15 of at most
*   44.6 ps against the 80 ps pulse (ss 105 C, wire_scale 2).  The one other
*   driver size run on this line, nfin 6, came only with the second
*   attempt's larger switches, capacitors and smaller range (above): its
*   own share of that result was not separated.
* - Input inverter nfin 3/3: not swept (no run varied it, so it carries no
*   margin of its own).  Matched to the two sides it sits between: its gate
*   is the load that mux16's output is sized for (6 fins; mux16's header,
*   landing clock), and it drives a0's driver, nfin 4/4 (8 fins of gate,
*   a fanout of 1.3), as it drove the former line's n1 driver of the same
*   size (the first cut's header: 3/3 to drive the nfin 4/4 n1 driver).
* - Park pmos (nfin 1, gate fa_i or fb_i, the load's own code bit) on every
*   load node c: holds c at vdd while its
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
*   n1 carries 19 fins of gate (the aoi input of n1's clock, nmos 16 + pmos
*   3), n2 16 (the oai input of n2's clock, pmos 10 + nmos 2, and the
*   landing-phase inverter n2_b, nmos 2 + pmos 2: pmos 12 + nmos 4), on both
*   lines (circuits/fine_land.sp, devices Nga_na, Nga_pa, Ngb_pa, Ngb_na,
*   Nn2b_p, Nn2b_n).
* - The codes of the two groups are separate pins (fa, fb) so that each
*   group's code lands on its last node's edge (fine_land's header); the
*   devices and sizes are those of one code f.  Switch gates a group: bit 0
*   4 fins, bit 1 8 (two halves), bit 2 22, bit 3 40 (two halves), nmos,
*   plus a park pmos of nfin 1 for each load (the former n1: 6, 13, 30, 64).
*
* Device count: 16 inverter devices, 12 switches, 12 capacitors, 12 park
* devices = 52.

.subckt fine_line in out fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 n1 n2 vdd vss
* inverter chain: input, group A's drivers, group B's drivers, output
Nin_p n0 in vdd vdd pmos_lvt l=20n nfin=3
Nin_n n0 in vss vss nmos_lvt l=20n nfin=3
Nda0_p a0 n0 vdd vdd pmos_lvt l=20n nfin=4
Nda0_n a0 n0 vss vss nmos_lvt l=20n nfin=4
Nda1_p a1 a0 vdd vdd pmos_lvt l=20n nfin=4
Nda1_n a1 a0 vss vss nmos_lvt l=20n nfin=4
Nd1_p n1 a1 vdd vdd pmos_lvt l=20n nfin=4
Nd1_n n1 a1 vss vss nmos_lvt l=20n nfin=4
Ndb1_p b1 n1 vdd vdd pmos_lvt l=20n nfin=4
Ndb1_n b1 n1 vss vss nmos_lvt l=20n nfin=4
Ndb2_p b2 b1 vdd vdd pmos_lvt l=20n nfin=4
Ndb2_n b2 b1 vss vss nmos_lvt l=20n nfin=4
Nd2_p n2 b2 vdd vdd pmos_lvt l=20n nfin=4
Nd2_n n2 b2 vss vss nmos_lvt l=20n nfin=4
Nout_p out n2 vdd vdd pmos_lvt l=20n nfin=2
Nout_n out n2 vss vss nmos_lvt l=20n nfin=2
* group A (gates fa*): a0 bit 3 half + bit 0, a1 bit 3 half + bit 1 half,
* n1 bit 2 + bit 1 half
Nsw3p_a a0 fa3 c3p_a vss nmos_lvt l=20n nfin=20
Ncap3p_a vdd c3p_a vdd vdd pmos_lvt l=20n nfin=39
Npark3p_a c3p_a fa3 vdd vdd pmos_lvt l=20n nfin=1
Nsw0_a a0 fa0 c0_a vss nmos_lvt l=20n nfin=4
Ncap0_a vdd c0_a vdd vdd pmos_lvt l=20n nfin=8
Npark0_a c0_a fa0 vdd vdd pmos_lvt l=20n nfin=1
Nsw3q_a a1 fa3 c3q_a vss nmos_lvt l=20n nfin=20
Ncap3q_a vdd c3q_a vdd vdd pmos_lvt l=20n nfin=39
Npark3q_a c3q_a fa3 vdd vdd pmos_lvt l=20n nfin=1
Nsw1p_a a1 fa1 c1p_a vss nmos_lvt l=20n nfin=4
Ncap1p_a vdd c1p_a vdd vdd pmos_lvt l=20n nfin=8
Npark1p_a c1p_a fa1 vdd vdd pmos_lvt l=20n nfin=1
Nsw2_a n1 fa2 c2_a vss nmos_lvt l=20n nfin=22
Ncap2_a vdd c2_a vdd vdd pmos_lvt l=20n nfin=42
Npark2_a c2_a fa2 vdd vdd pmos_lvt l=20n nfin=1
Nsw1q_a n1 fa1 c1q_a vss nmos_lvt l=20n nfin=4
Ncap1q_a vdd c1q_a vdd vdd pmos_lvt l=20n nfin=8
Npark1q_a c1q_a fa1 vdd vdd pmos_lvt l=20n nfin=1
* group B (gates fb*): b1, b2 and n2 as a0, a1 and n1
Nsw3p_b b1 fb3 c3p_b vss nmos_lvt l=20n nfin=20
Ncap3p_b vdd c3p_b vdd vdd pmos_lvt l=20n nfin=39
Npark3p_b c3p_b fb3 vdd vdd pmos_lvt l=20n nfin=1
Nsw0_b b1 fb0 c0_b vss nmos_lvt l=20n nfin=4
Ncap0_b vdd c0_b vdd vdd pmos_lvt l=20n nfin=8
Npark0_b c0_b fb0 vdd vdd pmos_lvt l=20n nfin=1
Nsw3q_b b2 fb3 c3q_b vss nmos_lvt l=20n nfin=20
Ncap3q_b vdd c3q_b vdd vdd pmos_lvt l=20n nfin=39
Npark3q_b c3q_b fb3 vdd vdd pmos_lvt l=20n nfin=1
Nsw1p_b b2 fb1 c1p_b vss nmos_lvt l=20n nfin=4
Ncap1p_b vdd c1p_b vdd vdd pmos_lvt l=20n nfin=8
Npark1p_b c1p_b fb1 vdd vdd pmos_lvt l=20n nfin=1
Nsw2_b n2 fb2 c2_b vss nmos_lvt l=20n nfin=22
Ncap2_b vdd c2_b vdd vdd pmos_lvt l=20n nfin=42
Npark2_b c2_b fb2 vdd vdd pmos_lvt l=20n nfin=1
Nsw1q_b n2 fb1 c1q_b vss nmos_lvt l=20n nfin=4
Ncap1q_b vdd c1q_b vdd vdd pmos_lvt l=20n nfin=8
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
