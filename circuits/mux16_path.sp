* mux16_path: the data path of the 16:1 tap multiplexer: four pseudo-NMOS
* sections, the output combiner and the landing clock's combiner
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
* - Sections: four mux_sec cells, node y<j> pulled up weakly and pulled down
*   by the selected tap's stack (select nmos on top, data nmos at the
*   bottom); y<j> = not in<k> while sel<k> of section j is high, else vdd.
* - Combiner: out = nand(y0, y1, y2, y3), one pmos nfin 2 per input and two
*   nmos stacks in parallel in opposite order (nfin 3), so that each input
*   sits once near out and once near vss.
* - Clock combiner: ck = nand(y0, y1, y2, y3), pmos nfin 4 per input and one
*   nmos stack nfin 8: a copy of out for the landing clock, so that the
*   landing's clock gate and latches do not load out.
*
* Sizes and their reasons:
* - Data and select devices, pull-up: in mux_sec (its header).
* - Combiner pmos nfin 2 against nmos stacks nfin 3: rise against fall of
*   in->out.
* - Clock combiner nfin 4 a device: it drives the landing clock's aoi
*   (nmos 10, pmos 5 on its input) in mux16_land; with pmos nfin 4 on out
*   itself instead, out's rise came 7 ps faster than its fall (mux16's
*   header, the landing's cell bench).  The nmos stack nfin 8 (4 before):
*   a landing on out's fall (mux16's lph high) waits for ck's fall, which
*   the series stack gives only late in the section node's slow rise
*   through its pull-up; in a two-band copy of the mux bench at
*   ss_0p665V_105C, -20 C with doubled wires (bare ngspice) the fall landing
*   came 88.5 ps after the old tap's fall against 103.0 ps (ck 30.4 ps after
*   the node's vdd/2 before, with ckn's inverter nfin 6 in place of 3), the
*   rise landing 7 to 8 ps later (83.2 and 85.9 ps) and out's fall 3.7 ps
*   later; with the pmos nfin 3 the fall landing gained 2.1 ps more and the
*   rise landing lost 6 to 7 ps.  It loads each section node with nfin 4 +
*   8: out's delay from a tap grew, the loop cancels it (both paths carry
*   it; mux16's header gives the figures).
*
* Wire loads: on every net the cell drives, its outputs out and ck and the
* section nodes y0 .. y3 among them (the selects are loaded in mux16_land,
* which drives them).
*
* Device count: sections 4 x 10, combiner 12, clock combiner 8 = 60.
.subckt mux16_path in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out ck vdd vss
* sections: y<j> = not in[s] while tap s is in section j, else held high
Xsec0 in0 in1 in2 in3 sel0 sel1 sel2 sel3 y0 vdd vss mux_sec
Xsec1 in4 in5 in6 in7 sel4 sel5 sel6 sel7 y1 vdd vss mux_sec
Xsec2 in8 in9 in10 in11 sel8 sel9 sel10 sel11 y2 vdd vss mux_sec
Xsec3 in12 in13 in14 in15 sel12 sel13 sel14 sel15 y3 vdd vss mux_sec
* combiner: out = nand(y0, y1, y2, y3) = in[s]; two pull-down stacks in
* opposite order, so that every input sits once near out and once near vss
Ncmb_p0 out y0 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p1 out y1 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p2 out y2 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p3 out y3 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_a0 out y0 am0 vss nmos_lvt l=20n nfin=3
Ncmb_a1 am0 y1 am1 vss nmos_lvt l=20n nfin=3
Ncmb_a2 am1 y2 am2 vss nmos_lvt l=20n nfin=3
Ncmb_a3 am2 y3 vss vss nmos_lvt l=20n nfin=3
Ncmb_b0 out y3 bm0 vss nmos_lvt l=20n nfin=3
Ncmb_b1 bm0 y2 bm1 vss nmos_lvt l=20n nfin=3
Ncmb_b2 bm1 y1 bm2 vss nmos_lvt l=20n nfin=3
Ncmb_b3 bm2 y0 vss vss nmos_lvt l=20n nfin=3
* clock combiner: ck = nand(y0, y1, y2, y3), a copy of out for the landing
* clock, so that the latch clocks do not load out
Nckc_p0 ck y0 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p1 ck y1 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p2 ck y2 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p3 ck y3 vdd vdd pmos_lvt l=20n nfin=4
Nckc_n0 ck y0 ckm0 vss nmos_lvt l=20n nfin=8
Nckc_n1 ckm0 y1 ckm1 vss nmos_lvt l=20n nfin=8
Nckc_n2 ckm1 y2 ckm2 vss nmos_lvt l=20n nfin=8
Nckc_n3 ckm2 y3 vss vss nmos_lvt l=20n nfin=8
* estimated wire loads on every driven net
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
Cw_ck ck vss {0.15f*wire_scale*cscale}
Cw_y0 y0 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_ckm0 ckm0 vss {0.15f*wire_scale*cscale}
Cw_ckm1 ckm1 vss {0.15f*wire_scale*cscale}
Cw_ckm2 ckm2 vss {0.15f*wire_scale*cscale}
.ends mux16_path
