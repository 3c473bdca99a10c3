* fine_land: landing latches of a fine code, loaded for each of the fine
* line's two loaded nodes on that node's own edge, on the input edge that
* mux16 lands its select on
*
* Ports (subcircuit order):
*   f0 .. f3   input   fine code from the logic (f0 the LSB); the logic changes
*                      it only after clk_log rises
*   n1         input   the last node of the fine line's first group of
*                      loaded nodes (its n1 pin: the line's input delayed by
*                      four inverters, rising on the input's rise): the code
*                      for that group's loads (a0, a1, n1) lands while it is
*                      high
*   n2         input   the last node of its second group (its n2 pin, three
*                      inverters after n1, falling on the input's rise): the
*                      code for that group's loads (b1, b2, n2) lands while
*                      it is low
*   fen        input   landing enable from the mux16 in front of that fine
*                      line (its fen pin): high from the edge the select lands
*                      on until clk_log rises
*   frc        input   forced landing from the same mux16 (its frc pin): high
*                      in reset and when that multiplexer's output has stopped
*   lph        input   landing phase, the net of the same mux16's lph: low,
*                      the codes land for the input's fall (as below); high,
*                      for its rise: both nodes' loads land while n2 is high
*                      (after the input's fall has crossed n2, the last loaded
*                      node), in the input's low phase in which mux16 lands
*                      its select
*   qa0 .. qa3 output  the landed code for n1's loads (below, n1's and n2's
*                      loads are those of their groups), to the line's fa0 .. fa3
*   qb0 .. qb3 output  the landed code for n2's loads, to the line's fb0 .. fb3
*   vdd vss    supply
*
* Function: with lph low, qa = f, loaded while n1 and fen are high (or while
* frc is high); qb = f, loaded while n2 is low and fen is high (or while frc
* is high); held otherwise.  With lph high both are loaded while n2 and fen
* are high (or while frc is high): mux16 then lands its select on its
* output's fall, the fall has crossed n1 and then n2, and the next edge (the
* rise, which the new select forms) meets both nodes' loads landed; n1's
* loads land after n2's rise, the three loaded stages of n2's group (b1, b2,
* n2) after n1's own fall, and must be in before the rise reaches n1's
* driver (the line's n0): the low phase less that span and the landing.
* With the logic's lph rule the low phase is the longer one outside the
* hysteresis band of half a cell about 50% and may be the shorter one
* inside it (docs/design.md, The landing phase from the TDC word), where
* this binds.  The text below is of lph low.  The decision of the landing cycle is mux16's alone: its fen
* rises with the rising edge of the multiplexer's output on which the select
* lands and stays high until clk_log rises, so the first high phase of n1
* and low phase of n2 with fen high belong to that same input edge, and every
* later one lands the same code again.  Each node's loads change after that
* edge has crossed the node and before the next edge (the multiplexer
* output's fall, which the new select forms) reaches the node's driver: n1's
* loads in n1's high phase, n2's loads in n2's low phase, so the rising edge
* sees the old code at both nodes and the falling edge the new one at both
* (docs/design.md, D2).  The earlier versions of this cell landed the whole
* code on one clock, the fine output's rising edge: it had to land between
* the edge's passing of n2 and the next edge's arrival at n1, a gap of the
* pulse less most of the line's delay, which no latch path met where the
* line's delay nears the pulse (docs/failures/fine_land_late.md).
* Topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II-D): landing clock of n1's loads
* ga_b = not((n1 and fen) or frc) (an aoi21), ga = not ga_b; of n2's loads
* gb = not((n2 or fen_b) and frc_b) (an oai21, fen_b and frc_b from two
* least inverters), gb_b = not gb; per bit three inverters d = not f, and for
* each node a clocked inverter q = not d (clock devices next to q) with a
* clocked keeper (an inverter k = not q and a clocked inverter from k back to
* q, clocked in the opposite phase, so that it lets go as the landing
* inverter takes over).
*
* Sizes and their reasons:
* - Landing inverters nfin 2, 4, 8, 16 for bits 0..3 (each of the four
*   devices, per node): sized when one node's switch gates were nmos 6, 13,
*   30 and 64 fins plus a park pmos of nfin 1, a fanout of about 8 at the
*   stacked drive; the fine line's group of three nodes now carries 4, 8,
*   22 and 40 fins (bits 1 and 3 in two halves, a park pmos of nfin 1 on
*   each load: circuits/fine_line.sp), a fanout of about 5 to 6, not
*   resized; the clocked stage drives the switch gates directly, so the
*   path from a node's edge to its switch gates is the clock gate and this
*   stage (two stages for one polarity, three for the other), against five
*   (clock aoi, inverter, land_lat, two inverters) in the former cell.
* - Keepers nfin 2, 3, 6, 12 (clocked inverter, each device) with their
*   inverters k nfin 1, 2, 3, 6: the switch's channel couples its gate to the
*   loaded node, which swings rail to rail every edge; with a keeper of nfin
*   1 (two in series a side) bit 3's gate swung 0.45 to 1.02 V at tt and the
*   line at code 8 ran 10 ps fast (a cell run of the mux bench, not kept);
*   with these a held high gate stays within 0.59 .. 0.74 V (bit 1) and
*   0.61 .. 0.72 V (bit 3) of 0.665 V at ss_0p665V_105C (mux bench, 105 C,
*   wire_scale 1), about twice the former always-on driver's swing (its nfin
*   16 inverter held bit 3 at 0.675 .. 0.724 V at tt_0p70V_25C, -20 C).
* - Clock of n1's loads: aoi nmos n1 16 (next to vss, with its phase device
*   lph_b 24; n2_bb 16 with lph 24 for the other phase) and fen 12 (next to
*   ga_b: fen is the later input on the first landing after reset), pmos n1
*   3 and n2_bb 3 each behind a phase device of 3, fen 4, frc 8; inverter
*   nfin 20: ga_b and ga each drive the landing inverters' (30 fins) and
*   keepers' (23 fins) clock devices.  The load on the fine line's n1 is
*   16 + 3 = 19 fins.  With lph high ga closes slowly, its pull-up through
*   n2_bb's pmos of 3 behind its phase device: 72 to 86 ps after n2_bb falls
*   at ss_0p665V_105C (the model's land deck in bare ngspice with ga written,
*   tree of commit e4bcdb1); the code is stable while fen stands, so only a
*   code that changes inside that window (the land deck's first fine step)
*   meets it, not the dll's, whose codes move after clk_log's rise.
* - Clock of n2's loads: oai pmos n2 10 (n2_b 10 for the other phase, each
*   behind a phase device of 16) and fen_b 10 in series, frc_b 1; nmos n2
*   and n2_b 2 each with their phase devices 2, fen_b and frc_b 6;
*   inverter nfin 20.  The load on n2 is the oai's 10 + 2 fins and the
*   landing phase's inverter n2_b, 2 + 2: 16 fins.
*   n2's loads have the longer gap (the next edge reaches n2's driver one
*   loaded stage after n1's), so this clock is the lighter one; they bind
*   only at ss_0p665V_105C, -20 C (the least fine_slack there, 1.1 ps, is
*   at n2's loads).
* - fen's load: the aoi's nmos 12 and pmos 4 and the fen_b inverter (nfin
*   2 a side): 20 fins.
* - Input inverters of each bit nfin 1, then a quarter and a half of the
*   landing inverter's size: the code is stable long before it lands.
* The frc inputs (nfin 1, through frc_b on the n2 side) are off the edge's
* path.
* Landing time and slack (mux bench, `signoff sim signoff/loquart.toml mux
* --corner C --at temp=T` on commit cc086d3, 40% and 60% duty, landing in
* the longer phase; fine_slack the least time from a landed bit's change to
* the next edge's arrival at the node's driver): least fine_slack 3.975 ps
* at ss_0p665V_105C, 105 C (15.173 ps with wire_scale 2), 2.330 ps with
* doubled wire at ss -20 C (docs/design.md, Landing on the longer phase).
* With lph high in the shorter low phase (the landing phase's hysteresis
* edge) n1's loads land after the next edge has entered the line: -12.829
* ps at ss 105 C, band 1, step down (the bench of commit 0e2cf4e on these
* cells, bare ngspice; signoff/pending, mux_fine_slack_short_low).
*
* Landing phase (lph): lph_b and n2_b = not n2 (nfin 2: 4 fins more on n2,
* 16 in all) and n2_bb = not n2_b (nfin 4, into the clock of n1's loads);
* each clock has one branch a phase, the lph devices at the rails' ends,
* nfin 24 (n1's clock, in series with its nfin 16 data devices) and 16 (n2's
* pull-up, with nfin 10), so that the lph-low path keeps its delay.
*
* Device count: enable complements 4, landing phase 6, clock of n1's loads
* 14, of n2's 14, per bit 6 + 2 x 10 = 26, 142 in all.
.subckt fine_land f0 f1 f2 f3 n1 n2 fen frc lph qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 vdd vss
* enable complements for the n2 clock
Nfenb_p fen_b fen vdd vdd pmos_lvt l=20n nfin=2
Nfenb_n fen_b fen vss vss nmos_lvt l=20n nfin=2
Nfrcb_p frc_b frc vdd vdd pmos_lvt l=20n nfin=1
Nfrcb_n frc_b frc vss vss nmos_lvt l=20n nfin=1
* the landing phase: lph low, each node's loads land in the phase that the
* input's rise opens at it (n1 high, n2 low); lph high, in the phase that
* the input's fall opens (both nodes' loads while n2 is high, after the fall
* has crossed n2): lph_b, n2_b = not n2 and n2_bb = not n2_b
Nlphb_p lph_b lph vdd vdd pmos_lvt l=20n nfin=1
Nlphb_n lph_b lph vss vss nmos_lvt l=20n nfin=1
Nn2b_p n2_b n2 vdd vdd pmos_lvt l=20n nfin=2
Nn2b_n n2_b n2 vss vss nmos_lvt l=20n nfin=2
Nn2bb_p n2_bb n2_b vdd vdd pmos_lvt l=20n nfin=4
Nn2bb_n n2_bb n2_b vss vss nmos_lvt l=20n nfin=4
* clock of n1's loads: ga_b = not((fen and ((n1 and lph_b) or (n2_bb and
* lph))) or frc), ga = not ga_b
Nga_na ga_m n1 ga_l vss nmos_lvt l=20n nfin=16
Nga_nl ga_l lph_b vss vss nmos_lvt l=20n nfin=24
Nga_nf ga_m n2_bb ga_fl vss nmos_lvt l=20n nfin=16
Nga_nh ga_fl lph vss vss nmos_lvt l=20n nfin=24
Nga_nb ga_b fen ga_m vss nmos_lvt l=20n nfin=12
Nga_nc ga_b frc vss vss nmos_lvt l=20n nfin=1
Nga_pl ga_r lph vdd vdd pmos_lvt l=20n nfin=3
Nga_pa ga_p n1 ga_r vdd pmos_lvt l=20n nfin=3
Nga_pm ga_s lph_b vdd vdd pmos_lvt l=20n nfin=3
Nga_pf ga_p n2_bb ga_s vdd pmos_lvt l=20n nfin=3
Nga_pb ga_p fen vdd vdd pmos_lvt l=20n nfin=4
Nga_pc ga_b frc ga_p vdd pmos_lvt l=20n nfin=8
Nga_ip ga ga_b vdd vdd pmos_lvt l=20n nfin=20
Nga_in ga ga_b vss vss nmos_lvt l=20n nfin=20
* clock of n2's loads: gb = (fen and ((not n2 and lph_b) or (not n2_b and
* lph))) or frc, gb_b = not gb
Ngb_pl gb_r lph vdd vdd pmos_lvt l=20n nfin=16
Ngb_pa gb_p n2 gb_r vdd pmos_lvt l=20n nfin=10
Ngb_pm gb_s lph_b vdd vdd pmos_lvt l=20n nfin=16
Ngb_pf gb_p n2_b gb_s vdd pmos_lvt l=20n nfin=10
Ngb_pb gb fen_b gb_p vdd pmos_lvt l=20n nfin=10
Ngb_pc gb frc_b vdd vdd pmos_lvt l=20n nfin=1
Ngb_na gb_t n2 gb_m vss nmos_lvt l=20n nfin=2
Ngb_nl gb_t lph gb_m vss nmos_lvt l=20n nfin=2
Ngb_nf gb n2_b gb_t vss nmos_lvt l=20n nfin=2
Ngb_ng gb lph_b gb_t vss nmos_lvt l=20n nfin=2
Ngb_nb gb fen_b gb_m vss nmos_lvt l=20n nfin=6
Ngb_nc gb_m frc_b vss vss nmos_lvt l=20n nfin=6
Ngb_ip gb_b gb vdd vdd pmos_lvt l=20n nfin=20
Ngb_in gb_b gb vss vss nmos_lvt l=20n nfin=20
* bit 0: d0 = not f0 (three inverters), then for each node a clocked
* inverter q = not d0 and a clocked keeper
Ni1_0_p d1_0 f0 vdd vdd pmos_lvt l=20n nfin=1
Ni1_0_n d1_0 f0 vss vss nmos_lvt l=20n nfin=1
Ni2_0_p d2_0 d1_0 vdd vdd pmos_lvt l=20n nfin=1
Ni2_0_n d2_0 d1_0 vss vss nmos_lvt l=20n nfin=1
Ni3_0_p d0 d2_0 vdd vdd pmos_lvt l=20n nfin=1
Ni3_0_n d0 d2_0 vss vss nmos_lvt l=20n nfin=1
Nta0_dp ta0_p d0 vdd vdd pmos_lvt l=20n nfin=2
Nta0_cp qa0 ga_b ta0_p vdd pmos_lvt l=20n nfin=2
Nta0_cn qa0 ga ta0_n vss nmos_lvt l=20n nfin=2
Nta0_dn ta0_n d0 vss vss nmos_lvt l=20n nfin=2
Nka0_p ka0 qa0 vdd vdd pmos_lvt l=20n nfin=1
Nka0_n ka0 qa0 vss vss nmos_lvt l=20n nfin=1
Nha0_dp ha0_p ka0 vdd vdd pmos_lvt l=20n nfin=2
Nha0_cp qa0 ga ha0_p vdd pmos_lvt l=20n nfin=2
Nha0_cn qa0 ga_b ha0_n vss nmos_lvt l=20n nfin=2
Nha0_dn ha0_n ka0 vss vss nmos_lvt l=20n nfin=2
Ntb0_dp tb0_p d0 vdd vdd pmos_lvt l=20n nfin=2
Ntb0_cp qb0 gb_b tb0_p vdd pmos_lvt l=20n nfin=2
Ntb0_cn qb0 gb tb0_n vss nmos_lvt l=20n nfin=2
Ntb0_dn tb0_n d0 vss vss nmos_lvt l=20n nfin=2
Nkb0_p kb0 qb0 vdd vdd pmos_lvt l=20n nfin=1
Nkb0_n kb0 qb0 vss vss nmos_lvt l=20n nfin=1
Nhb0_dp hb0_p kb0 vdd vdd pmos_lvt l=20n nfin=2
Nhb0_cp qb0 gb hb0_p vdd pmos_lvt l=20n nfin=2
Nhb0_cn qb0 gb_b hb0_n vss nmos_lvt l=20n nfin=2
Nhb0_dn hb0_n kb0 vss vss nmos_lvt l=20n nfin=2
* bit 1: d1 = not f1 (three inverters), then for each node a clocked
* inverter q = not d1 and a clocked keeper
Ni1_1_p d1_1 f1 vdd vdd pmos_lvt l=20n nfin=1
Ni1_1_n d1_1 f1 vss vss nmos_lvt l=20n nfin=1
Ni2_1_p d2_1 d1_1 vdd vdd pmos_lvt l=20n nfin=1
Ni2_1_n d2_1 d1_1 vss vss nmos_lvt l=20n nfin=1
Ni3_1_p d1 d2_1 vdd vdd pmos_lvt l=20n nfin=2
Ni3_1_n d1 d2_1 vss vss nmos_lvt l=20n nfin=2
Nta1_dp ta1_p d1 vdd vdd pmos_lvt l=20n nfin=4
Nta1_cp qa1 ga_b ta1_p vdd pmos_lvt l=20n nfin=4
Nta1_cn qa1 ga ta1_n vss nmos_lvt l=20n nfin=4
Nta1_dn ta1_n d1 vss vss nmos_lvt l=20n nfin=4
Nka1_p ka1 qa1 vdd vdd pmos_lvt l=20n nfin=2
Nka1_n ka1 qa1 vss vss nmos_lvt l=20n nfin=2
Nha1_dp ha1_p ka1 vdd vdd pmos_lvt l=20n nfin=3
Nha1_cp qa1 ga ha1_p vdd pmos_lvt l=20n nfin=3
Nha1_cn qa1 ga_b ha1_n vss nmos_lvt l=20n nfin=3
Nha1_dn ha1_n ka1 vss vss nmos_lvt l=20n nfin=3
Ntb1_dp tb1_p d1 vdd vdd pmos_lvt l=20n nfin=4
Ntb1_cp qb1 gb_b tb1_p vdd pmos_lvt l=20n nfin=4
Ntb1_cn qb1 gb tb1_n vss nmos_lvt l=20n nfin=4
Ntb1_dn tb1_n d1 vss vss nmos_lvt l=20n nfin=4
Nkb1_p kb1 qb1 vdd vdd pmos_lvt l=20n nfin=2
Nkb1_n kb1 qb1 vss vss nmos_lvt l=20n nfin=2
Nhb1_dp hb1_p kb1 vdd vdd pmos_lvt l=20n nfin=3
Nhb1_cp qb1 gb hb1_p vdd pmos_lvt l=20n nfin=3
Nhb1_cn qb1 gb_b hb1_n vss nmos_lvt l=20n nfin=3
Nhb1_dn hb1_n kb1 vss vss nmos_lvt l=20n nfin=3
* bit 2: d2 = not f2 (three inverters), then for each node a clocked
* inverter q = not d2 and a clocked keeper
Ni1_2_p d1_2 f2 vdd vdd pmos_lvt l=20n nfin=1
Ni1_2_n d1_2 f2 vss vss nmos_lvt l=20n nfin=1
Ni2_2_p d2_2 d1_2 vdd vdd pmos_lvt l=20n nfin=2
Ni2_2_n d2_2 d1_2 vss vss nmos_lvt l=20n nfin=2
Ni3_2_p d2 d2_2 vdd vdd pmos_lvt l=20n nfin=4
Ni3_2_n d2 d2_2 vss vss nmos_lvt l=20n nfin=4
Nta2_dp ta2_p d2 vdd vdd pmos_lvt l=20n nfin=8
Nta2_cp qa2 ga_b ta2_p vdd pmos_lvt l=20n nfin=8
Nta2_cn qa2 ga ta2_n vss nmos_lvt l=20n nfin=8
Nta2_dn ta2_n d2 vss vss nmos_lvt l=20n nfin=8
Nka2_p ka2 qa2 vdd vdd pmos_lvt l=20n nfin=3
Nka2_n ka2 qa2 vss vss nmos_lvt l=20n nfin=3
Nha2_dp ha2_p ka2 vdd vdd pmos_lvt l=20n nfin=6
Nha2_cp qa2 ga ha2_p vdd pmos_lvt l=20n nfin=6
Nha2_cn qa2 ga_b ha2_n vss nmos_lvt l=20n nfin=6
Nha2_dn ha2_n ka2 vss vss nmos_lvt l=20n nfin=6
Ntb2_dp tb2_p d2 vdd vdd pmos_lvt l=20n nfin=8
Ntb2_cp qb2 gb_b tb2_p vdd pmos_lvt l=20n nfin=8
Ntb2_cn qb2 gb tb2_n vss nmos_lvt l=20n nfin=8
Ntb2_dn tb2_n d2 vss vss nmos_lvt l=20n nfin=8
Nkb2_p kb2 qb2 vdd vdd pmos_lvt l=20n nfin=3
Nkb2_n kb2 qb2 vss vss nmos_lvt l=20n nfin=3
Nhb2_dp hb2_p kb2 vdd vdd pmos_lvt l=20n nfin=6
Nhb2_cp qb2 gb hb2_p vdd pmos_lvt l=20n nfin=6
Nhb2_cn qb2 gb_b hb2_n vss nmos_lvt l=20n nfin=6
Nhb2_dn hb2_n kb2 vss vss nmos_lvt l=20n nfin=6
* bit 3: d3 = not f3 (three inverters), then for each node a clocked
* inverter q = not d3 and a clocked keeper
Ni1_3_p d1_3 f3 vdd vdd pmos_lvt l=20n nfin=1
Ni1_3_n d1_3 f3 vss vss nmos_lvt l=20n nfin=1
Ni2_3_p d2_3 d1_3 vdd vdd pmos_lvt l=20n nfin=4
Ni2_3_n d2_3 d1_3 vss vss nmos_lvt l=20n nfin=4
Ni3_3_p d3 d2_3 vdd vdd pmos_lvt l=20n nfin=8
Ni3_3_n d3 d2_3 vss vss nmos_lvt l=20n nfin=8
Nta3_dp ta3_p d3 vdd vdd pmos_lvt l=20n nfin=16
Nta3_cp qa3 ga_b ta3_p vdd pmos_lvt l=20n nfin=16
Nta3_cn qa3 ga ta3_n vss nmos_lvt l=20n nfin=16
Nta3_dn ta3_n d3 vss vss nmos_lvt l=20n nfin=16
Nka3_p ka3 qa3 vdd vdd pmos_lvt l=20n nfin=6
Nka3_n ka3 qa3 vss vss nmos_lvt l=20n nfin=6
Nha3_dp ha3_p ka3 vdd vdd pmos_lvt l=20n nfin=12
Nha3_cp qa3 ga ha3_p vdd pmos_lvt l=20n nfin=12
Nha3_cn qa3 ga_b ha3_n vss nmos_lvt l=20n nfin=12
Nha3_dn ha3_n ka3 vss vss nmos_lvt l=20n nfin=12
Ntb3_dp tb3_p d3 vdd vdd pmos_lvt l=20n nfin=16
Ntb3_cp qb3 gb_b tb3_p vdd pmos_lvt l=20n nfin=16
Ntb3_cn qb3 gb tb3_n vss nmos_lvt l=20n nfin=16
Ntb3_dn tb3_n d3 vss vss nmos_lvt l=20n nfin=16
Nkb3_p kb3 qb3 vdd vdd pmos_lvt l=20n nfin=6
Nkb3_n kb3 qb3 vss vss nmos_lvt l=20n nfin=6
Nhb3_dp hb3_p kb3 vdd vdd pmos_lvt l=20n nfin=12
Nhb3_cp qb3 gb hb3_p vdd pmos_lvt l=20n nfin=12
Nhb3_cn qb3 gb_b hb3_n vss nmos_lvt l=20n nfin=12
Nhb3_dn hb3_n kb3 vss vss nmos_lvt l=20n nfin=12
* estimated wire loads on every driven net
Cw_fen_b fen_b vss {0.15f*wire_scale*cscale}
Cw_frc_b frc_b vss {0.15f*wire_scale*cscale}
Cw_ga_m ga_m vss {0.15f*wire_scale*cscale}
Cw_ga_p ga_p vss {0.15f*wire_scale*cscale}
Cw_ga_b ga_b vss {0.15f*wire_scale*cscale}
Cw_ga ga vss {0.15f*wire_scale*cscale}
Cw_gb_p gb_p vss {0.15f*wire_scale*cscale}
Cw_gb_m gb_m vss {0.15f*wire_scale*cscale}
Cw_gb gb vss {0.15f*wire_scale*cscale}
Cw_gb_b gb_b vss {0.15f*wire_scale*cscale}
Cw_d1_0 d1_0 vss {0.15f*wire_scale*cscale}
Cw_d2_0 d2_0 vss {0.15f*wire_scale*cscale}
Cw_d0 d0 vss {0.15f*wire_scale*cscale}
Cw_ta0_p ta0_p vss {0.15f*wire_scale*cscale}
Cw_ta0_n ta0_n vss {0.15f*wire_scale*cscale}
Cw_ka0 ka0 vss {0.15f*wire_scale*cscale}
Cw_ha0_p ha0_p vss {0.15f*wire_scale*cscale}
Cw_ha0_n ha0_n vss {0.15f*wire_scale*cscale}
Cw_qa0 qa0 vss {0.15f*wire_scale*cscale}
Cw_tb0_p tb0_p vss {0.15f*wire_scale*cscale}
Cw_tb0_n tb0_n vss {0.15f*wire_scale*cscale}
Cw_kb0 kb0 vss {0.15f*wire_scale*cscale}
Cw_hb0_p hb0_p vss {0.15f*wire_scale*cscale}
Cw_hb0_n hb0_n vss {0.15f*wire_scale*cscale}
Cw_qb0 qb0 vss {0.15f*wire_scale*cscale}
Cw_d1_1 d1_1 vss {0.15f*wire_scale*cscale}
Cw_d2_1 d2_1 vss {0.15f*wire_scale*cscale}
Cw_d1 d1 vss {0.15f*wire_scale*cscale}
Cw_ta1_p ta1_p vss {0.15f*wire_scale*cscale}
Cw_ta1_n ta1_n vss {0.15f*wire_scale*cscale}
Cw_ka1 ka1 vss {0.15f*wire_scale*cscale}
Cw_ha1_p ha1_p vss {0.15f*wire_scale*cscale}
Cw_ha1_n ha1_n vss {0.15f*wire_scale*cscale}
Cw_qa1 qa1 vss {0.15f*wire_scale*cscale}
Cw_tb1_p tb1_p vss {0.15f*wire_scale*cscale}
Cw_tb1_n tb1_n vss {0.15f*wire_scale*cscale}
Cw_kb1 kb1 vss {0.15f*wire_scale*cscale}
Cw_hb1_p hb1_p vss {0.15f*wire_scale*cscale}
Cw_hb1_n hb1_n vss {0.15f*wire_scale*cscale}
Cw_qb1 qb1 vss {0.15f*wire_scale*cscale}
Cw_d1_2 d1_2 vss {0.15f*wire_scale*cscale}
Cw_d2_2 d2_2 vss {0.15f*wire_scale*cscale}
Cw_d2 d2 vss {0.15f*wire_scale*cscale}
Cw_ta2_p ta2_p vss {0.15f*wire_scale*cscale}
Cw_ta2_n ta2_n vss {0.15f*wire_scale*cscale}
Cw_ka2 ka2 vss {0.15f*wire_scale*cscale}
Cw_ha2_p ha2_p vss {0.15f*wire_scale*cscale}
Cw_ha2_n ha2_n vss {0.15f*wire_scale*cscale}
Cw_qa2 qa2 vss {0.15f*wire_scale*cscale}
Cw_tb2_p tb2_p vss {0.15f*wire_scale*cscale}
Cw_tb2_n tb2_n vss {0.15f*wire_scale*cscale}
Cw_kb2 kb2 vss {0.15f*wire_scale*cscale}
Cw_hb2_p hb2_p vss {0.15f*wire_scale*cscale}
Cw_hb2_n hb2_n vss {0.15f*wire_scale*cscale}
Cw_qb2 qb2 vss {0.15f*wire_scale*cscale}
Cw_d1_3 d1_3 vss {0.15f*wire_scale*cscale}
Cw_d2_3 d2_3 vss {0.15f*wire_scale*cscale}
Cw_d3 d3 vss {0.15f*wire_scale*cscale}
Cw_ta3_p ta3_p vss {0.15f*wire_scale*cscale}
Cw_ta3_n ta3_n vss {0.15f*wire_scale*cscale}
Cw_ka3 ka3 vss {0.15f*wire_scale*cscale}
Cw_ha3_p ha3_p vss {0.15f*wire_scale*cscale}
Cw_ha3_n ha3_n vss {0.15f*wire_scale*cscale}
Cw_qa3 qa3 vss {0.15f*wire_scale*cscale}
Cw_tb3_p tb3_p vss {0.15f*wire_scale*cscale}
Cw_tb3_n tb3_n vss {0.15f*wire_scale*cscale}
Cw_kb3 kb3 vss {0.15f*wire_scale*cscale}
Cw_hb3_p hb3_p vss {0.15f*wire_scale*cscale}
Cw_hb3_n hb3_n vss {0.15f*wire_scale*cscale}
Cw_qb3 qb3 vss {0.15f*wire_scale*cscale}
Cw_lph_b lph_b vss {0.15f*wire_scale*cscale}
Cw_n2_b n2_b vss {0.15f*wire_scale*cscale}
Cw_n2_bb n2_bb vss {0.15f*wire_scale*cscale}
Cw_ga_l ga_l vss {0.15f*wire_scale*cscale}
Cw_ga_fl ga_fl vss {0.15f*wire_scale*cscale}
Cw_ga_r ga_r vss {0.15f*wire_scale*cscale}
Cw_ga_s ga_s vss {0.15f*wire_scale*cscale}
Cw_gb_r gb_r vss {0.15f*wire_scale*cscale}
Cw_gb_s gb_s vss {0.15f*wire_scale*cscale}
Cw_gb_t gb_t vss {0.15f*wire_scale*cscale}
.ends fine_land
