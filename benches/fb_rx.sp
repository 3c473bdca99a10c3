* fb_rx: scratch deck, the receiver on the strobe's replica pin against the receiver on the forwarded clock
*
* Run in bare ngspice with the corner's header (make bare BENCH=fb_rx
* CORNER=C). The real receiver (circuits/rx.sp) takes the forwarded clock
* as the loop deck drives it (15 ps edges behind 50 ohm) and carries what
* clk_rx drives in the dll (cdc, vdc, the divider's clock); the replica
* receivers of strobe_fb take the replica pin (a replica out_drv into
* 10 fF, driven by the park gate's output inverter, 3n/4p) and carry cdc
* and the 8n + 8p dummy. Replica 0 has rx's sizes (the first cut of
* circuits/strobe_fb.sp); replicas 1 to 5 change the first inverter's fins
* (n/p) and hang a MOS capacitor of cb fins on its output: 1 3/2, 2 3/3,
* 3 3/2 with cb 1, 4 3/2 with cb 2 (circuits/strobe_fb.sp now), 5 3/2 with
* cb 3 (other sizes in strobe_fb's header: these replica lines changed).
* Printed per cycle: the real receiver's
* delay, the pin's 10-90% rise, and each replica's delay less the real one
* (rep_i, positive: the replica later). Delays at vdd/2, rising edges.

* parameters
.param fin=4e9 tper={1/fin} duty=0.5
.param tedge=15p rsrc={50*rscale}
.param tclk0=200p ncyc=6
.param tstop={tclk0+(ncyc+1)*tper}
.csparam tper={tper}
.csparam tclk0={tclk0}
.csparam ncyc={ncyc}
.csparam half={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}

* sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {duty*tper-tedge} {tper})
Rsrc clk_src clk_in {rsrc}
Vq q_src 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {duty*tper-tedge} {tper})
Rq q_src q_in {rsrc}
Vrst rst_src 0 pwl(0 0 100p 0 120p {vdd})
Rrst rst_src rst_n {rsrc}

* device under test
.subckt fb_rxv in out vdd vss nn=2 np=3
Nin_b_n in_b in vss vss nmos_lvt l=20n nfin={nn}
Nin_b_p in_b in vdd vdd pmos_lvt l=20n nfin={np}
Nout_n out in_b vss vss nmos_lvt l=20n nfin=4
Nout_p out in_b vdd vdd pmos_lvt l=20n nfin=5
Cw_in_b in_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends fb_rxv
.subckt fb_rxc in out vdd vss nn=3 np=2 cb=2
Nin_b_n in_b in vss vss nmos_lvt l=20n nfin={nn}
Nin_b_p in_b in vdd vdd pmos_lvt l=20n nfin={np}
Ncb vss in_b vss vss nmos_lvt l=20n nfin={cb}
Nout_n out in_b vss vss nmos_lvt l=20n nfin=4
Nout_p out in_b vdd vdd pmos_lvt l=20n nfin=5
Cw_in_b in_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends fb_rxc
.subckt fb_rep q pin rx_out vdd vss nn=2 np=3
Ng1_n g_b q vss vss nmos_lvt l=20n nfin=1
Ng1_p g_b q vdd vdd pmos_lvt l=20n nfin=1
Ng2_n g g_b vss vss nmos_lvt l=20n nfin=3
Ng2_p g g_b vdd vdd pmos_lvt l=20n nfin=4
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Xdrv g pin vdd vss out_drv
Cpin pin vss {10f*cscale}
Xrx pin rx_out vdd vss fb_rxv nn={nn} np={np}
Ndum_rx_n vss rx_out vss vss nmos_lvt l=20n nfin=8
Ndum_rx_p vdd rx_out vdd vdd pmos_lvt l=20n nfin=8
Xcdc rx_out c_out vdd vss cdc
Ndum_cdc_n vss c_out vss vss nmos_lvt l=20n nfin=5
.ends fb_rep
.subckt fb_repc q pin rx_out vdd vss nn=3 np=2 cb=2
Ng1_n g_b q vss vss nmos_lvt l=20n nfin=1
Ng1_p g_b q vdd vdd pmos_lvt l=20n nfin=1
Ng2_n g g_b vss vss nmos_lvt l=20n nfin=3
Ng2_p g g_b vdd vdd pmos_lvt l=20n nfin=4
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Xdrv g pin vdd vss out_drv
Cpin pin vss {10f*cscale}
Xrx pin rx_out vdd vss fb_rxc nn={nn} np={np} cb={cb}
Ndum_rx_n vss rx_out vss vss nmos_lvt l=20n nfin=8
Ndum_rx_p vdd rx_out vdd vdd pmos_lvt l=20n nfin=8
Xcdc rx_out c_out vdd vss cdc
Ndum_cdc_n vss c_out vss vss nmos_lvt l=20n nfin=5
.ends fb_repc
* the real receiver and its loads
xrx clk_in clk_rx vdd vss rx
xcdc clk_rx cdc_out vdd vss cdc
xvdc clk_rx ck_tdc vss vss vss vss vdd vss vdc
xdiv clk_rx rst_n clk_log vdd vss tspc_div8
* the replicas
xr0 q_in pin0 rx0 vdd vss fb_rep nn=2 np=3
xr1 q_in pin1 rx1 vdd vss fb_rep nn=3 np=2
xr2 q_in pin2 rx2 vdd vss fb_rep nn=3 np=3
xr3 q_in pin3 rx3 vdd vss fb_repc nn=3 np=2 cb=1
xr4 q_in pin4 rx4 vdd vss fb_repc nn=3 np=2 cb=2
xr5 q_in pin5 rx5 vdd vss fb_repc nn=3 np=2 cb=3

* loads
Ndum_cdc_out_n vss cdc_out vss vss nmos_lvt l=20n nfin=5
Ndum_ck_n vss ck_tdc vss vss nmos_lvt l=20n nfin=50
Ndum_ck_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=48
Nld_clk_log_n vss clk_log vss vss nmos_lvt l=20n nfin=8
Nld_clk_log_p vdd clk_log vdd vdd pmos_lvt l=20n nfin=8

* analysis
.options method=trap klu
.tran 1p {tstop} 0 1p

* measures
.control
run
let k = 2
while k < ncyc
  let t0 = tclk0 + k*tper - 0.5*tper
  meas tran tin when v(clk_in)=$&half rise=1 td=$&t0
  meas tran trx when v(clk_rx)=$&half rise=1 td=$&tin
  let dr = (trx - tin)*1e12
  meas tran p10 when v(pin0)=$&v10 rise=1 td=$&t0
  meas tran p90 when v(pin0)=$&v90 rise=1 td=$&t0
  meas tran i10 when v(clk_in)=$&v10 rise=1 td=$&t0
  meas tran i90 when v(clk_in)=$&v90 rise=1 td=$&t0
  let sp = (p90 - p10)*1e12
  let si = (i90 - i10)*1e12
  echo fb_rx: k $&k real $&dr pin_slew $&sp in_slew $&si
  let i = 0
  while i < 6
    meas tran tp when v(pin$&i)=$&half rise=1 td=$&t0
    meas tran tr when v(rx$&i)=$&half rise=1 td=$&tp
    let rep = (tr - tp)*1e12 - dr
    echo fb_rx: k $&k rep $&i $&rep
    let i = i + 1
  end
  let k = k + 1
end
.endc
.end
