* mux bench: multiplexer timing rule on a coarse step across each section boundary, select and fine code landing on one edge of the multiplexer's own output, per band, at 50% input duty, at the duties of the landing phase's hysteresis edges and at 40% and 60%
* parameters
* The band code, the input's pulses, the logic clock, the landing phase and
* the codes are set band by band in the .control section, in one transient
* run (one operating point): for each band the input's period is T =
* max(8 tau, 200 ps) and its high pulse a duty of it, tau measured in the
* run.  wire_scale and every corner parameter come from the header.
* Bands, boundaries and duties: band k steps across the section boundary
* between codes c and c+1, c = 11, 11, 7, 7, 3, 3, 3, 3 for k = 0 .. 7 (the
* far boundaries in the fast bands, where the wait for a pulse to leave tap
* t13 is shortest, and 3 to 4 in the slow ones, where the step up binds);
* in the even bands multiplexer A steps up (c to c+1) and B down, in the odd
* ones the other way.  The landing phase lph (high: the select lands on the
* multiplexer output's fall, in the low phase; low: on its rise, in the
* high phase) is set as the logic sets it from the TDC word: high when the
* word's low run is at least one cell longer than its high run, low when
* the high run is, held otherwise; read to a whole cell, so that within
* x = tau/(2T) of 50% the landing may stay in the shorter phase (the
* hysteresis's edge).  Duty and lph by band (h: the landing phase's
* length, the high phase with lph low and the low phase with lph high):
*   band 0  50% - x, lph low   (the shorter phase, at the 200 ps clamp)
*   band 1  50% + x, lph high  (the shorter phase, at the clamp)
*   band 2  40%,     lph high  (the longer phase; the enable of a fall
*                               landing is taken in the 40% high phase)
*   band 3  60%,     lph low   (the longer phase; the enable of a rise
*                               landing in the 40% low phase)
*   band 4  50%,     lph low   (at 50% lph holds: either phase)
*   band 5  50%,     lph high
*   band 6  50% - x, lph low   (the shorter phase, a slow band: the step
*                               up's lower bound, the new tap's edge)
*   band 7  50% + x, lph high
* The fast bands (band 0 at ss_0p665V_105C, 0 to 2 at tt_0p70V_25C, 105 C,
* 0 to 4 at tt, -20 C and at ff_0p735V_m20C, 105 C, 0 to 6 at ff, -20 C,
* in the runs of commit 13b4ecf) sit at the 200 ps clamp, where the
* landing phase is shortest against tau; the slow
* ones bind at the step up, whose window opens a cell after the old tap's
* edge whatever the duty (docs/design.md, Multiplexer timing rule).
* sources
* Supplies: vdd for the IP's blocks, vdd_rx for the receiver, vdd_drv for
* the drivers of the logic's codes (as in benches/line.sp the receiver has
* its own).  Band code b2 b1 b0: the logic's outputs, as sources with 10 ps
* edges on the nodes b0_l .. b2_l, each through logic_drv_heavy (the band
* bits' driver in the dll, its output wire with it) to its net; the
* .control section steps them between bands while the taps are at rest,
* band 0 first.
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss vss 0 0
Vb0 b0_l 0 pulse(0 0 1 10p 10p 1 2)
Vb1 b1_l 0 pulse(0 0 1 10p 10p 1 2)
Vb2 b2_l 0 pulse(0 0 1 10p 10p 1 2)
Xd_b0 b0_l b0 vdd_drv vss logic_drv_heavy
Xd_b1 b1_l b1 vdd_drv vss logic_drv_heavy
Xd_b2 b2_l b2 vdd_drv vss logic_drv_heavy
Cw_b0_l b0_l vss {0.15f*wire_scale*cscale}
Cw_b1_l b1_l vss {0.15f*wire_scale*cscale}
Cw_b2_l b2_l vss {0.15f*wire_scale*cscale}
* Input clock: three pulse sources in series behind 100 ohm (rscale) into
* the receiver, 12 ps edges, idle (delay 1 s) until the .control section
* places them.  In each band Vp1 gives a first pulse, whose rising edges at
* taps t1 and t5 give tau and on whose fall the logic clock falls (below);
* Vp2 a second pulse one period later, with the band's duty; Vp3 a third
* one period after that.  The landing enables are taken up in the phase
* after the logic clock's fall, and both codes land on the next edge of the
* landing phase: with lph high on the second pulse's fall, so that the
* third pulse's rise is the first edge of the new tap; with lph low on the
* third pulse's rise (the measuring pulse), whose fall is the new tap's.
Vp1 clk_p1 0 pulse(0 {vdd} 1 12p 12p 68p 2)
Vp2 clk_p2 clk_p1 pulse(0 {vdd} 1 12p 12p 68p 2)
Vp3 clk_src clk_p2 pulse(0 {vdd} 1 12p 12p 68p 2)
Rclk clk_src clk_pad {100*rscale}
* The logic's other outputs, each from a source with 10 ps edges through a
* driver (an inverter pair, nfin 1 then 2, like a kit buffer) to its pin:
* rst_n: low at the operating point (the landing latches are transparent and
*   take the start codes), high from 5 ps on; in bands 1 .. 7 low again for
*   120 ps from 20 ps after the band's start, with the taps at rest and the
*   logic clock low, so that the landing latches take that band's start
*   codes (a band's boundary is not one step from the last band's codes):
*   a placement of the bench, not a step that is measured (with 50 ps the
*   landing clock, pulled up only by frc's nfin 1 device, did not open in
*   time at ss_0p665V_105C);
* clk_log: high at the start; in each band it rises 180 ps after the band's
*   start, the codes and lph change from 65 ps after that rise (past the
*   logic's clock-to-output at the slow corner, so that the landing enables
*   have fallen), and its source starts to fall so that it crosses vdd/2
*   some 5 to 15 ps after the first pulse's fall at the multiplexer output
*   that follows the band's later tap (the later of the two multiplexers'
*   outputs), between the multiplexers' falls and the fine lines' falls of
*   that pulse: the case where an enable flop on each output would take the
*   logic clock on different input cycles (the post script checks that the
*   fall lies there; it is the hazard of the rise landing, lph low).  The
*   multiplexers' enable flops take it up in the second pulse and both
*   codes land as above (the logic clock's phase to the input is the
*   divider's, an input edge plus a delay; its period is not simulated: one
*   landing a band);
* lph: the landing phase, one net to both multiplexers and both fine
*   landings (high at the start, as the band table above from band 0's
*   code change on);
* codes: at the start multiplexer A is at tap code 11 (Gray 1110) with fine
*   code 8, multiplexer B at tap code 12 (Gray 1010) with fine code 2; in each
*   band the one that steps up goes to fine code 2 (a coarse step with CPC =
*   6 fine codes back) and the one that steps down to fine code 8.  A select
*   bit changes 90 ps after clk_log's rise (a step of one tap changes one
*   Gray bit); of the fine codes f1 at 65 ps and f3 at 115 ps, the skew
*   between the logic's flops.
Vrst rst_src 0 pulse(0 {vdd} 5p 10p 10p 1 2)
Vclog clog_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vlph lph_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsa0 sa0_src 0 pulse(0 0 1 10p 10p 1 2)
Vsa1 sa1_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsa2 sa2_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsa3 sa3_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsb0 sb0_src 0 pulse(0 0 1 10p 10p 1 2)
Vsb1 sb1_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsb2 sb2_src 0 pulse(0 0 1 10p 10p 1 2)
Vsb3 sb3_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vfa_f1 fa1_src 0 pulse(0 0 1 10p 10p 1 2)
Vfa_f3 fa3_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vfb_f1 fb1_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vfb_f3 fb3_src 0 pulse(0 0 1 10p 10p 1 2)
.subckt bench_drv in out vdd vss
Ni_p mid in vdd vdd pmos_lvt l=20n nfin=1
Ni_n mid in vss vss nmos_lvt l=20n nfin=1
No_p out mid vdd vdd pmos_lvt l=20n nfin=2
No_n out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends bench_drv
Xd_rst rst_src rst_n vdd_drv vss bench_drv
Xd_clog clog_src clk_log vdd_drv vss bench_drv
Xd_lph lph_src lph vdd_drv vss bench_drv
* static code bits also through a driver: f0 = 0, f2 = 0
Xd_lo vss code_lo vdd_drv vss bench_drv
Xd_sa0 sa0_src sa0 vdd_drv vss bench_drv
Xd_sa1 sa1_src sa1 vdd_drv vss bench_drv
Xd_sa2 sa2_src sa2 vdd_drv vss bench_drv
Xd_sa3 sa3_src sa3 vdd_drv vss bench_drv
Xd_sb0 sb0_src sb0 vdd_drv vss bench_drv
Xd_sb1 sb1_src sb1 vdd_drv vss bench_drv
Xd_sb2 sb2_src sb2 vdd_drv vss bench_drv
Xd_sb3 sb3_src sb3 vdd_drv vss bench_drv
Xd_fa1 fa1_src fa1 vdd_drv vss bench_drv
Xd_fa3 fa3_src fa3 vdd_drv vss bench_drv
Xd_fb1 fb1_src fb1 vdd_drv vss bench_drv
Xd_fb3 fb3_src fb3 vdd_drv vss bench_drv
* the receiver, on its own supply
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* The front of the coarse line up to the last boundary the figures read:
* cdc and cells 1 to 13 (taps t1 to t13, every cell enabled; the rule reads
* t4 and t5, t8 and t9, t12 and t13, tau reads t1 and t5), as in
* circuits/coarse_line.sp; t13 carries the next cell's load (tap_dummy).
* Multiplexer A with its fine landing and fine line 1 (the set path),
* multiplexer B with its fine landing and fine line 2 (the period path),
* inputs in0 .. in12 on t1 .. t13 as in the dll and in13 .. in15 at vss; each
* fine landing takes its landing clocks from its fine line's loaded nodes n1
* and n2 and drives the switch gates of each node's loads (fla_n1_*,
* fla_n2_* for A, flb_n1_*, flb_n2_* for B); taps t14 .. t16 and their
* cells drive none of the nets that the figures read (each tap loads only
* the cell after it).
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
Xcell11 t10 t11 vdd b0 b1 b2 vdd vss coarse_cell
Xcell12 t11 t12 vdd b0 b1 b2 vdd vss coarse_cell
Xcell13 t12 t13 vdd b0 b1 b2 vdd vss coarse_cell
Xmuxa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 vss vss vss sa0 sa1 sa2 sa3 clk_log lph rst_n moa fena frca vdd vss mux16
Xfla code_lo fa1 code_lo fa3 foa_n1 foa_n2 fena frca lph fla_n1_0 fla_n1_1 fla_n1_2 fla_n1_3
+ fla_n2_0 fla_n2_1 fla_n2_2 fla_n2_3 vdd vss fine_land
Xfa moa foa fla_n1_0 fla_n1_1 fla_n1_2 fla_n1_3 fla_n2_0 fla_n2_1 fla_n2_2 fla_n2_3
+ foa_n1 foa_n2 vdd vss fine_line
Xmuxb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 vss vss vss sb0 sb1 sb2 sb3 clk_log lph rst_n mob fenb frcb vdd vss mux16
Xflb code_lo fb1 code_lo fb3 fob_n1 fob_n2 fenb frcb lph flb_n1_0 flb_n1_1 flb_n1_2 flb_n1_3
+ flb_n2_0 flb_n2_1 flb_n2_2 flb_n2_3 vdd vss fine_land
Xfb mob fob flb_n1_0 flb_n1_1 flb_n1_2 flb_n1_3 flb_n2_0 flb_n2_1 flb_n2_2 flb_n2_3
+ fob_n1 fob_n2 vdd vss fine_line
* loads
* As in the dll (circuits/dll.sp).  Taps: the d pin of a TDC flop on each of
* t1 .. t13 as saff_dload (the devices of a saff that its d pin reaches, 8
* in place of 33: no figure reads a TDC flop), and on t13 the next cell
* (tap_dummy).  vdc (the TDC's clock from clk_rx) loads clk_rx as in the
* dll, and its output ck_tdc drives the 16 flops' clock pins (nmos 3 + pmos
* 3 fins each) as MOS capacitors of nmos 48 + pmos 48 fins, and the clock
* select's input a.  The band nets carry, besides the 13 cells, tap_dummy
* and vdc, the gates of the dll's cells 14 .. 16 (per cell nmos 1 + 2, 2 +
* 4 and 4 + 8 fins, pmos 1 + 1 on b0, b1, b2) as MOS capacitors.  Fine line
* 1 (foa) drives the set pulse generator and, through the reset inverter
* (2n/2p), the reset pulse generator, and the clock select's input b
* (pd_sel, a NAND input); fine line 2 (fob) drives fo2_dummy (the set and
* reset edge circuits' load) and the data select's input a; both selects at
* s = 0 (the data select's b, the strobe's feedback, at vss), as in
* tracking.  The selects' outputs carry the phase detector's pins: its d pin
* as saff_dload, its clock pin (nmos 3 + pmos 3 fins) as MOS capacitors.
.include circuits/tap_dummy.sp
.include circuits/fo2_dummy.sp
.include circuits/mux16.sp
.include circuits/mux16_land.sp
.include circuits/mux16_path.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Nck_tdc_n vss ck_tdc vss vss nmos_lvt l=20n nfin=48
Nck_tdc_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=48
Xt1 t1 vdd vss saff_dload
Xt2 t2 vdd vss saff_dload
Xt3 t3 vdd vss saff_dload
Xt4 t4 vdd vss saff_dload
Xt5 t5 vdd vss saff_dload
Xt6 t6 vdd vss saff_dload
Xt7 t7 vdd vss saff_dload
Xt8 t8 vdd vss saff_dload
Xt9 t9 vdd vss saff_dload
Xt10 t10 vdd vss saff_dload
Xt11 t11 vdd vss saff_dload
Xt12 t12 vdd vss saff_dload
Xt13 t13 vdd vss saff_dload
Xt14 t13 vdd b0 b1 b2 vdd vss tap_dummy
Nbl_b0_n vss b0 vss vss nmos_lvt l=20n nfin=9
Nbl_b0_p vdd b0 vdd vdd pmos_lvt l=20n nfin=6
Nbl_b1_n vss b1 vss vss nmos_lvt l=20n nfin=18
Nbl_b1_p vdd b1 vdd vdd pmos_lvt l=20n nfin=6
Nbl_b2_n vss b2 vss vss nmos_lvt l=20n nfin=36
Nbl_b2_p vdd b2 vdd vdd pmos_lvt l=20n nfin=6
Cw_cdc_out cdc_out vss {0.15f*wire_scale*cscale}
Xpg_set foa set_p vdd vss pulse_gen
Ninv_reset_p foa_b foa vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n foa_b foa vss vss nmos_lvt l=20n nfin=2
Cw_foa_b foa_b vss {0.15f*wire_scale*cscale}
Xpg_reset foa_b reset_p vdd vss pulse_gen
Xpdsel_c ck_tdc foa code_lo pd_clk pd_clk vdd vss pd_sel
Xfob_dummy fob vdd vss fo2_dummy
Xpdsel_d fob vss code_lo pd_d vss vdd vss pd_sel
Xpd_d pd_d vdd vss saff_dload
Npd_clk_n vss pd_clk vss vss nmos_lvt l=20n nfin=3
Npd_clk_p vdd pd_clk vdd vdd pmos_lvt l=20n nfin=3
* analysis
* trap, at most 2 ps a step, with the Newton tolerances reltol 2e-3, vntol
* 1 mV and abstol 1 nA (defaults 1e-3, 1 uV and 1 pA).  abstol is the
* current tolerance of Newton's test, here on the branch currents of the
* sources, which at the operating point carry from 0.3 pA (the clock's,
* into the receiver) to 0.8 uA (the drivers' gate leakage: 8 to 40 nA for
* the code bits, 0.6 to 0.8 uA for the band bits into logic_drv_heavy);
* the supplies' currents (uA and more) are held by reltol.  vntol 1 mV
* gives the nodes near vss the tolerance that reltol gives those near vdd
* (1.4 mV).  Against vntol 0.1 mV and abstol 1 pA (the bench of commit
* 4b096cd, bare ngspice, whole runs): 13737 Newton iterations against
* 15427 at tt_0p70V_25C, -20 C, wire_scale 1 (-11.0%), 13891 against 15681
* at tt, 105 C (-11.4%; 243.3 against 261.6 s of CPU side by side) and
* 18921 against 19731 at ss_0p665V_105C, 105 C, wire_scale 2 (-4.1%), at
* the same time points (3960 against 3964, 4280, 6285); in the six runs
* compared (wire_scale 1 at tt, -20 and 105 C; both wire scales at ss,
* 105 C and at ff_0p735V_m20C, -20 C) every printed margin within 0.052 ps
* and the same runts; abstol alone gave -3.2% at ss, 105 C.  A floor of
* about 3 iterations a point is left: reltol 2e-2 and vntol 5 mV still took
* 2.95 a point (bands 0 and 1, tt, -20 C) and moved edges by 0.63 ps.
* reltol 5e-3 on top gave 4.5 to 14.6% fewer iterations than the bench
* before and moved margins by up to 0.106 ps; at most 2.2 ps a step took
* 8.9% fewer time points but moved a margin by 0.195 ps at ff, -20 C,
* wire_scale 2; 2.5 and 3 ps moved margins by up to 0.29 and 0.62 ps; 4 ps
* with trtol 1 stopped ("timestep too small"): the step stays at most 2 ps
* (the failure note on the bench's run time)
.option method=trap klu reltol=2e-3 vntol=1e-3 abstol=1e-9
.tran 2p 20000p
* measures
* In .control, one transient run, time step at most 2 ps, with stops: for
* band k, from its start T (taps at rest): band code and start codes (with
* the reset pulse of bands 1 .. 7), a stop at T + 40 ps that sets the step's
* codes and lph, clk_log up; the first pulse enters at T + 200 ps; at its
* rise at t5 the run stops and tau = (t(t5) - t(t1))/4 of that rising edge
* (cells 2 to 5), period = max(8 tau, 200 ps), pulse = the band's duty of
* it (x = tau / (2 period) for the hysteresis's edges),
* and the second and third pulses are placed one and two periods after the
* first; the run stops at the first pulse's rise at the multiplexer output
* on the band's later tap tl (t5, t9 or t13) and at its fall at tl, and
* sets clk_log's fall from there; it stops again at the second and third
* pulses' edges at tl and then at the third pulse's fall at the later of
* this band's and the next band's later taps (so that every tap either
* band selects is at rest when the next band starts there).  After band 7
* it runs 210 ps on, so that the fine outputs' last edges are in.
* mux_runs.txt gets a line `band tau_ps pulse_ps period_ps t_band_ps
* t_pulse_ps t_end_ps t_sel_ps code duty lph` per band (t_band: the start of
* the band's checks, T + 170 ps, after the start codes are in; t_pulse: the
* input edge of the landing pulse, the second with lph high and the third
* with lph low;
* t_end: the end of its edge checks, 200 ps after the next band's start,
* before that band's first pulse reaches a multiplexer; t_sel: the end of
* its select
* checks, before the next band's reset pulse; code: c; duty: the input's
* duty in %, from the band's table and tau; lph: 1 high, 0 low);
* mux_wave.txt the waveforms (wrdata) of vdd, the taps t4 t5 t8 t9 t12 t13,
* of each multiplexer its select lines sel3 sel4 sel7 sel8 sel11 sel12, its
* output and its fine line's output, clk_log, the landed fine-code bits 1
* and 3 of each fine line at the switch gates of its node n1's loads, the
* same at its node n2's, and each fine line's nodes n0 (inside the cell),
* n1 and n2 (its ports).  The .control section's own vectors carry names
* that no node has (c_..., g_...): a vector named as a node is read from
* the run's plot, so a code held as fa1 took the node fa1's waveform once
* the run had begun.  scripts/mux_post.tcl (the bench's post script)
* computes the margins and runts.  A band whose stop is lost, or a run that
* does not reach its end, writes neither file.
.control
shell rm -f mux_runs.txt mux_wave.txt mux_runs.tmp
* the operating point from a pseudo-transient power-up alone: 2 ps steps,
* supplies ramping over 200 ps, 400 ps in all.  Newton, gmin and source
* stepping find no operating point at -20 C at every process corner (as in
* the loop bench's deck, model/decks/loop.sp: the flops at rest): trying
* them first, the operating point took 45.6 s at tt_0p70V_25C and 67.1 s
* at ff_0p735V_m20C, -20 C; the power-up alone took 12.6 to 14.6 s at tt and
* gave the same state (to 4 uV); at 105 C source stepping found one
* (at ss_0p665V_105C with the sense amplifier flops at mid-supply, which
* the power-up resolves)
optran 0 0 0 2p 400p 200p
let vh = 0.5*@vdd[dc]
let vdv = 2*vh
let ok = 1
let tb = 20e-12
let tg = 20e-12
let k = 0
let b0o = 0
let b1o = 0
let b2o = 0
compose c_tab values 11 11 7 7 3 3 3 3 3
* the band table (header): base duty, the sign of x in it plus one (a
* compose list reads '0 -1' as one difference, so it holds no negative
* number), and lph
compose c_dfx values 0.5 0.5 0.4 0.6 0.5 0.5 0.5 0.5
compose c_hsx values 0 2 1 1 1 1 0 2
compose c_phx values 0 1 1 0 0 1 0 1
let c_la = 11
let c_lb = 12
let c_sa = 11
let c_sb = 12
let c_lph = vdv
let c_fa1 = 0
let c_fa3 = vdv
let c_fb1 = vdv
let c_fb3 = 0
delete all
while k < 8
* the band's boundary c, its later tap tl, the tap ts at which the band
* ends (the later of tl and the next band's later tap), duty and lph
  let c = c_tab[k]
  let cn = c_tab[k + 1]
  let kodd = k - 2*floor(k/2)
  let ctl = c + 2
  let cts = c + 2
  if cn > c
    let cts = cn + 2
  end
  set tl = "t$&ctl"
  set tstop = "t$&cts"
  let kph = c_phx[k]
  let c_lphn = vdv*kph
* start and target codes: A up (c to c+1) in the even bands, down in the odd
  let c_sa = c + kodd
  let c_ta = c + 1 - kodd
  let c_sb = c + 1 - kodd
  let c_tb = c + kodd
* band code
  let b0n = vdv*(k - 2*floor(k/2))
  let b1n = vdv*(floor(k/2) - 2*floor(k/4))
  let b2n = vdv*floor(k/4)
  let tbb = tb + 2e-12
  alter @vb0[pulse] = [ $&b0o $&b0n $&tbb 10p 10p 1 2 ]
  alter @vb1[pulse] = [ $&b1o $&b1n $&tbb 10p 10p 1 2 ]
  alter @vb2[pulse] = [ $&b2o $&b2n $&tbb 10p 10p 1 2 ]
  let b0o = b0n
  let b1o = b1n
  let b2o = b2n
  let tp1 = tb + 200e-12
  let tcr = tb + 180e-12
  let trs = tb + 20e-12
  if k > 0
    alter @vclog[pulse] = [ 0 $&vdv $&tcr 10p 10p 1 2 ]
    alter @vrst[pulse] = [ $&vdv 0 $&trs 10p 10p 120p 1 ]
  let g_lax0 = c_la - 2*floor(c_la/2)
  let g_lax1 = floor(c_la/2) - 2*floor(c_la/4)
  let g_lax2 = floor(c_la/4) - 2*floor(c_la/8)
  let g_lax3 = floor(c_la/8) - 2*floor(c_la/16)
  let g_lax4 = floor(c_la/16)
  let g_la0 = vdv*(g_lax0 + g_lax1 - 2*g_lax0*g_lax1)
  let g_la1 = vdv*(g_lax1 + g_lax2 - 2*g_lax1*g_lax2)
  let g_la2 = vdv*(g_lax2 + g_lax3 - 2*g_lax2*g_lax3)
  let g_la3 = vdv*(g_lax3 + g_lax4 - 2*g_lax3*g_lax4)
  let g_sax0 = c_sa - 2*floor(c_sa/2)
  let g_sax1 = floor(c_sa/2) - 2*floor(c_sa/4)
  let g_sax2 = floor(c_sa/4) - 2*floor(c_sa/8)
  let g_sax3 = floor(c_sa/8) - 2*floor(c_sa/16)
  let g_sax4 = floor(c_sa/16)
  let g_sa0 = vdv*(g_sax0 + g_sax1 - 2*g_sax0*g_sax1)
  let g_sa1 = vdv*(g_sax1 + g_sax2 - 2*g_sax1*g_sax2)
  let g_sa2 = vdv*(g_sax2 + g_sax3 - 2*g_sax2*g_sax3)
  let g_sa3 = vdv*(g_sax3 + g_sax4 - 2*g_sax3*g_sax4)
  alter @vsa0[pulse] = [ $&g_la0 $&g_sa0 $&tbb 10p 10p 1 2 ]
  alter @vsa1[pulse] = [ $&g_la1 $&g_sa1 $&tbb 10p 10p 1 2 ]
  alter @vsa2[pulse] = [ $&g_la2 $&g_sa2 $&tbb 10p 10p 1 2 ]
  alter @vsa3[pulse] = [ $&g_la3 $&g_sa3 $&tbb 10p 10p 1 2 ]
  let g_lbx0 = c_lb - 2*floor(c_lb/2)
  let g_lbx1 = floor(c_lb/2) - 2*floor(c_lb/4)
  let g_lbx2 = floor(c_lb/4) - 2*floor(c_lb/8)
  let g_lbx3 = floor(c_lb/8) - 2*floor(c_lb/16)
  let g_lbx4 = floor(c_lb/16)
  let g_lb0 = vdv*(g_lbx0 + g_lbx1 - 2*g_lbx0*g_lbx1)
  let g_lb1 = vdv*(g_lbx1 + g_lbx2 - 2*g_lbx1*g_lbx2)
  let g_lb2 = vdv*(g_lbx2 + g_lbx3 - 2*g_lbx2*g_lbx3)
  let g_lb3 = vdv*(g_lbx3 + g_lbx4 - 2*g_lbx3*g_lbx4)
  let g_sbx0 = c_sb - 2*floor(c_sb/2)
  let g_sbx1 = floor(c_sb/2) - 2*floor(c_sb/4)
  let g_sbx2 = floor(c_sb/4) - 2*floor(c_sb/8)
  let g_sbx3 = floor(c_sb/8) - 2*floor(c_sb/16)
  let g_sbx4 = floor(c_sb/16)
  let g_sb0 = vdv*(g_sbx0 + g_sbx1 - 2*g_sbx0*g_sbx1)
  let g_sb1 = vdv*(g_sbx1 + g_sbx2 - 2*g_sbx1*g_sbx2)
  let g_sb2 = vdv*(g_sbx2 + g_sbx3 - 2*g_sbx2*g_sbx3)
  let g_sb3 = vdv*(g_sbx3 + g_sbx4 - 2*g_sbx3*g_sbx4)
  alter @vsb0[pulse] = [ $&g_lb0 $&g_sb0 $&tbb 10p 10p 1 2 ]
  alter @vsb1[pulse] = [ $&g_lb1 $&g_sb1 $&tbb 10p 10p 1 2 ]
  alter @vsb2[pulse] = [ $&g_lb2 $&g_sb2 $&tbb 10p 10p 1 2 ]
  alter @vsb3[pulse] = [ $&g_lb3 $&g_sb3 $&tbb 10p 10p 1 2 ]
  end
  let t1c = tcr + 65e-12
  let t2c = tcr + 90e-12
  let t3c = tcr + 115e-12
  alter @vlph[pulse] = [ $&c_lph $&c_lphn $&t1c 10p 10p 1 2 ]
  let c_lph = c_lphn
  let c_fa1n = vdv - c_fa1
  let c_fa3n = vdv - c_fa3
  let c_fb1n = vdv - c_fb1
  let c_fb3n = vdv - c_fb3
  alter @vfa_f1[pulse] = [ $&c_fa1 $&c_fa1n $&t1c 10p 10p 1 2 ]
  alter @vfa_f3[pulse] = [ $&c_fa3 $&c_fa3n $&t3c 10p 10p 1 2 ]
  alter @vfb_f1[pulse] = [ $&c_fb1 $&c_fb1n $&t1c 10p 10p 1 2 ]
  alter @vfb_f3[pulse] = [ $&c_fb3 $&c_fb3n $&t3c 10p 10p 1 2 ]
  let c_fa1 = c_fa1n
  let c_fa3 = c_fa3n
  let c_fb1 = c_fb1n
  let c_fb3 = c_fb3n
* first pulse, width duty x max(8 tau, 200 ps) with the guess tg
  let pg = 8*tg
  if pg < 200e-12
    let pg = 200e-12
  end
  let duty = c_dfx[k] + (c_hsx[k] - 1)*tg/(2*pg)
  let w1 = duty*pg - 12e-12
  alter @vp1[pulse] = [ 0 $&vdv $&tp1 12p 12p $&w1 2 ]
* the stop that sets the step's codes, after the start codes are in
  let tmid = tb + 40e-12
  stop when time > $&tmid
  if k = 0
    tran 2p 20000p
  else
    resume
  end
  delete all
  let tnow = -1
  let tnow = time[length(time)-1]
  if tnow < tmid - 4e-12 or tnow > tcr
    let ok = 0
    break
  end
  let g_sax0 = c_sa - 2*floor(c_sa/2)
  let g_sax1 = floor(c_sa/2) - 2*floor(c_sa/4)
  let g_sax2 = floor(c_sa/4) - 2*floor(c_sa/8)
  let g_sax3 = floor(c_sa/8) - 2*floor(c_sa/16)
  let g_sax4 = floor(c_sa/16)
  let g_sa0 = vdv*(g_sax0 + g_sax1 - 2*g_sax0*g_sax1)
  let g_sa1 = vdv*(g_sax1 + g_sax2 - 2*g_sax1*g_sax2)
  let g_sa2 = vdv*(g_sax2 + g_sax3 - 2*g_sax2*g_sax3)
  let g_sa3 = vdv*(g_sax3 + g_sax4 - 2*g_sax3*g_sax4)
  let g_tax0 = c_ta - 2*floor(c_ta/2)
  let g_tax1 = floor(c_ta/2) - 2*floor(c_ta/4)
  let g_tax2 = floor(c_ta/4) - 2*floor(c_ta/8)
  let g_tax3 = floor(c_ta/8) - 2*floor(c_ta/16)
  let g_tax4 = floor(c_ta/16)
  let g_ta0 = vdv*(g_tax0 + g_tax1 - 2*g_tax0*g_tax1)
  let g_ta1 = vdv*(g_tax1 + g_tax2 - 2*g_tax1*g_tax2)
  let g_ta2 = vdv*(g_tax2 + g_tax3 - 2*g_tax2*g_tax3)
  let g_ta3 = vdv*(g_tax3 + g_tax4 - 2*g_tax3*g_tax4)
  alter @vsa0[pulse] = [ $&g_sa0 $&g_ta0 $&t2c 10p 10p 1 2 ]
  alter @vsa1[pulse] = [ $&g_sa1 $&g_ta1 $&t2c 10p 10p 1 2 ]
  alter @vsa2[pulse] = [ $&g_sa2 $&g_ta2 $&t2c 10p 10p 1 2 ]
  alter @vsa3[pulse] = [ $&g_sa3 $&g_ta3 $&t2c 10p 10p 1 2 ]
  let g_sbx0 = c_sb - 2*floor(c_sb/2)
  let g_sbx1 = floor(c_sb/2) - 2*floor(c_sb/4)
  let g_sbx2 = floor(c_sb/4) - 2*floor(c_sb/8)
  let g_sbx3 = floor(c_sb/8) - 2*floor(c_sb/16)
  let g_sbx4 = floor(c_sb/16)
  let g_sb0 = vdv*(g_sbx0 + g_sbx1 - 2*g_sbx0*g_sbx1)
  let g_sb1 = vdv*(g_sbx1 + g_sbx2 - 2*g_sbx1*g_sbx2)
  let g_sb2 = vdv*(g_sbx2 + g_sbx3 - 2*g_sbx2*g_sbx3)
  let g_sb3 = vdv*(g_sbx3 + g_sbx4 - 2*g_sbx3*g_sbx4)
  let g_tbx0 = c_tb - 2*floor(c_tb/2)
  let g_tbx1 = floor(c_tb/2) - 2*floor(c_tb/4)
  let g_tbx2 = floor(c_tb/4) - 2*floor(c_tb/8)
  let g_tbx3 = floor(c_tb/8) - 2*floor(c_tb/16)
  let g_tbx4 = floor(c_tb/16)
  let g_tb0 = vdv*(g_tbx0 + g_tbx1 - 2*g_tbx0*g_tbx1)
  let g_tb1 = vdv*(g_tbx1 + g_tbx2 - 2*g_tbx1*g_tbx2)
  let g_tb2 = vdv*(g_tbx2 + g_tbx3 - 2*g_tbx2*g_tbx3)
  let g_tb3 = vdv*(g_tbx3 + g_tbx4 - 2*g_tbx3*g_tbx4)
  alter @vsb0[pulse] = [ $&g_sb0 $&g_tb0 $&t2c 10p 10p 1 2 ]
  alter @vsb1[pulse] = [ $&g_sb1 $&g_tb1 $&t2c 10p 10p 1 2 ]
  alter @vsb2[pulse] = [ $&g_sb2 $&g_tb2 $&t2c 10p 10p 1 2 ]
  alter @vsb3[pulse] = [ $&g_sb3 $&g_tb3 $&t2c 10p 10p 1 2 ]
  let c_la = c_ta
  let c_lb = c_tb
  stop when v(t5) > $&vh
  resume
  delete all
  let nr = 3*k + 1
  let r1 = -1
  let r5 = -1
  let tnow = -1
  meas tran r1 when v(t1)=$&vh rise=$&nr
  meas tran r5 when v(t5)=$&vh rise=$&nr
  let tnow = time[length(time)-1]
  if tnow < 0 or r1 < tb or r5 < tb or r5 < r1 or tnow > 19.5e-9
    let ok = 0
    break
  end
  let tau = (r5 - r1)/4
  let per = 8*tau
  if per < 200e-12
    let per = 200e-12
  end
  let duty = c_dfx[k] + (c_hsx[k] - 1)*tau/(2*per)
  let pw = duty*per
  let tp2 = tp1 + per
  let tp3 = tp2 + per
  let w2 = pw - 12e-12
  alter @vp2[pulse] = [ 0 $&vdv $&tp2 12p 12p $&w2 2 ]
  alter @vp3[pulse] = [ 0 $&vdv $&tp3 12p 12p $&w2 2 ]
* the first pulse at the multiplexer output on tl (B in even bands, A in
* odd ones): its rise gives that output's rise delay d_r from tl; then the
* first pulse's fall at tl, where clk_log's source is set to start its fall
* d_r - 14 ps later: its driver's output then crosses vdd/2 some 5 to 15 ps
* after that multiplexer output's fall (whose delay from tl is about d_r),
* early in the gap before the fine outputs fall
  if kodd = 0
    stop when v(mob) > $&vh
  else
    stop when v(moa) > $&vh
  end
  resume
  delete all
  let rl = -1
  let tnow = -1
  meas tran rl when v($tl)=$&vh rise=$&nr
  let tnow = time[length(time)-1]
  let d_r = tnow - rl
  stop when v($tl) < $&vh
  resume
  delete all
  let tnow = -1
  let tnow = time[length(time)-1]
  let tlim = tp2 + rl - tp1
  if rl < tb or tnow < rl or tnow > tlim or d_r <= 0 or d_r > pw
    let ok = 0
    break
  end
  let tcf = tnow + d_r - 14e-12
  let hcl = tcf - tcr - 10e-12
  if k = 0
    alter @vclog[pulse] = [ $&vdv 0 $&tcf 10p 10p 1 2 ]
  else
    alter @vclog[pulse] = [ 0 $&vdv $&tcr 10p 10p $&hcl 2 ]
  end
* four more stops: the second and third pulses rise and fall at tl, and one
* at the third pulse's fall at tstop
  let s = 0
  while s < 4
    if s = 0 or s = 2
      stop when v($tl) > $&vh
    else
      stop when v($tl) < $&vh
    end
    resume
    delete all
    let s = s + 1
  end
  if cts > ctl
    stop when v($tstop) < $&vh
    resume
    delete all
  end
  let tnow = -1
  let tnow = time[length(time)-1]
  if tnow < tp3 + pw or tnow > 19.5e-9
    let ok = 0
    break
  end
  let f1 = -1
  let f5 = -1
  meas tran f1 when v(t1)=$&vh fall=$&nr
  meas tran f5 when v(t5)=$&vh fall=$&nr
  let tauf = (f5 - f1)/4*1e12
  let tb = tnow + 5e-12
  let tg = 1.15*tau
  let te = tb + 200e-12
  let tsl = tb + 25e-12
  if k = 7
    let tsl = te
  end
  let taup = tau*1e12
  let pwp = pw*1e12
  let perp = per*1e12
  let tbp = (tp1 - 30e-12)*1e12
  let tpp = tp3*1e12
  if kph = 1
    let tpp = tp2*1e12
  end
  let tep = te*1e12
  let tslp = tsl*1e12
  let dutyp = 100*duty
  set kk = "$&k"
  echo "$&k $&taup $&pwp $&perp $&tbp $&tpp $&tep $&tslp $&c $&dutyp $&kph" >> mux_runs.tmp
  echo tau_b{$kk}_ps = $&taup
  echo tau_fall_b{$kk}_ps = $&tauf
  echo pulse_b{$kk}_ps = $&pwp
  let k = k + 1
end
if ok = 1
  let tfin = tb + 210e-12
  stop when time > $&tfin
  resume
  delete all
  let tnow = -1
  let tnow = time[length(time)-1]
  if tnow < tfin
    let ok = 0
  end
end
if ok = 0
  echo mux bench: band $&k lost a stop or the run did not reach its end
  shell rm -f mux_runs.tmp
else
  shell mv mux_runs.tmp mux_runs.txt
  wrdata mux_wave.txt v(vdd) v(t4) v(t5) v(t8) v(t9) v(t12) v(t13) v(xmuxa.sel3) v(xmuxa.sel4) v(xmuxa.sel7) v(xmuxa.sel8) v(xmuxa.sel11) v(xmuxa.sel12) v(moa) v(foa) v(xmuxb.sel3) v(xmuxb.sel4) v(xmuxb.sel7) v(xmuxb.sel8) v(xmuxb.sel11) v(xmuxb.sel12) v(mob) v(fob) v(clk_log) v(fla_n1_1) v(fla_n1_3) v(flb_n1_1) v(flb_n1_3) v(fla_n2_1) v(fla_n2_3) v(flb_n2_1) v(flb_n2_3) v(xfa.n0) v(foa_n1) v(foa_n2) v(xfb.n0) v(fob_n1) v(fob_n2)
end
echo mux bench end
.endc
.end
