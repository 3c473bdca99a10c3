* saff: sense-amplifier flip-flop (StrongARM latch + symmetric SR output latch)
*
* Ports (subcircuit order):
*   d    input   data, single-ended (a coarse line tap in the time-to-digital
*                converter, or a fine line output in the bang-bang phase detector)
*   clk  input   sampling clock; d is sampled on the rising edge
*   q    output  sampled d, held through the precharge phase (clk low)
*   qb   output  complement of q
*   vdd  supply
*   vss  supply
*
* Function: on the rising edge of clk the StrongARM latch resolves the sign of
* d_l - db and pulls s_b (d = 1) or r_b (d = 0) low; the output latch sets q on
* s_b = 0 and resets it on r_b = 0, and holds q/qb while clk is low and both
* s_b and r_b are precharged high. It reads the coarse line taps as the flip-
* flops of the time-to-digital conversion (All-Digital Delay-Locked Loop/
* Pulsewidth-Control Loop With Adjustable Duty Cycles, Section II, first step,
* and Section II-E), here as sense-amplifier flops.
*
* Topology:
*   single-ended input: db = inverter of d drives the right input; d reaches
*     the left input (d_l) through two transmission gates in series that delay
*     it by about the inverter's delay. Simulated: the latch follows the input
*     gate that falls, so with d straight on the left gate (first cut) the
*     decision point was 2.7 ps for rising d and 6.7 ps for falling d (tt); with
*     the two gates it is 1.8 and 2.8 ps (tt, 4 GHz)
*   tail (nmos, gate clk), input pair x_l/x_r, cross-coupled pair s_b/r_b,
*     precharge pmos on s_b and r_b and an equalising pmos between them
*   always-on shorting nmos between x_l and x_r (Nikolic): keeps the low side
*     on a static path to the tail if d changes while clk is high
*   output latch of the Nikolic style: q is pulled up by s_b directly and
*     pulled down by r = inv(r_b), qb the mirror; a clocked-by-data keeper
*     (pmos qb+r in series, nmos qb+s_b in series, and mirror) holds the state
*     and is off on the side being driven, so nothing fights the drivers.
*     The first cut, two cross-coupled NANDs, gave q fall 46.3 ps and settling
*     53 ps at ss 105 C (4 GHz); this latch gives 36.6 and 40 ps
*
* Sizes and their reasons:
*   input pair nfin=1 each, d inverter 1n/1p: the d pin sees 3 fins of gate
*     (inverter 2, input device 1 behind the transmission gates), its budget
*   transmission gates nfin=1: minimum, their resistance makes the delay
*   tail nfin=3; precharge 1 + 1 and equaliser 1: the clk pin sees nmos 3 plus
*     pmos 3 fins of gate, its budget
*   cross-coupled nmos 2, pmos 1: regeneration into the latch load
*   output drivers 2 (pull-up and pull-down), keepers and inverters 1: drive
*     the next stage (nmos nfin=2 gate) and the other side's keeper
*
* Simulated (bare ngspice, 4 GHz, d and clk from pulse sources with 12 ps
* edges behind 100*rscale ohm, q and qb each loaded by an nmos gate nfin=2;
* decision point = d mid-crossing minus clk mid-crossing at the pins where q
* flips, sweep of the d edge in 0.5 ps steps):
*   corner             clk-to-q rise/fall  decision rise/fall d  settle 10/90
*   tt_0p70V_25C       21.3 / 25.8 ps      +1.8 / +2.8 ps        29 / 28 ps
*   ss_0p665V_105C     30.2 / 36.6 ps      +2.8 / +3.3 ps        42 / 40 ps
*   ff_0p735V_m20C     15.6 / 18.9 ps      +1.3 / +2.3 ps        21 / 21 ps
*   Setup window (clock-to-q more than 10% over its value for an early d):
*   d edges from 13.7 ps (rising d) and 5.7 ps (falling d) before the decision
*   point up to it at ss 105 C; 8.3 / 4.2 ps at tt, 5.7 / 3.7 ps at ff. Hold:
*   no d edge after the decision point changed q. At ss q settles later than
*   60 ps only for d edges within 0.8 ps before the decision point. A d edge after the decision
*   point leaves q at its old value with at most 31 mV of disturbance (tt).
*   Resolves every cycle at 5 GHz (tt, ss, ff) and 3 GHz (ss, ff).
*   With 25 ps d edges (tt) the decision points move to +1.3 / +3.3 ps.
.subckt saff d clk q qb vdd vss
* internal inverter of d: db for the reference side of the input pair
Ndb_p db d vdd vdd pmos_lvt l=20n nfin=1
Ndb_n db d vss vss nmos_lvt l=20n nfin=1
* two transmission gates in series: delay d to the left input gate (d_l) by
* about the fall delay of the inverter, so that both gates of the pair move
* together (the decision follows the gate that falls)
Ntg1_n d_m vdd d vss nmos_lvt l=20n nfin=1
Ntg1_p d_m vss d vdd pmos_lvt l=20n nfin=1
Ntg2_n d_l vdd d_m vss nmos_lvt l=20n nfin=1
Ntg2_p d_l vss d_m vdd pmos_lvt l=20n nfin=1
* StrongARM latch
Ntail tail clk vss vss nmos_lvt l=20n nfin=3
Nin_l x_l d_l tail vss nmos_lvt l=20n nfin=1
Nin_r x_r db tail vss nmos_lvt l=20n nfin=1
Nshort x_l vdd x_r vss nmos_lvt l=20n nfin=1
Nxn_l s_b r_b x_l vss nmos_lvt l=20n nfin=2
Nxn_r r_b s_b x_r vss nmos_lvt l=20n nfin=2
Nxp_l s_b r_b vdd vdd pmos_lvt l=20n nfin=1
Nxp_r r_b s_b vdd vdd pmos_lvt l=20n nfin=1
Npre_l s_b clk vdd vdd pmos_lvt l=20n nfin=1
Npre_r r_b clk vdd vdd pmos_lvt l=20n nfin=1
Neq s_b clk r_b vdd pmos_lvt l=20n nfin=1
* output latch
Ns_inv_p s s_b vdd vdd pmos_lvt l=20n nfin=1
Ns_inv_n s s_b vss vss nmos_lvt l=20n nfin=1
Nr_inv_p r r_b vdd vdd pmos_lvt l=20n nfin=1
Nr_inv_n r r_b vss vss nmos_lvt l=20n nfin=1
Nq_up q s_b vdd vdd pmos_lvt l=20n nfin=2
Nq_dn q r vss vss nmos_lvt l=20n nfin=2
Nq_kp1 q_kp qb vdd vdd pmos_lvt l=20n nfin=1
Nq_kp2 q r q_kp vdd pmos_lvt l=20n nfin=1
Nq_kn1 q qb q_kn vss nmos_lvt l=20n nfin=1
Nq_kn2 q_kn s_b vss vss nmos_lvt l=20n nfin=1
Nqb_up qb r_b vdd vdd pmos_lvt l=20n nfin=2
Nqb_dn qb s vss vss nmos_lvt l=20n nfin=2
Nqb_kp1 qb_kp q vdd vdd pmos_lvt l=20n nfin=1
Nqb_kp2 qb s qb_kp vdd pmos_lvt l=20n nfin=1
Nqb_kn1 qb q qb_kn vss nmos_lvt l=20n nfin=1
Nqb_kn2 qb_kn r_b vss vss nmos_lvt l=20n nfin=1
* estimated wire load of every net the cell drives
Cw_db db vss {0.15f*wire_scale*cscale}
Cw_d_m d_m vss {0.15f*wire_scale*cscale}
Cw_d_l d_l vss {0.15f*wire_scale*cscale}
Cw_tail tail vss {0.15f*wire_scale*cscale}
Cw_x_l x_l vss {0.15f*wire_scale*cscale}
Cw_x_r x_r vss {0.15f*wire_scale*cscale}
Cw_s_b s_b vss {0.15f*wire_scale*cscale}
Cw_r_b r_b vss {0.15f*wire_scale*cscale}
Cw_s s vss {0.15f*wire_scale*cscale}
Cw_r r vss {0.15f*wire_scale*cscale}
Cw_q_kp q_kp vss {0.15f*wire_scale*cscale}
Cw_q_kn q_kn vss {0.15f*wire_scale*cscale}
Cw_qb_kp qb_kp vss {0.15f*wire_scale*cscale}
Cw_qb_kn qb_kn vss {0.15f*wire_scale*cscale}
Cw_q q vss {0.15f*wire_scale*cscale}
Cw_qb qb vss {0.15f*wire_scale*cscale}
.ends saff
