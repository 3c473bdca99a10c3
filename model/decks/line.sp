* model bench, line deck: the eight bands of the coarse line in one transient with the dll's loads; cells, cdc, vdc with hb, receiver, multiplexers and fine lines
*
* Run by model/model_bench.tcl once a corner (it rewrites nothing but the
* .param lines of the parameters section); with the defaults it runs in bare
* ngspice with a header (scripts/header.tcl) in front. It prints nothing: it
* writes line_wave.txt, whose edges model/blockmeas.tcl turns into delays
* (blk::line_segments cuts the run into its eight segments, blk::line_delays
* states each equation).
*
* One operating point, then eight segments, one a band, each timed by the
* circuit's own edges (a sequencer of XSPICE gates in the sources section,
* the bench's stimulus, not a part of the IP): a segment's input pulse rises
* lead after the band steps and falls when tap t6 has risen (so its width is
* the receiver, cdc and six cells of that band, at least 6 tau, which a
* narrower pulse's falling edge needs: with 4 cells, tau_f of band 7 at tt
* came out 0.375 ps short); the band steps to the next segment's when the
* line's measured nodes (t4, t6, t9, the half-cell pair) are low again, and
* the fine codes step when both fine lines' outputs are low again, while the
* next pulse is still in the line (the band's loads are the line's only, the
* fine codes the fine lines'). After band 7's fine line edges the flag
* seq_done rises and the run stops there (stop when). So each band's run
* length follows from its own tau and codes, and no band waits for the
* slowest.
*
* parameters
* lead: from a band and code step to the segment's input rise (the band and
* code levels settle). tmax: a bound on the run, past the eight segments at
* every corner; a run that reaches it has not finished its segments and fails.
.param lead=40p
.param tmax=12n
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
abusy [d_clk d_t4 d_t6 d_t9 d_h1] d_busy seq_or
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
* fine line 1's output after it (the fine lines' outputs settle through a
* short pulse in the first 80 ps after the operating point); the counters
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
* Band bits b0..b2 (the band counter) and the flag seq_done (done) as levels with
* 10 ps edges; the fine codes through the logic's drivers (logic_drv) into
* the landing latches, as in the dll.
aclk_dac [d_clk] [clk_src] seq_dac
Rclk clk_src clk_pad {100*rscale}
Rclk2 clk_src clk_pad2 {100*rscale}
alvl [d_k0 d_k1 d_k2 d_done d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f2_0 d_f2_1 d_f2_2 d_f2_3]
+ [b0 b1 b2 seq_done f1d_0 f1d_1 f1d_2 f1d_3 f2d_0 f2d_1 f2d_2 f2d_3] seq_lvl
Xdrv_f1_0 f1d_0 f1_0 vdd vss logic_drv
Xdrv_f1_1 f1d_1 f1_1 vdd vss logic_drv
Xdrv_f1_2 f1d_2 f1_2 vdd vss logic_drv
Xdrv_f1_3 f1d_3 f1_3 vdd vss logic_drv
Xdrv_f2_0 f2d_0 f2_0 vdd vss logic_drv
Xdrv_f2_1 f2d_1 f2_1 vdd vss logic_drv
Xdrv_f2_2 f2d_2 f2_2 vdd vss logic_drv
Xdrv_f2_3 f2d_3 f2_3 vdd vss logic_drv
* go: the sequencer's start, 100 ps after the operating point (it holds the
* sequencer still through the pseudo-transient operating point and the
* settling after it)
Vgo go 0 pwl(0 0 90p 0 100p {vdd})
* device under test
* receiver, the coarse line (cdc and 16 cells, every cell enabled) with the
* next cell's load on t16 (tap_dummy), vdc clocking the TDC, both
* multiplexers with their fine landing latches and fine lines, as in the dll
Xrx clk_pad clk_rx vdd vss rx
.include @ROOT@/circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
.include @ROOT@/circuits/tap_dummy.sp
Xtap_dummy t16 vdd b0 b1 b2 vdd vss tap_dummy
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
* multiplexer 1 on tap 8 (in7, Gray 0100), multiplexer 2 on tap 9 (in8,
* Gray 1100), as benches/line.sp; clk_log and rst_n of each multiplexer at
* vss: rst_n low holds its select landing latches transparent and raises its
* frc, which holds its fine landing transparent, so the static selects and the
* segment's fine codes reach the switches
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo1 fen1 frc1 vdd vss mux16
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vdd vss vss mo2 fen2 frc2 vdd vss mux16
Xland1 f1_0 f1_1 f1_2 f1_3 fo1 fen1 frc1 f1l_0 f1l_1 f1l_2 f1l_3 vdd vss fine_land
Xfl1 mo1 fo1 f1l_0 f1l_1 f1l_2 f1l_3 vdd vss fine_line
Xland2 f2_0 f2_1 f2_2 f2_3 fo2 fen2 frc2 f2l_0 f2l_1 f2l_2 f2l_3 vdd vss fine_land
Xfl2 mo2 fo2 f2l_0 f2l_1 f2l_2 f2l_3 vdd vss fine_line
* the half-cell pair: vdc with hb = 0 and vdc with hb = 1 on the second
* receiver, each into the clock pins of 17 saff (nmos 51 + pmos 51 fins of
* MOS capacitor, as the dummy in circuits/cdc.sp)
Xrx2 clk_pad2 clk_rx2 vdd vss rx
Xvdc_h0 clk_rx2 ckh0 vss b0 b1 b2 vdd vss vdc
Xvdc_h1 clk_rx2 ckh1 vdd b0 b1 b2 vdd vss vdc
* loads
* the line's real tap load: the TDC (16 saff on vdc's clock), both
* multiplexers and the next cell; the phase detector behind its two selects
* (data: fine line 2 or the strobe feedback, here at rest low; clock: vdc or
* fine line 1, both selects at 0 as in tracking); on fo2 the dll's dummy of
* fo1's set and reset edge circuits (fo2_dummy); on fo1 those circuits
* themselves (the set pulse generator, the inverter and the reset pulse
* generator, their outputs into the SR latch's inputs, an nfin=2 gate pair
* each: the strobe path beyond them is the strobe deck's); each TDC output
* and the detector's output into a logic flop's input (an nfin=2 gate
* pair); the divider on clk_rx, held in reset
.include @ROOT@/circuits/tdc.sp
Xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
Xsel_d fo2 vss vss pd_d pd_d vdd vss pd_sel
Xsel_c ck_tdc fo1 vss pd_c vss vdd vss pd_sel
Xpd pd_d pd_c early early_b vdd vss saff
.include @ROOT@/circuits/fo2_dummy.sp
Xfo2_dummy fo2 vdd vss fo2_dummy
Nld_q0_n vss q0 vss vss nmos_lvt l=20n nfin=2
Nld_q0_p vdd q0 vdd vdd pmos_lvt l=20n nfin=2
Nld_q1_n vss q1 vss vss nmos_lvt l=20n nfin=2
Nld_q1_p vdd q1 vdd vdd pmos_lvt l=20n nfin=2
Nld_q2_n vss q2 vss vss nmos_lvt l=20n nfin=2
Nld_q2_p vdd q2 vdd vdd pmos_lvt l=20n nfin=2
Nld_q3_n vss q3 vss vss nmos_lvt l=20n nfin=2
Nld_q3_p vdd q3 vdd vdd pmos_lvt l=20n nfin=2
Nld_q4_n vss q4 vss vss nmos_lvt l=20n nfin=2
Nld_q4_p vdd q4 vdd vdd pmos_lvt l=20n nfin=2
Nld_q5_n vss q5 vss vss nmos_lvt l=20n nfin=2
Nld_q5_p vdd q5 vdd vdd pmos_lvt l=20n nfin=2
Nld_q6_n vss q6 vss vss nmos_lvt l=20n nfin=2
Nld_q6_p vdd q6 vdd vdd pmos_lvt l=20n nfin=2
Nld_q7_n vss q7 vss vss nmos_lvt l=20n nfin=2
Nld_q7_p vdd q7 vdd vdd pmos_lvt l=20n nfin=2
Nld_q8_n vss q8 vss vss nmos_lvt l=20n nfin=2
Nld_q8_p vdd q8 vdd vdd pmos_lvt l=20n nfin=2
Nld_q9_n vss q9 vss vss nmos_lvt l=20n nfin=2
Nld_q9_p vdd q9 vdd vdd pmos_lvt l=20n nfin=2
Nld_q10_n vss q10 vss vss nmos_lvt l=20n nfin=2
Nld_q10_p vdd q10 vdd vdd pmos_lvt l=20n nfin=2
Nld_q11_n vss q11 vss vss nmos_lvt l=20n nfin=2
Nld_q11_p vdd q11 vdd vdd pmos_lvt l=20n nfin=2
Nld_q12_n vss q12 vss vss nmos_lvt l=20n nfin=2
Nld_q12_p vdd q12 vdd vdd pmos_lvt l=20n nfin=2
Nld_q13_n vss q13 vss vss nmos_lvt l=20n nfin=2
Nld_q13_p vdd q13 vdd vdd pmos_lvt l=20n nfin=2
Nld_q14_n vss q14 vss vss nmos_lvt l=20n nfin=2
Nld_q14_p vdd q14 vdd vdd pmos_lvt l=20n nfin=2
Nld_q15_n vss q15 vss vss nmos_lvt l=20n nfin=2
Nld_q15_p vdd q15 vdd vdd pmos_lvt l=20n nfin=2
Nld_early_n vss early vss vss nmos_lvt l=20n nfin=2
Nld_early_p vdd early vdd vdd pmos_lvt l=20n nfin=2
Cw_early early vss {0.15f*wire_scale*cscale}
Xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Xpg_reset fo1_b reset_p vdd vss pulse_gen
Nld_set_n vss set_p vss vss nmos_lvt l=20n nfin=2
Nld_set_p vdd set_p vdd vdd pmos_lvt l=20n nfin=2
Nld_reset_n vss reset_p vss vss nmos_lvt l=20n nfin=2
Nld_reset_p vdd reset_p vdd vdd pmos_lvt l=20n nfin=2
Xdiv clk_rx vss clk_log vdd vss tspc_div8
Nh0_n vss ckh0 vss vss nmos_lvt l=20n nfin=51
Nh0_p vdd ckh0 vdd vdd pmos_lvt l=20n nfin=51
Nh1_n vss ckh1 vss vss nmos_lvt l=20n nfin=51
Nh1_p vdd ckh1 vdd vdd pmos_lvt l=20n nfin=51
Cw_ckh0 ckh0 vss {0.15f*wire_scale*cscale}
Cw_ckh1 ckh1 vss {0.15f*wire_scale*cscale}
* analysis
* ngspice runs this deck at its largest step throughout, so the step sets both
* the run time and the delays' error (docs/failures/bench_time_step.md); 1.5 ps
* and reltol 3e-3, vntol 1e-5 (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {tmax}
* measures
* The operating point: optran 1 1 1 (gmin and source stepping; at
* ff_0p735V_m20C the pseudo-transient alone, 200 ps at 4 ps steps, failed
* with a singular matrix at fine line 2's switched-load nodes:
* docs/failures/model_line_op_ff.md), then the pseudo-transient's supply
* ramp as in model/decks/strobe.sp should it be needed. The run stops when seq_done rises (all eight
* segments done: 0.3 V, under half of every corner's vdd); the bench fails
* a run that did not stop so.
.control
optran 1 1 1 1p 300p 200p
stop when v(seq_done) > 0.3
run
wrdata line_wave.txt v(clk_pad) v(clk_rx) v(xline.cdc_out) v(t8) v(t9) v(ck_tdc) v(mo1) v(mo2) v(fo1) v(fo2) v(clk_rx2) v(ckh0) v(ckh1) v(b0) v(b1) v(b2) v(seq_done)
rusage traniter tranpoints
echo line deck end
.endc
.end
