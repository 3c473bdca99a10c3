* fine bench: range of both fine lines, each behind its tap multiplexer, over one coarse cell, per band, and their delay at the shortest pulses
* parameters
* Short-pulse window (0 to s0, band 0): both fine lines behind their
* multiplexers at codes pc0, pc1, pc2 (0, 8 and 15; pc2 is fc_hi, the code
* that window 0 starts with), one block of sp_blk a code.  The code changes
* at the block's start; its four input periods of tp (200 ps: 5 GHz, the
* shortest period of the range, which band 0 serves at ss and the fast bands
* elsewhere; a slow band's shortest period, 8 tau, is longer and so are its
* pulses) start sp_lead later, with highs of 0.5, 0.4, 0.6 and 0.6 tp:
* rise r0 (warm-up after the code change), r1 (50% duty: after a 0.5 tp low
* and a 0.5 tp high), the 0.4 tp high r1 .. f1 (the shortest high pulse),
* r2 (40% duty: after a 0.4 tp high and a 0.6 tp low), the 0.4 tp low
* f2 .. r3 (the shortest low pulse), r3 (60% duty: after a 0.6 tp high and
* that low).  The post script (fine_pulses in scripts/fine_post.tcl) fails
* the run on a lost pulse (fewer edges at a fine output than at its
* multiplexer's) and where r2 or r3 is more than a quarter of the line's LSB
* (from r1 at codes 0 and 15) from r1, the delays read mo to fo: the model's
* tables are measured at 50% duty.  sp_blk: the block's last fall, launched
* sp_lead + 3.6 tp after its start, leaves the fine lines about 350 ps
* later at ss_0p665V_105C, 105 C, wire_scale 2, code 15 (tap 2 about 130
* ps, the multiplexer about 45, the fine line about 175), before the next
* block's code change; the last block's edges have left t10 and the fine
* outputs before s0 (79 and 81 ps before it at ss 105 C, wire_scale 2; 109
* ps or more in the other runs at ss and tt), which the deck writes into
* fine_split.txt for the post script (an edge after it fails the post's
* edge counts).
* One transient runs the eight bands one after another, in Gray order
* (0 1 3 2 6 7 5 4: one band bit changes at each window start s1 .. s7).
* fc_lo, fc_hi: the two fine codes whose delay difference is the fine range
* (0 and 15: the whole range).  Window k opens with the band switch and both
* fine lines at fc_hi (part A); at s_k + tsw both go to fc_lo (part B).  Six
* input edges thalf apart start tlead after the window start: rise e0 (warm-
* up), fall e1 and rise e2 (part A, measured), fall e3 (history: it sets the
* phase before e4, not measured), rise e4 and fall e5 (part B, measured).
* tlead 0: e0 leaves the source with the band and code switch.  The band
* bits cross vdd/2 about 22 ps after the window start (ss 105 C, wire_scale
* 2), e0 reaches t2 55 ps (ff_0p735V_m20C, -20 C) to 180 ps after it, and
* e1, the first measured edge, follows e0 by thalf; against tlead 60 ps
* (each window 60 ps longer) every cover moved by 0.0008 or less and no
* short-pulse figure moved (bare ngspice, ss_0p665V_105C, 105 C, wire_scale
* 2, the fine line of commit 4b096cd).
* The warm-up edge is needed because the operating point, a band switch and
* a fine code that switches loads on leave capacitors at levels that the
* periodic state never has (the first fine line edge after loads were
* switched on was 6.9 ps slow at ss_0p665V_105C, 105 C, wire_scale 2);
* switching loads off leaves no such state (part B's first edge matched a
* run at a fixed code within 0.05 ps), so part B needs no warm-up, only e3
* for its phase.  Every measured edge follows the edge before it by thalf.
* thalf 200 ps (a 2.5 GHz phase): nodes settle, and tau is read at phases
* closer to the 3 to 5 GHz of use than the line bench's 250 ps.
* The multiplexers select tap 2 (in1, the one-hot select sel1): every tap
* carries the same load, the range (two codes behind the same tap) does not
* depend on the tap, and an early tap ends the fine paths early.  tau is
* read over cells 3 to 10 (t2 to t10): the middle of the line, where a
* coarse step of the multiplexer moves; cell 1 takes cdc's sharper edge and
* the last cell of a line without its next cell's load is faster (the
* middle cells' tau was 1.3% above the 16-cell mean, band 7, ss 105 C, in
* a deck of 16 cells with nothing on t16).
* tsw: e2 (launched at s_k + 400 ps) leaves the fine lines at most about
* 408 ps after its launch (ss 105 C, wire_scale 2, band 7, code 15; 365
* ps with the fine line of two loaded nodes, when tsw was 850 ps), before
* s_k + tsw; the codes have settled before e4 (launched at s_k + 800 ps)
* reaches the multiplexers' outputs, at least about 90 ps after its launch
* (ff_0p735V_m20C, -20 C, band 0).  The post script checks
* both at every measured edge.
* Window lengths: the later of e2 at t10 and e5 at the fine outputs, for
* the band's tau at ss 105 C with wire_scale 2 (taken as 1.35 times the line
* bench's tau at ss 105 C, with 10% margin), + 30 ps.
* tmax: the time step (ngspice keeps it at tmax but for the few steps after
* each breakpoint, below); see the run time and accuracy below.  3 ps: with
* mux16 and its landing latches the run at ff_0p735V_m20C, -20 C stopped at
* a band switch at 3 ps (timestep too small at node b1) and the deck before
* ran at 2 ps; with the
* multiplexers' data paths alone every run of the rows runs at 3 ps (the
* measures below), and against 2 ps the step moved tau by +0.04 to +0.05
* ps and the ranges by -0.04 to -0.09 ps (bands 0 and 7, ss_0p665V_105C,
* -20 C, wire_scale 2, the TDC's flops as saffs at 2 ps and as the copy of
* their input side with its latch at 3 ps, which reads the saffs' load),
* under a quarter of the least fine step (0.9 ps). 2 ps now: with
* fine_line's codes for each of its loaded nodes and fine_land's landing
* clocks on those nodes, the run at ff_0p735V_m20C, -20 C stopped at 3 ps
* with timestep too small at a code driver's middle node (f1_0_m with one
* driver on both code sets, f2_0_m with a driver for each; sign-off run of
* commit f8c76d6 and `signoff sim signoff/loquart.toml fine --corner
* ff_0p735V_m20C --at temp=-20`; the middle nodes, now xdrv_f1_0.mid and
* so on, are code_drv's).  A step between 2 and 3 ps moves the ranges by
* more than a change of run time may (0.02 ps): over the first two windows
* at tt_0p70V_25C, -20 C (bare ngspice), 2.2 ps read ranges up to 0.034
* ps and 2.5 ps up to 0.086 ps from those at 2 ps, tau 0.018 and 0.038 ps
* higher, for 9% and 18% fewer time points.
.param fc_lo=0
.param fc_hi=15
.param tlead=0
.param thalf=200p
.param tedge=12p
.param tsw=810p
.param tmax=2p
.param tp=200p
.param sp_lead=20p
.param sp_blk=1150p
.param pc0=0
.param pc1=8
.param pc2={fc_hi}
.param s0={3*sp_blk}
.csparam s0v={s0}
.param s1={s0+1230p}
.param s2={s1+1240p}
.param s3={s2+1260p}
.param s4={s3+1250p}
.param s5={s4+1290p}
.param s6={s5+1300p}
.param s7={s6+1280p}
.param s8={s7+1270p}
.csparam tstop_s={s8}
* sources
* supplies (the receiver on its own); the input through 100 ohm (scaled by
* rscale) with 12 ps edges into the receiver
* The input is two sources in series: Vclk_sp, a PWL source, gives the
* short-pulse window's edges, and Bclk_win, a B source with pwl(time, ...),
* adds the band windows' (0 V before s0).  A PWL source sets a breakpoint
* at each corner, after which ngspice cuts the step to a tenth and the
* order to one (7570 time points at ss 105 C, wire_scale 2, with one PWL
* input, where 2 ps steps alone are 7025); pwl() in a B source is the same
* wave without the breakpoints.  In the band windows each input corner lies
* an even number of ps after the last code or band breakpoint and the steps
* run at 2 ps from 3 ps after it, so each corner falls midway between two
* time points, the same for every edge: against the deck of commit 4b096cd
* (one PWL input, tlead 60 ps) every cover moved by 0.0017 or less in the
* twelve runs (run-time notes below).  The short-pulse window keeps its
* breakpoints: with every source a B source its shifts moved by up to 0.020
* LSB (ff_0p735V_m20C, -20 C, wire_scale 1; code 0's rising edge at 40%
* duty), with them by none.  pwl() goes on with its last segment's slope after its last point, so Bclk_win
* ends with a flat point at s8 + 1 ns.
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vss vss 0 0
Vclk_sp clk_sp 0 pwl(0 0 {0*sp_blk+sp_lead+0*tp} {0} {0*sp_blk+sp_lead+0*tp+tedge} {vdd}
+ {0*sp_blk+sp_lead+0*tp+0.5*tp} {vdd} {0*sp_blk+sp_lead+0*tp+0.5*tp+tedge} {0}
+ {0*sp_blk+sp_lead+1*tp} {0} {0*sp_blk+sp_lead+1*tp+tedge} {vdd}
+ {0*sp_blk+sp_lead+1*tp+0.4*tp} {vdd} {0*sp_blk+sp_lead+1*tp+0.4*tp+tedge} {0}
+ {0*sp_blk+sp_lead+2*tp} {0} {0*sp_blk+sp_lead+2*tp+tedge} {vdd}
+ {0*sp_blk+sp_lead+2*tp+0.6*tp} {vdd} {0*sp_blk+sp_lead+2*tp+0.6*tp+tedge} {0}
+ {0*sp_blk+sp_lead+3*tp} {0} {0*sp_blk+sp_lead+3*tp+tedge} {vdd}
+ {0*sp_blk+sp_lead+3*tp+0.6*tp} {vdd} {0*sp_blk+sp_lead+3*tp+0.6*tp+tedge} {0}
+ {1*sp_blk+sp_lead+0*tp} {0} {1*sp_blk+sp_lead+0*tp+tedge} {vdd}
+ {1*sp_blk+sp_lead+0*tp+0.5*tp} {vdd} {1*sp_blk+sp_lead+0*tp+0.5*tp+tedge} {0}
+ {1*sp_blk+sp_lead+1*tp} {0} {1*sp_blk+sp_lead+1*tp+tedge} {vdd}
+ {1*sp_blk+sp_lead+1*tp+0.4*tp} {vdd} {1*sp_blk+sp_lead+1*tp+0.4*tp+tedge} {0}
+ {1*sp_blk+sp_lead+2*tp} {0} {1*sp_blk+sp_lead+2*tp+tedge} {vdd}
+ {1*sp_blk+sp_lead+2*tp+0.6*tp} {vdd} {1*sp_blk+sp_lead+2*tp+0.6*tp+tedge} {0}
+ {1*sp_blk+sp_lead+3*tp} {0} {1*sp_blk+sp_lead+3*tp+tedge} {vdd}
+ {1*sp_blk+sp_lead+3*tp+0.6*tp} {vdd} {1*sp_blk+sp_lead+3*tp+0.6*tp+tedge} {0}
+ {2*sp_blk+sp_lead+0*tp} {0} {2*sp_blk+sp_lead+0*tp+tedge} {vdd}
+ {2*sp_blk+sp_lead+0*tp+0.5*tp} {vdd} {2*sp_blk+sp_lead+0*tp+0.5*tp+tedge} {0}
+ {2*sp_blk+sp_lead+1*tp} {0} {2*sp_blk+sp_lead+1*tp+tedge} {vdd}
+ {2*sp_blk+sp_lead+1*tp+0.4*tp} {vdd} {2*sp_blk+sp_lead+1*tp+0.4*tp+tedge} {0}
+ {2*sp_blk+sp_lead+2*tp} {0} {2*sp_blk+sp_lead+2*tp+tedge} {vdd}
+ {2*sp_blk+sp_lead+2*tp+0.6*tp} {vdd} {2*sp_blk+sp_lead+2*tp+0.6*tp+tedge} {0}
+ {2*sp_blk+sp_lead+3*tp} {0} {2*sp_blk+sp_lead+3*tp+tedge} {vdd}
+ {2*sp_blk+sp_lead+3*tp+0.6*tp} {vdd} {2*sp_blk+sp_lead+3*tp+0.6*tp+tedge} {0})
Bclk_win clk_src clk_sp V = pwl(time, 0, 0, {s0+tlead+0*thalf}, {0},
+ {s0+tlead+0*thalf+tedge}, {vdd}, {s0+tlead+1*thalf}, {vdd}, {s0+tlead+1*thalf+tedge}, {0},
+ {s0+tlead+2*thalf}, {0}, {s0+tlead+2*thalf+tedge}, {vdd}, {s0+tlead+3*thalf}, {vdd},
+ {s0+tlead+3*thalf+tedge}, {0}, {s0+tlead+4*thalf}, {0}, {s0+tlead+4*thalf+tedge}, {vdd},
+ {s0+tlead+5*thalf}, {vdd}, {s0+tlead+5*thalf+tedge}, {0}, {s1+tlead+0*thalf}, {0},
+ {s1+tlead+0*thalf+tedge}, {vdd}, {s1+tlead+1*thalf}, {vdd}, {s1+tlead+1*thalf+tedge}, {0},
+ {s1+tlead+2*thalf}, {0}, {s1+tlead+2*thalf+tedge}, {vdd}, {s1+tlead+3*thalf}, {vdd},
+ {s1+tlead+3*thalf+tedge}, {0}, {s1+tlead+4*thalf}, {0}, {s1+tlead+4*thalf+tedge}, {vdd},
+ {s1+tlead+5*thalf}, {vdd}, {s1+tlead+5*thalf+tedge}, {0}, {s2+tlead+0*thalf}, {0},
+ {s2+tlead+0*thalf+tedge}, {vdd}, {s2+tlead+1*thalf}, {vdd}, {s2+tlead+1*thalf+tedge}, {0},
+ {s2+tlead+2*thalf}, {0}, {s2+tlead+2*thalf+tedge}, {vdd}, {s2+tlead+3*thalf}, {vdd},
+ {s2+tlead+3*thalf+tedge}, {0}, {s2+tlead+4*thalf}, {0}, {s2+tlead+4*thalf+tedge}, {vdd},
+ {s2+tlead+5*thalf}, {vdd}, {s2+tlead+5*thalf+tedge}, {0}, {s3+tlead+0*thalf}, {0},
+ {s3+tlead+0*thalf+tedge}, {vdd}, {s3+tlead+1*thalf}, {vdd}, {s3+tlead+1*thalf+tedge}, {0},
+ {s3+tlead+2*thalf}, {0}, {s3+tlead+2*thalf+tedge}, {vdd}, {s3+tlead+3*thalf}, {vdd},
+ {s3+tlead+3*thalf+tedge}, {0}, {s3+tlead+4*thalf}, {0}, {s3+tlead+4*thalf+tedge}, {vdd},
+ {s3+tlead+5*thalf}, {vdd}, {s3+tlead+5*thalf+tedge}, {0}, {s4+tlead+0*thalf}, {0},
+ {s4+tlead+0*thalf+tedge}, {vdd}, {s4+tlead+1*thalf}, {vdd}, {s4+tlead+1*thalf+tedge}, {0},
+ {s4+tlead+2*thalf}, {0}, {s4+tlead+2*thalf+tedge}, {vdd}, {s4+tlead+3*thalf}, {vdd},
+ {s4+tlead+3*thalf+tedge}, {0}, {s4+tlead+4*thalf}, {0}, {s4+tlead+4*thalf+tedge}, {vdd},
+ {s4+tlead+5*thalf}, {vdd}, {s4+tlead+5*thalf+tedge}, {0}, {s5+tlead+0*thalf}, {0},
+ {s5+tlead+0*thalf+tedge}, {vdd}, {s5+tlead+1*thalf}, {vdd}, {s5+tlead+1*thalf+tedge}, {0},
+ {s5+tlead+2*thalf}, {0}, {s5+tlead+2*thalf+tedge}, {vdd}, {s5+tlead+3*thalf}, {vdd},
+ {s5+tlead+3*thalf+tedge}, {0}, {s5+tlead+4*thalf}, {0}, {s5+tlead+4*thalf+tedge}, {vdd},
+ {s5+tlead+5*thalf}, {vdd}, {s5+tlead+5*thalf+tedge}, {0}, {s6+tlead+0*thalf}, {0},
+ {s6+tlead+0*thalf+tedge}, {vdd}, {s6+tlead+1*thalf}, {vdd}, {s6+tlead+1*thalf+tedge}, {0},
+ {s6+tlead+2*thalf}, {0}, {s6+tlead+2*thalf+tedge}, {vdd}, {s6+tlead+3*thalf}, {vdd},
+ {s6+tlead+3*thalf+tedge}, {0}, {s6+tlead+4*thalf}, {0}, {s6+tlead+4*thalf+tedge}, {vdd},
+ {s6+tlead+5*thalf}, {vdd}, {s6+tlead+5*thalf+tedge}, {0}, {s7+tlead+0*thalf}, {0},
+ {s7+tlead+0*thalf+tedge}, {vdd}, {s7+tlead+1*thalf}, {vdd}, {s7+tlead+1*thalf+tedge}, {0},
+ {s7+tlead+2*thalf}, {0}, {s7+tlead+2*thalf+tedge}, {vdd}, {s7+tlead+3*thalf}, {vdd},
+ {s7+tlead+3*thalf+tedge}, {0}, {s7+tlead+4*thalf}, {0}, {s7+tlead+4*thalf+tedge}, {vdd},
+ {s7+tlead+5*thalf}, {vdd}, {s7+tlead+5*thalf+tedge}, {0}, {s8+1n}, 0)
Rclk clk_src clk_pad {100*rscale}
* the band code and the fine codes, as the logic puts them out, reach the
* circuits through a driver of two inverters per bit, one instance of
* code_drv per bit: 4n/4p then 24n/24p for the band bits (b2: 233 fins of
* switch and keeper gate), 2n/2p then 12n/12p for the fine code bits (f3:
* 42 fins, bit 3's two switches of 20 and their park pmos of 1 in one group
* of circuits/fine_line.sp); the sources stand for the logic's flops, with 12 ps edges
Vb0 b0_in 0 pwl(0 {0} {s1} {0} {s1+tedge} {vdd} {s3} {vdd} {s3+tedge} {0} {s5} {0} {s5+tedge} {vdd}
+ {s7} {vdd} {s7+tedge} {0})
Vb1 b1_in 0 pwl(0 {0} {s2} {0} {s2+tedge} {vdd} {s6} {vdd} {s6+tedge} {0})
Vb2 b2_in 0 pwl(0 {0} {s4} {0} {s4+tedge} {vdd})
Vf1_0 f1_0_in 0 pwl(0 {vdd*(floor(pc0/1)-2*floor(pc0/2))} {sp_blk} {vdd*(floor(pc0/1)-2*floor(pc0/2))}
+ {sp_blk+tedge} {vdd*(floor(pc1/1)-2*floor(pc1/2))} {2*sp_blk} {vdd*(floor(pc1/1)-2*floor(pc1/2))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/1)-2*floor(pc2/2))} {s0} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s0+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s1} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s1+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s1+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s2} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s2+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s2+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s3} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s3+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s3+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s4} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s4+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s4+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s5} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s5+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s5+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s6} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s6+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s6+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s7} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s7+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s7+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))})
Vf1_1 f1_1_in 0 pwl(0 {vdd*(floor(pc0/2)-2*floor(pc0/4))} {sp_blk} {vdd*(floor(pc0/2)-2*floor(pc0/4))}
+ {sp_blk+tedge} {vdd*(floor(pc1/2)-2*floor(pc1/4))} {2*sp_blk} {vdd*(floor(pc1/2)-2*floor(pc1/4))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/2)-2*floor(pc2/4))} {s0} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s0+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s1} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s1+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s1+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s2} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s2+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s2+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s3} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s3+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s3+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s4} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s4+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s4+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s5} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s5+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s5+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s6} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s6+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s6+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s7} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s7+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s7+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))})
Vf1_2 f1_2_in 0 pwl(0 {vdd*(floor(pc0/4)-2*floor(pc0/8))} {sp_blk} {vdd*(floor(pc0/4)-2*floor(pc0/8))}
+ {sp_blk+tedge} {vdd*(floor(pc1/4)-2*floor(pc1/8))} {2*sp_blk} {vdd*(floor(pc1/4)-2*floor(pc1/8))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/4)-2*floor(pc2/8))} {s0} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s0+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s1} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s1+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s1+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s2} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s2+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s2+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s3} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s3+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s3+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s4} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s4+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s4+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s5} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s5+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s5+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s6} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s6+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s6+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s7} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s7+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s7+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))})
Vf1_3 f1_3_in 0 pwl(0 {vdd*(floor(pc0/8)-2*floor(pc0/16))} {sp_blk} {vdd*(floor(pc0/8)-2*floor(pc0/16))}
+ {sp_blk+tedge} {vdd*(floor(pc1/8)-2*floor(pc1/16))} {2*sp_blk} {vdd*(floor(pc1/8)-2*floor(pc1/16))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/8)-2*floor(pc2/16))} {s0} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s0+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s1} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s1+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s1+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s2} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s2+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s2+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s3} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s3+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s3+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s4} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s4+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s4+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s5} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s5+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s5+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s6} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s6+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s6+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s7} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s7+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s7+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))})
Vf2_0 f2_0_in 0 pwl(0 {vdd*(floor(pc0/1)-2*floor(pc0/2))} {sp_blk} {vdd*(floor(pc0/1)-2*floor(pc0/2))}
+ {sp_blk+tedge} {vdd*(floor(pc1/1)-2*floor(pc1/2))} {2*sp_blk} {vdd*(floor(pc1/1)-2*floor(pc1/2))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/1)-2*floor(pc2/2))} {s0} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s0+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s1} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s1+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s1+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s2} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s2+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s2+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s3} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s3+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s3+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s4} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s4+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s4+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s5} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s5+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s5+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s6} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s6+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s6+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))}
+ {s7} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))} {s7+tedge} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s7+tsw} {vdd*(floor(fc_hi/1)-2*floor(fc_hi/2))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/1)-2*floor(fc_lo/2))})
Vf2_1 f2_1_in 0 pwl(0 {vdd*(floor(pc0/2)-2*floor(pc0/4))} {sp_blk} {vdd*(floor(pc0/2)-2*floor(pc0/4))}
+ {sp_blk+tedge} {vdd*(floor(pc1/2)-2*floor(pc1/4))} {2*sp_blk} {vdd*(floor(pc1/2)-2*floor(pc1/4))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/2)-2*floor(pc2/4))} {s0} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s0+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s1} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s1+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s1+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s2} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s2+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s2+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s3} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s3+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s3+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s4} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s4+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s4+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s5} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s5+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s5+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s6} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s6+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s6+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))}
+ {s7} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))} {s7+tedge} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s7+tsw} {vdd*(floor(fc_hi/2)-2*floor(fc_hi/4))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/2)-2*floor(fc_lo/4))})
Vf2_2 f2_2_in 0 pwl(0 {vdd*(floor(pc0/4)-2*floor(pc0/8))} {sp_blk} {vdd*(floor(pc0/4)-2*floor(pc0/8))}
+ {sp_blk+tedge} {vdd*(floor(pc1/4)-2*floor(pc1/8))} {2*sp_blk} {vdd*(floor(pc1/4)-2*floor(pc1/8))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/4)-2*floor(pc2/8))} {s0} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s0+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s1} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s1+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s1+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s2} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s2+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s2+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s3} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s3+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s3+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s4} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s4+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s4+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s5} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s5+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s5+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s6} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s6+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s6+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))}
+ {s7} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))} {s7+tedge} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s7+tsw} {vdd*(floor(fc_hi/4)-2*floor(fc_hi/8))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/4)-2*floor(fc_lo/8))})
Vf2_3 f2_3_in 0 pwl(0 {vdd*(floor(pc0/8)-2*floor(pc0/16))} {sp_blk} {vdd*(floor(pc0/8)-2*floor(pc0/16))}
+ {sp_blk+tedge} {vdd*(floor(pc1/8)-2*floor(pc1/16))} {2*sp_blk} {vdd*(floor(pc1/8)-2*floor(pc1/16))}
+ {2*sp_blk+tedge} {vdd*(floor(pc2/8)-2*floor(pc2/16))} {s0} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s0+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s0+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s1} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s1+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s1+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s1+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s2} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s2+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s2+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s2+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s3} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s3+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s3+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s3+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s4} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s4+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s4+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s4+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s5} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s5+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s5+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s5+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s6} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s6+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s6+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s6+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))}
+ {s7} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))} {s7+tedge} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s7+tsw} {vdd*(floor(fc_hi/8)-2*floor(fc_hi/16))}
+ {s7+tsw+tedge} {vdd*(floor(fc_lo/8)-2*floor(fc_lo/16))})
* code_drv: the driver of one code bit, two inverters (nfin n1 each, then
* nfin n2 each) with the wire load of both nets they drive
.subckt code_drv in out vdd vss n1=2 n2=12
N1p mid in vdd vdd pmos_lvt l=20n nfin={n1}
N1n mid in vss vss nmos_lvt l=20n nfin={n1}
N2p out mid vdd vdd pmos_lvt l=20n nfin={n2}
N2n out mid vss vss nmos_lvt l=20n nfin={n2}
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends code_drv
Xdrv_b0 b0_in b0 vdd vss code_drv n1=4 n2=24
Xdrv_b1 b1_in b1 vdd vss code_drv n1=4 n2=24
Xdrv_b2 b2_in b2 vdd vss code_drv n1=4 n2=24
Xdrv_f1_0 f1_0_in f1_0 vdd vss code_drv n1=2 n2=12
Xdrv_f1_1 f1_1_in f1_1 vdd vss code_drv n1=2 n2=12
Xdrv_f1_2 f1_2_in f1_2 vdd vss code_drv n1=2 n2=12
Xdrv_f1_3 f1_3_in f1_3 vdd vss code_drv n1=2 n2=12
Xdrv_f2_0 f2_0_in f2_0 vdd vss code_drv n1=2 n2=12
Xdrv_f2_1 f2_1_in f2_1 vdd vss code_drv n1=2 n2=12
Xdrv_f2_2 f2_2_in f2_2 vdd vss code_drv n1=2 n2=12
Xdrv_f2_3 f2_3_in f2_3 vdd vss code_drv n1=2 n2=12
* the codes for the fine lines' second loaded nodes (fb0 .. fb3), each bit
* from the same source through a driver of its own, as fine_land drives
* each node's codes from its own stage in the dll
Xdrv_f1b_0 f1_0_in f1b_0 vdd vss code_drv n1=2 n2=12
Xdrv_f1b_1 f1_1_in f1b_1 vdd vss code_drv n1=2 n2=12
Xdrv_f1b_2 f1_2_in f1b_2 vdd vss code_drv n1=2 n2=12
Xdrv_f1b_3 f1_3_in f1b_3 vdd vss code_drv n1=2 n2=12
Xdrv_f2b_0 f2_0_in f2b_0 vdd vss code_drv n1=2 n2=12
Xdrv_f2b_1 f2_1_in f2b_1 vdd vss code_drv n1=2 n2=12
Xdrv_f2b_2 f2_2_in f2b_2 vdd vss code_drv n1=2 n2=12
Xdrv_f2b_3 f2_3_in f2b_3 vdd vss code_drv n1=2 n2=12
Xrx clk_pad clk_rx vdd_rx vss rx
* device under test
* the coarse line's cdc and its first 12 cells (every cell enabled; t12
* carries the next cell's dummy, tap_dummy: cells 13 to 16 and their taps
* reach t10 only through two cells or more and no figure reads them), both
* tap multiplexers' data paths on tap 2, their inputs in12 .. in15 (taps
* t13 .. t16, not run) at vss, and the two fine lines behind them.  No
* figure reads a multiplexer's landing, so each multiplexer is its data
* path alone, mux16_path (sections, combiner and clock combiner, 60
* devices in place of mux16's 441), with a static one-hot select on in1
* (sel1, tap 2: the Gray select 0001 of the deck before)
.include circuits/tap_dummy.sp
.include circuits/mux16_path.sp
Xcdc clk_rx cdc_out vdd vss cdc
Xcell1 cdc_out t1 vdd b0 b1 b2 vdd vss coarse_cell
Xcell2 t1 t2 vdd b0 b1 b2 vdd vss coarse_cell
Xcell3 t2 t3 vdd b0 b1 b2 vdd vss coarse_cell
Xcell4 t3 t4 vdd b0 b1 b2 vdd vss coarse_cell
Xcell5 t4 t5 vdd b0 b1 b2 vdd vss coarse_cell
Xcell6 t5 t6 vdd b0 b1 b2 vdd vss coarse_cell
Xcell7 t6 t7 vdd b0 b1 b2 vdd vss coarse_cell
Xcell8 t7 t8 vdd b0 b1 b2 vdd vss coarse_cell
Xcell9 t8 t9 vdd b0 b1 b2 vdd vss coarse_cell
Xcell10 t9 t10 vdd b0 b1 b2 vdd vss coarse_cell
Xcell11 t10 t11 vdd b0 b1 b2 vdd vss coarse_cell
Xcell12 t11 t12 vdd b0 b1 b2 vdd vss coarse_cell
Xtap_dummy t12 vdd b0 b1 b2 vdd vss tap_dummy
Xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vss vss vss vss
+ vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss mo1 ck1 vdd vss mux16_path
Xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vss vss vss vss
+ vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss mo2 ck2 vdd vss mux16_path
Xfl1 mo1 fo1 f1_0 f1_1 f1_2 f1_3 f1b_0 f1b_1 f1b_2 f1b_3 fo1_n1 fo1_n2 vdd vss fine_line
Xfl2 mo2 fo2 f2_0 f2_1 f2_2 f2_3 f2b_0 f2b_1 f2b_2 f2b_3 fo2_n1 fo2_n2 vdd vss fine_line
* loads
* as in the dll (circuits/dll.sp).  Taps: the d pin of a TDC flop on t1 ..
* t11, the taps whose edges the figure reads (t2, t10) and those before and
* after them, as saff_dload (the devices of a saff that its d pin reaches,
* 8 in place of 33: no figure reads a flop); t12 .. t16 carry none, their
* loads reach t10 only through two cells or more.  vdc (the TDC's clock
* from clk_rx) loads clk_rx as in the dll, and its output ck_tdc drives
* the 16 flops' clock pins (nmos 3 + pmos 3 fins each) as MOS capacitors
* of nmos 48 + pmos 48 fins, and the clock select's input a (below)
.include circuits/fo2_dummy.sp
Xd1 t1 vdd vss saff_dload
Xd2 t2 vdd vss saff_dload
Xd3 t3 vdd vss saff_dload
Xd4 t4 vdd vss saff_dload
Xd5 t5 vdd vss saff_dload
Xd6 t6 vdd vss saff_dload
Xd7 t7 vdd vss saff_dload
Xd8 t8 vdd vss saff_dload
Xd9 t9 vdd vss saff_dload
Xd10 t10 vdd vss saff_dload
Xd11 t11 vdd vss saff_dload
Xvdc clk_rx ck_tdc vss b0 b1 b2 vdd vss vdc
Nck_tdc_n vss ck_tdc vss vss nmos_lvt l=20n nfin=48
Nck_tdc_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=48
* each multiplexer's out drives, besides its fine line, the landing's gates
* on out (mux16_land: nmos 3 + pmos 3 fins), and its ck the landing clocks
* of both phases (mux16_land's header: nmos 19 + pmos 13), as MOS capacitors
Nld_mo1_n vss mo1 vss vss nmos_lvt l=20n nfin=3
Nld_mo1_p vdd mo1 vdd vdd pmos_lvt l=20n nfin=3
Nld_ck1_n vss ck1 vss vss nmos_lvt l=20n nfin=19
Nld_ck1_p vdd ck1 vdd vdd pmos_lvt l=20n nfin=13
Nld_mo2_n vss mo2 vss vss nmos_lvt l=20n nfin=3
Nld_mo2_p vdd mo2 vdd vdd pmos_lvt l=20n nfin=3
Nld_ck2_n vss ck2 vss vss nmos_lvt l=20n nfin=19
Nld_ck2_p vdd ck2 vdd vdd pmos_lvt l=20n nfin=13
* both fine outputs carry what fo1 and fo2 carry in the dll: fine line 1
* the set pulse generator and, through the reset inverter (2n/2p), the
* reset pulse generator, which drive the SR latch's inputs, and the clock
* select's input b; fine line 2 fo2_dummy (the set and reset edge
* circuits' load) and the data select's input a (pd_sel, the same NAND
* input, 2n + 2p); both selects at s = 0, as in tracking (the data select's b, the strobe's
* feedback, at vss).  The selects' outputs carry the phase detector's pins:
* its d pin as saff_dload, its clock pin (nmos 3 + pmos 3 fins) as MOS
* capacitors.  Each fine line's loaded nodes n1 and n2 also drive the
* landing clocks of its fine_land cell (its n1 pin: nmos 16 + pmos 3 fins
* of gate; its n2 pin: pmos 10 + nmos 2 and the landing phase's inverter
* n2_b, nmos 2 + pmos 2), as MOS capacitors here: the
* bench drives the fine codes from their own drivers, as static levels, the
* same code to the loads of both nodes (fa and fb, each from its own
* driver), and fine_land puts
* nothing on the fine outputs
Xpdsel_d fo2 vss vss pd_d vss vdd vss pd_sel
Xpdsel_c ck_tdc fo1 vss pd_clk pd_clk vdd vss pd_sel
Xpd_d pd_d vdd vss saff_dload
Npd_clk_n vss pd_clk vss vss nmos_lvt l=20n nfin=3
Npd_clk_p vdd pd_clk vdd vdd pmos_lvt l=20n nfin=3
Xfo2_dummy fo2 vdd vss fo2_dummy
Nld1_n1_n vss fo1_n1 vss vss nmos_lvt l=20n nfin=16
Nld1_n1_p vdd fo1_n1 vdd vdd pmos_lvt l=20n nfin=3
Nld1_n2_p vdd fo1_n2 vdd vdd pmos_lvt l=20n nfin=12
Nld1_n2_n vss fo1_n2 vss vss nmos_lvt l=20n nfin=4
Nld2_n1_n vss fo2_n1 vss vss nmos_lvt l=20n nfin=16
Nld2_n1_p vdd fo2_n1 vdd vdd pmos_lvt l=20n nfin=3
Nld2_n2_p vdd fo2_n2 vdd vdd pmos_lvt l=20n nfin=12
Nld2_n2_n vss fo2_n2 vss vss nmos_lvt l=20n nfin=4
Xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Xpg_reset fo1_b reset_p vdd vss pulse_gen
* the SR latch's input gates as MOS capacitors (no figure reads the strobe):
* s, its s1 inverter (nmos 3 + pmos 3 fins); r, its NOR input (nmos 3 +
* pmos 5); against the sr_latch itself every fine figure moved by 0.0003
* ps or less (tt_0p70V_25C, -20 C, wire_scale 2, bare ngspice)
Nld_s_n vss set_p vss vss nmos_lvt l=20n nfin=3
Nld_s_p vdd set_p vdd vdd pmos_lvt l=20n nfin=3
Nld_r_n vss reset_p vss vss nmos_lvt l=20n nfin=3
Nld_r_p vdd reset_p vdd vdd pmos_lvt l=20n nfin=5
* analysis
* Newton's tolerances: reltol 3e-3, vntol 1e-4 V and abstol 1e-10 A (the
* defaults 1e-6 and 1e-12 held every low node to a microvolt): 8.4% fewer
* iterations at tt_0p70V_25C, -20 C, every range within 0.009 ps and tau
* within 0.002 ps of the defaults (wire_scale 1 and 2; the measures below)
.option method=trap klu reltol=3e-3 vntol=1e-4 abstol=1e-10
.tran {tmax} {s8}
* measures
* The operating point comes from a pseudo-transient (optran in the control
* section), at every corner: at ff_0p735V_m20C (-20 C) ngspice's operating
* point meets a singular matrix at the internal drain and source nodes of
* MOS capacitors (source, drain and bulk on one rail) and, in this fine
* bench with the pulse generators, does not converge at all
* (docs/failures/fine_bench_op_ff.md); in a transient every such node has
* its capacitance's companion conductance.
* The control section writes fine_wave.txt (ngspice wrdata: t2, t10, fo1,
* fo2, b0 b1 b2, f1_0 .. f1_3, f2_0 .. f2_3, vdd, mo1, mo2) when the transient
* reached its end, and scripts/fine_post.tcl (the bench's post script)
* computes every figure from it (meas::fine_windows in scripts/meas.tcl):
* per band tau = (t10 - t2)/8 of e1 and e2, averaged (the warm-up edge
* within 2 ps of e2); per line the fine path delay fo - t2 of each measured
* edge, range = mean(e1, e2) at fc_hi - mean(e4, e5) at fc_lo, cover =
* range / tau; cover_ratio, the least over bands and lines; and each fine
* line's own delay, mo to fo, at codes 0 and 15 (mean over the bands).
* Run time, one thread, bare ngspice (`make fine CORNER=...`, this deck):
* 157 s at tt_0p70V_25C, 148 s at ss_0p665V_105C (105 C), 170 s at
* ff_0p735V_m20C (-20 C), user time, with wall within 2% of it (machine
* load about 6 on 8 cores).  The deck it replaced (sixteen runs of up to
* 2100 ps at 1 ps steps) took 1332 s at ss 105 C.
* Step error: band 0 at tt 25 C over the first window alone, 3 ps against
* 1 ps steps: tau 16.016 against 15.897 ps, range of line 1 44.821 against
* 45.158 ps: cover 1.5% low (the error reads cover low, never high).
* Compared with the former deck's figures, on the fine line before its
* widening (cover_ratio 1.36 at tt 25 C,
* 1.26 at ss 105 C, 1.04 at ss 105 C with wire_scale 2; band 7, line 1 each
* time): 1.3159, 1.2212, 1.0115 (band 7, line 1 each time), 2.7 to 3.2%
* lower: the step (about 1%), tau over the middle cells rather than the
* 16-cell mean (about 1%), and tap 2, the 200 ps phases and the real pulse
* generators and SR latch in place of MOS-capacitor stand-ins.
* With the widened fine line (tsw 850 ps and 12-fin code drivers for its
* slower code-15 path and larger switches): 143 s at tt 25 C, user time;
* 150 to 167 s wall for each of the rows' twelve runs, three at a time on a
* loaded machine (`signoff sim signoff/loquart.toml fine -j 3`).  With the
* landing latches in mux16 (366 devices each, about 100 before), 463 to 593
* s a run in CI's run at ac20e13.
* The deck before (62c340a): the whole line, both mux16 with their
* landing, the TDC's 11 saff on t1 .. t11, the detector's saff on fo2 and
* fo1_dummy (a saff) on fo1, 2 ps: about 1950 devices, 387 to 514 s a run
* in the sign-off run of 453098b (`.ci/run`, twelve runs); cover_ratio,
* -20 / 105 C, wire_scale 1 and 2, from its header's runs of `signoff sim
* signoff/loquart.toml fine --corner C`:
*   ss_0p665V_105C  1.7475 / 1.7859, 1.4099 / 1.4415
*   tt_0p70V_25C    1.9479 / 1.9630, 1.6186 / 1.6354
*   ff_0p735V_m20C  2.1575 / 2.1527, 1.8617 / 1.8604
* This deck, about 860 devices: cdc and 12 cells of the line, mux16_path
* for mux16, saff_dload for the flops, the dll's selects on fo1 and fo2,
* 3 ps; the same command:
*   ss_0p665V_105C  1.7152 / 1.7459, 1.3751 / 1.3983
*   tt_0p70V_25C    1.9066 / 1.9198, 1.5776 / 1.5920
*   ff_0p735V_m20C  2.1058 / 2.1013, 1.8118 / 1.8097
* band 7 and fine line 1 the least every time, 1.8 to 3.0% below the deck
* before.  Parts of the change, each run apart (bare ngspice with
* scripts/header.tcl's header, ss_0p665V_105C, -20 C, wire_scale 2; the
* deck before 1.4099, band 7: tau 54.140 ps, range of line 1 76.334 ps):
*   mux16_path, the selects in place of the detector's d pin and
*   fo1_dummy, at 2 ps, the TDC's saffs kept: 1.3783 (tau 54.131, range
*   74.607): the fine lines' own delay, mo to fo, 2.5 ps lower at code 0
*   and 5.0 ps lower at code 15 (rising, line 2), their mux delay t2 to mo
*   the same to 0.1 ps: the dll's load on the fine outputs, a select's NAND
*   input, is lighter than the saff d pin that the deck before hung there
*   (whose latch kicks back into it), and the range falls with the load, as
*   it rose by 4.3 to 4.7% when the dll's load first went on the fine
*   outputs;
*   and 3 ps, with a copy of the saff's input side and latch for the flops:
*   1.3765 (tau 54.174, range 74.571); with saff_dload: 1.3747 (54.207,
*   74.521); and with 12 cells of the line: 1.3751 (54.203, 74.533).
* There every tau is 0.06 to 0.09 ps above the deck before, and every range
* within 0.9 ps of it but for the load change above (1.6 to 1.8 ps lower),
* which is the dll's; the other corners were compared by cover_ratio only.
* Run time, `signoff sim signoff/loquart.toml fine --corner C` (its four
* runs, two at a time, on the shared machine at a 1-minute load of 11 to 14
* on its 8 cores, where wall time is about 1.5 times the CPU time):
*   ff_0p735V_m20C  468 s wall for the four, 613 s user (153 s a run)
*   ss_0p665V_105C  427 s wall for the four, 554 s user (138 s a run)
*   tt_0p70V_25C    437 s wall for the four, 579 s user (145 s a run)
* The parts above, one run each (ss, -20 C, wire_scale 2, user / wall):
* the deck before 460 / 753 s; mux16_path and the selects 256 / 265 s;
* and 3 ps with the latch copy 181 / 354 s; with saff_dload 151 / 155 s;
* with 12 cells 142 / 259 s.  The aim of 2 minutes a run is not met
* (cell_bench_time in signoff/pending, docs/failures/cell_bench_time.md).
* This deck (commit c40628e; 2 ps since commit e50abeb, so the 3 ps figures
* above are history): code_drv per code bit, the SR latch as its input
* gates, vntol 1e-4 and abstol 1e-10.  cover_ratio, -20 / 105 C,
* wire_scale 1 and 2, `signoff sim signoff/loquart.toml fine --corner C
* -j 1`, against the same command on the deck of commit ea54b37 (the flat
* drivers' deck with code_drv, default tolerances, the SR latch), two runs
* at a time on the shared machine at a 1-minute load of 4 to 8:
*   tt_0p70V_25C    1.8655 / 1.8750, 1.5477 / 1.5553 (1.8656 / 1.8749,
*                   1.5478 / 1.5554)
*   ff_0p735V_m20C  2.0582 / 2.0528, 1.7735 / 1.7682 (2.0580 / 2.0527,
*                   1.7734 / 1.7682)
*   ss_0p665V_105C  1.6824 / 1.7019, 1.3523 / 1.3633 (1.6826 / 1.7019,
*                   1.3524 / 1.3633)
* band 7 and line 1 the least every time; at every point every band's
* range within 0.0094 ps and tau within 0.0022 ps of that deck.  User
* time for the four runs: tt 645 s (161 s a run; 812 s, 203 s a run,
* before), ff 801 s (200 s; 770 s, 192 s), ss 886 s (221 s; 959 s, 240 s);
* wall 648, 852 and 1023 s (838, 773 and 1103 s).  Newton iterations, the
* tolerances alone, bare ngspice, tt -20 C: 18951 against 20698, 5686 time
* points both.  This deck and the deck of ea54b37 side by side, started
* together, bare ngspice with scripts/header.tcl's header (1-minute load
* 5.5 to 7 at their start), iterations, user time and wall time:
*   ss_0p665V_105C, -20 C, wire_scale 2  17308 / 152 / 153 s against
*                                         19057 / 179 / 179 s
*   ff_0p735V_m20C, -20 C                19701 / 248 / 258 s against
*                                         21424 / 275 / 284 s
* every range within 0.0078 and 0.0040 ps, tau within 0.0012 ps.
* The aim of 2 minutes a run is still not met.
* With the short-pulse window (3 blocks of 1150 ps before s0, 25% of the
* simulated time) and the fine line of six loaded nodes (52 devices a line
* in place of 32): this deck (commit 40c793f's with its header text after)
* and the deck of commit 509acca side by side, started together, bare
* ngspice (`make fine CORNER=ss_0p665V_105C TEMP=-20 WIRE=2` in each tree,
* 1-minute load 4.5 to 5.3 on the 8 cores): 122.5 s of user CPU against
* 86.9 s, 41% more, which this deck does not pay back (the aim of no more
* CPU a run than before is not met: signoff/pending, cell_bench_time).
* `signoff sim signoff/loquart.toml fine --corner C`, user CPU of its four
* runs a run: tt_0p70V_25C 163 s (-j 1), ss_0p665V_105C 168 s and 119 s
* (-j 2, two batches), ff_0p735V_m20C 111 s (-j 2), at 1-minute loads of 5
* to 9 with other work on the machine.
* Where a run's time goes (bare ngspice with scripts/header.tcl's header,
* ss_0p665V_105C, 105 C, wire_scale 2, the deck of commit 4b096cd, rusage
* read at each block's and window's end): 7570 time points and 22901 Newton
* iterations in the transient, 441 in the operating point; 629 to 632 time
* points a short-pulse block, 690 to 728 a band window, 3.0 iterations a
* point in each of them; device evaluation 159.6 s of the transient's
* 173.6.  Every step is 2 ps but for 545 steps after breakpoints, and there
* is no idle stretch to cut: the band bits switch 11 to 30 ps after the
* last measured edge leaves the fine outputs, and a short-pulse block's
* code 76 ps (code 15) to 174 ps (code 0) after its last fall does (block
* lengths by code would save 370 ps, 2.6%, and leave no room for a fine
* line slower at codes 0 and 8); so a run costs its simulated time at 2 ps
* steps.  Tried and left out (the same run, each against that deck): vntol
* 1e-3, 0.2% fewer iterations; reltol 1e-2, 0.8%; abstol 1e-8 and vntol
* 1e-3, 4.6%, covers moved by up to 0.0054 and short-pulse shifts by 0.013
* LSB; tmax 5 ps and trtol 1, 3395 time points, covers moved by up to
* 0.047; tmax 6 ps and trtol 0.2, 2896 points, 0.062; every source a B
* source, shifts moved by 0.020 LSB at ff_0p735V_m20C, -20 C, wire_scale 1.
* This deck (tlead 0, Bclk_win, the save) against the deck of commit
* 4b096cd, both with that commit's fine line, bare ngspice with
* scripts/header.tcl's header, every corner at -20 and 105 C and wire_scale
* 1 and 2: 7042 time points a run against 7570, 21691 to 25190 Newton
* iterations a run, 6.4 to 7.3% fewer; every cover within 0.0017 of the
* deck before and every short-pulse figure the same to its printed digit,
* and the same verdicts (ss_0p665V_105C, 105 C fails the short-pulse check
* at 0.3354 and 0.7857 LSB, wire_scale 1 and 2, in both).  CPU, user and
* system (/usr/bin/time -v), ten of the twelve runs each started together
* with the deck before (1-minute load 4.2 to 8.2 at their start): 1579 s
* against 1705 s, 7.4% less (2.4 to 11.5% a run), 129 to 189 s a run
* against 143 to 210.  The aim of 30% less CPU a run is not met
* (signoff/pending, cell_bench_time).
* With the same load on both lines, lines 1 and 2 read the same cover to
* about 1e-3 in every band: the second line's figure is the first's
* measured again.
.control
shell rm -f fine_wave.txt fine_split.txt
* operating point by a pseudo-transient: no Newton, gmin or source stepping
* from the start; supplies ramped up over 100 ps, 300 ps at 2 ps steps (441
* Newton iterations, 2% of the run; at 5 ps steps the pseudo-transient
* failed at ff_0p735V_m20C, -20 C, wire_scale 1, bare ngspice)
* only the vectors that the post script reads are kept in memory (save)
save v(t2) v(t10) v(fo1) v(fo2) v(b0) v(b1) v(b2) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(f2_0) v(f2_1) v(f2_2) v(f2_3) v(vdd) v(mo1) v(mo2)
optran 0 0 0 2p 300p 100p
run
* Newton iterations and time points, the load-free measure of the run's cost
rusage all
let tend = time[length(time)-1]
if tend < $&tstop_s - 0.5e-12
  echo fine bench: the transient stopped at $&tend s, before its end
else
  wrdata fine_wave.txt v(t2) v(t10) v(fo1) v(fo2) v(b0) v(b1) v(b2) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(f2_0) v(f2_1) v(f2_2) v(f2_3) v(vdd) v(mo1) v(mo2)
  echo "fine_split = $&s0v" > fine_split.txt
end
echo fine bench end
.endc
.end
