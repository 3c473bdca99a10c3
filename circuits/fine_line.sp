* fine_line: 4-bit binary-weighted switched-load fine delay line
*
* Ports (subcircuit order):
*   in    input   clock edge from the tap multiplexer (mux16 out)
*   out   output  delayed clock, same polarity as in
*   fa0   input   fine code bit 0 (LSB, weight 1) for the loads on node n1,
*                 digital level, 1 = load on
*   fa1   input   fine code bit 1 (weight 2) for n1's loads
*   fa2   input   fine code bit 2 (weight 4) for n1's loads
*   fa3   input   fine code bit 3 (MSB, weight 8) for n1's loads
*   fb0 .. fb3  input  the same four bits for the loads on node n2
*   n1    output  the first loaded node (in delayed by two inverters, same
*                 polarity as in), brought out for fine_land's landing clock
*   n2    output  the second loaded node (not in), likewise
*   vdd   supply
*   vss   supply
*
* Function: out = in delayed by d0 + code * lsb, code = 8*f3 + 4*f2 + 2*f1 + f0
* with fa = fb = f.  The two nodes' codes are separate pins so that fine_land
* can land each node's code on that node's own edge (the edge has passed n1
* before it reaches n2, and the next edge reaches n1 before n2); in steady
* state both carry the same code.
* Topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II-C): four inverters in > n0 > n1 > n2 > out
* (even count: non-inverting). The internal nodes n1 and n2 carry switched MOS
* capacitor loads: for bit i, an nmos switch gated by f_i in series with a pmos
* capacitor (gate on the load node c<i>_a/b, source/drain/bulk on vdd), weights
* 1, 2, 4, 8; the switches and park devices on n1 are gated by fa<i>, those on
* n2 by fb<i>.
*
* Simulated (cell run, bare ngspice: a stand-in driver of two inverters,
* 2n/2p then 4n/4p, behind 100*rscale ohm, 12 ps source edges, 2.5 GHz;
* out into fine line 1's load as the fine bench then had it, the set pulse
* generator and the reset inverter with the reset pulse generator, 10 fins
* of gate, lighter than the dll's 22 (below); operating point by a 300 ps
* pseudo-transient; delay at vdd/2, the 16 codes side by side in one
* transient), range is delay(15) - delay(0), rising / falling edge, steps
* in lsb = range/15 of the mean of both edges:
*   tt 0.70 V 25 C:   d0 23.5 / 22.9 ps, range 64.2 / 63.8 ps, lsb 4.27 ps,
*                     steps 0.90 .. 1.20 (rising 0.91 .. 1.17, falling
*                     0.88 .. 1.22)
*   ss 0.665 V 105 C: d0 32.1 / 31.2 ps, range 84.5 / 80.2 ps, lsb 5.49 ps,
*                     steps 0.95 .. 1.06
*   ff 0.735 V -20 C: d0 18.0 / 17.5 ps, range 53.7 / 54.5 ps, lsb 3.61 ps,
*                     steps 0.86 .. 1.36
*   ss 105 C, wire_scale 2: range 90.7 / 86.3 ps, lsb 5.90 ps, steps
*                     0.50 .. 1.15 (the 7 to 8 step the least)
*   rise - fall of one code at most 1.07 ps (tt), 5.11 ps (ss), 0.72 ps (ff).
*   Before the widening (capacitors and switches about 1/1.45 of these) the
*   same run gave at tt range 45.6 ps, lsb 3.04 ps, steps 0.90 .. 1.20, and
*   at ss 105 C with wire_scale 2 range 65.4 ps, least step 0.29 lsb.
* At the dll's load (22 fins on each output, as the fine bench now loads
* both lines: fine bench, fine_line_d0_* and fine_line_d15_* figures, mo to
* fo, the mean over the eight bands, rise / fall, fine line 1):
*   ss 0.665 V 105 C: d0 43.19 / 40.29 ps, code 15 131.54 / 122.94 ps,
*                     range 88.35 / 82.65 ps (`signoff sim
*                     signoff/loquart.toml fine --corner ss_0p665V_105C`,
*                     105 C, wire_scale 1); fine line 2 the same to 0.001 ps;
*                     at -20 C d0 38.45 / 36.20 ps, code 15 109.80 / 106.65
*   tt 0.70 V:        d0 29.88 / 28.43 ps at -20 C, 33.57 / 31.78 ps at
*                     105 C; code 15 92.00 / 90.23 and 109.33 / 103.74 ps
*                     (`signoff sim signoff/loquart.toml fine --corner
*                     tt_0p70V_25C`, wire_scale 1)
*   ff 0.735 V:       d0 23.97 / 23.08 ps at -20 C, 26.91 / 25.82 ps at
*                     105 C; code 15 80.20 / 79.29 and 94.06 / 90.39 ps
*                     (`signoff sim signoff/loquart.toml fine --corner
*                     ff_0p735V_m20C`, wire_scale 1)
*   so d0 is 10 to 11 ps longer at ss 105 C than at the lighter load above
*   (43.2 against 32.1 ps rising): the output stage's share
* Why the choices:
* - pmos capacitor behind an nmos switch: the pmos capacitor is in inversion
*   (large) while c is low, where the nmos switch conducts well, and small near
*   vdd - vt, where the switch barely conducts, so little charge lags behind an
*   edge.
* - Loads on two nodes of opposite polarity (n1, n2): every input edge meets one
*   rising and one falling loaded node, which cancels most of the rise/fall
*   difference of the switched loads. Capacitor split about 2:1 (n1:n2): with
*   equal halves the falling edge was 4 ps slower than the rising one at code
*   15 (tt 25 C); with 2:1 it stayed under 0.5 ps (tt 25 C, a lighter
*   stand-in load) and is at most 1.07 ps with the real load (cell run above).
* - Weights are not exact powers of two in nfin: every load node c carries its
*   own 0.15 fF wire and a park junction, the same for every bit, which made
*   the low bits too heavy (with exact 1:2:4:8 nfin and nfin 2 drivers the
*   7 to 8 step was 0.17 ps rising, -0.09 ps falling at tt 25 C). Bit sizes
*   were trimmed on simulation so that the steps stay within 0.88 .. 1.22 lsb
*   at tt 25 C (cell run above).
* - Range: capacitors and switches 1.45 times the former sizes (bits 0, 1
*   and 3 then retrimmed: capacitors 8/3, 20/10, 82/41 in place of 7/3,
*   19/9, 84/42 on n1/n2), so that the range covers at least 1.3 coarse
*   cells of the slowest band at ss 105 C with every wire load doubled (row
*   fine_covers_cell_wire2x, whose limit is 1): the former sizes covered
*   1.01 cells there and 0.99 at ss -20 C, with no room for the coarse
*   step; the widened line covers 1.36 and 1.34 (band 7, fine line 1; fine
*   bench, `signoff sim signoff/loquart.toml fine`, every corner, -20 and
*   105 C, wire_scale 1 and 2: least 1.67 with wire_scale 1, at ss -20 C).
*   With the dll's 22 fins on each output (the fine bench as it now runs,
*   the same twelve runs): least 1.7475 at ss -20 C, 1.4099 with
*   wire_scale 2 at ss -20 C, band 7 each time.
*   The switches grow with their capacitors so that a switch's resistance
*   times its capacitor stays as it was.
* - n1/n2 drivers nfin 4 with capacitors sized for them: at nfin 2 the wire
*   share of each bit was twice as large, and with every wire load doubled the
*   7 to 8 step went negative (non-monotonic) at ss 105 C; the larger
*   capacitors of the widening shrink the wire's share again: the least step
*   at ss 105 C with wire_scale 2 went from 0.29 to 0.50 lsb.
* - Input inverter nfin 3/3 to drive the nfin 4/4 n1 driver (fanout about
*   2.7); its input, 6 fins of gate, is the multiplexer's load.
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
*   n1 carries 19 fins of gate (an aoi input, nmos 16 + pmos 3), n2 12 (an
*   oai input, pmos 10 + nmos 2), on both lines; before, that landing clock
*   hung on out (nmos 5 + pmos 2).  The delay figures above were measured
*   with the landing clock on out (the fine bench's stand-in for it); the
*   mux bench, with fine_land on n1 and n2, measures the line from its input
*   to out at codes 2 and 8 (docs/design.md, Fine landing on each loaded
*   node).
* - The codes of n1's and n2's loads are separate pins (fa, fb) so that each
*   node's code lands on that node's own edge (fine_land's header); the
*   devices and sizes are those of one code f.
*
* Device count: 8 inverter devices, 8 switches, 8 capacitors, 8 park devices = 32.

.subckt fine_line in out fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 n1 n2 vdd vss
* inverter chain
Nin_p n0 in vdd vdd pmos_lvt l=20n nfin=3
Nin_n n0 in vss vss nmos_lvt l=20n nfin=3
Nd1_p n1 n0 vdd vdd pmos_lvt l=20n nfin=4
Nd1_n n1 n0 vss vss nmos_lvt l=20n nfin=4
Nd2_p n2 n1 vdd vdd pmos_lvt l=20n nfin=4
Nd2_n n2 n1 vss vss nmos_lvt l=20n nfin=4
Nout_p out n2 vdd vdd pmos_lvt l=20n nfin=2
Nout_n out n2 vss vss nmos_lvt l=20n nfin=2
* bit 0 (weight 1)
Nsw0_a n1 fa0 c0_a vss nmos_lvt l=20n nfin=6
Ncap0_a vdd c0_a vdd vdd pmos_lvt l=20n nfin=8
Npark0_a c0_a fa0 vdd vdd pmos_lvt l=20n nfin=1
Nsw0_b n2 fb0 c0_b vss nmos_lvt l=20n nfin=6
Ncap0_b vdd c0_b vdd vdd pmos_lvt l=20n nfin=3
Npark0_b c0_b fb0 vdd vdd pmos_lvt l=20n nfin=1
* bit 1 (weight 2)
Nsw1_a n1 fa1 c1_a vss nmos_lvt l=20n nfin=13
Ncap1_a vdd c1_a vdd vdd pmos_lvt l=20n nfin=20
Npark1_a c1_a fa1 vdd vdd pmos_lvt l=20n nfin=1
Nsw1_b n2 fb1 c1_b vss nmos_lvt l=20n nfin=13
Ncap1_b vdd c1_b vdd vdd pmos_lvt l=20n nfin=10
Npark1_b c1_b fb1 vdd vdd pmos_lvt l=20n nfin=1
* bit 2 (weight 4)
Nsw2_a n1 fa2 c2_a vss nmos_lvt l=20n nfin=30
Ncap2_a vdd c2_a vdd vdd pmos_lvt l=20n nfin=41
Npark2_a c2_a fa2 vdd vdd pmos_lvt l=20n nfin=1
Nsw2_b n2 fb2 c2_b vss nmos_lvt l=20n nfin=30
Ncap2_b vdd c2_b vdd vdd pmos_lvt l=20n nfin=20
Npark2_b c2_b fb2 vdd vdd pmos_lvt l=20n nfin=1
* bit 3 (weight 8)
Nsw3_a n1 fa3 c3_a vss nmos_lvt l=20n nfin=64
Ncap3_a vdd c3_a vdd vdd pmos_lvt l=20n nfin=82
Npark3_a c3_a fa3 vdd vdd pmos_lvt l=20n nfin=1
Nsw3_b n2 fb3 c3_b vss nmos_lvt l=20n nfin=64
Ncap3_b vdd c3_b vdd vdd pmos_lvt l=20n nfin=41
Npark3_b c3_b fb3 vdd vdd pmos_lvt l=20n nfin=1
* estimated wire loads on every driven net
Cw_n0 n0 vss {0.15f*wire_scale*cscale}
Cw_n1 n1 vss {0.15f*wire_scale*cscale}
Cw_n2 n2 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_c0_a c0_a vss {0.15f*wire_scale*cscale}
Cw_c0_b c0_b vss {0.15f*wire_scale*cscale}
Cw_c1_a c1_a vss {0.15f*wire_scale*cscale}
Cw_c1_b c1_b vss {0.15f*wire_scale*cscale}
Cw_c2_a c2_a vss {0.15f*wire_scale*cscale}
Cw_c2_b c2_b vss {0.15f*wire_scale*cscale}
Cw_c3_a c3_a vss {0.15f*wire_scale*cscale}
Cw_c3_b c3_b vss {0.15f*wire_scale*cscale}
.ends fine_line
