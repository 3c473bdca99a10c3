* tap_dummy: the next cell's load on the last tap of a line (level)
*
* Ports (subcircuit order):
*   in    input   the last tap: t16 of the coarse line (in the fine bench,
*                 which carries cdc and cells 1 to 12 only, t12)
*   en    input   the enable of cell 16 (en15): the dummy switches when the
*                 last cell does, as a next cell would
*   b0 b1 b2 input band code, shared with the line's cells
*   vdd vss supply
*
* Function: every tap t1 .. t15 drives the next coarse_cell's input (nand1:
* nmos nfin 3 over the enable device, pmos nfin 2); t16 drives none, so its
* delay and edges differed from the other taps'. This level hangs one
* coarse_cell on t16 so that the last tap carries the same load as the others
* (the dll, the line bench; the fine bench and the mux bench, which carry the
* front of the line only, hang it on their last tap).
* The cell's output dummy_out goes nowhere but its own wire load (the cell
* carries it); its band loads switch with the band code like the line's, so
* the Miller share of its input load follows the band too.
*
* Topology: one coarse_cell; no devices of its own.  Cost: 26 devices, and the
* power of one cell (the line's 16 cells cost 16).
.subckt tap_dummy in en b0 b1 b2 vdd vss
Xcell17 in dummy_out en b0 b1 b2 vdd vss coarse_cell
.ends tap_dummy
