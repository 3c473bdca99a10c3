* tspc_div8: divide-by-8 of true single-phase clock flops with keepers, the logic clock
*
* Ports (subcircuit order):
*   clk    input   clk_rx, 3.0 to 5.0 GHz; it stops (at either level) when
*                  the reference is lost, and returns with whole cycles
*   rst_n  input   asynchronous reset, active low: while 0, every stage is
*                  cleared and out is low
*   out    output  clk_log = clk / 8, 50% duty (each stage toggles); drives the
*                  clk_log pins of the two multiplexers in the dll (mux16's
*                  landing cell mux16_land on each path: an inverter 1n/1p
*                  and a nor input 1n/1p each, 8 fins of gate; fine_land has
*                  no clk_log pin) and the logic's clock, read through an
*                  adc_bridge that loads nothing
*   vdd    supply
*   vss    supply
*
* Function and topology: three toggle stages in ripple. Each stage is a
* positive-edge TSPC flop (Yuan-Svensson, nine devices) whose q is fed back to
* its d: x = not(q) while ck is low (p-stack q, ck); y is precharged high while
* ck is low and pulled low at the rising ck edge when x is high (n-stack x,
* ck); q = not(y) while ck is high (p y; n-stack ck, y). q_b = not(q) is a
* static inverter that clocks the next stage (which so toggles on the falling
* edge of q) and, for stage 3, drives the output inverter: out = not(q3_b) =
* q3.
* Keepers: the logic's clock stops with the reference (loss of reference is
* detected on the 100 MHz housekeeping clock, tens of ns later), so a stage
* must hold its state through a stop of any length. Without keepers, q floats
* while ck is low, and x (low) and y (either level) float while ck is high;
* at ss_0p665V_105C a stop of 30 ns let them leak into false toggles (the
* divider as it was, without keepers and with nfin 1 in stages 2 and 3: div
* bench, run 5, 7 errors; docs/failures/tspc_div8_stop.md). Each stage has:
*   x: inverter xk and an nmos pair gated by xk and ck, holding x low while
*      ck is high (x only rises while ck is low, so it never fights a change)
*   y: inverter yk; three series pmos gated by yk hold y high, and an nmos
*      pair gated by yk and ck holds y low while ck is high (y only rises by
*      its precharge, while ck is low)
*   q: a pmos pair gated by q_b and ck holds q high while ck is low (q only
*      falls while ck is high); three series nmos gated by q_b hold q low
* so that every node of a stage is driven at both clock levels.
* Reset (rst = not(rst_n), one shared inverter), in each stage: a series pmos
* gated by rst cuts the x pull-up and an nmos gated by rst pulls x low (so
* that no y discharge is pending at release); a pmos gated by rst_n holds y
* high; an nmos gated by rst pulls q low, with the p of the q stage off (y
* high). In a steady reset no device fights another; a q that was high
* fights its weak high keeper for the moment it falls. After release the
* first stage toggles on the first full clk low-high after its x has charged.
*
* Sizes:
*   stacks nfin 2 in every stage (x, y and q stacks). Stage 1 takes clk up
*     to 5.0 GHz; its clk pin sees 2p+2p+2n+2n of the stacks and 1n+1n+1p of
*     the clocked keepers, 11 fins of gate. Margin: at ss_0p665V_105C with
*     40% input duty the divider counts without error up to 9.0 GHz, the
*     highest frequency run (div bench with fin stepped 5 to 9 GHz, bare
*     ngspice), 1.8 times the 5.0 GHz top. Stages 2 and 3 (2.5 and 1.25 GHz
*     at most) are nfin 2 too, for the delay of the logic clock, which enters
*     the multiplexer timing rule (docs/design.md): clk_rx to clk_log 64.9 ps
*     at tt_0p70V_25C with nfin 2 there, 90.0 ps with nfin 1 there and a
*     1n/1p q3_b (56.9 ps for the divider without keepers, nfin 1 there)
*   reset devices nfin 1 (they only hold a state, or win against a weak
*     keeper)
*   q_b inverters 2n/2p: q1_b and q2_b clock the next stage (11 fins of
*     clock gate) and their own q keeper (4 fins), q3_b drives the output
*     inverter (4 fins) and its q keeper: with 1n/1p clk_rx to clk_log was
*     78.4 ps at tt_0p70V_25C instead of 64.9
*   xk and yk inverters 1n/1p: they only sense their node
*   clocked keeper devices nfin 1: they never fight a change of their node
*   unclocked keepers, three series devices of nfin 1, against the stack
*     that changes the node: y high (3 p) against the x, ck stack (2 n in
*     series, nfin 2); q low (3 n) against the q pull-up (1 p, nfin 2). Ratio
*     of drive, from the saturation currents per fin at ss (29.8 n, 24.9 p
*     uA), taking a series stack of k as 1/k: 29.8 / 8.3 = 3.6 and
*     49.8 / 9.9 = 5.0
*   output inverter 2n/2p into the two multiplexers' clk_log pins, 8 fins
*     of gate (fanout 2): sized when the load was taken as 16 fins, and
*     kept (the logic's clock, whose delay the model takes from the div
*     deck at the corner)
*   Delay, clk_rx to clk_log, at the dll's load of 8 fins (div bench,
*     delay_3g_ps and delay_5g_ps: each clk_log rise from the clk_rx rise
*     before it, the median over the run; `signoff sim signoff/loquart.toml
*     div --corner C`, commit dc7371c, errors 0 at each):
*       tt_0p70V_25C    66.28 ps at 3.0 GHz, 65.92 ps at 5.0 GHz
*       ss_0p665V_105C  90.92 ps, 90.84 ps
*       ff_0p735V_m20C  51.15 ps, 51.11 ps
*     (at the 16 fins that the div bench loaded before, commit 62c340a's
*     deck: 67.84 / 67.74, 93.22 / 93.12 and 52.37 / 52.33 ps)
*     read at the step of those runs (2 ps at most)
*     The former figures, at 4 GHz into a kit flop's clock (4 fins of
*     gate, a load that clk_log does not carry in the dll): 64.9 ps at
*     tt_0p70V_25C, 89.4 ps at ss_0p665V_105C, 49.8 ps at ff_0p735V_m20C
*     (without keepers, nfin 1 in stages 2 and 3: 56.9, 82.0 and 41.6 ps);
*     the 64.9 and 90.0 ps figures of the stage sizes above are of that
*     load too
* DC: with rst_n high and the clock static, ngspice's operating point of a
* divider without its state set may fail; start a deck with rst_n low (the
* loop and div benches do).
* Simulated: div bench (benches/div.sp, signoff sim signoff/loquart.toml div),
* 0 errors at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C over its four
* runs (3.0 GHz at 50% input duty, 5.0 GHz at 40% and 60%, and 5.0 GHz at
* 50% with a 30 ns stop low and a 30 ns stop high), with clk_log carrying
* the four landing cells' clk_log pins; 0 errors also over the former
* deck's five runs (45 cycles each, a kit flop's clock on clk_log) at tt
* and ss.  Through the stops at ss_0p665V_105C every node of the divider
* held its level to the mV (bare
* ngspice, rx and the divider alone at 3.0 GHz, a 30 ns stop low and a 30 ns
* stop high).
*
* Devices: 97.
.subckt tspc_div8 clk rst_n out vdd vss
* shared reset inverter
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
* stage 1: clocked by clk, nfin 2 in the stacks
Nxa1_pr xa1 rst vdd vdd pmos_lvt l=20n nfin=2
Nxb1_pq xb1 q1 xa1 vdd pmos_lvt l=20n nfin=2
Nx1_pc x1 clk xb1 vdd pmos_lvt l=20n nfin=2
Nx1_nq x1 q1 vss vss nmos_lvt l=20n nfin=2
Nx1_nr x1 rst vss vss nmos_lvt l=20n nfin=1
Ny1_pc y1 clk vdd vdd pmos_lvt l=20n nfin=2
Ny1_pr y1 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny1_nx y1 x1 ym1 vss nmos_lvt l=20n nfin=2
Nym1_nc ym1 clk vss vss nmos_lvt l=20n nfin=2
Nq1_py q1 y1 vdd vdd pmos_lvt l=20n nfin=2
Nq1_nc q1 clk qm1 vss nmos_lvt l=20n nfin=2
Nqm1_ny qm1 y1 vss vss nmos_lvt l=20n nfin=2
Nq1_nr q1 rst vss vss nmos_lvt l=20n nfin=1
Nq1_b_p q1_b q1 vdd vdd pmos_lvt l=20n nfin=2
Nq1_b_n q1_b q1 vss vss nmos_lvt l=20n nfin=2
* stage 1 keepers: x held low while clk is high (inverter xk, nmos
* gated by xk and clk); y held at both levels (inverter yk; high by three
* series pmos gated by yk, low by nmos gated by yk and clk); q held high
* while clk is low (pmos gated by q1_b and clk) and low by three series
* nmos gated by q1_b
Nxk1_p xk1 x1 vdd vdd pmos_lvt l=20n nfin=1
Nxk1_n xk1 x1 vss vss nmos_lvt l=20n nfin=1
Nkx1_nk x1 xk1 kx1 vss nmos_lvt l=20n nfin=1
Nkx1_nc kx1 clk vss vss nmos_lvt l=20n nfin=1
Nyk1_p yk1 y1 vdd vdd pmos_lvt l=20n nfin=1
Nyk1_n yk1 y1 vss vss nmos_lvt l=20n nfin=1
Nky1_p1 y1 yk1 kyp1a vdd pmos_lvt l=20n nfin=1
Nky1_p2 kyp1a yk1 kyp1b vdd pmos_lvt l=20n nfin=1
Nky1_p3 kyp1b yk1 vdd vdd pmos_lvt l=20n nfin=1
Nky1_nk y1 yk1 kyn1 vss nmos_lvt l=20n nfin=1
Nky1_nc kyn1 clk vss vss nmos_lvt l=20n nfin=1
Nkq1_pb q1 q1_b kqp1 vdd pmos_lvt l=20n nfin=1
Nkq1_pc kqp1 clk vdd vdd pmos_lvt l=20n nfin=1
Nkq1_n1 q1 q1_b kqn1a vss nmos_lvt l=20n nfin=1
Nkq1_n2 kqn1a q1_b kqn1b vss nmos_lvt l=20n nfin=1
Nkq1_n3 kqn1b q1_b vss vss nmos_lvt l=20n nfin=1
* stage 2: clocked by q1_b, nfin 2 in the stacks
Nxa2_pr xa2 rst vdd vdd pmos_lvt l=20n nfin=2
Nxb2_pq xb2 q2 xa2 vdd pmos_lvt l=20n nfin=2
Nx2_pc x2 q1_b xb2 vdd pmos_lvt l=20n nfin=2
Nx2_nq x2 q2 vss vss nmos_lvt l=20n nfin=2
Nx2_nr x2 rst vss vss nmos_lvt l=20n nfin=1
Ny2_pc y2 q1_b vdd vdd pmos_lvt l=20n nfin=2
Ny2_pr y2 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny2_nx y2 x2 ym2 vss nmos_lvt l=20n nfin=2
Nym2_nc ym2 q1_b vss vss nmos_lvt l=20n nfin=2
Nq2_py q2 y2 vdd vdd pmos_lvt l=20n nfin=2
Nq2_nc q2 q1_b qm2 vss nmos_lvt l=20n nfin=2
Nqm2_ny qm2 y2 vss vss nmos_lvt l=20n nfin=2
Nq2_nr q2 rst vss vss nmos_lvt l=20n nfin=1
Nq2_b_p q2_b q2 vdd vdd pmos_lvt l=20n nfin=2
Nq2_b_n q2_b q2 vss vss nmos_lvt l=20n nfin=2
* stage 2 keepers: x held low while q1_b is high (inverter xk, nmos
* gated by xk and q1_b); y held at both levels (inverter yk; high by three
* series pmos gated by yk, low by nmos gated by yk and q1_b); q held high
* while q1_b is low (pmos gated by q2_b and q1_b) and low by three series
* nmos gated by q2_b
Nxk2_p xk2 x2 vdd vdd pmos_lvt l=20n nfin=1
Nxk2_n xk2 x2 vss vss nmos_lvt l=20n nfin=1
Nkx2_nk x2 xk2 kx2 vss nmos_lvt l=20n nfin=1
Nkx2_nc kx2 q1_b vss vss nmos_lvt l=20n nfin=1
Nyk2_p yk2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nyk2_n yk2 y2 vss vss nmos_lvt l=20n nfin=1
Nky2_p1 y2 yk2 kyp2a vdd pmos_lvt l=20n nfin=1
Nky2_p2 kyp2a yk2 kyp2b vdd pmos_lvt l=20n nfin=1
Nky2_p3 kyp2b yk2 vdd vdd pmos_lvt l=20n nfin=1
Nky2_nk y2 yk2 kyn2 vss nmos_lvt l=20n nfin=1
Nky2_nc kyn2 q1_b vss vss nmos_lvt l=20n nfin=1
Nkq2_pb q2 q2_b kqp2 vdd pmos_lvt l=20n nfin=1
Nkq2_pc kqp2 q1_b vdd vdd pmos_lvt l=20n nfin=1
Nkq2_n1 q2 q2_b kqn2a vss nmos_lvt l=20n nfin=1
Nkq2_n2 kqn2a q2_b kqn2b vss nmos_lvt l=20n nfin=1
Nkq2_n3 kqn2b q2_b vss vss nmos_lvt l=20n nfin=1
* stage 3: clocked by q2_b, nfin 2 in the stacks
Nxa3_pr xa3 rst vdd vdd pmos_lvt l=20n nfin=2
Nxb3_pq xb3 q3 xa3 vdd pmos_lvt l=20n nfin=2
Nx3_pc x3 q2_b xb3 vdd pmos_lvt l=20n nfin=2
Nx3_nq x3 q3 vss vss nmos_lvt l=20n nfin=2
Nx3_nr x3 rst vss vss nmos_lvt l=20n nfin=1
Ny3_pc y3 q2_b vdd vdd pmos_lvt l=20n nfin=2
Ny3_pr y3 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny3_nx y3 x3 ym3 vss nmos_lvt l=20n nfin=2
Nym3_nc ym3 q2_b vss vss nmos_lvt l=20n nfin=2
Nq3_py q3 y3 vdd vdd pmos_lvt l=20n nfin=2
Nq3_nc q3 q2_b qm3 vss nmos_lvt l=20n nfin=2
Nqm3_ny qm3 y3 vss vss nmos_lvt l=20n nfin=2
Nq3_nr q3 rst vss vss nmos_lvt l=20n nfin=1
Nq3_b_p q3_b q3 vdd vdd pmos_lvt l=20n nfin=2
Nq3_b_n q3_b q3 vss vss nmos_lvt l=20n nfin=2
* stage 3 keepers: x held low while q2_b is high (inverter xk, nmos
* gated by xk and q2_b); y held at both levels (inverter yk; high by three
* series pmos gated by yk, low by nmos gated by yk and q2_b); q held high
* while q2_b is low (pmos gated by q3_b and q2_b) and low by three series
* nmos gated by q3_b
Nxk3_p xk3 x3 vdd vdd pmos_lvt l=20n nfin=1
Nxk3_n xk3 x3 vss vss nmos_lvt l=20n nfin=1
Nkx3_nk x3 xk3 kx3 vss nmos_lvt l=20n nfin=1
Nkx3_nc kx3 q2_b vss vss nmos_lvt l=20n nfin=1
Nyk3_p yk3 y3 vdd vdd pmos_lvt l=20n nfin=1
Nyk3_n yk3 y3 vss vss nmos_lvt l=20n nfin=1
Nky3_p1 y3 yk3 kyp3a vdd pmos_lvt l=20n nfin=1
Nky3_p2 kyp3a yk3 kyp3b vdd pmos_lvt l=20n nfin=1
Nky3_p3 kyp3b yk3 vdd vdd pmos_lvt l=20n nfin=1
Nky3_nk y3 yk3 kyn3 vss nmos_lvt l=20n nfin=1
Nky3_nc kyn3 q2_b vss vss nmos_lvt l=20n nfin=1
Nkq3_pb q3 q3_b kqp3 vdd pmos_lvt l=20n nfin=1
Nkq3_pc kqp3 q2_b vdd vdd pmos_lvt l=20n nfin=1
Nkq3_n1 q3 q3_b kqn3a vss nmos_lvt l=20n nfin=1
Nkq3_n2 kqn3a q3_b kqn3b vss nmos_lvt l=20n nfin=1
Nkq3_n3 kqn3b q3_b vss vss nmos_lvt l=20n nfin=1
* output inverter
Nout_p out q3_b vdd vdd pmos_lvt l=20n nfin=2
Nout_n out q3_b vss vss nmos_lvt l=20n nfin=2
* estimated wire load of every net the cell drives
Cw_rst rst vss {0.15f*wire_scale*cscale}
Cw_xa1 xa1 vss {0.15f*wire_scale*cscale}
Cw_xb1 xb1 vss {0.15f*wire_scale*cscale}
Cw_x1 x1 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_ym1 ym1 vss {0.15f*wire_scale*cscale}
Cw_q1 q1 vss {0.15f*wire_scale*cscale}
Cw_qm1 qm1 vss {0.15f*wire_scale*cscale}
Cw_q1_b q1_b vss {0.15f*wire_scale*cscale}
Cw_xk1 xk1 vss {0.15f*wire_scale*cscale}
Cw_kx1 kx1 vss {0.15f*wire_scale*cscale}
Cw_yk1 yk1 vss {0.15f*wire_scale*cscale}
Cw_kyp1a kyp1a vss {0.15f*wire_scale*cscale}
Cw_kyp1b kyp1b vss {0.15f*wire_scale*cscale}
Cw_kyn1 kyn1 vss {0.15f*wire_scale*cscale}
Cw_kqp1 kqp1 vss {0.15f*wire_scale*cscale}
Cw_kqn1a kqn1a vss {0.15f*wire_scale*cscale}
Cw_kqn1b kqn1b vss {0.15f*wire_scale*cscale}
Cw_xa2 xa2 vss {0.15f*wire_scale*cscale}
Cw_xb2 xb2 vss {0.15f*wire_scale*cscale}
Cw_x2 x2 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_ym2 ym2 vss {0.15f*wire_scale*cscale}
Cw_q2 q2 vss {0.15f*wire_scale*cscale}
Cw_qm2 qm2 vss {0.15f*wire_scale*cscale}
Cw_q2_b q2_b vss {0.15f*wire_scale*cscale}
Cw_xk2 xk2 vss {0.15f*wire_scale*cscale}
Cw_kx2 kx2 vss {0.15f*wire_scale*cscale}
Cw_yk2 yk2 vss {0.15f*wire_scale*cscale}
Cw_kyp2a kyp2a vss {0.15f*wire_scale*cscale}
Cw_kyp2b kyp2b vss {0.15f*wire_scale*cscale}
Cw_kyn2 kyn2 vss {0.15f*wire_scale*cscale}
Cw_kqp2 kqp2 vss {0.15f*wire_scale*cscale}
Cw_kqn2a kqn2a vss {0.15f*wire_scale*cscale}
Cw_kqn2b kqn2b vss {0.15f*wire_scale*cscale}
Cw_xa3 xa3 vss {0.15f*wire_scale*cscale}
Cw_xb3 xb3 vss {0.15f*wire_scale*cscale}
Cw_x3 x3 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_ym3 ym3 vss {0.15f*wire_scale*cscale}
Cw_q3 q3 vss {0.15f*wire_scale*cscale}
Cw_qm3 qm3 vss {0.15f*wire_scale*cscale}
Cw_q3_b q3_b vss {0.15f*wire_scale*cscale}
Cw_xk3 xk3 vss {0.15f*wire_scale*cscale}
Cw_kx3 kx3 vss {0.15f*wire_scale*cscale}
Cw_yk3 yk3 vss {0.15f*wire_scale*cscale}
Cw_kyp3a kyp3a vss {0.15f*wire_scale*cscale}
Cw_kyp3b kyp3b vss {0.15f*wire_scale*cscale}
Cw_kyn3 kyn3 vss {0.15f*wire_scale*cscale}
Cw_kqp3 kqp3 vss {0.15f*wire_scale*cscale}
Cw_kqn3a kqn3a vss {0.15f*wire_scale*cscale}
Cw_kqn3b kqn3b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends tspc_div8
