* rx: receiver of the forwarded clock, two inverters, non-inverting
*
* Ports (subcircuit order):
*   in   input   forwarded clock from the pad side (the bench drives it through
*                a source impedance with real edges)
*   out  output  clk_rx: drives cdc, vdc, tspc_div8 (clk) and the clk pin of the
*                phase detector saff
*   vdd  supply
*   vss  supply
*
* Function: out = in, squared up. Topology: in -> small inverter (the input
* load) -> in_b -> stronger inverter -> out.
*
* Sizes (load on out: cdc and vdc inputs, about 2n+2p each; tspc_div8 clk,
* 2n+2p+2n+2p of gate; saff clk, 3n+3p; about 22 fins of gate, 1.3 fF, plus
* wire):
*   first inverter nfin 2n/3p: 5 fins on the input; the p side one fin wider
*     so that in_b rises as fast as it falls, which matches the rise and fall
*     delays of the whole receiver (0.3 ps apart at tt, see below)
*   second inverter nfin 4n/5p: fanout about 2.6 into the 22-fin load, for
*     10-90% edges of 6.8 ps (rise) and 6.5 ps (fall) at tt, under the 12 ps
*     aim with margin for ss
* Simulated (bare ngspice, 4 GHz, 15 ps source edges behind 50*rscale ohm;
* load: tspc_div8 plus MOS gate loads for cdc, vdc and the saff clk pin):
*   corner            delay rise/fall   10-90% rise/fall
*   tt_0p70V_25C      10.8 / 10.5 ps    6.8 / 6.5 ps
*   ss_0p665V_105C    13.5 / 13.1 ps    9.3 / 8.5 ps
*   ff_0p735V_m20C     8.9 /  8.8 ps    5.5 / 5.6 ps
.subckt rx in out vdd vss
Nin_b_n in_b in vss vss nmos_lvt l=20n nfin=2
Nin_b_p in_b in vdd vdd pmos_lvt l=20n nfin=3
Nout_n out in_b vss vss nmos_lvt l=20n nfin=4
Nout_p out in_b vdd vdd pmos_lvt l=20n nfin=5
* estimated wire load of every net the cell drives
Cw_in_b in_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends rx
