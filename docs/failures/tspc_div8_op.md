# tspc_div8: operating point failed with rst_n held high

- Symptom: the operating point failed at ff_0p735V_m20C with rst_n tied high.
- Cause: with the clock static and reset off, some TSPC nodes have no DC path.
- Fix: every deck with the divider starts with rst_n low (the loop and div benches do).
