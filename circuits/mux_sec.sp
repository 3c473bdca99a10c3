* mux_sec: one pseudo-NMOS section of the 16:1 tap multiplexer (four taps),
* with the two clock nodes of its landing
*
* Ports (subcircuit order):
*   in0 .. in3     input   four taps of the coarse line (clock edges)
*   sel0 .. sel3   input   one-hot selects from mux16_land's landing latches,
*                          active high; at most one of them high in steady
*                          state
*   nsel0 .. nsel3 input   the next code's one-hot selects from mux16_land's
*                          decoder, before the latches (equal to sel0 .. sel3
*                          in steady state; the new tap's from the logic's
*                          code change until the landing)
*   y              output  section node, to the output combiner: y = not
*                          in<i> while sel<i> is high; held at vdd while no
*                          select is high
*   yo             output  clock node of the landed tap: yo = not in<i> while
*                          sel<i> is high, else vdd (to the clock combiner ck)
*   yn             output  clock node of the next code's tap: yn = not in<i>
*                          while nsel<i> is high, else vdd (to ckx)
*   vdd            supply
*   vss            supply
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner, and a select update triggered by the multiplexer's own edge): for
* y a pmos pull-up of two nfin 1 devices in series, gates at vss, always on,
* against four pull-down stacks, the select nmos on top (gate sel<i>, next to
* y) and the data nmos at the bottom (gate in<i>); the select on top keeps
* the other taps' edges off y.  A section with no select high rests at vdd
* and draws no current, as a gated one would, so it has no enable.  The
* clock nodes yo and yn are the same structure on a second data nmos per
* tap (gate in<i>, node stc<i>), which carries both clock nodes' selects
* (sel<i> for yo, nsel<i> for yn); so the landing clock (mux16_land) sees
* the landed tap and the next one each on a node of its own, light and
* apart from y, and the output combiner's node y carries no clock gate.
* The clock stacks have their own data device: on y's (a first build,
* the clock selects on y's node st<i>) the landed tap's clock node is tied
* to y through the two select devices and fell with it: ck rose 62 ps
* after its tap at ss_0p665V_105C against 41 ps for ckx (a two-band
* copy of the mux bench in bare ngspice, not kept).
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
* - Clock data nmos nfin 2 and clock selects nfin 3 (each node's stack as
*   strong as y's): with a clock data nmos of nfin 1 the rise landing came
*   95 ps after the old tap's rise at ss_0p665V_105C, 105 C, against 69 ps
*   (two-band copies of the mux bench, bare ngspice, not kept).  It is the
*   tap's load that this costs: 2 fins of gate a multiplexer more on every
*   tap (tau of band 0 in the mux bench 23.5 against 22.1 ps at
*   ss_0p665V_105C, 105 C).
* - Clock pull-ups nfin 1 and 2 in series (stronger than y's): a clock node
*   rises through it when its tap falls, which a landing on the falling
*   edge (lph high) waits for; against two nfin 1 it landed 12.7 to 13.8
*   ps sooner after the earlier tap's fall and 6.5 to 6.8 ps later after
*   its rise (the clock node's fall, against the pull-up; two pairs of
*   five-band copies of the mux bench at ss_0p665V_105C, 105 C, bare
*   ngspice, not kept); two nfin 2 gave 64 / 80 ps
*   (fall / rise landing) and a rise too late for the step down
*   (docs/design.md, the fifth attempt at the landing).  The clock nodes'
*   low level is not measured by a bench: ck and ckx switch on every edge
*   in the mux bench's runs.
*
* Device count: 6 pull-up, 4 x 5 stack devices = 26.
.subckt mux_sec in0 in1 in2 in3 sel0 sel1 sel2 sel3 nsel0 nsel1 nsel2 nsel3 y yo yn vdd vss
Npu_a pu vss vdd vdd pmos_lvt l=20n nfin=1
Npu_b y vss pu vdd pmos_lvt l=20n nfin=1
Npo_a puo vss vdd vdd pmos_lvt l=20n nfin=1
Npo_b yo vss puo vdd pmos_lvt l=20n nfin=2
Npn_a pun vss vdd vdd pmos_lvt l=20n nfin=1
Npn_b yn vss pun vdd pmos_lvt l=20n nfin=2
Nsel0 y sel0 st0 vss nmos_lvt l=20n nfin=3
Nselo0 yo sel0 stc0 vss nmos_lvt l=20n nfin=3
Nseln0 yn nsel0 stc0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Ndatc0 stc0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y sel1 st1 vss nmos_lvt l=20n nfin=3
Nselo1 yo sel1 stc1 vss nmos_lvt l=20n nfin=3
Nseln1 yn nsel1 stc1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Ndatc1 stc1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y sel2 st2 vss nmos_lvt l=20n nfin=3
Nselo2 yo sel2 stc2 vss nmos_lvt l=20n nfin=3
Nseln2 yn nsel2 stc2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Ndatc2 stc2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y sel3 st3 vss nmos_lvt l=20n nfin=3
Nselo3 yo sel3 stc3 vss nmos_lvt l=20n nfin=3
Nseln3 yn nsel3 stc3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
Ndatc3 stc3 in3 vss vss nmos_lvt l=20n nfin=2
* estimated wire loads on the inner nets (y, yo and yn are loaded in
* mux16_path_ck, where they are local nets)
Cw_pu pu vss {0.15f*wire_scale*cscale}
Cw_puo puo vss {0.15f*wire_scale*cscale}
Cw_pun pun vss {0.15f*wire_scale*cscale}
Cw_st0 st0 vss {0.15f*wire_scale*cscale}
Cw_stc0 stc0 vss {0.15f*wire_scale*cscale}
Cw_st1 st1 vss {0.15f*wire_scale*cscale}
Cw_stc1 stc1 vss {0.15f*wire_scale*cscale}
Cw_st2 st2 vss {0.15f*wire_scale*cscale}
Cw_stc2 stc2 vss {0.15f*wire_scale*cscale}
Cw_st3 st3 vss {0.15f*wire_scale*cscale}
Cw_stc3 stc3 vss {0.15f*wire_scale*cscale}
.ends mux_sec
