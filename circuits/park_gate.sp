* park_gate: parks the strobe low, glitch-free, between the SR latch and the
* output driver
*
* Ports (subcircuit order):
*   q      input   the SR latch's output (the running strobe)
*   en     input   strobe enable from the logic (strobe_en, through its
*                  logic_drv): 1 lets the strobe out, 0 parks it low
*   clr    input   asynchronous park, active high. In the dll it is the
*                  logic's loss-of-reference flag lor (through lor's
*                  logic_drv; the logic has no clear output of its own): on
*                  loss of reference the latch may stand still high, with no
*                  falling edge left to retime en on. In strobe_fb's replica
*                  it is tied to vss.
*   out    output  the parked strobe, into out_drv
*   vdd    supply
*   vss    supply
*
* Function: out = q and en_r. en_r is en sampled on the falling edge of q, so
* it moves only just after the latch has fallen: the gate opens and closes in
* a low phase and never cuts or makes a high one. A late flop (en moving at
* q's fall) has the whole low phase, at least 40% of a period (80 ps at
* 5 GHz), to settle before q rises again. clr forces en_r low at once; lor
* rises only after the reference has stopped (at least two housekeeping
* cycles without input edges), so the forced fall ends a high phase tens of
* ns long, never a pulse of the running strobe. While clr is high and q is
* high, the slave's hold loop (en_r -> s2 -> s1) writes the park into the
* slave (s1 = 1), so that clr's fall leaves en_r low until the next fall of
* q samples en: the release makes no pulse either (bench: clr falls with q
* standing high, out stays low). Not simulated: clr falling within the one
* or two gate delays after a rise of q in which the slave's hold loop is
* turning s1 over (a release at that instant may pass a short pulse).
*
* Topology: a static negative-edge master-slave flop of transmission gates.
*   Clocks: ckb = not(q) for the slave; qd = not(ckb) and qdb = not(qd), two
*   and three inverters after q, for the master. Master TG on while qd is
*   high (n gate qd, p gate qdb), m1 -> inverter -> m2 = not(en); the master
*   holds through a feedback inverter and TG on while qd is low. Slave TG on
*   while q is low (n gate ckb, p gate q): s1 = m2; en_r = nor(s1, clr); the
*   slave holds through en_r -> inverter -> TG on while q is high. Output:
*   out = not(nand(q, en_r)).
*   The hold race at q's rise: the slave closes at once (its p gate is q)
*   and fully one inverter later (ckb), and the master opens only when qd
*   rises, two inverters after q, and its new value needs the TG and the m2
*   inverter on top to reach the slave: the margin is about three gate
*   delays. With the master on q and ckb (the first cut) it was about one
*   (the master opened as the slave closed): 6.42 ps at tt_0p70V_25C,
*   9.50 ps at ss_0p665V_105C, 105 C and 4.56 ps at ff_0p735V_m20C, -20 C
*   (the same bench and post script; docs/failures/park_gate_hold_race.md). At q's fall both stay open for
*   the three inverters of qdb; en passing straight through then moves en_r
*   in the low phase, where out is low whatever en_r is.
*
* Sizes and their reasons:
*   flop devices nfin 1 (TGs, inverters, NOR): they hold a level that moves
*     at most once per logic update; nfin 1 is the kit's least. The q pin
*     sees the clock inverter (1n+1p), the slave's TG and hold TG (1p, 1n)
*     and the NAND (2n+2p): 8 fins of gate, against the 11 of out_drv that
*     it drives besides. In the dll the latch's q drives this gate and
*     strobe_fb's replica of it: 16 fins.
*   nand 2n/2p, series n: the strobe's own path; with the output inverter it
*     adds about two gate delays to the insertion, which the calibration
*     measures (the D3 feedback passes a replica of this gate).
*   output inverter 3n/4p: drives out_drv's first stage (5n/6p, 11 fins)
*     with the edges of the latch's own q inverter (3n/4p), which drove it
*     alone before.
*   every net carries the estimated wire load, the stack middles of the
*     NOR (nor_m) and of the NAND (nand_m) too. The table below was taken
*     before those two (0.15 fF each); with them, `make park
*     CORNER=tt_0p70V_25C` (bare ngspice, tt at 25 C, commit 565e3bc
*     against 509acca) gives q->out
*     10.77 / 9.53 ps against 10.87 / 9.54 ps, shortest high 40.26%
*     against 40.22%, hold margin 17.70 ps as before, no cut pulse and
*     22 / 19 passed / parked as before; the other rows were not run again.
*     In the model bench at tt_0p70V_25C (`signoff sim signoff/loquart.toml
*     model`, commit fd8c4d6 against d98b6b6, with pd_sel's new wire too)
*     the strobe deck's t_set moved by -0.060 ps and t_fb_r (through this
*     gate's replica in strobe_fb) by -0.075 ps, the rest of the strobe
*     path by at most 0.024 ps.
* Simulated: cell bench benches/park_gate.sp with scripts/park_post.tcl in
* bare ngspice, every row behind `tclsh scripts/header.tcl C DIR temp=T
* cells=park_gate,out_drv` (at the corner's own temperature the header that
* `make park CORNER=C` writes; make park at tt_0p70V_25C gave the same
* figures as its row); q at 4 GHz with 40% high pulses
* from two inverters, en walking across q's phase a tenth of a period a
* toggle, clr raised once after q has stopped high and released with q
* still high; out into out_drv with 10 fF). Hold margin: from ckb's fall
* to the master's output m2 crossing, both at vdd/2, least over the 20
* rises of q at which m2 moves (positive: no race):
*   corner, temp          q->out rise/fall  cut  passed/parked  shortest high  hold margin
*   tt_0p70V_25C, 25      10.87 / 9.54 ps   0    22 / 19        40.22%         17.70 ps
*   tt_0p70V_25C, -20     10.40 / 9.06 ps   0    22 / 19        40.12%         16.87 ps
*   tt_0p70V_25C, 105     11.54 / 10.24 ps  0    22 / 19        40.39%         18.80 ps
*   ss_0p665V_105C, 105   14.71 / 13.20 ps  0    22 / 19        40.67%         26.03 ps
*   ss_0p665V_105C, -20   13.34 / 11.68 ps  0    22 / 19        40.23%         23.42 ps
*   ff_0p735V_m20C, -20    8.49 / 7.35 ps   0    22 / 19        40.07%         12.61 ps
*   ff_0p735V_m20C, 105    9.46 / 8.29 ps   0    22 / 19        40.21%         14.03 ps
*   clr parked out low with q standing high, and its release left out low,
*   at all seven. Not run: doubled wire.
.subckt park_gate q en clr out vdd vss
* clock complement (the slave's clock), and the master's clock two and three
* inverters after q
Nckb_n ckb q vss vss nmos_lvt l=20n nfin=1
Nckb_p ckb q vdd vdd pmos_lvt l=20n nfin=1
Nqd_n qd ckb vss vss nmos_lvt l=20n nfin=1
Nqd_p qd ckb vdd vdd pmos_lvt l=20n nfin=1
Nqdb_n qdb qd vss vss nmos_lvt l=20n nfin=1
Nqdb_p qdb qd vdd vdd pmos_lvt l=20n nfin=1
* master: transparent while qd is high
Ntgm_n en qd m1 vss nmos_lvt l=20n nfin=1
Ntgm_p en qdb m1 vdd pmos_lvt l=20n nfin=1
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=1
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nm3_n m3 m2 vss vss nmos_lvt l=20n nfin=1
Nm3_p m3 m2 vdd vdd pmos_lvt l=20n nfin=1
Ntgmf_n m3 qdb m1 vss nmos_lvt l=20n nfin=1
Ntgmf_p m3 qd m1 vdd pmos_lvt l=20n nfin=1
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
Cw_qd qd vss {0.15f*wire_scale*cscale}
Cw_qdb qdb vss {0.15f*wire_scale*cscale}
Cw_m1 m1 vss {0.15f*wire_scale*cscale}
Cw_m2 m2 vss {0.15f*wire_scale*cscale}
Cw_m3 m3 vss {0.15f*wire_scale*cscale}
Cw_s1 s1 vss {0.15f*wire_scale*cscale}
Cw_s2 s2 vss {0.15f*wire_scale*cscale}
Cw_en_r en_r vss {0.15f*wire_scale*cscale}
Cw_out_b out_b vss {0.15f*wire_scale*cscale}
Cw_nor_m nor_m vss {0.15f*wire_scale*cscale}
Cw_nand_m nand_m vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends park_gate
