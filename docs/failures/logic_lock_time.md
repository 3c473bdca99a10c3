# Logic: lock time over 512 input cycles

- Symptom: in the logic bench the first cold starts locked after 437 to 501 input cycles when no search needed a retry, and failed the 512-cycle check (the specification, Lock time) at 4.8 and 5.0 GHz and wherever a search's first coarse code was off (each retry costs 8 logic clocks, 64 input cycles).
- Cause: each search step takes two logic clocks (the code lands after clk_log falls, decision D1, and the detector is sampled at the next fall, decision D5): four searches of four steps, the band sweep, the half-cell pass and the lock window leave little room. The start codes (P0 - 2, then fixed offsets) were off by a cell in band 0; a fixed-position retry for CPC cost two more searches where CPC > 7.5; the frequency check waited for four housekeeping cycles.
- Fix (rtl/sequencer.sv, rtl/lock_detect.sv): start codes from the half-cell period code and per-band offset estimates, half a cell below the estimate; CPC's neighbour probed at its end code first (one decision), and the moved-target fallback as one search; the set position computed at the edge that ends the last search; band 7's code used as it is read; the frequency window of 2 housekeeping cycles; a lock window of 3 updates. The bench's lock cases then lock after 421 input cycles, and 485 where one search retries (sweep of 3.0 to 5.0 GHz at the three tables, scratch run).
