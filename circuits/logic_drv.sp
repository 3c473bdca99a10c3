* logic_drv: the driver between a logic output and its analog net
*
* Ports (subcircuit order):
*   in     input   a logic output (the d_cosim bridge's node, which carries no
*                  load of its own)
*   out    output  the analog net: a code, band, enable or select line
*   vdd    supply
*   vss    supply
*
* Function: out = in, two inverters, the topology and sizes of the kit's
* BUFx2_ASAP7_75t_L (asap7sc7p5t_28_L.sp: first stage 2n/2p, second stage
* two fingers of 3n/3p), so that every logic output reaches the circuits as
* a synthesised buffer of the logic would drive it, and no ideal source
* stands between the logic and an analog block.
*
* Sizes and their reasons:
*   first stage 2n/2p, second 6n/6p: the kit cell's own; the bridge sees 4
*     fins of gate, the net 12 fins of drive. The nets it drives range from a
*     landing flop's input (a few fins) to a band bit of the coarse line
*     (about 230 fins of switch gates): the heavy ones only move during
*     calibration, with the strobe parked, so their slow edges cost no
*     figure; a select or fine-code net reaches its landing flop, whose own
*     edge sets when the code lands (docs/design.md, D1).
*   every net carries the estimated wire load.
.subckt logic_drv in out vdd vss
Nmid_n mid in vss vss nmos_lvt l=20n nfin=2
Nmid_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nout_n out mid vss vss nmos_lvt l=20n nfin=6
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=6
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends logic_drv
