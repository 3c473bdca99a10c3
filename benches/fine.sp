* fine bench: range of both fine lines, each behind its tap multiplexer, over one coarse cell, per band
* parameters
* band: the band code b2 b1 b0 as a number 0..7, looped over in the .control
* section.  fc_lo, fc_hi: the two fine codes whose delay difference is the
* fine range (0 and 15: the whole range).  swap: 0 puts fine line 1 at fc_lo
* and fine line 2 at fc_hi, 1 the other way round; the .control section runs
* each band with swap 0 and 1, so that each line is measured at both codes
* while the taps carry the same load in both runs.  tper: input period,
* 500 ps (2 GHz) as in benches/line.sp, whose cell delay tau this bench
* repeats.  wire_scale comes from the header, as every corner parameter.
.param band=0
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*floor(band/4)}
.param fc_lo=0
.param fc_hi=15
.param swap=0
.param code1={fc_lo+swap*(fc_hi-fc_lo)}
.param code2={fc_hi-swap*(fc_hi-fc_lo)}
.param f1v0={vdd*(code1-2*floor(code1/2))}
.param f1v1={vdd*(floor(code1/2)-2*floor(code1/4))}
.param f1v2={vdd*(floor(code1/4)-2*floor(code1/8))}
.param f1v3={vdd*(floor(code1/8)-2*floor(code1/16))}
.param f2v0={vdd*(code2-2*floor(code2/2))}
.param f2v1={vdd*(floor(code2/2)-2*floor(code2/4))}
.param f2v2={vdd*(floor(code2/4)-2*floor(code2/8))}
.param f2v3={vdd*(floor(code2/8)-2*floor(code2/16))}
.param tper=500p
* sources
* supplies (the receiver on its own, as in benches/line.sp); the band and
* fine codes are static digital levels, as the logic holds them; 50% duty
* input clock with 12 ps edges behind 100 ohm (scaled by rscale) into the
* receiver, as in benches/line.sp
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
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
Vclk clk_src 0 pulse(0 {vdd} 100p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* the coarse line (cdc and 16 cells, every cell enabled), both tap
* multiplexers on tap 8 (in7, Gray select 0100: s2 = 1, s0 s1 s3 = 0) and the two fine
* lines behind them
.include circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
* clk_log and rst_n of each multiplexer at vss: rst_n low holds its select
* landing latches transparent, so the static selects reach the select devices
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo1 vdd vss mux16
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo2 vdd vss mux16
Xfl1 mo1 fo1 f1_0 f1_1 f1_2 f1_3 vdd vss fine_line
Xfl2 mo2 fo2 f2_0 f2_1 f2_2 f2_3 vdd vss fine_line
* loads
* the line's other real load, as in benches/line.sp and the dll: the TDC (16
* saff clocked by vdc from clk_rx); fine line 2 feeds the phase detector saff
* on the same clock.  Fine line 1 feeds, in the dll, the set pulse generator
* and the inverter in front of the reset pulse generator: here the inverter
* itself and, for each pulse generator, the gate load of its input (its
* chain inverter 1n/1p and nand 2n/2p: nmos 3 plus pmos 3 fins of MOS
* capacitor).  With the two pulse_gen cells themselves the operating point
* of the deck failed at ff_0p735V_m20C (-20 C) (gmin and source stepping both
* failed), though a pulse_gen alone converges; these MOS capacitors stand
* for the pulse generators' input gates.
.include circuits/tdc.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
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
* analysis
.option method=trap klu
.tran 1p 2100p
* measures
* In .control, for each band (input at 2 GHz):
*   tau as in benches/line.sp: (t(t16) - t(cdc out))/16 for the second
*   rising and the second falling edge, averaged; the first edges' tau must
*   agree within 2 ps, or an edge was lost on the way.
*   Fine path delay of line L at a code: from tap t8 (the multiplexers'
*   input) to the fine line's output fo<L>, second rising and second falling
*   edge averaged.  Each delay must lie between 0 and tper/2, and the first
*   edges' delay must agree within 2 ps, or an edge was lost or paired wrong.
*   Run swap=0 (line 1 at fc_lo, line 2 at fc_hi) runs 2100 ps for tau: at
*   ss_0p665V_105C with wire_scale=2 band 7 has tau 63.5 ps, which puts the
*   second falling edge at t16 near 1.9 ns; at 1750 ps, the end of
*   benches/line.sp, it was cut off and bands 6 and 7 failed there; run
*   swap=1 only needs the fine outputs' second falling edges, so it stops
*   100 ps after the later of them in run swap=0.
*   Fine range of line L = delay at fc_hi - delay at fc_lo (rising and falling
*   ranges printed too); cover = range / tau.
* fine_cover.txt gets one line per band and line: band line range_ps tau_ps;
* scripts/fine_post.tcl (the bench's post script) prints cover_ratio, the
* least cover over bands and lines.  A failed measure in any band removes the
* file, so that no cover_ratio is made.  The .control section cannot read a
* .param: its tper/2 (250 ps) is typed there.  Run time: 1332 s at
* ss_0p665V_105C, one thread (16 runs, about 1500 devices), with the
* first run of each band to 1750 ps.
.control
shell rm -f fine_cover.txt
* vectors that outlive one run are made here, in the const plot: a vector
* first made after a run lives in that run's plot and is gone after the next
let nbad = 0
let k = 0
let ok = 1
let s = 0
let tau = 0
let d1r = vector(2)
let d1f = vector(2)
let d2r = vector(2)
let d2f = vector(2)
while k < 8
  alterparam band = $&k
  set kk = "$&k"
  let ok = 1
* delays of the two runs in d1r, d1f (line 1 rising, falling edge), d2r,
* d2f (line 2): index 0 run swap=0, 1 run swap=1; every element is written
* again in each band before it is read
  let s = 0
  while s < 2
    alterparam swap = $&s
    reset
    if s = 0
      run
    else
      tran 1p {$tsb}p
    end
    let vh = 0.5*v(vdd)[0]
    if s = 0
      let tr0 = -1
      let tr16 = -1
      let tf0 = -1
      let tf16 = -1
      let ur0 = -1
      let ur16 = -1
      let uf0 = -1
      let uf16 = -1
      meas tran tr0 when v(xline.cdc_out)=$&vh rise=2
      meas tran tr16 when v(t16)=$&vh rise=2
      meas tran tf0 when v(xline.cdc_out)=$&vh fall=2
      meas tran tf16 when v(t16)=$&vh fall=2
      meas tran ur0 when v(xline.cdc_out)=$&vh rise=1
      meas tran ur16 when v(t16)=$&vh rise=1
      meas tran uf0 when v(xline.cdc_out)=$&vh fall=1
      meas tran uf16 when v(t16)=$&vh fall=1
      if tr0 < 0 or tr16 < 0 or tf0 < 0 or tf16 < 0
        let ok = 0
      end
      if ur0 < 0 or ur16 < 0 or uf0 < 0 or uf16 < 0
        let ok = 0
      end
      let tau = ((tr16 - tr0) + (tf16 - tf0))/32*1e12
      let tau1 = ((ur16 - ur0) + (uf16 - uf0))/32*1e12
      if abs(tau1 - tau) > 2
        let ok = 0
      end
    end
    let ta_r1 = -1
    let ta_f1 = -1
    let ta_r2 = -1
    let ta_f2 = -1
    let o1_r1 = -1
    let o1_f1 = -1
    let o1_r2 = -1
    let o1_f2 = -1
    let o2_r1 = -1
    let o2_f1 = -1
    let o2_r2 = -1
    let o2_f2 = -1
    meas tran ta_r1 when v(t8)=$&vh rise=1
    meas tran ta_f1 when v(t8)=$&vh fall=1
    meas tran ta_r2 when v(t8)=$&vh rise=2
    meas tran ta_f2 when v(t8)=$&vh fall=2
    meas tran o1_r1 when v(fo1)=$&vh rise=1
    meas tran o1_f1 when v(fo1)=$&vh fall=1
    meas tran o1_r2 when v(fo1)=$&vh rise=2
    meas tran o1_f2 when v(fo1)=$&vh fall=2
    meas tran o2_r1 when v(fo2)=$&vh rise=1
    meas tran o2_f1 when v(fo2)=$&vh fall=1
    meas tran o2_r2 when v(fo2)=$&vh rise=2
    meas tran o2_f2 when v(fo2)=$&vh fall=2
    if ta_r1 < 0 or ta_f1 < 0 or ta_r2 < 0 or ta_f2 < 0
      let ok = 0
    end
    if o1_r1 < 0 or o1_f1 < 0 or o1_r2 < 0 or o1_f2 < 0
      let ok = 0
    end
    if o2_r1 < 0 or o2_f1 < 0 or o2_r2 < 0 or o2_f2 < 0
      let ok = 0
    end
    if ok = 0
      break
    end
    let d1r[s] = (o1_r2 - ta_r2)*1e12
    let d1f[s] = (o1_f2 - ta_f2)*1e12
    let d2r[s] = (o2_r2 - ta_r2)*1e12
    let d2f[s] = (o2_f2 - ta_f2)*1e12
    let e1 = ((o1_r1 - ta_r1) + (o1_f1 - ta_f1))/2*1e12
    let e2 = ((o2_r1 - ta_r1) + (o2_f1 - ta_f1))/2*1e12
    if abs(e1 - (d1r[s] + d1f[s])/2) > 2 or abs(e2 - (d2r[s] + d2f[s])/2) > 2
      let ok = 0
    end
* half the input period (tper/2) in ps
    let hp = 250
    if d1r[s] <= 0 or d1f[s] <= 0 or d2r[s] <= 0 or d2f[s] <= 0
      let ok = 0
    end
    if d1r[s] >= hp or d1f[s] >= hp or d2r[s] >= hp or d2f[s] >= hp
      let ok = 0
    end
    if ok = 0
      break
    end
    if s = 0
* run swap=1 stops 100 ps after the later second falling fine output
      let tsbv = o1_f2
      if o2_f2 > tsbv
        let tsbv = o2_f2
      end
      let tsbv = ceil(tsbv*1e12) + 100
      set tsb = "$&tsbv"
    end
    let s = s + 1
  end
  if ok = 0
    echo fine bench: a measure failed or an edge was lost in band $&k
    let nbad = nbad + 1
  else
* line 1: fc_lo in run 0, fc_hi in run 1; line 2 the other way round
    let rg1r = d1r[1] - d1r[0]
    let rg1f = d1f[1] - d1f[0]
    let rg2r = d2r[0] - d2r[1]
    let rg2f = d2f[0] - d2f[1]
    let dlo1 = (d1r[0] + d1f[0])/2
    let dhi1 = (d1r[1] + d1f[1])/2
    let dlo2 = (d2r[1] + d2f[1])/2
    let dhi2 = (d2r[0] + d2f[0])/2
    let rg1 = dhi1 - dlo1
    let rg2 = dhi2 - dlo2
    let cv1 = rg1/tau
    let cv2 = rg2/tau
    echo "$&k 1 $&rg1 $&tau" >> fine_cover.txt
    echo "$&k 2 $&rg2 $&tau" >> fine_cover.txt
    echo tau_b{$kk}_ps = $&tau
    echo fine_dlo_b{$kk}_l1_ps = $&dlo1
    echo fine_dhi_b{$kk}_l1_ps = $&dhi1
    echo fine_range_b{$kk}_l1_ps = $&rg1
    echo fine_range_rise_b{$kk}_l1_ps = $&rg1r
    echo fine_range_fall_b{$kk}_l1_ps = $&rg1f
    echo cover_b{$kk}_l1 = $&cv1
    echo fine_dlo_b{$kk}_l2_ps = $&dlo2
    echo fine_dhi_b{$kk}_l2_ps = $&dhi2
    echo fine_range_b{$kk}_l2_ps = $&rg2
    echo fine_range_rise_b{$kk}_l2_ps = $&rg2r
    echo fine_range_fall_b{$kk}_l2_ps = $&rg2f
    echo cover_b{$kk}_l2 = $&cv2
  end
  let k = k + 1
end
if nbad > 0
  echo fine bench: $&nbad band runs failed, no cover ratio
  shell rm -f fine_cover.txt
end
echo fine bench end
.endc
.end
