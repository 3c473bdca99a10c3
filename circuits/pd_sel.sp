* pd_sel: 2:1 select in front of the phase detector's data or clock input
*
* Ports (subcircuit order):
*   a      input   the input taken while s = 0 (data side: fine line 2's
*                  output; clock side: vdc's output)
*   b      input   the input taken while s = 1 (data side: the strobe path's
*                  feedback; clock side: fine line 1's output)
*   s      input   select from the logic (through a logic_drv): pd_dsel on
*                  the data side, pd_csel on the clock side
*   out    output  a or b, same polarity, into the saff phase detector's d or
*                  clk pin
*   dum    input   a dummy load node, tied to out on the clock side (see the
*                  sizes) and to vss on the data side
*   vdd    supply
*   vss    supply
*
* Function: out = s ? b : a. Topology: static NAND-NAND, na = nand(a, s_b),
* nb = nand(b, s), out = nand(na, nb), s_b = not(s). The detector's data and
* clock each pass one of these cells, so the two selects' delays cancel in
* what the detector compares (docs/design.md, D3) when both take the same
* time into their pins, in every alignment: a on the data side and a on the
* clock side (alignment a and tracking), a and b (c), b and a (d). Two
* things make that hold:
*   - the output NAND is symmetric: its n side is two stacks of 1 fin in
*     parallel, na over nb in one and nb over na in the other, so that a and
*     b reach out through the same devices. With one stack (na on top, nb
*     at the bottom, 2 fins each) an input on nb charged the stack's middle
*     node as out rose, and the select that passed b was 0.6 to 0.7 ps
*     slower into the same pin than the one that passed a, at
*     ss_0p665V_105C: the data edge at the detector's pin, less the clock
*     edge, for the same edges at the select inputs, was 2.08 ps in
*     alignment a, 1.41 in c and 2.72 in d (benches/fb_sel.sp, the first
*     cut, with the dummy on the data side); with the symmetric NAND and
*     the dummy still there, 2.08 in all three (within 0.01 ps), and with
*     the dummy on the clock side the three stay within 0.01 ps of each
*     other (below);
*   - the dummy sits on the clock side: the saff's d pin (its inverter, the
*     two transmission gates and the input device behind them) loads the
*     data select's output more than the clk pin (tail and precharge
*     devices, 3n + 3p fins) loads the clock select's, so with no dummy on
*     either side the data side was still 0.98 ps slower at ss, and with the
*     dummy on the data side (the first cut: both sides 6 fins of gate)
*     2.08 ps. That slower data select made the detector's decision point,
*     as the paths before the selects see it, -0.6 ps (a data edge had to
*     come 0.6 ps before the clock's to read early) where the logic takes
*     the saff's own +2.14 ps (the sequencer's PD_OFF_8): part of the loop
*     bench's early strobe at ss (docs/failures/loop_insert_placement_ss.md).
*     With the dummy on the clock side, data less clock into the pins is
*     +0.01 ps at ss_0p665V_105C, -0.30 at tt_0p70V_25C and -0.45 at
*     ff_0p735V_m20C, and the decision point at the select inputs is about
*     +2.1, +1.9 and +1.8 ps (between the last early and the first late
*     step of the deck's 1.2 ps steps), the saff's own (2.14, 1.79 and
*     1.46 ps in the model bench's pd deck).
*
* Sizes and their reasons:
*   nand 2n/2p (na, nb): a and b each see 4 fins of gate, less than the
*     phase detector's own pins (3 and 6 fins) that they stood in front of;
*     the select inverter 1n/1p (s only moves between alignments)
*   output nand: pmos 2 + 2 fins, nmos two stacks of 1 + 1 fins (the drive
*     of one 2-fin stack, each input 2n + 2p of gate as before): drives the
*     detector's clk pin (3 nmos + 3 pmos fins) or its d pin (3 fins)
*   dummy 2n/1p of gate on dum: tied to out on the clock side it evens the
*     clk pin's load with the d pin's (figures above); on the data side its
*     gates sit at vss
*   every net carries the estimated wire load, the output NAND's two stack
*     middles too: without it, one of them was a node with no capacitance
*     of its own, and the loop bench's transistor run at ff_0p735V_m20C
*     stopped at 1.015 ns with "Timestep too small"
*     (docs/failures/loop_ff_timestep_fb.md). The figures above were
*     taken before these two loads (0.15 fF each), not again after. The
*     input NANDs' stack middles na_m and nb_m carry the same wire since;
*     benches/fb_sel.sp at tt_0p70V_25C (`make bare BENCH=fb_sel`, 25 C),
*     data less clock from the select inputs to the detector's pins, the
*     median over the run: -0.125 / -0.132 / -0.121 ps in alignments a / c
*     / d against -0.136 / -0.145 / -0.129 ps without them (commit
*     565e3bc against 509acca), and each detector's decision flips at the
*     same step (data 1.81 ps after the clock at the select inputs, the
*     mean of the last early and the first late step) both times. In the
*     model bench at tt_0p70V_25C (commit fd8c4d6 against d98b6b6, with
*     park_gate's new wire too) the pd deck's decision offset stayed
*     1.052 ps and fine line 1's code 15 (whose output drives the clock
*     select's b) moved by +0.088 / +0.085 ps rising / falling.
* Simulated: benches/fb_sel.sp in bare ngspice behind `tclsh
* scripts/header.tcl C DIR` (three copies of the detector behind its two
* selects, each in one alignment, each select input from a two-inverter stand-in
* of a fine line's output, 15 ps source edges behind 50 ohm, the data edge
* walking 1.2 ps a cycle across the clock's), at tt_0p70V_25C,
* ss_0p665V_105C and ff_0p735V_m20C.
* In the dll (circuits/dll.sp): the data select xpdsel_d (a = fo2, b = the
* strobe_fb level's out, s = pd_dsel, dum to vss) and the clock select
* xpdsel_c (a = ck_tdc, b = fo1, s = pd_csel, dum tied to its out pd_clk)
* feed the saff phase detector's d and clk. Each fine line drives one select
* input (fo2 the data side's a, fo1 the clock side's b): the same NAND input,
* so the two lines' loads stay equal. s comes from the logic through a
* logic_drv (6 fins of gate here, 10-90% edges 3.9 / 3.7 ps at tt: that
* cell's table).
.subckt pd_sel a b s out dum vdd vss
Nsb_n s_b s vss vss nmos_lvt l=20n nfin=1
Nsb_p s_b s vdd vdd pmos_lvt l=20n nfin=1
Nna_pa na a vdd vdd pmos_lvt l=20n nfin=2
Nna_pb na s_b vdd vdd pmos_lvt l=20n nfin=2
Nna_na na a na_m vss nmos_lvt l=20n nfin=2
Nna_nb na_m s_b vss vss nmos_lvt l=20n nfin=2
Nnb_pa nb b vdd vdd pmos_lvt l=20n nfin=2
Nnb_pb nb s vdd vdd pmos_lvt l=20n nfin=2
Nnb_na nb b nb_m vss nmos_lvt l=20n nfin=2
Nnb_nb nb_m s vss vss nmos_lvt l=20n nfin=2
Nout_pa out na vdd vdd pmos_lvt l=20n nfin=2
Nout_pb out nb vdd vdd pmos_lvt l=20n nfin=2
Nout_na1 out na out_m1 vss nmos_lvt l=20n nfin=1
Nout_nb1 out_m1 nb vss vss nmos_lvt l=20n nfin=1
Nout_nb2 out nb out_m2 vss nmos_lvt l=20n nfin=1
Nout_na2 out_m2 na vss vss nmos_lvt l=20n nfin=1
* dummy gate load: 2n + 1p fins, with its drains at rest
Ndum_n vss dum vss vss nmos_lvt l=20n nfin=2
Ndum_p vdd dum vdd vdd pmos_lvt l=20n nfin=1
Cw_s_b s_b vss {0.15f*wire_scale*cscale}
Cw_na na vss {0.15f*wire_scale*cscale}
Cw_nb nb vss {0.15f*wire_scale*cscale}
Cw_na_m na_m vss {0.15f*wire_scale*cscale}
Cw_nb_m nb_m vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_out_m1 out_m1 vss {0.15f*wire_scale*cscale}
Cw_out_m2 out_m2 vss {0.15f*wire_scale*cscale}
.ends pd_sel
