* pulse_gen: rising edge to a short positive pulse for the SR latch
*
* Ports (subcircuit order):
*   in   input   delayed edge from a fine line output
*   out  output  positive pulse, one per rising edge of in, to one sr_latch
*                input (s or r)
*   vdd  supply
*   vss  supply
*
* Function: out = in AND NOT(in delayed); a falling edge of in gives no pulse.
* This is the pulse generator in front of the SR latch of the reference design
* (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With Adjustable Duty
* Cycles, Section II, the delay of the SR latch with its pulse generator).
* Topology: in -> five inverters (d1, d2, d3, d4, in_db: the inverted, delayed
* copy) ; nand(in, in_db) -> p_b ; inverter -> out. Pulse width = delay of the
* five-inverter chain.
*
* Sizes:
*   chain inverters nfin 1n/1p, with a MOS capacitor (nmos nfin 3, gate on the
*     node, source/drain/bulk on vss) on d2 and d4: sets the width near 29 ps
*     at tt; without the capacitors the width was 25 ps, with nfin 1 caps
*     26.6 ps; the 25-30 ps window keeps the width shorter than the shortest
*     input high phase (80 ps) at ss and about twice the latch's own set time
*     at ff
*   nand 2n (series) / 2p: in sees 1n+1p (chain) plus 2n+2p (nand), 6 fins
*   output inverter 2n/3p: drives one sr_latch input (s: an inverter 3n/3p;
*     r: a NOR input 3n/5p)
* Simulated (bare ngspice, 4 GHz, in from a two-inverter stand-in of the fine
* line output, out into sr_latch s; width at vdd/2):
*   corner            width    in rise to out rise
*   tt_0p70V_25C      29.2 ps   9.0 ps
*   ss_0p665V_105C    42.9 ps  12.3 ps   (under the 80 ps shortest high phase)
*   ff_0p735V_m20C    20.9 ps   7.0 ps   (2.1 times the latch core set time)
.subckt pulse_gen in out vdd vss
* delay chain
Nd1_n d1 in vss vss nmos_lvt l=20n nfin=1
Nd1_p d1 in vdd vdd pmos_lvt l=20n nfin=1
Nd2_n d2 d1 vss vss nmos_lvt l=20n nfin=1
Nd2_p d2 d1 vdd vdd pmos_lvt l=20n nfin=1
Nd3_n d3 d2 vss vss nmos_lvt l=20n nfin=1
Nd3_p d3 d2 vdd vdd pmos_lvt l=20n nfin=1
Nd4_n d4 d3 vss vss nmos_lvt l=20n nfin=1
Nd4_p d4 d3 vdd vdd pmos_lvt l=20n nfin=1
Nin_db_n in_db d4 vss vss nmos_lvt l=20n nfin=1
Nin_db_p in_db d4 vdd vdd pmos_lvt l=20n nfin=1
* MOS capacitors that set the width
Ncap_d2 vss d2 vss vss nmos_lvt l=20n nfin=3
Ncap_d4 vss d4 vss vss nmos_lvt l=20n nfin=3
* p_b = nand(in, in_db)
Np_b_pin p_b in vdd vdd pmos_lvt l=20n nfin=2
Np_b_pdb p_b in_db vdd vdd pmos_lvt l=20n nfin=2
Np_b_nin p_b in nand_m vss nmos_lvt l=20n nfin=2
Nnand_m_ndb nand_m in_db vss vss nmos_lvt l=20n nfin=2
* output inverter
Nout_n out p_b vss vss nmos_lvt l=20n nfin=2
Nout_p out p_b vdd vdd pmos_lvt l=20n nfin=3
* estimated wire load of every net the cell drives
Cw_d1 d1 vss {0.15f*wire_scale*cscale}
Cw_d2 d2 vss {0.15f*wire_scale*cscale}
Cw_d3 d3 vss {0.15f*wire_scale*cscale}
Cw_d4 d4 vss {0.15f*wire_scale*cscale}
Cw_in_db in_db vss {0.15f*wire_scale*cscale}
Cw_p_b p_b vss {0.15f*wire_scale*cscale}
Cw_nand_m nand_m vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends pulse_gen
