* logic_drv_heavy: the driver between a logic output and a heavy analog net
* (the band bits and the landing phase)
*
* Ports (subcircuit order):
*   in     input   a logic output (the d_cosim bridge's node NAME_l, which
*                  carries only its wire and this driver's input)
*   out    output  the analog net: a band bit b0, b1 or b2, or the landing
*                  phase lph
*   vdd    supply
*   vss    supply
*
* Function: out = in, two inverters, as logic_drv with four times its output
* stage (the kit's BUFx2 has 6 fins a side; this has 24), for the band bits,
* which drive the switch gates of the 16 coarse cells, the last tap's dummy
* cell and vdc: 88 (b0), 141 (b1) and 247 (b2) fins of gate, and for the
* landing phase lph, which drives 108 fins (7 in each mux16_land: its
* inverter and the fall enable's nand; 47 in each fine_land: its inverter
* and the landing gates' phase devices; scripts/gen_logic_sp.tcl, drv_class),
* against at most 10 fins on every other logic output. lph moves only at a
* clk_log rise at which no code changes, and its edge must have settled
* before the next landing, in clk_log's low phase at least 800 ps on: a
* load between b0's and b1's is served by the same stage with room to spare
* (not run on lph's own net).
*
* Sizes and their reasons:
*   output stage 24n/24p: with logic_drv's 6n/6p, b2's 10-90% edges are
*     46.8 / 32.9 ps at ss_0p665V_105C (cell deck benches/logic_drv.sp),
*     twice the 21.7 ps of a band-0 coarse cell there; four times that stage
*     gives 13.5 / 11.5 ps at ss, under one cell. A band bit moves only in the
*     band search, with the strobe parked, but the line's loads must have
*     switched before the next TDC pass reads the band. The three band bits
*     are one class so that they move together: their delays from the
*     driver's input lie within 2.5 ps rising and 3.3 ps falling at ss
*     (11.7 to 14.2 and 13.6 to 16.9 ps), the time a band change spends in
*     other bands.
*   first stage 6n/6p: a taper of 4 into the 48-fin output stage; the bridge
*     node sees 12 fins (the bridge itself is ideal, so its load costs
*     nothing: the node's edge is the bridge's).
*   every net carries the estimated wire load.
* Simulated: the loads and edges of b0 b1 b2 at tt, ss and ff are in the
* table of circuits/logic_drv.sp (both driver classes, one cell deck,
* benches/logic_drv.sp).
.subckt logic_drv_heavy in out vdd vss
Nmid_n mid in vss vss nmos_lvt l=20n nfin=6
Nmid_p mid in vdd vdd pmos_lvt l=20n nfin=6
Nout_n out mid vss vss nmos_lvt l=20n nfin=24
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=24
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends logic_drv_heavy
