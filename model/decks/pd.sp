* model bench, pd deck: the phase detector's decision point behind its selects at two fine codes and bands, and the TDC flop's clock to output, by a vernier
*
* Run by model/model_bench.tcl after the line deck (it rewrites the .param
* lines of the parameters section, nothing else; with the defaults it runs
* in bare ngspice behind a header, scripts/header.tcl). It writes
* pd_wave.txt, whose edges blk::pd_figures (model/blockmeas.tcl) turns into
* the detector's figures.
*
* Two copies of the detector's paths run side by side from the same sources:
* copy a with fine line 2 at code fca and vdc in band ba, copy b at code fcb
* and band bb (the bench takes code 0 in band 0 and code 15 in band 7, the
* ends of both). Each detector compares its data select's input (fine line
* 2's output fo2x) with its clock select's input (vdc's output ckx), the
* nodes between which the model puts the decision offset.
*
* parameters
* tc: clock period (5 GHz). The data's period is tc + step, so its rising
* edge moves later against the clock's by step a cycle over ncyc cycles,
* from xsa (copy a) and xsb (copy b) at the sources; the bench sets them
* from the line deck's delays (blk::pd_start, model/blockmeas.tcl) so that
* each detector's decision point lies about 8 cycles into its sweep. The
* first one to three cycles after the operating point do not yet move by
* step (fine line 2 at code 15 settles: its x in cycle 1 lay 1.6 ps before
* cycle 2's at tt_0p70V_25C and 9.5 ps at ss_0p665V_105C, in place of 0.5
* ps, and cycle 0 gave no data edge near the clock); they read the new
* level, far before the decision. In
* the 32-cycle sweep from 6 ps before the clock (commit 2959f75) the
* decision points lay 1.73 and 0.38 ps after the clock at tt_0p70V_25C,
* 1.57 and -1.82 ps at ss_0p665V_105C, 1.77 and 0.98 ps at ff_0p735V_m20C
* (copies a and b), 6.75 to 10.24 ps after that sweep's steady start. With
* the fine line of six loaded nodes (40 cycles from 8 and 10 ps before the
* 16-cycle sweep's start, bare ngspice in the model bench's run folders)
* they lie 1.757 and 0.867 ps after the clock at tt_0p70V_25C, 1.736 and
* 0.545 ps at ss_0p665V_105C, 1.713 and 1.547 ps at ff_0p735V_m20C;
* blk::pd_start places the 16-cycle sweep from a fit of them, and
* blk::pd_figures needs at least 3 readings of each level. The step (0.5
* ps) is the offset's resolution.
.param tc=200p
.param step=0.5p
.param ncyc=16
.param xsa=-2p
.param xsb=-62p
.param fca=0
.param ba=0
.param fcb=15
.param bb=7
.param fa0={vdd*(fca-2*floor(fca/2))}
.param fa1={vdd*(floor(fca/2)-2*floor(fca/4))}
.param fa2={vdd*(floor(fca/4)-2*floor(fca/8))}
.param fa3={vdd*(floor(fca/8)-2*floor(fca/16))}
.param fb0={vdd*(fcb-2*floor(fcb/2))}
.param fb1={vdd*(floor(fcb/2)-2*floor(fcb/4))}
.param fb2={vdd*(floor(fcb/4)-2*floor(fcb/8))}
.param fb3={vdd*(floor(fcb/8)-2*floor(fcb/16))}
.param ba0={vdd*(ba-2*floor(ba/2))}
.param ba1={vdd*(floor(ba/2)-2*floor(ba/4))}
.param ba2={vdd*floor(ba/4)}
.param bb0={vdd*(bb-2*floor(bb/2))}
.param bb1={vdd*(floor(bb/2)-2*floor(bb/4))}
.param bb2={vdd*floor(bb/4)}
* sources
* one supply; the clock and the data with 12 ps edges behind 100 ohm
* (rscale) each into its receiver; a data toggling every cycle, half a clock
* period from the clock's edges, for the second saff; fine codes and bands as
* static levels (the logic holds them)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tc/2-12p} {tc})
Rclka clk_src clk_pada {100*rscale}
Rclkb clk_src clk_padb {100*rscale}
Vda da_src 0 pulse(0 {vdd} {40p+xsa} 12p 12p {(tc+step)/2-12p} {tc+step})
Rda da_src da_pad {100*rscale}
Vdb db_src 0 pulse(0 {vdd} {40p+xsb} 12p 12p {(tc+step)/2-12p} {tc+step})
Rdb db_src db_pad {100*rscale}
Vd2 d2_src 0 pulse(0 {vdd} {40p+tc/2} 12p 12p {tc-12p} {2*tc})
Rd2 d2_src d2 {100*rscale}
Vfa0 fa_0 0 {fa0}
Vfa1 fa_1 0 {fa1}
Vfa2 fa_2 0 {fa2}
Vfa3 fa_3 0 {fa3}
Vfb0 fb_0 0 {fb0}
Vfb1 fb_1 0 {fb1}
Vfb2 fb_2 0 {fb2}
Vfb3 fb_3 0 {fb3}
Vba0 ba_0 0 {ba0}
Vba1 ba_1 0 {ba1}
Vba2 ba_2 0 {ba2}
Vbb0 bb_0 0 {bb0}
Vbb1 bb_1 0 {bb1}
Vbb2 bb_2 0 {bb2}
* device under test, each copy: the clock path as in the dll, receiver and
* vdc (hb = 0) at the copy's band, into the clock select (a = ck, b = fine
* line 1's output, here at rest low, s = 0); the data path, a receiver
* standing in for the multiplexer, fine line 2 at the copy's code through its
* landing latches (transparent: frc at vdd, as a mux16 holds it in reset;
* fen at vss, as while clk_log is high) into the data select (a = fo2,
* b = the strobe feedback, here at rest low, s = 0); the saff detector on
* the two selects' outputs
Xrx_ca clk_pada cka_rx vdd vss rx
Xvdc_a cka_rx cka vss ba_0 ba_1 ba_2 vdd vss vdc
Xrx_da da_pad moa vdd vss rx
Xland_a fa_0 fa_1 fa_2 fa_3 fo2a_n1 fo2a_n2 vss vdd vss fla_0 fla_1 fla_2 fla_3 flab_0 flab_1 flab_2 flab_3 vdd vss fine_land
Xfl_a moa fo2a fla_0 fla_1 fla_2 fla_3 flab_0 flab_1 flab_2 flab_3 fo2a_n1 fo2a_n2 vdd vss fine_line
Xsel_da fo2a vss vss pdda vss vdd vss pd_sel
Xsel_ca cka vss vss pdca pdca vdd vss pd_sel
Xpd_a pdda pdca qa qa_b vdd vss saff
Xrx_cb clk_padb ckb_rx vdd vss rx
Xvdc_b ckb_rx ckb vss bb_0 bb_1 bb_2 vdd vss vdc
Xrx_db db_pad mob vdd vss rx
Xland_b fb_0 fb_1 fb_2 fb_3 fo2b_n1 fo2b_n2 vss vdd vss flb_0 flb_1 flb_2 flb_3 flbb_0 flbb_1 flbb_2 flbb_3 vdd vss fine_land
Xfl_b mob fo2b flb_0 flb_1 flb_2 flb_3 flbb_0 flbb_1 flbb_2 flbb_3 fo2b_n1 fo2b_n2 vdd vss fine_line
Xsel_db fo2b vss vss pddb vss vdd vss pd_sel
Xsel_cb ckb vss vss pdcb pdcb vdd vss pd_sel
Xpd_b pddb pdcb qb qb_b vdd vss saff
* the TDC's flop: a second saff on copy a's vdc clock, its data toggling
* every cycle half a clock period from the clock's edges, so that its q rises
* and falls with clock-to-output delays far from the decision point
Xpd2 d2 cka q2 q2_b vdd vss saff
* loads
* each vdc's other clock pins in the dll: the TDC's 16 saff (copy a: 15 and
* the second saff; each as nmos 3 + pmos 3 fins of MOS capacitor); each fo2
* the dll's dummy of fo1's set and reset edge circuits (fo2_dummy); qa, qb
* and q2 each into a logic flop's input (an nfin=2 gate pair)
.include @ROOT@/circuits/fo2_dummy.sp
Ncka_n vss cka vss vss nmos_lvt l=20n nfin=45
Ncka_p vdd cka vdd vdd pmos_lvt l=20n nfin=45
Nckb_n vss ckb vss vss nmos_lvt l=20n nfin=48
Nckb_p vdd ckb vdd vdd pmos_lvt l=20n nfin=48
Xfo2d_a fo2a vdd vss fo2_dummy
Xfo2d_b fo2b vdd vss fo2_dummy
Nqa_n vss qa vss vss nmos_lvt l=20n nfin=2
Nqa_p vdd qa vdd vdd pmos_lvt l=20n nfin=2
Nqb_n vss qb vss vss nmos_lvt l=20n nfin=2
Nqb_p vdd qb vdd vdd pmos_lvt l=20n nfin=2
Nq2_n vss q2 vss vss nmos_lvt l=20n nfin=2
Nq2_p vdd q2 vdd vdd pmos_lvt l=20n nfin=2
* analysis
* 1.5 ps steps and reltol 3e-3, vntol 1e-5 as the line deck
* (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {40p+ncyc*tc+60p}
* measures
* The operating point: optran 1 0 1 (source stepping, then, where it
* fails, a 300 ps pseudo-transient at 1 ps steps with a 200 ps supply
* ramp). With ngspice's own sequence (commit 2959f75's deck) dynamic and
* true gmin stepping failed at tt_0p70V_25C, ss_0p665V_105C and
* ff_0p735V_m20C before source stepping found the point; without them the
* wave is the same to the last digit at tt, ss and ff (bare ngspice, commit
* 519ea5f's deck).
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(fo2a) v(cka) v(qa) v(fo2b) v(ckb) v(qb) v(d2) v(q2)
.control
optran 1 0 1 1p 300p 200p
run
wrdata pd_wave.txt v(fo2a) v(cka) v(qa) v(fo2b) v(ckb) v(qb) v(d2) v(q2)
echo pd deck end
.endc
.end
