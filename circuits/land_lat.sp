* land_lat: landing latch, one bit: a clocked inverter with a weak keeper
*
* Ports (subcircuit order):
*   d     input   data: the decoder's active-low tap line (mux16), an
*                 enable, or a fine-code bit (fine_land)
*   g     input   landing clock, active high: transparent while g is high
*   g_b   input   its complement (g_b = not g, from the same driver)
*   q     output  q = not d while g is high, held while g is low
*   vdd   supply
*   vss   supply
*
* Function: q follows not d while the clock is high and keeps its level while
* it is low.
* Topology: a clocked inverter (pmos clock on g_b and pmos data in series to
* vdd, nmos data and nmos clock on g in series to vss, the data devices next
* to q) drives q; a keeper inverter k = not q (nfin 1) feeds q back through a
* weak inverter of two series nfin 1 devices a side, always on, which the
* clocked inverter overrides, so the keeper puts no load on the clock
* (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With Adjustable Duty
* Cycles, Section II-D: the select update on the multiplexer's own edge).
*
* Sizes and their reasons:
* - Clock devices nfin 3, data devices nfin 4: mux16's select latch drives a
*   section's select nmos (nfin 3) and its own keeper; on the cell bench of
*   the landing (docs/failures/mux_rule_landing_late.md) clock 3 and data 4
*   with this keeper landed the last select 41.1 ps (tt 25 C) and 52.8 ps
*   (ss 105 C) after the old tap's edge, against 60.0 / 79.2 ps with clock 1,
*   data 2 and clocked feedback; clock 4 and data 5 gained under 1 ps.
* - Keeper inverter nfin 1 and the weak feedback two series nfin 1 a side:
*   the least that holds q; the clocked inverter (nfin 3 in series with 4)
*   overrides it.
* - The same cell serves mux16's enable and guard latches and fine_land's
*   four bits: off the select path its size costs area only, and one size
*   keeps one cell.
*
* Device count: 4 clocked inverter, 2 keeper, 4 weak feedback = 10.
.subckt land_lat d g g_b q vdd vss
Nc_p lt_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nd_p q d lt_pm vdd pmos_lvt l=20n nfin=4
Nd_n q d lt_nm vss nmos_lvt l=20n nfin=4
Nc_n lt_nm g vss vss nmos_lvt l=20n nfin=3
Nk_p k q vdd vdd pmos_lvt l=20n nfin=1
Nk_n k q vss vss nmos_lvt l=20n nfin=1
Nf_pa lt_fpm k vdd vdd pmos_lvt l=20n nfin=1
Nf_pb q k lt_fpm vdd pmos_lvt l=20n nfin=1
Nf_nb q k lt_fnm vss nmos_lvt l=20n nfin=1
Nf_na lt_fnm k vss vss nmos_lvt l=20n nfin=1
* estimated wire loads on every net that the cell drives inside (q is
* loaded where it is a local net, in the cell that instances this one)
Cw_lt_pm lt_pm vss {0.15f*wire_scale*cscale}
Cw_lt_nm lt_nm vss {0.15f*wire_scale*cscale}
Cw_k k vss {0.15f*wire_scale*cscale}
Cw_lt_fpm lt_fpm vss {0.15f*wire_scale*cscale}
Cw_lt_fnm lt_fnm vss {0.15f*wire_scale*cscale}
.ends land_lat
