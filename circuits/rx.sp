* rx: receiver of the forwarded clock, two inverters, non-inverting
*
* Ports (subcircuit order):
*   in   input   forwarded clock from the pad side (the bench drives it through
*                a source impedance with real edges)
*   out  output  clk_rx: drives cdc, vdc and tspc_div8 (clk)
*   vdd  supply
*   vss  supply
*
* Function: out = in, squared up. Topology: in -> small inverter (the input
* load) -> in_b -> stronger inverter -> out.
*
* Sizes (load on out, gate fins counted from the netlists: the inputs of cdc
* and vdc, nmos 3 + pmos 2 each; the clk pin of tspc_div8, pmos 2 + 2 and
* nmos 2 + 2; 18 fins of gate, plus wire. The phase detector saff is clocked
* by vdc's output, not by clk_rx):
*   first inverter nfin 2n/3p: 5 fins on the input. A p fin is the weaker
*     (38.9 against 43.3 uA a fin at tt, the kit's saturation currents), but
*     3 of them outdrive 2 n fins: in_b rises 0.5 ps faster than it falls
*     (tt), which speeds the receiver's falling output, the slower one with
*     2n/2p: rise and fall 0.2 ps apart at tt, 1.7 ps with 2n/2p (cell run
*     below)
*   second inverter nfin 4n/5p: fanout about 2 into the 18-fin load, for
*     10-90% edges of 6.8 ps (rise) and 6.5 ps (fall) at tt (first cut, with
*     a 22-fin stand-in load), under the 12 ps aim with margin for ss
* Cell run (bare ngspice, 4 GHz, 15 ps source edges behind 50*rscale ohm,
* out into cdc, vdc with hb = 0 and tspc_div8 as in the dll, operating point
* by a 300 ps pseudo-transient; delay in to out at vdd/2 of the third edge,
* rise / fall; the divider's phase moves it by about 0.2 ps):
*   corner            2n/3p (this cell)   with 2n/2p
*   tt_0p70V_25C      10.15 / 9.97 ps     9.97 / 11.69 ps
*   ss_0p665V_105C    12.67 / 12.42 ps    12.44 / 14.78 ps
*   ff_0p735V_m20C     8.38 / 8.31 ps     8.21 / 9.73 ps
* First cut (bare ngspice, same source, load tspc_div8 plus MOS gate loads
* for cdc, vdc and a saff clk pin, 22 fins):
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
