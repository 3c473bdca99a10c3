# Cell benches: line and fine over their time aim

- Symptom: in CI's run at ac20e13 the cell benches took two thirds of the 240 CPU-minutes that the whole run may take: fine 463 to 593 s a run (12 runs), line 417 to 445 s (6), div 193 to 210 s (3), against aims of 2 minutes a run for line and fine and 1 minute for div.
- Cause: the time is ngspice's device evaluation, the same cost at every time point for a device that moves and for one that rests, and the kit's compiled model gives no truncation-error step control, so every run goes at its largest step throughout (docs/failures/bench_time_step.md). A line-bench run is about 1850 devices over 9.9 ns at 2.2 ps: its first two windows took 85 s for 1005 time points, about 46 us a device and time point, on this machine beside other runs. Of its devices, the two mux16 (366 each, their decoder and landing latches at rest) are about 40%, the TDC's 16 saff about 28%, the line about 24%; all are what hangs on the taps in the dll. The window lengths come from three edges a band 250 ps apart, a warm-up edge after each band switch, and 16 cells of the slowest band (docs in benches/line.sp); the fine bench's from six edges 200 ps apart a band.
- Tried: a 4 ps step in the line bench: 43% fewer time points, 27% less time (more Newton iterations a step), and tau 0.6% (band 0) higher than at 2.2 ps, three times the 2.2 ps step's own error against a 1 ps run (0.21%); not taken. abstol 1e-9 with vntol 1e-4: 6% less time, tau the same to 0.002 ps; not taken (within the noise of the shared machine). In the div bench a coarser step failed at ff_0p735V_m20C (timestep too small at 4, 5 and 12 ps). Runs of the rows' figures are bare ngspice or `signoff sim` runs named in each bench's header.
- Done: div: four runs in place of five (the stop run covers the 5.0 GHz 50% case), 28 input cycles where no stop is run, cdc and vdc replaced by their input gates on rx, clk_log loaded by the four landing cells' pins: 104 to 133 s a run here against 297 to about 350 s for the former deck here, errors 0 at every corner both times (benches/div.sp). fine: the TDC's flops on the five taps that no figure reads left out, the dll's loads on fo1 and fo2 added: 545 to 806 s a run here (load 12 to 13 on 8 cores) against 463 to 593 s for the former deck in CI's run, not run side by side. line: the fine lines and phase detector behind the multiplexers replaced by the fine line's input gate, t16's missing next-cell load added: 355 and 404 s at ss here against 336 and 344 s for the former deck here at a lighter load. Neither of those two is faster; their figures and times are in their headers.
- Still open (signoff/pending, cell_bench_time): line and fine stay over their aims. What is left: a stand-in for the two multiplexers' tap side in the line bench (their 32 data and select stacks, in place of 732 devices) would cut it by about a third, but it is a copy of part of mux16 that would have to follow that cell; a shorter edge spacing moves tau by history (150 ps in place of 250 ps made band 7 1.6% faster at ss 105 C), not by resolution.
