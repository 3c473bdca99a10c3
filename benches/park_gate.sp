* park_gate: cell bench of the strobe's park gate (make bare BENCH=park_gate CORNER=...)
*
* A 4 GHz strobe-like q (40% high, the shortest duty the row allows) from a
* source behind a real impedance and two inverters; en moves at 10 phases
* against q, each once up and once down, and clr is raised once while q
* stands high, and released while q still stands high. The gate drives
* out_drv with the strobe's 10 fF load. The waves go to park_wave.txt (pins)
* and park_race.txt (q, the slave's clock ckb and the master's output m2,
* for the hold race at q's rise); scripts/park_post.tcl computes the figures
* (q-to-out delays, cut pulses, shortest pulses, clr's park, the hold
* margin).

* parameters
.param fq=4e9 tq={1/fq} hi=0.4 tedge=10p rsrc={100*rscale}

* sources
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* q: low pulses of 60% of the period, 42 of them, then q stands high (the
* latch standing still after the reference has stopped)
Vq q_src 0 pulse({vdd} 0 200p {tedge} {tedge} {(1-hi)*tq-tedge} {tq} 42)
Rq q_src q_in {rsrc}
* en: toggles every 2.1 periods, so that its edge walks across q's phase,
* a tenth of a period a toggle
Ven en_src 0 pulse(0 {vdd} 300p 15p 15p {2.1*tq-15p} {4.2*tq})
Ren en_src en_in {rsrc}
* clr: raised once after q has stopped high (after 10.7 ns), and released
* at 11.5 ns with q still high: out must stay low (the slave holds the park)
Vclr clr_src 0 pwl(0 0 11.0n 0 11.02n {vdd} 11.5n {vdd} 11.52n 0)
Rclr clr_src clr_in {rsrc}

* device under test
* q, en and clr each through an inverter pair like a kit cell (1n/1p, 2n/2p)
Nqa_n q_a q_in 0 0 nmos_lvt l=20n nfin=1
Nqa_p q_a q_in vdd vdd pmos_lvt l=20n nfin=1
Nqb_n q q_a 0 0 nmos_lvt l=20n nfin=3
Nqb_p q q_a vdd vdd pmos_lvt l=20n nfin=4
Nea_n en_a en_in 0 0 nmos_lvt l=20n nfin=1
Nea_p en_a en_in vdd vdd pmos_lvt l=20n nfin=1
Neb_n en en_a 0 0 nmos_lvt l=20n nfin=2
Neb_p en en_a vdd vdd pmos_lvt l=20n nfin=2
Nca_n clr_a clr_in 0 0 nmos_lvt l=20n nfin=1
Nca_p clr_a clr_in vdd vdd pmos_lvt l=20n nfin=1
Ncb_n clr clr_a 0 0 nmos_lvt l=20n nfin=2
Ncb_p clr clr_a vdd vdd pmos_lvt l=20n nfin=2
Cw_qa q_a 0 {0.15f*wire_scale*cscale}
Cw_q q 0 {0.15f*wire_scale*cscale}
Cw_ea en_a 0 {0.15f*wire_scale*cscale}
Cw_en en 0 {0.15f*wire_scale*cscale}
Cw_ca clr_a 0 {0.15f*wire_scale*cscale}
Cw_clr clr 0 {0.15f*wire_scale*cscale}
Xgate q en clr out vdd 0 park_gate

* loads
Xdrv out strobe vddo 0 out_drv
Cstrobe strobe 0 {10f*cscale}

* analysis
.options method=trap
.tran 0.5p 12n 0 0.5p

* measures
.control
run
let tend_ns = time[length(time)-1]*1e9
wrdata park_wave.txt v(q) v(en) v(out) v(clr)
wrdata park_race.txt v(q) v(xgate.ckb) v(xgate.m2)
echo park_end_ns = $&tend_ns
.endc
.end
