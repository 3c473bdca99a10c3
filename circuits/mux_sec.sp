* mux_sec: one pseudo-NMOS section of the 16:1 tap multiplexer (four taps),
* with its section enable
*
* Ports (subcircuit order):
*   in0 .. in3    input   four taps of the coarse line (clock edges)
*   sel0 .. sel3  input   one-hot selects from mux16_land's landing latches,
*                         active high; at most one of them high in steady state
*   y             output  section node: y = not in<i> while sel<i> is high;
*                         held low while no select of the section is high
*   sen_b         output  section enable, active low: sen_b = nor(sel0 ..
*                         sel3), to mux16_path's combiners (a section with
*                         sen_b high does not reach out)
*   vdd           supply
*   vss           supply
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner): a pmos pull-up of two nfin 1 devices in series, the one at vdd
* gated by sen_b, the other always on, against four pull-down stacks, the
* select nmos on top (gate sel<i>, next to y) and the data nmos at the bottom
* (gate in<i>); the select on top keeps the other taps' edges off y.  While
* no select is high (sen_b high) the pull-up is off and a hold nmos on sen_b
* keeps y low, with no current.  So a section that a coarse step selects has
* its node low already: at a landing in the taps' common high level its node
* stays low through its own stack, and rises only when its tap falls, from a
* full low level (before, the node rested at vdd and had to discharge after
* the landing: on a step down across sections it had not, when the new tap
* fell, and the output's pulse came out 10 to 20 ps short,
* docs/failures/mux_section_handover.md).  The section enable sen_b is a nor
* of the section's own selects: it falls (make) through one nmos as soon as a
* select of the section rises, and rises (break) through four pmos in series
* only after all have fallen, so on a step across sections the new section
* reaches out before the old one is cut off, while both nodes are low.
*
* Sizes and their reasons:
* - Data nmos nfin 2: the load budget of a tap (16 saff, two multiplexers
*   and the next cell load every tap).
* - Select nmos nfin 3 against the series pull-up: the low level of an active
*   node under 0.15 vdd at every corner (0.114 vdd at ss 0.665 V 105 C, 0.136
*   vdd at ff -20 C, from the cell bench of the multiplexer before its
*   landing latches; the ratio has not moved since).
* - Pull-up two nfin 1 in series: the weakest pull-up with a 1-fin device,
*   for that low level; it sets y's rise when the tap falls.  Gating the one
*   at vdd keeps the same series pull-up.
* - Hold nmos nfin 1: it only keeps a node that is already low or is pulled
*   low by its stack at the break; 1 fin of drain on y.
* - Enable nor: nmos nfin 3, so that the make follows the new select within
*   about 10 ps (sen_b drives 24 fins in mux16_path's combiners and this
*   section's pull-up and hold), before the old node, released with its
*   select, rises through the combiner's threshold (mux16_path's header);
*   pmos nfin 1 in a series of four, slow on purpose: the break comes after
*   the make, and the selects, which the landing latches drive, carry only
*   4 fins more (against nfin 4 and 2: the landing 0.8 ps later at
*   tt_0p70V_25C, -20 C, with an earlier sizing of mux16_path's combiners,
*   in the bare runs of its header).  A slow break costs nothing: an enabled section
*   whose select is off rests high, which the combiners ignore.
*
* Device count: 2 pull-up, 1 hold, 4 x 2 stacks, 8 enable nor = 19.
.subckt mux_sec in0 in1 in2 in3 sel0 sel1 sel2 sel3 y sen_b vdd vss
Npu_a pu sen_b vdd vdd pmos_lvt l=20n nfin=1
Npu_b y vss pu vdd pmos_lvt l=20n nfin=1
Nhold y sen_b vss vss nmos_lvt l=20n nfin=1
Nsel0 y sel0 st0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y sel1 st1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y sel2 st2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y sel3 st3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
Nen_p0 en_m0 sel0 vdd vdd pmos_lvt l=20n nfin=1
Nen_p1 en_m1 sel1 en_m0 vdd pmos_lvt l=20n nfin=1
Nen_p2 en_m2 sel2 en_m1 vdd pmos_lvt l=20n nfin=1
Nen_p3 sen_b sel3 en_m2 vdd pmos_lvt l=20n nfin=1
Nen_n0 sen_b sel0 vss vss nmos_lvt l=20n nfin=3
Nen_n1 sen_b sel1 vss vss nmos_lvt l=20n nfin=3
Nen_n2 sen_b sel2 vss vss nmos_lvt l=20n nfin=3
Nen_n3 sen_b sel3 vss vss nmos_lvt l=20n nfin=3
* estimated wire loads on the inner nets (y and sen_b are loaded in
* mux16_path, where they are local nets)
Cw_pu pu vss {0.15f*wire_scale*cscale}
Cw_st0 st0 vss {0.15f*wire_scale*cscale}
Cw_st1 st1 vss {0.15f*wire_scale*cscale}
Cw_st2 st2 vss {0.15f*wire_scale*cscale}
Cw_st3 st3 vss {0.15f*wire_scale*cscale}
Cw_en_m0 en_m0 vss {0.15f*wire_scale*cscale}
Cw_en_m1 en_m1 vss {0.15f*wire_scale*cscale}
Cw_en_m2 en_m2 vss {0.15f*wire_scale*cscale}
.ends mux_sec
