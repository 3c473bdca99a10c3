* model bench, line deck: the eight bands of the coarse line in one transient with the dll's loads; cells, cdc, vdc with hb, receiver, the multiplexers' data paths and the fine lines
*
* Run by model/model_bench.tcl once a corner (it rewrites nothing but the
* .param lines of the parameters section); with the defaults it runs in bare
* ngspice with a header (scripts/header.tcl) in front. It prints nothing: it
* writes line_wave.txt, whose edges model/blockmeas.tcl turns into delays
* (blk::line_segments cuts the run into its eight segments, blk::line_delays
* states each equation).
*
* A power-up from 0 V, then eight segments, one a band, each timed by the
* circuit's own edges (a sequencer of XSPICE gates in the sources section,
* the bench's stimulus, not a part of the IP): a segment's input pulse rises
* lead after the band steps and falls when tap t6 has risen (so its width is
* the receiver, cdc and six cells of that band, at least 6 tau, which a
* narrower pulse's falling edge needs: with 4 cells, tau_f of band 7 at tt
* came out 0.375 ps short); the band steps to the next segment's when the
* line's measured nodes (t4, t6, t9, the half-cell pair) and both fine
* lines' outputs are low again, and the fine codes step then too, before
* the next pulse reaches the fine lines (the band's loads are the line's
* only, the fine codes the fine lines'; with fine_line's landing clocks on
* its loaded nodes, a step taken when the line alone was low came after the
* next pulse had entered fine line 2 at ss_0p665V_105C, band 1, which the
* segment's code check caught). After band 7's fine line edges the flag
* seq_done rises and the run stops there (stop when). So each band's run
* length follows from its own tau and codes, and no band waits for the
* slowest. A band step when the line alone is low, with the codes on their
* own counter as now, the next pulse 40 ps after it (so the fine lines of
* one segment overlapping the line of the next), took 10% fewer time
* points, and moved t_fine1_r at code 8 by +0.277 ps and t_fine2_r at code
* 15 by -0.224 ps at ss_0p665V_105C (the fine lines' rising edges of the
* segments after their largest code steps, 136 ps sooner after the step
* there): not taken (docs/failures/model_bench_time.md).
*
* Only the blocks whose edges the figures read are built, each with what it
* drives in the dll: the receiver, cdc and cells 1 to 10, vdc and the TDC,
* both multiplexers' data paths with the parts of their landing cells that
* load the timed nodes, the fine landing latches and fine lines with their
* loads, the half-cell pair; the TDC's flops, the detector's saff and the
* divider as far as their pins reach (the loads section). The landing
* cells' timing is the land deck's, the strobe path the strobe deck's, the
* detector's decision the pd deck's.
*
* parameters
* lead: from a band and code step to the segment's input rise (the band and
* code levels settle). tmax: a bound on the run, past the eight segments at
* every corner; a run that reaches it has not finished its segments and fails.
.param lead=40p
.param tmax=12n
* tgo: the sequencer's start, after the power-up from 0 V (uic) has settled
.param tgo=300p
* sources
* one supply
Vdd vdd 0 {vdd}
Vss vss 0 0
* the sequencer: busy = the input pulse or any measured node of the line high
* (read at vdd/2 by adc bridges, which load nothing); its fall clocks the
* band counter k (bits k0..k3); fbusy = either fine line's output high; its
* fall clocks the code counter c (bits c0..c3, not after band 7), which so
* follows k once the segment's fine line edges are out; the input pulse clk_d is a flop's
* output, set (asynchronously) lead after busy fell (or after go, the start)
* unless k3 is set, and reset by tap t6's rise
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=12p t_fall=12p
.model seq_lvl dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model seq_or d_or rise_delay=1e-15 fall_delay=1e-15
.model seq_and d_and rise_delay=1e-15 fall_delay=1e-15
.model seq_inv d_inverter rise_delay=1e-15 fall_delay=1e-15
.model seq_lead d_buffer rise_delay={lead} fall_delay=1e-15
.model seq_sr d_dff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0
.model seq_ff d_tff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0
.model seq_one d_pullup
.model seq_zero d_pulldown
abusy_in [t4 t6 t9 fo1 fo2 ckh1 go] [d_t4 d_t6 d_t9 d_fo1 d_fo2 d_h1 d_go] seq_adc
abusy [d_clk d_t4 d_t6 d_t9 d_h1 d_fo1 d_fo2] d_busy seq_or
aidle d_busy d_idle seq_inv
afbusy [d_fo1 d_fo2] d_fbusy seq_or
afidle d_fbusy d_fidle seq_inv
ak3b d_k3 d_k3b seq_inv
aidle_go [d_idle d_go d_k3b] d_idle_go seq_and
astart d_idle_go d_start seq_lead
aone d_one seq_one
azero d_zero seq_zero
aclk d_zero d_zero d_start d_t6 d_clk d_clkb seq_sr
* started rises with the first input pulse, fstarted with the first rise of
* fine line 1's output after it (so that no edge of the fine lines'
* outputs in the power-up before tgo is counted); the counters
* count the falls of busy and of fbusy from then on
astarted d_zero d_zero d_clk d_zero d_started NULL seq_sr
afo1s [d_fo1 d_started] d_fo1s seq_and
afstarted d_zero d_zero d_fo1s d_zero d_fstarted NULL seq_sr
acount [d_idle d_started] d_count seq_and
afcount [d_fidle d_fstarted d_k3b] d_fcount seq_and
* done: band 7's fine line edges are out (k3 set, both fine lines low); the
* codes do not step then, so nothing switches at the stop
adone [d_k3 d_fidle] d_done seq_and
* the counters: k0 (c0) toggles at every fall of busy (fbusy), the rest ripple
ak0 d_one d_count NULL NULL d_k0 d_k0b seq_ff
ak1 d_one d_k0b NULL NULL d_k1 d_k1b seq_ff
ak2 d_one d_k1b NULL NULL d_k2 d_k2b seq_ff
ak3 d_one d_k2b NULL NULL d_k3 NULL seq_ff
ac0 d_one d_fcount NULL NULL d_c0 d_c0b seq_ff
ac1 d_one d_c0b NULL NULL d_c1 d_c1b seq_ff
ac2 d_one d_c1b NULL NULL d_c2 d_c2b seq_ff
ac3 d_one d_c2b NULL NULL d_c3 NULL seq_ff
* fine codes of segment c (band c): fine line 1 at C(c), fine line 2 at
* C((c + 4) mod 8), C = 0 2 5 7 8 10 13 15
.model lut_f1_0 d_lut table_values="00110011" rise_delay=1e-15 fall_delay=1e-15
.model lut_f1_1 d_lut table_values="01010101" rise_delay=1e-15 fall_delay=1e-15
.model lut_f1_2 d_lut table_values="00110011" rise_delay=1e-15 fall_delay=1e-15
.model lut_f1_3 d_lut table_values="00001111" rise_delay=1e-15 fall_delay=1e-15
.model lut_f2_0 d_lut table_values="00110011" rise_delay=1e-15 fall_delay=1e-15
.model lut_f2_1 d_lut table_values="01010101" rise_delay=1e-15 fall_delay=1e-15
.model lut_f2_2 d_lut table_values="00110011" rise_delay=1e-15 fall_delay=1e-15
.model lut_f2_3 d_lut table_values="11110000" rise_delay=1e-15 fall_delay=1e-15
af1_0 [d_c0 d_c1 d_c2] d_f1_0 lut_f1_0
af1_1 [d_c0 d_c1 d_c2] d_f1_1 lut_f1_1
af1_2 [d_c0 d_c1 d_c2] d_f1_2 lut_f1_2
af1_3 [d_c0 d_c1 d_c2] d_f1_3 lut_f1_3
af2_0 [d_c0 d_c1 d_c2] d_f2_0 lut_f2_0
af2_1 [d_c0 d_c1 d_c2] d_f2_1 lut_f2_1
af2_2 [d_c0 d_c1 d_c2] d_f2_2 lut_f2_2
af2_3 [d_c0 d_c1 d_c2] d_f2_3 lut_f2_3
* the input pulse with 12 ps edges behind 100 ohm (scaled by rscale) into
* the receiver, as in benches/line.sp; a second receiver from an equal
* resistor feeds the pair of vdc that gives the half cell (hb = 0 and 1).
* Band bits b0..b2 (the band counter) as levels with 10 ps edges through
* the logic's band drivers (logic_drv_heavy), the fine codes through its
* drivers (logic_drv) into the landing latches, as in the dll, each level's
* node (the dll's bridge node NAME_l) with the wire load of a local net; the
* flag seq_done (done), which only the stop condition reads, as a level.
aclk_dac [d_clk] [clk_src] seq_dac
Rclk clk_src clk_pad {100*rscale}
Rclk2 clk_src clk_pad2 {100*rscale}
alvl [d_k0 d_k1 d_k2 d_done d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f2_0 d_f2_1 d_f2_2 d_f2_3]
+ [b0_l b1_l b2_l seq_done f1d_0 f1d_1 f1d_2 f1d_3 f2d_0 f2d_1 f2d_2 f2d_3] seq_lvl
Xdrv_b0 b0_l b0 vdd vss logic_drv_heavy
Xdrv_b1 b1_l b1 vdd vss logic_drv_heavy
Xdrv_b2 b2_l b2 vdd vss logic_drv_heavy
Xdrv_f1_0 f1d_0 f1_0 vdd vss logic_drv
Xdrv_f1_1 f1d_1 f1_1 vdd vss logic_drv
Xdrv_f1_2 f1d_2 f1_2 vdd vss logic_drv
Xdrv_f1_3 f1d_3 f1_3 vdd vss logic_drv
Xdrv_f2_0 f2d_0 f2_0 vdd vss logic_drv
Xdrv_f2_1 f2d_1 f2_1 vdd vss logic_drv
Xdrv_f2_2 f2d_2 f2_2 vdd vss logic_drv
Xdrv_f2_3 f2d_3 f2_3 vdd vss logic_drv
Cw_b0_l b0_l vss {0.15f*wire_scale*cscale}
Cw_b1_l b1_l vss {0.15f*wire_scale*cscale}
Cw_b2_l b2_l vss {0.15f*wire_scale*cscale}
Cw_f1d_0 f1d_0 vss {0.15f*wire_scale*cscale}
Cw_f1d_1 f1d_1 vss {0.15f*wire_scale*cscale}
Cw_f1d_2 f1d_2 vss {0.15f*wire_scale*cscale}
Cw_f1d_3 f1d_3 vss {0.15f*wire_scale*cscale}
Cw_f2d_0 f2d_0 vss {0.15f*wire_scale*cscale}
Cw_f2d_1 f2d_1 vss {0.15f*wire_scale*cscale}
Cw_f2d_2 f2d_2 vss {0.15f*wire_scale*cscale}
Cw_f2d_3 f2d_3 vss {0.15f*wire_scale*cscale}
* go: the sequencer's start, tgo into the run (it holds the sequencer still
* through the power-up, see the analysis section)
Vgo go 0 pwl(0 0 {tgo-10p} 0 {tgo} {vdd})
* device under test
* receiver, the coarse line's cdc and its first ten cells (every cell
* enabled: the figures read cdc_out, t8 and t9, and t9's load is cell 10,
* whose output carries the next cell's input, tap_dummy, as t16 does in the
* dll), vdc clocking the TDC, both multiplexers with their fine landing
* latches and fine lines, as in the dll. Taps t11..t16 are not built: their
* TDC flops' d pins and the multiplexers' inputs in10..in15 are held at vss.
* At both edges of ck_tdc those taps are low in the whole line too (vdc is
* matched to cdc, so ck_tdc rises as the pulse enters cell 1 and falls as
* its tail does, with the front at t7 to t9), and the taps' state does not
* reach ck_tdc through a flop whose decision is made; the data devices of
* the unselected taps sit under select devices that are off. The TDC's
* flops, the detector's saff and the divider are loads, built as far as
* their inputs reach (the loads section)
Xrx clk_pad clk_rx vdd vss rx
.include @ROOT@/circuits/tap_dummy.sp
.include @ROOT@/circuits/mux16_path.sp
Xcdc clk_rx cdc_out vdd vss cdc
Xcell1 cdc_out t1 vdd b0 b1 b2 vdd vss coarse_cell
Xcell2 t1 t2 vdd b0 b1 b2 vdd vss coarse_cell
Xcell3 t2 t3 vdd b0 b1 b2 vdd vss coarse_cell
Xcell4 t3 t4 vdd b0 b1 b2 vdd vss coarse_cell
Xcell5 t4 t5 vdd b0 b1 b2 vdd vss coarse_cell
Xcell6 t5 t6 vdd b0 b1 b2 vdd vss coarse_cell
Xcell7 t6 t7 vdd b0 b1 b2 vdd vss coarse_cell
Xcell8 t7 t8 vdd b0 b1 b2 vdd vss coarse_cell
Xcell9 t8 t9 vdd b0 b1 b2 vdd vss coarse_cell
Xcell10 t9 t10 vdd b0 b1 b2 vdd vss coarse_cell
Xtap_dummy t10 vdd b0 b1 b2 vdd vss tap_dummy
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
* multiplexer 1 on tap 8 (in7), multiplexer 2 on tap 9 (in8), as
* benches/line.sp: each multiplexer's data path (mux16_path: its sections,
* combiner and clock combiner) with what its landing cell (mux16_land) puts
* on the nodes that this deck times, in the state that a mux16 in reset
* with clk_log low holds (every landing latch transparent, g high):
* - the selected section's four selects from four landing latches (land_lat,
*   transparent: g at vdd, g_b at vss; d is the decoder's active-low tap
*   line, a static level: vss for the selected tap, vdd for the others),
*   each with its wire; the other twelve selects, whose devices are off, at
*   vss
* - on out (mo1, mo2) the landing enable flop's clock input: the inverter
*   (1n/1p, as in mux16_land) into its four clocked devices (out_b: 2n +
*   2p fins of MOS capacitor and its wire), and the flop's four clocked
*   devices on out itself (2n + 2p fins of MOS capacitor)
* - on ck (ck1, ck2) the landing clock's aoi input (nmos 10 + pmos 5 fins of
*   MOS capacitor)
* The rest of mux16_land (decoder, enables, guard, landing clock and the
* other latches) is measured in the land deck. The fine landing latches
* held transparent by frc at vdd, with fen at vdd (as a mux16 in reset with
* clk_log low holds them: both at vdd 135 ps into the run of the deck with
* whole multiplexers, commit 62c340a at tt_0p70V_25C), so the segment's
* fine codes reach the switches
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vss vss vss vss vss vss
+ vss vss vss vss sel1_4 sel1_5 sel1_6 sel1_7 vss vss vss vss vss vss vss vss mo1 ck1 vdd vss mux16_path
Xls1_4 vdd vdd vss sel1_4 vdd vss land_lat
Xls1_5 vdd vdd vss sel1_5 vdd vss land_lat
Xls1_6 vdd vdd vss sel1_6 vdd vss land_lat
Xls1_7 vss vdd vss sel1_7 vdd vss land_lat
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss sel2_8 sel2_9 sel2_10 sel2_11 vss vss vss vss mo2 ck2 vdd vss mux16_path
Xls2_8 vss vdd vss sel2_8 vdd vss land_lat
Xls2_9 vdd vdd vss sel2_9 vdd vss land_lat
Xls2_10 vdd vdd vss sel2_10 vdd vss land_lat
Xls2_11 vdd vdd vss sel2_11 vdd vss land_lat
Cw_sel1_4 sel1_4 vss {0.15f*wire_scale*cscale}
Cw_sel1_5 sel1_5 vss {0.15f*wire_scale*cscale}
Cw_sel1_6 sel1_6 vss {0.15f*wire_scale*cscale}
Cw_sel1_7 sel1_7 vss {0.15f*wire_scale*cscale}
Cw_sel2_8 sel2_8 vss {0.15f*wire_scale*cscale}
Cw_sel2_9 sel2_9 vss {0.15f*wire_scale*cscale}
Cw_sel2_10 sel2_10 vss {0.15f*wire_scale*cscale}
Cw_sel2_11 sel2_11 vss {0.15f*wire_scale*cscale}
Ninv_mo1_p mo1_b mo1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_mo1_n mo1_b mo1 vss vss nmos_lvt l=20n nfin=1
Nmo1b_n vss mo1_b vss vss nmos_lvt l=20n nfin=2
Nmo1b_p vdd mo1_b vdd vdd pmos_lvt l=20n nfin=2
Cw_mo1_b mo1_b vss {0.15f*wire_scale*cscale}
Nmo1_n vss mo1 vss vss nmos_lvt l=20n nfin=2
Nmo1_p vdd mo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_mo2_p mo2_b mo2 vdd vdd pmos_lvt l=20n nfin=1
Ninv_mo2_n mo2_b mo2 vss vss nmos_lvt l=20n nfin=1
Nmo2b_n vss mo2_b vss vss nmos_lvt l=20n nfin=2
Nmo2b_p vdd mo2_b vdd vdd pmos_lvt l=20n nfin=2
Cw_mo2_b mo2_b vss {0.15f*wire_scale*cscale}
Nmo2_n vss mo2 vss vss nmos_lvt l=20n nfin=2
Nmo2_p vdd mo2 vdd vdd pmos_lvt l=20n nfin=2
Nck1_n vss ck1 vss vss nmos_lvt l=20n nfin=10
Nck1_p vdd ck1 vdd vdd pmos_lvt l=20n nfin=5
Nck2_n vss ck2 vss vss nmos_lvt l=20n nfin=10
Nck2_p vdd ck2 vdd vdd pmos_lvt l=20n nfin=5
Xland1 f1_0 f1_1 f1_2 f1_3 fo1_n1 fo1_n2 vdd vdd vss f1l_0 f1l_1 f1l_2 f1l_3 f1lb_0 f1lb_1 f1lb_2 f1lb_3 vdd vss fine_land
Xfl1 mo1 fo1 f1l_0 f1l_1 f1l_2 f1l_3 f1lb_0 f1lb_1 f1lb_2 f1lb_3 fo1_n1 fo1_n2 vdd vss fine_line
Xland2 f2_0 f2_1 f2_2 f2_3 fo2_n1 fo2_n2 vdd vdd vss f2l_0 f2l_1 f2l_2 f2l_3 f2lb_0 f2lb_1 f2lb_2 f2lb_3 vdd vss fine_land
Xfl2 mo2 fo2 f2l_0 f2l_1 f2l_2 f2l_3 f2lb_0 f2lb_1 f2lb_2 f2lb_3 fo2_n1 fo2_n2 vdd vss fine_line
* the half-cell pair: vdc with hb = 0 and vdc with hb = 1 on the second
* receiver, each into what ck_tdc drives in the dll, the clock pins of the
* 16 TDC saff (3n + 3p fins each) and the clock select's input a (a NAND
* input, 2n + 2p): nmos 50 + pmos 50 fins of MOS capacitor
Xrx2 clk_pad2 clk_rx2 vdd vss rx
Xvdc_h0 clk_rx2 ckh0 vss b0 b1 b2 vdd vss vdc
Xvdc_h1 clk_rx2 ckh1 vdd b0 b1 b2 vdd vss vdc
* loads
* the line's real tap load: the TDC (16 saff on vdc's clock, those of taps
* t11..t16 with d at vss), both multiplexers' data paths and the next cell;
* on fo1 and fo2 their fine landing latches' clock; the phase detector behind its two selects
* (data: fine line 2 or the strobe feedback, here at rest low; clock: vdc or
* fine line 1, both selects at 0 as in tracking); on fo2 the dll's dummy of
* fo1's set and reset edge circuits (fo2_dummy); on fo1 those circuits
* themselves (the set pulse generator, the inverter and the reset pulse
* generator, their outputs into the SR latch's inputs, an nfin=2 gate pair
* each: the strobe path beyond them is the strobe deck's); the divider on
* clk_rx, held in reset.
* The TDC's flops and the detector's saff as saff_in: the saff's own
* devices (circuits/saff.sp, the same names and sizes) from its d and clk
* pins through the StrongARM latch, with what its output latch puts on s_b
* and r_b (the gates of the s and r inverters, the q and qb drivers and the
* keepers' s_b and r_b devices: nmos 2 + pmos 3 fins a node) as MOS
* capacitors; no figure reads q, and the output latch is two stages from
* the pins. The six flops of taps t11..t16 (d at vss: each the same
* circuit on the same clock) as one saff_in of six times every fin and
* wire (nc = 6). The divider as tspc_div8_in: its reset inverter and first
* stage (circuits/tspc_div8.sp, the same names and sizes), all that clk_rx
* reaches while rst_n is low (q1 and so q1_b held, stages 2 and 3 clocked
* by q1_b do not move). Against the whole cells (commit 2959f75's deck,
* tt_0p70V_25C, bare ngspice): every table entry the same to 0.001 ps,
* with 1375 devices in place of 1782
.subckt saff_in d clk vdd vss nc=1
Ndb_p db d vdd vdd pmos_lvt l=20n nfin={1*nc}
Ndb_n db d vss vss nmos_lvt l=20n nfin={1*nc}
Ntg1_n d_m vdd d vss nmos_lvt l=20n nfin={1*nc}
Ntg1_p d_m vss d vdd pmos_lvt l=20n nfin={1*nc}
Ntg2_n d_l vdd d_m vss nmos_lvt l=20n nfin={1*nc}
Ntg2_p d_l vss d_m vdd pmos_lvt l=20n nfin={1*nc}
Ntail tail clk vss vss nmos_lvt l=20n nfin={3*nc}
Nin_l x_l d_l tail vss nmos_lvt l=20n nfin={1*nc}
Nin_r x_r db tail vss nmos_lvt l=20n nfin={1*nc}
Nshort x_l vdd x_r vss nmos_lvt l=20n nfin={1*nc}
Nxn_l s_b r_b x_l vss nmos_lvt l=20n nfin={2*nc}
Nxn_r r_b s_b x_r vss nmos_lvt l=20n nfin={2*nc}
Nxp_l s_b r_b vdd vdd pmos_lvt l=20n nfin={1*nc}
Nxp_r r_b s_b vdd vdd pmos_lvt l=20n nfin={1*nc}
Npre_l s_b clk vdd vdd pmos_lvt l=20n nfin={1*nc}
Npre_r r_b clk vdd vdd pmos_lvt l=20n nfin={1*nc}
Neq s_b clk r_b vdd pmos_lvt l=20n nfin={1*nc}
Cw_db db vss {0.15f*wire_scale*cscale*nc}
Cw_d_m d_m vss {0.15f*wire_scale*cscale*nc}
Cw_d_l d_l vss {0.15f*wire_scale*cscale*nc}
Cw_tail tail vss {0.15f*wire_scale*cscale*nc}
Cw_x_l x_l vss {0.15f*wire_scale*cscale*nc}
Cw_x_r x_r vss {0.15f*wire_scale*cscale*nc}
Cw_s_b s_b vss {0.15f*wire_scale*cscale*nc}
Cw_r_b r_b vss {0.15f*wire_scale*cscale*nc}
Nsb_n vss s_b vss vss nmos_lvt l=20n nfin={2*nc}
Nsb_p vdd s_b vdd vdd pmos_lvt l=20n nfin={3*nc}
Nrb_n vss r_b vss vss nmos_lvt l=20n nfin={2*nc}
Nrb_p vdd r_b vdd vdd pmos_lvt l=20n nfin={3*nc}
.ends saff_in
.subckt tspc_div8_in clk rst_n vdd vss
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Nxa1_pr xa1 rst vdd vdd pmos_lvt l=20n nfin=2
Nxb1_pq xb1 q1 xa1 vdd pmos_lvt l=20n nfin=2
Nx1_pc x1 clk xb1 vdd pmos_lvt l=20n nfin=2
Nx1_nq x1 q1 vss vss nmos_lvt l=20n nfin=2
Nx1_nr x1 rst vss vss nmos_lvt l=20n nfin=1
Ny1_pc y1 clk vdd vdd pmos_lvt l=20n nfin=2
Ny1_pr y1 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny1_nx y1 x1 ym1 vss nmos_lvt l=20n nfin=2
Nym1_nc ym1 clk vss vss nmos_lvt l=20n nfin=2
Nq1_py q1 y1 vdd vdd pmos_lvt l=20n nfin=2
Nq1_nc q1 clk qm1 vss nmos_lvt l=20n nfin=2
Nqm1_ny qm1 y1 vss vss nmos_lvt l=20n nfin=2
Nq1_nr q1 rst vss vss nmos_lvt l=20n nfin=1
Nq1_b_p q1_b q1 vdd vdd pmos_lvt l=20n nfin=2
Nq1_b_n q1_b q1 vss vss nmos_lvt l=20n nfin=2
Nxk1_p xk1 x1 vdd vdd pmos_lvt l=20n nfin=1
Nxk1_n xk1 x1 vss vss nmos_lvt l=20n nfin=1
Nkx1_nk x1 xk1 kx1 vss nmos_lvt l=20n nfin=1
Nkx1_nc kx1 clk vss vss nmos_lvt l=20n nfin=1
Nyk1_p yk1 y1 vdd vdd pmos_lvt l=20n nfin=1
Nyk1_n yk1 y1 vss vss nmos_lvt l=20n nfin=1
Nky1_p1 y1 yk1 kyp1a vdd pmos_lvt l=20n nfin=1
Nky1_p2 kyp1a yk1 kyp1b vdd pmos_lvt l=20n nfin=1
Nky1_p3 kyp1b yk1 vdd vdd pmos_lvt l=20n nfin=1
Nky1_nk y1 yk1 kyn1 vss nmos_lvt l=20n nfin=1
Nky1_nc kyn1 clk vss vss nmos_lvt l=20n nfin=1
Nkq1_pb q1 q1_b kqp1 vdd pmos_lvt l=20n nfin=1
Nkq1_pc kqp1 clk vdd vdd pmos_lvt l=20n nfin=1
Nkq1_n1 q1 q1_b kqn1a vss nmos_lvt l=20n nfin=1
Nkq1_n2 kqn1a q1_b kqn1b vss nmos_lvt l=20n nfin=1
Nkq1_n3 kqn1b q1_b vss vss nmos_lvt l=20n nfin=1
Cw_rst rst vss {0.15f*wire_scale*cscale}
Cw_xa1 xa1 vss {0.15f*wire_scale*cscale}
Cw_xb1 xb1 vss {0.15f*wire_scale*cscale}
Cw_x1 x1 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_ym1 ym1 vss {0.15f*wire_scale*cscale}
Cw_q1 q1 vss {0.15f*wire_scale*cscale}
Cw_qm1 qm1 vss {0.15f*wire_scale*cscale}
Cw_q1_b q1_b vss {0.15f*wire_scale*cscale}
Cw_xk1 xk1 vss {0.15f*wire_scale*cscale}
Cw_kx1 kx1 vss {0.15f*wire_scale*cscale}
Cw_yk1 yk1 vss {0.15f*wire_scale*cscale}
Cw_kyp1a kyp1a vss {0.15f*wire_scale*cscale}
Cw_kyp1b kyp1b vss {0.15f*wire_scale*cscale}
Cw_kyn1 kyn1 vss {0.15f*wire_scale*cscale}
Cw_kqp1 kqp1 vss {0.15f*wire_scale*cscale}
Cw_kqn1a kqn1a vss {0.15f*wire_scale*cscale}
Cw_kqn1b kqn1b vss {0.15f*wire_scale*cscale}
.ends tspc_div8_in
Xtdc0 t1 ck_tdc vdd vss saff_in
Xtdc1 t2 ck_tdc vdd vss saff_in
Xtdc2 t3 ck_tdc vdd vss saff_in
Xtdc3 t4 ck_tdc vdd vss saff_in
Xtdc4 t5 ck_tdc vdd vss saff_in
Xtdc5 t6 ck_tdc vdd vss saff_in
Xtdc6 t7 ck_tdc vdd vss saff_in
Xtdc7 t8 ck_tdc vdd vss saff_in
Xtdc8 t9 ck_tdc vdd vss saff_in
Xtdc9 t10 ck_tdc vdd vss saff_in
Xtdc10_15 vss ck_tdc vdd vss saff_in nc=6
Xsel_d fo2 vss vss pd_d vss vdd vss pd_sel
Xsel_c ck_tdc fo1 vss pd_c pd_c vdd vss pd_sel
Xpd pd_d pd_c vdd vss saff_in
.include @ROOT@/circuits/fo2_dummy.sp
Xfo2_dummy fo2 vdd vss fo2_dummy
Xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Xpg_reset fo1_b reset_p vdd vss pulse_gen
Nld_set_n vss set_p vss vss nmos_lvt l=20n nfin=2
Nld_set_p vdd set_p vdd vdd pmos_lvt l=20n nfin=2
Nld_reset_n vss reset_p vss vss nmos_lvt l=20n nfin=2
Nld_reset_p vdd reset_p vdd vdd pmos_lvt l=20n nfin=2
Xdiv clk_rx vss vdd vss tspc_div8_in
Nh0_n vss ckh0 vss vss nmos_lvt l=20n nfin=50
Nh0_p vdd ckh0 vdd vdd pmos_lvt l=20n nfin=50
Nh1_n vss ckh1 vss vss nmos_lvt l=20n nfin=50
Nh1_p vdd ckh1 vdd vdd pmos_lvt l=20n nfin=50
* analysis
* ngspice runs this deck at its largest step throughout, so the step sets both
* the run time and the delays' error (docs/failures/bench_time_step.md); 1.5 ps
* and reltol 3e-3, vntol 1e-5 (docs/failures/model_bench_time.md).
* uic: no operating point. The transient starts from 0 V at every node
* with the supply at vdd and powers the blocks up itself (as the loop and
* agree decks do), and the sequencer starts at tgo, when every node has
* come to its powered level (the input low). The pseudo-transient
* operating point that this deck had before (optran 0 0 0 2p 300p 200p)
* was not the transient's start: its Initial Transient Solution gave vdd
* at half its value (0.35 V at tt_0p70V_25C, 0.3325 V at ss_0p665V_105C)
* with the line's nodes within a few uV of 0, so the run powered up from
* there in its first 100 ps (docs/failures/model_line_first_segment.md).
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {tmax} uic
* measures
* The run stops when
* seq_done rises (all eight segments done: 0.3 V, under half of every
* corner's vdd); the bench fails a run that did not stop so.
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(clk_pad) v(clk_rx) v(cdc_out) v(t8) v(t9) v(ck_tdc) v(mo1) v(mo2) v(fo1) v(fo2) v(clk_rx2) v(ckh0) v(ckh1) v(b0) v(b1) v(b2) v(seq_done) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(f2_0) v(f2_1) v(f2_2) v(f2_3)
.control
stop when v(seq_done) > 0.3
run
wrdata line_wave.txt v(clk_pad) v(clk_rx) v(cdc_out) v(t8) v(t9) v(ck_tdc) v(mo1) v(mo2) v(fo1) v(fo2) v(clk_rx2) v(ckh0) v(ckh1) v(b0) v(b1) v(b2) v(seq_done) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(f2_0) v(f2_1) v(f2_2) v(f2_3)
rusage traniter tranpoints
echo line deck end
.endc
.end
