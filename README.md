# Loquart

Loquart is a receive-side clock DLL for a die-to-die link, designed on ASAP7
low-threshold FinFETs (0.7 V +-5%, -20 to 105 C), as product IP. It takes
the forwarded clock of 3.0 to 5.0 GHz and delivers a strobe a quarter cycle
late, by the flash time-to-digital technique: a 16-cell NAND coarse line with
switched-MOS load bands that a TDC of 16 sense-amplifier flops reads in one
pass, two pseudo-NMOS tap multiplexers each with a 4-bit fine line, a
sense-amplifier bang-bang phase detector, pulse generators and an SR latch.
Circuits are hand-written SPICE, the logic is SystemVerilog run inside
ngspice through d_cosim, and the measurement scripts are Tcl. This is
milestone 1 of the specification: the whole DLL in transistors at the
typical corner, set and reset edges from one tap; it is pre-layout, on the
kit's predictive models.

## Block diagram

```
clk_in -> rx -> clk_rx -+-> cdc -> coarse line (16 NAND cells, bands b2..b0) -> t1..t16
                        |                                      |
                        +-> vdc (hb) -> ck_tdc --clk--> TDC (16 saff) -> q0..q15 --> logic
                        |                 |                    |
                        |                 +------clk---+  mux16 #2 (m2) -> fine line #2 (f2) -> fo2
                        |                              +-> saff phase detector (d = fo2) -> early --> logic
                        |                                   mux16 #1 (m1) -> fine line #1 (f1) -> fo1
                        |                        fo1 rise -> pulse_gen -> set  -+
                        |                        fo1 fall -> pulse_gen -> reset +-> sr_latch -> out_drv -> strobe
                        +-> tspc_div8 -> clk_log --> logic (loquart_ctrl, d_cosim): b, en, hb, m1, f1, m2, f2
```

The design's decisions (bands, fine LSB, which edges the phase detector
compares, drift tracking, the error budget) are in docs/design.md; design
failures met on the way, each with its cause and fix, in docs/failures/.

## Results

<!-- results:begin -->
(made by `make tables` after a sign-off run)
<!-- results:end -->

## Sign-off

The project needs `signoff` (installed on every machine; `signoff help`): it
runs the project's benches at the corners of the locked limits
(signoff/loquart.limits.toml, a copy of the specification's limits) and
judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every miss is on the pending list, signoff/pending, which
also lists every bench, block and fault of the specification not built yet.
The project writes no runner or judge of its own for what signoff checks.

## Use

Both commands install what they need (gnuplot for the plot) and build the
logic from source on a fresh machine with the kit in $PDK_ROOT:

    make loop   # the main job: the transistor loop at typical (4 GHz, 60 cycles);
                # prints its figures and writes docs/plots/lock_tt.png
    make test   # the tests: Tcl measurement tests, the logic's bench in Icarus,
                # then signoff run on each configuration in signoff/, and the pending list

Other targets: `make model` (the behavioural loop: XSPICE delays around the
same logic), `make fine CORNER=ss_0p665V_105C TEMP=105 WIRE=2` (the fine
bench, a longer sweep kept out of CI: about 20 minutes a run), `make bare
BENCH=line CORNER=tt_0p70V_25C` (a deck in bare ngspice with the header of
scripts/header.tcl), `make tables` (the tables above and docs/datasheet.md
from the last sign-off run), `make lint`.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one leaf block a file (rx, cdc, vdc, coarse_cell, saff, mux16, fine_line, pulse_gen, sr_latch, out_drv, tspc_div8) and the levels coarse_line, tdc and dll |
| rtl/ | the logic in SystemVerilog (loquart_ctrl, fine_ctrl, period_read) and its d_cosim bit map |
| benches/ | ngspice decks: line, loop, div (in the sign-off configuration) and fine (make fine) |
| model/ | the behavioural model's generator and its delay table |
| scripts/ | Tcl: the measurement library meas.tcl, post scripts, header, tables, plot |
| tests/ | Tcl tests (tcltest), tests/cases for inputs the project writes, tests/fixtures for outside files, tests/faults for planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design.md, failures/, the plots and the datasheet |

## Not built yet

Everything of the specification after milestone 1 is on signoff/pending,
which CI prints: the mux, duty, ripple, noise, model, agree, logic, reset and
flow benches (the fine bench is built but not yet in the sign-off
configuration); the sequencer, band search, period encode, lock and
loss-of-reference detection and register block; the four planted faults.
The loop's presets are the typical corner's, so lock and placement at the
slow and fast corners are on the list with their measured figures.
