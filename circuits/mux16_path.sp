* mux16_path: the data path of the 16:1 tap multiplexer: four pseudo-NMOS
* sections with their section enables, the output combiner and the landing
* clock's combiner
*
* Ports (subcircuit order):
*   in0 .. in15   input   taps of the coarse line (clock edges); in<k> = t(k+1)
*   sel0 .. sel15 input   one-hot selects, active high (from mux16_land's
*                         landing latches in mux16; a deck that needs a fixed
*                         tap ties one high and the others low): sel<k> picks
*                         in<k>; at most one of them high in steady state
*   out           output  out = in<k> of the high sel<k>, same polarity
*                         (drives a fine_line input)
*   ck            output  ck = out, a copy from the same section nodes that
*                         drives only mux16_land's landing clock (left open
*                         where the cell is used alone: it still loads the
*                         section nodes as in mux16)
*   vdd           supply
*   vss           supply
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner):
* - Sections: four mux_sec cells.  Node y<j> is pulled up weakly and pulled
*   down by the selected tap's stack (select nmos on top, data nmos at the
*   bottom): y<j> = not in<k> while sel<k> of section j is high.  A section
*   with no select high turns its pull-up off and holds y<j> low; its enable
*   sen_b<j> = nor of its selects is then high, and the combiners ignore it.
* - Combiner: out = not(and over j of (y<j> or sen_b<j>)) = not y<j> of the
*   enabled section: four pull-up branches, each a pmos on y<j> from vdd in
*   series with a pmos on sen_b<j> to out, and two pull-down stacks in
*   opposite order (so that each section sits once near out and once near
*   vss), each level an nmos on y<j> in parallel with a bypass nmos on
*   sen_b<j>, which conducts for a section that is not enabled.  It is a
*   nand of the section nodes in which a section that is not enabled counts
*   as high, so that its node may rest low.  The enable pmos sits next to
*   out: a section not enabled has its node low, so its y pmos is on, and
*   with the y pmos next to out that branch's inner node followed out and
*   loaded it (see the sizes).
* - Clock combiner: ck, the same function with one pull-down stack.
* - A coarse step across sections (3|4, 7|8, 11|12) lands in the taps'
*   common high level: the new section's select rises, its enable falls
*   (make) one nor later, then the old section's enable rises (break) after
*   all its selects have fallen.  The new node was held low and stays low
*   through its own stack (its tap is high), the old one is low until its
*   select falls and rises slowly after that; while both sections are
*   enabled out stays high, so no edge of out comes from the change, and
*   out falls when the new tap falls, from a node that has swung in full
*   (before, a node that rested at vdd had to discharge after the landing:
*   on a step down it had not when the new tap fell, and the pulse came out
*   10 to 20 ps short, docs/failures/mux_section_handover.md).  The make has
*   to come before the old node rises through the combiner's threshold:
*   7.0 to 7.1 ps before at tt_0p70V_25C (-20 C) and 10.5 to 10.8 ps at
*   ss_0p665V_105C (105 C) on the steps down of bands 0 to 2 (runs below).
*   A step inside a section changes no enable and works as before.  A
*   landing after the new tap's fall (the slow corner, docs/design.md,
*   Multiplexer timing rule) makes the step down's fall late, not early:
*   the new node, held low, rises only after the make.
*
* Sizes and their reasons (the runs named "bands 0 to 2" are a copy of the
* mux bench that stops after band 2, in bare ngspice with the header of
* scripts/header.tcl, at most 2 ps a step, wire_scale 1, not kept in the
* repository; out's fall less its rise from the old tap on each band's
* first pulse, which the strobe's duty takes, and the landing, the first
* select change after the old tap's rise, at tt_0p70V_25C -20 C / ss_0p665V_105C
* 105 C; the former cells, a plain nand of nodes that rest at vdd, gave
* -4.1 .. -5.0 / -2.7 .. -4.3 ps and 40.6 .. 42.9 / 58.1 .. 60.9 ps):
* - Data and select devices, pull-up, hold and enable nor: in mux_sec (its
*   header).
* - Combiner: pmos y<j> nfin 3 at vdd, pmos sen_b<j> nfin 4 next to out,
*   nmos y<j> nfin 3 as before and bypass nmos nfin 4 (the three bypass
*   devices of the sections not enabled carry out's fall in series with the
*   enabled section's y device): -2.8 .. -3.6 / -2.4 .. -4.0 ps.  Tried:
*   with the enable pmos at vdd (6) and the y pmos (2) next to out,
*   -3.6 .. -4.6 ps at tt but -13.5 .. -14.2 ps in bands 0 and 1 at ss (the
*   sections not enabled loaded out through their inner nodes; out's rise
*   58 ps from the tap at ss against 47 before); so with an enable pmos of
*   16, -1.3 .. -7.0 ps at ss; with the enable pmos next to out, 6 over y 3
*   and bypass 3, +1.4 .. +3.0 ps at ss; 4 over y 2, -10.4 .. -13.1 ps at
*   ss; 5 over y 3 with bypass 4, -1.9 .. -2.7 / -0.9 .. -2.6 ps.
* - Clock combiner: pmos y<j> nfin 5 at vdd, pmos sen_b<j> nfin 8 next to
*   ck (its rise starts the landing), nmos y<j> and bypass nfin 2 in one
*   stack: its fall only closes the landing latches, late in the low level,
*   so its pull-down is small and the section nodes carry 5 + 2 fins of it
*   (the former clock nand 4 + 4).  Landing 44.2 .. 46.2 / 63.0 .. 65.7 ps,
*   3.6 to 3.7 / 4.8 to 5.0 ps later than with the former cells (the series
*   pmos); with the enable pmos at vdd, 8 over 4 with nmos 4 it was 9 ps
*   later at tt, 12 over 5 with nmos 2 3.8 to 4.4 ps.
*
* Wire loads: on every net the cell drives, its outputs out and ck, the
* section nodes y0 .. y3 and enables sen_b0 .. sen_b3 among them (the selects
* are loaded in mux16_land, which drives them).
*
* Device count: sections 4 x 19, combiner 8 + 16, clock combiner 8 + 8 = 116.
.subckt mux16_path in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out ck vdd vss
* sections: y<j> = not in<k> while sel<k> of section j is high, else held low;
* sen_b<j> = nor of the section's selects (low: section j reaches out)
Xsec0 in0 in1 in2 in3 sel0 sel1 sel2 sel3 y0 sen_b0 vdd vss mux_sec
Xsec1 in4 in5 in6 in7 sel4 sel5 sel6 sel7 y1 sen_b1 vdd vss mux_sec
Xsec2 in8 in9 in10 in11 sel8 sel9 sel10 sel11 y2 sen_b2 vdd vss mux_sec
Xsec3 in12 in13 in14 in15 sel12 sel13 sel14 sel15 y3 sen_b3 vdd vss mux_sec
* combiner: out = not(and over j of (y<j> or sen_b<j>)) = in<k> of the selected
* section; pull-up branch j: pmos y<j> from vdd in series with pmos sen_b<j>
* to out; two pull-down stacks in opposite order, each level an nmos on y<j>
* in parallel with a bypass nmos on sen_b<j> (on for a section not enabled)
Ncmb_py0 cmb_p0 y0 vdd vdd pmos_lvt l=20n nfin=3
Ncmb_pe0 out sen_b0 cmb_p0 vdd pmos_lvt l=20n nfin=4
Ncmb_py1 cmb_p1 y1 vdd vdd pmos_lvt l=20n nfin=3
Ncmb_pe1 out sen_b1 cmb_p1 vdd pmos_lvt l=20n nfin=4
Ncmb_py2 cmb_p2 y2 vdd vdd pmos_lvt l=20n nfin=3
Ncmb_pe2 out sen_b2 cmb_p2 vdd pmos_lvt l=20n nfin=4
Ncmb_py3 cmb_p3 y3 vdd vdd pmos_lvt l=20n nfin=3
Ncmb_pe3 out sen_b3 cmb_p3 vdd pmos_lvt l=20n nfin=4
Ncmb_ay0 out y0 am0 vss nmos_lvt l=20n nfin=3
Ncmb_ae0 out sen_b0 am0 vss nmos_lvt l=20n nfin=4
Ncmb_ay1 am0 y1 am1 vss nmos_lvt l=20n nfin=3
Ncmb_ae1 am0 sen_b1 am1 vss nmos_lvt l=20n nfin=4
Ncmb_ay2 am1 y2 am2 vss nmos_lvt l=20n nfin=3
Ncmb_ae2 am1 sen_b2 am2 vss nmos_lvt l=20n nfin=4
Ncmb_ay3 am2 y3 vss vss nmos_lvt l=20n nfin=3
Ncmb_ae3 am2 sen_b3 vss vss nmos_lvt l=20n nfin=4
Ncmb_by3 out y3 bm0 vss nmos_lvt l=20n nfin=3
Ncmb_be3 out sen_b3 bm0 vss nmos_lvt l=20n nfin=4
Ncmb_by2 bm0 y2 bm1 vss nmos_lvt l=20n nfin=3
Ncmb_be2 bm0 sen_b2 bm1 vss nmos_lvt l=20n nfin=4
Ncmb_by1 bm1 y1 bm2 vss nmos_lvt l=20n nfin=3
Ncmb_be1 bm1 sen_b1 bm2 vss nmos_lvt l=20n nfin=4
Ncmb_by0 bm2 y0 vss vss nmos_lvt l=20n nfin=3
Ncmb_be0 bm2 sen_b0 vss vss nmos_lvt l=20n nfin=4
* clock combiner: ck, the same function, one pull-down stack: a copy of out
* for the landing clock, so that the landing does not load out
Nckc_py0 ckc_p0 y0 vdd vdd pmos_lvt l=20n nfin=5
Nckc_pe0 ck sen_b0 ckc_p0 vdd pmos_lvt l=20n nfin=8
Nckc_py1 ckc_p1 y1 vdd vdd pmos_lvt l=20n nfin=5
Nckc_pe1 ck sen_b1 ckc_p1 vdd pmos_lvt l=20n nfin=8
Nckc_py2 ckc_p2 y2 vdd vdd pmos_lvt l=20n nfin=5
Nckc_pe2 ck sen_b2 ckc_p2 vdd pmos_lvt l=20n nfin=8
Nckc_py3 ckc_p3 y3 vdd vdd pmos_lvt l=20n nfin=5
Nckc_pe3 ck sen_b3 ckc_p3 vdd pmos_lvt l=20n nfin=8
Nckc_ny0 ck y0 ckm0 vss nmos_lvt l=20n nfin=2
Nckc_ne0 ck sen_b0 ckm0 vss nmos_lvt l=20n nfin=2
Nckc_ny1 ckm0 y1 ckm1 vss nmos_lvt l=20n nfin=2
Nckc_ne1 ckm0 sen_b1 ckm1 vss nmos_lvt l=20n nfin=2
Nckc_ny2 ckm1 y2 ckm2 vss nmos_lvt l=20n nfin=2
Nckc_ne2 ckm1 sen_b2 ckm2 vss nmos_lvt l=20n nfin=2
Nckc_ny3 ckm2 y3 vss vss nmos_lvt l=20n nfin=2
Nckc_ne3 ckm2 sen_b3 vss vss nmos_lvt l=20n nfin=2
* estimated wire loads on every driven net
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_ck ck vss {0.15f*wire_scale*cscale}
Cw_y0 y0 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_sen_b0 sen_b0 vss {0.15f*wire_scale*cscale}
Cw_sen_b1 sen_b1 vss {0.15f*wire_scale*cscale}
Cw_sen_b2 sen_b2 vss {0.15f*wire_scale*cscale}
Cw_sen_b3 sen_b3 vss {0.15f*wire_scale*cscale}
Cw_cmb_p0 cmb_p0 vss {0.15f*wire_scale*cscale}
Cw_cmb_p1 cmb_p1 vss {0.15f*wire_scale*cscale}
Cw_cmb_p2 cmb_p2 vss {0.15f*wire_scale*cscale}
Cw_cmb_p3 cmb_p3 vss {0.15f*wire_scale*cscale}
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
Cw_ckc_p0 ckc_p0 vss {0.15f*wire_scale*cscale}
Cw_ckc_p1 ckc_p1 vss {0.15f*wire_scale*cscale}
Cw_ckc_p2 ckc_p2 vss {0.15f*wire_scale*cscale}
Cw_ckc_p3 ckc_p3 vss {0.15f*wire_scale*cscale}
Cw_ckm0 ckm0 vss {0.15f*wire_scale*cscale}
Cw_ckm1 ckm1 vss {0.15f*wire_scale*cscale}
Cw_ckm2 ckm2 vss {0.15f*wire_scale*cscale}
.ends mux16_path
