* fo2_dummy: the strobe edge circuits' load, hung on fine line 2's output (level)
*
* Ports (subcircuit order):
*   in    input   fo2, the output of fine line 2
*   vdd vss supply
*
* Function: fine line 1's output fo1 drives the set pulse generator and the
* inverter (nfin 2/2) in front of the reset pulse generator; this level hangs
* the same three on fo2, so that the period path's fine line sees the set
* path's load. The rest of the two fine lines' loads match in the dll
* without a dummy: each drives one input of a detector select (fo1 the clock
* select's b, fo2 the data select's a, the same NAND input of pd_sel, 2n +
* 2p); fine_land takes its landing clocks from each line's loaded nodes n1
* and n2, not from its output. The outputs of the two pulse
* generators drive nothing but their wire loads (each pulse_gen carries its
* own).
*
* Topology: pulse_gen on in; inverter nfin 2/2 to in_b; pulse_gen on in_b.
* Cost: 2 + 2 x 18 = 38 devices.
.subckt fo2_dummy in vdd vss
Xpg_set_dummy in set_dummy vdd vss pulse_gen
Ninv_p in_b in vdd vdd pmos_lvt l=20n nfin=2
Ninv_n in_b in vss vss nmos_lvt l=20n nfin=2
Cw_in_b in_b vss {0.15f*wire_scale*cscale}
Xpg_reset_dummy in_b reset_dummy vdd vss pulse_gen
.ends fo2_dummy
