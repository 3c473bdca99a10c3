# Logic: the lock flag fell while steady once early passed a second flop

- Symptom: the logic bench (`make logic-bench`) with the detector's sample
  taken through two falling-edge flops (early_n, then early_s a logic clock
  later, rtl/sequencer.sv) and LOCK_WIN = 3: every lock case failed its
  check "locked fell while the input was steady" (three times a case), and
  the loss-of-reference and register cases showed "locked rose with
  strobe_en = 0" (the flag toggling while the strobe was parked).
- Cause: the second flop adds an update of loop delay to the period path's
  bang-bang tracking (three updates: the landing after clk_log's fall, the
  sample at the next fall, the second flop at the fall after). The limit
  cycle in the bench's model grew from three codes over six updates to four
  over eight, so the fine code runs four updates in one direction between
  turns; the lock flag (lock_detect: a turn among the last LOCK_WIN updates)
  with a window of three then drops in every run of four.
- Fix (rtl/loquart_ctrl.sv): LOCK_WIN = 5, a run of up to five updates
  without a turn, the model's four and one more for the transistor loop,
  whose limit cycle was about four codes over eight or more with two updates
  of delay (docs/design.md, D4) and is taken as about five over ten with
  three. The bench's lock-flag check follows the same window
  (tests/cases/logic_tb.sv, LW). Cost: the first lock two logic clocks
  later, 437 input cycles in every lock case (421 before); one coarse
  retry (64 input cycles) still fits in 512.
