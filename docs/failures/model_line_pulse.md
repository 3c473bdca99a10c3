# model bench: the line deck lost its pulse in band 7 at ss

- Symptom: `signoff sim signoff/loquart.toml model --corner ss_0p665V_105C` failed in band 7: "fo1 has no rise crossing after mo1's"; tap 8 reached 0.52 V of 0.665 V and fell back.
- Cause: the line deck's one input pulse was 100 ps wide, about two cells of band 7 at ss (47.5 ps): the slow cells shrank it on the way (as in docs/failures/line_lost_pulse.md for the line bench).
- Fix: band 7 runs first with a 250 ps pulse; the other bands take five cells of band 7 (at least 100 ps, at most 250 ps). A lost edge still fails the run (blk::line_delays), so no table is made from it.
