* sr_latch: SR latch that forms the strobe's edges
*
* Ports (subcircuit order):
*   s    input   set pulse (active high) from the set-path pulse_gen
*   r    input   reset pulse (active high) from the reset-path pulse_gen
*   q    output  strobe: rises on a pulse on s, falls on a pulse on r; drives
*                out_drv and a TDC-like load
*   qb   output  complement of q, for a TDC-like load
*   vdd  supply
*   vss  supply
*
* Function: cross-coupled NOR latch. nq = nor(r, nqb), nqb = nor(s_d, nq),
* q = not(nqb), qb = not(nq). s reaches its NOR through two inverters (s1,
* s_d).
* Why the two inverters on s: with positive pulses on both inputs, set reaches
* q in two stages (nqb falls, q rises) and reset in three (nq falls, nqb rises
* through the NOR's series pmos, q falls); the set path is delayed to match,
* the remedy of the reference design for the delay mismatch between the
* setting and resetting paths of the SR latch (All-Digital Delay-Locked
* Loop/Pulsewidth-Control Loop With Adjustable Duty Cycles, Section II, the
* duty cycle error). A match by one stage count is not possible (one path
* always has one inversion more), so it is a match by sizing.
*
* Sizes:
*   NOR nmos nfin 3, series pmos nfin 5: nq and nqb rise through two pmos in
*     series; 5 fins keep the set time of the latch core (s_d rise to nq at
*     vdd/2) at 12.8 ps at tt, under half the 29 ps pulse
*   s1 inverter 3n/3p, s_d inverter 2n/2p: the set delay that matches the
*     reset path: pulse_gen input to q rise 27.64 ps and to q fall 27.66 ps at
*     tt (s_d inverters 1/1 and 2/2 gave 1.8 ps set-late and 2.4 ps set-early
*     with a smaller NOR); s sees 6 fins, r 8 fins
*   q inverter 3n/4p: drives out_drv (5n+6p) and a TDC-like load (3 fins);
*     10-90% edges 7.4 ps rise, 7.6 ps fall at tt
*   qb inverter 2n/3p: drives a TDC-like load; lighter so that nq, on the
*     set path, carries less load
* Simulated (bare ngspice, 4 GHz, s and r from pulse_gen, q into out_drv and a
* 3-fin gate load, qb into a 3-fin gate load; delays at vdd/2):
*   corner          s->q rise  r->q fall  core set  pulse_gen in->q rise/fall
*   tt_0p70V_25C    18.6 ps    18.1 ps    12.8 ps   27.64 / 27.63 ps
*   ss_0p665V_105C  25.6 ps    24.5 ps    17.4 ps   37.9 / 37.5 ps
*   ff_0p735V_m20C  14.4 ps    14.2 ps    10.0 ps   21.4 / 21.6 ps
*   (core set: s_d rise to nq at vdd/2, the time the set pulse must outlast)
* qb does not share the match: s->qb fall 24.4 ps, r->qb rise 8.9 ps at tt.
.subckt sr_latch s r q qb vdd vss
* set delay
Ns1_n s1 s vss vss nmos_lvt l=20n nfin=3
Ns1_p s1 s vdd vdd pmos_lvt l=20n nfin=3
Ns_d_n s_d s1 vss vss nmos_lvt l=20n nfin=2
Ns_d_p s_d s1 vdd vdd pmos_lvt l=20n nfin=2
* nq = nor(r, nqb)
Nnq_m_pr nq_m r vdd vdd pmos_lvt l=20n nfin=5
Nnq_pf nq nqb nq_m vdd pmos_lvt l=20n nfin=5
Nnq_nr nq r vss vss nmos_lvt l=20n nfin=3
Nnq_nf nq nqb vss vss nmos_lvt l=20n nfin=3
* nqb = nor(s_d, nq)
Nnqb_m_ps nqb_m s_d vdd vdd pmos_lvt l=20n nfin=5
Nnqb_pf nqb nq nqb_m vdd pmos_lvt l=20n nfin=5
Nnqb_ns nqb s_d vss vss nmos_lvt l=20n nfin=3
Nnqb_nf nqb nq vss vss nmos_lvt l=20n nfin=3
* output inverters
Nq_n q nqb vss vss nmos_lvt l=20n nfin=3
Nq_p q nqb vdd vdd pmos_lvt l=20n nfin=4
Nqb_n qb nq vss vss nmos_lvt l=20n nfin=2
Nqb_p qb nq vdd vdd pmos_lvt l=20n nfin=3
* estimated wire load of every net the cell drives
Cw_s1 s1 vss {0.15f*wire_scale*cscale}
Cw_s_d s_d vss {0.15f*wire_scale*cscale}
Cw_nq nq vss {0.15f*wire_scale*cscale}
Cw_nq_m nq_m vss {0.15f*wire_scale*cscale}
Cw_nqb nqb vss {0.15f*wire_scale*cscale}
Cw_nqb_m nqb_m vss {0.15f*wire_scale*cscale}
Cw_q q vss {0.15f*wire_scale*cscale}
Cw_qb qb vss {0.15f*wire_scale*cscale}
.ends sr_latch
