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

Fixes open (rtl/ was not changed with this estimate):
- take the CALC step one clk_log edge after d's last decision (d_final from
  a flop) instead of the bypass, so early_n's half period ends at a flop;
- compute calc_x over several clk_log cycles (it is used once, at the end
  of the alignments), e.g. a sequential multiply and the carry loop one step
  a cycle, with the state machine waiting for it.
The estimate is to be rerun after either with `make sta`.
