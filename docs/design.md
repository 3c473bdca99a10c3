# Loquart: design decisions

Each decision with its reason and the run that gives its figures. Documents
are cited by title and section: the specification (Loquart specification),
and the reference paper, All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
With Adjustable Duty Cycles (here "the reference paper").

Milestone 1 of the specification (the whole DLL in transistors at the
typical corner, the logic through d_cosim, set and reset edges from one tap)
is built. The decisions of milestone 2 follow in the next section; each says
what of it is built and what is not, and signoff/pending lists every part not
built yet.

## Milestone 2: decisions before the logic

Seven decisions, each with its numbers. Windows and delays are from the band
table below (line bench) and the block figures in the circuits' headers; the
figures of what is built are in the benches named, and what is not built is
on signoff/pending.

### D1. The multiplexer timing rule, timed by the multiplexer's own edge

The reference paper (Section II-D) lands a select update on the
multiplexer's own output edge, so that it falls while the old and the new
tap stand at the same level. Milestone 1 predicted the taps' levels from last
cycle's TDC word shifted by RULE_SHIFT cells; an estimate over tt, ss, ff and
every band serving 3 to 5 GHz found that a fixed landing time after the
divider is wrong for a large share of steps (about 29% landing under an edge,
14% refused although the taps agree, 10% allowed under an edge). Decision:

- the codes land on the path's own edge: landing latches in the circuits
  load the logic's select code on the multiplexer's output edge and the fine
  code on the fine line's output edge, so each change falls in the phase that
  the edge has just opened, every cycle, at every band and corner, and no
  step is ever held;
- one decision sets the landing cycle of both codes: mux16's enable flop
  takes clk_log at its output's fall, and the fine code's landing enable is
  mux16's (its output fen, high from the edge the select lands on), so the
  fine code lands on the fine output's edge of that same input cycle
  (docs/failures/fine_land_cycle_early.md: with an enable flop of its own on
  the fine output, a clk_log fall between the two outputs' falls landed the
  fine code one cycle before the select);
- a guard keeps a stopped output from stopping the landing: the landing
  clock is a copy of the multiplexer's output, so a select on a tap with no
  edges would hold until reset; when the output has not risen in a whole low
  phase of clk_log, the landing latches of both codes are open for the next
  low phase (mux16's frc), in which the logic's codes are stable;
- they load only while clk_log is low. The logic changes its code outputs
  only at clk_log's rising edge, from flops, so a code has been stable for
  half a logic period (four input cycles) before it can land, and the enable
  falling at clk_log's rise is harmless: by then the landed code equals the
  logic's. The order "enable falls before a code moves" is a timing
  constraint whose margin is the logic's clock-to-output (34 to 77 ps over
  the kit's flops at FF and SS) less one inverter.

The window, measured from tap m's edge: a step up (m to m+1) must land after
tap m+1's edge, tau later; a step down (m to m-1) must land before tap m-1
leaves the level, pulse - tau later, with the shortest input pulse of the row
(40% of max(8 tau, 200 ps)):

| corner, temperature | band 0 window | band 7 window |
|---|---|---|
| ss_0p665V_105C, 105 C | 21.7 .. 58.3 ps | 47.5 .. 104.5 ps |
| tt_0p70V_25C | 15.8 .. 64.3 ps | 33.7 .. 74.3 ps |
| ff_0p735V_m20C, -20 C | 12.1 .. 68.0 ps | 25.8 .. 56.8 ps |

The multiplexer's data delay (19 to 35 ps) already sits inside the window, so
what the landing may add is small: at ss band 0 about 23 to 37 ps in all for
the flop and the select's way to the section. Milestone 1's decoder needs 23
to 58 ps from a select bit to the output, so a landing register in front of
the decoder lands too late at ss. The landing hardware is therefore sized to
its window by the mux bench (row mux_rule), which measures the margin as the
row defines it at both temperature ends of every corner, with skewed select
bits; the circuit and its figures are in its header and in README's table.

### D2. No glitch on a select or fine-code change

A 7 to 8 change flipped all four binary select bits; with 25 ps of skew
between them (real drivers of about 90 and 230 fins) the multiplexer made a
23 ps runt at tt. Decision: Gray-ordered selects. mux16 selects in<k> at
{s3,s2,s1,s0} = k ^ (k >> 1), and the logic puts out m1 and m2 in Gray, so a
step of one tap flips one select bit: one NOR of the decoder falls and its
neighbour rises, and no third tap is ever selected (circuits/mux16.sp; the
change is wiring only, no device or size moved). The fine code lands with the
select, on the fine line's own edge in the same input cycle (D1), so the next
edge through the path sees both new codes: fine_land has no enable of its
own but takes mux16's fen, which rises on the multiplexer output's edge that
lands the select; the fine output's next rising edge is that same input
edge, one fine-line delay (23 to 117 ps, less than a period) later.
Milestone 1 landed the fine code about 25 ps before the select, which cut one
pulse to 46.4% at tt; an enable flop of its own in fine_land landed it one
input cycle early when clk_log fell between the two outputs' falls
(docs/failures/fine_land_cycle_early.md).

### D3. The insertion delay, measured by the IP

The quarter is T/4 at the pins, so the set path must run
t_rx + t_cdc + line + t_mux + t_fine + t_set + t_drv = T/4 (mod T), and the
insertion t_rx + t_cdc + t_set + t_drv (about 78 ps at tt) must be measured,
not preset. A phase detector can only null a path that is a whole number of
periods, so the measurement uses three alignments with the fine binary
search, each on the same bang-bang detector, and two selects in front of it
(pd_dsel for its data, pd_csel for its clock), each with a matched dummy on
the other input so that the selects' delays cancel:

1. period path: data fine line 2, clock vdc(clk_rx) with hb = 0. The search
   finds (m2, f2) with the period path one period long; A = m2*CPC + f2.
2. CPC (fine codes a cell, per band): step 1 at two adjacent coarse codes;
   CPC is the difference of the fine codes. One cell is about 4.6 LSB in band
   0 at ff and about 12 LSB in band 7 at ss, so a constant CPC is wrong by up
   to a factor of 2.
3. the period in fine codes: data fine line 2 from edge n, clock fine line 1
   from edge n+1, with m1 = 0 and f1 = 0: the two paths are the same circuit,
   so the multiplexer and fine-line offsets (about 44 ps at tt, the part that
   the coarse TDC cannot see) cancel, and T_lsb = m2*CPC + f2 at the null.
4. the set path: data the strobe path fed back through a receiver and a
   replica of vdc (hb = 0) with ck_tdc's load, taken from the latch through a
   replica of the park gate and the output driver (D7), so that the pin stays
   parked; clock vdc(clk_rx). The receiver is rx's two inverters with the
   first resized for the strobe's edge, which is slower than the forwarded
   clock's at ss and faster at ff (circuits/strobe_fb.sp: a copy of rx
   there read the strobe 3.1 ps early at ss_0p665V_105C,
   docs/failures/loop_insert_placement_ss.md). The search finds B = m1*CPC + f1
   with the whole strobe path one period long from the pin's edge n to edge
   n+1, or two periods long, to edge n+2, where one period would leave the
   line under a cell (at ss 5.0 GHz the strobe path is longer than the
   period: docs/failures/logic_insertion_edge.md).

Then X = B - 3*T_lsb/4 (plus T_lsb while negative) is the set path's
position: the strobe stands T/4 after the input pin, with the receiver and
vdc replicas' mismatch, the detector's offset and the quantisation of X as
its error terms (budget below). The selects cancel only where both take the
same time into the detector's pins for either input: pd_sel's output NAND
is symmetric and its dummy sits on the clock side (circuits/pd_sel.sp), so
that the decision point behind the selects is the saff's own, which the
logic takes off (PD_OFF_8). The logic computes it; the set codes are
never taken from a table. Built now: the logic's sequence, in rtl/; and in
the dll (circuits/dll.sp) the two selects (circuits/pd_sel.sp: the data
select takes fo2 or strobe_fb's output, the clock select ck_tdc or fo1,
each fine line driving one select input so that their loads stay equal) and
the feedback path (circuits/strobe_fb.sp, a level of the replicas, on the
latch's q). The loop bench's transistor run starts from the state that the
model's calibration has at the same corner just before step 4, and runs
step 4, X, the unpark and the tracking on the transistors (The loop bench,
below); steps 1 to 3 run in the model, built from the corner's block
measurements.

### D4. Tracking, and what it compares in milestone 4

Tracking runs the bang-bang search on the period path (D3, step 1) one fine
step an update, with the coarse step on overflow and underflow landed by D1.
The set path is derived from the tracked period path, X scaled with A
(first order), and changed only when the derived code moves by a whole code
(decimated): the strobe path is about 1.25 T of active delay, a scratch run
gave -1.35% of delay for +10 mV (about 4 ps peak to peak for 10 mV), and one
more LSB of dither on the strobe would put the supply-jitter row (6 ps) out
of reach. The error term of this scheme is the drift of the insertion delay
after calibration, which the period path does not see.

The set path follower (rtl/set_follower.sv, its equation in its header)
derives t = (n + 1/4) (S - S_cal) / 16 codes, S the running sum of the
period path's last 16 codes A = m2 CPC + f2, S_cal the same sum taken at the
first lock (16 updates into tracking, with locked = 1), n = nt + d_per, and
steps the set path by one code when t - e leaves -1 .. +1, e its steps since
the first lock: a hysteresis of a whole code. The numbers: on the
transistor loop the period path's limit cycle spans about four codes over
eight or more updates (docs/failures/loop_follower_dither.md); a window of
16 updates holds two such cycles, so its mean does not move at all for a
cycle of 8 updates and moves by at most 0.75 codes peak to peak for one of
5 codes over 10 (0.25 for 3 over 6), which times 1.25 (n = 1) stays inside
the whole code. The former follower (8 updates, a step at 3/4 of a code,
half a code of hysteresis) moved the strobe with the limit cycle. The logic
bench's dither cases (`make logic-bench`: tt 4.0 GHz and ss 5.0 GHz with the
detector's decisions one and two logic clocks late from the start of
tracking, so that the period path's limit cycle spans 5 codes over 10
updates and 7 codes over 14) move the set path 0 times in 200 updates; the
same bench with the former window and threshold (a scratch build, not
committed) moved it 40 and 115 times. A drift still moves it: +2% of period
at tt 4.0 GHz moves the set path one code 135 input cycles after the step
(the first-order rule asks 1.43 codes) and -2% at ff 4.0 GHz three codes
after 55 cycles (the rule asks 1.72: the period path's limit-cycle mean
moved by two codes for a shift of 1.38, and the first-lock sum holds part of
the cycle's ripple); the placement after the step, printed and not judged,
is -5.70 and -7.26 ps at worst. The price is a residual of up to a whole
code between the set path and its derived position (3/4 before) and a lag
of about 16 updates, 128 input cycles, to a step; the ramp cases' worst
placement during the ramps, printed and not judged, moved from -6.15,
-7.89, -12.55 and -12.93 ps to +7.32, -8.09, -14.13 and -13.13 ps (tt 3.2,
tt 4.4, ss 4.0, ss 5.0 GHz).

The period path's loop delay stays two updates: a code set at clk_log's
rise e lands only after its fall e + 1/2 (D1: the code has been stable for
half a logic clock when it lands), and the first decision on it that can be
sampled without a race is at the next fall, e + 3/2 (D5: at clk_log's rise
the detector's output moves a few ps after the edge, and flops that took it
there could disagree). Cutting an update would need the codes to land in
the high phase, a change of the landing circuits' enable (mux16, fine_land)
that also gives up the half clock of settling behind a clock-to-output of
up to 77 ps at SS. So the limit cycle stays as it is: three codes over six
updates in the logic bench's model, about four over eight or more on the
transistors.

Milestone 4 moves the reset edge to mux 2 at 3T/4, and then no path of a
whole period is left among the two strobe multiplexers: both carry strobe
edges (T/4 and 3T/4), and every pair of them is T/2 apart, which a
bang-bang detector cannot null. The options weighed: the detector's clock
from a tap a whole number of cells after the strobe's target (needs a third
tap selector); time-sharing mux 2 between the reset code and the period
code (moves the reset edge on the shared cycles); comparing the strobe with
the input (a quarter apart).

Decision (taken; built with milestone 4): in milestone 4 the detector
tracks a third tap multiplexer with its own fine line, which carries the
period path and is the master: the bang-bang search of D3, step 1, and the
tracking above run on its code. Mux 1 (the set edge, T/4) and mux 2 (the
reset edge, 3T/4) are slaves of that code, each derived from it as the set
path is derived from the period path now, and changed by whole codes under
the multiplexer timing rule (D1). The specification's two multiplexers are
the strobe's two paths; the third is the detector's reference path, the
role that mux 2 and fine line 2 carry in milestones 1 to 3. Its costs, in
figures of runs:

- One more multiplexer input on every tap: the data nmos of nfin 2, so a
  tap's gate load grows from 12 fins (the next cell's input nmos 3 + pmos
  2, a saff d pin 3, two multiplexer inputs 2 + 2) to 14, and the third
  fine line's output carries the dll's 22 fins of gate as the other two.
- tau per band, the line bench with a third mux16 on every tap (`make
  line-mux3 CORNER=C TEMP=105`, a scratch copy of benches/line.sp that the
  target makes: mux 2's instance line copied on its own supply, selecting
  the same tap t9, a fine line at code 7 behind it) against the line bench
  as committed (`signoff sim signoff/loquart.toml line --corner C`, its 105
  C run), ps, bands 0 .. 7:

| corner, 105 C | run | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | f_high_ghz |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665V_105C | line bench | 21.889 | 27.198 | 29.009 | 34.537 | 34.686 | 40.331 | 42.085 | 47.578 | 5.7105 |
| ss_0p665V_105C | third mux16 | 22.705 | 28.023 | 29.829 | 35.368 | 35.493 | 41.148 | 42.889 | 48.396 | 5.5054 |
| tt_0p70V_25C | line bench | 16.954 | 20.946 | 22.462 | 26.623 | 27.486 | 31.746 | 33.204 | 37.356 | 7.3729 |
| tt_0p70V_25C | third mux16 | 17.649 | 21.649 | 23.165 | 27.334 | 28.175 | 32.441 | 33.901 | 38.050 | 7.0827 |

  The third input adds 0.80 to 0.83 ps to every cell at ss (band 0 +3.7%,
  band 7 +1.7%) and 0.69 to 0.71 ps at tt: a constant, the load of one more gate
  on each tap.

- range_high at ss_0p665V_105C, 105 C (the row's worst case): 5.7105 GHz with two
  multiplexers (the line bench as committed; 5.7397 GHz in README's table,
  before t16 carried its next cell's load), 5.5054 GHz with three: the
  margin to the limit of 5.0 GHz falls from 14.2% to 10.1%.
- Power of the third path (its mux16 and fine line, on their own supply in
  the same runs): mean supply current over
  the run 28.25 uA at tt (105 C) and 22.29 uA at ss (105 C); static, with
  the selected tap standing high (the pseudo-NMOS section pulled down)
  19.13 / 14.46 uA, standing low 1.46 / 1.41 uA; the tap high 50.5 / 49.7%
  of the run. At 4 GHz and 50% duty, P = vdd ((I_hi + I_lo) / 2 + Q 8e9),
  with Q = (I_mean - (h I_hi + (1 - h) I_lo)) T_run / 24 the charge an edge
  (24 edges at the tap over the 9.9 ns run, h the tap's high share): 48.5
  uW at tt (7.2 static, 41.3 dynamic) and 36.9 uW at ss, an estimate from
  the bench's currents, not a run at 4 GHz. Against the core's 0.3424 mW
  at tt_0p70V_25C (loop bench, the power row; 0.2791 mW at ss) that is
  about 14% more, some 0.39 mW against the limit of 2 mW and the stretch
  row's 1.2 mW.

The row tracking_milestone4 leaves signoff/pending with this decision; the
third multiplexer, its fine line and the slaved codes are milestone 4's
work and are not built yet.

### D5. Timing between the analog blocks and the logic

The phase detector's output moves 1.7 to 2.7 ps after clk_log at tt, and
every code flop sampled it directly. Decision: the logic samples early on
clk_log's falling edge (four input cycles from the detector's decision), and
the TDC word through a two-flop synchroniser on clk_log. The logic's
clock-to-output in co-simulation is the kit's flop at the corner, not one
number: the model bench's dff deck simulates DFFHQNx1_ASAP7_75t_R from the
kit's cell netlist at the corner's process, supply and temperature (CLK to
QN, the mean of rise and fall: 45.3 ps at tt_0p70V_25C, 63.2 ps at
ss_0p665V_105C, 33.3 ps at ff_0p735V_m20C; the Liberty's own corners,
SS 0.63 V 100 C and FF 0.77 V 0 C, gave about 69 to 77 and 34 to 37 ps).

### D6. Period encode and bands

The period code is the end of the first run of ones from tap 1, with a bubble
filter: the highest set bit read 16 once the line held 1.5 periods, which
happens in any band under about 10.7 cells a period. The half-cell pass reads
the TDC with hb = 0 and with hb = 1 and forms a code in half cells. The
phase-detector alignments run with hb = 0, so the tracked reference carries no
half-cell delay (in milestone 1 it did: 8.3 ps at tt, 18% off tau/2). The
band search takes the bands by their measured codes, not in code order,
because bands 3 and 4 are 0.2 ps apart at ss and swap with doubled wire.
vdc's half cell is met: with hb = 1 it adds tau/2 of the selected band within
-3.7% .. +3.1% in every band 0..7 at tt_0p70V_25C, ss_0p665V_105C and
ff_0p735V_m20C (rising edge, the timed one: t_hb_r against tau_r/2 of the
model bench's block measurements, `signoff sim signoff/loquart.toml model
--corner C` at each of the three corners; figures per band in vdc's header),
with its hb = 0 delay unchanged (23.993 / 32.097 / 19.150 ps at tt / ss / ff,
cdc 0.21 / 0.24 / 0.15 ps after it). The falling edge, which only starts the
flops' precharge, gets 10 to 31% less than tau/2. With these sizes the line
bench (`signoff sim signoff/loquart.toml line --corner C`, each of the three
corners) meets range_low, range_high and band_overlap with the worst figures
of README's table (2.42 GHz at ff -20 C, 5.7397 GHz and 75.643% at ss
105 C). Not run: the half cell with doubled wire. Not done yet: bands
monotone with 3% steps (on signoff/pending).

### D7. Parking and clock stop

The strobe parks low through reset, calibration, calibration failure and loss
of reference by a gate in the circuits, driven by the logic's strobe_en
through a transistor driver. The gate sits between the SR latch and the
output driver (an AND of the latch output and a retimed enable), and the
enable is retimed by a flop on the latch output's falling edge: it moves only
just after the latch has fallen, so the gate opens and closes in a low phase
and never cuts a high one (a late flop has the whole low phase, at least 40%
of a period, to settle). The latch keeps running while the pin is parked, so
the insertion alignment of D3 can take its feedback from the latch through a
replica of the gate (enabled) and of the driver with a nominal pin load. The logic
clock stops with the reference, so loss of reference is detected on the
100 MHz housekeeping clock: a Gray count of clk_log synchronised into clk_hk,
whose change stops (no aliasing from 2 to 5 GHz: at most 6.25 counts of
clk_log in one housekeeping cycle, under half of a 4-bit count). The TSPC
divider gets keepers or a reset so that clk_log makes no glitch when the
reference stops or returns. Built now: the detector in the logic, the
divider's change (div bench), and the park gate in the dll between the latch
and out_drv, en from strobe_en and clr from lor, each through a logic_drv
(every logic output now reaches its net through a transistor driver:
logic_drv, or logic_drv_heavy for the band bits, written by
scripts/gen_logic_sp.tcl from rtl/bitmap.tcl). The gate's master is clocked
two and three inverters after q, so its flop has a hold margin of 12.61 to
26.03 ps at the strobe's rise over tt, ss and ff at both temperature ends
(make park and the same deck at the other ends: circuits/park_gate.sp; 4.56
to 9.50 ps with the master on q, docs/failures/park_gate_hold_race.md). The
strobe stays parked after reset until strobe_en rises and q has fallen once
(docs/failures/loop_park_gate_start.md).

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

The line bench as it now runs (the eight bands in one transient, 2.2 ps
steps; `signoff sim signoff/loquart.toml line`, every corner at -20 and
105 C) reads these within +0.23% at ss 105 C, +0.42% at tt 25 C (bare run)
and +0.71% at ff -20 C, band 0 each time the largest. Band 0 at ss 105 C
gives f_high 5.74 GHz and band 7 at ff -20 C f_low 2.42 GHz; adjacent bands differ by at most 1.25 in tau. The steps alternate
(b0 is the largest unit, b1 a small one), and bands 3 and 4 are within 0.3 ps
of each other at ss 105 C; with the wire load doubled band 3 is the slower
there (46.6 against 44.3 ps, fine bench), so the band search of milestone 2
must take the bands in measured order, not code order.

The half-cell load of vdc (hb = 1) adds 7.65 to 16.54 ps over bands 0 to 7
at tt on the rising edge, -2.4% to -0.4% of tau_r/2; -3.7% to -1.8% at ss
and +0.9% to +3.1% at ff (model bench's block measurements, `signoff sim
signoff/loquart.toml model --corner C` at each corner; D6). Before the
capacitors were resized (base 11, b1 7, b2 18 fins, now 17, 5, 13) the same
runs gave -15.5% in band 0 at tt, -16.4% at ss and -11.5% at ff.

At 4 GHz, typical corner, the band search's rule (most cells, at most 16)
would take band 0 (250 / 15.75 = 15.9 cells), which leaves the set path no
room on the 16-cell line; the preset is band 1, 13 cells a period.

## Fine line: LSB and coverage

Four binary-weighted switched loads on two inverter nodes that switch in
opposite directions, so each edge sees one rising and one falling loaded
node. Fine line alone into fine line 1's real load (cell run, figures in
circuits/fine_line.sp's header): range (code 15 less code 0) 64.0 ps at tt,
LSB 4.27 ps, steps 0.90 to 1.20 LSB; at ss 105 C with the wire load doubled
the least step is 0.50 LSB. The range must exceed one coarse cell in every
band, behind its multiplexer, at every corner (rows fine_covers_cell and
fine_covers_cell_wire2x), with room for the coarse step: the former line
(range 45.6 ps, LSB 3.04 ps) covered 1.01 cells at ss 105 C with the wire
doubled and 0.99 at ss -20 C, so its capacitors and switches were widened
1.45 times. Behind its multiplexer (fine bench, `signoff sim
signoff/loquart.toml fine`, every corner at -20 and 105 C), least over bands
and both lines, band 7 and fine line 1 each time: 1.67 cells (ss -20 C) and,
with the wire doubled, 1.34 (ss -20 C) and 1.36 (ss 105 C).

Fine codes for one coarse cell (15 / cover, fine line 1; line 2 is within
2%), behind the multiplexer, bands 0 to 7:

| corner (fine bench run) | LSB | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C, 25 C (bare, `make fine CORNER=tt_0p70V_25C`) | 4.22 ps | 3.80 | 4.64 | 4.96 | 5.82 | 6.01 | 6.88 | 7.19 | 8.08 |
| ss_0p665V_105C, 105 C (`signoff sim`) | 5.42 ps | 4.06 | 5.04 | 5.38 | 6.41 | 6.44 | 7.48 | 7.79 | 8.83 |
| ff_0p735V_m20C, -20 C (`signoff sim`) | 3.55 ps | 3.47 | 4.19 | 4.50 | 5.23 | 5.54 | 6.30 | 6.58 | 7.35 |

The logic's preset CPC = 6 fine codes for one cell in band 1 was set for the
former LSB (2.97 ps, 6.5 codes a cell at tt); with the widened line band 1
is 4.6 codes a cell at tt, so the preset start now takes CPC 5, DF -2 and
m2 5, f 15 (mk/rtl.mk; docs/failures/loop_presets_wide_fine.md). The cold
start measures CPC and types no count of fine codes that depends on the LSB:
OUT_CODES, what lies after the insertion feedback, is 0 (the feedback passes
replicas of the park gate and the driver, circuits/strobe_fb.sp), and the
detector's decision point PD_OFF_8 = 3 eighths of a code is 0.37 to 0.41
codes at tt, ss and ff (the model bench's pd deck and line decks; header of
rtl/sequencer.sv, docs/failures/logic_constants.md).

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
(1)) with the insertion delay subtracted. In milestone 1 DK = -1 and
DF = -2 were presets, from the block delays of the loop bench at the typical
corner (t_rx 10.7 ps, t_cdc 23.4 ps, t_set + t_drv 44.1 ps, hb = 1 so
t_vdc - t_cdc = 8.3 ps); the preset start keeps them (DF -2 now with the
widened fine line), and the cold start computes the set position from its
alignments instead (D3).

## Drift without disturbing the strobe (milestone 1, superseded by D1, D2 and D4)

In milestone 1 the loop tracks on the period path alone; the strobe's path follows with the
same fine code, so every correction moves the strobe by one fine step
(4.22 ps at tt behind the multiplexer), never by more: no pulse shrinks by more than an LSB. A fine
overflow steps both coarse codes and puts the fine code back by CPC codes;
the step is applied only when the multiplexer timing rule allows (reference
paper, Section II-D: the select change lands while the old and the new tap
stand at the same level). The logic reads that from the TDC word of the last
cycle: the TDC shows every tap's level at its sampling instant, and the
select change lands some 60 ps later (divider 55 ps to clk_log, the logic's
clock-to-output and the multiplexer's decoder, less the 32 ps of vdc), when
every edge has moved about three cells on. (The divider's keepers, added
since, make clk_rx to clk_log 64.9 ps at tt_0p70V_25C, against 56.9 ps
before: tspc_div8's header; the loop bench has not been run with them yet.) So the rule reads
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
corner). The fine code now lands with the select, the select on the
multiplexer's output edge and the fine code on the fine output's edge of the
same input cycle, on one decision (fine_land and mux16, section "Multiplexer
timing rule" below).

The bang-bang loop updates once per logic clock (every 8 input cycles) with
one update of delay (the phase detector's output is taken at the edge that
applies the code, EARLY_STAGES = 0), so in lock the fine code dithers
between two neighbours. A flop in front (EARLY_STAGES = 1) would make the
delay two updates and the dither three codes.

## Multiplexer timing rule: landing on the multiplexer's own edge

A coarse step changes one select bit (Gray selects). The reference paper
(Section II-D) triggers the select update by the multiplexer's own output
edge, so that it lands while the old and the new clock are both at the same
level; here landing latches in mux16 load the one-hot select on
the rising edge of the multiplexer's output, and fine_land loads the fine code
on the rising edge of the fine line's output of the same input cycle (mux16's
fen), both only while clk_log is low.

The window. Measured from the old tap's rising edge, with the row's pulse
p = 0.4 max(8 tau, 200 ps): a step up (to the tap one cell later) must land
after the new tap rises, at tau, and before the old tap falls, at p; a step
down (to the tap one cell earlier) after the old tap rises, at 0, and before
the new tap falls, at p - tau. The binding ends are the step up in band 7
(the largest tau) and the step down at the 200 ps clamp (p = 80 ps, largest
tau under 25 ps). On the mux bench's taps (window columns win_lo and win_hi
of its post script, `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`), least start and earliest end, ps:

| corner | temp | wire_scale 1 | wire_scale 2 |
|---|---|---|---|
| tt_0p70V_25C | -20 | 31.6 .. 54.5 | 40.4 .. 55.0 |
| tt_0p70V_25C | 105 | 37.5 .. 57.3 | 48.0 .. 57.2 |
| ss_0p665V_105C | -20 | 40.7 .. 55.1 | 54.5 .. 55.3 |
| ss_0p665V_105C | 105 | 48.5 .. 58.4 | 65.3 .. 59.6 |
| ff_0p735V_m20C | -20 | 25.7 .. 55.2 | 31.0 .. 56.9 |
| ff_0p735V_m20C | 105 | 30.0 .. 57.2 | 36.4 .. 57.2 |

A landing time that is the same in every band must lie in that range: about
10 ps wide at the slow corner, under 1 ps at ss at -20 C with doubled wires,
and empty at ss at 105 C with doubled wires (band 7's tau, 65 ps, is later
than the clamp's p - tau). The multiplexer's own data delay (tap to output,
35 ps rising at tt, 47 ps at ss 105 C with the landing's clock combiner)
takes most of it, and the doubled-wire row cannot be met at ss without a
landing that comes later in the slow bands.

Options weighed:
- a landing register in front of the decoder: the decoder alone took 23 to
  58 ps from a select bit to the output (the multiplexer before the landing
  latches, its cell bench), on top of the data delay: too late at ss;
- one-hot landing latches after the decoder, driving the select devices
  directly (built): the landing is the data delay plus a landing clock and one
  latch;
- a landing clock through a band-tracking delay (a replica cell): it moves
  the landing later in the slow bands, which serves the step up in band 7
  and is the only way to the doubled-wire row at ss 105 C; but the step down
  at the clamp (bands 0 to 2) binds at the slow corner with a single wire
  load, and any delay a tracking stage adds in band 0 moves that end the
  wrong way: only a tracking load that is nil in band 0 helps (not built);
- landing on the edge of the longer phase: it widens the step-down window to
  at least p_long - tau (78 ps at ss in band 0 for a 50% duty), but needs the
  duty from the logic (the TDC word) and a polarity input; not built;
- a faster decoder: still decoder plus latch.

Built: mux16 has 16 landing latches (land_lat cells, sel<k> = not decb<k>)
between a static decoder and the four sections (mux_sec cells), a second
combiner ck = nand(y0..y3) that drives the landing clock only, a landing
clock g = (ck and en_all) or frc, and an enable flop on out (cleared while
clk_log is high, set in a low phase of out after clk_log fell), so that a
code lands on the first rising edge of out after a full high phase with
clk_log low, never inside a phase. The sections are not gated: a section
whose selects are all low rests at vdd with no current, so gating them saved
nothing. The fine code's landing takes the same decision: mux16 puts out fen
(en_all and a latch of en_all taken while g is high), which rises on the
landing pulse that lands the select, and fine_land (four land_lat cells and
their drivers to the fine line's switch gates, no enable of its own) lands
on the fine output's rising edge while fen is high: the same input edge,
one fine-line delay later (docs/failures/fine_land_cycle_early.md). A guard
keeps a stopped output from holding the codes: a node set while clk_log is
high and pulled low by g while it is low is taken into a flop at clk_log's
rise, and after a low phase with no landing pulse frc opens both cells'
latches for the next low phase (docs/failures/mux_guard_flow_through.md for
its first version); the cell bench benches/mux_guard.sp shows it (select
moved from a tap with no edges to a running one, with a new fine code, at
5 GHz; `make bare BENCH=mux_guard CORNER=C`): at tt_0p70V_25C,
ss_0p665V_105C and ff_0p735V_m20C the output had no edge before the forced
low phase (from 2.8 ns), rose first at 2.945 / 2.981 / 2.939 ns and 9 times
to the run's end at 4.6 ns, the fine code 5 had landed at 3.6 ns, and frc
was low from 3.641 / 3.655 / 3.633 ns on (137 / 131 / 118 s a run). circuits/mux16.sp, 441
devices; circuits/fine_land.sp, 72 devices; both hand-written, with the
leaf cells circuits/mux_sec.sp and circuits/land_lat.sp.

Figures (mux bench, a step up from tap code 3 to 4 and a step down from 4 to
3 in every band, both across a section boundary, with clk_log falling on
each band's first pulse between the multiplexer outputs' falls and the fine
outputs' falls; least margin over bands and steps; the landed fine bits'
change after the fine output's rising edge (fine_land) and the least
fine_slack, the multiplexer output's fall on the measuring pulse less the
later bit change; `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`, which runs wire_scale 1 and 2 side by side, on the tree of
this change, the bench as committed (at most 2 ps a step); figures from the
post script on each run's waves):

| corner | temp | rule_margin_ps | worst | runts | fine_land ps | fine_slack ps | wire_scale 2 | worst | runts | fine_land ps | fine_slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 8.523 | band 4, down | 6 | 33.9 .. 34.8 | -34.9 | 2.178 | band 2, down | 7 | 40.4 .. 42.2 | -43.4 |
| ss_0p665V_105C | 105 | -4.290 | band 1, down | 5 | 49.1 .. 51.2 | -50.9 | -17.302 | band 0, down | 5 | 61.3 .. 63.4 | -65.4 |
| ff_0p735V_m20C | -20 | 9.427 | band 7, up | 0 | 27.6 .. 28.5 | -15.9 | 8.764 | band 7, up | 4 | 31.2 .. 32.3 | -28.8 |
| ff_0p735V_m20C | 105 | 8.644 | band 7, up | 1 | 30.8 .. 31.7 | -24.5 | 7.551 | band 7, up | 4 | 35.0 .. 36.1 | -35.9 |

The same bench with at most 3 ps a step (tried for the run time and dropped,
docs/failures/mux_bench_run_time.md), on the same cells and at the same
commands, before the runs above (tt 105 C and ss -20 C were not run again):

| corner | temp | rule_margin_ps | worst | runts | fine_land ps | fine_slack ps | wire_scale 2 | worst | runts | fine_land ps | fine_slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 8.214 | band 4, down | 6 | 33.9 .. 34.9 | -34.9 | 2.172 | band 2, down | 7 | 40.5 .. 42.5 | -43.5 |
| tt_0p70V_25C | 105 | 6.998 | band 3, down | 7 | 38.4 .. 39.6 | -39.8 | -0.787 | band 1, down | 5 | 45.2 .. 47.2 | -49.2 |
| ss_0p665V_105C | -20 | -2.389 | band 2, down | 5 | 44.3 .. 46.0 | -45.0 | -15.331 | band 0, down | 6 | 54.5 .. 56.7 | -57.6 |
| ss_0p665V_105C | 105 | -4.327 | band 1, down | 5 | 49.2 .. 51.3 | -50.8 | -17.214 | band 0, down | 6 | 61.4 .. 63.5 | -65.3 |

In every run both codes of both multiplexers landed on the measuring pulse
in every band (the post script fails a band where a fine bit or a select
changes before it), with clk_log's fall placed 3.7 to 24.5 ps after the later
multiplexer output's fall and 2.2 to 38.9 ps before the earlier fine output's
fall. The same bench on the cells before this change (their own enable flop
in fine_land) failed at tt_0p70V_25C in band 0: the fine code of
multiplexer A landed on the second pulse, one input cycle before its select
(docs/failures/fine_land_cycle_early.md).

A run with runts exits 1 after its figures, so signoff records no value for
it: every run but ff_0p735V_m20C at -20 C with a single wire load has runts,
and that one gives row mux_rule its only value (met, 9.427 ps). The runts are the steps down across the
section boundary (docs/failures/mux_section_handover.md), in 1 to 7 of the 8
bands; at ss_0p665V_105C also band 0's step up. The rule's margin is positive at
tt_0p70V_25C and ff_0p735V_m20C with a single wire load and negative at
ss_0p665V_105C (the step down at the 200 ps clamp,
docs/failures/mux_rule_landing_late.md). Against the cells and bench before
this change (two pulses a band, the whole line, at most 2 ps a step) it
moved by -3.0 to +0.4 ps; the landing clock g now also drives the fen latch and
the guard's pull-down (5 fins more on 48); the rest is not separated by a
run. The fine code lands 9 to 17 ps
sooner after the fine output's edge than before (fine_land: larger drivers
into the switch gates, a stronger landing clock and no enable flop on the
fine output), but fine_slack stays negative in every step down and in the
steps up of the short-period bands (docs/failures/fine_land_late.md): the
fine output rises only a few ps before the multiplexer output falls when the
fine line's delay is near the pulse. The bench prints fine_slack and does
not gate on it.

Run times of the bench (wall time of each `signoff sim` call, two runs side
by side on the shared machine, both ngspice runs at one thread): 469, 699, 615 and 421 s at tt -20 C, ss 105 C, ff -20 C and ff 105 C with at most 2 ps a step (as committed); 428 and 378 s at tt 105 C and ss -20 C with at most 3 ps. The
aim of 2 minutes a run is not reached: the run is one transient of 8 bands
of three pulses each (the clk_log case needs a pulse on which the landing
enable is taken up), at most 2 ps a step.

What is not built: the step down across a section boundary still shortens
the output pulse. A make-before-break select that helps needs the new
section's select on some 15 to 20 ps before the new tap falls, that is a
landing earlier than the latch path gives; the new select already rises one
stage before the old one falls (the latch's pmos side is clocked by g_b,
one inverter before g), which does not remove the runt. The two-phase change
(new select added on the rising edge, old one removed in the low level) was
weighed and is not built: with the old select on through the new tap's fall
the output's fall comes from the old tap, one cell late, while the fine code
has already moved, so one pulse moves by a cell; a section node held low,
with each section's input to the combiner masked while it is not selected,
would let the new section follow its tap before the change, at one more gate
in the data path and in the landing clock's path; not built.

## Milestone 4: the reset edge at 3T/4

The milestone-1 plan for this step (the detector's clock from a tap a whole
number of cells after the strobe's target, or time-sharing mux 2) is weighed
in D4 above: neither keeps both strobe edges and a whole-period comparison
with two multiplexers. D4 takes a third tap multiplexer with its own fine
line as the detector's period path, with mux 1 and mux 2 slaved to its
code; it is built with this milestone.

## Error budget against the 6 ps placement row (milestone 1, typical)

| term | size at tt | how it is bounded |
|---|---|---|
| fine dither in lock | +-2.1 ps (one LSB peak to peak, 4.22 ps at tt since the fine line was widened; +-1.5 ps before) | bang-bang with one update of delay |
| quantisation of DK*tau + DF*lsb | up to LSB/2 = 2.1 ps (1.5 ps before the widening) | DK in cells and DF in fine codes |
| insertion outside the loop: t_rx + t_cdc + t_set + t_drv | about 78 ps, of which its drift with supply and temperature after calibration | measured once by the sequencer (milestone 2); its drift is not tracked by the loop |
| phase detector decision offset | +1.8 to +2.8 ps (saff, tt) | part of the preset; mismatch (15 mV) not run yet |
| cdc against vdc | within 0.1 ps (tt, cell bench) | matched cells with matched loads |
| mux 1 against mux 2, fine line 1 against 2 | about 1 ps (code-dependent delay, rise/fall) | identical cells; the duty bench with mismatch is pending |

The presets serve the typical corner only; the measured figure of the loop
bench is in README's table. Meeting 6 ps at every corner needs DK and DF
computed from the period code and the insertion delay measured at start-up
(milestone 2).

## Error budget against the 6 ps placement row at every corner (the D3 scheme)

With the alignments of D3 the strobe stands at

    s = T + off + (X - B)*lsb = T/4 + off/4 + (quantisation and conversion terms)

where off is the phase detector's decision offset (it enters the set
alignment whole and T_lsb with a weight of 3/4, so a quarter of it stays) and
the replicas are assumed to match their originals. Terms, as estimates from
the block figures named (nothing of D3 runs in transistors yet; the figure of
record is the loop bench's placement row once it does):

| term | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | bound and source |
|---|---|---|---|---|
| fine LSB (fine line alone, circuits/fine_line.sp header: range / 15) | 2.96 ps | 3.90 ps | 2.47 ps | widened fine lines raise it by their range ratio |
| B, the set alignment, its code averaged over 16 tracking updates | +-0.25 LSB | +-0.25 LSB | +-0.25 LSB | the bang-bang dither's mean |
| T_lsb, averaged likewise, weight 3/4 | +-0.19 LSB | +-0.19 LSB | +-0.19 LSB | |
| rounding of X to a code | +-0.5 LSB | +-0.5 LSB | +-0.5 LSB | |
| CPC rounding over the residual coarse count (at most one cell, because X - B and T_lsb are counted in the same coarse units, which cancel) | +-0.5 LSB | +-0.5 LSB | +-0.5 LSB | D3 step 2 |
| fine-line integral nonlinearity between the codes of X, B and T_lsb | +-1 LSB | +-1 LSB | +-1 LSB | steps 2.63 to 3.64 ps at tt (header): INL taken as 0.5 LSB, twice |
| off/4 (saff decision offset, rising d) | 0.45 ps | 0.70 ps | 0.33 ps | circuits/saff.sp header |
| replicas (receiver, vdc, park gate, driver) and the selects against what they stand for: the strobe pin less the input pin at the null of alignment d, less the decision point that PD_OFF_8 takes | +0.9 ps | -0.4 ps | +1.6 ps | benches/fb_path.sp (no mismatch; within half its 1 ps step); -3.1 / -6.4 / -1.4 ps with the first cut's copy of rx, cdc and selects (docs/failures/loop_insert_placement_ss.md); mismatch: the duty bench's run will give it |
| worst case, linear sum | 8.6 ps | 10.6 ps | 8.0 ps | (8.7 / 11.2 / 7.4 ps with the replicas at +-1 ps) |
| root of the sum of squares | 3.9 ps | 5.0 ps | 3.5 ps | (3.9 / 5.1 / 3.3 ps) |

Read: the scheme meets 6 ps by the root-sum-square at every corner and not
by the linear worst case, and the fine line's nonlinearity is the largest
term. The design answer, for the next step: a per-code table of the fine
line measured in calibration (each fine code against the coarse cell with
the same detector), which removes the INL term and brings the linear sum to
about 5.6, 6.7 and 5.5 ps: still over 6 ps at ss by the linear sum, where the
rounding of X (half an LSB of 3.9 ps) is next; a finer LSB at ss costs fine
range, which the coverage rows need. (Arithmetic: 2.44 LSB of quantisation
and conversion terms in the linear sum, 1.26 LSB in the root-sum-square,
1.44 LSB without the INL term.) The milestone-1 table above stays for the
record of the preset loop.

## The model bench: scenarios and counts

The model bench (bench model, `tclsh model/model_bench.tcl`, in a sign-off
run or as `make model` in bare ngspice) makes the model's figures at each
corner from that corner's own block delays; no delay is typed in.

Block delays. Six short transistor runs, one at a time, each in its own
folder of the bench's own run: every bench that builds the model (model,
agree, loop) measures its own blocks at its corner, and no bench takes a
figure from another's run or keeps one for another.

- The line deck (model/decks/line.sp): the eight bands in one transient
  after one operating point, with the dll's loads on every measured node
  (circuits/dll.sp as it stands: the 16-saff TDC on vdc's clock, each q and
  early into a logic flop's input, tap_dummy on t16, both multiplexers with
  their fine landing latches (transparent) and fine lines, the detector
  behind its two selects pd_sel, fo2_dummy on fo2, the set and reset edge
  circuits on fo1, the divider on clk_rx). A sequencer of XSPICE gates (the
  bench's stimulus, not a part of the IP) times each segment by the
  circuit's own edges: the input pulse rises 40 ps after the band steps and
  falls when tap t6 has risen (a width of the receiver, cdc and six cells,
  which the falling edge needs: four cells gave tau_f of band 7 0.375 ps
  short at tt); the band steps when the line's measured nodes are low
  again, the fine codes when both fine lines' outputs are, while the next
  pulse is already in the line; after band 7 the run stops (stop when). So
  each band's length follows from its own tau and codes. It gives the
  receiver, cdc, tau of the band (cells 1 to 8), vdc with hb = 0, what
  hb = 1 adds (a vdc pair on a second receiver), both multiplexers and both
  fine lines at two codes a band, rise and fall apart; each fine line is
  measured at codes 0, 2, 5, 7, 8, 10, 13 and 15 over the eight segments
  and interpolated in between.
- The strobe deck: fine line 1 (behind a receiver standing in for the
  multiplexer, its code through fine_land) at codes 0, 8 and 15 in three
  cycles, with the dll's loads on fo1 (landing latches, the detector's
  clock select), into the pulse generators, the SR latch, the park gate,
  out_drv and the pin's 10 fF, and the strobe feedback path strobe_fb on
  the latch's q into the detector's data select: fo1 to the pin (set and
  reset), to the latch's q, the pulse generators' delays and widths, and
  t_fb, the feedback path from q to its output, rise and fall apart. The
  table takes the mean of the three codes; the spread (at tt 1.1 ps of
  t_set from code 0 to 15) is a note.
- The pd deck: the detector's decision point by a vernier (the data edge
  moves 0.5 ps a cycle against the clock over 16 cycles) at fine code 0 in
  band 0 and at code 15 in band 7, two copies side by side, each behind
  both selects with the dll's loads; x is taken at the selects' inputs (fo2
  against ck_tdc), where the model puts the offset; the table takes the
  mean of the two, both are notes. A second saff on the same clock gives
  the TDC flop's clock-to-output.
- The land deck: a mux16 whose sixteen inputs carry one receiver's edge,
  then a fine line with its fine_land, mux16's fen and frc into fine_land as
  in the dll, clk_log low: the select steps from tap 8 to 9 and back, the
  code's bit 3 up and back, each in a low phase (the code's step back in a
  low phase made 100 ps longer: at code 8 the fine output's low phase is 55
  ps at ss and fine_land's landing clock falls 39 ps after the output, so a
  step in an ordinary period passed the still open latch); t_land is the
  select device's gate (mux16's landing latch) after the multiplexer's
  output rise, t_fland the landed code bit after the fine line's output
  rise with fen high, which blk::land_delays checks (each the mean of both
  steps). Run in bare ngspice at the three corners (deck alone, about 23 s
  a run): t_land 10.20 / 13.41 / 7.78 ps, t_fland 35.25 / 47.67 / 27.51 ps
  at tt_0p70V_25C / ss_0p665V_105C / ff_0p735V_m20C.
- The div deck gives clk_rx to clk_log at 4 GHz.
- The dff deck: the logic's clock-to-output, t_logic, from the kit's
  flip-flop DFFHQNx1_ASAP7_75t_R (the regular-threshold cell that the
  logic is synthesised to; its extracted netlist in the kit's
  asap7sc7p5t_28_R.sp, taken in by blk::kit_cell) simulated at the corner's
  supply, process and temperature, clock and data through logic_drv, QN
  into a logic_drv: the mean of CLK to QN rise and fall.

The equations are in model/blockmeas.tcl, with known-answer tests in
tests/model.test. The table is the run folder's delays.tcl; model/gen_beh.tcl
builds the model from it (its header lists each block's equation).

What the model takes from where: the select landing lands t_land after the
multiplexer's own rising edge and the fine code t_fland after the fine
line's (and not before the slowest code's copy of the edge has risen, so
that the model's pick of copies never cuts an edge), on one decision, as
mux16 makes it (D1, D2): an enable flop takes clk_log at the multiplexer
output's fall (cleared while clk_log is high), the select loads on the
next rising edge while that flop is set and clk_log low, and that edge
sets fen, on which the fine code loads until clk_log rises, so that both
codes land on one input edge (mux16's guard, frc, is not modelled: it acts
only while a multiplexer output has stopped, and in reset); the multiplexer decodes Gray in two levels keyed on the
select's bit pairs, so that a change of one bit never passes a third tap.
The detector's data and clock selects have no delay of their own in the
model (a lut each, alike), and the measured decision offset is taken at
their inputs, so their difference is in it. The strobe feedback is q
delayed t_fb (circuits/strobe_fb.sp measured as one block), so that
nothing of the strobe path lies after the feedback point. The park gate
between the latch and out_drv: the latch's output ANDed with strobe_en as
taken at the latch's falling edge, so that it opens and closes in a low
phase only, and cleared at once while the logic's lor stands (a stopped
input leaves no falling edge); its delay is inside t_set and t_reset, which
the strobe deck measures through it. Each of the model's lookup tables
delays by 1 ps at least (ngspice-45's d_lut), which the generator takes off
the buffers in front of it (docs/failures/model_lut_delay.md). The logic is
the shipped cold start (make model-rtl compiles rtl/ with the module's own
parameters; make rtl's build is the transistor loop's preset start),
through d_cosim with t_logic as its delay; its register bus inputs are
ports of the model, at 0 V but for the band change's writes.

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
- edge_errors: over cold_3p0, cold_5p0 and cold_4p0. While the park gate
  is enabled by design, strobe_en = 1 and lor = 0 (a segment; the model's
  gate is cleared while lor stands, so after the reference returns the pin
  stays parked until lor falls, some 18 ns after strobe_en at tt), from the
  segment's first input rise on, each input rise
  opens a window of one local input period, starting a quarter period
  before the strobe's offset from its input edge, which must hold one strobe
  rise and one fall (the offset follows the strobe from window to window, so
  that tracking is no error). The first offset is the strobe's first rise in
  the segment less the first input rise from which it lies within two
  periods (the latch runs while the pin is parked and the park gate opens at
  its first fall, so the first pulse passes within about a period), so a
  strobe that starts late counts its missing pulses, two errors each (until
  commit d7fb027 the windows started at the input rise just before the
  strobe's first rise, and a strobe 20 periods late counted none). With
  this count and the follower of rtl/set_follower.sv (commit 24566fc's
  tree), `signoff sim signoff/loquart.toml model --corner C` gave
  edge_errors 0 at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C, lock
  420, relock 56 and the shortest pulse 47.71 / 47.83 / 47.60% at tt / ss /
  ff, the other rows as in the table below (about 7.5 minutes a corner on
  the shared machine); over strobe_en's segments alone the same count gave
  140 at tt (docs/failures/model_edge_count_late.md). The strobe's path is longer than a period, so after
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
at each corner C, on commit 9e6f455's model and shipped logic; the notes of
each run give the rest):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles (3.0 / 4.0 / 5.0 GHz) | 417 (417 / 417 / 417) | 417 (417 / 417 / 417) | 417 (417 / 417 / 417) | at most 512 |
| lor_flag_hk_cycles | 4 | 4 | 4 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 53 | 53 | 53 | at most 128 |
| min_pulse_pct | 47.99 | 47.86 | 47.66 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| band at 3.0 / 4.0 / 5.0 GHz | 011 / 001 / 000 | 000 / 000 / 000 | 101 / 011 / 001 | |
| band after the band change at 3.0 GHz | 011 | 000 | 101 | |
| relock after the soft reset at 3.0 GHz, cycles | 459 | 459 | 459 | |
| placement error over the last 64 cycles of each cold start, 3.0 / 4.0 / 5.0 GHz, ps | -0.3 / +1.5 / +3.0 | +6.4 / -0.0 / +1.4 | +0.8 / -0.4 / +2.2 | (placement is the transistor loop's row) |
| block measurements, s of ngspice | 349 | 410 | 329 | |
| model, forwarded cycles a second (4200 cycles) | 156 | 136 | 78 | |

With each bench's own block measurements and the dll's loads (the decks
above; `signoff sim signoff/loquart.toml model --corner C` at each corner,
tt and ss on commit e6b73e8, ff on commit a97620c, whose line deck takes
its operating point by gmin and source stepping and stops on a flag that
switches nothing (docs/failures/model_line_op_ff.md); load average 9 to 16
on this machine's 8 cores, two runs side by side):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles (3.0 / 4.0 / 5.0 GHz) | 420 (420 / 420 / 420) | 420 (420 / 420 / 420) | 420 (420 / 420 / 420) | at most 512 |
| lor_flag_hk_cycles | 4 | 4 | 4 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 56 | 56 | 56 | at most 128 |
| min_pulse_pct | 49.03 | 49.59 | 49.00 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| band at 3.0 / 4.0 / 5.0 GHz | 011 / 000 / 000 | 000 / 000 / 000 | 101 / 011 / 001 | |
| placement error over the last 64 cycles of each cold start, 3.0 / 4.0 / 5.0 GHz, ps | -8.2 / -3.6 / -3.5 | -10.6 / -9.5 / -3.0 | -4.1 / -4.5 / -1.7 | (the transistor loop's row) |
| block measurements, s (of them the line deck) | 633 (404) | 703 (489) | 653 (420) | aim 180 |
| whole bench, s | 664 | 733 | 694 | aim 300 |
| model, forwarded cycles a second (4200 cycles) | 178 | 183 | 126 | |

Again on commit f419a2a, with the hand-written mux16 and fine_land (one
landing decision, mux16's fen and frc) in the decks and the model landing
the fine code on mux16's decision (`signoff sim signoff/loquart.toml model
--corner C`; tt and ss side by side, ff side by side with ss for its first
4 minutes):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles | 420 | 420 | 420 | at most 512 |
| lor_flag_hk_cycles | 4 | 4 | 4 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 56 | 56 | 56 | at most 128 |
| min_pulse_pct | 49.15 | 49.50 | 48.84 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| band at 3.0 / 4.0 / 5.0 GHz | 011 / 000 / 000 | 000 / 000 / 000 | 101 / 011 / 001 | |
| placement error over the last 64 cycles, 3.0 / 4.0 / 5.0 GHz, ps | -9.0 / -3.6 / -3.7 | -10.9 / -9.9 / -3.7 | -4.7 / -5.0 / -2.3 | |
| t_land / t_fland, ps | 10.204 / 35.249 | 13.414 / 47.668 | 7.783 / 27.507 | |
| block measurements, s (of them the line deck) | 400 (284) | 420 (307) | 433 (286) | aim 180 |
| whole bench, s | 427 | 445 | 460 | aim 300 |

Again at tt on commit 3880686 (the final decks): the same rows (420,
4, 1, 56, 49.03, 0, 1), block measurements 572 s (the line deck 396 s),
the whole bench 606 s; every table entry within 0.03 ps of the e6b73e8
run but fine line 2 at code 8 (+0.708 ps: docs/failures/
model_line_op_ff.md).

The circuit fault tests/faults/out_drv_weak_pulldown.patch, applied to a
copy of commit a97620c and run as `signoff sim signoff/loquart.toml model
--corner tt_0p70V_25C` there: min_pulse_pct 43.41 (row runts_model missed,
so the fault is caught), t_reset - t_set of the table 16.3 ps against 3.1
ps without it, the other rows as without it; ss and ff were not run with
the fault.

The model now ends its cold starts with the strobe 3 to 11 ps before T/4
(before: -0.3 to +6.4 ps); its strobe path carries the park gate and the
dll's loads (t_set 13.8 ps longer at tt) and its feedback path is measured
as a block; what moves the model's placement was not analysed here. The
placement row is the transistor loop's (The loop bench).

With the model's divider clocked as tspc_div8 (stages 2 and 3 on the
falling edge of the stage before; commit cf3ee2b) clk_log's first rise comes
three input cycles later, and so does the lock: 420 input cycles at 3.0, 4.0
and 5.0 GHz at every corner, relock 56, shortest pulse 47.71 / 47.83 /
47.60% at tt / ss / ff, the other rows as in the table (the CI run of
`signoff run signoff/loquart.toml` at commit 10c804c).

The model runs some 1100 to 2200 times faster than the transistor loop
(about 60 cycles in 15 minutes, 0.07 cycles a second); the whole bench took
7 to 8 minutes a corner on the shared machine. Lock time. Each cold start
locks after 417 input cycles, 52 logic clocks: the start and the band sweep
(10), the half-cell pass (3), the alignments a, c, b and d (4 SAR steps of 2
logic clocks each, and b's neighbour probe: 34), the set position and the
first tracking updates up to the lock window of 3 updates (5). A coarse
retry of a search costs 8 logic clocks, 64 input cycles, so the 512-cycle
row leaves room for one. Before commit 425ae25 the 4.0 and 5.0 GHz starts
at tt took one retry (481 input cycles, bare ngspice at commit fb06a23; 545
in the CI run of 9fd5947): a's start estimate came from the former fine
line's table, a cell high in band 0 (docs/failures/logic_start_estimates.md);
and the 5.0 GHz start at ss failed in alignment d, whose crossing with the
next edge lay at the line's lower end (docs/failures/logic_insertion_edge.md).
The start estimates A_OFF_Q and D_OFF_Q are ratios of measured block delays
to the band's cell, the same at the three corners within a third of a cell,
and d starts at the coarse code that puts its estimate nearest fine code
7.5, so that over a cell of error costs no retry; a sweep of the logic
bench's lock case over 3.0 to 5.0 GHz in 0.1 GHz steps at its three tables
locked in all 63 cases without a retry (scratch run, not committed).

The lock transient of the three cold starts at tt is
docs/plots/model_lock_tt.png (`make model-plot`: the bench in bare ngspice at
tt_0p70V_25C, then scripts/plot_model.tcl): the period path's fine code
through the calibration's searches, the placement error once the strobe is
enabled, and strobe_en and the lock flag.

## The loop bench: the insertion alignment and the unpark on transistors

The specification's closed loop on transistors starts from preset codes
with a phase error and runs until that has settled; cold start and
calibration are the model's. The loop bench (bench loop, `tclsh
model/model_bench.tcl loop`, model/loopstart.tcl) starts the transistor dll
from the state that the model's calibration had at the corner just before
the insertion alignment (D3, step 4), and runs that alignment, the
computation of X, the unpark and the tracking on the transistors:

- The state. The block measurements and the model at the corner, as the
  model bench's (each bench measures its own blocks in its own run), and the model's cold start at 4.0 GHz, 700 cycles
  (model/lockstate.tcl): its registers read back over the register bus
  (lock_state, the agree bench's reads, with T_lsb and X read after them),
  and from the same run's dump the codes at every falling edge of clk_log
  (insert_state, lstate::insert_from): a's result (the period path's codes
  while pd_dsel is high), c's coarse code (m2 where b's probe of the
  neighbour starts) with fc = T_lsb - mc CPC, d's last coarse code m1 and
  its last trial code, and of its two neighbours the B whose X, computed as
  rtl/sequencer.sv computes it (lstate::calc_x), is the model's X; d_per
  from nt. A state whose X does not come out fails the bench.
- The preset. The logic built with that state (make insert-rtl:
  START_PRESET 3, the sequencer's TRACK_PRESET 2): from reset it is in
  ALIGN at d, the strobe parked (strobe_en 0), the detector's data on the
  strobe feedback (pd_dsel 1), the period path at a's result. d searches
  only the last three bits of the fine code, in a window of eight results
  centred on the model's B (DSHIFT = 0 in model/loopstart.tcl). The first
  runs, while the model had no park gate and lighter fine-line loads than
  the dll, centred it five codes below; with the model's blocks measured
  with the park gate, the selects, the feedback path and the dll's loads,
  that offset put the transistors' result past the window's end at tt and
  ff (docs/failures/loop_insert_window.md). A result at an end of the window that is not 0 or 15
  restarts the whole search at the same coarse code (a retry): a wrong
  window costs time, never a wrong result. The frequency check counts as
  answered (the model's cold start passed it; the check needs two
  housekeeping cycles, 80 input cycles). Then X from the transistors' B,
  TRACK, strobe_en at the next logic clock and the park gate's opening in a
  low phase (D7), as in the cold start.
- The run. circuits/dll.sp with that logic build (the d_cosim delay the
  table's t_logic), 4.0 GHz from reset at 2 ps steps (model/decks/loop.sp).
  Its length follows the sequence: the first logic clock at about input
  cycle 4, six logic clocks of search, one to the strobe_en flop, then 24
  cycles (the park gate opens at the latch's next fall, and the 16 cycles of
  the window follow): 84 cycles. The runs below unparked at input cycle 51.6
  to 51.8. A wrong window costs a whole search (64 cycles) and that run does
  not unpark in time: its figures fail, with a note. (The runs below stopped
  themselves 24 cycles after strobe_en rose, with ngspice's stop when; at
  its first pause ngspice reported "Too many iterations without
  convergence", on which the bench fails, so the deck now runs its fixed
  length: docs/failures/loop_deck_stop_breakpoint.md.)
- The figures. meas::loop_figures_unpark (scripts/meas.tcl; `tclsh
  scripts/loop_post.tcl VDD --insert LSB_PS` on a run's folder). Counted
  from the unpark: edge_errors (every strobe edge while parked is one, then
  the windows of edge_errors from the input rise before the first strobe
  rise), min_pulse_pct (from the first strobe rise). The set path settled
  at the first strobe rise after which its codes stay put, five rises after
  a change (meas::unpark_settle); placement, power and the lock are read
  over the last 16 input cycles of the run, which must all follow that
  rise: a run that settles later fails and prints no figure. The lock: every phase within
  one fine step of their mean, the set codes and the period path's coarse
  count unchanged over the window; the fine step is fine line 1's of the
  block table ((code 15 - code 0) / 15, lsb_table_ps), since the strobe
  moves no fine code in this run. Notes give d's trials, its last codes and
  X as the transistors found them.

What the run leaves out: the band search, the half-cell pass and the
alignments a, c and b (the model's, at the corner); the set path follower's
first steps (it takes its first-lock sum after eight tracking updates, 64
cycles, past the run's end), so no coarse step of the strobe's multiplexer
happens in this run; the period path tracks from a's result on the
transistors' detector.

Figures (`signoff sim signoff/loquart.toml loop --corner C` at each corner):

Runs on commit 4190f5c (strobe_fb's receiver for the strobe's edge and vdc
in place of cdc, pd_sel's symmetric output NAND with its dummy on the clock
side: docs/failures/loop_insert_placement_ss.md), `signoff sim
signoff/loquart.toml loop --corner C --out build/signoff/loop_C`, two side
by side (ss with tt, then ff), 84 cycles each, on a machine loaded 10 to 13
(the model's state and d at ff from the ff run's notes; its transistor run
stopped at 1.015 ns: two nodes of pd_sel carried no load, fixed on 9e40d4e,
where the same deck ran through its first 4 cycles; the whole bench was
not run again on that commit: docs/failures/loop_ff_timestep_fb.md):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| the model's state before d: a's (m2, f2), c's (mc, fc), T_lsb; d's m1, the model's B | (10, 2), (15, 2), 62; 4, 3 | (5, 4), (10, 4), 44; 0, 2 | (9, 4), (13, 3), 68; 5, 5 | |
| d on transistors: m1, last trial (trials after the first); X = (m1, f1) | 4, 5 (2); (8, 4) | 0, 3 (2); (3, 2) | no run: ngspice stopped at 1.015 ns (docs/failures/loop_ff_timestep_fb.md) | |
| unpark_cycle, settle_cycle | 51.55, 52 | 51.74, 53 | - | |
| placement_err_ps (last 16 cycles) | 0.570 | 6.388 | no figure | at most 6 |
| the strobe less the input less T/4 over the last 16 cycles | -0.35 .. +0.57 ps | -6.39 .. -4.86 ps | - | |
| locked | 1 | 1 | no figure | at least 1 |
| min_pulse_pct (from the unpark; no coarse step in the run) | 48.03 | 49.05 | no figure | at least 45 |
| edge_errors | 0 | 0 | no figure | at most 0 |
| core_power_mw (last 16 cycles) | 0.3872 | 0.3425 | no figure | at most 2 (tt) |
| whole bench, s wall (of it the transistor run, s of ngspice) | 2913 (2228) | 2723 (2045) | 958 (the bench exited 1) | |

Read: the early strobe at ss came from the feedback path and the selects
(5 to 6 ps, cell runs in the failure note); with them fixed, tt lands
within 0.6 ps of T/4 and ss 4.9 to 6.4 ps early, still over 6 ps at its
largest. What is left at ss is the arithmetic of X, not the feedback: the
feedback's null now stands 0.4 ps from what the logic's PD_OFF_8 takes
(benches/fb_path.sp), while X - B came out 56.6 ps where the nulled B needed
60.8 ps (the table's tau 21.81 ps and LSB 5.89 ps): X rounded from 2.125 to
2 codes (-0.7 ps), CPC 4 for 3.70 codes a cell on the quarter cell of
3 mc / 4 (-0.9 ps), the half code that PD_OFF_8 takes off (-2.9 ps) against
B long by 1.7 ps and the model's T_lsb short (the model's pd deck, with the
selects' former dummy wiring, puts the decision point at -1.3 to -4.1 ps;
c's (10, 4) is 244.6 ps of a 250 ps period), and the search's result taken
as r + 1/2 for a crossing anywhere in the code (about -1.4 ps here, from
the strobe's mean). At 5.9 ps a code, X's rounding and B's step alone span
one code.

Runs on commit 5b0bea4 (the window centred on the model's B, the model's
blocks with the dll's loads, the follower of D4 with its window of 16
updates, the multiplexers' one landing decision): `signoff sim
signoff/loquart.toml loop --corner C` at each corner, three side by side,
84 cycles each:

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| d on transistors: m1, B found (the model's B) | 4, 3 (2) | 0, 3 (1) | 5, 6 (4) | |
| X = (m1, f1) | (8, 3) | (2, 5) | (9, 2) | |
| unpark_cycle, settle_cycle | 51.55, 52.00 | 51.74, 53.00 | 51.43, 52.00 | |
| placement_err_ps (last 16 cycles) | 5.400 | 11.221 | 4.345 | at most 6 |
| locked | 1 | 1 | 1 | at least 1 |
| min_pulse_pct (from the unpark; no coarse step in the run) | 47.90 | 49.38 | 48.99 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| core_power_mw (last 16 cycles) | 0.3850 | 0.3457 | 0.5029 | at most 2 (tt) |
| transistor run, s of ngspice | 1583 | 1554 | 1727 | |

The transistors' B lies one or two codes above the model's at every corner,
inside the window. Placement meets 6 ps at tt and ff, not at ss (the strobe
about 9 to 11 ps early, as in the runs below). The runs below are the first
ones, for the record.

Runs: `signoff sim signoff/loquart.toml loop --corner C` at each corner
(tt_0p70V_25C twice, the second with the window five codes below the
model's B, ss_0p665V_105C and ff_0p735V_m20C with the cell-over start of
d; the same figures at tt in both runs), on the tree of commits 581a6af
(the dll with the park gate, the selects, the strobe feedback and the
logic's drivers) and c0e259d to 862ee10, with the deck that stopped itself
at strobe_en's rise. Every run ended with its waves written, and the bench
then failed on ngspice's "Too many iterations without convergence" at the
deck's first pause (docs/failures/loop_deck_stop_breakpoint.md), so the
figures are made from each run's waves by `tclsh scripts/loop_post.tcl VDD
--insert LSB_PS` in its run folder (the bench's own computation, LSB_PS
fine line 1's step of the run's block table). The deck of a fixed length
that replaces it has run only a 1-cycle check (bare ngspice, the tt run's
header, cells and dll: it reached its end with no error line).

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| the model's state before d: band, CPC, a's (m2, f2), c's (mc, fc), T_lsb; d's m1 and B; X | 0, 3, (10, 4), (15, 4), 49; 4, 8; 32 | 0, 4, (5, 6), (10, 5), 45; 0, 7; 18 | 3, 5, (9, 6), (13, 4), 69; 6, 4; 51 | |
| d on transistors: m1, window, last trial (trials after the first); X = (m1, f1) | 4, 0..7, 3 (2); (8, 3) | 0, 1..8, 2 (2); (2, 5) | 5, 1..8, 6 (2); (9, 2) | |
| unpark_cycle, settle_cycle | 51.57, 52.00 | 51.78, 53.00 | 51.44, 52.00 | |
| placement_err_ps (last 16 cycles) | 4.504 | 10.200 | 3.820 | at most 6 |
| locked | 1 | 1 | 1 | at least 1 |
| min_pulse_pct (from the unpark; no coarse step in the run) | 48.51 | 49.49 | 49.21 | at least 45 |
| edge_errors (from the first input rise: parked, then from the unpark) | 0 | 0 | 0 | at most 0 |
| core_power_mw (last 16 cycles) | 0.3733 | 0.3376 | 0.4889 | at most 2 (tt) |
| lsb_table_ps | 4.340 | 5.765 | 3.609 | |
| transistor run: cycles, s of ngspice (the machine loaded: two such runs of this bench and ten or more other ngspice runs side by side) | 77, 2154 | 77, 1905 | 77, 2233 | |

Read: the insertion alignment runs on the transistors at every corner: the
transistors' B lies five codes below the model's (tt 8 to 3, ss 7 to 2; at
ff d started a cell lower, the model's 4 at m1 6 against 6 at m1 5), inside
the window, so no retry; the strobe unparks in a low phase (no edge while
parked, none missing or extra after, shortest pulse 48.5 to 49.5%) and
stands still, locked, over the last 16 cycles. Placement meets 6 ps at tt
and ff and not at ss, where the strobe stands 8.9 to 10.2 ps early,
systematic (docs/failures/loop_insert_placement_ss.md). No coarse step of
the strobe's multiplexer happens in these runs.

### Before the insertion alignment ran on transistors (for the record)

The loop bench before this one started from the model's locked state (X,
the follower's state), with the set path d codes off one fine step short of
a coarse step, for max(60, 8 d + 24) cycles; its figures:

Figures (`signoff sim signoff/loquart.toml loop --corner C` at each corner,
commit 98ff5be's tree before the vdc and cdc changes; the figures made again
from the runs' waves with `scripts/loop_post.tcl VDD --track` as the bench now
computes them):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| the model's state: band, CPC, X = (m1, f1), A | 0, 3, (8, 8), 35 | 0, 4, (3, 6), 27 | 3, 5, (9, 6), 52 | |
| start (m1, f1), d, direction; the code its d steps lead to | (5, 15), 2, up; (6, 14) | (5, 0), 2, down; (4, 2) | (11, 0), 4, down; (10, 1) | |
| placement_err_ps (last 16 cycles) | 5.590 | 6.899 | 7.719 | at most 6 |
| locked | 1 | 1 | 0 | at least 1 |
| min_pulse_pct | 46.36 | 41.28 | 47.93 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| lsb_ps | 4.529 | 6.144 | 3.740 | |
| core_power_mw | 0.3424 | 0.2791 | 0.4250 | at most 2 (tt) |
| transistor run, s of ngspice (60 cycles, three corners side by side) | 1188 | 1032 | 1254 | |

Read: at every corner the period path's bang-bang swings four codes over
eight or more updates, and the follower carries about a code of it to the
strobe, so the phase moves by a fine step within the last 16 cycles and the
60 cycles end inside that motion at ss and ff
(docs/failures/loop_follower_dither.md); the strobe's coarse step at ss is
a step down that cuts a pulse to 41% (docs/failures/loop_coarse_step_runt.md).
What the tracking decision D4 then needs is in the first of those notes.

## The agree bench: model against transistors after a 2% period step

The agree bench (bench agree, `tclsh model/model_bench.tcl agree`, the
model bench's script in its agree mode, model/agree.tcl) compares the model
with the transistors on the loop's response to a +2% input period step at
4.0 GHz, from one locked state.

- The state. The bench measures the blocks and builds the model at the
  corner as the model bench does, runs the model's cold start at 4.0 GHz
  (700 cycles, the shipped logic) and reads, over the register bus with the
  input still running, status (it must read TRACK and locked), the set
  path's codes, the band with CPC, nt (the periods in the set position X,
  register 12 bits 7 and 6) and the set path follower's state (8 A_cal,
  half its first-lock sum of 16 A, and its steps e since, registers 15, 6
  and 7), and
  the period path's codes eight times, seven housekeeping cycles apart, so
  that the reads fall on every phase of its dither; their mean, rounded, is
  the A of the follower's history. The logic is then built once more with
  the track preset of that state (make track-rtl: START_PRESET = 2, the
  sequencer's TRACK_PRESET): from reset it is in TRACK with those codes and
  the strobe enabled, so the decimated set path follows on from the state
  the cold start had reached. The same build drives both runs.
- The runs. From the same reset (released at 300 ps) the input starts at
  350 ps with 8 cycles of 250 ps (one logic clock), then 48 cycles of 255 ps
  (the step, six logic clocks). The model runs it with the track preset logic; the
  transistor deck (model/decks/agree_loop.sp) is circuits/dll.sp whole, with
  the same logic build, 15 ps input edges through 50 ohm, at 2 ps time steps.
- trajectory_err_pct: A(k), the period path's code in fine codes
  (m2 CPC + f2, m2 Gray-decoded), read at each input rise k from the step to
  the end in each run; the figure is 100 max_k |A_model(k) - A_tran(k)|
  divided by the transistor trajectory's excursion, max A_tran - min A_tran.
  A transistor trajectory that does not move gives no figure.
- placement_err_pct: P, the strobe's rise after its input rise, the mean over
  the last 16 cycles of each run; the figure is 100 |P_model - P_tran| /
  P_tran. The placements themselves are printed as notes.

Both the transistor dll and the model have the park gate, the detector's
selects and the strobe feedback (in TRACK the selects are 0 and the park
gate is open), and the model's blocks are measured with the dll's loads.
Both runs take the logic's clock-to-output of the model's table (t_logic,
the kit's flip-flop simulated at the corner by the dff deck), passed to
scripts/gen_logic_sp.tcl as tcq=PS. The bench also compares the period
path stage by stage (agree_stages in model/agree.tcl): each rising edge's
receiver, cdc, line to the selected tap, mux 2, fine line 2 and vdc in the
transistor run against the table at the codes that edge ran at, and the
detector's comparison x (fo2 less the next ck_tdc) against the model's, as
notes.

Figures (bench agree; the first three columns `signoff sim
signoff/loquart.toml agree --corner C` on commit 939ab82's tree, before the
model divider's phase was fixed, the last the same script on the tt table
after it):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | tt, divider fixed | row |
|---|---|---|---|---|---|
| trajectory_err_pct | 66.67 | 66.67 | 66.67 | 66.67 | at most 20 |
| placement_err_pct | 9.66 | 11.26 | 7.82 | 7.20 | at most 20 |
| settled placement, model / transistors, ps (T/4 = 63.75) | 58.98 / 65.29 | 57.48 / 64.77 | 57.11 / 61.95 | 60.59 / 65.29 | |
| the model's locked state: band, CPC, A | 1, 4, 37 | 0, 4, 27 | 3, 5, 52 | 1, 4, 37 | |
| transistor run, s of ngspice (56 cycles) | 625 | 548 | 639 | | |
| whole bench, s (one corner alone, blocks measured) | 996 | 991 | 979 | | |

In the CI run of `signoff run signoff/loquart.toml` at commit 10c804c (the
divider fixed, the agree bench taking the model bench's block table at each
corner): trajectory_err_pct 66.67% at tt, ss and ff, placement_err_pct
7.78 / 7.84 / 5.69% at tt / ss / ff; each agree run took 698 to 754 s.

With the set path follower of rtl/set_follower.sv (commit e5d8c7b's tree),
`signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C` gave
trajectory_err_pct 66.67% and placement_err_pct 10.15% (settled placement
model 60.57 ps, transistors 67.42 ps); the transistor run took
1735 s of ngspice for 56 cycles and the block measurements 953 s, on the
shared machine with other runs beside it. Not run at ss and ff.

The trajectories have the same shape (a step of one code every logic clock
from the step to a turn); they part where one run decides one update
differently, one to two codes (docs/failures/agree_trajectory.md, with what
model accuracy the same decisions need). The
transistors place the strobe 1 to 2 ps after T/4 from the model's codes,
the model 3 to 7 ps before it: the model's strobe path is 5 to 7 ps short.

## Logic timing estimate

A pre-placement estimate of the logic's setup and hold, `make sta`
(scripts/sta.tcl, sta/loquart.sdc, sta/report.tcl): yosys (read_slang of the
sources of mk/rtl.mk, synth -top loquart_ctrl at the shipped parameters, the
cold start; dfflibmap and abc to the kit's RVT cells with the flow's dont-use
list), once with the SS Liberty set and once with the FF set of the flow's
asap7 platform, then OpenSTA with ideal clocks, no wire and no derate:
clk_log 1600 ps (5.0 GHz / 8), clk_hk 10 ns, the two asynchronous (the
crossings and where the logic synchronises them are in the SDC's comment).
Codes and flags must settle by clk_log's falling edge (output delay 800 ps,
decision D1); the TDC word's first synchroniser flop and rst_n are not
timed. No buffering or sizing is done (no repair), so high-fanout nets keep
one drive cell: the reset tree (one INVx1 driving 487 reset pins) and nets of
fanout 8 to 16 on the long paths are slower than a placed design's.

Run: `make sta` on the tree of commit 3845df0 (the same figures on 746b388),
78 s on one thread (102 s on 746b388; yosys about 40 s a corner). 5,122
cells, 668 flops (all mapped to DFFASRHQNx1, the kit's flop with
asynchronous set and reset, its unused pin tied).

| Figure | SS | FF |
|---|---|---|
| setup WNS (ps) | -2438.1 | -750.9 |
| setup TNS (ps) | -527676.6 | -6894.1 |
| setup endpoints violating | 619 | 10 |
| clk_log setup WNS (ps) | -2438.1 | -750.9 |
| clk_hk setup WNS (ps) | +9304.6 | +9669.9 |
| reset recovery WNS (ps) | -1696.1 | -185.6 |
| hold WNS (ps), ports included | +10.6 | +2.9 |
| hold WNS (ps), register to register | +98.5 | +40.7 |
| hold TNS (ps) | 0.0 | 0.0 |

The five worst setup endpoint groups (an endpoint group: one register, its
bit index dropped), each at its worst path; depth in cells between the
launching flop and the capturing pin:

| | SS: end (start), slack, depth | FF: end (start), slack, depth |
|---|---|---|
| 1 | u_sequencer.m1 (early_n), -2438.1 ps, 60 | u_sequencer.m1 (early_n), -750.9 ps, 60 |
| 2 | u_sequencer.clamp (early_n), -2416.8 ps, 59 | u_sequencer.f1 (early_n), -749.0 ps, 60 |
| 3 | u_sequencer.f1 (early_n), -2411.3 ps, 60 | u_sequencer.clamp (early_n), -744.4 ps, 59 |
| 4 | u_sequencer.x_code (cpc), -1722.8 ps, 58 | u_sequencer.early_n reset pin (u_rst_log), -185.6 ps, 2 |
| 5 | u_sequencer.early_n reset pin (u_rst_log), -1696.1 ps, 2 | u_sequencer.d_per (early_n), +14.2 ps, 29 |

The long paths end in the sequencer's set position at the end of the
alignments: early_n, taken at clk_log's falling edge (decision D5), makes the
last vote decision al_dec of alignment d and its result d_final, and the set
estimate calc_x reads (m1, d_final) at once ("CALC (e) at once, from calc_x's
bypass", sequencer.sv): x_est (products of cpc, mc and the coarse code, the
rounding, the carries into the coarse code and the clamps) goes into m1, f1,
clamp and x_code at the next rising edge, half a period (800 ps) later, some
60 cells deep. From cpc the same calc_x is a full-period path, 58 cells into
x_code. (The route is read from the RTL: the mapped netlist's nets have no
names; start, end, slack and depth are the estimate's.) Neither fits at
SS; at FF the half-period paths from early_n and the reset release to the
falling-edge flop fail. Cause and the fixes open are in
docs/failures/logic_setup_estimate.md; signoff/pending carries the row
logic_setup_estimate.
