* park_gate: parks the strobe low, glitch-free, between the SR latch and the
* output driver
*
* Ports (subcircuit order):
*   q      input   the SR latch's output (the running strobe)
*   en     input   strobe enable from the logic (through its transistor
*                  driver): 1 lets the strobe out, 0 parks it low
*   clr    input   asynchronous park from the logic, active high (loss of
*                  reference: the latch may then stand still high, with no
*                  falling edge left to retime en on)
*   out    output  the parked strobe, into out_drv
*   vdd    supply
*   vss    supply
*
* Function: out = q and en_r. en_r is en sampled on the falling edge of q, so
* it moves only just after the latch has fallen: the gate opens and closes in
* a low phase and never cuts or makes a high one. A late flop (en moving at
* q's fall) has the whole low phase, at least 40% of a period (80 ps at
* 5 GHz), to settle before q rises again. clr forces en_r low at once; the
* logic raises it only on loss of reference, when the strobe has stood still
* for at least two housekeeping cycles, so the forced fall ends a high phase
* tens of ns long, never a pulse of the running strobe.
*
* Topology: a static negative-edge master-slave flop of transmission gates.
*   ckb = not(q) (one inverter); master TG on while q is high (n gate q,
*   p gate ckb), m1 -> inverter -> m2 = not(en); the master holds through a
*   feedback inverter and TG on while q is low. Slave TG on while q is low
*   (n gate ckb, p gate q): s1 = m2; en_r = nor(s1, clr); the slave holds
*   through en_r -> inverter -> TG on while q is high. Output: out =
*   not(nand(q, en_r)).
*   At q's rise the slave's p gate (q) closes first and its n gate one
*   inverter later, while a new master value needs the master TG and one
*   inverter to reach the slave: one gate delay of order between the two
*   (only a change of en inside the low phase just before rides on it).
*
* Sizes and their reasons:
*   flop devices nfin 1 (TGs, inverters, NOR): they hold a level that moves
*     at most once per logic update; nfin 1 is the kit's least. The q pin
*     sees the clock inverter (1n+1p), the TGs' gates (1n+1p) and the NAND
*     (2n+2p): 8 fins, against the 11 of out_drv that it drives besides.
*   nand 2n/2p, series n: the strobe's own path; with the output inverter it
*     adds about two gate delays to the insertion, which the calibration
*     measures (the D3 feedback passes a replica of this gate).
*   output inverter 3n/4p: drives out_drv's first stage (5n/6p, 11 fins)
*     with the edges of the latch's own q inverter (3n/4p), which drove it
*     alone before.
*   every net carries the estimated wire load.
* Simulated: cell bench benches/park_gate.sp (`make park CORNER=...`, bare
* ngspice; q at 4 GHz with 40% high pulses, en walking across q's phase a
* tenth of a period a toggle, clr once after q has stopped high; out into
* out_drv with 10 fF):
*   corner            q->out rise/fall  cut pulses  passed/parked  shortest high
*   tt_0p70V_25C      11.03 / 9.63 ps   0           20 / 21        40.23%
*   ss_0p665V_105C    14.92 / 13.30 ps  0           20 / 21        40.68%
*   ff_0p735V_m20C     8.63 / 7.43 ps   0           20 / 21        40.07%
*   clr parked out low with q standing high at all three. Not in the dll yet
*   (the loop's insertion would move by the delays above: signoff/pending).
.subckt park_gate q en clr out vdd vss
* clock complement
Nckb_n ckb q vss vss nmos_lvt l=20n nfin=1
Nckb_p ckb q vdd vdd pmos_lvt l=20n nfin=1
* master: transparent while q is high
Ntgm_n en q m1 vss nmos_lvt l=20n nfin=1
Ntgm_p en ckb m1 vdd pmos_lvt l=20n nfin=1
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=1
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nm3_n m3 m2 vss vss nmos_lvt l=20n nfin=1
Nm3_p m3 m2 vdd vdd pmos_lvt l=20n nfin=1
Ntgmf_n m3 ckb m1 vss nmos_lvt l=20n nfin=1
Ntgmf_p m3 q m1 vdd pmos_lvt l=20n nfin=1
* slave: transparent while q is low
Ntgs_n m2 ckb s1 vss nmos_lvt l=20n nfin=1
Ntgs_p m2 q s1 vdd pmos_lvt l=20n nfin=1
* en_r = nor(s1, clr)
Nnor_pa nor_m s1 vdd vdd pmos_lvt l=20n nfin=1
Nnor_pb en_r clr nor_m vdd pmos_lvt l=20n nfin=1
Nnor_na en_r s1 vss vss nmos_lvt l=20n nfin=1
Nnor_nb en_r clr vss vss nmos_lvt l=20n nfin=1
Ns2_n s2 en_r vss vss nmos_lvt l=20n nfin=1
Ns2_p s2 en_r vdd vdd pmos_lvt l=20n nfin=1
Ntgsf_n s2 q s1 vss nmos_lvt l=20n nfin=1
Ntgsf_p s2 ckb s1 vdd pmos_lvt l=20n nfin=1
* out = q and en_r
Nnand_pa out_b q vdd vdd pmos_lvt l=20n nfin=2
Nnand_pb out_b en_r vdd vdd pmos_lvt l=20n nfin=2
Nnand_na out_b q nand_m vss nmos_lvt l=20n nfin=2
Nnand_nb nand_m en_r vss vss nmos_lvt l=20n nfin=2
Nout_n out out_b vss vss nmos_lvt l=20n nfin=3
Nout_p out out_b vdd vdd pmos_lvt l=20n nfin=4
* estimated wire load of every net the cell drives
Cw_ckb ckb vss {0.15f*wire_scale*cscale}
Cw_m1 m1 vss {0.15f*wire_scale*cscale}
Cw_m2 m2 vss {0.15f*wire_scale*cscale}
Cw_m3 m3 vss {0.15f*wire_scale*cscale}
Cw_s1 s1 vss {0.15f*wire_scale*cscale}
Cw_s2 s2 vss {0.15f*wire_scale*cscale}
Cw_en_r en_r vss {0.15f*wire_scale*cscale}
Cw_out_b out_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends park_gate
