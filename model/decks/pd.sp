* model bench, pd deck: the saff phase detector's decision point and clock to output, by a vernier
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes pd_wave.txt, whose edges
* blk::pd_figures (model/blockmeas.tcl) turns into the detector's figures.
*
* parameters
* tc: clock period (5 GHz). The data's period is tc + step, so its rising
* edge moves later against the clock's by step a cycle, from xs0 (at the
* sources) on, over ncyc cycles: at the pins the sweep runs from about 5 ps
* before to 10 ps after the clock (the data path, receiver and fine line at
* code 0, is about 5 ps faster than the clock path, receiver and vdc).
.param tc=200p
.param step=0.5p
.param xs0=-2p
.param ncyc=36
* sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tc/2-12p} {tc})
Rclk clk_src clk_pad {100*rscale}
Vd d_src 0 pulse(0 {vdd} {40p+xs0} 12p 12p {(tc+step)/2-12p} {tc+step})
Rd d_src d_pad {100*rscale}
Vd2 d2_src 0 pulse(0 {vdd} {40p+tc/2} 12p 12p {tc-12p} {2*tc})
Rd2 d2_src d2 {100*rscale}
* the clock path as in the dll: receiver and vdc (hb = 0, band 0); the data
* path: a receiver standing in for the multiplexer, and fine line 2 at code 0
Xrx_c clk_pad clk_rx vdd vss rx
Xvdc clk_rx ck vss vss vss vss vdd vss vdc
Xrx_d d_pad mo2 vdd vss rx
Xfl2 mo2 d vss vss vss vss vdd vss fine_line
* device under test
* the phase detector (q rises on a rising d ahead of its decision point), and
* a second saff on the same clock whose data toggles every cycle half a
* clock period from the clock's edges, so that its q rises and falls with
* clock-to-output delays far from the decision point (near it, the vernier's
* own q resolves late)
Xpd d ck q q_b vdd vss saff
Xpd2 d2 ck q2 q2_b vdd vss saff
* loads
* vdc's other clock pins (the TDC's 16 saff less the second saff here: nmos
* 45 + pmos 45 fins of MOS capacitor); q and q2 each into the logic's input
* flop (nmos 2 fins)
Nck_n vss ck vss vss nmos_lvt l=20n nfin=45
Nck_p vdd ck vdd vdd pmos_lvt l=20n nfin=45
Nq vss q vss vss nmos_lvt l=20n nfin=2
Nq2 vss q2 vss vss nmos_lvt l=20n nfin=2
* analysis
* 1.5 ps steps and reltol 3e-3, vntol 1e-5 as the line deck
* (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {40p+ncyc*tc+60p}
* measures
.control
run
wrdata pd_wave.txt v(d) v(ck) v(q) v(d2) v(q2)
echo pd deck end
.endc
.end
