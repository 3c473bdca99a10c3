# d_start's first pipeline: the copy stage 284 ps short at SS

Symptom: the first pipelined d_start (the copy worked out CPC for all four
results r_base + 0..3 from the search's result flop al_r, three products of
CPC with the coefficients for each, nxt and y, and copied the two that the
second-last decision leaves) read -284.2 ps of setup at SS into its copy
flops in_a, the logic's only failing endpoints: OpenSTA on the stock flow's
synthesis (1_synth.odb of `make flow FLOW_CORES=2`, commit a6c0a64; SS
Liberty, sta/loquart.sdc, ideal clocks, no wire, no derate). The flow run
was stopped at global placement.

Cause: one logic clock held al_r's clock-to-output, CPC's subtraction
(r_base + delta - fc, about 430 ps of half and full adders), the fanout of
CPC's bits to the partial products, the product with its final adder (a
ripple of full adders after the flow's extract_fa, about 730 ps) and the
choice of the numerator and y: 1849 ps against 1600.

Fix (commit 20298c6): CPC of the four results is a free-running stage of
its own (stage c: r_base has stood still since the bit before), and the
choice by nxt moved into stage 1, beside the division, which had 793 ps to
spare. Then (commit 4bb686f) one product a result instead of
three: num = c (K1 + 4) + K0 - 60 gives nxt as num < 12 c - 60 and the
numerator after the period as num + 8 T_lsb + 4, T_lsb's product worked out
in the copy stage. The logic bench prints the same lines as before each
change (98 cases, 0 failures), and the unit bench matches the former
d_start on every input of its two sweeps (docs/design.md, The set position
X and d's start: pipelines).
