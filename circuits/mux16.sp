* mux16: pseudo-NMOS 16:1 tap multiplexer with its select landing latches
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
* The ports clk_log and rst_n are new: the landing latches drive the select
* devices directly (below), so they sit between the decoder and the sections,
* inside this cell; the signal ports in0..in15, s0..s3, out are unchanged.
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner, and a select update triggered by the multiplexer's own output
* edge):
* - Decoder, static CMOS, settles while landing is disabled: section decodes
*   sec<j> = nor of {s3,s2} in the polarities of Gray pair j, position decodes
*   pos<c> = nor of {s1,s0}; decb<k> = nand(sec<j>, pos<c>) with k = 4j + i
*   and c = (k ^ (k >> 1)) mod 4.  A step k to k +- 1 changes one select bit
*   and moves two decb lines only.
* - Landing latches: one clocked-inverter latch per tap (sel<k> = not decb<k>
*   while g is high, held by a weak always-on keeper while g is low)
*   drives the select device of tap k directly: the one-hot select is
*   registered after the decoder, so from the landing clock to a select
*   device is one latch, not the decoder.
* - Landing clock: g = ck and en_all (or rst), where ck = nand(y0..y3) is a
*   second combiner, a copy of out that drives only the landing clock (out
*   drives the fine line alone); the latches open on the rising edge of this
*   multiplexer's own output, in the high level of the selected tap, and close
*   at its fall.  en_all = not clk_log and en_h, where en_h is a master-slave
*   flop on out (master transparent while out is high, slave while it is
*   low), both latches cleared while clk_log is high.  So the enable falls at
*   once when clk_log rises (the landed code already equals the logic's, whose
*   codes change only after that rise) and rises only in a low phase of out
*   after a high phase of out with clk_log low: the first rising edge of out
*   after that lands the code, never in the middle of a high phase, and a
*   clk_log edge near an edge of out only moves the landing by a cycle (the
*   flop resolves in a half cycle).
* - Section j: node y<j> with a pmos pull-up (two nfin 1 in series, always
*   on) and four pull-down stacks, select nmos on top (gate sel<k>) and data
*   nmos at the bottom (gate in<k>), as in the reference; the select on top
*   keeps the other taps' edges off y<j>.  A section whose selects are all
*   low rests at vdd and draws no current, as a gated one would: so the
*   sections are not gated (the earlier section enables and hold devices are
*   gone, and with them a second set of landing latches).
* - Combiner: out = nand(y0, y1, y2, y3), one pmos nfin 2 per input and two
*   nmos stacks in parallel in opposite order (nfin 3), so that each input sits
*   once near out and once near vss.
*
* Sizes and their reasons:
* - Data nmos nfin 2: the load budget of a tap (16 saff, two muxes and the next
*   cell load every tap).
* - Select nmos nfin 3 and the series pull-up (ratio): low level of the active
*   node under 0.15 vdd at every corner (0.114 vdd at ss 0.665 V 105 C, 0.136
*   vdd at ff -20 C, from the cell bench of the multiplexer before the landing
*   latches; the ratio is unchanged).
* - Combiner pmos nfin 2 against nmos stacks nfin 3: rise against fall of
*   in->out (unchanged).
* - Landing path sizes, chosen on a cell bench (taps t4 and t5 from pulse
*   sources behind 100 ohm with 12 ps edges, 80 ps pulses 16 ps apart, a
*   fine line with its fine landing and an inverter 4/4 as load; time from
*   the old tap's rise to the last select line's change, tt 25 C / ss 105 C;
*   a deck in bare ngspice, not kept in the repository):
*   clock from out itself, aoi nmos 8 pmos 4, inverter 8, latches with clock
*   nfin 1, data 2 and clocked feedback: 60.0 / 79.2 ps (and out's rise 29
*   ps at tt); combiner pmos nfin 4: 50.3 ps at tt but out's rise 7 ps faster
*   than its fall; the clock combiner ck (pmos and nmos nfin 4) with aoi
*   10/5, inverter 10, latch clock nfin 3, data 4 and a weak always-on
*   keeper (two series nfin 1 devices, no clock load, which the clocked
*   inverter overrides): 41.1 / 52.8 ps.  Larger aoi (12/6), combiner (6/6)
*   or latch (4/5) gained under 1 ps or lost.
* - The clock combiner loads each section node with nfin 4 + 4: out's delay
*   from a tap grew (mux bench, band 0's first pulse, rise / fall): 34.8 ..
*   35.3 / 30.5 .. 31.4 ps at tt_0p70V_25C, 47.0 .. 47.6 / 42.9 .. 44.4 ps at
*   ss_0p665V_105C (105 C), 26.3 .. 26.6 / 22.7 .. 23.3 ps at ff_0p735V_m20C
*   (-20 C), against 23.7 .. 24.7 / 23.3 .. 23.6 ps at tt before the
*   landing latches (taps from pulse sources then).  The loop cancels it
*   (both paths carry it, docs/design.md).
* - Enable flop and decoder at the least size: off the landing path.
*
* Landing time and the timing rule: the select change must land while the
* old and the new tap stand at the same level (row mux_rule).  Measured on
* the mux bench (benches/mux.sp) as the time from the old tap's rising edge
* to the last select line's change: it is the multiplexer's data delay plus
* the landing clock and the latch: 42 to 46 ps at tt_0p70V_25C (-20 C), 58 to
* 65 ps at ss_0p665V_105C (105 C), 35 to 38 ps at ff_0p735V_m20C (-20 C),
* over bands and steps (mux bench, `signoff sim signoff/loquart.toml mux --corner
* CORNER --at temp=T`).  At the slow corner that is past the window's end of
* a step down at the 200 ps clamp, and a step down across a section boundary
* shortens the output pulse; see docs/design.md (Multiplexer timing rule),
* docs/failures/mux_rule_landing_late.md and mux_section_handover.md.
*
* Device count: decoder 104, landing enable 32, landing clock 10, landing
* latches 160, sections 40, combiner 12, clock combiner 8 = 366.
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
* of Gray pair j (00, 01, 11, 10 for j = 0..3); position decode pos<c>
* for {s1,s0} = c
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
Nnor_pos0_pa nor_pos0_m s1 vdd vdd pmos_lvt l=20n nfin=2
Nnor_pos0_pb pos0 s0 nor_pos0_m vdd pmos_lvt l=20n nfin=2
Nnor_pos0_na pos0 s1 vss vss nmos_lvt l=20n nfin=1
Nnor_pos0_nb pos0 s0 vss vss nmos_lvt l=20n nfin=1
Nnor_pos1_pa nor_pos1_m s1 vdd vdd pmos_lvt l=20n nfin=2
Nnor_pos1_pb pos1 s0_b nor_pos1_m vdd pmos_lvt l=20n nfin=2
Nnor_pos1_na pos1 s1 vss vss nmos_lvt l=20n nfin=1
Nnor_pos1_nb pos1 s0_b vss vss nmos_lvt l=20n nfin=1
Nnor_pos2_pa nor_pos2_m s1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_pos2_pb pos2 s0 nor_pos2_m vdd pmos_lvt l=20n nfin=2
Nnor_pos2_na pos2 s1_b vss vss nmos_lvt l=20n nfin=1
Nnor_pos2_nb pos2 s0 vss vss nmos_lvt l=20n nfin=1
Nnor_pos3_pa nor_pos3_m s1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_pos3_pb pos3 s0_b nor_pos3_m vdd pmos_lvt l=20n nfin=2
Nnor_pos3_na pos3 s1_b vss vss nmos_lvt l=20n nfin=1
Nnor_pos3_nb pos3 s0_b vss vss nmos_lvt l=20n nfin=1
* tap decode: decb<k> = nand(sec<j>, pos<c>), k = 4j + i; low = tap k
Nnand_d0_pa decb0 sec0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d0_pb decb0 pos0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d0_na decb0 sec0 nand_d0_m vss nmos_lvt l=20n nfin=1
Nnand_d0_nb nand_d0_m pos0 vss vss nmos_lvt l=20n nfin=1
Nnand_d1_pa decb1 sec0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d1_pb decb1 pos1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d1_na decb1 sec0 nand_d1_m vss nmos_lvt l=20n nfin=1
Nnand_d1_nb nand_d1_m pos1 vss vss nmos_lvt l=20n nfin=1
Nnand_d2_pa decb2 sec0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d2_pb decb2 pos3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d2_na decb2 sec0 nand_d2_m vss nmos_lvt l=20n nfin=1
Nnand_d2_nb nand_d2_m pos3 vss vss nmos_lvt l=20n nfin=1
Nnand_d3_pa decb3 sec0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d3_pb decb3 pos2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d3_na decb3 sec0 nand_d3_m vss nmos_lvt l=20n nfin=1
Nnand_d3_nb nand_d3_m pos2 vss vss nmos_lvt l=20n nfin=1
Nnand_d4_pa decb4 sec1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d4_pb decb4 pos2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d4_na decb4 sec1 nand_d4_m vss nmos_lvt l=20n nfin=1
Nnand_d4_nb nand_d4_m pos2 vss vss nmos_lvt l=20n nfin=1
Nnand_d5_pa decb5 sec1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d5_pb decb5 pos3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d5_na decb5 sec1 nand_d5_m vss nmos_lvt l=20n nfin=1
Nnand_d5_nb nand_d5_m pos3 vss vss nmos_lvt l=20n nfin=1
Nnand_d6_pa decb6 sec1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d6_pb decb6 pos1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d6_na decb6 sec1 nand_d6_m vss nmos_lvt l=20n nfin=1
Nnand_d6_nb nand_d6_m pos1 vss vss nmos_lvt l=20n nfin=1
Nnand_d7_pa decb7 sec1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d7_pb decb7 pos0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d7_na decb7 sec1 nand_d7_m vss nmos_lvt l=20n nfin=1
Nnand_d7_nb nand_d7_m pos0 vss vss nmos_lvt l=20n nfin=1
Nnand_d8_pa decb8 sec2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d8_pb decb8 pos0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d8_na decb8 sec2 nand_d8_m vss nmos_lvt l=20n nfin=1
Nnand_d8_nb nand_d8_m pos0 vss vss nmos_lvt l=20n nfin=1
Nnand_d9_pa decb9 sec2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d9_pb decb9 pos1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d9_na decb9 sec2 nand_d9_m vss nmos_lvt l=20n nfin=1
Nnand_d9_nb nand_d9_m pos1 vss vss nmos_lvt l=20n nfin=1
Nnand_d10_pa decb10 sec2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d10_pb decb10 pos3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d10_na decb10 sec2 nand_d10_m vss nmos_lvt l=20n nfin=1
Nnand_d10_nb nand_d10_m pos3 vss vss nmos_lvt l=20n nfin=1
Nnand_d11_pa decb11 sec2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d11_pb decb11 pos2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d11_na decb11 sec2 nand_d11_m vss nmos_lvt l=20n nfin=1
Nnand_d11_nb nand_d11_m pos2 vss vss nmos_lvt l=20n nfin=1
Nnand_d12_pa decb12 sec3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d12_pb decb12 pos2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d12_na decb12 sec3 nand_d12_m vss nmos_lvt l=20n nfin=1
Nnand_d12_nb nand_d12_m pos2 vss vss nmos_lvt l=20n nfin=1
Nnand_d13_pa decb13 sec3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d13_pb decb13 pos3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d13_na decb13 sec3 nand_d13_m vss nmos_lvt l=20n nfin=1
Nnand_d13_nb nand_d13_m pos3 vss vss nmos_lvt l=20n nfin=1
Nnand_d14_pa decb14 sec3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d14_pb decb14 pos1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d14_na decb14 sec3 nand_d14_m vss nmos_lvt l=20n nfin=1
Nnand_d14_nb nand_d14_m pos1 vss vss nmos_lvt l=20n nfin=1
Nnand_d15_pa decb15 sec3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d15_pb decb15 pos0 vdd vdd pmos_lvt l=20n nfin=1
Nnand_d15_na decb15 sec3 nand_d15_m vss nmos_lvt l=20n nfin=1
Nnand_d15_nb nand_d15_m pos0 vss vss nmos_lvt l=20n nfin=1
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
Nnor_en_pa nor_en_m clk_log vdd vdd pmos_lvt l=20n nfin=1
Nnor_en_pb en_all en_h_b nor_en_m vdd pmos_lvt l=20n nfin=1
Nnor_en_na en_all clk_log vss vss nmos_lvt l=20n nfin=1
Nnor_en_nb en_all en_h_b vss vss nmos_lvt l=20n nfin=1
* landing clock: g_b = not((ck and en_all) or rst), rst = not rst_n; g = not g_b
Ninv_rst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Ninv_rst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Naoi_na g_b ck aoi_m vss nmos_lvt l=20n nfin=10
Naoi_nb aoi_m en_all vss vss nmos_lvt l=20n nfin=10
Naoi_nc g_b rst vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_p ck vdd vdd pmos_lvt l=20n nfin=5
Naoi_pb aoi_p en_all vdd vdd pmos_lvt l=20n nfin=5
Naoi_pc g_b rst aoi_p vdd pmos_lvt l=20n nfin=5
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=10
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=10
* landing latches, transparent while g is high: sel<k> = not decb<k>
Nls0_pc ls0_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls0_pd sel0 decb0 ls0_pm vdd pmos_lvt l=20n nfin=4
Nls0_nd sel0 decb0 ls0_nm vss nmos_lvt l=20n nfin=4
Nls0_nc ls0_nm g vss vss nmos_lvt l=20n nfin=3
Nls0_kp sel0_k sel0 vdd vdd pmos_lvt l=20n nfin=1
Nls0_kn sel0_k sel0 vss vss nmos_lvt l=20n nfin=1
Nls0_fpc ls0_fpm sel0_k vdd vdd pmos_lvt l=20n nfin=1
Nls0_fpd sel0 sel0_k ls0_fpm vdd pmos_lvt l=20n nfin=1
Nls0_fnd sel0 sel0_k ls0_fnm vss nmos_lvt l=20n nfin=1
Nls0_fnc ls0_fnm sel0_k vss vss nmos_lvt l=20n nfin=1
Nls1_pc ls1_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls1_pd sel1 decb1 ls1_pm vdd pmos_lvt l=20n nfin=4
Nls1_nd sel1 decb1 ls1_nm vss nmos_lvt l=20n nfin=4
Nls1_nc ls1_nm g vss vss nmos_lvt l=20n nfin=3
Nls1_kp sel1_k sel1 vdd vdd pmos_lvt l=20n nfin=1
Nls1_kn sel1_k sel1 vss vss nmos_lvt l=20n nfin=1
Nls1_fpc ls1_fpm sel1_k vdd vdd pmos_lvt l=20n nfin=1
Nls1_fpd sel1 sel1_k ls1_fpm vdd pmos_lvt l=20n nfin=1
Nls1_fnd sel1 sel1_k ls1_fnm vss nmos_lvt l=20n nfin=1
Nls1_fnc ls1_fnm sel1_k vss vss nmos_lvt l=20n nfin=1
Nls2_pc ls2_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls2_pd sel2 decb2 ls2_pm vdd pmos_lvt l=20n nfin=4
Nls2_nd sel2 decb2 ls2_nm vss nmos_lvt l=20n nfin=4
Nls2_nc ls2_nm g vss vss nmos_lvt l=20n nfin=3
Nls2_kp sel2_k sel2 vdd vdd pmos_lvt l=20n nfin=1
Nls2_kn sel2_k sel2 vss vss nmos_lvt l=20n nfin=1
Nls2_fpc ls2_fpm sel2_k vdd vdd pmos_lvt l=20n nfin=1
Nls2_fpd sel2 sel2_k ls2_fpm vdd pmos_lvt l=20n nfin=1
Nls2_fnd sel2 sel2_k ls2_fnm vss nmos_lvt l=20n nfin=1
Nls2_fnc ls2_fnm sel2_k vss vss nmos_lvt l=20n nfin=1
Nls3_pc ls3_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls3_pd sel3 decb3 ls3_pm vdd pmos_lvt l=20n nfin=4
Nls3_nd sel3 decb3 ls3_nm vss nmos_lvt l=20n nfin=4
Nls3_nc ls3_nm g vss vss nmos_lvt l=20n nfin=3
Nls3_kp sel3_k sel3 vdd vdd pmos_lvt l=20n nfin=1
Nls3_kn sel3_k sel3 vss vss nmos_lvt l=20n nfin=1
Nls3_fpc ls3_fpm sel3_k vdd vdd pmos_lvt l=20n nfin=1
Nls3_fpd sel3 sel3_k ls3_fpm vdd pmos_lvt l=20n nfin=1
Nls3_fnd sel3 sel3_k ls3_fnm vss nmos_lvt l=20n nfin=1
Nls3_fnc ls3_fnm sel3_k vss vss nmos_lvt l=20n nfin=1
Nls4_pc ls4_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls4_pd sel4 decb4 ls4_pm vdd pmos_lvt l=20n nfin=4
Nls4_nd sel4 decb4 ls4_nm vss nmos_lvt l=20n nfin=4
Nls4_nc ls4_nm g vss vss nmos_lvt l=20n nfin=3
Nls4_kp sel4_k sel4 vdd vdd pmos_lvt l=20n nfin=1
Nls4_kn sel4_k sel4 vss vss nmos_lvt l=20n nfin=1
Nls4_fpc ls4_fpm sel4_k vdd vdd pmos_lvt l=20n nfin=1
Nls4_fpd sel4 sel4_k ls4_fpm vdd pmos_lvt l=20n nfin=1
Nls4_fnd sel4 sel4_k ls4_fnm vss nmos_lvt l=20n nfin=1
Nls4_fnc ls4_fnm sel4_k vss vss nmos_lvt l=20n nfin=1
Nls5_pc ls5_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls5_pd sel5 decb5 ls5_pm vdd pmos_lvt l=20n nfin=4
Nls5_nd sel5 decb5 ls5_nm vss nmos_lvt l=20n nfin=4
Nls5_nc ls5_nm g vss vss nmos_lvt l=20n nfin=3
Nls5_kp sel5_k sel5 vdd vdd pmos_lvt l=20n nfin=1
Nls5_kn sel5_k sel5 vss vss nmos_lvt l=20n nfin=1
Nls5_fpc ls5_fpm sel5_k vdd vdd pmos_lvt l=20n nfin=1
Nls5_fpd sel5 sel5_k ls5_fpm vdd pmos_lvt l=20n nfin=1
Nls5_fnd sel5 sel5_k ls5_fnm vss nmos_lvt l=20n nfin=1
Nls5_fnc ls5_fnm sel5_k vss vss nmos_lvt l=20n nfin=1
Nls6_pc ls6_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls6_pd sel6 decb6 ls6_pm vdd pmos_lvt l=20n nfin=4
Nls6_nd sel6 decb6 ls6_nm vss nmos_lvt l=20n nfin=4
Nls6_nc ls6_nm g vss vss nmos_lvt l=20n nfin=3
Nls6_kp sel6_k sel6 vdd vdd pmos_lvt l=20n nfin=1
Nls6_kn sel6_k sel6 vss vss nmos_lvt l=20n nfin=1
Nls6_fpc ls6_fpm sel6_k vdd vdd pmos_lvt l=20n nfin=1
Nls6_fpd sel6 sel6_k ls6_fpm vdd pmos_lvt l=20n nfin=1
Nls6_fnd sel6 sel6_k ls6_fnm vss nmos_lvt l=20n nfin=1
Nls6_fnc ls6_fnm sel6_k vss vss nmos_lvt l=20n nfin=1
Nls7_pc ls7_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls7_pd sel7 decb7 ls7_pm vdd pmos_lvt l=20n nfin=4
Nls7_nd sel7 decb7 ls7_nm vss nmos_lvt l=20n nfin=4
Nls7_nc ls7_nm g vss vss nmos_lvt l=20n nfin=3
Nls7_kp sel7_k sel7 vdd vdd pmos_lvt l=20n nfin=1
Nls7_kn sel7_k sel7 vss vss nmos_lvt l=20n nfin=1
Nls7_fpc ls7_fpm sel7_k vdd vdd pmos_lvt l=20n nfin=1
Nls7_fpd sel7 sel7_k ls7_fpm vdd pmos_lvt l=20n nfin=1
Nls7_fnd sel7 sel7_k ls7_fnm vss nmos_lvt l=20n nfin=1
Nls7_fnc ls7_fnm sel7_k vss vss nmos_lvt l=20n nfin=1
Nls8_pc ls8_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls8_pd sel8 decb8 ls8_pm vdd pmos_lvt l=20n nfin=4
Nls8_nd sel8 decb8 ls8_nm vss nmos_lvt l=20n nfin=4
Nls8_nc ls8_nm g vss vss nmos_lvt l=20n nfin=3
Nls8_kp sel8_k sel8 vdd vdd pmos_lvt l=20n nfin=1
Nls8_kn sel8_k sel8 vss vss nmos_lvt l=20n nfin=1
Nls8_fpc ls8_fpm sel8_k vdd vdd pmos_lvt l=20n nfin=1
Nls8_fpd sel8 sel8_k ls8_fpm vdd pmos_lvt l=20n nfin=1
Nls8_fnd sel8 sel8_k ls8_fnm vss nmos_lvt l=20n nfin=1
Nls8_fnc ls8_fnm sel8_k vss vss nmos_lvt l=20n nfin=1
Nls9_pc ls9_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls9_pd sel9 decb9 ls9_pm vdd pmos_lvt l=20n nfin=4
Nls9_nd sel9 decb9 ls9_nm vss nmos_lvt l=20n nfin=4
Nls9_nc ls9_nm g vss vss nmos_lvt l=20n nfin=3
Nls9_kp sel9_k sel9 vdd vdd pmos_lvt l=20n nfin=1
Nls9_kn sel9_k sel9 vss vss nmos_lvt l=20n nfin=1
Nls9_fpc ls9_fpm sel9_k vdd vdd pmos_lvt l=20n nfin=1
Nls9_fpd sel9 sel9_k ls9_fpm vdd pmos_lvt l=20n nfin=1
Nls9_fnd sel9 sel9_k ls9_fnm vss nmos_lvt l=20n nfin=1
Nls9_fnc ls9_fnm sel9_k vss vss nmos_lvt l=20n nfin=1
Nls10_pc ls10_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls10_pd sel10 decb10 ls10_pm vdd pmos_lvt l=20n nfin=4
Nls10_nd sel10 decb10 ls10_nm vss nmos_lvt l=20n nfin=4
Nls10_nc ls10_nm g vss vss nmos_lvt l=20n nfin=3
Nls10_kp sel10_k sel10 vdd vdd pmos_lvt l=20n nfin=1
Nls10_kn sel10_k sel10 vss vss nmos_lvt l=20n nfin=1
Nls10_fpc ls10_fpm sel10_k vdd vdd pmos_lvt l=20n nfin=1
Nls10_fpd sel10 sel10_k ls10_fpm vdd pmos_lvt l=20n nfin=1
Nls10_fnd sel10 sel10_k ls10_fnm vss nmos_lvt l=20n nfin=1
Nls10_fnc ls10_fnm sel10_k vss vss nmos_lvt l=20n nfin=1
Nls11_pc ls11_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls11_pd sel11 decb11 ls11_pm vdd pmos_lvt l=20n nfin=4
Nls11_nd sel11 decb11 ls11_nm vss nmos_lvt l=20n nfin=4
Nls11_nc ls11_nm g vss vss nmos_lvt l=20n nfin=3
Nls11_kp sel11_k sel11 vdd vdd pmos_lvt l=20n nfin=1
Nls11_kn sel11_k sel11 vss vss nmos_lvt l=20n nfin=1
Nls11_fpc ls11_fpm sel11_k vdd vdd pmos_lvt l=20n nfin=1
Nls11_fpd sel11 sel11_k ls11_fpm vdd pmos_lvt l=20n nfin=1
Nls11_fnd sel11 sel11_k ls11_fnm vss nmos_lvt l=20n nfin=1
Nls11_fnc ls11_fnm sel11_k vss vss nmos_lvt l=20n nfin=1
Nls12_pc ls12_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls12_pd sel12 decb12 ls12_pm vdd pmos_lvt l=20n nfin=4
Nls12_nd sel12 decb12 ls12_nm vss nmos_lvt l=20n nfin=4
Nls12_nc ls12_nm g vss vss nmos_lvt l=20n nfin=3
Nls12_kp sel12_k sel12 vdd vdd pmos_lvt l=20n nfin=1
Nls12_kn sel12_k sel12 vss vss nmos_lvt l=20n nfin=1
Nls12_fpc ls12_fpm sel12_k vdd vdd pmos_lvt l=20n nfin=1
Nls12_fpd sel12 sel12_k ls12_fpm vdd pmos_lvt l=20n nfin=1
Nls12_fnd sel12 sel12_k ls12_fnm vss nmos_lvt l=20n nfin=1
Nls12_fnc ls12_fnm sel12_k vss vss nmos_lvt l=20n nfin=1
Nls13_pc ls13_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls13_pd sel13 decb13 ls13_pm vdd pmos_lvt l=20n nfin=4
Nls13_nd sel13 decb13 ls13_nm vss nmos_lvt l=20n nfin=4
Nls13_nc ls13_nm g vss vss nmos_lvt l=20n nfin=3
Nls13_kp sel13_k sel13 vdd vdd pmos_lvt l=20n nfin=1
Nls13_kn sel13_k sel13 vss vss nmos_lvt l=20n nfin=1
Nls13_fpc ls13_fpm sel13_k vdd vdd pmos_lvt l=20n nfin=1
Nls13_fpd sel13 sel13_k ls13_fpm vdd pmos_lvt l=20n nfin=1
Nls13_fnd sel13 sel13_k ls13_fnm vss nmos_lvt l=20n nfin=1
Nls13_fnc ls13_fnm sel13_k vss vss nmos_lvt l=20n nfin=1
Nls14_pc ls14_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls14_pd sel14 decb14 ls14_pm vdd pmos_lvt l=20n nfin=4
Nls14_nd sel14 decb14 ls14_nm vss nmos_lvt l=20n nfin=4
Nls14_nc ls14_nm g vss vss nmos_lvt l=20n nfin=3
Nls14_kp sel14_k sel14 vdd vdd pmos_lvt l=20n nfin=1
Nls14_kn sel14_k sel14 vss vss nmos_lvt l=20n nfin=1
Nls14_fpc ls14_fpm sel14_k vdd vdd pmos_lvt l=20n nfin=1
Nls14_fpd sel14 sel14_k ls14_fpm vdd pmos_lvt l=20n nfin=1
Nls14_fnd sel14 sel14_k ls14_fnm vss nmos_lvt l=20n nfin=1
Nls14_fnc ls14_fnm sel14_k vss vss nmos_lvt l=20n nfin=1
Nls15_pc ls15_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nls15_pd sel15 decb15 ls15_pm vdd pmos_lvt l=20n nfin=4
Nls15_nd sel15 decb15 ls15_nm vss nmos_lvt l=20n nfin=4
Nls15_nc ls15_nm g vss vss nmos_lvt l=20n nfin=3
Nls15_kp sel15_k sel15 vdd vdd pmos_lvt l=20n nfin=1
Nls15_kn sel15_k sel15 vss vss nmos_lvt l=20n nfin=1
Nls15_fpc ls15_fpm sel15_k vdd vdd pmos_lvt l=20n nfin=1
Nls15_fpd sel15 sel15_k ls15_fpm vdd pmos_lvt l=20n nfin=1
Nls15_fnd sel15 sel15_k ls15_fnm vss nmos_lvt l=20n nfin=1
Nls15_fnc ls15_fnm sel15_k vss vss nmos_lvt l=20n nfin=1
* section 0: in0 .. in3 onto y0 (y0 = not in[s] when tap s is in it, else held high)
Npu0_a pu0 vss vdd vdd pmos_lvt l=20n nfin=1
Npu0_b y0 vss pu0 vdd pmos_lvt l=20n nfin=1
Nsel0 y0 sel0 st0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y0 sel1 st1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y0 sel2 st2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y0 sel3 st3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
* section 1: in4 .. in7 onto y1 (y1 = not in[s] when tap s is in it, else held high)
Npu1_a pu1 vss vdd vdd pmos_lvt l=20n nfin=1
Npu1_b y1 vss pu1 vdd pmos_lvt l=20n nfin=1
Nsel4 y1 sel4 st4 vss nmos_lvt l=20n nfin=3
Ndat4 st4 in4 vss vss nmos_lvt l=20n nfin=2
Nsel5 y1 sel5 st5 vss nmos_lvt l=20n nfin=3
Ndat5 st5 in5 vss vss nmos_lvt l=20n nfin=2
Nsel6 y1 sel6 st6 vss nmos_lvt l=20n nfin=3
Ndat6 st6 in6 vss vss nmos_lvt l=20n nfin=2
Nsel7 y1 sel7 st7 vss nmos_lvt l=20n nfin=3
Ndat7 st7 in7 vss vss nmos_lvt l=20n nfin=2
* section 2: in8 .. in11 onto y2 (y2 = not in[s] when tap s is in it, else held high)
Npu2_a pu2 vss vdd vdd pmos_lvt l=20n nfin=1
Npu2_b y2 vss pu2 vdd pmos_lvt l=20n nfin=1
Nsel8 y2 sel8 st8 vss nmos_lvt l=20n nfin=3
Ndat8 st8 in8 vss vss nmos_lvt l=20n nfin=2
Nsel9 y2 sel9 st9 vss nmos_lvt l=20n nfin=3
Ndat9 st9 in9 vss vss nmos_lvt l=20n nfin=2
Nsel10 y2 sel10 st10 vss nmos_lvt l=20n nfin=3
Ndat10 st10 in10 vss vss nmos_lvt l=20n nfin=2
Nsel11 y2 sel11 st11 vss nmos_lvt l=20n nfin=3
Ndat11 st11 in11 vss vss nmos_lvt l=20n nfin=2
* section 3: in12 .. in15 onto y3 (y3 = not in[s] when tap s is in it, else held high)
Npu3_a pu3 vss vdd vdd pmos_lvt l=20n nfin=1
Npu3_b y3 vss pu3 vdd pmos_lvt l=20n nfin=1
Nsel12 y3 sel12 st12 vss nmos_lvt l=20n nfin=3
Ndat12 st12 in12 vss vss nmos_lvt l=20n nfin=2
Nsel13 y3 sel13 st13 vss nmos_lvt l=20n nfin=3
Ndat13 st13 in13 vss vss nmos_lvt l=20n nfin=2
Nsel14 y3 sel14 st14 vss nmos_lvt l=20n nfin=3
Ndat14 st14 in14 vss vss nmos_lvt l=20n nfin=2
Nsel15 y3 sel15 st15 vss nmos_lvt l=20n nfin=3
Ndat15 st15 in15 vss vss nmos_lvt l=20n nfin=2
* combiner: out = nand(y0, y1, y2, y3) = in[s]; two pull-down stacks in
* opposite order, so that every input sits once high and once low in a stack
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
* clock combiner: ck = nand(y0, y1, y2, y3), a copy of out for the
* landing clock, so that the latch clocks do not load out
Nckc_p0 ck y0 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p1 ck y1 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p2 ck y2 vdd vdd pmos_lvt l=20n nfin=4
Nckc_p3 ck y3 vdd vdd pmos_lvt l=20n nfin=4
Nckc_n0 ck y0 ckm0 vss nmos_lvt l=20n nfin=4
Nckc_n1 ckm0 y1 ckm1 vss nmos_lvt l=20n nfin=4
Nckc_n2 ckm1 y2 ckm2 vss nmos_lvt l=20n nfin=4
Nckc_n3 ckm2 y3 vss vss nmos_lvt l=20n nfin=4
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
Cw_nor_pos0_m nor_pos0_m vss {0.15f*wire_scale*cscale}
Cw_pos0 pos0 vss {0.15f*wire_scale*cscale}
Cw_nor_pos1_m nor_pos1_m vss {0.15f*wire_scale*cscale}
Cw_pos1 pos1 vss {0.15f*wire_scale*cscale}
Cw_nor_pos2_m nor_pos2_m vss {0.15f*wire_scale*cscale}
Cw_pos2 pos2 vss {0.15f*wire_scale*cscale}
Cw_nor_pos3_m nor_pos3_m vss {0.15f*wire_scale*cscale}
Cw_pos3 pos3 vss {0.15f*wire_scale*cscale}
Cw_decb0 decb0 vss {0.15f*wire_scale*cscale}
Cw_nand_d0_m nand_d0_m vss {0.15f*wire_scale*cscale}
Cw_decb1 decb1 vss {0.15f*wire_scale*cscale}
Cw_nand_d1_m nand_d1_m vss {0.15f*wire_scale*cscale}
Cw_decb2 decb2 vss {0.15f*wire_scale*cscale}
Cw_nand_d2_m nand_d2_m vss {0.15f*wire_scale*cscale}
Cw_decb3 decb3 vss {0.15f*wire_scale*cscale}
Cw_nand_d3_m nand_d3_m vss {0.15f*wire_scale*cscale}
Cw_decb4 decb4 vss {0.15f*wire_scale*cscale}
Cw_nand_d4_m nand_d4_m vss {0.15f*wire_scale*cscale}
Cw_decb5 decb5 vss {0.15f*wire_scale*cscale}
Cw_nand_d5_m nand_d5_m vss {0.15f*wire_scale*cscale}
Cw_decb6 decb6 vss {0.15f*wire_scale*cscale}
Cw_nand_d6_m nand_d6_m vss {0.15f*wire_scale*cscale}
Cw_decb7 decb7 vss {0.15f*wire_scale*cscale}
Cw_nand_d7_m nand_d7_m vss {0.15f*wire_scale*cscale}
Cw_decb8 decb8 vss {0.15f*wire_scale*cscale}
Cw_nand_d8_m nand_d8_m vss {0.15f*wire_scale*cscale}
Cw_decb9 decb9 vss {0.15f*wire_scale*cscale}
Cw_nand_d9_m nand_d9_m vss {0.15f*wire_scale*cscale}
Cw_decb10 decb10 vss {0.15f*wire_scale*cscale}
Cw_nand_d10_m nand_d10_m vss {0.15f*wire_scale*cscale}
Cw_decb11 decb11 vss {0.15f*wire_scale*cscale}
Cw_nand_d11_m nand_d11_m vss {0.15f*wire_scale*cscale}
Cw_decb12 decb12 vss {0.15f*wire_scale*cscale}
Cw_nand_d12_m nand_d12_m vss {0.15f*wire_scale*cscale}
Cw_decb13 decb13 vss {0.15f*wire_scale*cscale}
Cw_nand_d13_m nand_d13_m vss {0.15f*wire_scale*cscale}
Cw_decb14 decb14 vss {0.15f*wire_scale*cscale}
Cw_nand_d14_m nand_d14_m vss {0.15f*wire_scale*cscale}
Cw_decb15 decb15 vss {0.15f*wire_scale*cscale}
Cw_nand_d15_m nand_d15_m vss {0.15f*wire_scale*cscale}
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
Cw_ls0_pm ls0_pm vss {0.15f*wire_scale*cscale}
Cw_ls0_nm ls0_nm vss {0.15f*wire_scale*cscale}
Cw_sel0 sel0 vss {0.15f*wire_scale*cscale}
Cw_sel0_k sel0_k vss {0.15f*wire_scale*cscale}
Cw_ls0_fpm ls0_fpm vss {0.15f*wire_scale*cscale}
Cw_ls0_fnm ls0_fnm vss {0.15f*wire_scale*cscale}
Cw_ls1_pm ls1_pm vss {0.15f*wire_scale*cscale}
Cw_ls1_nm ls1_nm vss {0.15f*wire_scale*cscale}
Cw_sel1 sel1 vss {0.15f*wire_scale*cscale}
Cw_sel1_k sel1_k vss {0.15f*wire_scale*cscale}
Cw_ls1_fpm ls1_fpm vss {0.15f*wire_scale*cscale}
Cw_ls1_fnm ls1_fnm vss {0.15f*wire_scale*cscale}
Cw_ls2_pm ls2_pm vss {0.15f*wire_scale*cscale}
Cw_ls2_nm ls2_nm vss {0.15f*wire_scale*cscale}
Cw_sel2 sel2 vss {0.15f*wire_scale*cscale}
Cw_sel2_k sel2_k vss {0.15f*wire_scale*cscale}
Cw_ls2_fpm ls2_fpm vss {0.15f*wire_scale*cscale}
Cw_ls2_fnm ls2_fnm vss {0.15f*wire_scale*cscale}
Cw_ls3_pm ls3_pm vss {0.15f*wire_scale*cscale}
Cw_ls3_nm ls3_nm vss {0.15f*wire_scale*cscale}
Cw_sel3 sel3 vss {0.15f*wire_scale*cscale}
Cw_sel3_k sel3_k vss {0.15f*wire_scale*cscale}
Cw_ls3_fpm ls3_fpm vss {0.15f*wire_scale*cscale}
Cw_ls3_fnm ls3_fnm vss {0.15f*wire_scale*cscale}
Cw_ls4_pm ls4_pm vss {0.15f*wire_scale*cscale}
Cw_ls4_nm ls4_nm vss {0.15f*wire_scale*cscale}
Cw_sel4 sel4 vss {0.15f*wire_scale*cscale}
Cw_sel4_k sel4_k vss {0.15f*wire_scale*cscale}
Cw_ls4_fpm ls4_fpm vss {0.15f*wire_scale*cscale}
Cw_ls4_fnm ls4_fnm vss {0.15f*wire_scale*cscale}
Cw_ls5_pm ls5_pm vss {0.15f*wire_scale*cscale}
Cw_ls5_nm ls5_nm vss {0.15f*wire_scale*cscale}
Cw_sel5 sel5 vss {0.15f*wire_scale*cscale}
Cw_sel5_k sel5_k vss {0.15f*wire_scale*cscale}
Cw_ls5_fpm ls5_fpm vss {0.15f*wire_scale*cscale}
Cw_ls5_fnm ls5_fnm vss {0.15f*wire_scale*cscale}
Cw_ls6_pm ls6_pm vss {0.15f*wire_scale*cscale}
Cw_ls6_nm ls6_nm vss {0.15f*wire_scale*cscale}
Cw_sel6 sel6 vss {0.15f*wire_scale*cscale}
Cw_sel6_k sel6_k vss {0.15f*wire_scale*cscale}
Cw_ls6_fpm ls6_fpm vss {0.15f*wire_scale*cscale}
Cw_ls6_fnm ls6_fnm vss {0.15f*wire_scale*cscale}
Cw_ls7_pm ls7_pm vss {0.15f*wire_scale*cscale}
Cw_ls7_nm ls7_nm vss {0.15f*wire_scale*cscale}
Cw_sel7 sel7 vss {0.15f*wire_scale*cscale}
Cw_sel7_k sel7_k vss {0.15f*wire_scale*cscale}
Cw_ls7_fpm ls7_fpm vss {0.15f*wire_scale*cscale}
Cw_ls7_fnm ls7_fnm vss {0.15f*wire_scale*cscale}
Cw_ls8_pm ls8_pm vss {0.15f*wire_scale*cscale}
Cw_ls8_nm ls8_nm vss {0.15f*wire_scale*cscale}
Cw_sel8 sel8 vss {0.15f*wire_scale*cscale}
Cw_sel8_k sel8_k vss {0.15f*wire_scale*cscale}
Cw_ls8_fpm ls8_fpm vss {0.15f*wire_scale*cscale}
Cw_ls8_fnm ls8_fnm vss {0.15f*wire_scale*cscale}
Cw_ls9_pm ls9_pm vss {0.15f*wire_scale*cscale}
Cw_ls9_nm ls9_nm vss {0.15f*wire_scale*cscale}
Cw_sel9 sel9 vss {0.15f*wire_scale*cscale}
Cw_sel9_k sel9_k vss {0.15f*wire_scale*cscale}
Cw_ls9_fpm ls9_fpm vss {0.15f*wire_scale*cscale}
Cw_ls9_fnm ls9_fnm vss {0.15f*wire_scale*cscale}
Cw_ls10_pm ls10_pm vss {0.15f*wire_scale*cscale}
Cw_ls10_nm ls10_nm vss {0.15f*wire_scale*cscale}
Cw_sel10 sel10 vss {0.15f*wire_scale*cscale}
Cw_sel10_k sel10_k vss {0.15f*wire_scale*cscale}
Cw_ls10_fpm ls10_fpm vss {0.15f*wire_scale*cscale}
Cw_ls10_fnm ls10_fnm vss {0.15f*wire_scale*cscale}
Cw_ls11_pm ls11_pm vss {0.15f*wire_scale*cscale}
Cw_ls11_nm ls11_nm vss {0.15f*wire_scale*cscale}
Cw_sel11 sel11 vss {0.15f*wire_scale*cscale}
Cw_sel11_k sel11_k vss {0.15f*wire_scale*cscale}
Cw_ls11_fpm ls11_fpm vss {0.15f*wire_scale*cscale}
Cw_ls11_fnm ls11_fnm vss {0.15f*wire_scale*cscale}
Cw_ls12_pm ls12_pm vss {0.15f*wire_scale*cscale}
Cw_ls12_nm ls12_nm vss {0.15f*wire_scale*cscale}
Cw_sel12 sel12 vss {0.15f*wire_scale*cscale}
Cw_sel12_k sel12_k vss {0.15f*wire_scale*cscale}
Cw_ls12_fpm ls12_fpm vss {0.15f*wire_scale*cscale}
Cw_ls12_fnm ls12_fnm vss {0.15f*wire_scale*cscale}
Cw_ls13_pm ls13_pm vss {0.15f*wire_scale*cscale}
Cw_ls13_nm ls13_nm vss {0.15f*wire_scale*cscale}
Cw_sel13 sel13 vss {0.15f*wire_scale*cscale}
Cw_sel13_k sel13_k vss {0.15f*wire_scale*cscale}
Cw_ls13_fpm ls13_fpm vss {0.15f*wire_scale*cscale}
Cw_ls13_fnm ls13_fnm vss {0.15f*wire_scale*cscale}
Cw_ls14_pm ls14_pm vss {0.15f*wire_scale*cscale}
Cw_ls14_nm ls14_nm vss {0.15f*wire_scale*cscale}
Cw_sel14 sel14 vss {0.15f*wire_scale*cscale}
Cw_sel14_k sel14_k vss {0.15f*wire_scale*cscale}
Cw_ls14_fpm ls14_fpm vss {0.15f*wire_scale*cscale}
Cw_ls14_fnm ls14_fnm vss {0.15f*wire_scale*cscale}
Cw_ls15_pm ls15_pm vss {0.15f*wire_scale*cscale}
Cw_ls15_nm ls15_nm vss {0.15f*wire_scale*cscale}
Cw_sel15 sel15 vss {0.15f*wire_scale*cscale}
Cw_sel15_k sel15_k vss {0.15f*wire_scale*cscale}
Cw_ls15_fpm ls15_fpm vss {0.15f*wire_scale*cscale}
Cw_ls15_fnm ls15_fnm vss {0.15f*wire_scale*cscale}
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
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_ckm0 ckm0 vss {0.15f*wire_scale*cscale}
Cw_ckm1 ckm1 vss {0.15f*wire_scale*cscale}
Cw_ckm2 ckm2 vss {0.15f*wire_scale*cscale}
Cw_ck ck vss {0.15f*wire_scale*cscale}
.ends mux16
