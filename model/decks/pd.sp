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
* from the line deck's delays (blk::pd_start, model/blockmeas.tcl), a
* start that the deck corrects itself: in cycle 1 it measures each copy's
* x(1), the data's rise less the clock's at the selects' inputs (the
* integrators of the sources section), and from cycle kshift on it moves
* that copy's data by the whole number of steps that brings x(kdec) to
* xdec0, a nominal decision offset, so that the decision lies about kdec
* cycles in whatever error xsa and xsb carry (x(1) within -30 .. +44 ps,
* the move within +-30 ps). A whole number of steps keeps the grid of
* points (x(k) = xs + D + k step, D the copy's data path less its clock
* path), so that the points read are those of the sweep without the move.
* Cycles 0 to 2 are at the start's place (cycle 0 of copy b has no data
* edge near the clock); they read the level of that place. The decision
* offsets seen (bare ngspice, the model bench's decks of the sign-off run
* of commit a99add7): 1.938 and 1.258 ps at tt_0p70V_25C, 1.623 and 0.465
* ps at ss_0p665V_105C, 1.552 and 1.475 ps at ff_0p735V_m20C (copies a and
* b), at cycles 8.5, 6.5, 7.5, 5.5, 7.5 and 7.5 with kdec = 7 and xdec0 =
* 1.2 ps; blk::pd_start's fit alone had put them at cycles 8.5 to 9.5 and
* 4.5 to 6.5. blk::pd_figures needs at least 3 readings of each level, so
* 13 cycles would hold every one of them (the decisions and offsets of a
* 13-cycle run are those of the 16-cycle run at tt, ss and ff). The step
* (0.5 ps) is the offset's resolution.
.param tc=200p
.param step=0.5p
.param ncyc=16
.param xsa=-2p
.param xsb=-62p
.param fca=0
.param ba=0
.param fcb=15
.param bb=7
.param kdec=7
.param xdec0=1.2p
.param kshift=3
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
* static levels (the logic holds them).
* The four timed sources are B sources of the waveform that ngspice's
* pulse(0 vdd td 12p 12p pw per) gives, clk_wave(time - td, 12p, pw, per)
* times vdd (model/decks/clk_wave.inc): 0 up to td, then each period a
* 12 ps rise, pw at vdd and a 12 ps fall. A pulse source makes each of its
* corners a breakpoint, after which ngspice restarts at a tenth of the step
* and doubles it back (0.15, 0.3, 0.6, 1.2 ps): the 14 corners a cycle of
* pulse sources took 2818 time points and 9432 iterations at tt_0p70V_25C,
* the B sources 2208 and 7800 (bare ngspice, the deck of the sign-off run of
* commit a99add7, 16 cycles)
.include @ROOT@/model/decks/clk_wave.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Bclk clk_src 0 V = ({vdd})*clk_wave(time-(40p), 12p, ({tc/2-12p}), ({tc}))
Rclka clk_src clk_pada {100*rscale}
Rclkb clk_src clk_padb {100*rscale}
Bda da_src 0 V = ({vdd})*clk_wave(time-({40p+xsa})-(time > ({xsa+kshift*(tc+step)}) ? v(sha)*1e-9 : 0), 12p, ({(tc+step)/2-12p}), ({tc+step}))
Rda da_src da_pad {100*rscale}
Bdb db_src 0 V = ({vdd})*clk_wave(time-({40p+xsb})-(time > ({xsb+kshift*(tc+step)}) ? v(shb)*1e-9 : 0), 12p, ({(tc+step)/2-12p}), ({tc+step}))
Rdb db_src db_pad {100*rscale}
Bd2 d2_src 0 V = ({vdd})*clk_wave(time-({40p+tc/2}), 12p, ({tc-12p}), ({2*tc}))
Rd2 d2_src d2 {100*rscale}
* the placement: for each copy c an integrator (node acc_c, 1 fF, 1 uA
* full scale: 1 mV a ps) of s(ck_c) - s(fo2c) over cycle 1's window, from
* 20 ps before the clock source's rise to 100 ps after it (the clock's
* rise at the select input, 25 to 50 ps after the source's, and the data's
* inside; both falls after it), s(v) = (1 + tanh((v - vdd/2) / 40 mV)) / 2,
* a step about 4 ps wide on these edges (so that the 1.5 ps time points
* integrate it without a quantisation of a step):
*   v(acc_c) = 1e9 x(1)   (x in s, v in V: 1 mV a ps)
* then the move of the data from cycle kshift on (node sh_c, 1 V a ns),
*   sh_c = step round((xdec0 + (1 - kdec) step - x(1)) / step), within +-30 ps
* applied 40 ps before the copy's data source rises for cycle kshift (in its
* low phase, so that no edge is cut). These sources read node voltages and
* load nothing; they are the bench's stimulus, not a part of the IP.
.func smooth_high(v) {0.5*(1+tanh((v-({vdd/2}))/40m))}
.func win1(t) {(t > ({40p+tc-20p}) && t < ({40p+tc+100p})) ? 1 : 0}
Bacc_a 0 acc_a I = 1u*win1(time)*(smooth_high(v(cka))-smooth_high(v(fo2a)))
Cacc_a acc_a 0 1f
Racc_a acc_a 0 1e12
Bacc_b 0 acc_b I = 1u*win1(time)*(smooth_high(v(ckb))-smooth_high(v(fo2b)))
Cacc_b acc_b 0 1f
Racc_b acc_b 0 1e12
Bsha sha 0 V = max(-30m, min(30m, ({step*1e9})*floor((({(xdec0+(1-kdec)*step)*1e9})-v(acc_a))/({step*1e9})+0.5)))
Bshb shb 0 V = max(-30m, min(30m, ({step*1e9})*floor((({(xdec0+(1-kdec)*step)*1e9})-v(acc_b))/({step*1e9})+0.5)))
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
rusage traniter tranpoints
echo pd deck end
.endc
.end
