* fb_path: scratch deck, the strobe's feedback path against the path that the placement row measures
*
* Run in bare ngspice with the corner's header (make bare BENCH=fb_path
* CORNER=C). What the insertion alignment (docs/design.md, D3 step 4) nulls
* against what the loop bench's placement row reads, from the same edges:
*   feedback: the latch's q -> strobe_fb (replicas of the park gate, the
*     driver, a pin of the strobe's load, rx and cdc) -> fb_out -> the data
*     select (pd_sel input b, s = 1) -> pd_d, the detector's d pin;
*   strobe: the same q -> park_gate (enabled) -> out_drv -> strobe, the
*     pin, with the loop deck's 10 fF;
*   input: clk_in (15 ps edges behind 50 ohm, as the loop deck drives it)
*     -> rx -> clk_rx (the coarse line with its cdc, vdc and the divider's
*     clock, as in the dll) -> vdc (hb = 0) -> ck_tdc (the 16 TDC flops on
*     the line's taps, and the clock select's input a) -> the clock select
*     (s = 0) -> pd_clk, the detector's clk pin.
* The replicas match when pd_d - strobe equals pd_clk - clk_in at each
* edge; the difference (printed as err, feedback less input) is what the
* alignment takes for the strobe: the strobe stands err early. q comes from
* the latch, set and reset by the two pulse generators on a two-inverter
* stand-in of fine line 1's output (as the latch's cell bench drives it),
* whose source runs dw slower than the input a cycle, so the strobe walks
* across the input edge and the detector's decision (early, sampled before
* the next clock rise) flips once: the flip is the null, where the
* detector's own decision point shows. Band 0 (the ss state of the loop
* bench), every line cell enabled, hb = 0, the selects as in alignment d
* (pd_dsel = 1, pd_csel = 0). Delays at vdd/2, rising edges, one line per
* cycle from cycle kfirst on (fb_path: ...).

* parameters
.param fin=4e9 tper={1/fin} duty=0.5
.param tedge=15p rsrc={50*rscale}
.param trst=300p tclk0=350p
* the stand-in's source: its first rise qoff after the input's, its period
* dw longer than the input's
.param qoff=150p dw=1p
.param ncyc=24
.param tstop={tclk0+(ncyc+1)*tper}
.csparam tstop={tstop}
.csparam tper={tper}
.csparam tclk0={tclk0}
.csparam ncyc={ncyc}
.csparam half={vdd/2}

* sources
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* the ground rail of the blocks
Vss vss 0 0
* forwarded clock: real edges (15 ps 0-100%) behind a 50 ohm source impedance
Vclk clk_src 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {duty*tper-tedge} {tper})
Rsrc clk_src clk_in {rsrc}
* fine line 1's output stand-in: source behind 50 ohm, 15 ps edges
Vfo fo_src 0 pulse(0 {vdd} {tclk0+qoff} {tedge} {tedge} {duty*(tper+dw)-tedge} {tper+dw})
Rfo fo_src fo_in {rsrc}
* reset: released after the line has filled
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+20p} {vdd})
Rrst rst_src rst_n {rsrc}

* device under test
.include circuits/coarse_line.sp
.include circuits/tdc.sp
.include circuits/tap_dummy.sp
.include circuits/strobe_fb.sp
* receiver and what clk_rx drives in the dll
xrx clk_in clk_rx vdd vss rx
xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vdd vss coarse_line
xtap_dummy t16 vdd vss vss vss vdd vss tap_dummy
xvdc clk_rx ck_tdc vss vss vss vss vdd vss vdc
xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
xdiv clk_rx rst_n clk_log vdd vss tspc_div8
* fine line 1's output stand-in (2n/2p, 4n/4p) and the edge circuits on it
Nfa_n fo_a fo_in vss vss nmos_lvt l=20n nfin=2
Nfa_p fo_a fo_in vdd vdd pmos_lvt l=20n nfin=2
Nfb_n fo1 fo_a vss vss nmos_lvt l=20n nfin=4
Nfb_p fo1 fo_a vdd vdd pmos_lvt l=20n nfin=4
Cw_fo_a fo_a vss {0.15f*wire_scale*cscale}
Cw_fo1 fo1 vss {0.15f*wire_scale*cscale}
xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
xpg_reset fo1_b reset_p vdd vss pulse_gen
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Cw_rst rst vss {0.15f*wire_scale*cscale}
xsr set_p reset_p rst strobe_q strobe_qb vdd vss sr_latch
* the strobe path, enabled, and the feedback
xpark strobe_q vdd vss strobe_g vdd vss park_gate
xdrv strobe_g strobe vddo vss out_drv
xfb strobe_q fb_out vdd vss strobe_fb
* the detector behind its selects, as in alignment d
xpdsel_d vss fb_out vdd pd_d vss vdd vss pd_sel
xpdsel_c ck_tdc fo1 vss pd_clk pd_clk vdd vss pd_sel
xpd pd_d pd_clk early early_b vdd vss saff

* loads
Cstrobe strobe vss {10f*cscale}
* a flop's input on every node that the logic reads (as in circuits/dll.sp)
Nld_q0_n vss q0 vss vss nmos_lvt l=20n nfin=2
Nld_q0_p vdd q0 vdd vdd pmos_lvt l=20n nfin=2
Nld_q1_n vss q1 vss vss nmos_lvt l=20n nfin=2
Nld_q1_p vdd q1 vdd vdd pmos_lvt l=20n nfin=2
Nld_q2_n vss q2 vss vss nmos_lvt l=20n nfin=2
Nld_q2_p vdd q2 vdd vdd pmos_lvt l=20n nfin=2
Nld_q3_n vss q3 vss vss nmos_lvt l=20n nfin=2
Nld_q3_p vdd q3 vdd vdd pmos_lvt l=20n nfin=2
Nld_q4_n vss q4 vss vss nmos_lvt l=20n nfin=2
Nld_q4_p vdd q4 vdd vdd pmos_lvt l=20n nfin=2
Nld_q5_n vss q5 vss vss nmos_lvt l=20n nfin=2
Nld_q5_p vdd q5 vdd vdd pmos_lvt l=20n nfin=2
Nld_q6_n vss q6 vss vss nmos_lvt l=20n nfin=2
Nld_q6_p vdd q6 vdd vdd pmos_lvt l=20n nfin=2
Nld_q7_n vss q7 vss vss nmos_lvt l=20n nfin=2
Nld_q7_p vdd q7 vdd vdd pmos_lvt l=20n nfin=2
Nld_q8_n vss q8 vss vss nmos_lvt l=20n nfin=2
Nld_q8_p vdd q8 vdd vdd pmos_lvt l=20n nfin=2
Nld_q9_n vss q9 vss vss nmos_lvt l=20n nfin=2
Nld_q9_p vdd q9 vdd vdd pmos_lvt l=20n nfin=2
Nld_q10_n vss q10 vss vss nmos_lvt l=20n nfin=2
Nld_q10_p vdd q10 vdd vdd pmos_lvt l=20n nfin=2
Nld_q11_n vss q11 vss vss nmos_lvt l=20n nfin=2
Nld_q11_p vdd q11 vdd vdd pmos_lvt l=20n nfin=2
Nld_q12_n vss q12 vss vss nmos_lvt l=20n nfin=2
Nld_q12_p vdd q12 vdd vdd pmos_lvt l=20n nfin=2
Nld_q13_n vss q13 vss vss nmos_lvt l=20n nfin=2
Nld_q13_p vdd q13 vdd vdd pmos_lvt l=20n nfin=2
Nld_q14_n vss q14 vss vss nmos_lvt l=20n nfin=2
Nld_q14_p vdd q14 vdd vdd pmos_lvt l=20n nfin=2
Nld_q15_n vss q15 vss vss nmos_lvt l=20n nfin=2
Nld_q15_p vdd q15 vdd vdd pmos_lvt l=20n nfin=2
Nld_early_n vss early vss vss nmos_lvt l=20n nfin=2
Nld_early_p vdd early vdd vdd pmos_lvt l=20n nfin=2
* clk_log: the landing cells' clock pins (nmos 8 + pmos 8 fins, as the div
* bench), with its wire
Nld_clk_log_n vss clk_log vss vss nmos_lvt l=20n nfin=8
Nld_clk_log_p vdd clk_log vdd vdd pmos_lvt l=20n nfin=8

* analysis
.options method=trap klu
.tran 2p {tstop} 0 2p

* measures
.control
optran 1 1 1 1p 1n 500p
run
let tend_ns = time[length(time)-1]*1e9
echo fb_path_end_ns = $&tend_ns
let k = 4
while k < ncyc
  * the strobe's edge of cycle k: fo1's rise, then q, the pin, the
  * feedback's nodes, each the first rise after the one before
  let t0 = tclk0 + k*tper - 0.5*tper
  meas tran tfo when v(fo1)=$&half rise=1 td=$&t0
  meas tran tq when v(strobe_q)=$&half rise=1 td=$&tfo
  meas tran tpin when v(strobe)=$&half rise=1 td=$&tq
  meas tran tfpin when v(xfb.pin)=$&half rise=1 td=$&tq
  meas tran tfrx when v(xfb.rx_out)=$&half rise=1 td=$&tfpin
  meas tran tfb when v(fb_out)=$&half rise=1 td=$&tfrx
  meas tran tpd when v(pd_d)=$&half rise=1 td=$&tfb
  * the input edge nearest the pin's, and its path to the detector's clk
  let t1 = tpin - 0.5*tper
  meas tran tin when v(clk_in)=$&half rise=1 td=$&t1
  meas tran trx when v(clk_rx)=$&half rise=1 td=$&tin
  meas tran tck when v(ck_tdc)=$&half rise=1 td=$&trx
  meas tran tpc when v(pd_clk)=$&half rise=1 td=$&tck
  let ts = tpc + 0.6*tper
  meas tran early_s find v(early) at=$&ts
  let pin_in = (tpin - tin)*1e12
  let fb = (tpd - tpin)*1e12
  let inp = (tpc - tin)*1e12
  let err = fb - inp
  let d_rx = ((tfrx - tfpin) - (trx - tin))*1e12
  let d_cd = ((tfb - tfrx) - (tck - trx))*1e12
  let d_sel = ((tpd - tfb) - (tpc - tck))*1e12
  let d_drv = (tfpin - tpin)*1e12
  let dpd = (tpd - tpc)*1e12
  let e_d = early_s/(2*half)
  echo fb_path: k $&k pin_in $&pin_in fb $&fb in $&inp err $&err rx $&d_rx cdc_vdc $&d_cd sel $&d_sel drv $&d_drv d_clk $&dpd early $&e_d
  let k = k + 1
end
.endc
.end
