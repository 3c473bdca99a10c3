* pd_sel: 2:1 select in front of the phase detector's data or clock input
*
* Ports (subcircuit order):
*   a      input   the input taken while s = 0 (data side: fine line 2's
*                  output; clock side: vdc's output)
*   b      input   the input taken while s = 1 (data side: the strobe path's
*                  feedback; clock side: fine line 1's output)
*   s      input   select from the logic (through a logic_drv): pd_dsel on
*                  the data side, pd_csel on the clock side
*   out    output  a or b, same polarity, into the saff phase detector's d or
*                  clk pin
*   dum    input   a dummy load node, tied to out on the data side (see the
*                  sizes) and to vss on the clock side
*   vdd    supply
*   vss    supply
*
* Function: out = s ? b : a. Topology: static NAND-NAND, na = nand(a, s_b),
* nb = nand(b, s), out = nand(na, nb), s_b = not(s). The detector's data and
* clock each pass one of these cells, the same circuit with the same input
* taken in every alignment, so the two selects' delays cancel in what the
* detector compares (docs/design.md, D3); only their difference of load
* remains, which the dummy evens out.
*
* Sizes and their reasons:
*   nand 2n/2p (na, nb): a and b each see 4 fins of gate, less than the
*     phase detector's own pins (3 and 6 fins) that they stood in front of;
*     the select inverter 1n/1p (s only moves between alignments)
*   output nand 2n/2p: drives the detector's clk pin (3 nmos + 3 pmos fins)
*     or its d pin (3 fins); on the data side dum = out hangs a 1n/1p gate
*     pair plus one more nmos fin (see Ndum) on out, so that both sides carry
*     6 fins of gate and the same wire
*   every net carries the estimated wire load.
* In the dll (circuits/dll.sp): the data select xpdsel_d (a = fo2, b = the
* strobe_fb level's out, s = pd_dsel, dum tied to its out pd_d) and the
* clock select xpdsel_c (a = ck_tdc, b = fo1, s = pd_csel, dum to vss) feed
* the saff phase detector's d and clk. Each fine line drives one select input
* (fo2 the data side's a, fo1 the clock side's b): the same NAND input, so
* the two lines' loads stay equal. s comes from the logic through a
* logic_drv (6 fins of gate here, 10-90% edges 3.9 / 3.7 ps at tt: that
* cell's table). Not simulated as a cell: its delays enter the loop bench's
* run (both selects at 0 in the track preset), and the model does not know
* them yet.
.subckt pd_sel a b s out dum vdd vss
Nsb_n s_b s vss vss nmos_lvt l=20n nfin=1
Nsb_p s_b s vdd vdd pmos_lvt l=20n nfin=1
Nna_pa na a vdd vdd pmos_lvt l=20n nfin=2
Nna_pb na s_b vdd vdd pmos_lvt l=20n nfin=2
Nna_na na a na_m vss nmos_lvt l=20n nfin=2
Nna_nb na_m s_b vss vss nmos_lvt l=20n nfin=2
Nnb_pa nb b vdd vdd pmos_lvt l=20n nfin=2
Nnb_pb nb s vdd vdd pmos_lvt l=20n nfin=2
Nnb_na nb b nb_m vss nmos_lvt l=20n nfin=2
Nnb_nb nb_m s vss vss nmos_lvt l=20n nfin=2
Nout_pa out na vdd vdd pmos_lvt l=20n nfin=2
Nout_pb out nb vdd vdd pmos_lvt l=20n nfin=2
Nout_na out na out_m vss nmos_lvt l=20n nfin=2
Nout_nb out_m nb vss vss nmos_lvt l=20n nfin=2
* dummy gate load: 1n + 1p + 1n fins, with its drains at rest
Ndum_n vss dum vss vss nmos_lvt l=20n nfin=2
Ndum_p vdd dum vdd vdd pmos_lvt l=20n nfin=1
Cw_s_b s_b vss {0.15f*wire_scale*cscale}
Cw_na na vss {0.15f*wire_scale*cscale}
Cw_nb nb vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends pd_sel
