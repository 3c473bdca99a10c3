* mux16_land: the select landing of the 16:1 tap multiplexer: decoder,
* landing enable, the fine code's landing enable, guard of a stopped output,
* landing clock and the sixteen landing latches
*
* Ports (subcircuit order):
*   s0 .. s3      input   Gray-ordered select from the logic, s0 the LSB (as
*                         mux16's): tap k when {s3,s2,s1,s0} = k ^ (k >> 1)
*   clk_log       input   the logic clock: a select change lands only while it
*                         is low
*   lph           input   landing phase (as mux16's): low, the select lands on
*                         out's rise; high, on its fall
*   rst_n         input   active-low reset: while low the landing latches are
*                         transparent
*   out           input   the multiplexer's output (mux16_path's out): the
*                         landing enable flop's clock
*   ck            input   its copy (mux16_path's ck): the landing clock's data
*   sel0 .. sel15 output  one-hot selects, active high, to mux16_path's
*                         select devices: sel<k> = not decb<k>, landed
*   fen           output  the fine code's landing enable, to fine_land's fen
*   frc           output  forced landing, to fine_land's frc
*   vdd           supply
*   vss           supply
*
* Function and topology: as in mux16's header (decoder, landing latches,
* landing clock g = (ck and en_gr) or (ckn and en_gf) or frc, a landing
* enable flop on out for each landing phase, fen, guard), of which this cell
* is the landing part; the data path is mux16_path.
*
* Sizes and their reasons (mux16's header gives the cell bench's figures):
* - Landing clock aoi nmos 10, pmos 5 and inverter 10: with the land_lat
*   latches (clock nfin 3, data 4, weak keeper) the last select changed
*   41.1 ps (tt 25 C) and 52.8 ps (ss 105 C) after the old tap's edge, against
*   60.0 / 79.2 ps with the first clock and latches; larger aoi (12/6)
*   gained under 1 ps or lost.  The aoi's third input (frc) nmos 1: off the
*   edge's path.
* - Enable flop, fen, guard and decoder at or near the least size: off the
*   landing path.  The guard's sn set and pull-down nfin 2 against its
*   keeper (two series nfin 1 a side), so that either overrides it.
* - Landing phase: ckn = not ck, nfin 6 (mux16_path's header: ck's fall); the
*   aoi has one branch a phase (ck with en_gr, ckn with en_gf, nmos 10 each);
*   each enable a nand3 of clk_log_b, its flop's output and the phase (nfin 2
*   stack) and an inverter nfin 6 into the aoi: with the one enable nor of nfin
*   1 (en_all) on both branches and the fen latch, 35 fins, en_all rose too late
*   in the 80 ps high phase before a fall landing at ss_0p665V_105C (the select
*   landed 108 ps after the old tap's fall, at the next rise) and fell too late
*   after clk_log's rise, so that a fine code changed 65 ps after that rise
*   still landed (the mux bench, a first run of this cell).  The flops' slaves
*   drive their outputs through keeper inverters of nfin 2 (the slaves' data and
*   clear devices nfin 2); clk_log_b's inverter nfin 3, the nand3s' pmos
*   nfin 3, so that the enables fall soon after clk_log's rise.  The fall
*   flop is clocked by ck and ckn (ck carries 19n + 13p fins in all, 10n +
*   5p before the landing phase): clocked by out_b and its inverse
*   its enable came 64 ps after out's rise, too late for the 80 ps high phase;
*   out keeps its 3n + 3p fins of the rise flop and its inverter.  Closing at
*   clk_log's rise: with lph high g stays high through a resting low phase, so g
*   must fall before a code moves (65 ps after clk_log's rise in the mux bench):
*   the aoi's pmos on the enables and frc nfin 10, fen's nor nmos nfin 3 (g fell
*   59 ps and fen 45 ps after clk_log's rise at ss_0p665V_105C, 105 C, against
*   77 and 53 ps with nfin 5 and 1; a two-band copy of the mux bench in bare
*   ngspice).
*
* Wire loads: on every net the cell drives, the selects, fen and frc among
* them (land_lat's q is loaded here, where it is a local net).
*
* Device count: decoder 104, landing enable 32 + 24 (the fall flop) + 16
* (the two enables) + 4 (en_all, ckn), fen 16 - 2, guard 61 (with the reset
* inverter), landing clock 12, lph inverter 2, fen latch set 1, landing
* latches 16 x 10 = 430.
.subckt mux16_land s0 s1 s2 s3 clk_log lph rst_n out ck sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 fen frc vdd vss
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
* landing enable of the rise landing (lph low): a master-slave flop,
* master transparent while out is high, slave while it is low, both
* cleared while clk_log is high, so that en_h rises only in a low phase of
* out, after a high phase with clk_log low (en_gr below); en_all, for fen,
* is en_gr or en_gf and falls at clk_log's rise
Ninv_cl_p clk_log_b clk_log vdd vdd pmos_lvt l=20n nfin=3
Ninv_cl_n clk_log_b clk_log vss vss nmos_lvt l=20n nfin=3
Ninv_ck_p out_b out vdd vdd pmos_lvt l=20n nfin=1
Ninv_ck_n out_b out vss vss nmos_lvt l=20n nfin=1
Ninv_lph_p lph_b lph vdd vdd pmos_lvt l=20n nfin=1
Ninv_lph_n lph_b lph vss vss nmos_lvt l=20n nfin=1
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
Nsl_pd en_h_b ms sl_pm vdd pmos_lvt l=20n nfin=2
Nsl_nd en_h_b ms sl_nm vss nmos_lvt l=20n nfin=2
Nsl_nc sl_nm out_b clr_m vss nmos_lvt l=20n nfin=1
Nsl_kp en_h en_h_b vdd vdd pmos_lvt l=20n nfin=2
Nsl_kn en_h en_h_b vss vss nmos_lvt l=20n nfin=2
Nsl_fpc sl_fpm out_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_fpd en_h_b en_h sl_fpm vdd pmos_lvt l=20n nfin=1
Nsl_fnd en_h_b en_h sl_fnm vss nmos_lvt l=20n nfin=1
Nsl_fnc sl_fnm out clr_m vss nmos_lvt l=20n nfin=1
Nsl_clrn clr_m clk_log_b vss vss nmos_lvt l=20n nfin=2
Nsl_clrp en_h_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
* the landing enable of the fall landing (lph high): the same flop with
* its clock phases swapped, master transparent while out is low, slave
* while it is high, so that en_hf rises in a high phase of out after a low
* phase with clk_log low and the next fall of out lands the code
Nmf_pc mf_pm ck vdd vdd pmos_lvt l=20n nfin=1
Nmf_pd mf_b clk_log_b mf_pm vdd pmos_lvt l=20n nfin=1
Nmf_nd mf_b clk_log_b mf_nm vss nmos_lvt l=20n nfin=1
Nmf_nc mf_nm ckn mfclr_m vss nmos_lvt l=20n nfin=1
Nmf_kp mf mf_b vdd vdd pmos_lvt l=20n nfin=1
Nmf_kn mf mf_b vss vss nmos_lvt l=20n nfin=1
Nmf_fpc mf_fpm ckn vdd vdd pmos_lvt l=20n nfin=1
Nmf_fpd mf_b mf mf_fpm vdd pmos_lvt l=20n nfin=1
Nmf_fnd mf_b mf mf_fnm vss nmos_lvt l=20n nfin=1
Nmf_fnc mf_fnm ck mfclr_m vss nmos_lvt l=20n nfin=1
Nmf_clrn mfclr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nmf_clrp mf_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nsf_pc sf_pm ckn vdd vdd pmos_lvt l=20n nfin=2
Nsf_pd en_hf_b mf sf_pm vdd pmos_lvt l=20n nfin=2
Nsf_nd en_hf_b mf sf_nm vss nmos_lvt l=20n nfin=2
Nsf_nc sf_nm ck sfclr_m vss nmos_lvt l=20n nfin=2
Nsf_kp en_hf en_hf_b vdd vdd pmos_lvt l=20n nfin=2
Nsf_kn en_hf en_hf_b vss vss nmos_lvt l=20n nfin=2
Nsf_fpc sf_fpm ck vdd vdd pmos_lvt l=20n nfin=1
Nsf_fpd en_hf_b en_hf sf_fpm vdd pmos_lvt l=20n nfin=1
Nsf_fnd en_hf_b en_hf sf_fnm vss nmos_lvt l=20n nfin=1
Nsf_fnc sf_fnm ckn sfclr_m vss nmos_lvt l=20n nfin=1
Nsf_clrn sfclr_m clk_log_b vss vss nmos_lvt l=20n nfin=2
Nsf_clrp en_hf_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
* the landing clock's enables, one a landing phase: en_gr = clk_log_b and
* en_h and lph_b, en_gf = clk_log_b and en_hf and lph (nand3, then an
* inverter nfin 6 into the clock aoi)
Nnr_na en_gr_b clk_log_b nr_m1 vss nmos_lvt l=20n nfin=2
Nnr_nb nr_m1 en_h nr_m2 vss nmos_lvt l=20n nfin=2
Nnr_nc nr_m2 lph_b vss vss nmos_lvt l=20n nfin=2
Nnr_pa en_gr_b clk_log_b vdd vdd pmos_lvt l=20n nfin=3
Nnr_pb en_gr_b en_h vdd vdd pmos_lvt l=20n nfin=3
Nnr_pc en_gr_b lph_b vdd vdd pmos_lvt l=20n nfin=3
Ninv_gr_p en_gr en_gr_b vdd vdd pmos_lvt l=20n nfin=6
Ninv_gr_n en_gr en_gr_b vss vss nmos_lvt l=20n nfin=6
Nnf_na en_gf_b clk_log_b nf_m1 vss nmos_lvt l=20n nfin=2
Nnf_nb nf_m1 en_hf nf_m2 vss nmos_lvt l=20n nfin=2
Nnf_nc nf_m2 lph vss vss nmos_lvt l=20n nfin=2
Nnf_pa en_gf_b clk_log_b vdd vdd pmos_lvt l=20n nfin=3
Nnf_pb en_gf_b en_hf vdd vdd pmos_lvt l=20n nfin=3
Nnf_pc en_gf_b lph vdd vdd pmos_lvt l=20n nfin=3
Ninv_gf_p en_gf en_gf_b vdd vdd pmos_lvt l=20n nfin=6
Ninv_gf_n en_gf en_gf_b vss vss nmos_lvt l=20n nfin=6
Nnor_en_pa nor_en_m en_gr vdd vdd pmos_lvt l=20n nfin=2
Nnor_en_pb en_all_b en_gf nor_en_m vdd pmos_lvt l=20n nfin=2
Nnor_en_na en_all_b en_gr vss vss nmos_lvt l=20n nfin=1
Nnor_en_nb en_all_b en_gf vss vss nmos_lvt l=20n nfin=1
Ninv_en_p en_all en_all_b vdd vdd pmos_lvt l=20n nfin=1
Ninv_en_n en_all en_all_b vss vss nmos_lvt l=20n nfin=1
* second stage of the landing enable (the decision for the fine code):
* h2_b = not en_all, taken while the landing clock g is high (a land_lat on
* g); fen = en_all and not h2_b, so fen rises at the first landing pulse,
* the one that lands the select, and falls at once with en_all when clk_log
* rises
Xlh2 en_all g g_b h2_b vdd vss land_lat
* h2_b set high while clk_log is high (pmos nfin 1 over the latch's weak
* keeper), so that fen rises on the landing edge itself, not with en_all:
* with a fall landing en_all rises in the high phase before it, while the
* fine line's n2 may still be high from the low phase before
Nh2_set h2_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nnor_fen_pa nor_fen_m en_all_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_fen_pb fen h2_b nor_fen_m vdd pmos_lvt l=20n nfin=2
Nnor_fen_na fen en_all_b vss vss nmos_lvt l=20n nfin=3
Nnor_fen_nb fen h2_b vss vss nmos_lvt l=20n nfin=3
* guard of a stopped output: sn is set high while clk_log is high (through
* clk_log_b delayed by four inverters, cl_db, so that the master below has
* closed first) and pulled low by the landing clock g while clk_log is low; held by a weak
* keeper; pulled low and not set during reset.  A master-slave flop on
* clk_log (land_lat pair, both transparent during reset) takes sn at
* clk_log's rise: stuck = 1 when ck did not rise in the whole low phase
Ninv_rst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Ninv_rst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Ndl1_p cl_d1 clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Ndl1_n cl_d1 clk_log_b vss vss nmos_lvt l=20n nfin=1
Ndl2_p cl_d2 cl_d1 vdd vdd pmos_lvt l=20n nfin=1
Ndl2_n cl_d2 cl_d1 vss vss nmos_lvt l=20n nfin=1
Ndl3_p cl_d3 cl_d2 vdd vdd pmos_lvt l=20n nfin=1
Ndl3_n cl_d3 cl_d2 vss vss nmos_lvt l=20n nfin=1
Ndl4_p cl_db cl_d3 vdd vdd pmos_lvt l=20n nfin=1
Ndl4_n cl_db cl_d3 vss vss nmos_lvt l=20n nfin=1
Nsn_pa sn_pm cl_db vdd vdd pmos_lvt l=20n nfin=2
Nsn_pb sn rst sn_pm vdd pmos_lvt l=20n nfin=2
Nsn_na sn g sn_nm vss nmos_lvt l=20n nfin=2
Nsn_nb sn_nm clk_log_b vss vss nmos_lvt l=20n nfin=2
Nsn_nr sn rst vss vss nmos_lvt l=20n nfin=1
Nsk_p sn_k sn vdd vdd pmos_lvt l=20n nfin=1
Nsk_n sn_k sn vss vss nmos_lvt l=20n nfin=1
Nskf_pa sn_fpm sn_k vdd vdd pmos_lvt l=20n nfin=1
Nskf_pb sn sn_k sn_fpm vdd pmos_lvt l=20n nfin=1
Nskf_nb sn sn_k sn_fnm vss nmos_lvt l=20n nfin=1
Nskf_na sn_fnm sn_k vss vss nmos_lvt l=20n nfin=1
* flop clocks: gs = nand(clk_log_b, rst_n) (slave open while clk_log is high
* or in reset) and gm = nand(cl_d1, rst_n), cl_d1 = clk_log two inverters
* later (master open while clk_log is low or in reset): at clk_log's fall
* the slave closes one stage before the master opens, so that sn never
* flows through both; at its rise the slave opens first and passes the
* master's level, which sn's set (four inverters on) has not reached yet
Nnand_gm_pa gm cl_d1 vdd vdd pmos_lvt l=20n nfin=1
Nnand_gm_pb gm rst_n vdd vdd pmos_lvt l=20n nfin=1
Nnand_gm_na gm cl_d1 nand_gm_m vss nmos_lvt l=20n nfin=1
Nnand_gm_nb nand_gm_m rst_n vss vss nmos_lvt l=20n nfin=1
Ninv_gm_p gm_b gm vdd vdd pmos_lvt l=20n nfin=1
Ninv_gm_n gm_b gm vss vss nmos_lvt l=20n nfin=1
Nnand_gs_pa gs clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_gs_pb gs rst_n vdd vdd pmos_lvt l=20n nfin=1
Nnand_gs_na gs clk_log_b nand_gs_m vss nmos_lvt l=20n nfin=1
Nnand_gs_nb nand_gs_m rst_n vss vss nmos_lvt l=20n nfin=1
Ninv_gs_p gs_b gs vdd vdd pmos_lvt l=20n nfin=1
Ninv_gs_n gs_b gs vss vss nmos_lvt l=20n nfin=1
Xlst_m sn gm gm_b stm vdd vss land_lat
Xlst_s stm gs gs_b stuck vdd vss land_lat
* force: frc = rst or (stuck and not clk_log); frc_b = aoi21, frc = inv
Naof_na frc_b stuck aof_m vss nmos_lvt l=20n nfin=1
Naof_nb aof_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Naof_nc frc_b rst vss vss nmos_lvt l=20n nfin=1
Naof_pa aof_p stuck vdd vdd pmos_lvt l=20n nfin=2
Naof_pb aof_p clk_log_b vdd vdd pmos_lvt l=20n nfin=2
Naof_pc frc_b rst aof_p vdd pmos_lvt l=20n nfin=2
Ninv_frc_p frc frc_b vdd vdd pmos_lvt l=20n nfin=2
Ninv_frc_n frc frc_b vss vss nmos_lvt l=20n nfin=2
* landing clock: g_b = not((ck and en_gr) or (ckn and en_gf) or frc), ckn =
* not ck; g = not g_b: the latches open on out's rise while lph is low and
* on its fall while lph is high
Ninv_ckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=6
Ninv_ckn_n ckn ck vss vss nmos_lvt l=20n nfin=6
Naoi_na g_b ck aoi_m vss nmos_lvt l=20n nfin=10
Naoi_nb aoi_m en_gr vss vss nmos_lvt l=20n nfin=10
Naoi_nf g_b ckn aoi_fm vss nmos_lvt l=20n nfin=10
Naoi_ng aoi_fm en_gf vss vss nmos_lvt l=20n nfin=10
Naoi_nc g_b frc vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_q ck vdd vdd pmos_lvt l=20n nfin=5
Naoi_pb aoi_q en_gr vdd vdd pmos_lvt l=20n nfin=10
Naoi_pf aoi_p ckn aoi_q vdd pmos_lvt l=20n nfin=5
Naoi_pg aoi_p en_gf aoi_q vdd pmos_lvt l=20n nfin=10
Naoi_pc g_b frc aoi_p vdd pmos_lvt l=20n nfin=10
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=10
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=10
* landing latches, transparent while g is high: sel<k> = not decb<k>
Xls0 decb0 g g_b sel0 vdd vss land_lat
Xls1 decb1 g g_b sel1 vdd vss land_lat
Xls2 decb2 g g_b sel2 vdd vss land_lat
Xls3 decb3 g g_b sel3 vdd vss land_lat
Xls4 decb4 g g_b sel4 vdd vss land_lat
Xls5 decb5 g g_b sel5 vdd vss land_lat
Xls6 decb6 g g_b sel6 vdd vss land_lat
Xls7 decb7 g g_b sel7 vdd vss land_lat
Xls8 decb8 g g_b sel8 vdd vss land_lat
Xls9 decb9 g g_b sel9 vdd vss land_lat
Xls10 decb10 g g_b sel10 vdd vss land_lat
Xls11 decb11 g g_b sel11 vdd vss land_lat
Xls12 decb12 g g_b sel12 vdd vss land_lat
Xls13 decb13 g g_b sel13 vdd vss land_lat
Xls14 decb14 g g_b sel14 vdd vss land_lat
Xls15 decb15 g g_b sel15 vdd vss land_lat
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
Cw_lph_b lph_b vss {0.15f*wire_scale*cscale}
Cw_ms_pm ms_pm vss {0.15f*wire_scale*cscale}
Cw_ms_b ms_b vss {0.15f*wire_scale*cscale}
Cw_ms_nm ms_nm vss {0.15f*wire_scale*cscale}
Cw_ms ms vss {0.15f*wire_scale*cscale}
Cw_ms_fpm ms_fpm vss {0.15f*wire_scale*cscale}
Cw_ms_fnm ms_fnm vss {0.15f*wire_scale*cscale}
Cw_mclr_m mclr_m vss {0.15f*wire_scale*cscale}
Cw_sl_pm sl_pm vss {0.15f*wire_scale*cscale}
Cw_en_h_b en_h_b vss {0.15f*wire_scale*cscale}
Cw_sl_nm sl_nm vss {0.15f*wire_scale*cscale}
Cw_en_h en_h vss {0.15f*wire_scale*cscale}
Cw_sl_fpm sl_fpm vss {0.15f*wire_scale*cscale}
Cw_sl_fnm sl_fnm vss {0.15f*wire_scale*cscale}
Cw_clr_m clr_m vss {0.15f*wire_scale*cscale}
Cw_nor_en_m nor_en_m vss {0.15f*wire_scale*cscale}
Cw_en_all en_all vss {0.15f*wire_scale*cscale}
Cw_h2_b h2_b vss {0.15f*wire_scale*cscale}
Cw_en_all_b en_all_b vss {0.15f*wire_scale*cscale}
Cw_nor_fen_m nor_fen_m vss {0.15f*wire_scale*cscale}
Cw_fen fen vss {0.15f*wire_scale*cscale}
Cw_rst rst vss {0.15f*wire_scale*cscale}
Cw_cl_d1 cl_d1 vss {0.15f*wire_scale*cscale}
Cw_cl_d2 cl_d2 vss {0.15f*wire_scale*cscale}
Cw_cl_d3 cl_d3 vss {0.15f*wire_scale*cscale}
Cw_cl_db cl_db vss {0.15f*wire_scale*cscale}
Cw_sn_pm sn_pm vss {0.15f*wire_scale*cscale}
Cw_sn sn vss {0.15f*wire_scale*cscale}
Cw_sn_nm sn_nm vss {0.15f*wire_scale*cscale}
Cw_sn_k sn_k vss {0.15f*wire_scale*cscale}
Cw_sn_fpm sn_fpm vss {0.15f*wire_scale*cscale}
Cw_sn_fnm sn_fnm vss {0.15f*wire_scale*cscale}
Cw_gm gm vss {0.15f*wire_scale*cscale}
Cw_nand_gm_m nand_gm_m vss {0.15f*wire_scale*cscale}
Cw_gm_b gm_b vss {0.15f*wire_scale*cscale}
Cw_gs gs vss {0.15f*wire_scale*cscale}
Cw_nand_gs_m nand_gs_m vss {0.15f*wire_scale*cscale}
Cw_gs_b gs_b vss {0.15f*wire_scale*cscale}
Cw_stm stm vss {0.15f*wire_scale*cscale}
Cw_stuck stuck vss {0.15f*wire_scale*cscale}
Cw_frc_b frc_b vss {0.15f*wire_scale*cscale}
Cw_aof_m aof_m vss {0.15f*wire_scale*cscale}
Cw_aof_p aof_p vss {0.15f*wire_scale*cscale}
Cw_frc frc vss {0.15f*wire_scale*cscale}
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_aoi_m aoi_m vss {0.15f*wire_scale*cscale}
Cw_aoi_p aoi_p vss {0.15f*wire_scale*cscale}
Cw_ckn ckn vss {0.15f*wire_scale*cscale}
Cw_aoi_q aoi_q vss {0.15f*wire_scale*cscale}
Cw_mf_pm mf_pm vss {0.15f*wire_scale*cscale}
Cw_mf_b mf_b vss {0.15f*wire_scale*cscale}
Cw_mf_nm mf_nm vss {0.15f*wire_scale*cscale}
Cw_mf mf vss {0.15f*wire_scale*cscale}
Cw_mf_fpm mf_fpm vss {0.15f*wire_scale*cscale}
Cw_mf_fnm mf_fnm vss {0.15f*wire_scale*cscale}
Cw_mfclr_m mfclr_m vss {0.15f*wire_scale*cscale}
Cw_sf_pm sf_pm vss {0.15f*wire_scale*cscale}
Cw_en_hf_b en_hf_b vss {0.15f*wire_scale*cscale}
Cw_sf_nm sf_nm vss {0.15f*wire_scale*cscale}
Cw_en_hf en_hf vss {0.15f*wire_scale*cscale}
Cw_sf_fpm sf_fpm vss {0.15f*wire_scale*cscale}
Cw_sf_fnm sf_fnm vss {0.15f*wire_scale*cscale}
Cw_sfclr_m sfclr_m vss {0.15f*wire_scale*cscale}
Cw_en_gr_b en_gr_b vss {0.15f*wire_scale*cscale}
Cw_nr_m1 nr_m1 vss {0.15f*wire_scale*cscale}
Cw_nr_m2 nr_m2 vss {0.15f*wire_scale*cscale}
Cw_en_gr en_gr vss {0.15f*wire_scale*cscale}
Cw_en_gf_b en_gf_b vss {0.15f*wire_scale*cscale}
Cw_nf_m1 nf_m1 vss {0.15f*wire_scale*cscale}
Cw_nf_m2 nf_m2 vss {0.15f*wire_scale*cscale}
Cw_en_gf en_gf vss {0.15f*wire_scale*cscale}
Cw_aoi_fm aoi_fm vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Cw_sel0 sel0 vss {0.15f*wire_scale*cscale}
Cw_sel1 sel1 vss {0.15f*wire_scale*cscale}
Cw_sel2 sel2 vss {0.15f*wire_scale*cscale}
Cw_sel3 sel3 vss {0.15f*wire_scale*cscale}
Cw_sel4 sel4 vss {0.15f*wire_scale*cscale}
Cw_sel5 sel5 vss {0.15f*wire_scale*cscale}
Cw_sel6 sel6 vss {0.15f*wire_scale*cscale}
Cw_sel7 sel7 vss {0.15f*wire_scale*cscale}
Cw_sel8 sel8 vss {0.15f*wire_scale*cscale}
Cw_sel9 sel9 vss {0.15f*wire_scale*cscale}
Cw_sel10 sel10 vss {0.15f*wire_scale*cscale}
Cw_sel11 sel11 vss {0.15f*wire_scale*cscale}
Cw_sel12 sel12 vss {0.15f*wire_scale*cscale}
Cw_sel13 sel13 vss {0.15f*wire_scale*cscale}
Cw_sel14 sel14 vss {0.15f*wire_scale*cscale}
Cw_sel15 sel15 vss {0.15f*wire_scale*cscale}
.ends mux16_land
