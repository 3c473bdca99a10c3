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
*   q    output  strobe: rises on a pulse on s, falls on a pulse on r; in the
*                dll (strobe_q) it drives the park gate and strobe_fb's
*                replica of it, 8 fins of gate each, 16 in all (circuits/dll.sp)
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
*   known.md's currents a fin). Its drain is one more nfin 3 junction on
*   nq. nq is the first node of the reset path (r rises, nq falls, nqb
*   rises, q falls) and the set's holding node (it rises after nqb has
*   fallen and holds nqb low once s ends: the core set below); the set's own
*   path to q (s_d rises, nqb falls, q rises) does not pass through it.  The
*   match with this device is in the strobe deck's figures below; the cell
*   run's table after them is of the latch before it.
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
*     series; 5 fins kept the set time of the latch core (s_d rise to nq at
*     vdd/2) at 12.8 ps at tt, under half the 29 ps pulse (the cell run
*     below, before the reset device; the core set was not measured with it,
*     the pulse is 29.3 ps wide in the strobe deck at tt)
*   s1 inverter 3n/3p, s_d inverter 2n/2p: the set delay that matches the
*     reset path: with the reset device, the pulse generator's output to q
*     reads 18.76 ps on set and 18.53 ps on reset at tt, 0.61 ps set-late at
*     ss and 0.05 ps set-early at ff (the strobe deck below); before it, in
*     the cell run below, pulse_gen input to q rise 27.7 ps and to q fall
*     27.8 ps at tt (s_d inverters 1/1 and 2/2 gave 1.8 ps set-late and 2.4
*     ps set-early with a smaller NOR); s sees 6 fins, r 8 fins
*   q inverter 3n/4p: sized for out_drv's input (5n+6p, 11 fins), on which
*     the cell run below read 10-90% edges of 6.3 ps rise, 6.5 ps fall at
*     tt; not resized for the park gate and its replica (16 fins), on which
*     q's 10-90% edges read 7.4 / 7.5 .. 7.8 ps at tt, 10.3 / 10.1 .. 10.3 ps
*     at ss and 5.8 .. 5.9 / 6.3 .. 6.4 ps at ff (rise / fall, the strobe
*     deck below)
*   qb inverter 2n/3p: qb drives only its wire; the inverter's gate (5 fins)
*     is part of nq's load (the reset path's first node and the core set's),
*     with which the match above was made, so it stays as it is
* Simulated with the reset device (this netlist): the model bench's strobe
* deck (model/decks/strobe.sp: fine line 1 and its landing behind a
* receiver that stands in for the multiplexer, the set and reset pulse
* generators and the reset inverter as in the dll, q into the
* park gate, out_drv and 10 fF and into strobe_fb, qb unloaded; 2.5 GHz,
* fine codes 0, 8 and 15 in its cycles 2, 3 and 4) alone in bare ngspice
* behind scripts/header.tcl's header at each corner, on commit 2d86c61;
* delays at vdd/2 by blk::strobe_delays (model/blockmeas.tcl), least ..
* greatest over the three cycles; set_p and reset_p the pulse generators'
* outputs, fo1 the fine line's output (the reset path has the dll's 2n/2p
* inverter before its pulse generator):
*   corner          set_p->q rise  reset_p->q fall  fo1->q rise    fo1->q fall
*   tt_0p70V_25C    18.75 .. 18.77  18.52 .. 18.53  29.40 .. 30.08  33.98 .. 34.38 ps
*   ss_0p665V_105C  25.67 .. 25.69  25.06 .. 25.07  40.44 .. 41.40  46.31 .. 46.86 ps
*   ff_0p735V_m20C  14.55 .. 14.58  14.59 .. 14.60  22.64 .. 23.14  26.48 .. 26.83 ps
*   set pulse width 29.3, 43.2 and 21.0 ps (tt, ss, ff); q's 10-90% edges as
*   under Sizes, read from the deck's strobe_wave.txt.
* Simulated before the reset device (commit d9b38fb's latch, a cell run not
* kept: bare ngspice with the corner's header, 4 GHz; the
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
* qb does not share the match: s->qb fall 23.4 ps, r->qb rise 8.2 ps at tt
* (that cell run; qb was not read in the strobe deck).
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
