* mux16_path_ck: the data path of the 16:1 tap multiplexer with its landing
* clocks: four pseudo-NMOS sections, the output combiner and the two clock
* combiners; mux16_path (below, the same file): the same cell with the
* next code's selects tied to the landed ones, for the decks that need a
* fixed tap and no landing
*
* Ports of mux16_path_ck (subcircuit order):
*   in0 .. in15    input   taps of the coarse line (clock edges); in<k> =
*                          t(k+1)
*   sel0 .. sel15  input   one-hot selects, active high, from mux16_land's
*                          landing latches: sel<k> picks in<k>; at most one
*                          of them high in steady state
*   nsel0 .. nsel15 input  the next code's one-hot selects, from
*                          mux16_land's decoder before the latches (equal to
*                          sel<k> in steady state)
*   out            output  out = in<k> of the high sel<k>, same polarity
*                          (drives a fine_line input)
*   ck             output  a copy of out from the clock stacks of the landed
*                          tap (yo): the landing clock and the fall landing's
*                          enable flop (mux16_land)
*   ckx            output  the tap of the next code (the clock stacks yn):
*                          mux16_land's landing clock takes the earlier edge
*                          of ck and ckx
*   vdd, vss       supply
* Ports of mux16_path: in0 .. in15, sel0 .. sel15, out and ck as above (ck
* left open where the cell is used alone; the clock stacks still load the
* taps as in mux16).
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner):
* - Sections: four mux_sec cells, node y<j> pulled up weakly and pulled down
*   by the selected tap's stack (select nmos on top, data nmos at the
*   bottom); y<j> = not in<k> while sel<k> of section j is high, else vdd;
*   the clock nodes yo<j> (sel<k>) and yn<j> (nsel<k>) on stacks of their
*   own (mux_sec's header).
* - Combiner: out = nand(y0, y1, y2, y3), one pmos nfin 2 per input and two
*   nmos stacks in parallel in opposite order (nfin 2), so that each input
*   sits once near out and once near vss.
* - Clock combiners: ck = nand(yo0 .. yo3) and ckx = nand(yn0 .. yn3), pmos
*   nfin 12 per input and one nmos stack nfin 12, so that the landing's
*   clock gate and latches do not load out.  Before, the one clock combiner
*   ck hung on y<j> (pmos 4, nmos 8: 12 fins of gate on each y, 8 for out's
*   combiner); y now carries out's combiner alone.
*
* Sizes and their reasons:
* - Data and select devices, pull-ups: in mux_sec (its header).
* - Combiner pmos nfin 2 against nmos stacks nfin 2: rise against fall of
*   in->out, which the strobe's duty takes.  With the clock combiner off y
*   and the stacks at nfin 3 out's fall came 5.0 to 5.6 ps before its rise
*   (rise 40.4 .. 41.7, fall 35.4 .. 36.1 ps after the tap on band 0's first
*   pulse at ss_0p665V_105C, 105 C, the mux bench of commit 0e2cf4e), against
*   0.2 to 1.6 ps after it with the former cells (47.7 .. 49.2 / 49.0 ..
*   49.3 ps, the same bench on the cells of commit 2d86c61, bare ngspice);
*   with nfin 2, 1.3 to 1.8 ps after (36.4 .. 37.8 / 38.2 .. 39.1 ps, a
*   two-band copy of the bench, bare ngspice, not kept).
* - Clock combiners pmos nfin 12, nmos stack nfin 12: each drives the make
*   and break clocks' gates in mux16_land (nmos 12 and 8, pmos 6 and 8 on
*   its input, its inverter nfin 8, the fall flop's clocks on ck); on the
*   clock node, the pmos sets the rise landing (the node's fall, a strong
*   stack) and the nmos the fall landing (the node's rise through its
*   pull-up).  Two-band and five-band copies of the mux bench at
*   ss_0p665V_105C, 105 C (bare ngspice, not kept; landing after the old
*   tap's edge on band 0's step up, rise / fall landing): pmos 3, nmos 6
*   79 / 79 ps; pmos 8, nmos 8 66 / 92 ps (the larger gate loads the clock
*   node, which rises through its pull-up); pmos 12, nmos 12 with the
*   stronger clock pull-up 75 / 85 ps, the least margin of bands 0 to 4
*   9.0 ps (pmos 10: 7.9 ps).
*
* Wire loads: on every net the cell drives, its outputs out, ck and ckx and
* the section and clock nodes among them (the selects are loaded in
* mux16_land, which drives them).
*
* Device count: sections 4 x 26, combiner 12, clock combiners 2 x 8 = 132
* (60 before the clock stacks).
.subckt mux16_path_ck in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 nsel0 nsel1 nsel2 nsel3 nsel4 nsel5 nsel6 nsel7 nsel8 nsel9 nsel10 nsel11 nsel12 nsel13 nsel14 nsel15 out ck ckx vdd vss
* sections: y<j> = not in[s] while tap s is in section j, else held high;
* yo<j> the same on the clock stacks (landed selects), yn<j> for the tap
* that nsel picks (the next code)
Xsec0 in0 in1 in2 in3 sel0 sel1 sel2 sel3 nsel0 nsel1 nsel2 nsel3 y0 yo0 yn0 vdd vss mux_sec
Xsec1 in4 in5 in6 in7 sel4 sel5 sel6 sel7 nsel4 nsel5 nsel6 nsel7 y1 yo1 yn1 vdd vss mux_sec
Xsec2 in8 in9 in10 in11 sel8 sel9 sel10 sel11 nsel8 nsel9 nsel10 nsel11 y2 yo2 yn2 vdd vss mux_sec
Xsec3 in12 in13 in14 in15 sel12 sel13 sel14 sel15 nsel12 nsel13 nsel14 nsel15 y3 yo3 yn3 vdd vss mux_sec
* combiner: out = nand(y0, y1, y2, y3) = in[s]; two pull-down stacks in
* opposite order, so that every input sits once near out and once near vss
Ncmb_p0 out y0 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p1 out y1 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p2 out y2 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p3 out y3 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_a0 out y0 am0 vss nmos_lvt l=20n nfin=2
Ncmb_a1 am0 y1 am1 vss nmos_lvt l=20n nfin=2
Ncmb_a2 am1 y2 am2 vss nmos_lvt l=20n nfin=2
Ncmb_a3 am2 y3 vss vss nmos_lvt l=20n nfin=2
Ncmb_b0 out y3 bm0 vss nmos_lvt l=20n nfin=2
Ncmb_b1 bm0 y2 bm1 vss nmos_lvt l=20n nfin=2
Ncmb_b2 bm1 y1 bm2 vss nmos_lvt l=20n nfin=2
Ncmb_b3 bm2 y0 vss vss nmos_lvt l=20n nfin=2
* clock combiners: ck = nand(yo0 .. yo3), the landed tap, and ckx =
* nand(yn0 .. yn3), the next code's tap, for the landing clock only
Nckc_p0 ck yo0 vdd vdd pmos_lvt l=20n nfin=12
Nckc_p1 ck yo1 vdd vdd pmos_lvt l=20n nfin=12
Nckc_p2 ck yo2 vdd vdd pmos_lvt l=20n nfin=12
Nckc_p3 ck yo3 vdd vdd pmos_lvt l=20n nfin=12
Nckc_n0 ck yo0 ckm0 vss nmos_lvt l=20n nfin=12
Nckc_n1 ckm0 yo1 ckm1 vss nmos_lvt l=20n nfin=12
Nckc_n2 ckm1 yo2 ckm2 vss nmos_lvt l=20n nfin=12
Nckc_n3 ckm2 yo3 vss vss nmos_lvt l=20n nfin=12
Nckx_p0 ckx yn0 vdd vdd pmos_lvt l=20n nfin=12
Nckx_p1 ckx yn1 vdd vdd pmos_lvt l=20n nfin=12
Nckx_p2 ckx yn2 vdd vdd pmos_lvt l=20n nfin=12
Nckx_p3 ckx yn3 vdd vdd pmos_lvt l=20n nfin=12
Nckx_n0 ckx yn0 ckxm0 vss nmos_lvt l=20n nfin=12
Nckx_n1 ckxm0 yn1 ckxm1 vss nmos_lvt l=20n nfin=12
Nckx_n2 ckxm1 yn2 ckxm2 vss nmos_lvt l=20n nfin=12
Nckx_n3 ckxm2 yn3 vss vss nmos_lvt l=20n nfin=12
* estimated wire loads on every driven net
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
Cw_ck ck vss {0.15f*wire_scale*cscale}
Cw_ckx ckx vss {0.15f*wire_scale*cscale}
Cw_y0 y0 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_yo0 yo0 vss {0.15f*wire_scale*cscale}
Cw_yo1 yo1 vss {0.15f*wire_scale*cscale}
Cw_yo2 yo2 vss {0.15f*wire_scale*cscale}
Cw_yo3 yo3 vss {0.15f*wire_scale*cscale}
Cw_yn0 yn0 vss {0.15f*wire_scale*cscale}
Cw_yn1 yn1 vss {0.15f*wire_scale*cscale}
Cw_yn2 yn2 vss {0.15f*wire_scale*cscale}
Cw_yn3 yn3 vss {0.15f*wire_scale*cscale}
Cw_ckm0 ckm0 vss {0.15f*wire_scale*cscale}
Cw_ckm1 ckm1 vss {0.15f*wire_scale*cscale}
Cw_ckm2 ckm2 vss {0.15f*wire_scale*cscale}
Cw_ckxm0 ckxm0 vss {0.15f*wire_scale*cscale}
Cw_ckxm1 ckxm1 vss {0.15f*wire_scale*cscale}
Cw_ckxm2 ckxm2 vss {0.15f*wire_scale*cscale}
.ends mux16_path_ck
* mux16_path: the same data path with the clock stacks' next-code selects
* on the landed ones (its header above)
.subckt mux16_path in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out ck vdd vss
Xdp in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out ck ckx vdd vss mux16_path_ck
.ends mux16_path
