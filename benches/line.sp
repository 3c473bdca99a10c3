* line bench: coarse delay line (cdc and 16 coarse_cell), cell delay tau per band, range and band overlap
* parameters
* One transient runs the eight bands one after another, in Gray order
* (0 1 3 2 6 7 5 4: one band bit changes at each window start s1 .. s7).
* Window k (from s_k to s_k+1) opens with the band switch; tlead later come
* three input edges thalf apart, of alternating polarity (rise fall rise in
* windows 0, 2, 4, 6; fall rise fall in the others).  The first edge of a
* window only warms the line up: the operating point, and a band switch,
* leave band capacitors at levels that the periodic state never has (the
* first rising edge through 16 cells of band 7 after the operating point was
* 3% slower than the next at ss_0p665V_105C, 105 C); the second and third
* are measured.  thalf 250 ps, the phases of the 2 GHz clock that this bench
* ran before, keeps every node settled before the next edge (150 ps made
* band 7 1.6% faster at ss 105 C).  tlead 60 ps lets the band bits settle
* through their drivers before the first edge enters the line.
* Window lengths: tlead + 2 thalf + the receiver and cdc (50 ps) + 16 cells
* of the band's tau at ss_0p665V_105C (105 C), the slowest case the rows ask
* for, with 10% margin, + 12 ps, rounded up to 10 ps.  A window too short
* for its band shows in the post script as a wrong edge count or a band bit
* moving inside a window, and then no figure is printed.
* tmax: the time step (ngspice keeps it at tmax throughout: the kit's
* compiled device model gives no truncation-error step control here).  The
* step's error in tau grows as (tmax/tau)^2: at 2.5 ps band 0 at
* ff_0p735V_m20C (-20 C) read 0.96% slow against a 1 ps run.  The
* measurement's resolution is this step error: over the first two windows
* at ss_0p665V_105C (105 C), the former deck at 2.2 ps read band 0 21.778
* ps and band 1 27.083 ps against 21.733 and 27.045 ps at 1 ps (+0.21%,
* +0.14%); at 4 ps 21.906 and 27.197 (+0.80%, +0.56%), and the 4 ps run
* took 62 s against 85 s at 2.2 ps (43% fewer steps, each with more
* Newton iterations): the step stays at 2.2 ps (bare ngspice, the deck of
* `signoff sim signoff/loquart.toml line --corner ss_0p665V_105C` cut at
* s2, one run at a time beside other runs on the machine).
.param tlead=60p
.param thalf=250p
.param tedge=12p
.param tmax=2.2p
.param s0=0
.param s1={s0+1010p}
.param s2={s1+1100p}
.param s3={s2+1230p}
.param s4={s3+1140p}
.param s5={s4+1370p}
.param s6={s5+1470p}
.param s7={s6+1340p}
.param s8={s7+1240p}
.csparam tstop_s={s8}
* sources
* supplies: vdd for the line and its loads, vdd_rx for the receiver; the
* input through 100 ohm (scaled by rscale) with 12 ps edges into the receiver
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pwl(0 0 {s0+tlead+0*thalf} {0} {s0+tlead+0*thalf+tedge} {vdd}
+ {s0+tlead+1*thalf} {vdd} {s0+tlead+1*thalf+tedge} {0} {s0+tlead+2*thalf} {0}
+ {s0+tlead+2*thalf+tedge} {vdd} {s1+tlead+0*thalf} {vdd} {s1+tlead+0*thalf+tedge} {0}
+ {s1+tlead+1*thalf} {0} {s1+tlead+1*thalf+tedge} {vdd} {s1+tlead+2*thalf} {vdd}
+ {s1+tlead+2*thalf+tedge} {0} {s2+tlead+0*thalf} {0} {s2+tlead+0*thalf+tedge} {vdd}
+ {s2+tlead+1*thalf} {vdd} {s2+tlead+1*thalf+tedge} {0} {s2+tlead+2*thalf} {0}
+ {s2+tlead+2*thalf+tedge} {vdd} {s3+tlead+0*thalf} {vdd} {s3+tlead+0*thalf+tedge} {0}
+ {s3+tlead+1*thalf} {0} {s3+tlead+1*thalf+tedge} {vdd} {s3+tlead+2*thalf} {vdd}
+ {s3+tlead+2*thalf+tedge} {0} {s4+tlead+0*thalf} {0} {s4+tlead+0*thalf+tedge} {vdd}
+ {s4+tlead+1*thalf} {vdd} {s4+tlead+1*thalf+tedge} {0} {s4+tlead+2*thalf} {0}
+ {s4+tlead+2*thalf+tedge} {vdd} {s5+tlead+0*thalf} {vdd} {s5+tlead+0*thalf+tedge} {0}
+ {s5+tlead+1*thalf} {0} {s5+tlead+1*thalf+tedge} {vdd} {s5+tlead+2*thalf} {vdd}
+ {s5+tlead+2*thalf+tedge} {0} {s6+tlead+0*thalf} {0} {s6+tlead+0*thalf+tedge} {vdd}
+ {s6+tlead+1*thalf} {vdd} {s6+tlead+1*thalf+tedge} {0} {s6+tlead+2*thalf} {0}
+ {s6+tlead+2*thalf+tedge} {vdd} {s7+tlead+0*thalf} {vdd} {s7+tlead+0*thalf+tedge} {0}
+ {s7+tlead+1*thalf} {0} {s7+tlead+1*thalf+tedge} {vdd} {s7+tlead+2*thalf} {vdd}
+ {s7+tlead+2*thalf+tedge} {0})
Rclk clk_src clk_pad {100*rscale}
* the band code, as the logic puts it out, reaches the cells through a
* driver of two inverters per bit (4n/4p, then 24n/24p: b2 drives 233 fins
* of switch and keeper gate in the 16 cells and vdc); the sources stand for
* the logic's flops, with 12 ps edges at the window starts
Vb0 b0_in 0 pwl(0 {0} {s1} {0} {s1+tedge} {vdd} {s3} {vdd} {s3+tedge} {0} {s5} {0} {s5+tedge} {vdd} {s7} {vdd} {s7+tedge} {0})
Vb1 b1_in 0 pwl(0 {0} {s2} {0} {s2+tedge} {vdd} {s6} {vdd} {s6+tedge} {0})
Vb2 b2_in 0 pwl(0 {0} {s4} {0} {s4+tedge} {vdd})
Nb0_1p b0_m b0_in vdd vdd pmos_lvt l=20n nfin=4
Nb0_1n b0_m b0_in vss vss nmos_lvt l=20n nfin=4
Nb0_2p b0 b0_m vdd vdd pmos_lvt l=20n nfin=24
Nb0_2n b0 b0_m vss vss nmos_lvt l=20n nfin=24
Nb1_1p b1_m b1_in vdd vdd pmos_lvt l=20n nfin=4
Nb1_1n b1_m b1_in vss vss nmos_lvt l=20n nfin=4
Nb1_2p b1 b1_m vdd vdd pmos_lvt l=20n nfin=24
Nb1_2n b1 b1_m vss vss nmos_lvt l=20n nfin=24
Nb2_1p b2_m b2_in vdd vdd pmos_lvt l=20n nfin=4
Nb2_1n b2_m b2_in vss vss nmos_lvt l=20n nfin=4
Nb2_2p b2 b2_m vdd vdd pmos_lvt l=20n nfin=24
Nb2_2n b2 b2_m vss vss nmos_lvt l=20n nfin=24
Cw_b0_m b0_m vss {0.15f*wire_scale*cscale}
Cw_b1_m b1_m vss {0.15f*wire_scale*cscale}
Cw_b2_m b2_m vss {0.15f*wire_scale*cscale}
Cw_b0 b0 vss {0.15f*wire_scale*cscale}
Cw_b1 b1 vss {0.15f*wire_scale*cscale}
Cw_b2 b2 vss {0.15f*wire_scale*cscale}
* the receiver, on its own supply
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* every cell enabled (en0..en15 = vdd)
.include circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
* loads
* the line's real load on every tap, as in the dll (circuits/dll.sp): the
* TDC (16 saff, clocked by vdc from clk_rx), the data inputs of both tap
* multiplexers (Gray selects 0100 and 1100: taps 8 and 9) and the next
* cell, on t16 the next cell's dummy (tap_dummy)
.include circuits/tdc.sp
.include circuits/tap_dummy.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
Xtap_dummy t16 vdd b0 b1 b2 vdd vss tap_dummy
* vdc's other two clock pins in the dll, the phase detector's saff and
* fo1_dummy's saff (nmos 3 + pmos 3 fins each), as MOS capacitors; the
* figure reads the line alone, and the saff d pins that fine line 2 and
* fine line 1 drive are no load of a tap
Nck_pd_n vss ck_tdc vss vss nmos_lvt l=20n nfin=6
Nck_pd_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=6
* clk_log and rst_n of each multiplexer at vss: rst_n low holds its select
* landing latches transparent, so the static selects reach the select devices
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo1 fen1 frc1 vdd vss mux16
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vdd vss vss mo2 fen2 frc2 vdd vss mux16
* each multiplexer's output carries what it drives in the dll, its fine
* line's input inverter (nmos 3 + pmos 3 fins), as MOS capacitors: the fine
* lines and what they drive are no load of a tap
Nmo1_n vss mo1 vss vss nmos_lvt l=20n nfin=3
Nmo1_p vdd mo1 vdd vdd pmos_lvt l=20n nfin=3
Nmo2_n vss mo2 vss vss nmos_lvt l=20n nfin=3
Nmo2_p vdd mo2 vdd vdd pmos_lvt l=20n nfin=3
* analysis
.option method=trap klu reltol=3e-3
.tran {tmax} {s8}
* measures
* The operating point comes from a pseudo-transient (optran in the control
* section), at every corner: at ff_0p735V_m20C (-20 C) ngspice's operating
* point meets a singular matrix at the internal drain and source nodes of
* MOS capacitors (source, drain and bulk on one rail) and, in this fine
* bench with the pulse generators, does not converge at all
* (docs/failures/fine_bench_op_ff.md); in a transient every such node has
* its capacitance's companion conductance.
* The control section writes line_wave.txt (ngspice wrdata: clk_rx, cdc
* out, t1, t16, b0, b1, b2, vdd) when the transient reached its end, and
* scripts/line_post.tcl (the bench's post script) computes every figure
* from it (meas::line_windows and meas::line_figures in scripts/meas.tcl):
* per band tau = (t16 - cdc out)/16 of the measured falling and rising
* edges, averaged; the warm-up edge's tau must agree with the measured edge
* of its polarity within 2 ps, or an edge was lost or the edges are paired
* wrong; then f_low_ghz, f_high_ghz and overlap_pct.
* Run time, one thread, bare ngspice (`make bare BENCH=line CORNER=...`,
* this deck): 138 s at tt_0p70V_25C, 132 s at ss_0p665V_105C (105 C), 137 s
* at ff_0p735V_m20C (-20 C), wall and user alike (machine load about 6 on
* 8 cores); 149 to 152 s user in a second set of the same three runs; about
* 200 s wall with the machine's cores more loaded by other runs.  The deck it
* replaced (nine runs of 1750 ps at 1 ps steps) took about 15 minutes.
* Compared with that deck's figures (tau per band at ss 105 C and ff -20 C,
* and at tt 25 C the fine bench's tau, which was measured the same way):
* every band within +0.42% at tt, +0.23% at ss, +0.71% at ff (band 0
* each time, the fastest edges; the rest within 0.3%); f_high 5.7394 GHz at
* ss 105 C against 5.7532, f_low 2.4198 GHz at ff -20 C against 2.42,
* overlap 75.64% at ss 105 C against 75.49%.  Its power run at 4 GHz is
* dropped: no row reads it (the loop bench's power row is the figure).
* This deck carries only what hangs on the taps in the dll: t16 its next
* cell (tap_dummy; the deck before left t16 without it), vdc its 18 clock
* pins, each multiplexer output its fine line's input gate (the fine lines
* and the phase detector behind them are no load of a tap), and cdc its
* dummy of 18 clock pins.  Run time, wall, a run a time of `signoff sim
* signoff/loquart.toml line --corner C` beside other runs (load 10 to 13
* on the 8 cores), -20 / 105 C:
*   ss_0p665V_105C  404 / 355 s (the deck before: 336 / 344 s, two at a
*                   time at a lighter load)
*   tt_0p70V_25C    105 C only: 415 s (-20 C not run)
*   ff_0p735V_m20C  498 / 431 s
* (417 to 445 s a run of the deck before in CI's run at ac20e13): no
* faster; the aim of 2 minutes is not met (cell_bench_time in
* signoff/pending, docs/failures/cell_bench_time.md).
* Figures, -20 / 105 C (f_low_ghz, f_high_ghz, overlap_pct), this deck
* against the deck before:
*   ss_0p665V_105C  1.5616 / 1.3136, 6.3633 / 5.7105, 78.076 / 75.748
*                   against 1.5655 / 1.3167, 6.3939 / 5.7397, 77.996 /
*                   75.643 (the deck before, run here)
*   tt_0p70V_25C    105 C only: 1.6731, 7.3729, 76.452 (not run before)
*   ff_0p735V_m20C  -20 C: 2.4129, 10.2209, 79.376; 105 C: 2.0527, 9.1464, 77.448
*                   (the deck before: range_low 2.42 GHz at ff -20 C,
*                   CI's run; not run here)
* The deck before in CI's run (README's table): range_low 2.42 GHz at ff
* -20 C, range_high 5.7397 GHz and band_overlap 75.643% at ss 105 C.  Every
* band's tau at ss reads 0.09 to 0.12 ps higher, as a constant, above the
* step's resolution of about 0.2%: t16 now carries the next cell's input
* (nmos 3 + pmos 2 fins on the 7 of a saff and two multiplexer inputs):
* 0.11 ps a cell is 1.8 ps over the 16 cells, put down to cell 16 driving
* that load (inferred: the load changes were not run apart).
.control
shell rm -f line_wave.txt
* operating point by a pseudo-transient: no Newton, gmin or source stepping
* from the start; supplies ramped up over 100 ps, 300 ps at 2 ps steps
optran 0 0 0 2p 300p 100p
run
let tend = time[length(time)-1]
if tend < $&tstop_s - 0.5e-12
  echo line bench: the transient stopped at $&tend s, before its end
else
  wrdata line_wave.txt v(clk_rx) v(xline.cdc_out) v(t1) v(t16) v(b0) v(b1) v(b2) v(vdd)
end
echo line bench end
.endc
.end
