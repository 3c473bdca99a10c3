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
* are measured.  After a band switch the warm-up edge's delay a cell, less
* that of the measured edge of its polarity, was 0.01 to 0.22 ps in the
* windows that start rising and 0.19 to 1.30 ps in those that start falling
* (band 7, window 5, the most; the deck before, `signoff sim
* signoff/loquart.toml line --corner tt_0p70V_25C`, -20 and 105 C): the
* band capacitors that a switch connects to a high node start below the
* level that a high phase of thalf leaves, so the warm-up edge stays:
* without it the first measured edge of a window would carry that
* difference.  thalf 250 ps, the phases of the 2 GHz clock that this bench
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
* Newton iterations) (bare ngspice, the deck of `signoff sim
* signoff/loquart.toml line --corner ss_0p665V_105C` cut at s2, one run
* at a time beside other runs on the machine).  The step is 3 ps, for 27%
* fewer time points than 2.2 ps: with it and saff_dload (below) every
* band's tau reads 0.03 to 0.13 ps higher than the deck before at 2.2 ps,
* at each corner and temperature compared (the measures below; at ff from
* the fastest and slowest band's tau that f_high and f_low give),
* under a quarter of the least fine step (0.9 ps).
.param tlead=60p
.param thalf=250p
.param tedge=12p
.param tmax=3p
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
* the line's load on every tap as in the dll (circuits/dll.sp): the d pin
* of a TDC flop, the data inputs of both tap multiplexers and the next
* cell, on t16 the next cell's dummy (tap_dummy).  No figure reads a flop
* or a multiplexer's landing, so each tap carries saff_dload (the devices
* of a saff that its d pin reaches, 8 in place of 33) and each multiplexer
* is its data path alone, mux16_path (sections, combiner and clock
* combiner, 60 devices in place of 441), with a static one-hot select:
* mux 1 on tap 8 (sel7), mux 2 on tap 9 (sel8), the Gray selects 0100 and
* 1100 of the deck before.
.include circuits/tap_dummy.sp
.include circuits/mux16_path.sp
Xd1 t1 vdd vss saff_dload
Xd2 t2 vdd vss saff_dload
Xd3 t3 vdd vss saff_dload
Xd4 t4 vdd vss saff_dload
Xd5 t5 vdd vss saff_dload
Xd6 t6 vdd vss saff_dload
Xd7 t7 vdd vss saff_dload
Xd8 t8 vdd vss saff_dload
Xd9 t9 vdd vss saff_dload
Xd10 t10 vdd vss saff_dload
Xd11 t11 vdd vss saff_dload
Xd12 t12 vdd vss saff_dload
Xd13 t13 vdd vss saff_dload
Xd14 t14 vdd vss saff_dload
Xd15 t15 vdd vss saff_dload
Xd16 t16 vdd vss saff_dload
Xtap_dummy t16 vdd b0 b1 b2 vdd vss tap_dummy
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vss mo1 ck1 vdd vss mux16_path
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss mo2 ck2 vdd vss mux16_path
* each multiplexer's out carries what it drives in the dll, its fine line's
* input inverter (nmos 3 + pmos 3 fins) and the landing's gates on out
* (mux16_land: nmos 3 + pmos 3), and its ck the landing clock's aoi
* (nmos 10 + pmos 5), as MOS capacitors: what they drive is no load of a
* tap
Nmo1_n vss mo1 vss vss nmos_lvt l=20n nfin=6
Nmo1_p vdd mo1 vdd vdd pmos_lvt l=20n nfin=6
Nmo2_n vss mo2 vss vss nmos_lvt l=20n nfin=6
Nmo2_p vdd mo2 vdd vdd pmos_lvt l=20n nfin=6
Nck1_n vss ck1 vss vss nmos_lvt l=20n nfin=10
Nck1_p vdd ck1 vdd vdd pmos_lvt l=20n nfin=5
Nck2_n vss ck2 vss vss nmos_lvt l=20n nfin=10
Nck2_p vdd ck2 vdd vdd pmos_lvt l=20n nfin=5
* vdc (the TDC's clock from clk_rx) loads clk_rx as in the dll; its output
* ck_tdc carries what it drives there, the clock pins of the 16 TDC flops
* (nmos 3 + pmos 3 fins each) and the clock select's input a (pd_sel, a
* NAND input, nmos 2 + pmos 2), as MOS capacitors of nmos 50 + pmos 50
* fins (cdc's dummy, the same load)
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Nck_tdc_n vss ck_tdc vss vss nmos_lvt l=20n nfin=50
Nck_tdc_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=50
* analysis
* Newton's tolerances: reltol 3e-3, vntol 1e-4 V and abstol 1e-10 A (the
* defaults 1e-6 and 1e-12 held every low node to a microvolt): 7.3% fewer
* iterations at tt_0p70V_25C, -20 C, every tau within 0.003 ps of the
* defaults (the measures below)
.option method=trap klu reltol=3e-3 vntol=1e-4 abstol=1e-10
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
* History: the deck of nine runs of 1750 ps at 1 ps steps took about 15
* minutes; one transient of the eight bands at 2.2 ps steps with the whole
* dll's load on the taps (the TDC's 16 saff, both mux16 with their landing,
* t16's next cell, cdc's dummy of 18 clock pins) read every band within
* +0.42% (tt), +0.23% (ss), +0.71% (ff) of it and took 298 to 320 s a run
* in the sign-off run of 453098b (`.ci/run`, six runs), against an aim of
* 2 minutes (docs/failures/cell_bench_time.md).
* This deck, about 770 devices in place of about 1850: the taps carry the
* same load through saff_dload (a flop's d pin) and mux16_path (the
* multiplexer's data gates), vdc and cdc the dll's clock load of 16 flops
* and the clock select (nmos 50 + pmos 50 fins), and the step is 3 ps.
* Side by side (the deck before: `signoff sim signoff/loquart.toml line
* --corner C` on the tree of 62c340a; this deck: the same command), -20 /
* 105 C, f_low_ghz, f_high_ghz, overlap_pct:
*   ff_0p735V_m20C  2.4013 / 2.0442, 10.1303 / 9.0807, 79.527 / 77.569
*                   against 2.4129 / 2.0527, 10.2209 / 9.1464, 79.376 /
*                   77.448 (the runs of that deck's header): the
*                   fastest and slowest band's tau +0.098 to +0.126 ps
*   ss_0p665V_105C  1.5581 / 1.3109, 6.3441 / 5.6962, 78.101 / 75.768
*                   against 1.5616 / 1.3136, 6.3633 / 5.7105, 78.076 /
*                   75.748; tau per band at 105 C 21.944 27.262 29.078
*                   34.580 34.765 40.367 42.118 47.677 ps against 21.889
*                   27.198 29.009 34.537 34.686 40.331 42.085 47.578 ps
*                   (+0.033 to +0.099 ps; the deck before's from its
*                   header and circuits/coarse_cell.sp's)
*   tt_0p70V_25C    1.9755 / 1.6680, 8.1942 / 7.3383, 78.766 / 76.516
*                   against 1.9823 / 1.6731, 8.2378 / 7.3729, 78.704 /
*                   76.452 (run here); tau per band +0.056 to +0.114 ps
*                   (-20 C: 15.255 18.494 19.736 23.059 23.685 27.059
*                   28.244 31.637 ps against 15.174 18.405 19.645 22.979
*                   23.581 26.991 28.181 31.529)
* Parts of the change, each run apart (bare ngspice with scripts/header.tcl's
* header, tt_0p70V_25C, -20 C, tau per band against the deck before's
* 15.174 18.405 19.645 22.979 23.581 26.991 28.181 31.529 ps):
*   mux16_path for mux16, cdc's new dummy, the clock select on ck_tdc, at
*   2.2 ps: -0.006 to -0.010 ps every band (cdc_delay 22.665 against
*   22.989 ps: cdc's dummy 8 fins lighter);
*   and saff_dload for the 16 saff: +0.015 to +0.080 ps against that
*   (band 7 the most; the flop's input pair is on at every clock phase in
*   saff_dload, circuits/saff_dload.sp); a copy of the saff's input side
*   with its clocked StrongARM latch read the 16 saff's tau to 0.001 ps but
*   ran 157 s user against 118 s (208 s with the saffs; the three side by
*   side at a load of 11 to 12);
*   and 3 ps for 2.2 ps: the step's error grows as (tmax/tau)^2 (above),
*   its share the largest in band 0 at ff: tau_b0 12.339 ps against 12.230
*   ps of the deck before at ff_0p735V_m20C, -20 C (+0.9%, with
*   saff_dload's share), at ss_0p665V_105C, 105 C 21.944 against 21.889
*   ps (+0.25%).  Every tau stays within a quarter of the least fine step
*   (0.9 ps) of the deck before.
* Run time, `signoff sim signoff/loquart.toml line --corner C` (both
* temperatures side by side, two runs at a time, on the shared machine at
* a 1-minute load of 11 to 14 on its 8 cores, so that wall time is 1.5 to
* 1.8 times the CPU time):
*   ff_0p735V_m20C  168 s wall for the pair, 189 s user (94 s a run)
*   ss_0p665V_105C  156 s wall for the pair, 214 s user (107 s a run)
*   tt_0p70V_25C    193 s wall for the pair, 228 s user (114 s a run)
* against 370 s wall and 649 s user (325 s a run) for the deck before's
* pair at tt at a load of 3 to 10 (the same command, 62c340a): 94 to 114 s
* of CPU a run, within the aim of 2 minutes; the wall time on the loaded
* machine was 156 to 193 s.
* With vntol 1e-4 and abstol 1e-10 (commit 56fdb59; the deck is otherwise
* that of commit ea54b37): `signoff sim signoff/loquart.toml line --corner
* C -j 1` (the two runs one after another) beside the same command on the
* deck before, at a 1-minute load of 5 to 7, f_low_ghz, f_high_ghz,
* overlap_pct at -20 / 105 C (the deck before in brackets):
*   tt_0p70V_25C    1.9755 / 1.6682, 8.1954 / 7.3386, 78.748 / 76.503
*                   (1.9755 / 1.6680, 8.1942 / 7.3383, 78.766 / 76.516)
*   ff_0p735V_m20C  2.4012 / 2.0443, 10.1309 / 9.0825, 79.534 / 77.555
*                   (2.4013 / 2.0442, 10.1303 / 9.0807, 79.527 / 77.569)
*   ss_0p665V_105C  1.5581 / 1.3110, 6.3446 / 5.6965, 78.087 / 75.765
*                   (1.5581 / 1.3109, 6.3441 / 5.6962, 78.101 / 75.768)
* every band's tau within 0.0043 ps of the deck before.  User time for the
* pair: tt 233 s (117 s a run; the deck before 255 s, 127 s a run, not
* beside it), ff 248 s (124 s; 262 s, 131 s), ss 237 s (118 s; 260 s,
* 130 s); wall 243, 261 and 240 s (283, 276 and 262 s).  Newton iterations,
* bare ngspice, tt -20 C: 11007 against 11879, 3488 time points both; at
* ss_0p665V_105C, 105 C, both decks side by side, started together (bare
* ngspice, load 4.5 at their start): 10614 against 12024 iterations, 123
* against 139 s user, 127 against 143 s wall, tau within 0.0024 ps.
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
