* fb_sel: scratch deck, the phase detector's decision point behind its two selects in the alignments a, c and d
*
* Run in bare ngspice with the corner's header (make bare BENCH=fb_sel
* CORNER=C). Three copies of the detector behind its data and clock selects
* (circuits/pd_sel.sp, circuits/saff.sp, wired as xpdsel_d, xpdsel_c and xpd
* in circuits/dll.sp), each with the selects of one alignment of
* docs/design.md, D3:
*   a (and tracking): pd_dsel = 0, pd_csel = 0: data on the data select's
*     input a (fo2 in the dll), clock on the clock select's input a (ck_tdc);
*   c: pd_dsel = 0, pd_csel = 1: data on a (fo2), clock on the clock
*     select's b (fo1);
*   d: pd_dsel = 1, pd_csel = 0: data on the data select's b (the strobe's
*     feedback), clock on a (ck_tdc).
* Every select input is driven by its own two-inverter stand-in of a fine
* line's output (2n/2p, 4n/4p) from one of two sources behind 50 ohm with
* 15 ps edges: the clock source at 4 GHz, the data source dw slower a cycle,
* so that the data edge walks across the clock edge and each detector's
* decision (early, sampled before the next clock rise) flips once. The
* inputs that an alignment does not take are driven too, by the other
* source, as their nets run in the dll. Printed per cycle and copy: the data
* edge less the clock edge at the select inputs (d_in) and at the
* detector's pins (d_pin), and the decision; the null is where early flips.
* Delays at vdd/2, rising edges.

* parameters
.param fin=4e9 tper={1/fin} duty=0.5
.param tedge=15p rsrc={50*rscale}
.param tclk0=200p
* the data source: its first rise doff after the clock's, its period dw longer
.param doff=-12p dw=1.2p
.param ncyc=24
.param tstop={tclk0+(ncyc+1)*tper}
.csparam tper={tper}
.csparam tclk0={tclk0}
.csparam ncyc={ncyc}
.csparam half={vdd/2}

* sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {duty*tper-tedge} {tper})
Rck ck_src ck_in {rsrc}
Vdt dt_src 0 pulse(0 {vdd} {tclk0+doff} {tedge} {tedge} {duty*(tper+dw)-tedge} {tper+dw})
Rdt dt_src dt_in {rsrc}

* device under test
.subckt fb_buf in out vdd vss
Na_n a in vss vss nmos_lvt l=20n nfin=2
Na_p a in vdd vdd pmos_lvt l=20n nfin=2
Nb_n out a vss vss nmos_lvt l=20n nfin=4
Nb_p out a vdd vdd pmos_lvt l=20n nfin=4
Cw_a a vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends fb_buf
* alignment a: data on dsel.a, clock on csel.a
xba_da dt_in a_da vdd vss fb_buf
xba_db ck_in a_db vdd vss fb_buf
xba_ca ck_in a_ca vdd vss fb_buf
xba_cb dt_in a_cb vdd vss fb_buf
xsa_d a_da a_db vss a_pd vss vdd vss pd_sel
xsa_c a_ca a_cb vss a_pc a_pc vdd vss pd_sel
xpa a_pd a_pc a_early a_early_b vdd vss saff
* alignment c: data on dsel.a, clock on csel.b
xbc_da dt_in c_da vdd vss fb_buf
xbc_db ck_in c_db vdd vss fb_buf
xbc_ca dt_in c_ca vdd vss fb_buf
xbc_cb ck_in c_cb vdd vss fb_buf
xsc_d c_da c_db vss c_pd vss vdd vss pd_sel
xsc_c c_ca c_cb vdd c_pc c_pc vdd vss pd_sel
xpc c_pd c_pc c_early c_early_b vdd vss saff
* alignment d: data on dsel.b, clock on csel.a
xbd_da ck_in d_da vdd vss fb_buf
xbd_db dt_in d_db vdd vss fb_buf
xbd_ca ck_in d_ca vdd vss fb_buf
xbd_cb dt_in d_cb vdd vss fb_buf
xsd_d d_da d_db vdd d_pd vss vdd vss pd_sel
xsd_c d_ca d_cb vss d_pc d_pc vdd vss pd_sel
xpd d_pd d_pc d_early d_early_b vdd vss saff

* loads
* the logic's flop input on each detector output
Nld_a_n vss a_early vss vss nmos_lvt l=20n nfin=2
Nld_a_p vdd a_early vdd vdd pmos_lvt l=20n nfin=2
Nld_c_n vss c_early vss vss nmos_lvt l=20n nfin=2
Nld_c_p vdd c_early vdd vdd pmos_lvt l=20n nfin=2
Nld_d_n vss d_early vss vss nmos_lvt l=20n nfin=2
Nld_d_p vdd d_early vdd vdd pmos_lvt l=20n nfin=2

* analysis
.options method=trap klu
.tran 1p {tstop} 0 1p

* measures
.control
run
let tend_ns = time[length(time)-1]*1e9
echo fb_sel_end_ns = $&tend_ns
let k = 2
while k < ncyc
  let t0 = tclk0 + k*tper - 0.5*tper
  * alignment a
  meas tran ad when v(a_da)=$&half rise=1 td=$&t0
  meas tran ac when v(a_ca)=$&half rise=1 td=$&t0
  meas tran apd when v(a_pd)=$&half rise=1 td=$&ad
  meas tran apc when v(a_pc)=$&half rise=1 td=$&ac
  let ts = apc + 0.6*tper
  meas tran ae find v(a_early) at=$&ts
  * alignment c
  meas tran cd when v(c_da)=$&half rise=1 td=$&t0
  meas tran cc when v(c_cb)=$&half rise=1 td=$&t0
  meas tran cpd when v(c_pd)=$&half rise=1 td=$&cd
  meas tran cpc when v(c_pc)=$&half rise=1 td=$&cc
  let ts = cpc + 0.6*tper
  meas tran ce find v(c_early) at=$&ts
  * alignment d
  meas tran dd when v(d_db)=$&half rise=1 td=$&t0
  meas tran dc when v(d_ca)=$&half rise=1 td=$&t0
  meas tran dpd when v(d_pd)=$&half rise=1 td=$&dd
  meas tran dpc when v(d_pc)=$&half rise=1 td=$&dc
  let ts = dpc + 0.6*tper
  meas tran de find v(d_early) at=$&ts
  let a_in = (ad - ac)*1e12
  let a_pin = (apd - apc)*1e12
  let c_in = (cd - cc)*1e12
  let c_pin = (cpd - cpc)*1e12
  let d_in = (dd - dc)*1e12
  let d_pin = (dpd - dpc)*1e12
  let a_e = ae/(2*half)
  let c_e = ce/(2*half)
  let d_e = de/(2*half)
  echo fb_sel: k $&k a $&a_in $&a_pin $&a_e c $&c_in $&c_pin $&c_e d $&d_in $&d_pin $&d_e
  let k = k + 1
end
.endc
.end
