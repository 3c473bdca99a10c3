# Loop: the set path follower carries the period path's limit cycle to the strobe

- Symptom: the loop bench from the model's locked state (`signoff sim signoff/loquart.toml loop --corner C`, 60 cycles at 4 GHz; docs/design.md, The loop bench) gave placement_err_ps 5.590 at tt_0p70V_25C, 6.899 at ss_0p665V_105C and 7.719 at ff_0p735V_m20C over the last 16 cycles, locked at tt and ss, not at ff. At every corner the period path's fine code swung four codes and f1 followed a code at a time.
- Cause: the tracking of decision D4 keeps the dither off the strobe only while the follower's sum of eight A spans the limit cycle; on the transistors the limit cycle spans four codes and eight or more updates, so the sum moves by about a code and the follower (3/4 of a code) moves the strobe with it.
- Attempt 1, the run above: the rows stay on signoff/pending.
- Attempt 2 (the logic only): rtl/set_follower.sv (a sum of the last 16 A, a whole code of hysteresis). In `make logic-bench` the dither cases move the set path 0 times in 200 updates (40 and 115 with the former window); after a 2% step -5.70 and -7.26 ps at worst (printed). The loop bench's lock also needs the set path held over the last 16 cycles (meas::loop_settled).
- Seen with it: from the model's set code the strobe comes late at tt: a 10-cycle transistor run with the set code at (5, 15) gave 305.5 ps against the model's 296.9 (fine line 1 at code 15 96.7 to 97.0 ps, table 92.25). Decks with the dll's loads: signoff/pending, model_fine_load.
- Open: lock_corners and placement stay on signoff/pending until the loop bench runs on this logic at the three corners.
