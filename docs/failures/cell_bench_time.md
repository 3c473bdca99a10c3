# Cell benches: line, fine and div over their time aims

- Symptom: in CI's run at ac20e13 the cell benches took two thirds of the run's 240 CPU-minutes: fine 463 to 593 s a run, line 417 to 445 s, div 193 to 210 s, against aims of 2 minutes a run (line, fine) and 1 minute (div).
- Cause: device evaluation, the same at every time point for a device at rest, at the largest step throughout (docs/failures/bench_time_step.md); two thirds of the line bench's devices feed no figure; most div time points are the reference's two stops.
- Attempt 1: div in four runs with input gates for cdc and vdc: 104 to 133 s a run, errors 0.
- Attempt 2: mux16_path and saff_dload where no figure reads them, the dll's loads, 3 ps steps. `signoff sim signoff/loquart.toml BENCH --corner C`, CPU a run: line 94 to 114 s, fine 138 to 153 s, div 77 to 81 s; fine cover_ratio 1.8 to 3.0% lower (least 1.7152).
- Attempt 3 (commits ea54b37 to c40628e): vntol 1e-4 V, abstol 1e-10 A, the SR latch as its input gates, fine back at 2 ps. `signoff sim signoff/loquart.toml BENCH --corner C -j 1`: fine 161 to 221 s of user time a run, line 117 to 124 s; ranges within 0.0094 ps, tau within 0.0043 ps.
- Attempt 4 (commit c1559a0), fine windows from the band switch, a B-source input: 7.4% less CPU (bare ngspice against commit 4b096cd's deck), cover within 0.0017.
- Open (signoff/pending, cell_bench_time): fine over 2 minutes a run; line at its aim at tt and ss, 3% over at ff; div's 30 ns stops are 15,000 of its 24,000 steps. circuits/vdc.sp's header still gives its load as 18 clock pins.
