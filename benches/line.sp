* line bench: coarse delay line (cdc and 16 coarse_cell), cell delay tau per band, range and band overlap
* parameters
* band: the band code b2 b1 b0 as a number 0..7, looped over in the .control
* section.  tper: input period, 500 ps (2 GHz) for the tau loop, so that the
* high and low pulses (250 ps) stay far wider than the line's pulse-width
* drift in every band, also in bands that serve only lower frequencies;
* 250 ps (4 GHz) for the power run.  tstop covers the second falling input
* edge through cdc and 16 cells of the slowest band at the slow corner
* (about 1.7 ns).
.param band=0
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*floor(band/4)}
.param tper=500p
* sources
* supplies: vdd for the line and its loads (its current is their power),
* vdd_rx for the receiver; 50% duty input clock with 12 ps edges behind 100 ohm
* (scaled by rscale)
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vss vss 0 0
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vclk clk_src 0 pulse(0 {vdd} 100p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
* the receiver, on its own supply so that the line's power leaves it out
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* every cell enabled (en0..en15 = vdd)
.include circuits/coarse_line.sp
Xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 vdd vss coarse_line
* loads
* the line's real load: the TDC (16 saff, clocked by vdc from clk_rx, as in
* the dll, with the phase detector on the same clock) and the data inputs of
* both tap multiplexers (Gray selects 0100 and 1100: taps 8 and 9, each driving a fine
* line at code 0 as in the dll)
.include circuits/tdc.sp
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
* clk_log and rst_n of each multiplexer at vss: rst_n low holds its select
* landing latches transparent, so the static selects reach the select devices
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vss vss vss mo1 vdd vss mux16
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vss vdd vdd vss vss mo2 vdd vss mux16
Xfl1 mo1 fo1 vss vss vss vss vdd vss fine_line
Xfl2 mo2 fo2 vss vss vss vss vdd vss fine_line
* the phase detector that fine line 2 feeds, clocked by vdc as in the dll
Xpd fo2 ck_tdc early early_b vdd vss saff
* analysis
.option method=trap klu
.tran 1p 1750p
* measures
* In .control: for each band (input at 2 GHz), tau = (t(t16) - t(cdc out))/16
* for the second rising and the second falling edge, averaged.  The first
* edges are measured too: their tau must agree with the second edges' within
* 2 ps, or an edge was lost on the way (a runt) and the pairing is wrong.
* line_tau.txt gets one line per band: band tau_ps; scripts/line_post.tcl
* (the bench's post script) computes f_low_ghz, f_high_ghz and overlap_pct
* from it.  A failed band removes the file, so that no range figure is
* made.  Also per band: rise and fall tau, the insertion
* t(t1) - t(clk_rx) and the cdc delay t(cdc out) - t(clk_rx), rising edges.
* Last, a run at 4 GHz in the band that the band search would take (least
* tau with 16 tau >= 250 ps) gives the average power from vdd (cdc, 16 cells,
* vdc, the 16-saff TDC and both multiplexers with their fine lines) over the
* last input period.  A failed
* measure prints no figure of its band, and then no range figure at all.
.control
shell rm -f line_tau.txt
let taus = vector(8)
let nbad = 0
let k = 0
while k < 8
  alterparam band = $&k
  reset
  run
  let vh = 0.5*v(vdd)[0]
  let tri = -1
  let tr0 = -1
  let tr1 = -1
  let tr16 = -1
  let tf0 = -1
  let tf16 = -1
  let ur0 = -1
  let ur16 = -1
  let uf0 = -1
  let uf16 = -1
  meas tran tri when v(clk_rx)=$&vh rise=2
  meas tran tr0 when v(xline.cdc_out)=$&vh rise=2
  meas tran tr1 when v(t1)=$&vh rise=2
  meas tran tr16 when v(t16)=$&vh rise=2
  meas tran tf0 when v(xline.cdc_out)=$&vh fall=2
  meas tran tf16 when v(t16)=$&vh fall=2
  meas tran ur0 when v(xline.cdc_out)=$&vh rise=1
  meas tran ur16 when v(t16)=$&vh rise=1
  meas tran uf0 when v(xline.cdc_out)=$&vh fall=1
  meas tran uf16 when v(t16)=$&vh fall=1
  let ok = 1
  if tri < 0 or tr0 < 0 or tr1 < 0 or tr16 < 0 or tf0 < 0 or tf16 < 0
    let ok = 0
  end
  if ur0 < 0 or ur16 < 0 or uf0 < 0 or uf16 < 0
    let ok = 0
  end
  let taur = (tr16 - tr0)/16*1e12
  let tauf = (tf16 - tf0)/16*1e12
  let tau = (taur + tauf)/2
  let tau1 = ((ur16 - ur0) + (uf16 - uf0))/32*1e12
  if abs(tau1 - tau) > 2
    let ok = 0
  end
  if ok = 0
    echo line bench: a measure failed or an edge was lost in band $&k
    let nbad = nbad + 1
  else
    let taus[k] = tau
    let tins = (tr1 - tri)*1e12
    let tcdc = (tr0 - tri)*1e12
    set kk = "$&k"
    echo "$&k $&tau" >> line_tau.txt
    echo tau_b{$kk}_ps = $&tau
    echo tau_rise_b{$kk}_ps = $&taur
    echo tau_fall_b{$kk}_ps = $&tauf
    echo insertion_b{$kk}_ps = $&tins
    echo cdc_delay_b{$kk}_ps = $&tcdc
  end
  let k = k + 1
end
if nbad > 0
  echo line bench: $&nbad band runs failed, no range figures
  shell rm -f line_tau.txt
else
* power at 4 GHz in the band whose 16 cells span 250 ps with the most cells
  let kb = -1
  let tb = 1e6
  let k = 0
  while k < 8
    if taus[k] >= 15.625 and taus[k] < tb
      let tb = taus[k]
      let kb = k
    end
    let k = k + 1
  end
  if kb < 0
    echo line bench: no band spans 250 ps, no power figure
  else
    let cells = 250/tb
    echo band_4ghz = $&kb
    echo cells_4ghz = $&cells
    alterparam band = $&kb
    alterparam tper = 250p
    reset
    run
    let pav = 1
    meas tran pav avg i(vdd) from=1500p to=1750p
    if pav > 0
      echo line bench: power measure failed
    else
      let pwr = -pav*v(vdd)[0]*1e6
      echo power_4ghz_uw = $&pwr
    end
  end
end
echo line bench end
.endc
.end
