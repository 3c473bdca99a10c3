# Fine bench: the fine path outlasts the bench's phase once mux16 lands its selects

- Symptom: in the CI run of `signoff run signoff/loquart.toml` (commit 9fd5947) the fine bench at ss_0p665V_105C, 105 C, wire_scale 2 printed no figure: `meas::fine_windows: window 5 (band 7) line 2 edge e2: fine path delay 2.0026e-10 is not between 0 and 200e-12`. The other runs of the doubled-wire row gave 1.3442 (ss -20 C) to 1.7612 (ff 105 C); before the landing latches the same run gave 1.3638.
- Cause: the bench spaces its input edges thalf = 200 ps apart and pairs each tap edge with the fine output's edge that follows within thalf; the landing latches and the landing clock's second combiner in mux16 added about 11 ps to the multiplexer's data delay, and the band-7 path at code 15 with doubled wire at the slow corner now takes 200.26 ps, so the pairing check refuses it (as it must: the edge could belong to the next phase).
- Fix: the pairing is by index (every node's edges are counted and their polarities checked, so the fine output's i-th edge is the tap's i-th edge's, whatever its delay); the check that refused it was a bound, now two phases (meas::fine_windows: 0 < d < 2 thalf, where the same index could belong to the edge after next), with tests of a 205 ps path that pairs and of a path over two phases that fails (tests/fine_post.test fw-7, fw-7b). The bench's phase stays 200 ps; lengthening it would have added about a quarter to the bench's run time.
