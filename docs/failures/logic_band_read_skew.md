# Logic: every band's period code stored under its neighbour's band

- Symptom: in the logic bench (tests/cases/logic_tb.sv, ff table, 4.0 GHz) the band search chose band 1 with a code of 15, where band 1 holds 17.1 cells a period and band 2 15.9; printed codes per band were one band off (band 2 showed band 3's 13).
- Cause: the sequencer's write strobe to band_search was a flop (one edge late) while the code it wrote was period_encode's combinational code of that edge: each band's slot got the next band's code.
- Fix: the code is registered with the strobe (bs_code), and band 7's code joins the choice as it is read (band_search input cand), so the decision no longer waits for its store (rtl/sequencer.sv, rtl/band_search.sv).
