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

The band choice (commit 37d7cba): rtl/band_search.sv compared the eight
bands' codes in one chain at the edge that ends the sweep, with the code
written at that edge and band 7's candidate, 53 to 54 cells into b and p0
(-506.3 and -479.0 ps at SS on bad1a3f; between -328 and -568 ps over the
runs, abc's spread). Fix: no code is kept a band; a running best of the
written codes (band and code, 8 flop bits) is updated at each write, so
the last edge compares only that best, the code written there (band 6's)
and band 7's candidate (the equation in band_search's header). The choice
is the same: the logic bench prints the same lines on 37d7cba as on
c986752 (98 cases, failures = 0), and a scratch bench (not committed)
drove the former and the new band_search side by side over 200,000
sweeps (the sequencer's order and shuffled orders, codes 0..31 with ties),
2,033,689 compares, with no difference after the first clear (before it
the new flops were unknown: that scratch bench gave no reset pulse).
Result, `make sta` on 37d7cba: setup WNS +26.7 ps at SS and +410.1 ps at
FF, TNS 0.0 at both, no endpoint violating; recovery +180.1 / +764.6 ps,
hold +10.6 / +2.9 ps. The band choice is now 22 cells, +549.0 ps at SS
into b (from bs_band; +598.1 ps from the TDC word's flops through
period_encode).

Left as it is: the worst paths at SS are now those from early_n (the
detector's sample) through the sample's select, +26.7 ps at SS (+126.7 ps
on bad1a3f) and early_s +81.6 ps (+170.7): the band choice is not on them,
but abc maps the state machine's select differently once its inputs
change, and the estimate does no buffering, so one NOR2x1 or OA21x2 drives
the select's 55 to 59 pins. Two equivalent forms of band_search's found
and candidate compare, each run once with `make sta` in a scratch copy,
gave +11.4 ps (found as the or of the three spanning terms) and -56.6 ps
(band 7's candidate compared with the stored best and the written code
apart), both from early_n into the alignments' registers: the margin of
the alignments' crossing lies between -56.6 and +126.7 ps over these four
mappings of the same function. A buffer tree or a split of that select
net (rtl/sequencer.sv, or the flow's repair) would make it independent of
the mapping; not done here.
