* sr_latch: SR latch that forms the strobe's edges
*
* Ports (subcircuit order):
*   s    input   set pulse (active high) from the set-path pulse_gen
*   r    input   reset pulse (active high) from the reset-path pulse_gen
*   rst  input   the IP's reset (active high, not rst_n): holds the latch
*                reset (nq low) from power-up until the reset is released,
*                so that q is low at the release and the strobe's first edge
*                after reset is a rise from the first set pulse (a port more
*                than the block table's, for the power-up state). It does
*                not block s: a set pulse during reset drives q high for the
*                pulse's width (see Reset below)
*   q    output  strobe: rises on a pulse on s, falls on a pulse on r; drives
*                out_drv
*   qb   output  complement of q; no block of the dll reads it (only its wire)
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
* Reset: one nmos nfin 3 from nq to vss, gated by rst, beside r's own: it
*   pulls nq low against the NOR's series pmos (5 + 5 fins in series, on
*   only while r and nqb are low), as a reset pulse does with that pull-up
*   off, so nqb rises, which turns the pull-up off and ends the contest
*   (3 x 43.3 uA of n against about 2.5 effective fins x 38.9 uA of p at tt,
*   known.md's currents a fin). Its drain is one more nfin 3 on nq, the set
*   path's rising node: the set/reset match figures below are from before
*   it and not run again.
*   A set pulse during reset still sets q: s_d pulls nqb low through its
*   own nmos (nqb = nor(s_d, nq), Nnqb_ns), whatever nq is, so q rises;
*   with nq held low, nqb rises again when the pulse ends and q falls. So
*   while rst is high q follows s (pulses of the set pulse's width, 29 ps
*   at tt, one a fo1 rise), and at the release q is low, or high only for
*   a set pulse that is under way then, which is the set edge that the
*   first edge after reset must be. This is no hazard for the strobe in
*   the specified operation: every edge after the release is the latch's
*   normal set and reset, and the runts row covers code steps, start,
*   band change and stop, not a reset held while the input runs. In the
*   dll those pulses do reach the pin while rst is high with the forwarded
*   clock running: the park gate passes them, since the logic's strobe_en
*   is 1 from reset (rtl/loquart_ctrl.sv); no bench runs the input during
*   reset (the model and the loop decks release it before the first input
*   edge). The circuit is left as it is: gating s with rst would put a
*   series device in the set path, whose delay is matched to the reset
*   path's.
* Sizes:
*   NOR nmos nfin 3, series pmos nfin 5: nq and nqb rise through two pmos in
*     series; 5 fins keep the set time of the latch core (s_d rise to nq at
*     vdd/2) at 12.8 ps at tt, under half the 29 ps pulse
*   s1 inverter 3n/3p, s_d inverter 2n/2p: the set delay that matches the
*     reset path: pulse_gen input to q rise 27.7 ps and to q fall 27.8 ps at
*     tt (s_d inverters 1/1 and 2/2 gave 1.8 ps set-late and 2.4 ps set-early
*     with a smaller NOR); s sees 6 fins, r 8 fins
*   q inverter 3n/4p: drives out_drv's input (5n+6p, 11 fins); 10-90% edges
*     6.3 ps rise, 6.5 ps fall at tt
*   qb inverter 2n/3p: qb drives only its wire; the inverter's gate (5 fins)
*     is part of nq's load on the set path, with which the match above was
*     made, so it stays as it is
* Simulated (bare ngspice with the corner's header, 4 GHz; as in the dll: the
* input from a two-inverter stand-in of the fine line output (2n/2p, 4n/4p)
* behind 50*rscale ohm with 15 ps edges, s from a pulse_gen on it, r from a
* pulse_gen behind a 2n/2p inverter, q into out_drv into 10 fF, qb unloaded;
* delays at vdd/2, medians over the edges after 1 ns of a 4 ns run):
*   corner          s->q rise  r->q fall  core set  pulse_gen in->q rise/fall
*   tt_0p70V_25C    18.3 ps    17.5 ps    12.8 ps   27.7 / 27.8 ps
*   ss_0p665V_105C  25.1 ps    23.9 ps    17.5 ps   38.1 / 38.0 ps
*   ff_0p735V_m20C  14.2 ps    13.7 ps    10.0 ps   21.5 / 21.6 ps
*   (core set: s_d rise to nq at vdd/2, the time the set pulse must outlast;
*   pulse_gen in: the rising edge at the input of the pulse_gen of s, or of r)
* qb does not share the match: s->qb fall 23.4 ps, r->qb rise 8.2 ps at tt.
.subckt sr_latch s r rst q qb vdd vss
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
* power-up and reset: rst pulls nq low as r does (q low, the strobe parked)
Nnq_nrst nq rst vss vss nmos_lvt l=20n nfin=3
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
