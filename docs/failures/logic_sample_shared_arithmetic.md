# Logic: synthesis put the detector's sample in front of the division

- Symptom: `make sta` after the next state was worked out twice (for a
  detector sample of 0 and of 1, rtl/sequencer.sv g_nx) and selected by the
  sample with a multiplexer: the paths from early_n (clk_log's fall) to m1
  and m1g were still 45 and 46 cells deep, -1331.8 ps at SS and -221.7 ps at
  FF, while early_n's other paths were 7 to 11 cells.
- Cause: the two next states both carry d's start (the division of
  d_start.sv, once for each result of b), and synthesis shares equal
  arithmetic under a multiplexer (yosys' resource sharing: s ? f(a) : f(b)
  becomes f(s ? a : b)), so the sample moved in front of the shared
  division instead of after it.
- Fix: the select is written as an and-or, ({W{s}} & next1) | ({W{~s}} &
  next0), which the sharing does not take for a multiplexer: early_n's
  worst path became 8 cells (+85.8 ps at SS, +437.0 ps at FF). The division
  itself was written in the widths its values need (it had been int, 32
  bits) and runs as a multicycle path of two logic clocks from its frozen
  inputs (rtl/d_start.sv, sta/loquart.sdc).
- Tried on the way: the division as a two-stage pipeline without the
  multicycle path; its first stage (CPC, the products, nxt and num / 8) was
  37 cells, -351.6 ps at SS.
