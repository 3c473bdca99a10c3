# Fine bench with 11 cells of the line: band 6's code-0 delays moved

- Symptom: with cell 12 taken out of the fine bench (t11 carrying the next cell's dummy, tap_dummy, so that t10 still had two cells after it, and the multiplexers' input in11 at vss), both fine lines' code-0 path delays t2 to fo in band 6 read 0.048 ps lower (73.056 against 73.105 ps, line 1) and their ranges 0.048 ps higher at tt_0p70V_25C, -20 C, wire_scale 2; band 5 moved 0.012 ps, the other bands and every tau 0.005 ps or less (bare ngspice with scripts/header.tcl's header, the deck of commit ea54b37 against the same deck without cell 12, default Newton tolerances, both runs on the same time points). Over the first two windows at -20 C, wire_scale 1 (with the Newton tolerances of commit 56fdb59 on both sides), the same cut had moved nothing by more than 0.003 ps.
- Cause: not fully found. t2's own edges in that window moved by up to 0.14 ps (e3 and e5, falling), the multiplexer's output by less (its falling delay t2 to mo on e5 0.10 ps shorter), so the change reaches t2, ten cells ahead of cell 12. The supplies are ideal, so cell 12 acts on t2 through the band bits, which every cell loads and kicks: their bounce over that window's e4 and e5 (b1 0.6978 to 0.7020 V, b2 0.6955 to 0.7038 V) differs by up to 0.3 mV without cell 12. That this is the whole cause is not shown.
- Fix: cell 12 stays (commit c40628e): the saving was 26 devices of about 890, 3% of the run time, and it moved a range by more than the 0.02 ps allowed for a change of run time.
