# Logic setup at 5.0 GHz / 8: the set estimate behind the detector's sample

Symptom: the pre-placement estimate (`make sta`, commit 3845df0; docs/design.md,
Logic timing estimate) gives setup WNS -2438.1 ps at SS and -750.9 ps at FF
with clk_log at 1600 ps, 619 endpoints violating at SS and 10 at FF.

Cause: the worst paths start at early_n, the detector's sample taken at
clk_log's falling edge (decision D5), and end in m1, f1 and clamp (60 cells)
at the next rising edge, half a period later. In sequencer.sv early_n makes
the last vote decision al_dec of alignment d and d_final, which the set
estimate calc_x reads at once (its bypass of (m1, d_final)); calc_x's
arithmetic (products of cpc, mc and the coarse code, rounding, up to 16
carry steps and the clamps) then has 800 ps. From cpc the same calc_x into
x_code is 58 cells in a full period (-1722.8 ps at SS). The route is read
from the RTL (the netlist's nets are unnamed); start, end, slack and depth
are the estimate's. The estimate does no buffering: the reset tree (one
inverter to 487 pins) fails recovery at the falling-edge flop early_n at
both corners (-1696.1 / -185.6 ps), which a buffer tree would mend; the
arithmetic paths would not fit by buffering.

Fix (commits 7226fbb, 2adddbe; docs/design.md, Logic timing estimate):
- early's sample only selects: the next state is worked out for a sample
  of 0 and of 1 from the flops and the sample picks one (an and-or, so that
  synthesis does not share the two copies' arithmetic in front of it:
  docs/failures/logic_sample_shared_arithmetic.md);
- X is a unit of its own (rtl/calc_x.sv) with frozen inputs, a multicycle
  path of three logic clocks in sta/loquart.sdc: first copied at d's end and
  taken three edges later; then (commit after df5f875) once for each result
  of d's last bit, copied where that bit's trial is set and taken one edge
  after d ends, so that the strobe comes one logic clock later than before
  the restructuring, not three; tracking starts at d's end as before;
- CPC, T_lsb and d's start (the division) are worked out for both results of
  b's last bit from inputs frozen two logic clocks before it
  (rtl/d_start.sv, a multicycle path of two), in the bit widths they need;
- the follower is a pipeline, the tracking steps and their rules are
  precomputed (rtl/step_cand.sv, the TDC word one edge old), the Gray codes
  come from flops, and the clk_log reset releases through ten flops
  (rtl/rst_tree.sv).
Result, `make sta` on 2adddbe: setup WNS -328.2 ps at SS (6 endpoints),
+437.0 ps at FF (none), recovery +524.1 / +764.6 ps, hold +10.6 / +2.9 ps.
After the merge with the band search, below-range and loss-of-reference
work, with d's start as products of CPC and the follower's compares against
thresholds in flops (commit df5f875): -495.7 ps at SS (6 endpoints, the
band choice alone), +455.2 ps at FF, recovery +180.1 / +764.6 ps;
everything but the band choice at least +57.9 ps at SS. With X for both
results of d's last bit (commit bad1a3f): -506.3 ps at SS (the band choice
alone), +477.7 ps at FF, everything else at least +126.7 ps at SS.
Attempts on the way (same run folder, build/sta): the first restructuring
(-1331.8 / -221.7 ps, the sample still in front of the shared division),
the and-or select (-385.8 / +436.3 ps), d's start as a two-stage pipeline
(-351.6 ps at SS, its first stage 37 cells, and recovery -173.9 ps with
eight reset branches), the merge before the last two changes (-567.5 ps at
SS in the band choice, d's start -46.4 ps and the follower's e -63.9 ps in
between runs).

Still open: the band choice of rtl/band_search.sv (not changed here), one
chain of 53 to 54 cells over the eight bands' codes, the code written at the
choosing edge and band 7's candidate, at the edge that ends the sweep, into
b and p0 (-506.3 and -479.0 ps at SS on bad1a3f; between -328 and -568 ps
over the runs, abc's spread). A running best kept at each write would leave the last
edge only the stored best against the codes read at it.
