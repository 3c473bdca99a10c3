* saff_dload: the load that a saff's d pin puts on its net, for a bench
* where no figure reads the flop
*
* Ports (subcircuit order):
*   d     input   the net that the saff's d pin would sit on (a coarse line
*                 tap in the line and fine benches)
*   vdd   supply
*   vss   supply
*
* Function: none; it loads d as the d pin of saff does. A tap of the coarse
* line drives the d pin of a TDC flop in the dll (circuits/dll.sp, the tdc
* level); the line and fine benches read the taps' edges and no flop's
* output, so each tap carries this cell in place of the flop: 8 devices in
* place of 33.
*
* Topology: the devices of circuits/saff.sp that the d pin reaches, with the
* same sizes, nets and wire loads, so that this cell must follow saff's
* input side when that changes:
*   inverter Ndb 1n/1p from d to db, db into the gate of the right input
*   device Nin_r (nfin 1);
*   two transmission gates Ntg1, Ntg2 (nfin 1 each) from d through d_m to
*   d_l, d_l into the gate of the left input device Nin_l (nfin 1).
* In the saff the input pair sits on the clocked tail and the latch's nodes;
* here its source and drain are tied to vss, so its gate capacitance is that
* of an evaluating latch (channel on while the gate is high) at every clock
* phase, where the saff's input device is nearly off during precharge. No
* clock pin: the bench carries the flop's clock pin load where its clock
* driver needs it (vdc's output in the line and fine benches).
*
* Measured (the line bench, tt_0p70V_25C, -20 C, bare ngspice, the same deck
* with the 16 TDC flops against 16 of this cell): tau per band 0.015 to
* 0.080 ps higher (0.10 to 0.25%), the largest in band 7; the cell load is
* that much heavier than the flop's mean over its clock phases. A copy of
* the saff's whole input side with its StrongARM latch (17 devices, the
* clock pin and the output latch's gate load on s_b and r_b) read the same
* tau as the 16 saff to 0.001 ps, at 157 s user time a run of that bench
* against 118 s with this cell and 208 s with the saffs (2.2 ps steps, the
* machine shared at a 1-minute load of 6 to 16); the fine bench with this
* cell read tau 0.03 to 0.06 ps above that copy and the fine ranges the
* same to 0.05 ps (ss_0p665V_105C, -20 C, wire_scale 2).
*
* Devices: 8.
.subckt saff_dload d vdd vss
* the inverter of d (saff: Ndb), into the right input device's gate
Ndb_p db d vdd vdd pmos_lvt l=20n nfin=1
Ndb_n db d vss vss nmos_lvt l=20n nfin=1
Nin_r vss db vss vss nmos_lvt l=20n nfin=1
* the two transmission gates (saff: Ntg1, Ntg2), into the left input
* device's gate
Ntg1_n d_m vdd d vss nmos_lvt l=20n nfin=1
Ntg1_p d_m vss d vdd pmos_lvt l=20n nfin=1
Ntg2_n d_l vdd d_m vss nmos_lvt l=20n nfin=1
Ntg2_p d_l vss d_m vdd pmos_lvt l=20n nfin=1
Nin_l vss d_l vss vss nmos_lvt l=20n nfin=1
* estimated wire load of every net the cell drives
Cw_db db vss {0.15f*wire_scale*cscale}
Cw_d_m d_m vss {0.15f*wire_scale*cscale}
Cw_d_l d_l vss {0.15f*wire_scale*cscale}
.ends saff_dload
