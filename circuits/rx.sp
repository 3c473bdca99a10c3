* rx: receiver of the forwarded clock, two inverters, non-inverting
*
* Ports (subcircuit order):
*   in   input   forwarded clock from the pad side (the bench drives it through
*                a source impedance with real edges)
*   out  output  clk_rx: drives cdc (the coarse line's input), vdc (the TDC's
*                clock) and tspc_div8 (clk); the phase detector's clk pin is on
*                vdc's output, not here
*   vdd  supply
*   vss  supply
*
* Function: out = in, squared up. Topology: in -> small inverter (the input
* load) -> in_b -> stronger inverter -> out.
*
* Sizes (load on out: the cdc and vdc inputs, each the first NAND of a coarse
* cell, nmos 3 + pmos 2 fins; tspc_div8 clk, 11 fins with its keepers; 21
* fins of gate, plus wire):
*   first inverter nfin 2n/3p: 5 fins on the input; the p side one fin wider
*     so that in_b rises as fast as it falls, which matches the rise and fall
*     delays of the whole receiver (0.1 to 0.5 ps apart, see below)
*   second inverter nfin 4n/5p: fanout about 2.3 into the 21-fin load, for
*     10-90% edges under the 12 ps aim at every corner (10.1 ps at ss, the
*     slowest)
* Simulated (div bench loads: cdc and vdc with their own output loads and
* tspc_div8 with a flop's clock input on clk_log; 4 GHz, 15 ps source edges
* behind 50*rscale ohm; benches/div.sp run once at fin = 4 GHz in bare
* ngspice with the corner's header, clk_in and clk_rx written and read at
* vdd/2, 10% and 90%, medians of the input's rising edges 20 to 29):
*   corner            delay rise/fall   10-90% rise/fall
*   tt_0p70V_25C      10.6 / 10.3 ps    7.3 / 6.7 ps
*   ss_0p665V_105C    13.3 / 12.8 ps   10.1 / 8.6 ps
*   ff_0p735V_m20C     8.8 /  8.7 ps    6.1 / 6.0 ps
.subckt rx in out vdd vss
Nin_b_n in_b in vss vss nmos_lvt l=20n nfin=2
Nin_b_p in_b in vdd vdd pmos_lvt l=20n nfin=3
Nout_n out in_b vss vss nmos_lvt l=20n nfin=4
Nout_p out in_b vdd vdd pmos_lvt l=20n nfin=5
* estimated wire load of every net the cell drives
Cw_in_b in_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends rx
