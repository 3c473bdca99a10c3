* mux bench: multiplexer timing rule on a coarse step, select landing on the multiplexer's own output edge, per band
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
* Input clock: two pulse sources in series behind 100 ohm (rscale) into the
* receiver, 12 ps edges, idle (delay 1 s) until the .control section places
* them.  In each band Vp1 gives a first pulse, whose rising edges at taps t1
* and t5 give tau, and Vp2 the measuring pulse one period later, with the
* row's width; the codes land on the measuring pulse.
Vp1 clk_p1 0 pulse(0 {vdd} 1 12p 12p 68p 2)
Vp2 clk_src clk_p1 pulse(0 {vdd} 1 12p 12p 68p 2)
Rclk clk_src clk_pad {100*rscale}
* The logic's outputs, each from a source with 10 ps edges through a driver
* (an inverter pair, nfin 1 then 2, like a kit buffer) to its pin:
* rst_n: low at the operating point (the landing latches are transparent and
*   take the start codes), high from 5 ps on;
* clk_log: high at the start; in each band it rises 130 ps after the band's
*   start (after the last band's fine code has landed), the codes change
*   from 40 ps after that rise (the logic's clock-to-output at the slow
*   corner, so that the landing enable has fallen), and it falls 120 ps after
*   the first pulse's input edge, after the codes and before that pulse
*   leaves the multiplexers' outputs: the landing enable is taken up on the
*   first pulse's falling edge there and the codes land on the measuring
*   pulse's rising edge, the first edge after it (the logic clock's phase to
*   the input is the divider's, an input edge plus a delay; its period is not
*   simulated: one landing a band);
* codes: at the start multiplexer A is at tap code 3 (Gray 0010) with fine
*   code 8, multiplexer B at tap code 4 (Gray 0110) with fine code 2.  In
*   bands 0, 2, 4, 6 A steps up (to 4 with fine code 2: a coarse step with
*   CPC = 6 fine codes back) and B steps down (to 3 with fine code 8); in
*   bands 1, 3, 5, 7 back.  Bit i of a code changes 25 ps after bit i-1, the
*   skew between the logic's flops: only s2 of the selects changes (Gray),
*   f1 and f3 of the fine codes.
Vrst rst_src 0 pulse(0 {vdd} 5p 10p 10p 1 2)
Vclog clog_src 0 pulse({vdd} 0 1 10p 10p 1 2)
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
* the coarse line (cdc and 16 cells, every cell enabled); multiplexer A with
* its fine landing and fine line 1 (the set path), multiplexer B with its
* fine landing and fine line 2 (the period path), both on every tap
.include circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
Xmuxa t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 code_lo code_hi sa2 code_lo clk_log rst_n moa vdd vss mux16
Xfla code_lo fa1 code_lo fa3 foa clk_log rst_n fla0 fla1 fla2 fla3 vdd vss fine_land
Xfa moa foa fla0 fla1 fla2 fla3 vdd vss fine_line
Xmuxb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 code_lo code_hi sb2 code_lo clk_log rst_n mob vdd vss mux16
Xflb code_lo fb1 code_lo fb3 fob clk_log rst_n flb0 flb1 flb2 flb3 vdd vss fine_land
Xfb mob fob flb0 flb1 flb2 flb3 vdd vss fine_line
* loads
* The line's other real load, as in benches/line.sp: the TDC (16 saff
* clocked by vdc from clk_rx) and, on t16, the next cell's load
* (tap_dummy).  Fine line 1 drives the set pulse generator and the inverter
* and reset pulse generator behind it, and the phase detector's replica
* (fo1_dummy); fine line 2 drives the phase detector saff and the set and
* reset replica (fo2_dummy): the loads of the dll with its dummies.
.include circuits/tdc.sp
.include circuits/tap_dummy.sp
.include circuits/fo1_dummy.sp
.include circuits/fo2_dummy.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
Xt16 t16 vdd b0 b1 b2 vdd vss tap_dummy
Xpg_set foa set_p vdd vss pulse_gen
Ninv_reset_p foa_b foa vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n foa_b foa vss vss nmos_lvt l=20n nfin=2
Cw_foa_b foa_b vss {0.15f*wire_scale*cscale}
Xpg_reset foa_b reset_p vdd vss pulse_gen
Xfoa_dummy foa ck_tdc vdd vss fo1_dummy
Xpd fob ck_tdc early early_b vdd vss saff
Xfob_dummy fob vdd vss fo2_dummy
* analysis
.option method=trap klu
.tran 2p 9000p
* measures
* In .control, one transient run, time step 2 ps, with stops: for band k,
* from its start T (taps at rest): band code, clk_log up, codes change; the
* first pulse enters at T + 150 ps; at its rise at t5 the run stops and
* tau = (t(t5) - t(t1))/4 of that rising edge (cells 2 to 5), period =
* max(8 tau, 200 ps), pulse = 0.4 period, and the measuring pulse is placed
* one period after the first; the run stops again at the measuring pulse's
* fall at t5, which starts band k + 1.  After band 7 it runs 210 ps on, so
* that the fine outputs' last edges are in.  mux_runs.txt gets a line
* `band tau_ps pulse_ps period_ps t_band_ps t_pulse_ps t_end_ps` per band
* (band start, measuring pulse's input edge, end of its checks: 200 ps
* after the next band's start, before that band's first pulse reaches a
* multiplexer); mux_wave.txt the waveforms (wrdata) of vdd t4 t5, and of
* each multiplexer its select lines sel3 and sel4, its output and its fine
* line's output, clk_log, and the landed fine-code bits 1 and 3 of each
* fine line.  The .control section's own vectors carry names that no node
* has (c_...): a vector named as a node is read from the run's plot, so a
* code held as fa1 took the node fa1's waveform once the run had begun.
* scripts/mux_post.tcl (the bench's post
* script) computes the margins and runts.  A band whose stop is lost, or a
* run that does not reach its end, writes neither file.
.control
shell rm -f mux_runs.txt mux_wave.txt mux_runs.tmp
* where Newton, gmin and source stepping find no operating point (seen at
* -20 C at every process corner, as in the loop bench's deck (model/decks/loop.sp): the flops at rest),
* ngspice takes it from a pseudo-transient power-up: 2 ps steps, supplies
* ramping over 200 ps, 400 ps in all
optran 1 1 1 2p 400p 200p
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
  let tcf = tp1 + 120e-12
  let hcl = tcf - tcr - 10e-12
  if k = 0
    alter @vclog[pulse] = [ $&vdv 0 $&tcf 10p 10p 1 2 ]
  else
    alter @vclog[pulse] = [ 0 $&vdv $&tcr 10p 10p $&hcl 2 ]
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
    tran 2p 9000p
  else
    resume
  end
  delete all
  let nr = 2*k + 1
  let r1 = -1
  let r5 = -1
  let tnow = -1
  meas tran r1 when v(t1)=$&vh rise=$&nr
  meas tran r5 when v(t5)=$&vh rise=$&nr
  let tnow = time[length(time)-1]
  if tnow < 0 or r1 < tb or r5 < tb or r5 < r1 or tnow > 8.5e-9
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
  let w2 = pw - 12e-12
  alter @vp2[pulse] = [ 0 $&vdv $&tp2 12p 12p $&w2 2 ]
* three more stops: first pulse falls at t5, measuring pulse rises, falls
  let s = 0
  while s < 3
    if s = 1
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
  if tnow < tp2 + pw or tnow > 8.5e-9
    let ok = 0
    break
  end
  let f1 = -1
  let f5 = -1
  meas tran f1 when v(t1)=$&vh fall=$&nr
  meas tran f5 when v(t5)=$&vh fall=$&nr
  let taur = tau*1e12
  let tauf = (f5 - f1)/4*1e12
  let tb = tnow + 5e-12
  let tg = 1.15*tau
  let te = tb + 200e-12
  let taup = tau*1e12
  let pwp = pw*1e12
  let perp = per*1e12
  let tbp = (tp1 - 150e-12)*1e12
  let tpp = tp2*1e12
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
  wrdata mux_wave.txt v(vdd) v(t4) v(t5) v(xmuxa.sel3) v(xmuxa.sel4) v(moa) v(foa) v(xmuxb.sel3) v(xmuxb.sel4) v(mob) v(fob) v(clk_log) v(fla1) v(fla3) v(flb1) v(flb3)
end
echo mux bench end
.endc
.end
