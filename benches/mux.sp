* mux bench: multiplexer timing rule on a coarse step, select and fine code landing on one edge of the multiplexer's own output, per band
* parameters
* The band code, the input's pulses, the logic clock and the codes are set
* band by band in the .control section, in one transient run (one operating
* point): for each band the input's period is max(8 tau, 200 ps) and its
* high pulse 40% of it (the row's shortest pulse), tau measured in the run.
* wire_scale and every corner parameter come from the header.
* sources
* Supplies: vdd for the IP's blocks, vdd_rx for the receiver, vdd_drv for
* the drivers of the logic's codes (as in benches/line.sp the receiver has
* its own).  Band code b2 b1 b0: static levels that the .control section
* steps (10 ps edges) between bands while the taps are at rest, band 0 first.
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss vss 0 0
Vb0 b0 0 pulse(0 0 1 10p 10p 1 2)
Vb1 b1 0 pulse(0 0 1 10p 10p 1 2)
Vb2 b2 0 pulse(0 0 1 10p 10p 1 2)
* Input clock: three pulse sources in series behind 100 ohm (rscale) into
* the receiver, 12 ps edges, idle (delay 1 s) until the .control section
* places them.  In each band Vp1 gives a first pulse, whose rising edges at
* taps t1 and t5 give tau and on whose fall the logic clock falls (below);
* Vp2 a second pulse one period later, with the row's width, on which the
* landing enable is taken up; Vp3 the measuring pulse one period after
* that: both codes land on its rising edge.
Vp1 clk_p1 0 pulse(0 {vdd} 1 12p 12p 68p 2)
Vp2 clk_p2 clk_p1 pulse(0 {vdd} 1 12p 12p 68p 2)
Vp3 clk_src clk_p2 pulse(0 {vdd} 1 12p 12p 68p 2)
Rclk clk_src clk_pad {100*rscale}
* The logic's outputs, each from a source with 10 ps edges through a driver
* (an inverter pair, nfin 1 then 2, like a kit buffer) to its pin:
* rst_n: low at the operating point (the landing latches are transparent and
*   take the start codes), high from 5 ps on;
* clk_log: high at the start; in each band it rises 130 ps after the band's
*   start (after the last band's codes have landed), the codes change from
*   65 ps after that rise (past the logic's clock-to-output at the slow
*   corner, so that the landing enables have fallen), and its source starts
*   to fall so that it crosses vdd/2 some 5 to 15 ps after the first pulse's
*   fall at the multiplexer output that follows tap t5 (the later of the two
*   multiplexers' outputs), between the multiplexers' falls and the fine
*   lines' falls of that pulse: the case where an enable flop on each output would take the
*   logic clock on different input cycles (the post script checks that the
*   fall lies there).  The multiplexers' enable flops take it up in the
*   second pulse and both codes land on the measuring pulse's rising edge
*   (the logic clock's phase to the input is the divider's, an input edge
*   plus a delay; its period is not simulated: one landing a band);
* codes: at the start multiplexer A is at tap code 3 (Gray 0010) with fine
*   code 8, multiplexer B at tap code 4 (Gray 0110) with fine code 2.  In
*   bands 0, 2, 4, 6 A steps up (to 4 with fine code 2: a coarse step with
*   CPC = 6 fine codes back) and B steps down (to 3 with fine code 8); in
*   bands 1, 3, 5, 7 back.  Bit i of a code changes 25 ps after bit i-1, the
*   skew between the logic's flops: only s2 of the selects changes (Gray),
*   f1 and f3 of the fine codes.
Vrst rst_src 0 pulse(0 {vdd} 5p 10p 10p 1 2)
Vclog clog_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
Vsa_s2 sa2_src 0 pulse(0 0 1 10p 10p 1 2)
Vsb_s2 sb2_src 0 pulse({vdd} {vdd} 1 10p 10p 1 2)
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
* static code bits also through drivers: s0 = 0, s1 = 1, s3 = 0; f0 = 0, f2 = 0
Xd_lo vss code_lo vdd_drv vss bench_drv
Xd_hi vdd_drv code_hi vdd_drv vss bench_drv
Xd_sa2 sa2_src sa2 vdd_drv vss bench_drv
Xd_sb2 sb2_src sb2 vdd_drv vss bench_drv
Xd_fa1 fa1_src fa1 vdd_drv vss bench_drv
Xd_fa3 fa3_src fa3 vdd_drv vss bench_drv
Xd_fb1 fb1_src fb1 vdd_drv vss bench_drv
Xd_fb3 fb3_src fb3 vdd_drv vss bench_drv
* the receiver, on its own supply
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* The front of the coarse line, the part that the figures read: cdc and
* cells 1 to 6 (taps t1 to t6, every cell enabled; the rule reads t4 and t5,
* tau reads t1 and t5), as in circuits/coarse_line.sp; t6 carries the next
* cell's load (tap_dummy).  Multiplexer A with its fine landing and fine
* line 1 (the set path), multiplexer B with its fine landing and fine line 2
* (the period path), inputs in0 .. in5 on t1 .. t6 and in6 .. in15 at vss;
* each fine landing takes its landing clocks from its fine line's loaded
* nodes n1 and n2 and drives the switch gates of each node's loads
* (fla_n1_*, fla_n2_* for A, flb_n1_*, flb_n2_* for B);
* taps t7 .. t16 and their cells drive none of the nets that the figures
* read (each tap loads only the cell after it).
Xcdc clk_rx cdc_out vdd vss cdc
Xcell1 cdc_out t1 vdd b0 b1 b2 vdd vss coarse_cell
Xcell2 t1 t2 vdd b0 b1 b2 vdd vss coarse_cell
Xcell3 t2 t3 vdd b0 b1 b2 vdd vss coarse_cell
Xcell4 t3 t4 vdd b0 b1 b2 vdd vss coarse_cell
Xcell5 t4 t5 vdd b0 b1 b2 vdd vss coarse_cell
Xcell6 t5 t6 vdd b0 b1 b2 vdd vss coarse_cell
Xmuxa t1 t2 t3 t4 t5 t6 vss vss vss vss vss vss vss vss vss vss code_lo code_hi sa2 code_lo clk_log rst_n moa fena frca vdd vss mux16
Xfla code_lo fa1 code_lo fa3 foa_n1 foa_n2 fena frca fla_n1_0 fla_n1_1 fla_n1_2 fla_n1_3
+ fla_n2_0 fla_n2_1 fla_n2_2 fla_n2_3 vdd vss fine_land
Xfa moa foa fla_n1_0 fla_n1_1 fla_n1_2 fla_n1_3 fla_n2_0 fla_n2_1 fla_n2_2 fla_n2_3
+ foa_n1 foa_n2 vdd vss fine_line
Xmuxb t1 t2 t3 t4 t5 t6 vss vss vss vss vss vss vss vss vss vss code_lo code_hi sb2 code_lo clk_log rst_n mob fenb frcb vdd vss mux16
Xflb code_lo fb1 code_lo fb3 fob_n1 fob_n2 fenb frcb flb_n1_0 flb_n1_1 flb_n1_2 flb_n1_3
+ flb_n2_0 flb_n2_1 flb_n2_2 flb_n2_3 vdd vss fine_land
Xfb mob fob flb_n1_0 flb_n1_1 flb_n1_2 flb_n1_3 flb_n2_0 flb_n2_1 flb_n2_2 flb_n2_3
+ fob_n1 fob_n2 vdd vss fine_line
* loads
* The taps' other real loads, as in benches/line.sp: the TDC's saff on each
* of t1 .. t6, clocked by vdc from clk_rx, and on t6 the next cell's load
* (tap_dummy).  Fine line 1 drives the set pulse generator and the inverter
* and reset pulse generator behind it, and the phase detector's replica
* (fo1_dummy); fine line 2 drives the phase detector saff and the set and
* reset replica (fo2_dummy): the loads of the dll with its dummies.
.include circuits/tap_dummy.sp
.include circuits/fo1_dummy.sp
.include circuits/fo2_dummy.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Xff0 t1 ck_tdc q0 qb0 vdd vss saff
Xff1 t2 ck_tdc q1 qb1 vdd vss saff
Xff2 t3 ck_tdc q2 qb2 vdd vss saff
Xff3 t4 ck_tdc q3 qb3 vdd vss saff
Xff4 t5 ck_tdc q4 qb4 vdd vss saff
Xff5 t6 ck_tdc q5 qb5 vdd vss saff
Xt7 t6 vdd b0 b1 b2 vdd vss tap_dummy
Cw_cdc_out cdc_out vss {0.15f*wire_scale*cscale}
Xpg_set foa set_p vdd vss pulse_gen
Ninv_reset_p foa_b foa vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n foa_b foa vss vss nmos_lvt l=20n nfin=2
Cw_foa_b foa_b vss {0.15f*wire_scale*cscale}
Xpg_reset foa_b reset_p vdd vss pulse_gen
Xfoa_dummy foa ck_tdc vdd vss fo1_dummy
Xpd fob ck_tdc early early_b vdd vss saff
Xfob_dummy fob vdd vss fo2_dummy
* analysis
* trap, with the Newton tolerances reltol 2e-3 and vntol 0.1 mV (defaults
* 1e-3 and 1 uV), each tried alone at tt_0p70V_25C, -20 C: reltol 2e-3 cut
* the Newton iterations by 2% at the same time points and moved every
* printed figure by at most 0.005 ps (whole run); vntol 0.1 mV cut them by
* 5% and moved every edge that the post script reads by at most 0.013 ps
* (the first two bands).  The step stays at most 2 ps: 2.5 and 3 ps moved
* margins by up to 0.29 and 0.62 ps (the failure note on the bench's run
* time)
.option method=trap klu reltol=2e-3 vntol=1e-4
.tran 2p 14000p
* measures
* In .control, one transient run, time step at most 2 ps, with stops: for band k,
* from its start T (taps at rest): band code, clk_log up, codes change; the
* first pulse enters at T + 150 ps; at its rise at t5 the run stops and
* tau = (t(t5) - t(t1))/4 of that rising edge (cells 2 to 5), period =
* max(8 tau, 200 ps), pulse = 0.4 period, and the second and the measuring
* pulse are placed one and two periods after the first; the run stops at
* the first pulse's rise at the multiplexer output on t5 and at its fall at
* t5, and sets clk_log's fall from there; it stops again at the second and the measuring
* pulse's edges at t5, the last of them, the measuring pulse's fall, starts
* band k + 1.  After band 7 it runs 210 ps on, so that the fine outputs'
* last edges are in.  mux_runs.txt gets a line `band tau_ps pulse_ps
* period_ps t_band_ps t_pulse_ps t_end_ps` per band (band start, measuring
* pulse's input edge, end of its checks: 200 ps after the next band's start,
* before that band's first pulse reaches a multiplexer); mux_wave.txt the
* waveforms (wrdata) of vdd t4 t5, and of each multiplexer its select lines
* sel3 and sel4, its output and its fine line's output, clk_log, the
* landed fine-code bits 1 and 3 of each fine line at the switch gates of its
* node n1's loads, the same at its node n2's, and each fine line's nodes n0
* (inside the cell), n1 and n2 (its ports).  The .control section's
* own vectors carry names that no node has (c_...): a vector named as a
* node is read from the run's plot, so a code held as fa1 took the node
* fa1's waveform once the run had begun.  scripts/mux_post.tcl (the bench's
* post script) computes the margins and runts.  A band whose stop is lost,
* or a run that does not reach its end, writes neither file.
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
let c_sa = 0
let c_fa1 = 0
let c_fa3 = vdv
let c_sb = vdv
let c_fb1 = vdv
let c_fb3 = 0
delete all
while k < 8
* band code, clk_log, codes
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
  let tp1 = tb + 150e-12
  let tcr = tb + 130e-12
  if k > 0
    alter @vclog[pulse] = [ 0 $&vdv $&tcr 10p 10p 1 2 ]
  end
  let t1c = tcr + 65e-12
  let t2c = tcr + 90e-12
  let t3c = tcr + 115e-12
  let c_san = vdv - c_sa
  let c_sbn = vdv - c_sb
  let c_fa1n = vdv - c_fa1
  let c_fa3n = vdv - c_fa3
  let c_fb1n = vdv - c_fb1
  let c_fb3n = vdv - c_fb3
  alter @vsa_s2[pulse] = [ $&c_sa $&c_san $&t2c 10p 10p 1 2 ]
  alter @vsb_s2[pulse] = [ $&c_sb $&c_sbn $&t2c 10p 10p 1 2 ]
  alter @vfa_f1[pulse] = [ $&c_fa1 $&c_fa1n $&t1c 10p 10p 1 2 ]
  alter @vfa_f3[pulse] = [ $&c_fa3 $&c_fa3n $&t3c 10p 10p 1 2 ]
  alter @vfb_f1[pulse] = [ $&c_fb1 $&c_fb1n $&t1c 10p 10p 1 2 ]
  alter @vfb_f3[pulse] = [ $&c_fb3 $&c_fb3n $&t3c 10p 10p 1 2 ]
  let c_sa = c_san
  let c_sb = c_sbn
  let c_fa1 = c_fa1n
  let c_fa3 = c_fa3n
  let c_fb1 = c_fb1n
  let c_fb3 = c_fb3n
* first pulse, width 40% of max(8 tau, 200 ps) with the guess tg
  let pg = 8*tg
  if pg < 200e-12
    let pg = 200e-12
  end
  let w1 = 0.4*pg - 12e-12
  alter @vp1[pulse] = [ 0 $&vdv $&tp1 12p 12p $&w1 2 ]
  stop when v(t5) > $&vh
  if k = 0
    tran 2p 14000p
  else
    resume
  end
  delete all
  let nr = 3*k + 1
  let r1 = -1
  let r5 = -1
  let tnow = -1
  meas tran r1 when v(t1)=$&vh rise=$&nr
  meas tran r5 when v(t5)=$&vh rise=$&nr
  let tnow = time[length(time)-1]
  if tnow < 0 or r1 < tb or r5 < tb or r5 < r1 or tnow > 13.5e-9
    let ok = 0
    break
  end
  let tau = (r5 - r1)/4
  let per = 8*tau
  if per < 200e-12
    let per = 200e-12
  end
  let pw = 0.4*per
  let tp2 = tp1 + per
  let tp3 = tp2 + per
  let w2 = pw - 12e-12
  alter @vp2[pulse] = [ 0 $&vdv $&tp2 12p 12p $&w2 2 ]
  alter @vp3[pulse] = [ 0 $&vdv $&tp3 12p 12p $&w2 2 ]
* the first pulse at the multiplexer output on t5 (B in even bands, A in
* odd ones): its rise gives that output's rise delay d_r from t5; then the
* first pulse's fall at t5, where clk_log's source is set to start its fall
* d_r - 14 ps later: its driver's output then crosses vdd/2 some 5 to 15 ps
* after that multiplexer output's fall (whose delay from t5 is about d_r),
* early in the gap before the fine outputs fall
  if k - 2*floor(k/2) = 0
    stop when v(mob) > $&vh
  else
    stop when v(moa) > $&vh
  end
  resume
  delete all
  let tnow = -1
  let tnow = time[length(time)-1]
  let d_r = tnow - r5
  stop when v(t5) < $&vh
  resume
  delete all
  let tnow = -1
  let tnow = time[length(time)-1]
  let tlim = tp2 + r5 - tp1
  if tnow < r5 or tnow > tlim or d_r <= 0 or d_r > pw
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
* four more stops: the second and the measuring pulse rise and fall at t5
  let s = 0
  while s < 4
    if s = 0 or s = 2
      stop when v(t5) > $&vh
    else
      stop when v(t5) < $&vh
    end
    resume
    delete all
    let s = s + 1
  end
  let tnow = -1
  let tnow = time[length(time)-1]
  if tnow < tp3 + pw or tnow > 13.5e-9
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
  let taup = tau*1e12
  let pwp = pw*1e12
  let perp = per*1e12
  let tbp = (tp1 - 150e-12)*1e12
  let tpp = tp3*1e12
  let tep = te*1e12
  set kk = "$&k"
  echo "$&k $&taup $&pwp $&perp $&tbp $&tpp $&tep" >> mux_runs.tmp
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
  wrdata mux_wave.txt v(vdd) v(t4) v(t5) v(xmuxa.sel3) v(xmuxa.sel4) v(moa) v(foa) v(xmuxb.sel3) v(xmuxb.sel4) v(mob) v(fob) v(clk_log) v(fla_n1_1) v(fla_n1_3) v(flb_n1_1) v(flb_n1_3) v(fla_n2_1) v(fla_n2_3) v(flb_n2_1) v(flb_n2_3) v(xfa.n0) v(foa_n1) v(foa_n2) v(xfb.n0) v(fob_n1) v(fob_n2)
end
echo mux bench end
.endc
.end
