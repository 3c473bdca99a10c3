# Flow bench: 47 CPU-minutes where its aim is 20

- Symptom: the flow bench (make flow, flow/config.mk at CORE_UTILIZATION 50, PLACE_DENSITY 0.6, 2 cores) took 2817 s of CPU (`/usr/bin/time -v`) and 31 minutes of wall on the logic of commit 7b4e15b, against an aim of 20 CPU-minutes; in signoff (`signoff sim signoff/loquart.toml flow --corner tt_0p70V_25C`, commit b44b798's settings) 2910 s of CPU and 27 minutes of wall.
- Cause: detailed routing on asap7, 73% of the whole: its first iteration leaves 2285 violations (M2 end-of-line and spacing around the cells' pins: 10,547 cells, 852 DFFASRHQNx1 flops with set and reset pins, 870 tie cells) and takes 12 min 17 s of CPU; the next five take 21 more. Its CPU is about the same at 8 threads (32.7 CPU-minutes, commit e3df661) and at 2 (34.4).
- Taken (weakening nothing; the same violations at every iteration, 2285 / 197 / 113 / 12 / 1 / 1 / 0, and the same figures to the last digit as the stock run of commit e3df661): detailed routing reuses global routing's pin access (-no_pin_access), no metric reports, filler cells, IR drop analysis or GDS merge.
- Attempt, CORE_UTILIZATION 70 with PLACE_DENSITY 0.78 (`signoff sim signoff/loquart.toml flow --corner tt_0p70V_25C` on commit b403760): 2800 s of CPU, setup -0.3378 ns at slow, hold +0.0044 ns at fast; not taken.
- Attempt, one site of padding on each side of every cell (at 50%): 2591 s of CPU, but setup -0.3510 ns at slow and hold +0.0069 ns at fast, a worse design for 3.4 CPU-minutes; not taken.
- Left: fewer cells (the data flops without reset, calc_x pipelined); the cost is to be measured again on that logic (pending row bench_flow).
