* tspc_div8: divide-by-8 of true single-phase clock flops, the logic clock
*
* Ports (subcircuit order):
*   clk    input   clk_rx, 3.0 to 5.0 GHz
*   rst_n  input   asynchronous reset, active low: while 0, every stage is
*                  cleared and out is low
*   out    output  clk_log = clk / 8, 50% duty (each stage toggles); drives the
*                  logic's clock bridge (a small load)
*   vdd    supply
*   vss    supply
*
* Function and topology: three toggle stages in ripple. Each stage is a
* positive-edge TSPC flop (Yuan-Svensson, nine devices) whose q is fed back to
* its d: x = not(q) while ck is low (p-stack q, ck); y is precharged high while
* ck is low and pulled low at the rising ck edge when x is high (n-stack x,
* ck); q = not(y) while ck is high (p y; n-stack ck, y), held while ck is low.
* q is the flop's dynamic output; q_b = not(q) is a static inverter that clocks
* the next stage (which so toggles on the falling edge of q) and, for stage 3,
* drives the output inverter: out = not(q3_b) = q3.
* Reset (rst = not(rst_n), one shared inverter), in each stage: a series pmos
* gated by rst cuts the x pull-up and an nmos gated by rst pulls x low (so
* that no y discharge is pending at release); a pmos gated by rst_n holds y
* high; an nmos gated by rst pulls q low, with the p of the q stage off (y
* high). No device fights another during reset. After release the first stage
* toggles on the first full clk low-high after its x has charged.
*
* Sizes:
*   stage 1 (clk up to 5.0 GHz): nfin 2 in the x, y and q stacks; the clk pin
*     sees 2p+2p+2n+2n = 8 fins of gate
*   stages 2 and 3 (2.5 and 1.25 GHz at most): nfin 1
*   reset devices nfin 1 (they only hold a state); q_b inverters 1n/1p (a next
*     stage's clock, 4 fins); output inverter 2n/2p into the bridge stand-in
*   no keeper: the dynamic q and y nodes of stage 3 hold for 667 ps at 3.0
*     GHz; at ss_0p665V_105C their simulated drift was under 20 mV
* DC: with rst_n high and the clock static, x, y and q of a stage can float
* (no DC path), and ngspice's operating point may fail; start a deck with
* rst_n low. Simulated: div bench, 0 errors at tt_0p70V_25C, ss_0p665V_105C
* and ff_0p735V_m20C (3.0 and 5.0 GHz, 40 cycles each after reset).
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
Nq1_b_p q1_b q1 vdd vdd pmos_lvt l=20n nfin=1
Nq1_b_n q1_b q1 vss vss nmos_lvt l=20n nfin=1
* stage 2: clocked by q1_b, nfin 1 in the stacks
Nxa2_pr xa2 rst vdd vdd pmos_lvt l=20n nfin=1
Nxb2_pq xb2 q2 xa2 vdd pmos_lvt l=20n nfin=1
Nx2_pc x2 q1_b xb2 vdd pmos_lvt l=20n nfin=1
Nx2_nq x2 q2 vss vss nmos_lvt l=20n nfin=1
Nx2_nr x2 rst vss vss nmos_lvt l=20n nfin=1
Ny2_pc y2 q1_b vdd vdd pmos_lvt l=20n nfin=1
Ny2_pr y2 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny2_nx y2 x2 ym2 vss nmos_lvt l=20n nfin=1
Nym2_nc ym2 q1_b vss vss nmos_lvt l=20n nfin=1
Nq2_py q2 y2 vdd vdd pmos_lvt l=20n nfin=1
Nq2_nc q2 q1_b qm2 vss nmos_lvt l=20n nfin=1
Nqm2_ny qm2 y2 vss vss nmos_lvt l=20n nfin=1
Nq2_nr q2 rst vss vss nmos_lvt l=20n nfin=1
Nq2_b_p q2_b q2 vdd vdd pmos_lvt l=20n nfin=1
Nq2_b_n q2_b q2 vss vss nmos_lvt l=20n nfin=1
* stage 3: clocked by q2_b, nfin 1 in the stacks
Nxa3_pr xa3 rst vdd vdd pmos_lvt l=20n nfin=1
Nxb3_pq xb3 q3 xa3 vdd pmos_lvt l=20n nfin=1
Nx3_pc x3 q2_b xb3 vdd pmos_lvt l=20n nfin=1
Nx3_nq x3 q3 vss vss nmos_lvt l=20n nfin=1
Nx3_nr x3 rst vss vss nmos_lvt l=20n nfin=1
Ny3_pc y3 q2_b vdd vdd pmos_lvt l=20n nfin=1
Ny3_pr y3 rst_n vdd vdd pmos_lvt l=20n nfin=1
Ny3_nx y3 x3 ym3 vss nmos_lvt l=20n nfin=1
Nym3_nc ym3 q2_b vss vss nmos_lvt l=20n nfin=1
Nq3_py q3 y3 vdd vdd pmos_lvt l=20n nfin=1
Nq3_nc q3 q2_b qm3 vss nmos_lvt l=20n nfin=1
Nqm3_ny qm3 y3 vss vss nmos_lvt l=20n nfin=1
Nq3_nr q3 rst vss vss nmos_lvt l=20n nfin=1
Nq3_b_p q3_b q3 vdd vdd pmos_lvt l=20n nfin=1
Nq3_b_n q3_b q3 vss vss nmos_lvt l=20n nfin=1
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
Cw_xa2 xa2 vss {0.15f*wire_scale*cscale}
Cw_xb2 xb2 vss {0.15f*wire_scale*cscale}
Cw_x2 x2 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_ym2 ym2 vss {0.15f*wire_scale*cscale}
Cw_q2 q2 vss {0.15f*wire_scale*cscale}
Cw_qm2 qm2 vss {0.15f*wire_scale*cscale}
Cw_q2_b q2_b vss {0.15f*wire_scale*cscale}
Cw_xa3 xa3 vss {0.15f*wire_scale*cscale}
Cw_xb3 xb3 vss {0.15f*wire_scale*cscale}
Cw_x3 x3 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_ym3 ym3 vss {0.15f*wire_scale*cscale}
Cw_q3 q3 vss {0.15f*wire_scale*cscale}
Cw_qm3 qm3 vss {0.15f*wire_scale*cscale}
Cw_q3_b q3_b vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends tspc_div8
