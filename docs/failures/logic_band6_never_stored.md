# Logic: band search never chose band 6

- Symptom: in a design review of rtl/band_search.sv and its instance in rtl/sequencer.sv, band 6 could never win the choice: at 2.70 to 2.83 GHz at ff, where band 6 is the band with the most cells in 8..15, another band (or none) was chosen.
- Cause: band k's code is read at cnt = k + 1 and stored one edge later; the choice is made at cnt = 8, the edge at which band 6's code is written and band 7's is read. The choice saw the stored codes only (codes[6] still 0), and the instance moved the write port to band 7's candidate at that edge (wr_band = 7 while bs_cand), so band 6's write went to band 7's entry and was lost.
- Fix: band_search takes the code being written at the choosing edge into the choice and band 7's code on a port of its own (cand_code); the instance writes band 6 at its own port. Case below_ff_2p8 of the logic bench checks that the half-cell pass runs in band 6, and every case checks the band against the model's cells; mutant band6_lost (the choice without the written code) is caught by below_ff_2p8 alone (`make logic-mutations`).
