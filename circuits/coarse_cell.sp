* coarse_cell: one cell of the coarse delay line, two NAND gates with
* switched-MOS load bands
*
* Ports (subcircuit order):
*   in    input   clock edge from the previous cell (or from cdc for cell 1)
*   out   output  delayed clock, non-inverting: the tap t_k of the line
*   en    input   cell enable; en = 0 parks the cell with out held low
*   b0    input   band bit 0 (weight 1 unit of switched load)
*   b1    input   band bit 1 (weight 2 units)
*   b2    input   band bit 2 (weight 4 units)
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
*           drain and bulk on vss), weights 1, 2, 4; a pmos keeper gated by
*           b_i holds the capacitor gate low while its switch is off, so that
*           no node floats (a floating capacitor gate stops the operating
*           point of a whole line) and an unused band always loads the node
*           the same way
*   Each edge crosses one nmos pull-down and one pmos pull-up (rising out:
*   mid falls, out rises; falling out: mid rises, out falls), which keeps the
*   rise and fall delays close.
*
* Sizes and their reasons (figures from benches/line.sp: cdc and 16 cells,
* every tap loaded by the stand-in of three nmos gates of nfin=2, 2 GHz input,
* tau the mean of rise and fall):
*   nand nmos nfin=3, pmos nfin=2: band 0 is 13.1 ps at tt_0p70V_25C and
*     17.9 ps at ss_0p665V_105C (105 C), under the 22 ps that the 5.0 GHz end
*     needs at the slow corner (limit 25 ps, f_high 7.0 GHz); nmos 3 in the
*     stack against pmos 2 keeps rise and fall within 0.6 ps at tt in every
*     band (0.8 ps at ss 105 C, 1.4 ps at ff -20 C)
*   band loads: on out switches of nfin 2, 4, 8 and capacitors of nfin
*     3, 14, 36 for b0, b1, b2 (not 1:2:4: each load also brings a fixed
*     wire and keeper load, and the switch channel is itself a large part of
*     the load), on mid a switch and a capacitor of nfin 1, 2, 4 (the load on
*     mid trims rise against fall).  tt taus 13.1, 16.3, 19.4, 23.0, 26.0,
*     29.7, 33.2, 37.0 ps for bands 0..7 (adjacent ratio at most 1.24, limit
*     1.9 for 10% overlap); band 7 is 29.1 ps at ff_0p735V_m20C (-20 C), over
*     the 23.5 ps that the 3.0 GHz end needs (limit 20.8 ps, f_low 2.15 GHz)
*   keepers pmos nfin=1: the least size; they only hold a node at rest
*   power: line with cdc and tap loads 84 uW at 4 GHz in band 1, tt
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
