* coarse_cell: one cell of the coarse delay line, two NAND gates with
* switched-MOS load bands
*
* Ports (subcircuit order):
*   in    input   clock edge from the previous cell (or from cdc for cell 1)
*   out   output  delayed clock, non-inverting: the tap t_k of the line
*   en    input   cell enable; en = 0 parks the cell with out held low
*   b0    input   band bit 0 (switched load: capacitor nfin 3 on out, 1 on mid)
*   b1    input   band bit 1 (capacitor nfin 4 on out, 1 on mid)
*   b2    input   band bit 2 (capacitor nfin 16 on out, 1 on mid)
*   vdd   supply
*   vss   supply
*
* Function: out = in AND en, delayed by one cell delay tau that the band code
* b2 b1 b0 sets (band 0 = 000 fastest, band 7 = 111 slowest).  This is the
* two-NAND delay cell of the coarse line (All-Digital Delay-Locked
* Loop/Pulsewidth-Control Loop With Adjustable Duty Cycles, Section II-A): the
* enable input turns off the cells that the period does not need, and a
* parked cell stops the edge, so every later cell rests low too.
*
* Topology:
*   nand1   mid = nand(in, en); in on the top nmos (next to mid), the static
*           en on the bottom nmos
*   nand2   out = nand(mid, vdd); its second input is tied to vdd so that it
*           presents the same stack as nand1
*   loads   per band bit i and per node (mid, out): an nmos switch gated by
*           b_i from the node to the gate of an nmos MOS capacitor (source,
*           drain and bulk on vss), not binary-weighted: capacitors of nfin
*           3, 4, 16 on out and 1, 1, 1 on mid (the reasons under Sizes), so
*           the band code's order is not the delay order everywhere; a pmos
*           keeper gated by
*           b_i holds the capacitor gate low while its switch is off, so that
*           no node floats (a floating capacitor gate stops the operating
*           point of a whole line) and an unused band always loads the node
*           the same way
*   Each edge crosses one nmos pull-down and one pmos pull-up (rising out:
*   mid falls, out rises; falling out: mid rises, out falls), which keeps the
*   rise and fall delays close.
*
* Sizes and their reasons (figures from benches/line.sp: cdc and 16 cells
* with the line's real load, the 16-saff TDC clocked by vdc, the phase
* detector saff and the data inputs of both mux16, each feeding a fine_line;
* 2 GHz input, tau the mean of rise and fall; "first edges" marks a figure
* from a shortened copy of that bench that times the first rising and
* falling edge only):
*   nand nmos nfin=3, pmos nfin=2: band 0 is 15.75 ps at tt_0p70V_25C (fine
*     bench) and 21.73 ps at ss_0p665V_105C (105 C), under the 22 ps aim for
*     the 5.0 GHz end at the slow corner (limit 25 ps; f_high 5.75 GHz at
*     ss 105 C); rise and fall stay within 1.6 ps at tt (bands 0, 2, 4, 7,
*     first edges), and in every band within 1.2 ps at ss 105 C and 0.8 ps
*     at ff_0p735V_m20C (-20 C)
*   band loads: on out, switches of nfin 2, 4, 8 and MOS capacitors of nfin
*     3, 4, 16 for b0, b1, b2; on mid, switches of nfin 1, 2, 4 and
*     capacitors of nfin 1, 1, 1.
*     - b0 (switches 2 and 1, capacitors 3 and 1): sized when the loop
*       bench of milestone 1 ran at 4 GHz from preset codes in band 1 (b0
*       alone), which were tuned on it; that preset run no longer runs (the
*       loop bench now starts from the model's locked state at the corner,
*       in the band that the model's band search takes), so this size has
*       no figure of a bench that runs behind it beyond the line bench's
*       tau and overlap below
*     - the b1 and b2 switches stay at 4, 8 (out) and 2, 4 (mid): while off
*       they load out and mid by their junctions only, so bands 0 and 1 keep
*       their delays (band 0 at tt the same to 0.01 ps, first edges, as
*       with the former b1/b2 capacitors of 14 and 36)
*     - the b1 and b2 capacitors set the slowest band: the 3.0 GHz end
*       needs band 7 at 20.8 ps at ff -20 C (aim 23.5 ps); band 7 must stay
*       inside the fine line's range at ss 105 C (the fine bench's
*       cover_ratio).  With the former capacitors of 14 and 36 (out) and
*       2 and 4 (mid) band 7 was 32.5 ps at ff -20 C and 41.6 ps at tt
*       (first edges) with the real load.
*       Now band 7 is 25.83 ps at ff -20 C (f_low 2.42 GHz), 33.73 ps at tt
*       and 47.54 ps at ss 105 C
*     - b1:b2 capacitors 4:16 make the b2 step about twice the b1 step
*       (3.8 and 7.5 ps at ff -20 C, 5.1 and 9.5 ps at tt, first edges), so
*       that b1 halves the b0 gaps: bands step by turns by b0 and by a
*       smaller step.  At ss 105 C the b2 step is only 1.8 times the b1
*       step and bands 3 and 4 lie 0.2 ps apart (34.4 and 34.6 ps)
*     - mid capacitors at the least nfin=1: a load on mid slows the rising
*       out edge more than the falling one (mid falls through the nmos
*       stack); with mid capacitors of 2 and 4 for b1 and b2 band 7 was
*       2.35 ps slower rising than falling at tt, with 1 and 1 1.58 ps
*       (first edges)
*     tau per band 0..7 (line bench, 1 ps steps, nine runs; the tt row from
*     the former fine bench, which measured tau the same way):
*       ss_0p665V_105C  21.73 27.05 28.88 34.39 34.62 40.19 41.93 47.54 ps
*       ff_0p735V_m20C  12.07 14.60 15.71 18.32 19.40 22.07 23.15 25.83 ps
*       tt_0p70V_25C    15.75 19.27 20.63 24.26 25.00 28.70 30.00 33.73 ps
*     the line bench as it now runs (one transient, 2.2 ps steps) reads
*     these within +0.23% (ss), +0.42% (tt), +0.71% (ff), band 0 the most
*     adjacent ratio at most 1.25 (limit 1.9 for 10% overlap); overlap
*     75.5% at ss 105 C, 79.0% at ff -20 C, 77.7% at tt (line_post.tcl).
*     With t16 carrying its next cell's load as in the dll (tap_dummy) and
*     cdc's dummy of 18 clock pins, the line bench (`signoff sim
*     signoff/loquart.toml line --corner ss_0p665V_105C`, 105 C) reads
*     21.889 27.198 29.009 34.537 34.686 40.331 42.085 47.578 ps, 0.11 to
*     0.12 ps a cell above the deck before (f_high 5.7105 GHz, overlap
*     75.748%)
*     fine bench (benches/fine.sp) cover_ratio, least over bands and both
*     fine lines, before the fine line's widening: 1.36 at tt, 1.26 at ss
*     105 C, 1.04 at ss 105 C with wire_scale=2 (band 7, fine line 1 each
*     time; the former bench); after it, 1.67 least at ss -20 C and 1.34
*     with wire_scale=2 (the current bench, every corner at -20 and 105 C).
*     With wire_scale=2 at ss 105 C band 3 (47.07 ps, cells 3 to 10) is
*     slower than band 4 (44.72 ps): the band order is not the delay order
*     there
*   keepers pmos nfin=1: the least size; they only hold a node at rest
*   power: 178.8 uW at ss 105 C (band 0) and 265.0 uW at ff -20 C (band
*     2) came from a power run at 4 GHz of a former line bench (cdc, 16
*     cells, vdc, the TDC and both multiplexers with their fine lines, in
*     the band that the band search takes), which no longer runs: no bench
*     that runs now gives the line's own power; the loop bench's power row
*     is the whole core's (0.3424 mW at tt_0p70V_25C, README's table)
*
* Devices: 26.
.subckt coarse_cell in out en b0 b1 b2 vdd vss
* nand1: mid = nand(in, en)
Nn1_in mid in x1 vss nmos_lvt l=20n nfin=3
Nn1_en x1 en vss vss nmos_lvt l=20n nfin=3
Np1_in mid in vdd vdd pmos_lvt l=20n nfin=2
Np1_en mid en vdd vdd pmos_lvt l=20n nfin=2
* nand2: out = nand(mid, vdd)
Nn2_in out mid x2 vss nmos_lvt l=20n nfin=3
Nn2_tie x2 vdd vss vss nmos_lvt l=20n nfin=3
Np2_in out mid vdd vdd pmos_lvt l=20n nfin=2
Np2_tie out vdd vdd vdd pmos_lvt l=20n nfin=2
* band loads on mid: switch, MOS capacitor, keeper
Nsw0_m mid b0 c0_m vss nmos_lvt l=20n nfin=1
Ncap0_m vss c0_m vss vss nmos_lvt l=20n nfin=1
Nkp0_m c0_m b0 vss vdd pmos_lvt l=20n nfin=1
Nsw1_m mid b1 c1_m vss nmos_lvt l=20n nfin=2
Ncap1_m vss c1_m vss vss nmos_lvt l=20n nfin=1
Nkp1_m c1_m b1 vss vdd pmos_lvt l=20n nfin=1
Nsw2_m mid b2 c2_m vss nmos_lvt l=20n nfin=4
Ncap2_m vss c2_m vss vss nmos_lvt l=20n nfin=1
Nkp2_m c2_m b2 vss vdd pmos_lvt l=20n nfin=1
* band loads on out: switch, MOS capacitor, keeper
Nsw0_o out b0 c0_o vss nmos_lvt l=20n nfin=2
Ncap0_o vss c0_o vss vss nmos_lvt l=20n nfin=3
Nkp0_o c0_o b0 vss vdd pmos_lvt l=20n nfin=1
Nsw1_o out b1 c1_o vss nmos_lvt l=20n nfin=4
Ncap1_o vss c1_o vss vss nmos_lvt l=20n nfin=4
Nkp1_o c1_o b1 vss vdd pmos_lvt l=20n nfin=1
Nsw2_o out b2 c2_o vss nmos_lvt l=20n nfin=8
Ncap2_o vss c2_o vss vss nmos_lvt l=20n nfin=16
Nkp2_o c2_o b2 vss vdd pmos_lvt l=20n nfin=1
* estimated wire load on every net the cell drives
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_x1 x1 vss {0.15f*wire_scale*cscale}
Cw_x2 x2 vss {0.15f*wire_scale*cscale}
Cw_c0_m c0_m vss {0.15f*wire_scale*cscale}
Cw_c1_m c1_m vss {0.15f*wire_scale*cscale}
Cw_c2_m c2_m vss {0.15f*wire_scale*cscale}
Cw_c0_o c0_o vss {0.15f*wire_scale*cscale}
Cw_c1_o c1_o vss {0.15f*wire_scale*cscale}
Cw_c2_o c2_o vss {0.15f*wire_scale*cscale}
.ends coarse_cell
