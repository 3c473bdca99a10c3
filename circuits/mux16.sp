* mux16: pseudo-NMOS 16:1 tap multiplexer with tracking sections and its select landing latches
*
* Ports (subcircuit order):
*   in0 .. in15  input   taps of the coarse line (clock edges); in<k> = t(k+1)
*   s0 .. s3     input   Gray-ordered select from the logic, s0 the LSB: in<k>
*                        is selected when {s3,s2,s1,s0} = k ^ (k >> 1), so that
*                        a step of one tap changes one select bit (digital
*                        levels; the logic changes them only after clk_log rises)
*   clk_log      input   the logic clock: a select change lands only while it
*                        is low (see landing)
*   rst_n        input   active-low reset: while low the landing latches are
*                        transparent, so that the selects are defined from the
*                        operating point on; static benches tie it low
*   out          output  out = in[s], same polarity (drives a fine_line input)
*   vdd          supply
*   vss          supply
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner, and a select update triggered by the multiplexer's own output
* edge):
* - Gray code in sections: tap k sits in section j = k / 4 at position
*   c = (k ^ (k >> 1)) mod 4, the code's bits {s1,s0}; the section is the
*   code's bits {s3,s2}.  A step of one tap inside a section changes the
*   position only; a step across a section boundary (3|4, 7|8, 11|12)
*   changes the section only and keeps the position (c = 2, 0, 2).
* - Tracking sections: every section selects the tap at the landed position
*   (one position latch p<c> drives the select device of position c in all
*   four sections), so every section node y<j> = not in[k] follows its own
*   tap, the selected section's and the three others'.  Which section reaches
*   out is set in the combiner by four section enables sen_b<j> (low =
*   section j reaches out).  On a step across a section boundary the new
*   section's node is already low when the select changes, so the output's
*   fall comes from a node that has swung in full (before, the new section's
*   node started from vdd at the landing and had not discharged when the new
*   tap fell: a pulse 10 to 20 ps short on steps down,
*   docs/failures/mux_section_handover.md).
* - Decoder, static CMOS, settles while landing is disabled: sec<j> = nor of
*   {s3,s2} in the polarities of Gray pair j (00, 01, 11, 10 for j = 0..3),
*   pos_b<c> = nand of {s1,s0} = c.
* - Landing latches: four position latches p<c> = not pos_b<c> and four
*   section latches sen_b<j> = not sec<j>, clocked inverters transparent
*   while g is high (pull-up through g_b, pull-down through g), each held by
*   a weak always-on keeper (two series nfin 1 devices, no clock load, which
*   the clocked inverter overrides).  The section latch's pull-down (nfin 8)
*   is stronger than its pull-up (nfin 4), so that on a step across sections
*   the new section's enable falls (make) before the old one's rises
*   (break), although g_b, on the pull-ups, comes one inverter before g: for
*   that instant both sections reach out, whose nodes are both low, and out
*   stays high; with the break first out would fall through the combiner's
*   bypass devices.  On a step inside a section the new position rises
*   through g_b and the old one falls through g: both stacks of the one node
*   are on for a moment (not measured: the mux bench's steps cross sections).
* - Landing clock: g_b = not((ck and en_all) or rst), g = not g_b, where ck is
*   a second combiner, a copy of out that drives the landing clock only (out
*   drives the fine line and the enable flop alone); the latches open on the
*   rising edge of this multiplexer's own output, in the high level of the
*   selected tap, and close at its fall.  en_all = not clk_log and en_h,
*   where en_h is a master-slave flop on out (master transparent while out
*   is high, slave while it is low), both latches cleared while clk_log is
*   high.  So the enable falls at once when clk_log rises (the landed code
*   already equals the logic's, whose codes change only after that rise) and
*   rises only in a low phase of out after a high phase of out with clk_log
*   low: the first rising edge of out after that lands the code, never in
*   the middle of a high phase, and a clk_log edge near an edge of out only
*   moves the landing by a cycle (the flop resolves in a half cycle).
*   fine_land takes the same decision again from out (its mo pin), so that
*   the fine code lands on the same pulse.
* - A step up across sections in the slow bands: the new tap rises tau after
*   the old one and the new section's node falls one section delay later
*   (about 15 ps at tt_0p70V_25C -20 C, 24 ps at ss_0p665V_105C 105 C); in
*   band 7 the change comes about when that node falls, and out, whose
*   pull-up moves to the new section at the change, rises to about 60% of
*   vdd, holds or dips by a few per cent there for 5 to 30 ps and then rises
*   on (mux bench, bands 0, 1, 2, 7 in bare ngspice); the fine line's
*   output edge on that pulse moved by at most 2 ps against the same tap's
*   and code's edge on the pulse before.  With doubled wires at
*   tt_0p70V_25C 105 C the same step breaks out (two rising edges), and a
*   faster landing did so with single wires: open
*   (docs/failures/mux_tracking_handover_dip.md).
* - Section j: node y<j> with a pmos pull-up (two nfin 1 in series, always
*   on) and four pull-down stacks, select nmos on top (gate p<c>) and data
*   nmos at the bottom (gate in<k>), as in the reference; the select on top
*   keeps the other taps' edges off y<j>.
* - Combiner: out = not(and over j of (y<j> or sen_b<j>)): four pull-up
*   branches, pmos sen_b<j> from vdd in series with pmos y<j> to out, and
*   two pull-down stacks in opposite order (so that each section sits once
*   near out and once near vss), each level an nmos on y<j> in parallel with
*   a bypass nmos on sen_b<j>, which conducts for a section that is not
*   enabled.  The clock combiner ck is the same function, one stack.
*
* Sizes and their reasons:
* - Data nmos nfin 2: the load budget of a tap (16 saff, two muxes and the next
*   cell load every tap).
* - Select nmos nfin 3 and the series pull-up (ratio): low level of the active
*   node under 0.15 vdd at every corner (0.114 vdd at ss 0.665 V 105 C, 0.136
*   vdd at ff -20 C, from the cell bench of the multiplexer before the landing
*   latches; the ratio is unchanged).
* - Combiner: pull-up pmos sen_b<j> nfin 4 in series with pmos y<j> nfin 4,
*   the drive of the former nand's single pmos nfin 2; pull-down nmos y<j>
*   nfin 3 as before, bypass nmos nfin 2 (it carries the fall of out for the
*   three other sections, in parallel with their own y<j> device).
* - Clock combiner: pmos nfin 4 + 4 per branch, nmos nfin 2 in one stack.
*   With one stack the section nearest ck lands earlier: from section 1
*   about 4 ps after section 0 at ss_0p665V_105C (105 C); two stacks of nfin
*   1 in opposite order removed that but made the landing 6 ps later there
*   (mux bench, bands 0, 1, 2 and 7 in bare ngspice: 66.8 against 60.8 ps in
*   band 0's step up, with bypass nfin 3).
* - Landing clock: aoi nmos nfin 8, pmos 4, inverter nfin 8: g_b drives the
*   eight latches' pull-up clock devices (28 fins) and the inverter, g their
*   pull-down clock devices (44 fins).  A larger aoi (10/5) with the clock
*   combiner in two stacks was 5.5 ps slower at ss 105 C in those runs; a
*   landing clock of one gate from the section nodes (three pmos in series)
*   was 2 to 5 ps faster there but made the glitch above.
* - Position latches: clock nfin 3, data 4, into the four select devices of
*   their position (12 fins).
* - Section latches: pull-down nfin 8, pull-up nfin 4, into the combiners
*   (bypass 2 + 2, pmos 4, clock combiner 4 + 2: 14 fins).  The make comes
*   1.1 to 1.5 ps before the break at tt_0p70V_25C, 1.7 to 2.4 ps at
*   ss_0p665V_105C and 0.6 to 1.0 ps at ff_0p735V_m20C (mux bench, every
*   band and step, crossings of vdd/2, both temperatures, single wires; the
*   runs named below).  With the pull-down 6 and the pull-up 3 the make came
*   5 to 6 ps first at ss 105 C and the break, the rule's end, 3 ps later.
* - Enable flop and decoder at the least size: off the landing path.
* - Data delay (mux bench, band 0's first pulse, rise / fall, from the old
*   tap): 36.1 / 34.7 ps at tt_0p70V_25C -20 C, 39.9 / 40.1 ps at 105 C;
*   45.6 / 44.2 and 50.3 / 49.7 ps at ss_0p665V_105C (-20 / 105 C); 29.8 /
*   29.1 and 33.2 / 32.4 ps at ff_0p735V_m20C (against 34.8 .. 35.3 / 30.5
*   .. 31.4 ps given at tt_0p70V_25C for the one-hot landing latches).  The
*   loop cancels it (both paths carry it, docs/design.md).
*
* Landing time and the timing rule: the select change must land while the
* old and the new tap stand at the same level (row mux_rule).  Measured on
* the mux bench (benches/mux.sp), whose steps cross the boundary between
* sections 0 and 1, as the time from the old tap's rising edge to the
* section enables' change (the first of the two; the second 0.6 to 2.4 ps
* later): 41.9 to 50.2 ps at tt_0p70V_25C -20 C, 47.5 to 56.1 ps at 105 C;
* 56.2 to 64.5 and 60.7 to 72.4 ps at ss_0p665V_105C (-20 / 105 C); 33.7 to
* 40.9 and 37.3 to 45.5 ps at ff_0p735V_m20C, over bands and steps (mux
* bench, `signoff sim signoff/loquart.toml mux --corner CORNER --at
* temp=T`).  At the slow corner that is past the window's end of a step down
* at the 200 ps clamp; the change comes 5 to 10 ps later than the one-hot
* latches' last select line (rule margins 5.4 to 9.6 ps smaller)
* (docs/failures/mux_rule_landing_late.md).  Steps inside a section are not
* measured by the mux bench.
*
* Device count: select complements 8, decoder 32, landing enable 32, landing
* clock 10, position latches 40, section latches 40, sections 40, combiner
* 24, clock combiner 16 = 242.
.subckt mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 s0 s1 s2 s3 clk_log rst_n out vdd vss
* ---- device lines: scripts/gen_landing.tcl mux16 (generated, do not edit) ----
* select complements
Ninv_s0_p s0_b s0 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s0_n s0_b s0 vss vss nmos_lvt l=20n nfin=1
Ninv_s1_p s1_b s1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s1_n s1_b s1 vss vss nmos_lvt l=20n nfin=1
Ninv_s2_p s2_b s2 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s2_n s2_b s2 vss vss nmos_lvt l=20n nfin=1
Ninv_s3_p s3_b s3 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s3_n s3_b s3 vss vss nmos_lvt l=20n nfin=1
* section decode, active high: sec<j> = nor of {s3,s2} in the polarities
* of Gray pair j (00, 01, 11, 10 for j = 0..3)
Nnor_sec0_pa nor_sec0_m s3 vdd vdd pmos_lvt l=20n nfin=2
Nnor_sec0_pb sec0 s2 nor_sec0_m vdd pmos_lvt l=20n nfin=2
Nnor_sec0_na sec0 s3 vss vss nmos_lvt l=20n nfin=1
Nnor_sec0_nb sec0 s2 vss vss nmos_lvt l=20n nfin=1
Nnor_sec1_pa nor_sec1_m s3 vdd vdd pmos_lvt l=20n nfin=2
Nnor_sec1_pb sec1 s2_b nor_sec1_m vdd pmos_lvt l=20n nfin=2
Nnor_sec1_na sec1 s3 vss vss nmos_lvt l=20n nfin=1
Nnor_sec1_nb sec1 s2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sec2_pa nor_sec2_m s3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sec2_pb sec2 s2_b nor_sec2_m vdd pmos_lvt l=20n nfin=2
Nnor_sec2_na sec2 s3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sec2_nb sec2 s2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sec3_pa nor_sec3_m s3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sec3_pb sec3 s2 nor_sec3_m vdd pmos_lvt l=20n nfin=2
Nnor_sec3_na sec3 s3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sec3_nb sec3 s2 vss vss nmos_lvt l=20n nfin=1
* position decode, active low: pos_b<c> = nand of {s1,s0} = c
Nnand_pos0_pa pos_b0 s1_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos0_pb pos_b0 s0_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos0_na pos_b0 s1_b nand_pos0_m vss nmos_lvt l=20n nfin=2
Nnand_pos0_nb nand_pos0_m s0_b vss vss nmos_lvt l=20n nfin=2
Nnand_pos1_pa pos_b1 s1_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos1_pb pos_b1 s0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos1_na pos_b1 s1_b nand_pos1_m vss nmos_lvt l=20n nfin=2
Nnand_pos1_nb nand_pos1_m s0 vss vss nmos_lvt l=20n nfin=2
Nnand_pos2_pa pos_b2 s1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos2_pb pos_b2 s0_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos2_na pos_b2 s1 nand_pos2_m vss nmos_lvt l=20n nfin=2
Nnand_pos2_nb nand_pos2_m s0_b vss vss nmos_lvt l=20n nfin=2
Nnand_pos3_pa pos_b3 s1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos3_pb pos_b3 s0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_pos3_na pos_b3 s1 nand_pos3_m vss nmos_lvt l=20n nfin=2
Nnand_pos3_nb nand_pos3_m s0 vss vss nmos_lvt l=20n nfin=2
* landing enable: a master-slave flop, master transparent while out is
* high, slave while it is low, both cleared while clk_log is high, so
* that the enable rises only in a low phase of out, after a high phase
* with clk_log low; en_all = nor(clk_log, en_h_b) falls at clk_log's rise
Ninv_cl_p clk_log_b clk_log vdd vdd pmos_lvt l=20n nfin=1
Ninv_cl_n clk_log_b clk_log vss vss nmos_lvt l=20n nfin=1
Ninv_ck_p out_b out vdd vdd pmos_lvt l=20n nfin=1
Ninv_ck_n out_b out vss vss nmos_lvt l=20n nfin=1
Nms_pc ms_pm out_b vdd vdd pmos_lvt l=20n nfin=1
Nms_pd ms_b clk_log_b ms_pm vdd pmos_lvt l=20n nfin=1
Nms_nd ms_b clk_log_b ms_nm vss nmos_lvt l=20n nfin=1
Nms_nc ms_nm out mclr_m vss nmos_lvt l=20n nfin=1
Nms_kp ms ms_b vdd vdd pmos_lvt l=20n nfin=1
Nms_kn ms ms_b vss vss nmos_lvt l=20n nfin=1
Nms_fpc ms_fpm out vdd vdd pmos_lvt l=20n nfin=1
Nms_fpd ms_b ms ms_fpm vdd pmos_lvt l=20n nfin=1
Nms_fnd ms_b ms ms_fnm vss nmos_lvt l=20n nfin=1
Nms_fnc ms_fnm out_b mclr_m vss nmos_lvt l=20n nfin=1
Nms_clrn mclr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nms_clrp ms_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_pc sl_pm out vdd vdd pmos_lvt l=20n nfin=1
Nsl_pd en_h_b ms sl_pm vdd pmos_lvt l=20n nfin=1
Nsl_nd en_h_b ms sl_nm vss nmos_lvt l=20n nfin=1
Nsl_nc sl_nm out_b clr_m vss nmos_lvt l=20n nfin=1
Nsl_kp en_h en_h_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_kn en_h en_h_b vss vss nmos_lvt l=20n nfin=1
Nsl_fpc sl_fpm out_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_fpd en_h_b en_h sl_fpm vdd pmos_lvt l=20n nfin=1
Nsl_fnd en_h_b en_h sl_fnm vss nmos_lvt l=20n nfin=1
Nsl_fnc sl_fnm out clr_m vss nmos_lvt l=20n nfin=1
Nsl_clrn clr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nsl_clrp en_h_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nnor_en_pa nor_en_m clk_log vdd vdd pmos_lvt l=20n nfin=2
Nnor_en_pb en_all en_h_b nor_en_m vdd pmos_lvt l=20n nfin=2
Nnor_en_na en_all clk_log vss vss nmos_lvt l=20n nfin=1
Nnor_en_nb en_all en_h_b vss vss nmos_lvt l=20n nfin=1
* landing clock: g_b = not((ck and en_all) or rst), rst = not rst_n; g = not g_b
Ninv_rst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Ninv_rst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Naoi_na g_b ck aoi_m vss nmos_lvt l=20n nfin=8
Naoi_nb aoi_m en_all vss vss nmos_lvt l=20n nfin=8
Naoi_nc g_b rst vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_p ck vdd vdd pmos_lvt l=20n nfin=4
Naoi_pb aoi_p en_all vdd vdd pmos_lvt l=20n nfin=4
Naoi_pc g_b rst aoi_p vdd pmos_lvt l=20n nfin=4
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=8
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=8
* position latches, transparent while g is high: p<c> = not pos_b<c>
* drives the select devices of position c in every section
Nlp0_pc lp0_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nlp0_pd p0 pos_b0 lp0_pm vdd pmos_lvt l=20n nfin=4
Nlp0_nd p0 pos_b0 lp0_nm vss nmos_lvt l=20n nfin=4
Nlp0_nc lp0_nm g vss vss nmos_lvt l=20n nfin=3
Nlp0_kp p0_k p0 vdd vdd pmos_lvt l=20n nfin=1
Nlp0_kn p0_k p0 vss vss nmos_lvt l=20n nfin=1
Nlp0_fpc lp0_fpm p0_k vdd vdd pmos_lvt l=20n nfin=1
Nlp0_fpd p0 p0_k lp0_fpm vdd pmos_lvt l=20n nfin=1
Nlp0_fnd p0 p0_k lp0_fnm vss nmos_lvt l=20n nfin=1
Nlp0_fnc lp0_fnm p0_k vss vss nmos_lvt l=20n nfin=1
Nlp1_pc lp1_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nlp1_pd p1 pos_b1 lp1_pm vdd pmos_lvt l=20n nfin=4
Nlp1_nd p1 pos_b1 lp1_nm vss nmos_lvt l=20n nfin=4
Nlp1_nc lp1_nm g vss vss nmos_lvt l=20n nfin=3
Nlp1_kp p1_k p1 vdd vdd pmos_lvt l=20n nfin=1
Nlp1_kn p1_k p1 vss vss nmos_lvt l=20n nfin=1
Nlp1_fpc lp1_fpm p1_k vdd vdd pmos_lvt l=20n nfin=1
Nlp1_fpd p1 p1_k lp1_fpm vdd pmos_lvt l=20n nfin=1
Nlp1_fnd p1 p1_k lp1_fnm vss nmos_lvt l=20n nfin=1
Nlp1_fnc lp1_fnm p1_k vss vss nmos_lvt l=20n nfin=1
Nlp2_pc lp2_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nlp2_pd p2 pos_b2 lp2_pm vdd pmos_lvt l=20n nfin=4
Nlp2_nd p2 pos_b2 lp2_nm vss nmos_lvt l=20n nfin=4
Nlp2_nc lp2_nm g vss vss nmos_lvt l=20n nfin=3
Nlp2_kp p2_k p2 vdd vdd pmos_lvt l=20n nfin=1
Nlp2_kn p2_k p2 vss vss nmos_lvt l=20n nfin=1
Nlp2_fpc lp2_fpm p2_k vdd vdd pmos_lvt l=20n nfin=1
Nlp2_fpd p2 p2_k lp2_fpm vdd pmos_lvt l=20n nfin=1
Nlp2_fnd p2 p2_k lp2_fnm vss nmos_lvt l=20n nfin=1
Nlp2_fnc lp2_fnm p2_k vss vss nmos_lvt l=20n nfin=1
Nlp3_pc lp3_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nlp3_pd p3 pos_b3 lp3_pm vdd pmos_lvt l=20n nfin=4
Nlp3_nd p3 pos_b3 lp3_nm vss nmos_lvt l=20n nfin=4
Nlp3_nc lp3_nm g vss vss nmos_lvt l=20n nfin=3
Nlp3_kp p3_k p3 vdd vdd pmos_lvt l=20n nfin=1
Nlp3_kn p3_k p3 vss vss nmos_lvt l=20n nfin=1
Nlp3_fpc lp3_fpm p3_k vdd vdd pmos_lvt l=20n nfin=1
Nlp3_fpd p3 p3_k lp3_fpm vdd pmos_lvt l=20n nfin=1
Nlp3_fnd p3 p3_k lp3_fnm vss nmos_lvt l=20n nfin=1
Nlp3_fnc lp3_fnm p3_k vss vss nmos_lvt l=20n nfin=1
* section latches, transparent while g is high: sen_b<j> = not sec<j>,
* low = section j reaches out; pull-down (g, nmos) stronger than pull-up
* (g_b, pmos), so that the new section is enabled before the old one is
* released
Nls0_pc ls0_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nls0_pd sen_b0 sec0 ls0_pm vdd pmos_lvt l=20n nfin=4
Nls0_nd sen_b0 sec0 ls0_nm vss nmos_lvt l=20n nfin=8
Nls0_nc ls0_nm g vss vss nmos_lvt l=20n nfin=8
Nls0_kp sen0 sen_b0 vdd vdd pmos_lvt l=20n nfin=1
Nls0_kn sen0 sen_b0 vss vss nmos_lvt l=20n nfin=1
Nls0_fpc ls0_fpm sen0 vdd vdd pmos_lvt l=20n nfin=1
Nls0_fpd sen_b0 sen0 ls0_fpm vdd pmos_lvt l=20n nfin=1
Nls0_fnd sen_b0 sen0 ls0_fnm vss nmos_lvt l=20n nfin=1
Nls0_fnc ls0_fnm sen0 vss vss nmos_lvt l=20n nfin=1
Nls1_pc ls1_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nls1_pd sen_b1 sec1 ls1_pm vdd pmos_lvt l=20n nfin=4
Nls1_nd sen_b1 sec1 ls1_nm vss nmos_lvt l=20n nfin=8
Nls1_nc ls1_nm g vss vss nmos_lvt l=20n nfin=8
Nls1_kp sen1 sen_b1 vdd vdd pmos_lvt l=20n nfin=1
Nls1_kn sen1 sen_b1 vss vss nmos_lvt l=20n nfin=1
Nls1_fpc ls1_fpm sen1 vdd vdd pmos_lvt l=20n nfin=1
Nls1_fpd sen_b1 sen1 ls1_fpm vdd pmos_lvt l=20n nfin=1
Nls1_fnd sen_b1 sen1 ls1_fnm vss nmos_lvt l=20n nfin=1
Nls1_fnc ls1_fnm sen1 vss vss nmos_lvt l=20n nfin=1
Nls2_pc ls2_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nls2_pd sen_b2 sec2 ls2_pm vdd pmos_lvt l=20n nfin=4
Nls2_nd sen_b2 sec2 ls2_nm vss nmos_lvt l=20n nfin=8
Nls2_nc ls2_nm g vss vss nmos_lvt l=20n nfin=8
Nls2_kp sen2 sen_b2 vdd vdd pmos_lvt l=20n nfin=1
Nls2_kn sen2 sen_b2 vss vss nmos_lvt l=20n nfin=1
Nls2_fpc ls2_fpm sen2 vdd vdd pmos_lvt l=20n nfin=1
Nls2_fpd sen_b2 sen2 ls2_fpm vdd pmos_lvt l=20n nfin=1
Nls2_fnd sen_b2 sen2 ls2_fnm vss nmos_lvt l=20n nfin=1
Nls2_fnc ls2_fnm sen2 vss vss nmos_lvt l=20n nfin=1
Nls3_pc ls3_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nls3_pd sen_b3 sec3 ls3_pm vdd pmos_lvt l=20n nfin=4
Nls3_nd sen_b3 sec3 ls3_nm vss nmos_lvt l=20n nfin=8
Nls3_nc ls3_nm g vss vss nmos_lvt l=20n nfin=8
Nls3_kp sen3 sen_b3 vdd vdd pmos_lvt l=20n nfin=1
Nls3_kn sen3 sen_b3 vss vss nmos_lvt l=20n nfin=1
Nls3_fpc ls3_fpm sen3 vdd vdd pmos_lvt l=20n nfin=1
Nls3_fpd sen_b3 sen3 ls3_fpm vdd pmos_lvt l=20n nfin=1
Nls3_fnd sen_b3 sen3 ls3_fnm vss nmos_lvt l=20n nfin=1
Nls3_fnc ls3_fnm sen3 vss vss nmos_lvt l=20n nfin=1
* section 0: in0 .. in3 onto y0 (y0 = not in[k] of the tap k at the landed position)
Npu0_a pu0 vss vdd vdd pmos_lvt l=20n nfin=1
Npu0_b y0 vss pu0 vdd pmos_lvt l=20n nfin=1
Nsel0 y0 p0 st0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y0 p1 st1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y0 p3 st2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y0 p2 st3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
* section 1: in4 .. in7 onto y1 (y1 = not in[k] of the tap k at the landed position)
Npu1_a pu1 vss vdd vdd pmos_lvt l=20n nfin=1
Npu1_b y1 vss pu1 vdd pmos_lvt l=20n nfin=1
Nsel4 y1 p2 st4 vss nmos_lvt l=20n nfin=3
Ndat4 st4 in4 vss vss nmos_lvt l=20n nfin=2
Nsel5 y1 p3 st5 vss nmos_lvt l=20n nfin=3
Ndat5 st5 in5 vss vss nmos_lvt l=20n nfin=2
Nsel6 y1 p1 st6 vss nmos_lvt l=20n nfin=3
Ndat6 st6 in6 vss vss nmos_lvt l=20n nfin=2
Nsel7 y1 p0 st7 vss nmos_lvt l=20n nfin=3
Ndat7 st7 in7 vss vss nmos_lvt l=20n nfin=2
* section 2: in8 .. in11 onto y2 (y2 = not in[k] of the tap k at the landed position)
Npu2_a pu2 vss vdd vdd pmos_lvt l=20n nfin=1
Npu2_b y2 vss pu2 vdd pmos_lvt l=20n nfin=1
Nsel8 y2 p0 st8 vss nmos_lvt l=20n nfin=3
Ndat8 st8 in8 vss vss nmos_lvt l=20n nfin=2
Nsel9 y2 p1 st9 vss nmos_lvt l=20n nfin=3
Ndat9 st9 in9 vss vss nmos_lvt l=20n nfin=2
Nsel10 y2 p3 st10 vss nmos_lvt l=20n nfin=3
Ndat10 st10 in10 vss vss nmos_lvt l=20n nfin=2
Nsel11 y2 p2 st11 vss nmos_lvt l=20n nfin=3
Ndat11 st11 in11 vss vss nmos_lvt l=20n nfin=2
* section 3: in12 .. in15 onto y3 (y3 = not in[k] of the tap k at the landed position)
Npu3_a pu3 vss vdd vdd pmos_lvt l=20n nfin=1
Npu3_b y3 vss pu3 vdd pmos_lvt l=20n nfin=1
Nsel12 y3 p2 st12 vss nmos_lvt l=20n nfin=3
Ndat12 st12 in12 vss vss nmos_lvt l=20n nfin=2
Nsel13 y3 p3 st13 vss nmos_lvt l=20n nfin=3
Ndat13 st13 in13 vss vss nmos_lvt l=20n nfin=2
Nsel14 y3 p1 st14 vss nmos_lvt l=20n nfin=3
Ndat14 st14 in14 vss vss nmos_lvt l=20n nfin=2
Nsel15 y3 p0 st15 vss nmos_lvt l=20n nfin=3
Ndat15 st15 in15 vss vss nmos_lvt l=20n nfin=2
* combiner: out = not(and over j of (y<j> or sen_b<j>)); two pull-down
* stacks in opposite order, each level y<j> in parallel with sen_b<j>
Ncmb_pe0 cmb_m0 sen_b0 vdd vdd pmos_lvt l=20n nfin=4
Ncmb_py0 out y0 cmb_m0 vdd pmos_lvt l=20n nfin=4
Ncmb_pe1 cmb_m1 sen_b1 vdd vdd pmos_lvt l=20n nfin=4
Ncmb_py1 out y1 cmb_m1 vdd pmos_lvt l=20n nfin=4
Ncmb_pe2 cmb_m2 sen_b2 vdd vdd pmos_lvt l=20n nfin=4
Ncmb_py2 out y2 cmb_m2 vdd pmos_lvt l=20n nfin=4
Ncmb_pe3 cmb_m3 sen_b3 vdd vdd pmos_lvt l=20n nfin=4
Ncmb_py3 out y3 cmb_m3 vdd pmos_lvt l=20n nfin=4
Ncmb_ay0 out y0 am0 vss nmos_lvt l=20n nfin=3
Ncmb_ae0 out sen_b0 am0 vss nmos_lvt l=20n nfin=2
Ncmb_ay1 am0 y1 am1 vss nmos_lvt l=20n nfin=3
Ncmb_ae1 am0 sen_b1 am1 vss nmos_lvt l=20n nfin=2
Ncmb_ay2 am1 y2 am2 vss nmos_lvt l=20n nfin=3
Ncmb_ae2 am1 sen_b2 am2 vss nmos_lvt l=20n nfin=2
Ncmb_ay3 am2 y3 vss vss nmos_lvt l=20n nfin=3
Ncmb_ae3 am2 sen_b3 vss vss nmos_lvt l=20n nfin=2
Ncmb_by0 out y3 bm0 vss nmos_lvt l=20n nfin=3
Ncmb_be0 out sen_b3 bm0 vss nmos_lvt l=20n nfin=2
Ncmb_by1 bm0 y2 bm1 vss nmos_lvt l=20n nfin=3
Ncmb_be1 bm0 sen_b2 bm1 vss nmos_lvt l=20n nfin=2
Ncmb_by2 bm1 y1 bm2 vss nmos_lvt l=20n nfin=3
Ncmb_be2 bm1 sen_b1 bm2 vss nmos_lvt l=20n nfin=2
Ncmb_by3 bm2 y0 vss vss nmos_lvt l=20n nfin=3
Ncmb_be3 bm2 sen_b0 vss vss nmos_lvt l=20n nfin=2
* clock combiner: ck, the same function as out, drives the landing clock only
Nckc_pe0 ckc_m0 sen_b0 vdd vdd pmos_lvt l=20n nfin=4
Nckc_py0 ck y0 ckc_m0 vdd pmos_lvt l=20n nfin=4
Nckc_pe1 ckc_m1 sen_b1 vdd vdd pmos_lvt l=20n nfin=4
Nckc_py1 ck y1 ckc_m1 vdd pmos_lvt l=20n nfin=4
Nckc_pe2 ckc_m2 sen_b2 vdd vdd pmos_lvt l=20n nfin=4
Nckc_py2 ck y2 ckc_m2 vdd pmos_lvt l=20n nfin=4
Nckc_pe3 ckc_m3 sen_b3 vdd vdd pmos_lvt l=20n nfin=4
Nckc_py3 ck y3 ckc_m3 vdd pmos_lvt l=20n nfin=4
Nckc_ny0 ck y0 ckm0 vss nmos_lvt l=20n nfin=2
Nckc_ne0 ck sen_b0 ckm0 vss nmos_lvt l=20n nfin=2
Nckc_ny1 ckm0 y1 ckm1 vss nmos_lvt l=20n nfin=2
Nckc_ne1 ckm0 sen_b1 ckm1 vss nmos_lvt l=20n nfin=2
Nckc_ny2 ckm1 y2 ckm2 vss nmos_lvt l=20n nfin=2
Nckc_ne2 ckm1 sen_b2 ckm2 vss nmos_lvt l=20n nfin=2
Nckc_ny3 ckm2 y3 vss vss nmos_lvt l=20n nfin=2
Nckc_ne3 ckm2 sen_b3 vss vss nmos_lvt l=20n nfin=2
* estimated wire loads on every driven net
Cw_s0_b s0_b vss {0.15f*wire_scale*cscale}
Cw_s1_b s1_b vss {0.15f*wire_scale*cscale}
Cw_s2_b s2_b vss {0.15f*wire_scale*cscale}
Cw_s3_b s3_b vss {0.15f*wire_scale*cscale}
Cw_nor_sec0_m nor_sec0_m vss {0.15f*wire_scale*cscale}
Cw_sec0 sec0 vss {0.15f*wire_scale*cscale}
Cw_nor_sec1_m nor_sec1_m vss {0.15f*wire_scale*cscale}
Cw_sec1 sec1 vss {0.15f*wire_scale*cscale}
Cw_nor_sec2_m nor_sec2_m vss {0.15f*wire_scale*cscale}
Cw_sec2 sec2 vss {0.15f*wire_scale*cscale}
Cw_nor_sec3_m nor_sec3_m vss {0.15f*wire_scale*cscale}
Cw_sec3 sec3 vss {0.15f*wire_scale*cscale}
Cw_pos_b0 pos_b0 vss {0.15f*wire_scale*cscale}
Cw_nand_pos0_m nand_pos0_m vss {0.15f*wire_scale*cscale}
Cw_pos_b1 pos_b1 vss {0.15f*wire_scale*cscale}
Cw_nand_pos1_m nand_pos1_m vss {0.15f*wire_scale*cscale}
Cw_pos_b2 pos_b2 vss {0.15f*wire_scale*cscale}
Cw_nand_pos2_m nand_pos2_m vss {0.15f*wire_scale*cscale}
Cw_pos_b3 pos_b3 vss {0.15f*wire_scale*cscale}
Cw_nand_pos3_m nand_pos3_m vss {0.15f*wire_scale*cscale}
Cw_clk_log_b clk_log_b vss {0.15f*wire_scale*cscale}
Cw_out_b out_b vss {0.15f*wire_scale*cscale}
Cw_ms_pm ms_pm vss {0.15f*wire_scale*cscale}
Cw_ms_nm ms_nm vss {0.15f*wire_scale*cscale}
Cw_ms_b ms_b vss {0.15f*wire_scale*cscale}
Cw_ms ms vss {0.15f*wire_scale*cscale}
Cw_ms_fpm ms_fpm vss {0.15f*wire_scale*cscale}
Cw_ms_fnm ms_fnm vss {0.15f*wire_scale*cscale}
Cw_mclr_m mclr_m vss {0.15f*wire_scale*cscale}
Cw_sl_pm sl_pm vss {0.15f*wire_scale*cscale}
Cw_sl_nm sl_nm vss {0.15f*wire_scale*cscale}
Cw_en_h_b en_h_b vss {0.15f*wire_scale*cscale}
Cw_en_h en_h vss {0.15f*wire_scale*cscale}
Cw_sl_fpm sl_fpm vss {0.15f*wire_scale*cscale}
Cw_sl_fnm sl_fnm vss {0.15f*wire_scale*cscale}
Cw_clr_m clr_m vss {0.15f*wire_scale*cscale}
Cw_nor_en_m nor_en_m vss {0.15f*wire_scale*cscale}
Cw_en_all en_all vss {0.15f*wire_scale*cscale}
Cw_rst rst vss {0.15f*wire_scale*cscale}
Cw_aoi_m aoi_m vss {0.15f*wire_scale*cscale}
Cw_aoi_p aoi_p vss {0.15f*wire_scale*cscale}
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Cw_lp0_pm lp0_pm vss {0.15f*wire_scale*cscale}
Cw_lp0_nm lp0_nm vss {0.15f*wire_scale*cscale}
Cw_p0 p0 vss {0.15f*wire_scale*cscale}
Cw_p0_k p0_k vss {0.15f*wire_scale*cscale}
Cw_lp0_fpm lp0_fpm vss {0.15f*wire_scale*cscale}
Cw_lp0_fnm lp0_fnm vss {0.15f*wire_scale*cscale}
Cw_lp1_pm lp1_pm vss {0.15f*wire_scale*cscale}
Cw_lp1_nm lp1_nm vss {0.15f*wire_scale*cscale}
Cw_p1 p1 vss {0.15f*wire_scale*cscale}
Cw_p1_k p1_k vss {0.15f*wire_scale*cscale}
Cw_lp1_fpm lp1_fpm vss {0.15f*wire_scale*cscale}
Cw_lp1_fnm lp1_fnm vss {0.15f*wire_scale*cscale}
Cw_lp2_pm lp2_pm vss {0.15f*wire_scale*cscale}
Cw_lp2_nm lp2_nm vss {0.15f*wire_scale*cscale}
Cw_p2 p2 vss {0.15f*wire_scale*cscale}
Cw_p2_k p2_k vss {0.15f*wire_scale*cscale}
Cw_lp2_fpm lp2_fpm vss {0.15f*wire_scale*cscale}
Cw_lp2_fnm lp2_fnm vss {0.15f*wire_scale*cscale}
Cw_lp3_pm lp3_pm vss {0.15f*wire_scale*cscale}
Cw_lp3_nm lp3_nm vss {0.15f*wire_scale*cscale}
Cw_p3 p3 vss {0.15f*wire_scale*cscale}
Cw_p3_k p3_k vss {0.15f*wire_scale*cscale}
Cw_lp3_fpm lp3_fpm vss {0.15f*wire_scale*cscale}
Cw_lp3_fnm lp3_fnm vss {0.15f*wire_scale*cscale}
Cw_ls0_pm ls0_pm vss {0.15f*wire_scale*cscale}
Cw_ls0_nm ls0_nm vss {0.15f*wire_scale*cscale}
Cw_sen_b0 sen_b0 vss {0.15f*wire_scale*cscale}
Cw_sen0 sen0 vss {0.15f*wire_scale*cscale}
Cw_ls0_fpm ls0_fpm vss {0.15f*wire_scale*cscale}
Cw_ls0_fnm ls0_fnm vss {0.15f*wire_scale*cscale}
Cw_ls1_pm ls1_pm vss {0.15f*wire_scale*cscale}
Cw_ls1_nm ls1_nm vss {0.15f*wire_scale*cscale}
Cw_sen_b1 sen_b1 vss {0.15f*wire_scale*cscale}
Cw_sen1 sen1 vss {0.15f*wire_scale*cscale}
Cw_ls1_fpm ls1_fpm vss {0.15f*wire_scale*cscale}
Cw_ls1_fnm ls1_fnm vss {0.15f*wire_scale*cscale}
Cw_ls2_pm ls2_pm vss {0.15f*wire_scale*cscale}
Cw_ls2_nm ls2_nm vss {0.15f*wire_scale*cscale}
Cw_sen_b2 sen_b2 vss {0.15f*wire_scale*cscale}
Cw_sen2 sen2 vss {0.15f*wire_scale*cscale}
Cw_ls2_fpm ls2_fpm vss {0.15f*wire_scale*cscale}
Cw_ls2_fnm ls2_fnm vss {0.15f*wire_scale*cscale}
Cw_ls3_pm ls3_pm vss {0.15f*wire_scale*cscale}
Cw_ls3_nm ls3_nm vss {0.15f*wire_scale*cscale}
Cw_sen_b3 sen_b3 vss {0.15f*wire_scale*cscale}
Cw_sen3 sen3 vss {0.15f*wire_scale*cscale}
Cw_ls3_fpm ls3_fpm vss {0.15f*wire_scale*cscale}
Cw_ls3_fnm ls3_fnm vss {0.15f*wire_scale*cscale}
Cw_pu0 pu0 vss {0.15f*wire_scale*cscale}
Cw_y0 y0 vss {0.15f*wire_scale*cscale}
Cw_st0 st0 vss {0.15f*wire_scale*cscale}
Cw_st1 st1 vss {0.15f*wire_scale*cscale}
Cw_st2 st2 vss {0.15f*wire_scale*cscale}
Cw_st3 st3 vss {0.15f*wire_scale*cscale}
Cw_pu1 pu1 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_st4 st4 vss {0.15f*wire_scale*cscale}
Cw_st5 st5 vss {0.15f*wire_scale*cscale}
Cw_st6 st6 vss {0.15f*wire_scale*cscale}
Cw_st7 st7 vss {0.15f*wire_scale*cscale}
Cw_pu2 pu2 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_st8 st8 vss {0.15f*wire_scale*cscale}
Cw_st9 st9 vss {0.15f*wire_scale*cscale}
Cw_st10 st10 vss {0.15f*wire_scale*cscale}
Cw_st11 st11 vss {0.15f*wire_scale*cscale}
Cw_pu3 pu3 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_st12 st12 vss {0.15f*wire_scale*cscale}
Cw_st13 st13 vss {0.15f*wire_scale*cscale}
Cw_st14 st14 vss {0.15f*wire_scale*cscale}
Cw_st15 st15 vss {0.15f*wire_scale*cscale}
Cw_cmb_m0 cmb_m0 vss {0.15f*wire_scale*cscale}
Cw_cmb_m1 cmb_m1 vss {0.15f*wire_scale*cscale}
Cw_cmb_m2 cmb_m2 vss {0.15f*wire_scale*cscale}
Cw_cmb_m3 cmb_m3 vss {0.15f*wire_scale*cscale}
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_ckc_m0 ckc_m0 vss {0.15f*wire_scale*cscale}
Cw_ckc_m1 ckc_m1 vss {0.15f*wire_scale*cscale}
Cw_ckc_m2 ckc_m2 vss {0.15f*wire_scale*cscale}
Cw_ckc_m3 ckc_m3 vss {0.15f*wire_scale*cscale}
Cw_ckm0 ckm0 vss {0.15f*wire_scale*cscale}
Cw_ckm1 ckm1 vss {0.15f*wire_scale*cscale}
Cw_ckm2 ckm2 vss {0.15f*wire_scale*cscale}
Cw_ck ck vss {0.15f*wire_scale*cscale}
.ends mux16
