# Flow bench: 47 CPU-minutes where its aim is 20

- Symptom: the flow bench (make flow, flow/config.mk at CORE_UTILIZATION 50,
  PLACE_DENSITY 0.6, 2 cores) took 2817 s of CPU (2792 s user + system of
  the flow's make under `/usr/bin/time -v`, 25 s of the three timing
  sessions) and 31 minutes of wall on the logic of commit 7b4e15b, at a
  1-minute load of 4 to 15 on the 8 cores (other work beside it), against
  an aim of 20 CPU-minutes; in signoff (`signoff sim signoff/loquart.toml
  flow --corner tt_0p70V_25C`, commit b44b798's settings) the whole bench
  took 2910 s of CPU and 27 minutes of wall at a load of 3.4 to 7.6, the
  same figures. Stages: synthesis 69 s, floorplan 72 s,
  placement 110 s, clock tree 85 s, global routing 346 s (116 s of wall
  of it pin access), detailed routing 2063 s, final report 18 s of CPU.
- Cause: detailed routing on asap7, 73% of the whole: its first iteration
  leaves 2285 violations (M2 end-of-line keep-outs and spacing around the
  cells' pins: 10,547 cells, 852 DFFASRHQNx1 flops with set and reset pins,
  870 tie cells) and takes 12 min 17 s of CPU; the next five take 21 more.
  Its CPU is about the same at 8 threads (32.7 CPU-minutes, commit e3df661)
  and at 2 (34.4).
- Taken (weakening nothing; the run reads the same violations at every
  iteration, 2285 / 197 / 113 / 12 / 1 / 1 / 0, and the same figures to the
  last digit as the stock run of commit e3df661): detailed routing reuses
  global routing's pin access (-no_pin_access, 4 min 16 s of CPU in the
  run that computed it again), no metric reports, no filler cells, no IR
  drop analysis, no GDS merge (the final report 18 s of CPU against 52 s).
- Tried and not taken (each run once, 2 cores, on the same logic):
  CORE_UTILIZATION 70 with PLACE_DENSITY 0.78 (`signoff sim
  signoff/loquart.toml flow --corner tt_0p70V_25C` on commit b403760: 2800 s
  of CPU for the whole bench, detailed routing 2100 s, 2370 / 287 / 216 / 1 /
  0 violations, setup -0.3378 ns at slow, hold +0.0044 ns at fast); a
  padding of one site on each side of every cell (CELL_PAD_IN_SITES_GLOBAL_
  and _DETAIL_PLACEMENT 1, at 50%): pin access 14 s in place of 116 s and
  2591 s of CPU for the flow, but setup -0.3510 ns at slow and hold +0.0069
  ns at fast, so a worse design for 3.4 CPU-minutes.
- Left: fewer cells. The data flops without reset (no set and reset pins,
  no tie cell for each) and calc_x pipelined (no repair on a path that
  repair_timing cannot see through) shrink what detailed routing works
  through; the cost is to be measured again on that logic (pending row
  bench_flow).
