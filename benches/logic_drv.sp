* logic_drv: cell deck of the two logic output drivers into their nets' loads (make bare BENCH=logic_drv CORNER=...)
*
* Each logic output of the dll leaves its d_cosim bridge (an ideal source with
* 10 ps edges) on a node NAME_l and reaches its net NAME through logic_drv or
* logic_drv_heavy (scripts/gen_logic_sp.tcl). Here (node in_NAME) a pulse with the bridge's
* 10 ps edges, behind a source impedance, stands for the bridge on each
* driver's input node, and every driver drives its net's load in the dll:
*   real blocks: the band bits b0 b1 b2 (logic_drv_heavy) into the coarse
*     line (cdc and 16 coarse cells), the last tap's dummy cell and vdc; hb
*     (logic_drv) into vdc; en0 and en15 (logic_drv) into their cells (en15
*     also into the dummy cell); pd_dsel into a pd_sel; strobe_en and lor into
*     the park gate's en and clr;
*   gate pairs of the dll's fin count (so that this deck does not follow
*     mux16's and fine_land's ports): a select bit m (8 fins: mux16's select
*     and landing inputs, 4n + 4p) and a fine code bit f (2 fins, fine_land's
*     input, 1n + 1p);
*   a pin or status output with no load in the dll (locked, rule_wait, ...):
*     its wire only.
* The line stands still (its input held low through the source impedance),
* en1 .. en14 are held at vdd, the park gate's q is held low, so that each
* net sees its gates at rest. Each input rises at 0.3 ns and falls at 1.3 ns.
* Printed by the measures: for each net its 10-90% rise and fall (tr_, tf_)
* and its delay from the driver's input to the net at vdd/2 (dr_, df_).

* parameters
.param tedge=10p rsrc={100*rscale}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.csparam vmid={0.5*vdd}

* sources
Vdd vdd 0 {vdd}
* the bridge's edge on every driver's input: 10 ps edges (0-100%), high from
* 0.3 to 1.3 ns, behind the source impedance
Vlg lg_src 0 pulse(0 {vdd} 300p {tedge} {tedge} {1n-tedge} 4n)
Rlg_b0 lg_src in_b0 {rsrc}
Rlg_b1 lg_src in_b1 {rsrc}
Rlg_b2 lg_src in_b2 {rsrc}
Rlg_hb lg_src in_hb {rsrc}
Rlg_en0 lg_src in_en0 {rsrc}
Rlg_en15 lg_src in_en15 {rsrc}
Rlg_m lg_src in_m {rsrc}
Rlg_f lg_src in_f {rsrc}
Rlg_pd lg_src in_pd_dsel {rsrc}
Rlg_se lg_src in_strobe_en {rsrc}
Rlg_lor lg_src in_lor {rsrc}
Rlg_pin lg_src in_pin {rsrc}
* the line's input and the park gate's q held low, the other enables high
Rclk clk_rx 0 {rsrc}
Rq q 0 {rsrc}

* device under test
xdrv_b0 in_b0 b0 vdd 0 logic_drv_heavy
xdrv_b1 in_b1 b1 vdd 0 logic_drv_heavy
xdrv_b2 in_b2 b2 vdd 0 logic_drv_heavy
xdrv_hb in_hb hb vdd 0 logic_drv
xdrv_en0 in_en0 en0 vdd 0 logic_drv
xdrv_en15 in_en15 en15 vdd 0 logic_drv
xdrv_m in_m m vdd 0 logic_drv
xdrv_f in_f f vdd 0 logic_drv
xdrv_pd in_pd_dsel pd_dsel vdd 0 logic_drv
xdrv_se in_strobe_en strobe_en vdd 0 logic_drv
xdrv_lor in_lor lor vdd 0 logic_drv
xdrv_pin in_pin pin vdd 0 logic_drv
* each bridge node's wire (the generated logic subcircuit carries it)
Cw_b0_l in_b0 0 {0.15f*wire_scale*cscale}
Cw_b1_l in_b1 0 {0.15f*wire_scale*cscale}
Cw_b2_l in_b2 0 {0.15f*wire_scale*cscale}
Cw_hb_l in_hb 0 {0.15f*wire_scale*cscale}
Cw_en0_l in_en0 0 {0.15f*wire_scale*cscale}
Cw_en15_l in_en15 0 {0.15f*wire_scale*cscale}
Cw_m_l in_m 0 {0.15f*wire_scale*cscale}
Cw_f_l in_f 0 {0.15f*wire_scale*cscale}
Cw_pd_l in_pd_dsel 0 {0.15f*wire_scale*cscale}
Cw_se_l in_strobe_en 0 {0.15f*wire_scale*cscale}
Cw_lor_l in_lor 0 {0.15f*wire_scale*cscale}
Cw_pin_l in_pin 0 {0.15f*wire_scale*cscale}

* loads
.include circuits/coarse_line.sp
.include circuits/tap_dummy.sp
xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ en0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd en15
+ b0 b1 b2 vdd 0 coarse_line
xtap_dummy t16 en15 b0 b1 b2 vdd 0 tap_dummy
xvdc clk_rx ck_tdc hb b0 b1 b2 vdd 0 vdc
* vdc's clock load: the 16 TDC flops' clock pins and the clock select's input
* (96 + 4 fins), as MOS capacitors
Nck_n 0 ck_tdc 0 0 nmos_lvt l=20n nfin=50
Nck_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=50
Cw_ck ck_tdc 0 {0.15f*wire_scale*cscale}
xpdsel ck_tdc vss_a pd_dsel pd_out pd_out vdd 0 pd_sel
Rvss_a vss_a 0 {rsrc}
xpark q strobe_en lor park_out vdd 0 park_gate
Nm_n 0 m 0 0 nmos_lvt l=20n nfin=4
Nm_p vdd m vdd vdd pmos_lvt l=20n nfin=4
Nf_n 0 f 0 0 nmos_lvt l=20n nfin=1
Nf_p vdd f vdd vdd pmos_lvt l=20n nfin=1

* analysis
.options method=trap
.tran 0.5p 2.3n 0 0.5p

* measures
.control
run
let tend_ns = time[length(time)-1]*1e9
foreach n b0 b1 b2 hb en0 en15 m f pd_dsel strobe_en lor pin
  meas tran tr_$n trig v($n) val=$&vlo rise=1 targ v($n) val=$&vhi rise=1
  meas tran tf_$n trig v($n) val=$&vhi fall=1 targ v($n) val=$&vlo fall=1
  meas tran dr_$n trig v(in_$n) val=$&vmid rise=1 targ v($n) val=$&vmid rise=1
  meas tran df_$n trig v(in_$n) val=$&vmid fall=1 targ v($n) val=$&vmid fall=1
end
echo logic_drv_end_ns = $&tend_ns
.endc
.end
