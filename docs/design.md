# Loquart: design decisions

Each decision with its reason and the run that gives its figures. Documents
are cited by title and section: the specification (Loquart specification),
and the reference paper, All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
With Adjustable Duty Cycles (here "the reference paper").

This is milestone 1 of the specification: the whole DLL in transistors at
the typical corner, the logic through d_cosim, set and reset edges from one
tap. What is not built yet is listed in signoff/pending.

## Architecture in one paragraph

clk_in passes the receiver rx to clk_rx. clk_rx feeds the constant delay
cell cdc and the 16-cell NAND coarse line (taps t1..t16), and, through the
variable delay cell vdc (matched to cdc, plus half a cell when hb = 1), the
16 sense-amplifier flops of the TDC and the phase detector. The TDC samples
the taps carrying edge n at edge n+1: the taps whose delay lies between T/2
and T read high, so the highest high tap is the period in cells (the flash
time-to-digital conversion of the reference paper, Section II and II-E).
Two pseudo-NMOS 16:1 multiplexers pick taps: mux 1 for the strobe's set path,
mux 2 for the period path. Each feeds a 4-bit fine line. The strobe is an SR
latch set by a pulse from fine line 1's rising edge and reset by a pulse from
its falling edge (milestone 1: the output follows the input duty), driven off
the IP by out_drv on its own supply. The logic runs at clk_rx / 8 from the
TSPC divider.

## Bands: count and load sizes

Three band bits give 8 bands of switched MOS capacitor loads on each cell's
output (and a smaller share on its middle node, which trims rise against
fall). A band serves 1/(16 tau) to 1/(8 tau). The rows need, at both
temperature extremes of every process corner, a fastest band with
tau <= 25 ps at ss 105 C (f_high >= 5 GHz) and a slowest band with
tau >= 20.8 ps at ff -20 C (f_low <= 3 GHz), and adjacent bands overlapping
by 10% (tau ratio <= 1.9). The spread from ff -20 C to ss 105 C is about 1.75
in tau (line bench, real loads), so one band cannot serve the range at every
corner; 8 bands with steps of 1.1 to 1.25 in tau leave the band search a
band with 10 to 15 cells per period at every corner and frequency.

Figures: the line bench in README's table (bench line, every process corner
at -20 and 105 C, `signoff run signoff/loquart.toml`). With the real tap
load (16 saff d inputs, two multiplexer data inputs, the next cell, and the
phase detector on vdc's clock) tau is about 1.2 times what the first
stand-in load gave, so the b1 and b2 loads were shrunk until the slowest
band just clears the low end (docs/failures/line_real_load.md). tau per band
with the real loads, ps (line bench; tt from the fine bench, which measures
tau the same way):

| corner | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 |
|---|---|---|---|---|---|---|---|---|
| ss_0p665V_105C, 105 C | 21.73 | 27.05 | 28.88 | 34.39 | 34.62 | 40.19 | 41.93 | 47.54 |
| tt_0p70V_25C | 15.75 | 19.27 | 20.63 | 24.26 | 25.00 | 28.70 | 30.00 | 33.73 |
| ff_0p735V_m20C, -20 C | 12.07 | 14.60 | 15.71 | 18.32 | 19.40 | 22.07 | 23.15 | 25.83 |

Band 0 at ss 105 C gives f_high 5.75 GHz and band 7 at ff -20 C f_low
2.42 GHz; adjacent bands differ by at most 1.25 in tau. The steps alternate
(b0 is the largest unit, b1 a small one), and bands 3 and 4 are within 0.3 ps
of each other at ss 105 C; with the wire load doubled band 3 is the slower
there (46.6 against 44.3 ps, fine bench), so the band search of milestone 2
must take the bands in measured order, not code order.

The half-cell load of vdc (hb = 1) adds 6.1 to 16.1 ps over bands 0 to 7 at
tt (a cell bench of vdc, rising edge): -22% of tau/2 in band 0, -18% in
band 1 and within -13% above. Band 0 misses the 20% aim; it is open for the
period encode's half-cell pass in milestone 2.

At 4 GHz, typical corner, the band search's rule (most cells, at most 16)
would take band 0 (250 / 15.75 = 15.9 cells), which leaves the set path no
room on the 16-cell line; the preset is band 1, 13 cells a period.

## Fine line: LSB and coverage

Four binary-weighted switched loads on two inverter nodes that switch in
opposite directions, so each edge sees one rising and one falling loaded
node and rise and fall stay within 0.5 ps at tt. Range (code 15 less code 0)
44.4 ps at tt, LSB 2.97 ps, DNL 0.88 to 1.22 LSB (fine line alone into its
real load; figures in circuits/fine_line.sp's header). The range must exceed
one coarse cell in every band, behind its multiplexer, at every corner (row
fine_covers_cell). In band 1 one cell is 6.5 LSB, so the logic takes CPC = 6
fine codes for one cell when it steps the coarse code (the step then moves
the delay by +1.5 LSB instead of +1). Behind its multiplexer, least over
bands and both lines (band 7, fine line 1 each time), the range covers one
cell 1.36 times at tt, 1.26 times at ss 105 C, and 1.04 times at ss 105 C
with the wire load doubled (make fine; the fine bench is not in CI yet, and
its other corners are not run: signoff/pending).

## Which edges the phase detector compares, and why

Only a path whose delay is a whole number of periods can be compared with an
input edge: any other comparison holds the offset as an unknown. So the
phase detector compares the rising edge of the period path (mux 2, fine
line 2, code (m2, f)) launched by input edge n with input edge n+1 as the
TDC sees it, through vdc:

    t_cdc + line(m2) + t_mux + t_fine(f) + t_pd = T + t_vdc

with t_vdc = t_cdc (+ tau/2 when hb = 1) by the cdc/vdc match, so the loop
settles where line(m2) + t_mux + t_fine(f) = T (+ tau/2): the same reference
as the TDC's period code, with no receiver delay in it (rx feeds both sides).
Rising edges only, so the input duty does not enter.

The set path runs DK cells and DF fine codes from the period path: mux 1 at
m1 = m2 + DK and fine line 1 at f + DF, with a carry into m1 when f + DF
leaves 0..15 (CPC codes for one cell). The strobe then rises at

    t_rx + t_cdc + line(m2) + DK*tau + t_mux + t_fine(f + DF) + t_set + t_drv
      = T + (t_vdc - t_cdc) + DK*tau + DF*lsb + t_rx + t_cdc + t_set + t_drv

after the input pin, and the logic chooses DK and DF so that this is T/4
modulo T:

    DK*tau + DF*lsb = T/4 - (t_rx + t_cdc + t_set + t_drv) - (t_vdc - t_cdc)   (mod T)

This is the period equation of the reference paper (Section II, equation
(1)) with the insertion delay subtracted. In this milestone DK = -1 and
DF = -2 are presets, from the block delays of the loop bench at the typical
corner (t_rx 10.7 ps, t_cdc 23.4 ps, t_set + t_drv 44.1 ps, hb = 1 so
t_vdc - t_cdc = 8.3 ps); in milestone 2 the sequencer computes them from the
period code and the measured insertion delay at each corner.

## Drift without disturbing the strobe

The loop tracks on the period path alone; the strobe's path follows with the
same fine code, so every correction moves the strobe by one fine step
(2.97 ps at tt), never by more: no pulse shrinks by more than an LSB. A fine
overflow steps both coarse codes and puts the fine code back by CPC codes;
the step is applied only when the multiplexer timing rule allows (reference
paper, Section II-D: the select change lands while the old and the new tap
stand at the same level). The logic reads that from the TDC word of the last
cycle: the TDC shows every tap's level at its sampling instant, and the
select change lands some 60 ps later (divider 55 ps to clk_log, the logic's
clock-to-output and the multiplexer's decoder, less the 32 ps of vdc), when
every edge has moved about three cells on. So the rule reads
q[m - RULE_SHIFT] == q[m' - RULE_SHIFT] with RULE_SHIFT = 3 (band 1 at the
typical corner, a preset). With RULE_SHIFT = 0 the loop bench's first run
held its coarse step for good: the pair of taps straddled the falling edge
at the sampling instant, but not when the change landed (docs/failures).
The margin itself is the mux bench's figure (row mux_rule, pending).

The fine code of a coarse step lands before the select change: the fine
line's switches follow the logic's bridge at once, the multiplexer's
decoder some 25 ps later. An edge that passes in between takes the new fine
code with the old tap, 14 ps early in band 1: the loop bench's coarse step
shortened one strobe pulse to 46.4% of the period (limit 45%, typical
corner). Landing the fine code with the select (a matched delay on the fine
code's path, or the fine change one update later) is open for the mux bench.

The bang-bang loop updates once per logic clock (every 8 input cycles) with
one update of delay (the phase detector's output is taken at the edge that
applies the code, EARLY_STAGES = 0), so in lock the fine code dithers
between two neighbours. A flop in front (EARLY_STAGES = 1) would make the
delay two updates and the dither three codes.

## Milestone 4: the reset edge at 3T/4

In milestone 4 mux 2 and fine line 2 place the reset edge half a period
after the set edge, from the period code, so the period path no longer has a
multiplexer of its own. The plan, open for that milestone:

- calibration (fine binary search) runs on mux 2 as the period path while the
  strobe is parked low, as now; it fixes line(m2, f) = T;
- the reset code is then the set code plus T/2 from the period code
  (equations (2) to (6) of the reference paper with DCS for 50%), and mux 2
  moves to it at a coarse step that keeps the multiplexer timing rule;
- drift is then tracked on the set path itself: the phase detector's data
  input moves to fine line 1 and its clock to the tap that the period code
  puts a whole number of cells after the strobe's target, so that the
  compared path is again a whole number of periods plus a tap delay that the
  TDC measures. Its error terms are the tap's quantisation (resolved by the
  fine code's offset, computed in fine units) and the tap's own load.

The alternative, time-sharing mux 2 between the reset code and the period
code each cycle, costs two select changes a cycle, each under the timing
rule; it is kept as the fallback.

## Error budget against the 6 ps placement row (milestone 1, typical)

| term | size at tt | how it is bounded |
|---|---|---|
| fine dither in lock | +-1.5 ps (one LSB peak to peak) | bang-bang with one update of delay |
| quantisation of DK*tau + DF*lsb | up to LSB/2 = 1.5 ps | DK in cells and DF in fine codes |
| insertion outside the loop: t_rx + t_cdc + t_set + t_drv | about 78 ps, of which its drift with supply and temperature after calibration | measured once by the sequencer (milestone 2); its drift is not tracked by the loop |
| phase detector decision offset | +1.8 to +2.8 ps (saff, tt) | part of the preset; mismatch (15 mV) not run yet |
| cdc against vdc | within 0.1 ps (tt, cell bench) | matched cells with matched loads |
| mux 1 against mux 2, fine line 1 against 2 | about 1 ps (code-dependent delay, rise/fall) | identical cells; the duty bench with mismatch is pending |

The presets serve the typical corner only; the measured figure of the loop
bench is in README's table. Meeting 6 ps at every corner needs DK and DF
computed from the period code and the insertion delay measured at start-up
(milestone 2).

## The model bench: scenarios and counts

The model bench (bench model, `tclsh model/model_bench.tcl`, in a sign-off
run or as `make model` in bare ngspice) makes the model's figures at each
corner from that corner's own block delays; no delay is typed in.

Block delays. Eleven short transistor runs, one at a time, each in its own
folder: the line deck (model/decks/line.sp) once per band, with the real tap
loads of benches/line.sp (the 16-saff TDC on vdc's clock, both multiplexers
with their fine lines, the phase detector on fine line 2, the pulse
generators' input gates on fine line 1, the divider on clk_rx), one input
pulse, gives the receiver, cdc, tau of the band (cells 1 to 8), vdc with
hb = 0, what hb = 1 adds (a vdc pair on a second receiver), both
multiplexers and both fine lines at two codes a band, rise and fall apart;
each fine line is measured at codes 0, 2, 5, 7, 8, 10, 13 and 15 over the
eight runs and interpolated in between. The strobe deck gives fine line 1
to the pin through the pulse generators, the SR latch and out_drv (set and
reset), the pulse widths and the pulse generators' own delays. The pd deck
gives the detector's decision point by a vernier (the data edge moves 0.5 ps
a cycle against the clock) and the saff's clock-to-output from a second
saff on the same clock. The div deck gives clk_rx to clk_log at 4 GHz. The
equations are in model/blockmeas.tcl, with known-answer tests in
tests/model.test. The logic's clock-to-output is read from the kit's Liberty
for the corner's process (asap7sc7p5t_SEQ_RVT_{SS,TT,FF}_nldm_220123.lib under
$FLOW_HOME/platforms/asap7/lib/NLDM, cell DFFHQNx1_ASAP7_75t_R, CLK to QN,
cell_rise and cell_fall at 5 ps input transition and 0.72 and 1.44 fF: the
mean of the four values, 48.7 ps at TT, 72.9 ps at SS, 34.7 ps at FF,
read in the model bench's runs; the decision on the co-simulation delay
quotes about 69 to 77 ps at SS and 34 to 37 ps at FF, this cell's first
table row). The
transistor loop's co-simulation takes scripts/logic_tcq.tcl's figures,
another cell and table point of the same Liberty set (DFFHQNx1_ASAP7_75t_L
at 20 ps and 2.88 fF: 51, 71 and 38 ps); the two are not one source yet. The
table is the run folder's delays.tcl; model/gen_beh.tcl builds the model
from it (its header lists each block's equation).

What the model stands in for, where the circuits are not built yet (or not
yet in the dll): the select and fine-code landing flops (the select, a Gray
code, lands a saff clock-to-output after the multiplexer's rising edge, the
fine code once the edge has left every code's output, both only while
clk_log is low; the multiplexer decodes Gray in two levels keyed on the
select's bit pairs, so that a change of one bit never passes a third tap),
the detector's data and clock selects (no delay of their own: their matched
dummies cancel them), the strobe feedback through receiver and cdc replicas
(their delays are the measured receiver's and cdc's), taken from the SR
latch's output before the park gate, and the park gate between the latch
and out_drv: the latch's output ANDed with strobe_en as taken at the latch's
falling edge, so that it opens and closes in a low phase only, and cleared
at once while the logic's lor stands (a stopped input leaves no falling
edge); it has no delay of its own in the model, so the driver (t_set -
t_setq of the table) is all that lies after the feedback point. The logic is the shipped cold start (make model-rtl
compiles rtl/ with the module's own parameters; make rtl's build is the
transistor loop's preset start), through d_cosim with the kit's flop
clock-to-output as its delay; its register bus inputs are ports of the
model, at 0 V but for the band change's writes.

Scenarios. Each run starts with rst_n low, releases it at 1 ns with the
input still at rest, and starts the input at 2 ns: that first rising edge is
reference valid. The input has 1 ps edges and 50% duty; clk_hk runs at
100 MHz (rising edges at 2.5 ns + 10 ns k).

| run | input |
|---|---|
| cold_3p0 | 700 cycles at 3.0 GHz |
| cold_5p0 | 900 cycles at 5.0 GHz, then 900 at 3.0 GHz; the band change by soft reset (below) |
| cold_4p0 | 700 cycles at 4.0 GHz, the input held low for 150 ns after a complete cycle (the stop), then 400 cycles at 4.0 GHz (the return) |
| below_2p0 | 600 cycles at 2.0 GHz |

The band change. The logic recalibrates only from reset (the header of
rtl/sequencer.sv: in tracking the codes follow the input, a loss of
reference keeps them), so a band change is the host's sequence: it writes
soft_rst = 1 (register 0, bit 0, over the register bus on clk_hk) at the
last clk_hk edge 60 ns or more before it changes the input from 5.0 to
3.0 GHz, which parks the strobe and holds the logic in reset, and writes
soft_rst = 0 at the fifth clk_hk edge after the step; the logic then
calibrates at 3.0 GHz with the strobe parked. 3.0 GHz needs 16 cells of at
least 20.8 ps, which the bands taken at 5.0 GHz do not have at tt (band 0,
15.8 ps) and ff, so the calibration picks a slower band; at ss band 0
(21.7 ps) serves both. The bench prints the band before and after. (With
20 ns between the write and the step the register crossing, 39 ns at tt,
parked the strobe only after the step, and it ran 9 ns at 3.0 GHz on
5.0 GHz codes.) A stop with the input held high is not run (the strobe
would be high when its reset pulses stop: the park gate stops set pulses
only). A frequency step without the host's soft reset is tracked by the
logic in its band, with the strobe running; it is not one of the row's
cases.

Counts (model/modelfig.tcl, each with its equation and tests):

- lock_cycles: in each cold start, the input rising edges from reference
  valid to the locked flag's last rise within the cold start (700 cycles at
  3.0 and 4.0 GHz, up to the soft reset at 5.0 GHz), the flag not falling
  again in it; the worst of 3.0, 4.0 and 5.0 GHz.
- lor_flag_hk_cycles: run cold_4p0, the rising clk_hk edges after the last
  input edge (the fall of cycle 700) up to and including the lor flag's rise.
- lor_parked_low: run cold_4p0, 1 when the strobe is low at the flag, makes
  no edge from the flag until the reference returns, and no high pulse ending
  from two periods before the stop to the flag is under 45% of a period.
- relock_cycles: run cold_4p0, the input rises from the first returning
  edge to the locked flag's last rise (not falling again before the end).
- edge_errors: over cold_3p0, cold_5p0 and cold_4p0. While strobe_en is 1
  (a segment), from the strobe's first rise on, each input rise opens a
  window of one local input period, starting a quarter period before the
  strobe's offset from its input edge, which must hold one strobe rise and
  one fall (the offset follows the strobe from window to window, so that
  tracking is no error). The strobe's path is longer than a period, so after
  the input's last rise before a stop (or the run's end) up to three more
  windows go on at the last period until one holds no edge. The window in
  which strobe_en falls may hold one pulse or none (the park gate passed its
  set pulse or stopped it). After a segment's last window, until the
  strobe's first rise in the next segment, every strobe rise is an error and
  every fall but the one that ends a pulse the strobe was in. So the parked
  stretches (calibration, band change, loss of reference) count every edge
  that the park should have stopped, and none that it stopped by design.
- min_pulse_pct: over the same runs, the shortest strobe pulse, high or low,
  after its first rise, in percent of the input period at the pulse (the
  median of the three input intervals around it), leaving out the low
  phases that a park holds and pulses after the input's last rise.
- below_range_flag: run below_2p0, 1 when cal_fail rises and stays up and
  the strobe never rises.

The bench also prints, as notes, each cold start's lock and band, the
band before and after the step, each run's edge errors and shortest pulse,
and the model's simulated forwarded cycles per second.

Figures (bench model, `signoff sim signoff/loquart.toml model --corner C`,
at each corner C, on commit 2979ecf's model with the shipped logic; the notes
of each run give the rest):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles (3.0 / 4.0 / 5.0 GHz) | 481 (417 / 481 / 481) | 417 (417 / 417 / 417) | 417 (417 / 417 / 417) | at most 512 |
| lor_flag_hk_cycles | 4 | 4 | 4 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 53 | 53 | 53 | at most 128 |
| min_pulse_pct | 48.37 | 49.5 | 47.22 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| band at 5.0 GHz, then after the band change at 3.0 GHz | 000, 010 | 000, 000 | 000, 101 | |
| relock after the soft reset at 3.0 GHz, cycles | 459 | 459 | 459 | |
| placement error over the last 64 cycles of each cold start, 3.0 / 4.0 / 5.0 GHz, ps | +0.5 / +0.3 / -0.5 | +3.5 / +3.4 / +5.7 | +0.2 / -1.0 / -1.0 | (placement_err is the transistor loop's row) |
| block measurements, s of ngspice | 256 | 283 | 310 | |
| model, forwarded cycles a second (4200 cycles) | 134 | 194 | 183 | |

The model runs some 2000 to 5000 times faster than the transistor loop
(about 60 cycles in 15 minutes, 0.07 cycles a second); the whole bench took
5 to 6 minutes a corner on the shared machine. The lock time is a whole
number of input cycles a logic clock apart (417 or 481 input cycles, 52 or
60 logic clocks); why the 4.0 and 5.0 GHz starts at tt take 8 logic clocks
more was not looked into.

The lock transient of the three cold starts at tt is
docs/plots/model_lock_tt.png (`make model-plot`: the bench in bare ngspice at
tt_0p70V_25C, then scripts/plot_model.tcl): the period path's fine code
through the calibration's searches, the placement error once the strobe is
enabled, and strobe_en and the lock flag.
