* logic_drv: the driver between a logic output and its analog net (the light
* nets: every logic output but the band bits)
*
* Ports (subcircuit order):
*   in     input   a logic output (the d_cosim bridge's node NAME_l, which
*                  carries only its wire and this driver's input)
*   out    output  the analog net NAME: a cell enable, hb, a select or fine
*                  code bit, a detector select, the park gate's en or clr, a
*                  flag or register read pin of the dll
*   vdd    supply
*   vss    supply
*
* Function: out = in, two inverters, the topology and sizes of the kit's
* BUFx2_ASAP7_75t_L (asap7sc7p5t_28_L.sp: first stage 2n/2p, second stage
* two fingers of 3n/3p), so that every logic output reaches the circuits as
* a synthesised buffer of the logic would drive it, and no ideal source
* stands between the logic and an analog block. In the dll every logic
* output has one (scripts/gen_logic_sp.tcl writes the instances), the band
* bits b0 b1 b2 a logic_drv_heavy instead.
*
* Sizes and their reasons:
*   first stage 2n/2p, second 6n/6p: the kit cell's own; the bridge node
*     sees 4 fins of gate, the net 12 fins of drive. The nets it drives carry
*     at most 10 fins of gate in the dll (en15, its cell and the last tap's
*     dummy cell; m1/m2 bits 8, pd_dsel/pd_csel 6), under the fanout of 4
*     that the kit sizes a BUFx2 for; their 10-90% edges stay under 7 ps at
*     every corner (table). A code or select net reaches its landing flop,
*     whose own edge sets when the code lands (docs/design.md, D1); the driver
*     adds 7 to 13 ps to the logic's clock-to-output.
*   every net carries the estimated wire load.
*
* Loads and edges of both driver classes (this and logic_drv_heavy) in the
* dll. Load: gate fins on the net in circuits/dll.sp, counted through the
* levels. Simulated: cell deck benches/logic_drv.sp, `make bare
* BENCH=logic_drv CORNER=C` at each corner (bare ngspice, the corner's
* temperature): each driver from a pulse with the bridge's 10 ps edges
* behind 100*rscale ohm, into the net's real blocks where named (the coarse
* line with its cdc and 16 cells, the dummy cell and vdc for b0..b2, hb and
* en; a pd_sel for pd_dsel; the park gate for strobe_en and lor) or a gate
* pair of the same fins (m: 4n + 4p, f: 1n + 1p, stand-ins for mux16's and
* fine_land's inputs), blocks at rest. Figures:
* 10-90% rise / fall, then delay from the driver's input to the net at vdd/2,
* rise / fall, ps:
*   net (driver, fins)           tt_0p70V_25C             ss_0p665V_105C           ff_0p735V_m20C
*   b0 (heavy, 88)               5.2 / 4.8, 9.6 / 10.8    7.0 / 6.5, 11.7 / 13.6   4.1 / 3.9, 8.2 / 9.0
*   b1 (heavy, 141)              6.8 / 6.1, 10.2 / 11.8   9.1 / 8.1, 12.6 / 14.9   5.4 / 5.1, 8.6 / 9.8
*   b2 (heavy, 247)              10.2 / 9.1, 11.4 / 13.3  13.5 / 11.5, 14.2 / 16.9 8.5 / 7.9, 9.5 / 11.1
*   hb (light, 9)                4.2 / 3.8, 8.6 / 9.7     5.9 / 5.4, 10.8 / 12.6   3.2 / 3.0, 7.1 / 8.0
*   en0 .. en14 (light, 5)       3.8 / 3.5, 8.6 / 9.3     5.4 / 5.1, 10.7 / 12.1   2.9 / 2.7, 7.2 / 7.6
*   en15 (light, 10)             4.7 / 4.2, 9.1 / 9.9     6.6 / 5.9, 11.4 / 12.8   3.7 / 3.3, 7.6 / 8.1
*   m1_k, m2_k (light, 8)        4.2 / 4.0, 9.1 / 9.7     5.9 / 5.7, 11.3 / 12.5   3.3 / 3.1, 7.6 / 7.9
*   f1_k, f2_k (light, 2)        3.2 / 3.1, 8.3 / 8.9     4.6 / 4.6, 10.3 / 11.6   2.3 / 2.3, 6.9 / 7.2
*   pd_dsel, pd_csel (light, 6)  3.9 / 3.7, 8.8 / 9.4     5.6 / 5.3, 10.9 / 12.2   3.0 / 2.8, 7.3 / 7.7
*   strobe_en (light, 0 *)       2.9 / 2.9, 8.1 / 8.6     4.2 / 4.3, 10.1 / 11.3   2.1 / 2.1, 6.7 / 7.0
*   lor (light, 2)               3.1 / 2.9, 8.1 / 8.8     4.5 / 4.4, 10.2 / 11.5   2.3 / 2.2, 6.8 / 7.2
*   pins and status (light, 0)   2.8 / 2.8, 8.0 / 8.6     4.1 / 4.2, 10.0 / 11.2   2.0 / 2.1, 6.6 / 6.9
*   (* strobe_en drives the park gate's master transmission gate: no gate,
*   two fins of channel.) The pins and status outputs are locked, lor,
*   cal_fail, reg_rdata0..7 (pins of the dll) and rule_wait, pc0..pc4,
*   cs0..cs3 (read by the benches only). With logic_drv's sizes on b2 the
*   same deck gave 36.3 / 27.0 ps (tt) and 46.8 / 32.9 ps (ss) 10-90%, on b1
*   19.6 / 15.6 and 25.9 / 19.6 ps: the reason for logic_drv_heavy.
*   Not run: doubled wire, and the temperature ends other than the corners'.
.subckt logic_drv in out vdd vss
Nmid_n mid in vss vss nmos_lvt l=20n nfin=2
Nmid_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nout_n out mid vss vss nmos_lvt l=20n nfin=6
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends logic_drv
