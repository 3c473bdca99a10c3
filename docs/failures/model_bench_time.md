# model bench: the block measurements took over 4 minutes a corner

- Symptom: the model bench's block measurements took 346 / 410 / 307 s of ngspice at tt_0p70V_25C / ss_0p665V_105C / ff_0p735V_m20C in the sign-off run of commit 3f03a8d, against an aim of about 4 minutes (later 180 s for the blocks).
- Cause: every deck runs at its largest step, device evaluation nine tenths of the time (docs/failures/bench_time_step.md); the line deck, most of it, built devices no figure reads.
- Attempt 1, the line deck at 1.5 ps, reltol 3e-3, vntol 1e-5: a third less (tt 392 to 256 s), every table entry within 0.3 ps or 1%.
- Attempt 2, the line deck in one transient: 390 s against 487 s for the eight runs it replaced.
- Attempt 3 (commit fb3c7f8), only the blocks each figure reads, shorter pd and div sweeps: blocks 447 / 505 / 279 s against 586 / 586 / 480 s on commit 62c340a. Open: t_land at ss 18.219 ps against 13.414, its first landing set by how the operating point was found.
- Attempt 4 (commit fde8073), flops and divider as far as their pins reach, only written vectors kept: `signoff sim signoff/loquart.toml model --corner C -j 1` blocks 277 / 287 / 281 s, bench 303 / 314 / 308 s, against 442 / 491 / 416 and 475 / 526 / 443 s on commit 2959f75; entries within 0.001 ps but t_pd (0.030 ps).
- Attempt 5 (commits 519ea5f, 845c698), cheaper operating points: the decks 370 s of CPU against 527 s in bare ngspice at tt.
- Open: blocks 277 to 390 s against 180, the bench 303 to 463 s against 300, with the load; a 2 ps step moved t_vdc0_r 0.281 ps.
