* mux_sec: one pseudo-NMOS section of the 16:1 tap multiplexer (four taps)
*
* Ports (subcircuit order):
*   in0 .. in3    input   four taps of the coarse line (clock edges)
*   sel0 .. sel3  input   one-hot selects from mux16_land's landing latches, active
*                         high; at most one of them high in steady state
*   y             output  section node: y = not in<i> while sel<i> is high;
*                         held at vdd while no select is high
*   vdd           supply
*   vss           supply
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner): a pmos pull-up of two nfin 1 devices in series, gates at vss,
* always on, against four pull-down stacks, the select nmos on top (gate
* sel<i>, next to y) and the data nmos at the bottom (gate in<i>); the select
* on top keeps the other taps' edges off y.  A section with no select high
* rests at vdd and draws no current, as a gated one would, so it has no
* enable.
*
* Sizes and their reasons:
* - Data nmos nfin 2: the load budget of a tap (16 saff, two multiplexers
*   and the next cell load every tap).
* - Select nmos nfin 3 against the series pull-up: the low level of an active
*   node under 0.15 vdd at every corner (0.114 vdd at ss 0.665 V 105 C, 0.136
*   vdd at ff -20 C, from the cell bench of the multiplexer before its
*   landing latches; the ratio has not moved since).
* - Pull-up two nfin 1 in series: the weakest pull-up with a 1-fin device,
*   for that low level; it sets y's rise when the tap falls.
*
* Device count: 2 pull-up, 4 x 2 stacks = 10.
.subckt mux_sec in0 in1 in2 in3 sel0 sel1 sel2 sel3 y vdd vss
Npu_a pu vss vdd vdd pmos_lvt l=20n nfin=1
Npu_b y vss pu vdd pmos_lvt l=20n nfin=1
Nsel0 y sel0 st0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y sel1 st1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y sel2 st2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y sel3 st3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
* estimated wire loads on the inner nets (y is loaded in mux16_path, where
* it is a local net)
Cw_pu pu vss {0.15f*wire_scale*cscale}
Cw_st0 st0 vss {0.15f*wire_scale*cscale}
Cw_st1 st1 vss {0.15f*wire_scale*cscale}
Cw_st2 st2 vss {0.15f*wire_scale*cscale}
Cw_st3 st3 vss {0.15f*wire_scale*cscale}
.ends mux_sec
