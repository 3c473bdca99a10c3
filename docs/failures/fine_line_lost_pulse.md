# fine_line: an 80 ps pulse lost at code 15 at the slow corner

- Symptom: fine_line with the dll's loads at ss_0p665V_105C, 105 C: a 5 GHz input at 40% duty (80 ps high) was lost at code 15 (fo peaked at 0.015 V) and at code 12 (0.27 V); at tt an 80 ps pulse came out at code 15 as 55.6 ps. A cell run showed n1's 10-90% transition at 91 / 82 ps.
- Cause: n1 carried about 151 fins of switched capacitor (n2 74) behind nfin 4 drivers, so its transition at code 15 outlasted the shortest pulse. No bench drove such pulses.
- Fix: the loads spread over six nodes, two groups of three, each with a nfin 4 driver (circuits/fine_line.sp); the fine bench drives both lines at 5 GHz at 50%, 40% and 60% duty and fails a lost pulse or a rise a quarter LSB off.
- Run: `signoff sim signoff/loquart.toml fine --corner C` at every corner, temperature end and wire scale (commit 40c793f): no pulse lost; cover_ratio at least 1.7979 (1.4795 doubled wire). On commit d1b7f41 the loop bench at ss_0p665V_105C: placement 2.738 ps.
- Open: at code 15, ss 105 C, 60% duty the rise after the 80 ps low phase comes 0.282 LSB (1.62 ps) early, 0.591 LSB (3.73 ps) with doubled wire: those runs fail (signoff/pending, fine_pulse_delay).
- Attempt 2, not kept: switches 1.5 and capacitors 1.2 times, drivers nfin 6 (commit fe7e4f8's line on commit 4b096cd's tree) met the check at ss 105 C (0.1916 LSB; 0.3922 doubled), but the loop bench (`signoff sim signoff/loquart.toml loop --corner C`, commit 3d3dba0's tree) missed placement, 5.219 / 7.126 / 7.530 ps at tt / ss / ff, and runts_transistors, 42.83% at ss. Cause not found; commit 4b096cd's line stays.
