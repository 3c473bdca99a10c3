# tspc_div8: a false toggle when the reference stops

- Symptom: with the reference stopped for 30 ns (low, then high), the divider without keepers made output periods of other than eight input cycles after the stops at ss_0p665V_105C: div bench run 5, errors = 7 (bare ngspice with the corner's header). In a scratch run of rx and the divider alone at 3.0 GHz, clk_log fell 21 ns into a 30 ns stop low, and during a 30 ns stop high it fell, rose 0.18 ns later and fell again, all while the input stood still.
- Cause: a TSPC stage is dynamic: q floats while its clock is low, x (low) and y (both levels) float while it is high. The logic's clock stops with the reference and loss of reference is detected on the 100 MHz housekeeping clock, so nothing resets the divider before the nodes leak (hot, slow corner: about 20 ns).
- Fix: keepers on every dynamic node (circuits/tspc_div8.sp, header): clocked keepers where the node only changes in the other clock phase, and three-device series keepers where they must give way to a change. Run 5 of the div bench now gives 0 errors at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C. The cost: with nfin 1 in stages 2 and 3 as before, the keepers slowed clk_rx to clk_log from 56.9 to 90.0 ps at tt_0p70V_25C; with nfin 2 in every stage and 2n/2p q_b inverters it is 64.9 ps (ss_0p665V_105C 89.4 ps against 82.0, ff_0p735V_m20C 49.8 against 41.6; a div bench run at 4 GHz in bare ngspice). That delay is in the multiplexer timing rule's budget (docs/design.md, the 55 ps of the divider), which the loop bench has not been run with yet.
