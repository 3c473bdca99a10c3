* model bench, line deck: one band of the coarse line with its real tap loads; cell delay, cdc, vdc with hb, receiver, multiplexers and fine lines
*
* Run by model/model_bench.tcl once per band (it rewrites the .param lines
* of the parameters section, nothing else); with the defaults it runs in
* bare ngspice with a header (scripts/header.tcl) in front. It prints
* nothing: it writes line_wave.txt, whose edges model/blockmeas.tcl turns
* into delays (blk::line_delays states each equation).
*
* parameters
* band: band code b2 b1 b0 as a number 0..7. fc1, fc2: static fine codes of
* fine lines 1 and 2. pw: width of the one input pulse (its rising edge at
* 40 ps); the run ends at tstop, when the falling edge has left fine line 2
* (the driver computes it from the slowest band's figures).
.param band=1
.param fc1=0
.param fc2=15
.param pw=120p
.param tstop=900p
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*floor(band/4)}
.param f1v0={vdd*(fc1-2*floor(fc1/2))}
.param f1v1={vdd*(floor(fc1/2)-2*floor(fc1/4))}
.param f1v2={vdd*(floor(fc1/4)-2*floor(fc1/8))}
.param f1v3={vdd*(floor(fc1/8)-2*floor(fc1/16))}
.param f2v0={vdd*(fc2-2*floor(fc2/2))}
.param f2v1={vdd*(floor(fc2/2)-2*floor(fc2/4))}
.param f2v2={vdd*(floor(fc2/4)-2*floor(fc2/8))}
.param f2v3={vdd*(floor(fc2/8)-2*floor(fc2/16))}
* sources
* one supply; band and fine codes as the static levels the logic holds;
* the input pulse with 12 ps edges behind 100 ohm (scaled by rscale) into
* the receiver, as in benches/line.sp; a second receiver from an equal
* source feeds the pair of vdc that gives the half cell (hb = 0 and 1)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vf1_0 f1_0 0 {f1v0}
Vf1_1 f1_1 0 {f1v1}
Vf1_2 f1_2 0 {f1v2}
Vf1_3 f1_3 0 {f1v3}
Vf2_0 f2_0 0 {f2v0}
Vf2_1 f2_1 0 {f2v1}
Vf2_2 f2_2 0 {f2v2}
Vf2_3 f2_3 0 {f2v3}
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {pw} 10n)
Rclk clk_src clk_pad {100*rscale}
Vclk2 clk_src2 0 pulse(0 {vdd} 40p 12p 12p {pw} 10n)
Rclk2 clk_src2 clk_pad2 {100*rscale}
* device under test
* receiver, the coarse line (cdc and 16 cells, every cell enabled), vdc
* clocking the TDC, both multiplexers and fine lines, as in the dll
Xrx clk_pad clk_rx vdd vss rx
.include @ROOT@/circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
* multiplexer 1 on tap 8 (in7, Gray 0100), multiplexer 2 on tap 9 (in8,
* Gray 1100), as benches/line.sp
* clk_log and rst_n of each multiplexer at vss: rst_n low holds its select
* landing latches transparent, so the static selects reach the select devices
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo1 fen1 frc1 vdd vss mux16
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vdd vss vss mo2 fen2 frc2 vdd vss mux16
Xfl1 mo1 fo1 f1_0 f1_1 f1_2 f1_3 vdd vss fine_line
Xfl2 mo2 fo2 f2_0 f2_1 f2_2 f2_3 vdd vss fine_line
* the half-cell pair: vdc with hb = 0 and vdc with hb = 1 on the second
* receiver, each into the clock pins of 17 saff (nmos 51 + pmos 51 fins of
* MOS capacitor, as the dummy in circuits/cdc.sp)
Xrx2 clk_pad2 clk_rx2 vdd vss rx
Xvdc_h0 clk_rx2 ckh0 vss b0 b1 b2 vdd vss vdc
Xvdc_h1 clk_rx2 ckh1 vdd b0 b1 b2 vdd vss vdc
* loads
* the line's real tap load, as benches/line.sp: the TDC (16 saff on vdc's
* clock) and the phase detector on fine line 2; on fine line 1 the inverter
* in front of the reset pulse generator and the input gates of both pulse
* generators (nmos 3 + pmos 3 fins each), as benches/fine.sp; the divider
* on clk_rx, held in reset, as in the dll
.include @ROOT@/circuits/tdc.sp
Xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
Xpd fo2 ck_tdc early early_b vdd vss saff
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Npg_set_n vss fo1 vss vss nmos_lvt l=20n nfin=3
Npg_set_p vdd fo1 vdd vdd pmos_lvt l=20n nfin=3
Npg_reset_n vss fo1_b vss vss nmos_lvt l=20n nfin=3
Npg_reset_p vdd fo1_b vdd vdd pmos_lvt l=20n nfin=3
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
* and reltol 3e-3, vntol 1e-5 in place of 1 ps and the defaults moved no delay
* of bands 0 and 7 by more than 0.15 ps at any corner and cut the Newton
* iterations by a third (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {tstop}
* measures
* The operating point comes from a pseudo-transient (optran), as in
* benches/line.sp: at ff_0p735V_m20C in band 7 ngspice's own operating point
* failed ("Transient op failed", trouble with node clk_pad) once mux16 had
* its landing latches (docs/failures/fine_bench_op_ff.md has the cause met in
* the line and fine benches); supplies ramped over 100 ps, 200 ps at 4 ps
* steps (in place of 300 ps at 2 ps: no delay of band 0 at tt_0p70V_25C moved
* by more than 0.07 ps)
.control
optran 0 0 0 4p 200p 100p
run
wrdata line_wave.txt v(clk_pad) v(clk_rx) v(xline.cdc_out) v(t8) v(t9) v(ck_tdc) v(mo1) v(mo2) v(fo1) v(fo2) v(clk_rx2) v(ckh0) v(ckh1)
echo line deck end
.endc
.end
