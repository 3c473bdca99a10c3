# Fine bench and model line deck at ff: runs stopped once mux16 carried its landing latches

- Symptom: in the CI run of commit 9fd5947 the fine bench at ff_0p735V_m20C, -20 C stopped at 1.73 ns ("Timestep too small ... trouble with node b1", after "singular matrix: check node b0"), and the model bench's line deck at ff in band 7 found no operating point ("Transient op failed ... trouble with node clk_pad"); both ran before mux16 gained its landing latches (with their landing pins tied low in these static decks).
- Cause: not found in the device equations; the fine bench stops at a band switch at 3 ps steps, and the model's line deck took ngspice's own operating point, which the line and fine benches had already given up at ff (docs/failures/fine_bench_op_ff.md).
- Fix: the fine bench runs at 2 ps steps (the ff -20 C run then gave cover 2.0531; at 3 ps, 2 ps and with gear integration: stopped, ran, ran), and the model's line deck takes its operating point by a pseudo-transient as the line bench does; both passed in the CI runs of 3f03a8d and 8fb0c30.
