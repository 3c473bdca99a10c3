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
  code on the fine line's own edges (the code of each of its two loaded
  nodes on that node's edge), so each change falls in the phase that
  the edge has just opened, every cycle, at every band and corner, and no
  step is ever held;
- one decision sets the landing cycle of both codes: mux16's enable flop
  takes clk_log at its output's fall (with the landing phase lph high, the
  codes land on the output's fall and a second flop takes clk_log at its
  rise: Landing on the longer phase, in the section Multiplexer timing
  rule), and the fine code's landing enable is
  mux16's (its output fen, high from the edge the select lands on), so the
  fine code lands on the fine line's edges of that same input cycle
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
select, on the fine line's own edges in the same input cycle (D1), so the next
edge through the path sees both new codes: fine_land has no enable of its
own but takes mux16's fen, which rises on the multiplexer output's edge that
lands the select; the fine line's next rise at its loaded node n1 and fall
at n2 belong to that same input edge, and fine_land lands the code of each
node's loads there, after the edge has crossed the node and before the next
edge reaches the node's driver (section "Multiplexer timing rule").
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

The period path's loop delay is two updates (it was three, with a first
sample at clk_log's fall and a second falling-edge flop; the rise sample
below cut one): the landing and the sample. A code set at clk_log's
rise e lands only after its fall e + 1/2 (D1: the code has been stable for
half a logic clock when it lands), and the first decision on it that can be
sampled without a race is at the next fall, e + 3/2 (D5: at clk_log's rise
the detector's output moves a few ps after the edge, and flops that took it
there could disagree). Cutting an update would need the codes to land in
the high phase, a change of the landing circuits' enable (mux16, fine_land)
that also gives up the half clock of settling behind a clock-to-output of
up to 77 ps at SS. With two updates the limit cycle was three codes over
six updates in the logic bench's model and about four over eight or more on
the transistors; with the second flop it is four over eight in the model.
A first sample at clk_log's rise e + 1 instead (four input cycles after the
fall, two or three after the detector's first decision on the new code,
racing only the decision of its own input cycle, made on the new code too),
with the second flop at the fall e + 3/2, cuts the loop delay to two updates
without a race between flops: the model bench's limit cycle three codes over
about six updates at tt_0p70V_25C and ss_0p665V_105C, against five over ten.
This is the tracking's sample now (early_p, then early_s; the alignments
keep early_n, whose first decision in d can fall in the input cycle that a
rise sample races). Its price is one row's figure: the agree bench's
trajectory figure at tt rose from 28.57% to 40.00%, the same one update
decided otherwise at the top (2 codes apart, as before) against an
excursion of 5 codes instead of 7; the gains are a limit cycle of 3 codes
where it was 5 (about 8 ps less dither in the period that the set path's
arithmetic reads), an agree window of 8 + 53 cycles at every corner in
place of 8 + 77 and 8 + 101 (183 transistor cycles over the three corners
in place of 279, some 20 CPU-minutes of CI), and the room that the
follower's half-code hysteresis needs (docs/failures/tracking_early_rise_sample.md,
with the stage timing and the runs).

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
gives f_high 5.74 GHz and band 7 at ff -20 C f_low 2.42 GHz; adjacent bands differ by at most 1.25 in tau. The line bench now runs at 3 ps steps with the dll's tap loads as saff_dload and mux16_path and Newton's vntol 1e-4 and abstol 1e-10 (its header): f_high 5.6965 GHz at ss 105 C and f_low 2.4012 GHz at ff -20 C (`signoff sim signoff/loquart.toml line --corner C`, the tree of commit c40628e). The steps alternate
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

## Both ends of the temperature range

Each process corner runs at -20 and 105 C wherever a row asks for both ends
(the line, fine and mux rows), and every block deck of the model, loop and
agree benches converges at both ends of every corner: `signoff sim
signoff/loquart.toml model --corner C --at temp=T` ran whole, every deck
to its end and every row of the model met, at tt_0p70V_25C -20 and 105 C
(commit dc7371c), ss_0p665V_105C -20 C and ff_0p735V_m20C 105 C (commit
fd8c4d6), and at the corners' own ends (fd8c4d6 at tt and ss, dc7371c at
ff); the dff deck needed a power-up start for it
(docs/failures/model_dff_cold_op.md), and the line deck starts from one
too (docs/failures/model_line_first_segment.md). The hot end
is the slower at every process corner, in every band: tau of the line
bench (`signoff sim signoff/loquart.toml line -j 1`, every corner at both
ends, the tree of commit 565e3bc, wire_scale 1), ps, bands 0 to 7:

| corner, temperature | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C, -20 C | 15.253 | 18.494 | 19.736 | 23.060 | 23.684 | 27.058 | 28.242 | 31.637 |
| tt_0p70V_25C, 105 C | 17.033 | 21.035 | 22.552 | 26.692 | 27.581 | 31.805 | 33.258 | 37.466 |
| ss_0p665V_105C, -20 C | 19.702 | 24.019 | 25.453 | 29.870 | 29.842 | 34.313 | 35.686 | 40.114 |
| ss_0p665V_105C, 105 C | 21.943 | 27.261 | 29.079 | 34.579 | 34.763 | 40.365 | 42.116 | 47.675 |
| ff_0p735V_m20C, -20 C | 12.338 | 14.864 | 15.970 | 18.569 | 19.639 | 22.276 | 23.360 | 26.028 |
| ff_0p735V_m20C, 105 C | 13.763 | 16.852 | 18.179 | 21.384 | 22.749 | 26.031 | 27.302 | 30.573 |

tau at 105 C is 1.12 to 1.18 times tau at -20 C at tt, 1.11 to 1.19 at ss
and 1.12 to 1.18 at ff (band 0 the least, band 7 the most), so at 0.665 V the slow
corner has no temperature inversion in these cells: ss_0p665V_105C at 105 C
is the slowest point and ff_0p735V_m20C at -20 C the fastest, as the
corners take them. The kit's regular-threshold flop of the logic is slower
hot too (clock to QN 60.16 / 58.41 ps at ss -20 C against 62.98 / 63.46 ps
at 105 C: the failure note above).

## Fine line: LSB and coverage

Four binary-weighted switched loads, spread over six inverter nodes in two
groups of three (a0, a1, n1 and b1, b2, n2), each node of weight 5 (bit 3
and bit 1 in halves) with its own driver, so that no node's transition
nears the shortest pulse; each bit's load sits on a rising node in one
group and a falling node in the other, so every edge meets each load once
rising and once falling. The former line carried the loads on two nodes
(n1 about 151 fins of switched capacitor behind a driver of nfin 4) and
lost 80 ps pulses at code 15 at the slow corner
(docs/failures/fine_line_lost_pulse.md). Figures of the new line
(circuits/fine_line.sp's header; fine bench, `signoff sim
signoff/loquart.toml fine --corner C` at tt_0p70V_25C, ss_0p665V_105C and
ff_0p735V_m20C, -20 and 105 C, wire_scale 1 and 2, the tree of commit
40c793f): range behind the multiplexer 88.36 ps rising at ss 105 C (the
former line 88.35), LSB at 5 GHz 5.76 ps there (6.31 ps with doubled wire,
4.11 to 4.97 ps at tt); cover_ratio at least 1.7979 (ss -20 C) and, with
doubled wire, 1.4795 (ss -20 C), band 7 each time, against 1.6824 and
1.3523 before; loaded nodes' 10-90% transitions at code 15 at most 44.6 ps
at ss 105 C with doubled wire (cell run), where the former n1 took 91 ps.
No pulse is lost at codes 0, 8 and 15 at 40% or 60% duty of 5 GHz. The
rising edge after the 80 ps low phase of 60% duty comes early, most at code
15 and at ss 105 C: 0.282 LSB (1.62 ps) and 0.591 LSB (3.73 ps) with
doubled wire on the tree of commit 40c793f (n2 then loaded with 12 fins),
0.3354 and 0.7833 LSB in the sign-off runs of commits a99add7 and 36a715e
with fine_land's 16 fins on n2, against the fine bench's quarter LSB
(0.070 to 0.192 LSB at tt, 0.118 and 0.149 at ss -20 C). The second
attempt's cell runs (docs/failures/fine_line_lost_pulse.md) put 1.90 ps of
a 1.93 ps early edge on the capacitors' charge lagging through their
switches, 0.13 ps with no switch. A smaller range or more loaded nodes a
group shorten it; the first costs coverage, the second the landing
(below, Fine landing on each loaded node), so the miss stands on
signoff/pending (fine_pulse_delay). The model's tables stay measured at 50%
duty.
The fine bench's cost is its simulated time at 2 ps steps: about 3 Newton
iterations a time point in every short-pulse block and band window, and no
idle stretch to cut at ss_0p665V_105C, 105 C with doubled wire (the band
bits switch 11 to 30 ps after the last measured edge leaves the fine
outputs). Its windows' edges start with the band switch (tlead 0), and the
band windows' input is a B source's pwl(), without the breakpoints after
which ngspice cuts the step: 7042 time points a run where the deck of
commit 4b096cd took 7570, 6.8% fewer Newton iterations and 7.4% less CPU
(bare ngspice, the twelve runs of both decks, ten of them side by side at a
load of 4 to 8), every cover within 0.0017 and every short-pulse figure as
before. Looser Newton tolerances, a longer step and breakpoint-free
short pulses were tried and moved covers or shifts beyond 0.005 and 0.01
LSB (benches/fine.sp's run-time notes); the aim of 30% less CPU a run is
not met (signoff/pending, cell_bench_time).
The text below, to the table, is the former line's. The range must exceed
one coarse cell in every band, behind its multiplexer, at every corner (rows fine_covers_cell and
fine_covers_cell_wire2x), with room for the coarse step: the former line
(range 45.6 ps, LSB 3.04 ps) covered 1.01 cells at ss 105 C with the wire
doubled and 0.99 at ss -20 C, so its capacitors and switches were widened
1.45 times. Behind its multiplexer (fine bench, `signoff sim
signoff/loquart.toml fine`, every corner at -20 and 105 C), least over bands
and both lines, band 7 and fine line 1 each time: 1.67 cells (ss -20 C) and,
with the wire doubled, 1.34 (ss -20 C) and 1.36 (ss 105 C). The fine bench as it now
runs (2 ps steps, the SR latch as its input gates, vntol 1e-4 and abstol
1e-10; `signoff sim signoff/loquart.toml fine --corner ss_0p665V_105C`, the
tree of commit c40628e): 1.6824, 1.3523 and 1.3633.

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

### A fine line whose loads follow the band (weighed, not built)

The fine line's range is one for all bands, while the cell it must cover
grows about twofold from band 0 to band 7 (tau 15.81 to 33.47 ps at tt, 21.77
to 47.56 at ss, 12.14 to 25.56 at ff: the model bench's line deck, in the
loop bench's runs on the trees of commits 8650a7b (tt) and e6f1add (ss, make
loop-at) and the model bench's on that of d722bd4 (ff)); so the least
cover is band 7's and every faster band's LSB is coarser than its cell needs.
The range behind the multiplexer (the same runs' delay tables, t_fine1_r at
code 15 less code 0) is 57.3 / 69.0 / 91.0 ps at ff / tt / ss, an LSB of
3.82 / 4.60 / 6.07 ps. Loads that follow the band bits, as the coarse cell's
do, would hold the LSB at a fixed share of the band's own cell: with the
range set to 1.15 cells (the cover margin that the fine line's sizing aims
at) the LSB is 1.15 tau / 15. At 4.0 GHz, in the band the search takes:

| corner | band, cells a period | tau ps | LSB now ps | LSB following the band ps | quantisation and conversion terms of the placement budget, linear (2.44 LSB) ps, now / following |
|---|---|---|---|---|---|
| tt_0p70V_25C | 1, 13.0 | 19.19 | 4.60 | 1.47 | 11.2 / 3.6 |
| ss_0p665V_105C | 0, 11.5 | 21.77 | 6.07 | 1.67 | 14.8 / 4.1 |
| ff_0p735V_m20C | 3, 13.7 | 18.20 | 3.82 | 1.40 | 9.3 / 3.4 |

(tt's band and cells from the loop bench's insertion state on commit 8650a7b,
band 1 with c's result 12 cells and 5 codes; ss from the logic bench's
duty_ss_4p0 cases, 11.44 cells in band 0; ff's band is the one of at most 15
cells a period with the most cells among the taus above, not read from a
run.) The linear sum of the budget's LSB terms falls by about 3 (the
decision offset's quarter and the replicas stay), so the linear budget
would meet 6 ps at every corner where today only the root-sum-square and
the loop bench's measured placement (0.342 / 5.339 / 1.067 ps) do.

What it costs, as far as it was weighed:
- Devices: each of the fine line's switched loads becomes three band-weighted
  parts (binary over b0..b2, as coarse_cell's bands), each behind a switch
  in series with its fine bit's, about three times the fine line's switch
  and capacitor devices on both lines, and the band bits' drivers take the
  gates of both lines' band switches on top of the coarse line's 88 to 247
  fins (logic_drv_heavy's edge budget, under one cell at ss, would be
  checked again).
- The landing: none new. Band bits move only in the band search with the
  strobe parked; fine_land lands the fine code as now; the series band
  switch adds its resistance to each load's path, so the loaded nodes'
  settling (the short-pulse shift, row fine_pulse_delay) would be measured
  again, with slower bands having the longer periods to settle in.
- The model's tables: a fine line's delay per code and per band (16 x 8
  entries each line, where the line deck now measures eight codes, one a
  band segment): the line deck would hold each segment at more codes, or
  the table would scale each band's codes from one measured profile, with
  the error of that scaling in the model's budget; the logic bench's tables
  with them.
- The logic: CPC becomes about 15 / 1.15 = 13 codes a cell in every band,
  so the integer CPC's half-code error is a 26th of a cell instead of up
  to an eighth (CPC 4 in band 0 at ss: 3.59 measured), which also shrinks
  the drift that coarse steps add up (row logic_drift_placement); calc_x's
  and d_start's widths hold (CPC stays within 4 bits).
Not run: no netlist of such a line exists; the figures above are the
present runs' taus and LSBs and the budget's own arithmetic.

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
of each of the fine line's two loaded nodes on that node's edge of the same
input cycle (n1's rise, n2's fall; mux16's fen), both only while clk_log is
low.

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
  duty from the logic (the TDC word) and a polarity input; built in the
  cells (lph), not yet driven by the logic: Landing on the longer phase,
  below;
- a faster decoder: still decoder plus latch.

Built (as first built; the clock combiners and the landing clocks as they
stand are the fifth attempt's, in Landing on the earlier tap below): mux16
has 16 landing latches (land_lat cells, sel<k> = not decb<k>)
between a static decoder and the four sections (mux_sec cells), a second
combiner ck = nand(y0..y3) that drives the landing clock only, a landing
clock g = (ck and en_all) or frc, and an enable flop on out (cleared while
clk_log is high, set in a low phase of out after clk_log fell), so that a
code lands on the first rising edge of out after a full high phase with
clk_log low, never inside a phase. A section whose selects are all low
rests at vdd, ungated (section enables that held it low and took it out of
both combiners were built and taken out again: Section enables, below). The fine code's landing takes the same decision: mux16 puts out fen
(en_all and a latch of en_all taken while g is high), which rises on the
landing pulse that lands the select, and fine_land (no enable of its own)
lands the code of the fine line's n1 loads while n1 is high and that of its
n2 loads while n2 is low, with fen high: the same input edge as the select
(docs/failures/fine_land_cycle_early.md), at each node after that edge has
crossed it and before the next edge reaches the node's driver (section
"Fine landing on each loaded node" below). A guard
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
was low from 3.641 / 3.655 / 3.633 ns on (137 / 131 / 118 s a run; with the
former sections, not run again since). circuits/mux16.sp, a level of the
landing circuits/mux16_land.sp (381 devices) and the data path
circuits/mux16_path.sp (60), 441 devices in all (497 with the section
enables, since taken out); circuits/fine_land.sp, 124 devices (72 before
its per-node outputs); all hand-written, with the
leaf cells circuits/mux_sec.sp and circuits/land_lat.sp.

Figures of the former sections (nodes at vdd when not selected, plain nand
combiners; the tree of commit 453098b and before) (mux bench, a step up from tap code 3 to 4 and a step down from 4 to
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
not gate on it. (Those fine_land and fine_slack columns are of the cells
before the landing on each loaded node; its figures are in the section
"Fine landing on each loaded node" below.)

Run times of the bench (wall time of each `signoff sim` call, two runs side
by side on the shared machine, both ngspice runs at one thread): 469, 699, 615 and 421 s at tt -20 C, ss 105 C, ff -20 C and ff 105 C with at most 2 ps a step (as committed); 428 and 378 s at tt 105 C and ss -20 C with at most 3 ps. The
aim of 2 minutes a run is not reached: the run is one transient of 8 bands
of three pulses each (the clk_log case needs a pulse on which the landing
enable is taken up), at most 2 ps a step.

Run time with the bench's simulator settings of commit e3adad7 (the
operating point from the supply power-up alone, in place of Newton, gmin
and source stepping, which fail at -20 C first; Newton tolerances reltol
2e-3 and vntol 0.1 mV; still at most 2 ps a step; commit f21530d changed
its comments only), on the cells of commit 2959f75. The deck before is
the bench of commit 2959f75, run in bare ngspice on one thread (`tclsh
scripts/header.tcl CORNER DIR temp=T wire_scale=W`, the deck with `rusage
all` added at its end; wall and CPU from `/usr/bin/time -v`). The deck as
committed ran in `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`, wire_scale 1 and 2 side by side (each run's wall time from
its run folder, its deck written to its log's last line; each run's CPU
read from /proc every 2 s, the last reading). The load is the 1-minute
load at the start; wire_scale 1 / 2 in each cell:

| corner | temp | before: wall s | before: CPU s | before: load | now: wall s | now: CPU s | now: load | rule_margin_ps before | rule_margin_ps now | largest margin move ps | runts (both) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 331 / 361 | 328 / 359 | 1.73 / 1.73 | 326 / 343 | 322 / 340 | 5.69 | 8.476 / 2.151 | 8.473 / 2.157 | 0.013 / 0.014 | 6 / 7 |
| tt_0p70V_25C | 105 | 326 / 385 | 316 / 379 | 6.94 / 4.30 | 256 / 264 | 249 / 260 | 7.20 | 7.284 / -0.787 | 7.279 / -0.764 | 0.023 / 0.025 | 7 / 5 |
| ss_0p665V_105C | -20 | 540 / 510 | 425 / 488 | 6.40 / 7.06 | 357 / 397 | 350 / 391 | 5.55 | -2.433 / -15.227 | -2.424 / -15.211 | 0.024 / 0.019 | 5 / 5 |
| ss_0p665V_105C | 105 | 310 / 368 | 299 / 357 | 6.91 / 6.91 | 262 / 298 | 261 / 295 | 5.47 | -4.302 / -17.316 | -4.295 / -17.421 | 0.025 / 0.135 | 4 / 5 |
| ff_0p735V_m20C | -20 | 376 / 547 | 370 / 425 | 4.30 / 6.40 | 376 / 387 | 314 / 320 | 5.54 | 9.419 / 8.765 | 9.423 / 8.765 | 0.015 / 0.012 | 0 / 4 |
| ff_0p735V_m20C | 105 | 377 / 318 | 363 / 316 | 7.06 / 5.41 | 348 / 360 | 334 / 344 | 3.86 | 8.638 / 7.546 | 8.641 / 7.543 | 0.010 / 0.011 | 1 / 4 |

The tt_0p70V_25C, -20 C row is from a second call on commit f21530d; the
first, on commit e3adad7, took 295 / 318 s wall and 598 s CPU for the
pair (`/usr/bin/time -v` of the call) and printed the same figures. The
twelve runs took 3580 CPU seconds (60 CPU-minutes) against 4425 (74) for
the deck before.

Every margin that the post script prints (per band and step, both
multiplexers) stays within 0.135 ps of the deck before, and every run has
the same runts in every band and step. The largest move is band 0 at
ss_0p665V_105C, 105 C with doubled wires (margin_out of its step up
-0.135 ps, tau of band 0 -0.043 ps): there the deck before started from
the operating point that source stepping found, with the flops' outputs
at mid-supply, and the power-up starts it from resolved flops; the other
bands of that run move by at most 0.030 ps. The two corners run both ways
in bare ngspice have the same time points (every step at the 2 ps limit)
and 8 and 9% fewer Newton iterations (12528 against 13595 at
tt_0p70V_25C, -20 C, wire_scale 1; 14130 against 15559 at 105 C,
wire_scale 2); the operating point took 41 to 86 s at -20 C and 12 to 20
s at 105 C before, 13 to 15 s now. The shared machine ran the deck before
at 18 to 34 ms a Newton iteration from run to run, so the times compare
loosely and the counts exactly. The aim of 2 minutes a run is not reached:
the levers tried and dropped (longer steps, a shorter wait after each band
code change, cheaper loads on the taps that no figure reads) are in the
failure note on the bench's run time (Mux bench: its run time against an
aim of 2 minutes a run).

With the former sections the step down across a section boundary shortened
the output pulse: the new section's node rested at vdd and had not
discharged when the new tap fell (docs/failures/mux_section_handover.md,
first two attempts).

### Landing on the longer phase (fourth attempt at the section handover)

(The landing phase and its landing clock, timed from the landed tap alone,
are the product's; the bench's 40% / 60% duties were replaced by those of
the fifth attempt at the landing, the next subsection, whose cells were
not kept.)

The landing phase lph (mux16's and fine_land's input, one net from the
logic) picks the edge that a code lands on: lph low, the rise of the
multiplexer's output, in the high level (as before); lph high, its fall, in
the low level after it. With the input's duty between 40 and 60%, the
longer phase is at least half the period, so a step lands in a level of at
least 100 ps at 5 GHz, against 80 ps in the high level at 40%: lph = 1 when
the high pulse is the shorter phase. The TDC word holds the pulse width in
cells as well as the period, so the logic sets lph from it (rtl/lph_ctrl.sv,
below: The landing phase from the TDC word; circuits/dll.sp still ties the
cells' lph low, the logic's output lph is generated on a net of its own).

Built (circuits/mux16_land.sp, circuits/fine_land.sp, their headers): the
landing clock g = (ck and en_gr) or (ckn and en_gf) or frc, ckn = not ck;
en_gr from the enable flop on out as before, en_gf from a second flop with
its phases swapped, clocked by ck and ckn, so that each landing edge's
enable is taken in the phase before it; each enable a nand3 of clk_log_b,
its flop and the phase into an inverter nfin 6; the fen latch set while
clk_log is high, so that fen rises on the landing edge itself. fine_land
lands both nodes' loads while n2 is high when lph is high. With lph high g
stays high through a resting low phase, so the enables must close g before
a code moves after clk_log's rise (g fell 59 ps and fen 45 ps after it at
ss_0p665V_105C, 105 C). mux16 490 devices (441 before), fine_land 142
(124).

The mux bench (benches/mux.sp) steps across the section boundaries 11|12
(bands 0 and 1), 7|8 (2 and 3) and 3|4 (4 to 7), at 40% duty (lph high, the
fall landing) in the even bands and 60% (lph low) in the odd ones, each
band placing its start codes under a reset pulse; its band bits come
through logic_drv_heavy and its fine outputs carry pd_sel as in the dll.
Figures: the runs below (`signoff sim signoff/loquart.toml mux --corner
CORNER --at temp=T`, which runs wire_scale 1 and 2 side by side, on the tree
of commit cc086d3: the bench with the Newton tolerances vntol 1 mV and
abstol 1 nA; every rule margin within 0.02 ps of the same runs on the tree
of commit a7f0386, whose fine_slack figures differ by more since the fine
cells changed; against the bench before the tolerances, on the same cells
(commit 4b096cd), every printed margin within 0.052 ps and fine_slack
within 0.066 ps in the six runs compared: wire_scale 1 at tt_0p70V_25C,
-20 and 105 C, both wire scales at ss_0p665V_105C, 105 C and at
ff_0p735V_m20C, -20 C).

| corner | temp | rule_margin_ps | worst | runts | landing ps, rise / fall | fine_slack ps | wire_scale 2 | worst | runts | landing ps, rise / fall | fine_slack ps | CPU s, both runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 21.080 | band 7, up | 0 | 51.7 .. 55.5 / 56.7 .. 57.6 | 32.115 | 20.529 | band 7, up | 0 | 59.7 .. 64.4 / 65.6 .. 67.1 | 21.510 | 558 (load 7.35 at the start) |
| tt_0p70V_25C | 105 | 21.122 | band 7, up | 0 | 57.1 .. 60.8 / 66.3 .. 66.8 | 21.742 | 18.998 | band 0, down | 0 | 66.3 .. 71.4 / 76.6 .. 77.8 | 11.977 | 543 (load 6.10 at the start) |
| ss_0p665V_105C | -20 | 18.132 | band 0, down | 0 | 65.3 .. 69.7 / 73.4 .. 74.6 | 11.925 | 5.236 | band 0, down | 0 | 78.1 .. 85.9 / 88.3 .. 90.3 | 2.330 | 615 (load 7.40 at the start) |
| ss_0p665V_105C | 105 | 12.892 | band 0, down | 0 | 72.5 .. 77.3 / 84.2 .. 86.2 | 3.975 | 20.095 | band 0, down | 2 (b0 up, b0 down) | 87.2 .. 94.5 / 98.5 .. 104.2 | 15.173 | 583 (load 6.54 at the start) |
| ff_0p735V_m20C | -20 | 17.908 | band 7, up | 0 | 42.9 .. 46.0 / 45.9 .. 46.5 | 44.779 | 17.609 | band 7, up | 0 | 47.5 .. 51.4 / 51.2 .. 52.2 | 38.477 | 502 (load 3.26 at the start) |
| ff_0p735V_m20C | 105 | 18.181 | band 7, up | 0 | 46.7 .. 49.9 / 53.3 .. 54.0 | 35.589 | 17.636 | band 7, up | 0 | 52.5 .. 56.2 / 59.8 .. 60.4 | 28.421 | 454 (load 3.70 at the start) |

Landing: the first select change after the old tap's edge into the level,
least and greatest over the bands of that phase (rise: 60%, lph low; fall:
40%, lph high). CPU: user and system of the `signoff sim` call (both runs),
the 1-minute load at its start: 3255 s for the twelve runs, at loads of
3.3 to 7.4 with other work on the machine. The tolerances cut the work, not
the span: side by side with the bench before them (commit 4b096cd, vntol
0.1 mV, abstol 1 pA) in bare ngspice at tt_0p70V_25C, 105 C, wire_scale 1,
243.3 against 261.6 s (-7.0%) and 13891 against 15681 Newton iterations
(-11.4%) at the same 4280 time points; 13737 against 15427 iterations at
tt, -20 C, wire_scale 1 and 18921 against 19731 at ss_0p665V_105C, 105 C,
wire_scale 2 (docs/failures/mux_bench_run_time.md, where the time goes).
The bench of commit a7f0386 took 2671 s for the twelve at loads of 3.3 to
6.6, the bench of commit e3adad7 (3|4 and 40% only) 3580 s at 3.9 to 7.2,
and the pair at ss_0p665V_105C, 105 C of the bench of commit 509acca 400.7
s from a load of 0.25. The far taps, 7 more cells, the reset pulse of each
band and the second enable flop are paid for by the TDC taps' flops as
saff_dload and the phase detector's pins as in the fine bench (no clocked
saff left in the bench).

A fall landing waits for the selected section's node to rise through its
weak pull-up and for ck's nand stack and ckn, so it comes up to 12 ps later
after the old tap's fall than a rise landing after the old tap's rise
(84.2 to 86.2 against 72.5 to 77.3 ps at ss_0p665V_105C, 105 C); the low
level it lands in is the longer phase at 40%, so the step down at the 200 ps clamp, the binding case before,
keeps a margin at every corner. The rule is met in every run with a single
wire load (least 12.892 ps, ss_0p665V_105C at 105 C, band 0's step down at
40%), and with doubled wires the least margin is 5.236 ps (ss_0p665V_105C
at -20 C), but that run at 105 C has two runts, so row mux_rule_wire2x
takes no value from it. The runts left are at the
fine outputs, not the multiplexers': at ss_0p665V_105C, 105 C with doubled
wires the 90 ps input pulse of band 0 is 61.5 ps high at t12 and 37.5 ps at
multiplexer A's output (its rise 64 ps and fall 40 ps after the tap), and
both fine lines lose that first pulse (docs/failures/mux_section_handover.md, fourth
attempt). With the clock combiner's nmos stack of nfin 4 (commit 45943bb)
the fall landing came 97.3 to 98.6 ps after the old tap's fall at
ss_0p665V_105C, 105 C and the least margins were -0.145 / 1.709 ps there,
7.933 / -9.135 ps at ss -20 C (wire_scale 1 / 2), 15.222 to 16.001 ps at tt
and 12.153 to 13.424 ps at ff; with nfin 8 (mux16_path's header) ck falls
earlier in the section node's rise: the table above.

### Landing on the earlier tap (fifth attempt at the landing; built, measured, not kept)

Status: the cells of this attempt were built and run (commit 13b4ecf) and
are not in the product: in the loop bench they moved three rows that the
fourth attempt's cells meet (runts_transistors 44.11 / 43.52% at tt / ff
and 45.20% at ss, against 48.33, 48.33 and 47.91%; placement 6.468 ps at
tt; power 0.5765 mW at tt against 0.476; `signoff sim signoff/loquart.toml
loop --corner C` on commit 93d38e0), through the multiplexer's and the
cells' falls coming later than their rises (below) and the two clock
stacks' switching. The cells are the fourth attempt's again (commit
cf07374's mux16, mux16_land, mux16_path and mux_sec); the mux bench keeps
this attempt's duties, so rows mux_rule and mux_rule_wire2x are judged at
50% and the hysteresis's edges on those cells (signoff/pending). What
follows is the attempt as run.

The logic sets lph from the synchronised TDC word (h and l, the word's
first whole runs of ones and zeros, in cells): lph <= 1 when l - h >= 1,
lph <= 0 when h - l >= 1, each after 4 agreeing clk_log words, held
otherwise. Read to a whole cell, the landing may stay in the shorter phase
while |duty - 50%| < x = tau/(2T): at 50% in either phase, and at the
hysteresis's edges (50% - x with lph low, 50% + x with lph high) in the
shorter one, 88.2 ps at ss_0p665V_105C in band 0 (T = 200 ps, tau = 23.5
ps). The mux bench now judges those duties (benches/mux.sp, band table):
band 0 50% - x (lph low) and band 1 50% + x (lph high) at the fast end,
bands 2 and 3 40% (lph high) and 60% (lph low), where a landing's enable
is taken in the 40% phase before it, bands 4 and 5 50% with lph low and
high, bands 6 and 7 50% - x and 50% + x again in the slow bands, where the
step up's lower bound binds. Eight landings, one a band, as before.

On the cells of commit 2d86c61 (the landing of the fourth attempt) this
bench read, at ss_0p665V_105C, 105 C, -17.147 ps (band 1, step down: the
fall landing 86.6 ps after the old tap's fall in a window ending at 71.1
ps) and -32.913 ps with doubled wire (band 0, step down), one runt in each
(band 4's step down, 50%) (the bench of this change in bare ngspice,
`tclsh scripts/header.tcl ss_0p665V_105C DIR temp=105 wire_scale=W`, 291
and 331 s of CPU; its bands 5 and 6 then had the wrong duties, 43.75 and
56.25%, from a parsing slip since fixed in the band table; the figures
quoted are of bands 0, 1 and 4).

The window, from the old tap's edge into the level, is tau .. p on a step
up and 0 .. p - tau on a step down (p the landing phase's length); a
landing timed from the old tap must lie in tau(band 7) .. p - tau(band 0),
50.7 .. 64.7 ps at ss_0p665V_105C, 105 C, against 72.5 .. 86.2 ps that the
landing took. Timed from the earlier of the two taps' edges (on a step
down the new tap, a cell ahead), both directions' window is tau .. p from
that edge: 23.5 .. 88.2 ps in band 0, and the step up keeps its lower
bound, the later tap's edge, 50.7 ps after the earlier in band 7. Options
weighed:
- a faster clock from the old tap alone (clock nodes of their own, off the
  output combiner): in the sizings tried (copies of the bench, bare
  ngspice, not kept) the step up's landing, timed from the old tap, came
  to 66 .. 80 ps on the rise and 64 .. 94 ps on the fall, never both under
  64.7 ps, and a faster node rise (a stronger pull-up) slows the node's
  fall and so the rise landing;
- a clock gate driven by the section nodes directly (ahead of the
  combiner; not built): a gate that drives the latches' clocks (48 fins)
  loads the node that sets the output, whose rise through its weak pull-up
  is most of a fall landing's delay (an estimate from the node's load and
  pull-up, not a run);
- the earlier of the landed and the next tap (built), on clock stacks of
  their own.

Built (circuits/mux_sec.sp, circuits/mux16_path.sp, circuits/mux16_land.sp,
their headers): each section has two clock nodes, yo on the landed selects
and yn on the next code's (the decoder's one-hot outputs before the
latches), on a second data nmos per tap, nfin 2; ck = nand(yo) and ckx =
nand(yn) (pmos and nmos 12). The make clock g = (en_gr and (ck or ckx)) or
(en_gf and (ckn or ckxn)) or frc opens the latches' pmos side (the new
select rises) on the earlier rise, or with lph high the earlier fall (ckn
and ckxn skewed, pmos 12 and nmos 4, for that fall); the break clock gk =
(en_gr and (ck or ckxd)) or (en_gf and (ckn or ckxn)) or frc, ckxd two
stages after ckx, their nmos side (the old select falls). So on a rise
landing's step down the old select falls 14 to 15 ps after the new one
has risen at ss_0p665V_105C: with both on one clock the step down in band 4 (tau 36.9
ps) landed on the new tap's rise before the output had risen from the old
tap, and the new section's node, at vdd before, set that rise 22 ps late
(a runt, 84.8 ps against about 108); with a delay of 9 ps band 0's step
down was a runt (53.7 ps): the new node had not fallen far when its tap
fell. A fall landing needs no such order: the new section's node rests
high and its tap is low. The clock combiner is off the section nodes y,
which carry out's combiner alone, so out is faster (below); its nmos
stacks went from nfin 3 to 2, so that out's fall less its rise stays
as it was (1.3 to 1.8 ps at ss_0p665V_105C, 105 C, against 0.2 to 1.6).
The fine code's decision is unchanged: fen's latch takes en_all on the
make clock, the edge that lands the new select. The guard, reset and the
two enable flops are as before; frc drives both clocks (its inverter
nfin 4, its devices in each aoi nfin 2: with the break clock's aoi on frc
as well, at nfin 2 and 1, the reset pulse of band 4 at ss_0p665V_105C,
105 C with doubled wire opened the make clock late and the start code's
select rose after the band's checks had begun). mux16 618 devices (490
before): mux16_land 486, mux16_path_ck 132.

What it costs: every tap carries the clock data devices, 2 fins of gate a
multiplexer more (4 a tap in the dll): tau of band 0 in the mux bench
23.54 ps against 22.06 at ss_0p665V_105C, 105 C (+6.7%). out's delay from
its tap is 10 to 11 ps shorter at ss_0p665V_105C, 105 C (below).
mux16's ports are unchanged; mux16_path keeps its ports (the decks that
hang the data path alone on the taps, benches/line.sp, benches/fine.sp and
the model's line deck, carry the clock stacks with it).

Figures (mux bench, `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`, which runs wire_scale 1 and 2 side by side, on commit
13b4ecf, at most 2 ps a step; rule_margin_ps and the worst band and step
from the post script, "none" where a run was not measured in full, with
the least of what was; landing: the first select change after the earlier
tap's edge into the level, least and greatest over the bands of each
landing phase (rise: lph low, bands 0, 3, 4, 6; fall: lph high, bands 1,
2, 5, 7), for a step down the post's t_land plus the band's tau (rising
edges) or tau_fall (falling edges); fine_slack the least over bands and
steps; CPU: user and system of the `signoff sim` call (both runs), its wall
time and the 1-minute load at its start):

| corner | temp | rule_margin_ps | worst | runts | landing ps, rise / fall | fine_slack ps | wire_scale 2 | worst | runts | landing ps, rise / fall | fine_slack ps | CPU s, both runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665V_105C | 105 | 7.409 | band 0, down | 0 | 70.5 .. 77.0 / 76.7 .. 81.6 | -29.058 | -1.632 | band 0, down | 0 | 84.8 .. 91.1 / 90.7 .. 97.4 | -16.718 | 889 (482 wall, load 3.84) |
| ss_0p665V_105C | -20 | 7.82 | band 1, up | 0 | 64.0 .. 70.1 / 65.9 .. 69.6 | -32.407 | 5.092 (no value: a runt) | band 0, down | 1 (b0 down) | 76.5 .. 83.6 / 77.7 .. 83.1 | -23.38 | 741 (393 wall, load 3.42) |
| tt_0p70V_25C | -20 | 17.369 | band 7, down | 0 | 50.7 .. 55.8 / 50.7 .. 53.9 | -8.713 | 11.792 | band 1, up | 0 | 58.6 .. 63.8 / 57.8 .. 62.2 | -26.754 | 639 (321 wall, load 3.46) |
| tt_0p70V_25C | 105 | 14.167 | band 1, up | 0 | 55.7 .. 61.1 / 60.3 .. 63.6 | -22.416 | 13.649 | band 1, up | 0 | 64.8 .. 70.1 / 69.4 .. 73.2 | -30.605 | 595 (311 wall, load 3.84) |
| ff_0p735V_m20C | -20 | 13.235 | band 7, down | 0 | 42.0 .. 46.3 / 40.9 .. 43.6 | 5.003 | 12.248 | band 7, down | 0 | 46.8 .. 51.1 / 45.3 .. 48.5 | -4.608 | 562 (282 wall, load 1.92) |
| ff_0p735V_m20C | 105 | 16.48 | band 7, down | 0 | 46.0 .. 50.6 / 48.9 .. 51.2 | -6.57 | 15.665 | band 7, down | 0 | 51.4 .. 58.5 / 54.5 .. 57.0 | -19.103 | 627 (323 wall, load 4.32) |

With a single wire load the rule is met in every run with no runt: least
7.409 ps, at ss_0p665V_105C, 105 C (band 0's step
down at 44.1%, lph low: the old select's fall, 14.8 ps after the new one's
rise, 7.4 ps before the new tap falls), and 7.820 ps at -20 C (band 1's step
up at 56.25%, lph high: the earlier fall's landing in a low level of the
taps 79.4 ps long, 9 ps shorter than the input's, since the line's fall
and rise delays differ). With doubled wire: met at tt_0p70V_25C and ff_0p735V_m20C (least 11.792 ps, tt at -20 C), missed at ss_0p665V_105C: -1.632 ps at 105 C (band 0's step down, the rise landing 84.8 .. 91.1 ps after the earlier tap and the old select 16.2 ps after the new one) and at -20 C a runt in band 0's step down (a 59.7 ps output pulse; margin 5.092 ps), so row mux_rule_wire2x takes no value at ss -20 C. The window's lower bound
(the later tap's edge, a cell after the earlier) binds in the slow bands
at tt_0p70V_25C, -20 C and at ff_0p735V_m20C (band 7's step down, 13.235
ps at ff, -20 C); at ss_0p665V_105C its least is 23.9 ps.

out's delay from its tap on band 0's first pulse (rise / fall, both
multiplexers, read from these runs' waves): 36.4 .. 37.8 / 38.2 .. 39.1
ps at ss_0p665V_105C, 105 C (47.7 .. 49.2 / 49.0 .. 49.3 ps with the cells
of commit 2d86c61 on the same bench), 33.3 .. 34.5 / 32.6 .. 33.5 ps at
-20 C, 25.3 .. 26.2 / 24.4 .. 24.9 ps at tt_0p70V_25C, -20 C, 27.6 .. 28.6 / 28.8 .. 29.3 ps at 105 C, 20.1 .. 20.7 / 19.0 .. 19.3 ps at ff_0p735V_m20C, -20 C and 21.9 .. 22.6 / 22.4 .. 22.7 ps at 105 C; with doubled wire at ss_0p665V_105C, 105 C 48.5 .. 51.1 / 50.1 .. 52.3 ps.

What is left: with doubled wire the slow corner misses (above); and the
fine code of n1's loads lands after the next edge has reached n0 when the
select lands in the shorter low phase: fine_slack -29.058 ps at ss_0p665V_105C,
105 C (band 1's step down at 56.25%, lph high; -12.829 ps on the cells of
commit 2d86c61, whose select landed after the new tap's next rise and so
gave the fine code a longer low pulse, 79.2 against 65.3 ps). With lph high
fine_land lands both nodes' loads after fen and n2's rise, 68 to 85 ps after
n1's fall there (circuits/fine_land.sp): a partly landed fine code for that
one edge, not judged by a row (the bench prints fine_slack, not gating).
The twelve runs took 4054 s of CPU (67.6 CPU-minutes) against 3255 s for
the bench and cells of commit cc086d3: 618 devices a multiplexer against
490, and the shared machine's load (the pair at ss_0p665V_105C, 105 C of
commit d556970, two sizes before, 761 s).

What the fifth attempt moved in the loop (`signoff sim signoff/loquart.toml
loop --corner C` and `model --corner ss_0p665V_105C` on commit 93d38e0,
against the sign-off run of commit 996b9ea): at ss placement 3.256 ps
(5.339 before), but the strobe's steady low phase at 4 GHz shortened to
113.7 ps, so runts_transistors read 45.20% (47.91 before) and the model's
runts_model 45.63% (48.35 to 48.85 before); at tt and ff the low phase was
110.3 to 112.8 ps, runts_transistors 44.11 and 43.52% (missed), placement
6.468 ps at tt (missed; 3.983 ps at ff), power 0.5765 mW at tt and 0.7362
at ff.
The model's tables show why: the multiplexer's output now falls 3.2 ps
later than it rises (t_mux1_f less t_mux1_r, band 0, 40.318 against 37.119
ps; +0.23 ps before), and each coarse cell falls 0.22 ps later than it
rises (-0.18 ps before, the taps' two more fins of gate a multiplexer), so
the high phase that the strobe copies from the input gains about 7 ps.
Milestone 4's reset edge at 3T/4 would take the strobe's duty off the
input's and off these asymmetries; without it the attempt cannot stand.

### The landing phase from the TDC word

lph is an output of the logic (out_vec[20], rtl/bitmap.tcl's first output,
on logic_drv_heavy: 108 fins of gate in the two mux16 and two fine_land),
made by rtl/lph_ctrl.sv from the synchronised, bubble-filtered TDC word at
each clk_log edge. h is the length in cells of the word's first whole run of
ones (the high phase), l that of its first whole run of zeros (the low
phase): a run is whole where the word shows both its ends, so the first and
last runs never are, and the two runs between the first three transitions
are the two wanted. A word gives the verdict lph = 1 when l - h >= 1, lph = 0
when h - l >= 1, and none when l = h, when it holds fewer than three
transitions, or before the synchroniser is filled after reset. lph takes a
verdict only after 4 consecutive words gave it, and only at a clk_log rise
at which no code m1, f1, m2, f2 changes (the sequencer's next state,
compared in both of its copies and selected by the detector's sample as the
next state is; fine_ctrl's in the preset start): a code set at an edge lands
in the low phase of clk_log after it, with the lph that mux_rule judged it
by. Reset value 0, the rise landing.

mux_rule follows the phase: with lph = 1 the change lands LAND_CELLS cells
after the selected tap's fall, whose image in the word is the last 0 before
the first run of ones (index s - 1, s = period_encode's start_now, as P - 1
is the rise's image), so k0 = s - 1 - LAND_CELLS; with lph picking the
longer phase, at least T / 2 >= 4 cells, a one-cell step is always allowed,
as with the rise at 50% before.

Hysteresis. Each run is read to a whole cell: the three transitions are each
placed to a cell and the middle one enters twice (l - h = p3 - 2 p2 + p1), so
l - h lies within 2 cells of L - H. lph can be held in the shorter phase
while |L - H| < 2 cells, |duty - 50%| < tau / T, and set there while |L - H| <
1 cell, |duty - 50%| < tau / (2 T), half a cell over the period. Which part of
that band a period leaves depends on T / tau's fraction (a scan over the
edges' place between the taps): at the range's top, 5 GHz at the slow corner
in band 0 (tau about 22 ps, T = 200 ps, T / tau = 9.09), lph can be held in
the shorter phase while |duty - 50%| < 5.99% (44.0% / 56.0%) and set there
while it is under 5.0%, between the half-cell bound tau / (2 T) = 5.5% (44.5% /
55.5%) and the whole-cell one tau / T = 11.0% (39.0% / 61.0%, reached where T
/ tau is whole); the logic bench's scan at its 9.15 cells gives 6.25%.

Two limits of this rule, as built. The word holds the two whole runs only
where the line spans a period and the next low phase, about (2 - duty) T:
above about 10.7 cells a period no word gives a verdict, and the band search
takes the band with the most cells (8..15), so in the range only the slow
corner's top (ss 5.0 GHz, 9.15 cells) decides in the band chosen; elsewhere
lph keeps what the band sweep gave it (the sweep's bands of few cells, for
four agreeing words: in the logic bench it
reached the longer phase at 40 and 60% at ss 4.0, tt 5.0 and tt 4.0 GHz).
lph may change at an edge that also moves a code: lph_ctrl's lph_pend,
from its flops, tells the sequencer's rule (step_cand) that lph takes the
other phase at this edge, and a step must then keep the multiplexer rule in
both phases, or it waits an edge; the cells take lph while clk_log is high,
before the low phase's landings. A first form held lph at every edge that
moved a code, from the next state's codes against the present: the compare
ran through the whole next-state logic and read setup -0.1222 ns at slow
at lph's flop (`make flow FLOW_CORES=2` on commit 1058280, m2g -37.8 ps
with the compare's load), and lph barely moved in tracking, where the
period path steps a code at almost every edge.

The duty check of period_encode. At 60% duty band 7 at ss 5.0 GHz has a low
phase of one tap, which the median filter removed as a bubble, so band 7 read
12 cells and won the band search (docs/failures/logic_band_duty_bubble.md).
With the specification's 40 to 60% duty a true period code P follows a low
phase of at least 0.4 P - 1 taps, so period_encode reads no period where
5 z + 5 < 2 P (z the first run's start).

The logic bench gives the analog model an input duty (its taps' high phase;
clk_rx falls duty times the last period after it rises) and the landing of
the phase that lph picks (the select and the fine code after the output's
fall with lph = 1, the table's one d_sel for both), and ten duty cases: ss
5.0 GHz at 40, 45, 55 and 60% (40 and 60% outside the band and judged: lph
ends in the longer phase; 45 and 55% inside: lph 1 and 0, held), and 40 and
60% at ss 4.0, tt 5.0 and tt 4.0 GHz, with every lock case's checks; in
every case lph never changes with the input steady after lock (with the
first form, also only at an edge without a code change). Run: `make -s
logic-bench` on commit c8d05f5:
failures = 4 in 1 of 133 cases, ramp_ss_5p0 (the listed miss,
signoff/pending loquart:spec:logic_bench), lock_cycles = 501; every case at
50% gives the same output line by line as on commit 2d86c61; 47 s wall. `make reset-bench` 3670 checks, 0 unknown
outputs; `make rtl-test` every bench 0 failed (noreset_tb 29170 passed);
`make lint` clean, on the same commit.

The rest of the project takes lph: circuits/dll.sp puts both multiplexers
and both fine landings on it (through logic_drv_heavy), the behavioural
model (model/gen_beh.tcl) lands in both phases with the land deck's
t_land_f and t_fland_f (model/decks/land.sp run with lph 0 and 1), and the
model, loop and agree benches run with it (`signoff sim
signoff/loquart.toml model`, `loop` and `agree --corner tt_0p70V_25C` on
commits e4bcdb1, 8650a7b and 061a3d4: lock_time 444, placement 0.342 ps,
runts 48.33%, power 0.4759 mW, agree_placement 4.57%, as before lph).

### Section enables (third attempt at the section handover, taken out)

Not in the netlist: built on commit 7728cdb and taken out again, because
with them the model bench's land deck at tt_0p70V_25C (all sixteen inputs
on one receiver) never landed its select step, inside a section or across a
boundary: the old select fell in the low phase, the new one never rose and
the output stopped; with the cells of commit b8f505e the same deck landed
(docs/failures/mux_section_enable_landing.md). What follows is the record
of the attempt. Built then: in mux16_path each mux_sec section holds its node low while none of
its selects is high (pull-up off, a hold nmos on) and puts out an enable, a
nor of its own selects; both combiners compute not(and over j of (y<j> or
sen_b<j>)), a nand of the section nodes in which a section not enabled
counts as high (pull-up branches: a pmos on y<j> at vdd in series with a
pmos on sen_b<j> at out; pull-down levels: y<j> in parallel with a bypass on
sen_b<j>). On a coarse step across sections the new node is low before the
landing and stays low through its own stack, the new enable falls one nor
after the new select (make), the old one rises only after all the old
selects have fallen (break), and out keeps its level through the change and
falls with the new tap. The options weighed before (a section node kept at
its tap's level with the sections masked in the combiner; a two-phase
select change) come to this one's first half: a masked combiner; a node
held low in place of one that tracks its tap avoids the tracking sections'
dip on a step up in the slow bands (docs/failures/mux_tracking_handover_dip.md
on the branch mux-tracking), where the new node had not fallen yet. The
series pmos costs the landing 3.6 to 3.7 ps at tt_0p70V_25C (-20 C) and 4.8
to 5.0 ps at ss_0p665V_105C (105 C), and the enable pmos sits next to out so
that the branches of the sections not enabled do not load it; the sizes keep
out's fall less its rise, which the strobe's duty takes, within 1.3 ps of
the former cells' at tt and 0.3 ps at ss (mux16_path's header, with the
sizing runs). 497 devices a mux16 (441 before).

Figures (mux bench, `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`, which runs wire_scale 1 and 2 side by side, on the cells of
commit 7728cdb, the bench as committed, at most 2 ps a step; landing: the
first select change after the old tap's rise, least and greatest over bands
and steps; fine_land and fine_slack as above):

| corner | temp | rule_margin_ps | worst | runts | landing ps | fine_land ps | fine_slack ps | wire_scale 2 | worst | runts | landing ps | fine_land ps | fine_slack ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 5.455 | band 4, down | 0 | 44.2 .. 48.2 | 34.0 .. 34.8 | -8.6 | -1.016 | band 2, down | 0 | 51.8 .. 57.0 | 40.9 .. 41.9 | -10.4 |
| tt_0p70V_25C | 105 | 3.935 | band 3, down | 0 | 48.7 .. 53.6 | 38.2 .. 39.2 | -11.6 | -4.036 | band 1, down | 0 | 57.3 .. 63.7 | 45.6 .. 47.0 | -21.7 |
| ss_0p665V_105C | -20 | -6.352 | band 2, down | 0 | 56.9 .. 61.9 | 43.8 .. 46.1 | -19.4 | -19.107 | band 0, down | 0 | 70.2 .. 76.2 | 55.1 .. 56.3 | -30.6 |
| ss_0p665V_105C | 105 | -8.321 | band 1, down | 0 | 63.0 .. 69.3 | 49.3 .. 51.4 | -32.3 | -21.413 | band 0, down | 0 | 77.9 .. 85.7 | 61.2 .. 63.1 | -35.8 |
| ff_0p735V_m20C | -20 | 12.305 | band 7, up | 0 | 35.9 .. 39.0 | 27.6 .. 28.5 | -4.7 | 11.290 | band 5, down | 0 | 40.5 .. 44.4 | 31.7 .. 32.0 | -6.8 |
| ff_0p735V_m20C | 105 | 11.960 | band 7, up | 0 | 39.5 .. 43.1 | 30.9 .. 31.7 | -7.0 | 8.074 | band 3, down | 0 | 44.6 .. 49.1 | 35.4 .. 35.6 | -8.8 |

No run has a runt: both multiplexers' output pulses and the fine outputs'
edges are as the taps and the outputs' own delays predict in every band and
step, and both codes landed on the measuring pulse in every band. The rule
is met at tt_0p70V_25C and ff_0p735V_m20C with a single wire load and at
ff_0p735V_m20C with doubled wires, and missed at ss_0p665V_105C and at tt
with doubled wires: the landing comes past the step down's window end at the
200 ps clamp, 3.6 to 5.0 ps later than with the former sections (the series
pmos of the clock combiner), and a landing after the new tap's fall makes
that step down's fall late (at ss 105 C, band 0, a 93.8 ps pulse against the
54.7 ps predicted), not early. Against the former cells the least margins
moved by -3.2 to -4.1 ps at tt and ss and by +2.9 to +3.3 ps at ff (there
the worst case is the step up in band 7, whose window starts at the new
tap's rise). The runs at ss_0p665V_105C, 105 C were judged by signoff with
the former post script, which counted the fine output's slow fall of the
pulse before in band 0's step up as a runt
(docs/failures/mux_section_handover.md, third attempt); the table gives the
post script of commit 7728cdb on the same waves. fine_slack is less negative
than before in the steps down, whose multiplexer output now falls with the
new tap a full pulse on (docs/failures/fine_land_late.md).

Run times (wall time of each `signoff sim` call, the two runs side by side,
one thread each, with the 1-minute load of the shared machine at its start):

701 s at tt_0p70V_25C, -20 C (load 10.91); 391 s at tt_0p70V_25C, 105 C
(load 7.60); 441 s at ss_0p665V_105C, -20 C (load 10.48); 546 s at
ss_0p665V_105C, 105 C (load 10.72); 499 s at ff_0p735V_m20C, -20 C (load
11.00); 350 s at ff_0p735V_m20C, 105 C (load 7.45).

The aim of 2 minutes a run is not reached: the bench is one transient of 8
bands of three pulses each at most 2 ps a step, 1820 devices (1708 before the
section enables); no shorter form was run in this attempt
(docs/failures/mux_bench_run_time.md).

## Fine landing on each loaded node

The fine line now carries its switched loads on six nodes in two groups
(circuits/fine_line.sp): group A, a0, a1 and n1 (n1 the input delayed by
four inverters), and group B, b1, b2 and n2 (three more). Each group's code
lands on its last node, n1 or n2, as each node's code landed before: the
edge has crossed the whole group when that node switches, and the next edge
reaches the group's first driver (n0 for group A, n1 for group B, the nodes
the mux bench reads) a pulse after the same edge did. The gap is the pulse
less the group's span, three loaded stages: in a cell run at ss 105 C
(circuits/fine_line.sp's header) n0 to n1 and n1 to n2 take 19.1 and 19.0
ps at code 0, 40.4 and 42.7 ps at code 8 (the former line's n0 to n1 and n1
to n2 36.4 and 26.9 ps in the same run) and 62.6 and 57.0 ps at code 15
(69.7 and 63.5 with doubled wire). The mux bench on the new line (`signoff
sim signoff/loquart.toml mux --corner ss_0p665V_105C`, tree of commit
d1b7f41 (later commits change headers and docs only), codes 2 and 8) reads a least fine_slack of 2.185 and 3.004 ps at
-20 and 105 C (band 4 and band 2, steps down, n1's group), 2.496 and 3.118
ps with doubled wire, against 1.096, 4.493, 1.266 and 7.505 ps on the
former line (the table below); its rule margins (-2.432, -4.294, -15.210,
-17.421 ps) and runts (5, 4, 5, 5) are those of the former line's runs on
signoff/pending (mux_rule), so its runs still fail on the runts. With
the landing's own 25 to 35 ps at ss (the table below), a code that lands
while the old code is 15 on an 80 ps pulse reaches the group's first node
after the next edge has: a partly landed code for that one edge, its delay
between the old code's and the new one's. The mux bench judges the landing
at codes 2 and 8 only; the landing at code 15 on the shortest pulse is not
judged by any bench (signoff/pending, fine_pulse_delay). The text below
describes the former line of two loaded nodes.

The former fine line carried its switched loads on two nodes: n1 (its input
delayed by two inverters) and n2 (one inverter more). An edge that enters
the line meets n1's loads, then n2's; the next edge meets them in the same
order. A fine code that lands for the next edge must therefore change each
node's loads after the edge has crossed that node and before the next edge
reaches the node's driver. With one landing clock for all the loads, as
before, the code had to land between the edge's passing of n2 and the next
edge's arrival at n1: the input pulse less most of the line's delay, a few
ps at the slow corner where the delay nears the pulse
(docs/failures/fine_land_late.md). Per node the gap is about the pulse less
one loaded stage.

Built: fine_line brings out n1 and n2 and takes a code for each node's loads
(fa0 .. fa3 for n1's, fb0 .. fb3 for n2's, the same devices and sizes;
in steady state both carry one code). fine_land lands n1's code while n1 is
high and fen is high (an aoi on n1 and fen) and n2's while n2 is low and fen
is high (an oai on n2 and fen's complement), frc forcing both; per bit and
node a clocked inverter drives the switch gates directly, with a clocked
keeper that lets go as it takes over, so that a node's edge reaches its
switch gates in two stages for one polarity and three for the other (the
former cell took five). The decision stays mux16's (fen), so the select and
both halves of the fine code land for the same input edge. The landing
clocks load n1 with 19 fins and n2 with 16 fins of gate on both lines
(12 before the landing phase's inverter on n2); the
fine output no longer carries the landing clock.

What the mux bench judges (scripts/mux_post.tcl): each landed bit at each
node's switch gates changes once, after the measuring pulse's edge has
crossed its node (n1 rises, n2 falls), not on the earlier pulses; and
fine_slack, per band and step, the least over the two nodes of the next
edge's crossing at the node's driver input (n0 for n1's loads, n1 for n2's)
less the node's later bit change. The earlier figure, the multiplexer
output's fall less the later change of all bits (fine_slack_entry), stays
printed; it is negative by design for n2's loads, which land after the next
edge has entered the line but before it reaches n2's driver.

Figures (mux bench, `signoff sim signoff/loquart.toml mux --corner CORNER
--at temp=T`, which runs wire_scale 1 and 2 side by side, on commit
d79398b; fine_slack the least over bands and steps, with the band, step
and node where it is; the landing columns the later of bits 1 and 3 after
the measuring pulse's edge at the node, n1's rise and n2's fall, over
bands and steps; fine_slack_entry the least of the former figure):

| corner | temp | fine_slack ps | least at | n1 landing ps | n2 landing ps | fine_slack_entry ps | wire_scale 2: fine_slack ps | least at | n1 landing ps | n2 landing ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 5.333 | band 4, down, n1 | 18.6 .. 21.3 | 22.7 .. 27.8 | -15.5 | 5.837 | band 2, down, n1 | 19.8 .. 23.0 | 24.1 .. 29.8 |
| tt_0p70V_25C | 105 | 6.109 | band 3, down, n1 | 19.0 .. 23.7 | 24.9 .. 28.3 | -17.9 | 4.040 | band 0, down, n1 | 20.1 .. 25.8 | 26.3 .. 30.7 |
| ss_0p665V_105C | -20 | 1.096 | band 0, down, n2 | 23.3 .. 26.9 | 28.3 .. 36.1 | -19.4 | 1.266 | band 0, down, n2 | 25.8 .. 31.9 | 30.5 .. 39.6 |
| ss_0p665V_105C | 105 | 4.493 | band 0, down, n1 | 24.6 .. 30.7 | 31.0 .. 35.7 | -22.8 | 7.505 | band 0, down, n1 | 26.6 .. 34.5 | 33.6 .. 39.9 |
| ff_0p735V_m20C | -20 | 16.263 | band 7, down, n1 | 15.4 .. 17.8 | 19.0 .. 22.7 | -1.0 | 9.499 | band 5, down, n1 | 15.9 .. 18.8 | 19.8 .. 23.8 |
| ff_0p735V_m20C | 105 | 12.595 | band 5, down, n1 | 15.5 .. 19.8 | 20.8 .. 23.3 | -7.3 | 7.186 | band 3, down, n1 | 16.2 .. 20.8 | 21.7 .. 24.6 |

Every run landed both codes of both multiplexers for the measuring pulse
in every band, each bit once and after the edge at its own node (the post
script fails a run otherwise). The least fine_slack is positive at every
corner and temperature with both wire scales. The binding cases are all
steps down, whose multiplexer pulse is the shortest (one cell less, and
shortened further by the section handover,
docs/failures/mux_section_handover.md); at the slow corner band 0, the first
landing after reset, where mux16's fen rises after n1 (27 to 28 ps after the
multiplexer output's rise in a cell run of the bench's first two bands with
the slow models, not kept), while on later landings it rose before the
multiplexer output (mux16's fen latch is not cleared between landings, so
fen then follows en_all). The least margin, 1.1 ps at ss_0p665V_105C, -20 C,
is at n2's loads. The rule margins of these runs are within 0.003 ps of
those of the sign-off run of commit 453098b (the multiplexers are the same
cells) and the runt counts the same, but at ss_0p665V_105C, 105 C with a
single wire load (4 against 5); row mux_rule and its pending row stand.

The cost: the landing clocks load n1 and n2, so the fine line is slower
from its input to its output, at tt_0p70V_25C, -20 C, by 2.5 to 3.4 ps at
code 2 (40.0 to 40.9 ps against 37.5) and 3.0 to 3.9 ps at code 8 (65.3 to
66.5 ps against 62.5 to 62.6) on the measuring pulse's rising edge (the
same bench before and after); the held switch gates swing more than behind
the former always-on drivers (a held high bit 1 at 0.62 .. 0.79 V, bit 3 at
0.64 .. 0.76 V of 0.70 V at tt -20 C, against 0.675 .. 0.724 V on bit 3
before); and fine_land has 124 devices (72 before). The fine bench, the
model's decks and the behavioural model still take the former ports and
the landing at the fine output (signoff/pending, fine_line_ports).

Run times of these runs (each ngspice run's wall time, two side by side,
on the shared machine at a 1-minute load of 10.4 to 15.0): tt_0p70V_25C 466 / 480 s at -20 C and 461 / 486 s at 105 C, ss_0p665V_105C 537 / 588 s and 768 / 824 s, ff_0p735V_m20C 497 / 497 s and 589 / 610 s (wire_scale 1 / 2); the sign-off run of commit 453098b took 252 to 418 s a run on a less loaded machine, so the change of the run time is not separated (fine_land has 52 devices more in each of the bench's two fine landings). On the tree with mux16 split into mux16_path and mux16_land (merge commit 8abe82d, no device changed), the same command at tt_0p70V_25C, -20 C printed every figure of both runs the same to the last digit (335 / 362 s a run).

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
the replicas are assumed to match their originals. The terms are estimates
from the block figures named; the figure of record is the loop bench's
placement row, which runs the last two bits of D3's insertion alignment d,
X and tracking on the transistors (the earlier alignments in the model):
0.341 to 5.363 ps over the three corners, the worst at
ss_0p665V_105C, in the sign-off run of commit 19fd8df (README's results
table). The fine LSBs are those of circuits/fine_line.sp's header: range / 15
of the rising edge in its cell run of the line of six loaded nodes (commit
40c793f; bare ngspice behind scripts/header.tcl's header, wire_scale 1, each
corner at its own temperature; the run was not kept).

| term | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | bound and source |
|---|---|---|---|---|
| fine LSB (fine line alone, circuits/fine_line.sp header: range / 15) | 4.46 ps | 5.79 ps | 3.75 ps | the header's cell run (commit 40c793f's line) |
| B, the set alignment, its code averaged over 16 tracking updates | +-0.25 LSB | +-0.25 LSB | +-0.25 LSB | the bang-bang dither's mean |
| T_lsb, averaged likewise, weight 3/4 | +-0.19 LSB | +-0.19 LSB | +-0.19 LSB | |
| rounding of X to a code | +-0.5 LSB | +-0.5 LSB | +-0.5 LSB | |
| CPC rounding over the residual coarse count (at most one cell, because X - B and T_lsb are counted in the same coarse units, which cancel) | +-0.5 LSB | +-0.5 LSB | +-0.5 LSB | D3 step 2 |
| fine-line integral nonlinearity between the codes of X, B and T_lsb | +-1 LSB | +-1 LSB | +-1 LSB | steps 0.82 to 1.40 LSB at tt, 0.86 to 1.24 at ss, 0.78 to 1.55 at ff (header): INL taken as 0.5 LSB, twice |
| off/4 (saff decision offset, rising d) | 0.45 ps | 0.70 ps | 0.33 ps | circuits/saff.sp header |
| replicas (receiver, vdc, park gate, driver) and the selects against what they stand for: the strobe pin less the input pin at the null of alignment d, less the decision point that PD_OFF_8 takes | +0.9 ps | -0.4 ps | +1.6 ps | benches/fb_path.sp (no mismatch; within half its 1 ps step); -3.1 / -6.4 / -1.4 ps with the first cut's copy of rx, cdc and selects (docs/failures/loop_insert_placement_ss.md); mismatch: the duty bench's run will give it |
| worst case, linear sum | 12.2 ps | 15.2 ps | 11.1 ps | (12.3 / 15.8 / 10.5 ps with the replicas at +-1 ps) |
| root of the sum of squares | 5.7 ps | 7.4 ps | 5.0 ps | (5.7 / 7.4 / 4.9 ps) |

Arithmetic: 2.44 LSB of quantisation and conversion terms in the linear sum
(10.88 / 14.13 / 9.15 ps), 1.26 LSB in the root-sum-square, 1.44 LSB without
the INL term; the ps terms are added to the linear sum as magnitudes and
squared into the root-sum-square.

Read: on the header's LSBs the estimate meets 6 ps by the root-sum-square
at tt and ff and not at ss (7.4 ps), and by the linear worst case at no
corner; the fine line's nonlinearity is the largest term. A per-code table
of the fine line measured in calibration (each fine code against the coarse
cell with the same detector) removes the INL term and brings the linear sum
to about 7.8, 9.4 and 7.3 ps and the root-sum-square to 3.6, 4.6 and 3.3 ps:
still over 6 ps by the linear sum at every corner, where the rounding of X
(half an LSB, 2.9 ps at ss) is next; a finer LSB costs fine range, which the
coverage rows need. The estimate bounds the error; it does not give it: the
loop bench's placement row, the figure of record above, is within 6 ps at
tt and ff; at ss it is within the loop bench's time-step error of 6 ps.
The milestone-1 table above stays for the record of the preset loop.

## The model bench: scenarios and counts

The model bench (bench model, `tclsh model/model_bench.tcl`, in a sign-off
run or as `make model` in bare ngspice) makes the model's figures at each
corner from that corner's own block delays; no delay is typed in.

Block delays. Six short transistor runs, one at a time, each in its own
folder of the bench's own run: every bench that builds the model (model,
agree, loop) measures its own blocks at its corner, and no bench takes a
figure from another's run or keeps one for another.

- The line deck (model/decks/line.sp): the eight bands in one transient
  after a power-up from 0 V (uic, the sequencer started at 300 ps; the
  pseudo-transient operating point of before was not the transient's
  start: docs/failures/model_line_first_segment.md). It builds
  only the blocks whose edges its figures read, each with what it drives in
  circuits/dll.sp: the receiver, cdc and cells 1 to 10 (t10 with
  tap_dummy, taps t11..t16 held at vss at the TDC's d pins and the
  multiplexers' inputs), vdc and the 16-saff TDC, both multiplexers' data
  paths (mux16_path) with the
  selected section's landing latches (transparent), the landing enable
  flop's clock input on out and the landing clock's aoi input on ck, their
  fine landing latches (transparent) and fine lines, the detector behind
  its two selects pd_sel, fo2_dummy on fo2, the set and reset edge circuits
  on fo1, the divider on clk_rx, the band bits through logic_drv_heavy and
  the fine codes through logic_drv, every driver's input with its wire.
  The TDC's flops and the detector's saff are built from their d and clk
  pins through the StrongARM latch (saff_in: the saff's own devices, the
  output latch's gates on s_b and r_b as MOS capacitors; no figure reads q),
  the six flops of taps t11..t16, one circuit on one clock with d at vss,
  as one saff_in of six times the fins, and the divider, held in reset, as
  its reset inverter and first stage (tspc_div8_in), all that clk_rx
  reaches then: 1375 devices in place of 1782, every table entry the same
  to 0.001 ps at tt (bare ngspice); tests/model.test checks that both hold
  their cells' own devices. A sequencer of XSPICE gates (the
  bench's stimulus, not a part of the IP) times each segment by the
  circuit's own edges: the input pulse rises 40 ps after the band steps and
  falls when tap t6 has risen (a width of the receiver, cdc and six cells,
  which the falling edge needs: four cells gave tau_f of band 7 0.375 ps
  short at tt); the band steps when the line's measured nodes are low
  again, the fine codes when both fine lines' outputs are, while the next
  pulse is already in the line; after band 7 the run stops (stop when). So
  each band's length follows from its own tau and codes (a band step when
  the line alone is low, so that each segment's fine line edges overlap the
  next one's line, moved fine line entries by up to 0.277 ps at ss: not
  taken, docs/failures/model_bench_time.md). It gives the
  receiver, cdc, tau of the band (cells 1 to 8), vdc with hb = 0, what
  hb = 1 adds (a vdc pair on a second receiver, each into the 16 TDC clock
  pins and the clock select's input as MOS capacitors), both multiplexers
  and both fine lines at two codes a band, rise and fall apart; each fine
  line is measured at codes 0, 2, 5, 7, 8, 10, 13 and 15 over the eight
  segments and interpolated in between.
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
  moves 0.5 ps a cycle against the clock over 13 cycles) at fine code 0 in
  band 0 and at code 15 in band 7, two copies side by side, each behind
  both selects with the dll's loads; x is taken at the selects' inputs (fo2
  against ck_tdc), where the model puts the offset; the table takes the
  mean of the two, both are notes. Each sweep starts where the line deck's
  t_fine2_r and t_vdc0_r put it (blk::pd_start, a fit made on the fine line
  of six loaded nodes) and then places itself: the deck integrates each
  copy's x in cycle 1 (a stimulus integrator on the selects' inputs, which
  loads nothing) and from cycle 3 moves that copy's data by the whole
  number of steps that brings a decision offset of 1.2 ps to cycle 7, so
  that a start off by up to about 30 ps (a fit gone stale with a new fine
  line) keeps the decision inside the sweep, and whole steps keep the
  grid of points that the start gives. Its timed sources are B sources of
  the pulse waveform, without the breakpoints of pulse sources (2208 in
  place of 2818 time points at tt). The run fails unless 3 cycles or more
  read each level. A second saff on the same clock gives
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
  at tt_0p70V_25C / ss_0p665V_105C / ff_0p735V_m20C. At ss the first
  landing after the operating point depends on how the point was found:
  21.153 ps with source stepping (gmin stepping fails; the deck as run,
  t_land 18.215 ps), 11.556 ps with the pseudo-transient alone (t_land
  13.416 ps), the second landing 15.277 ps both ways; at tt and ff within
  0.01 ps (bare ngspice, commit fde8073's deck; which one the dll's steady
  landing follows is open, docs/failures/model_bench_time.md).
- The div deck gives clk_rx to clk_log at 4 GHz.
- The dff deck: the logic's clock-to-output, t_logic, from the kit's
  flip-flop DFFHQNx1_ASAP7_75t_R (the regular-threshold cell that the
  logic is synthesised to; its extracted netlist in the kit's
  asap7sc7p5t_28_R.sp, taken in by blk::kit_cell) simulated at the corner's
  supply, process and temperature, clock and data through logic_drv, QN
  into a logic_drv: the mean of CLK to QN rise and fall. It starts from a
  supply power-up with no operating point (uic), which the cell has not in
  ngspice at -20 C at tt and ss (docs/failures/model_dff_cold_op.md).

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
calibrates at 3.0 GHz with the strobe parked. The host holds soft_rst at 1
for at least five clk_hk cycles: the register crossing (rtl/regs.sv) takes
the control bundle only at its next request toggle, after the previous
transfer has come back (39 ns at tt, below), so a 1 cleared at the next
write, one clk_hk cycle later, can be lost, and the logic then neither
resets nor calibrates again, with nothing to show it. 3.0 GHz needs 16
cells of at least 20.8 ps, which the bands taken at 5.0 GHz do not have at
tt (band 0, 15.8 ps) and ff, so the calibration picks a slower band; at ss
band 0 (21.7 ps) serves both. The bench prints the band before and after.
(With 20 ns between the write and the step the register crossing, 39 ns at
tt, parked the strobe only after the step, and it ran 9 ns at 3.0 GHz on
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

With decks that build only the blocks each figure reads (commit fb3c7f8's
tree: the line deck with cdc and ten cells and the multiplexers' data paths
with what their landing cells put on the timed nodes, its operating point
by the pseudo-transient alone, the pd sweep of 16 cycles, the div deck of
14, the dll's loads and wire in every deck; `signoff sim
signoff/loquart.toml model --corner C`, load average 9.7 to 13.6 on the 8
cores; docs/failures/model_bench_time.md has the table's entries against
commit 62c340a's):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles | 420 | 420 | 420 | at most 512 |
| lor_flag_hk_cycles | 4 | 4 | 4 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 56 | 56 | 56 | at most 128 |
| min_pulse_pct | 48.83 | 49.32 | 48.80 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| t_land / t_fland, ps | 10.204 / 34.349 | 18.219 / 46.234 | 7.782 / 26.878 | |
| block measurements, s (of them the line deck) | 447 (296) | 505 (384) | 279 (179) | aim 180 |
| whole bench, s | 475 | 534 | 309 | aim 300 |

t_land at ss moved from 13.414 ps with the dll's load on the land deck's
fine output (its first landing 21.160 against 11.552 ps); the first
landing depends on how the deck's operating point is found (the land deck
above).

With the TDC's flops and the detector's saff built from their pins through
the StrongARM latch, the divider as its first stage, the pd sweep of 16
cycles and every deck saving only the vectors it writes (commit fde8073,
`signoff sim signoff/loquart.toml model --corner C -j 1`, tt and ff side by
side from a 1-minute load of 6.0, ss after them from 5.9; the same runs on
commit 2959f75 for the figures before, from loads of 2.0 (tt, ss) and 5.9
(ff)): every table entry within 0.001 ps of commit 2959f75's but t_pd_r and
t_pd_f (within 0.03 ps, medians over fewer edges), and the same rows.

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| lock_cycles | 444 | 444 | 444 | at most 512 |
| lor_flag_hk_cycles | 3 | 3 | 3 | at most 4 |
| lor_parked_low | 1 | 1 | 1 | at least 1 |
| relock_cycles | 72 | 72 | 72 | at most 128 |
| min_pulse_pct | 48.77 | 48.89 | 48.95 | at least 45 |
| edge_errors | 0 | 0 | 0 | at most 0 |
| below_range_flag | 1 | 1 | 1 | at least 1 |
| block measurements, s (of them the line deck, the pd deck), commit 2959f75 | 442 (260, 119) | 491 (308, 126) | 416 (208, 141) | |
| block measurements, s (of them the line deck, the pd deck), commit fde8073 | 277 (165, 64) | 287 (193, 55) | 281 (155, 68) | aim 180 |
| whole bench, s wall (s CPU), commit 2959f75 | 475 (473) | 526 (523) | 443 (437) | |
| whole bench, s wall (s CPU), commit fde8073 | 303 (303) | 314 (315) | 308 (306) | aim 300 |

Then the line deck's operating point at 2 ps steps and the land and pd
decks' without the direct iteration and the gmin stepping that failed at
every corner (commits 519ea5f and 845c698: the same table, the waves of the
land and pd decks the same to the last digit); on commit 845c698, run while
the machine was busier (load 4.5 at the start, 6 to 7 during), tt and ff
took 383 / 368 s of block measurements and 450 / 435 s for the whole bench,
and ss on commit cfaeefd (the same decks, from a load of 5.0) 390 and 463
s, with the same rows. Side by side in bare ngspice at tt the decks take 0.70
of the CPU of commit 2959f75's (line deck 0.76, pd deck 0.54;
docs/failures/model_bench_time.md): the aims of 3 minutes for the blocks
and 5 for the bench are not met on this machine.

The block decks' CPU, read as CPU (cpu.txt of each run: user and system
time of the ngspice process). In the sign-off run of commit a99add7 (the
machine loaded) the line deck took 90 to 213 s a run (model bench 161 to
213, agree 112 to 188, loop 90 to 129), the pd deck 35 to 67 s, land about
9 to 22, strobe 7 to 18, div 4 to 7 and dff 1 to 3 s: 44.0 CPU-minutes
over the 68 block-deck runs of the model, agree and loop benches and the
model bench's fault reruns, of them the line deck 28.2 (12 runs) and the
pd deck 9.3 (11 runs). The line deck's CPU is its device evaluations
(92% of its analysis time at tt: 1375 devices, 3.3 Newton iterations a time
point, the 1.5 ps step throughout; 11938 / 14594 / 10394 iterations and
3623 / 4738 / 2976 time points at tt / ss / ff; the power-up to the first
pulse 668 iterations). Its segments are the circuit's own edges: a fine
line's delay depends on the time from its last fall and code step to its
next rise, which the line's latency sets, and the half-cell pair's on the
time since the band step. So the deck is left as it is: tried at
tt_0p70V_25C (bare ngspice, the decks and header of that run), the
power-up 150 ps shorter took 1.7% fewer iterations and moved t_fine2_r at
code 8 (segment 0) by -0.140 ps, a lead of 20 ps in place of 40 took 2.8%
fewer and moved t_hb_r of band 4 by -0.493 ps (a lead of 80 ps: +0.093
ps), against the 0.05 ps that every table entry is held to. The pd deck
with B sources and its own placement (commit 44f62ff and after): 7800 /
6974 / 8106 iterations in place of 9432 / 8766 / 9953 at tt / ss / ff,
38.5 / 42.4 / 38.5 s of CPU against 44.1 / 46.0 / 44.8 s for the deck
before, run side by side in bare ngspice (1-minute load 7.8 to 8.3);
pd_offset -0.020 / +0.035 / +0.035 ps, t_pd_r and t_pd_f within 0.038 ps,
every other entry and every figure of the model bench the same (`signoff
sim signoff/loquart.toml model --corner C -j 1`, both trees, 16 cycles).
The model bench runs it for 13 cycles (its ncyc), which hold every decision
seen with three readings of each level: the same table to 0.001 ps at tt,
ss and ff as 16 cycles in bare ngspice; at tt 6381 iterations and 28.0 s
against 42.3 s for the deck before, side by side.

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
The fine line of six loaded nodes made t_fine0 15.8 / 20.7 / 12.9 ps longer
at tt / ss / ff, so a's crossing came a cell above the estimate in band 0
and the model bench's cold starts took a retry again (lock_cycles 500 / 444
/ 500 at tt / ss / ff in the .ci/run of commit 36a715e). The estimates are
now the same ratios on the model bench's tables of that fine line (its
delays.tcl at the three corners in the .ci/run of commit ae0d2b6): A_OFF_Q
24.5 quarter cells in band 0 to 13.8 in band 7 (the corners within 1.7),
D_OFF_Q 23.0 to 10.6 (within 1.5); with them the model bench locks after
444 input cycles at tt, ss and ff (`signoff sim signoff/loquart.toml model
--corner C` on the tree of commit 2695336 with the new estimates).

The lock transient of the three cold starts at tt is
docs/plots/model_lock_tt.png (`make model-plot`: the bench in bare ngspice at
tt_0p70V_25C, then scripts/plot_model.tcl): the period path's fine code
through the calibration's searches, the placement error once the strobe is
enabled, and strobe_en and the lock flag.

The period path's limit cycle. The bench notes, for each cold start, the
period path's codes A = m2 CPC + f2 peak to peak over its last 128 input
cycles in lock (from the lock flag's rise where that is later, at least 48
cycles; CPC from the window's own carries: model/modelfig.tcl,
mfig::limit_cycle_p2p). On commit 7b4e15b's logic
(`signoff sim signoff/loquart.toml model --corner C`): 5 fine codes, about
10 updates a cycle, at 3.0 and 4.0 GHz at tt_0p70V_25C, ss_0p665V_105C and
ff_0p735V_m20C, and at 5.0 GHz at ss (4 codes over the 53 cycles in lock at
5.0 GHz at tt and ff, where the lock comes at 500 input cycles): a
bang-bang of one code an update with three updates of loop delay (D4). With
the rise sample (two updates) it is 3 codes over about 6.4 to 6.8 updates at
each corner and frequency (the same bench on commit 266dda5's logic).

## The loop bench: the insertion alignment, the unpark and a coarse step on transistors

The specification's closed loop on transistors starts from preset codes
with a phase error and runs until that has settled; cold start and
calibration are the model's. The loop bench (bench loop, `tclsh
model/model_bench.tcl loop`, model/loopstart.tcl) makes two transistor
runs of the whole dll at the corner, side by side (two ngspice runs at
once, one thread each): the insertion run starts from the state that the
model's calibration had just before the insertion alignment (D3, step 4),
and runs that alignment, the computation of X, the unpark and the tracking
on the transistors; the step run starts from the model's locked state with
the set path one fine step short of an underflow and a phase error of one
code, so that early in its tracking it makes a coarse step down of the
strobe's multiplexer (row runts_transistors: "with its code steps and the
coarse step on fine overflow"). The insertion run cannot hold that step:
the set path follower (D4) takes its first-lock sum 16 tracking updates
(128 input cycles) into tracking, and only then steps.

- The state. The block measurements and the model at the corner, as the
  model bench's (each bench measures its own blocks in its own run), and
  the model's cold start at 4.0 GHz, 700 cycles (model/lockstate.tcl): its
  registers read back over the register bus (lock_state, the agree
  bench's reads, with T_lsb and X read after them), and from the same
  run's dump the codes at every falling edge of clk_log (insert_state,
  lstate::insert_from): a's result (the period path's codes while pd_dsel
  is high), c's coarse code (m2 where b's probe of the neighbour starts)
  with fc = T_lsb - mc CPC, d's last coarse code m1 and its last trial
  code, and of its two neighbours the B whose X, computed as
  rtl/sequencer.sv computes it (lstate::calc_x), is the model's X; d_per
  from nt. A state whose X does not come out fails the bench.
- The insertion run's logic (make insert-rtl: START_PRESET 3, the
  sequencer's TRACK_PRESET 2): from reset it is in ALIGN at d, the strobe
  parked (strobe_en 0), the detector's data on the strobe feedback
  (pd_dsel 1), the period path at a's result. d searches only the last two
  bits of the fine code (DBITS 2 in model/loopstart.tcl), in a window of
  four results centred on the crossing at the model's own B (DSHIFT 0),
  B - 1 to B + 2, of which the inner two, B and B + 1, are taken at once.
  A result at an end of the window that is not 0 or 15 restarts the whole
  search at the same coarse code (a retry, 8 logic clocks more than the
  run holds): a wrong window costs time, never a wrong result, and that
  run fails with a note (docs/failures/loop_insert_window.md). Two bits
  hold because the model's crossing lies 0.5 to 0.9 of a code below the
  transistors' at every corner, so that their result is B or B + 1: read
  stage by stage against the dll, the strobe feedback path from the
  latch's q to fb_out matches within 0.1 ps, and the rest comes ahead of
  the latch (fine line 1's rising delays, the line deck's first rise
  after a bit turns on, model_line_first_segment; multiplexer 1 outside
  the section that the line deck measures) and from the selects (in d
  the data select passes b, 0.25 to 0.58 ps faster than the clock
  select, under one decision offset for every alignment). A model
  crossing above the transistors', or a code or more below it, can end
  at a window end. Before: two bits one code above the model's B
  (DSHIFT = -1) put the transistors' result at ff_0p735V_m20C at that
  window's lower end, and three bits centred on B (16 input cycles more)
  were taken for an offset at tt_0p70V_25C that was one code, 6 against
  5, with the last trial, 7, read as the result. The frequency check
  counts as answered (the model's cold start passed it; the check needs two housekeeping
  cycles, 80 input cycles). Then X from the transistors' B, TRACK,
  strobe_en at the next logic clock and the park gate's opening in a low
  phase (D7), as in the cold start.
- The step run's logic (make track-rtl: START_PRESET 2, the agree bench's
  track preset; lstate::step_start): the model's locked state as the
  registers read it (band, CPC, the period path's codes (m2, f2) and its
  history at A = m2 CPC + f2, nt), the set path at (m_s, 0) with m_s =
  round((X + 1) / CPC), X the model's set code in fine codes, and the
  follower's state: e = 1 step since its first lock, against a first-lock
  sum of 16 A + 2 (8 A_cal = 8 A + 1). Its equation (rtl/set_follower.sv)
  d_rel = (4 n + 1) (S - S_cal) - 64 e is -(8 n + 2) - 64 at the first
  update, a step down, which at f1 = 0 carries into m1: (m_s - 1, CPC - 1),
  within CPC / 2 codes of X; after it (e = 0) -(8 n + 2) holds inside the
  band of a whole code until the period path's sum moves by more than 64 /
  (4 n + 1) - 2 codes from the preset. The TDC word is the model's too:
  the word that the model's logic read at its last clk_log rise
  (lstate::model_word) fills period_encode's two synchroniser flops and
  the rule's copy of the word (q_r, code_r), and the follower's first
  stage (S - S_cal) is filled from the preset's history (Q_PRESET and
  QCODE_PRESET of rtl/loquart_ctrl.sv, a parameter of the track preset
  build only; with 0 and 0, the agree bench's build and the module's
  defaults, they are cleared from reset as shipped). The strobe unparks at
  the first logic clock; the step, asked at the first update, passes the
  multiplexer rule on the preset word and is made at the second logic
  clock, landing on the multiplexer's own edge after clk_log's fall (D1);
  with the flops cleared from reset the rule held it two updates more
  (rule_wait: a word of zeros). The rule's two bits for that step must lie
  in the word (lstate::rule_bits), and the transistors' TDC must read the
  same at them at the first two logic clocks, the samples the preset
  stands in for (lstate::word_check, after the runs), else the bench
  fails; a preset word that shows a transition there holds the step
  (tests/cases/track_preset_tb.sv). The step's direction is down, the harder one (the runt of
  docs/failures/loop_coarse_step_runt.md, and the mux bench's steps down).
- The runs. circuits/dll.sp with each logic build (the d_cosim delay the
  table's t_logic), 4.0 GHz from reset at 2 ps steps (model/decks/loop.sp),
  for lengths that follow the logic's parameters (lstate::loop_cycles): the
  first logic clock at input cycle 4, a logic clock of 8 input cycles, a
  search bit of 1 + N_VOTE logic clocks (N_VOTE of rtl/loquart_ctrl.sv),
  the multiplexer rule's wait from reset (none in the step run, whose
  preset fills the synchroniser; cleared from reset it is two logic clocks:
  the rule reads the TDC word through rtl/period_encode.sv's two
  synchroniser flops, 0 from reset, so a select change waits, rule_wait,
  until the word holds a sample taken after reset; after that no step of
  one cell waits: rtl/mux_rule.sv, LAND_CELLS 2 with 8 to 15 cells a
  period), the strobe 5
  input rises behind a code (meas::unpark_settle), one logic clock from a
  decision to its code in the pipelined logic (PIPE 1: X one edge after d
  ends, rtl/calc_x.sv; a tracking step one edge after its update,
  rtl/step_cand.sv), then the 16 cycles of the figures and one more. The
  insertion run: 4 + 8 DBITS (1 + N_VOTE) + 8 to the unpark, 2 to the
  first strobe rise after it (X lands while parked; on commit 5b0bea4 the
  settled rise came 0.5 to 1.3 cycles after the unpark), 16 + 1: 63
  cycles with DBITS 2 (79 with DBITS 3). The step run: 4 to its first update, 8 for the registered step,
  5 + 16 + 2: 35 cycles (51 with the synchroniser cleared from reset, 16
  for the rule's wait). Before the pipelined logic the runs were 55 and 42
  cycles (a first step run of 34 cycles, with one update of wait counted,
  settled at input cycle 25, inside its last 16 cycles, and gave no
  figure); on the pipelined logic those lengths left both runs unsettled
  at tt_0p70V_25C (settled at input cycles 44 and 33, the windows from 38
  and 25: docs/failures/loop_step_rule_wait.md). A run that has not
  settled 16 cycles before its end fails and prints no figure.
- The figures. meas::loop_figures_unpark (scripts/meas.tcl; `tclsh
  scripts/loop_post.tcl VDD --insert LSB_PS` in a run's folder) for each
  run. Counted from the unpark: edge_errors (every strobe edge while parked
  is one, then the windows of edge_errors from the input rise before the
  first strobe rise), min_pulse_pct (from the first strobe rise), with a
  note of where the shortest pulse starts; strobe_coarse_steps, the
  changes of m1 over the set codes sampled at each strobe rise's input
  rise, each with a note of its cycle and codes. The set path settled at
  the first strobe rise after which its codes stay put, five rises after a
  change (meas::unpark_settle); placement, power and the lock are read over
  the last 16 input cycles of the run, which must all follow that rise. The
  lock: every phase within one fine step of their mean, the set codes and
  the period path's coarse count unchanged over the window; the fine step
  is fine line 1's of the block table ((code 15 - code 0) / 15,
  lsb_table_ps). Printed: placement_err_ps, core_power_mw, the codes, d's
  trials and X of the insertion run; beside placement_err_ps the step
  run's over its own last 16 cycles, step_placement_err_ps, a figure that
  no row reads and that gates nothing (the step run's lock is judged by
  its stability alone, and its X is the model's: lstate::placement_lines);
  min_pulse_pct the least of the two runs, edge_errors their sum, locked 1
  when both runs lock; cycles, the two runs' input cycles together. A step
  run with no coarse step of the strobe's multiplexer fails the bench.
  Notes give the step run's figures and each run's cost: the CPU time of
  its ngspice process (user and system, from the run shell's times,
  blk::run_cpu), ngspice's Total analysis time as wall time, and its
  iterations and time points.

What the runs leave out: the band search, the half-cell pass and the
alignments a, c and b (the model's, at the corner); the set path follower's
first-lock sum and a step that a drift asks (the step run's follower is
preset); a coarse step across a multiplexer section boundary (the step
falls next to the model's X: inside a section in the runs below; the mux
bench's runts are on steps down across a boundary,
docs/failures/mux_section_handover.md); the period path tracks from a's
result (insertion run) or the model's locked codes (step run) on the
transistors' detector.

Runs on commit 4b096cd with DBITS 2 (`signoff sim signoff/loquart.toml
loop --corner C --out build/signoff/loop_C`, tt and ff side by side, then
ss; 1-minute load 8 to 11): d's window, trials and result at tt 4..7 at
m1 2, 6 and 7, 6 (B + 1); at ss 4..7 at m1 10, 6 and 7, 6 (B + 1); at ff
2..5 at m1 5, 4 and 3, 3 (B); X (5, 7), (2, 4) and (8, 5), the three-bit
runs' X (the sign-off run of commit a99add7), and their figures:
placement_err_ps 0.326 / 1.080 / 1.022, locked 1, min_pulse_pct
48.41 / 47.90 / 48.29, edge_errors 0, core_power_mw 0.4814 / 0.3974 /
0.6041 at tt / ss / ff; the unpark at input cycle 43.4 to 43.7, the
insertion run 63 cycles, 34110 to 36654 iterations and about 8815 time
points against 42592 to 45690 and about 11000 with three bits
(docs/failures/loop_insert_window.md, with the CPU times).

Runs on commit 53bff9d (`signoff sim signoff/loquart.toml loop --corner C
--out build/signoff/loop_C`, one corner at a time, each bench's two
transistor runs side by side; the machine loaded, 1-minute load 10.5 to
12.5 on its 8 cores at tt and ss, 7 to 10 at ff; ff ran on the tree of
commits 3d71418 to 541347b, whose changes to 53bff9d are in docs and
comments only):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| the model's state before d: band, CPC, a's (m2, f2), c's (mc, fc), T_lsb; d's m1 and B; X | 0, 4, (10, 2), (15, 2), 62; 4, 2; 34 | 0, 4, (5, 4), (10, 4), 44; 0, 1; 12 | 3, 5, (9, 4), (13, 3), 68; 5, 4; 46 | |
| insertion run: d's window (its centre), last trial (trials after the first); X = (m1, f1) | 2..5 (3), 3 (1); (8, 3) | 1..4 (2), 2 (1); (2, 5) | 4..7 (5), 5 (1); (9, 2) | |
| insertion run: unpark_cycle, settle_cycle | 35.55, 36.00 | 35.74, 37.00 | 35.43, 36.00 | |
| placement_err_ps (insertion run, last 16 cycles) | 5.400 | 11.221 | 4.345 | at most 6 |
| core_power_mw (insertion run, last 16 cycles) | 0.3830 | 0.3433 | 0.4994 | at most 2 (tt) |
| step run: start, the coarse step (input cycle), its end (the model's X) | (9, 0), to (8, 3) at 20.00, down ((8, 2)) | (3, 0), to (2, 3) at 20.00, down ((2, 4)) | (9, 0), to (8, 4) at 20.00, down ((8, 6)) | |
| min_pulse_pct: the bench's (insertion run; step run, where its shortest pulse starts) | 47.62 (47.90; 47.62, the low pulse from cycle 24.76, before the first rise on the new code) | 48.76 (49.40; 48.76, the low pulse from cycle 19.69, before the first rise on the new code) | 48.49 (49.00; 48.49, the low pulse from cycle 24.71, before the first rise on the new code) | at least 45 |
| edge_errors (insertion run + step run) | 0 (0 + 0) | 0 (0 + 0) | 0 (0 + 0) | at most 0 |
| locked (insertion run, step run) | 1 (1, 1) | 1 (1, 1) | 1 (1, 1) | at least 1 |
| step run: placement_err_ps, printed in a note and not judged (its end code is not X) | 5.399 | 22.871 | 14.702 | |
| cycles (insertion 55 + step 42) | 97 | 97 | 97 | |
| bench wall time: all, block measurements, the two transistor runs | 34.4 min, 543 s, 1490 s (27.1 s a cycle) | 33.5 min, 449 s, 1531 s (27.8 s a cycle) | 31.6 min, 523 s, 1342 s (24.4 s a cycle) | aim 20 min |

Read: the insertion alignment on the transistors found the same X as on
commit 5b0bea4 with two bits in place of three (placement and lock the
same, power 0.3830, 0.3433 and 0.4994 mW against 0.3850, 0.3457 and
0.5029, the unpark 16 cycles sooner). The step run's coarse step down
left the shortest pulse of each run, 47.62% at tt, 48.76% at ss and 48.49%
at ff: the low pulse just before the first strobe rise on the new code (in
the first
tt run, docs/failures/loop_step_rule_wait.md, a low pulse before the step
was as short, 119.1 ps). The bench took 32 to 35 minutes on this loaded
machine, its transistor runs 24 to 28 s a cycle against the 19 s of the
runs on commit 5b0bea4, at which the insertion run's 55 cycles take some
17 minutes and the bench, with the block measurements at 3 minutes, some
21.

Runs on commit 9cdf02b (the merged tree: the feedback and selects of
commit 4190f5c, the model's pd deck wired as the dll with a 32-cycle sweep,
the fine line's per-node landing, the pipelined logic and runs of 63 + 51
cycles; `signoff sim signoff/loquart.toml loop --corner C --out
build/signoff/loop_C`, tt and ss side by side at a load of about 8):
placement_err_ps 2.920 at tt_0p70V_25C and 3.015 at ss_0p665V_105C,
locked 1, min_pulse_pct 47.64 and 47.42 %, edge_errors 0, core_power_mw
0.4211 and 0.3686, X = (8, 4) and (3, 2), settled at input cycles 44 and
45. ff_0p735V_m20C was run in the sign-off run of commit f8c76d6 (with the
multiplexer's section enables, since taken out): 0.780 ps, 46.89 %, locked
1; not run again on 9cdf02b.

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

Runs on commit 5b0bea4 (DBITS 3 and 84 cycles, no step run, for the
record; the window centred on the model's B, the model's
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

### At the range's top: ss_0p665V_105C, 5.0 GHz, 40% duty (outside CI)

`make loop-at CORNER=ss_0p665V_105C FIN=5.0e9 DUTY=0.4` (the loop bench
with LOOP_FIN and LOOP_DUTY, model/loopstart.tcl; the model's cold start at
5.0 GHz, then both transistor runs at 5.0 GHz and 40% duty) on commit
e6f1add's tree (the logic driving lph, the multiplexer of commit 2d86c61,
the model's land deck before commit a6691ed, whose t_fland_f read 165 ps at
this corner where the first fine step flowed through fine_land's late
clock):
the model's state before d was band 0, CPC 4, c's period (mc, fc) = (8, 4)
(T_lsb 36 codes, one period), a's result (2, 5); the two runs took 662 and
348 s of CPU (10.5 and 9.9 s an input cycle), side by side in 668 s of wall.

| run | X (m1, f1) | strobe error over the last 16 cycles, ps | placement_err_ps | shortest pulse | edges | locked |
|---|---|---|---|---|---|---|
| insertion (the transistors' own d and X) | (0, 0) | -2.21 .. -3.32, mean -2.7 | 3.319 | high 82.3 ps (41.15%), cycle 47.24 | 0 | 1 |
| step (the model's locked state, a coarse step down at cycle 13) | (8, 3) after the step from (9, 0) | -9.68 .. -12.73, mean -10.2 | 12.729 | high 83.0 ps (41.49%), cycle 10.23 | 0 | 0 |

The shortest pulses are the strobe's steady high phase, which follows the
input's 80 ps (milestone 4's reset edge at 3T/4 is not built): neither
run's code steps shortened a pulse (the step run's coarse step came at
cycle 13, its shortest pulse before it). The coarse step landed without an
extra or missing edge. A copy of this run on the tree of commit 509acca
made a 66.7 ps high pulse (33.3% of T) on its coarse step down.

How X sits at the range's top. calc_x takes X = B - 3T/4 - OUT_CODES and
adds the period (mc cells, fc codes) while X is negative, then clamps at
the coarse ends and never wraps (rtl/calc_x.sv). At ss 5.0 GHz the set
position falls at the wrap of the period: the transistors' X is (0, 0), the
model's (7, 7) = 35 codes, one period (36 codes) less one code, the same
phase but for a fraction of a code on either side of zero. The two
aliases are not the same strobe: (8, 3) put it 7.5 ps earlier than (0, 0)
(mean -10.2 against -2.7 ps), against one code (6.07 ps, the table's LSB
there) that (8, 3) stands below a period, so the period in codes, (8, 4),
is 1.4 ps (0.23 LSB) short of T at this corner: the period's error in codes
at the range's top. The integer CPC (4 codes a cell, against 21.77 / 6.07
= 3.59 measured) does not enter it, since X and T are worked in cells and
codes. X is not kept inside the period with a margin there: at (0, 0) the
set path has no coarse room below it, so a drift that needs the strobe
earlier meets the clamp at the line's start (the follower cannot step
below m1 = 0), while the alias a period up, (8, 4), has room both ways in a
line of 16 cells (9.1 cells a period at ss 5.0 GHz). The mend, not built: in
calc_x, add the period while X is under a margin of one cell (not while it
is negative), where X plus the period stays a cell inside the line's end;
signoff/pending, row x_wrap_margin.

### The loop and agree benches: run lengths and simulator options

Both benches end in transistor runs of the whole dll (circuits/dll.sp with
the logic through d_cosim, one thread each): the loop bench two, side by
side, of 63 and 35 input cycles at 4 GHz (79 with d's three bits, and 51 before the step run's preset
filled the synchroniser, below), the agree bench one of 8 + 53 at every corner
since tracking samples early on clk_log's rise (8 + 40 before its window
held the turn, then 8 + 77 at tt and ss and 8 + 101 at ff until the rise
sample).
Their cost is the device evaluation: 7315 equations, about 3.8 Newton
iterations a time point at 2 ps steps, 90% of the time in the matrix load
(the kit's BSIM-CMG through OSDI), about 17 to 25 s of wall of one thread
a 4 GHz cycle on this machine at a 1-minute load of 6 to 8 (ngspice's
Total analysis time, a wall time; the CPU time of a run is read from its
ngspice process, blk::run_cpu, since commit 2e37cbb).

Before (commit 2959f75's tree, `tclsh model/model_bench.tcl loop
tt_0p70V_25C DIR`, 1-minute load 4.1 at its start and 5.4 to 7.8 during
it): block measurements 431 s, the two transistor runs 1209 s of wall side
by side, the bench 27.8 minutes of wall; placement_err_ps 2.920,
min_pulse_pct 47.64, edge_errors 0, locked 1, X = (8, 4), settled at input
cycle 44 (the step run at 33, its coarse step at 28.00), the figures of the
run on commit 9cdf02b (above).

The option study. A copy of the step run's deck as that bench built it,
cut to 20 input cycles (`ncyc`), in bare ngspice, one thread, each run under
`/usr/bin/time -v` with `rusage all` after `run`, two at a time; the CPU
column is ngspice's Total analysis time, a wall time, which in these runs
came within 3% of the user time that /usr/bin/time printed. Edges: every crossing of vdd/2 of the strobe, fo1 and fo2 (and
clk_log, ck_tdc, pd_clk) from the first input edge on, against the
reference by order; the bar 0.2 ps. Decisions: the detector's early and the
TDC word q0..q15 at each of the 20 falls of pd_clk, early at both falls of
clk_log (where the logic samples it); the bar: all the same.

| options (deck: trap, klu, 2 ps) | iterations (the operating point's) | time points | CPU s | wall s | load at start | largest shift, strobe / fo1 / fo2, ps | decisions that differ | verdict |
|---|---|---|---|---|---|---|---|---|
| the deck's: defaults, optran 1 1 1 1p 1n 500p | 15159 (3739) | 2930 | 534.6 | 535.5 | 6.67 | reference | reference | |
| uic, no operating point | 11418 (0) | 2934 | 388.6 | 389.5 | 6.83 | 0.000 / 0.003 / 0.003 | 0 of 22 | adopted |
| uic, reltol 2e-3 | 11254 | 2933 | 414.0 | 414.9 | 7.76 | 0.001 / 0.002 / 0.002 | 0 of 22 | meets the bar; 1.4% fewer iterations: not adopted |
| uic, reltol 3e-3, vntol 1e-5 | 11040 | 2932 | 388.5 | 389.3 | 7.86 | 0.004 / 0.004 / 0.004 | 0 of 22 | meets the bar; 3.3% fewer: not adopted |
| uic, abstol 1e-10, chgtol 1e-13 | 11328 | 2930 | 366.5 | 367.1 | 6.63 | 0.002 / 0.003 / 0.003 | 0 of 22 | meets the bar; 0.8% fewer: not adopted |
| uic, largest step 2.5 ps | 9598 | 2418 | 280.0 | 280.5 | 5.90 | 0.938 / 0.615 / 0.693 | 9 of 22 (q15 at 9 pd_clk falls) | rejected |

Read: the operating point was a quarter of a 20-cycle run's iterations and
gave nothing:
its gmin and source stepping failed, its pseudo-transient finished, and the
transient started from 0 V at every node all the same (the failure note
Loop and agree decks: an operating point that the transient did not start
from). With uic (commit 076a23c) the transient starts from that same state:
no edge from the first input edge on moved by more than 0.003 ps, no
decision changed. The tolerances change the iterations by 0.8 to 3.3%, no
more than the spread of run times on this machine; the 2.5 ps step moves the
strobe by up to 0.94 ps and changes the TDC word (the failure note Loop
deck: looser tolerances and a longer time step for the whole dll). trtol
was not tried: ngspice sets it to 1 for a deck with XSPICE devices ("Reducing
trtol to 1 for xspice 'A' devices"), and 86% of the uic run's steps are the
largest, 2 ps (2518 of 2931), so the truncation error seldom sets the
step.

Run lengths (as this study left them; the step run has since lost the
rule's wait, below). The insertion run's 63 cycles hold d's two bits,
X, the unpark and 16 cycles after its set path settles (input cycle 44 at
tt, the window from 46); the step run's 51 the rule's wait from reset, the
registered step (its coarse step at input cycle 28), the strobe's lag and
16 cycles after it settles (33, the window from 34). The step run cannot
be shorter for its figures: besides the runts and edges over the coarse step
it gives the lock of rows lock_tt and lock_corners, reached and held from
preset codes one fine step short of a fine end, over the last 16 cycles.
One run cannot hold both proofs: the insertion run's follower takes its
first-lock sum 128 input cycles into tracking, and the step run's X is the
model's. The agree bench's 8 + 53 cycles hold the trajectory's turn (The
agree bench, below); its deck takes uic as the loop deck does.

The loop bench with uic (`signoff sim signoff/loquart.toml loop --corner
tt_0p70V_25C --out DIR`, commit 076a23c's tree, the deck's comments as
committed after it and no line that ngspice reads changed; 1-minute load
6.3 at its start, 5.7 to 7.5 during it): the same figures to the last
digit, placement_err_ps 2.920, min_pulse_pct 47.64 (the step run's low
pulse from input cycle 11.77), edge_errors 0, locked 1, core_power_mw
0.4211, X = (8, 4) after one trial of d, settled at input cycle 44; the
step run's coarse step down from (9, 0) to (8, 3) at input cycle 28.00,
settled at 33. Over the whole of both runs every strobe edge after the
first input edge came within 0.0001 ps of the run before, and the set and
period codes, the TDC word and early were the same at every input rise.
Cost (ngspice's Total analysis time, a wall time, which the bench's note
then gave as CPU): the insertion run 1544 s, 34636 iterations, 8820 time points;
the step run 1279 s, 28135 iterations, 7174 time points; both side by side
1545 s of wall; block measurements 345 s; the bench 31.9 minutes of wall.
The two operating points that uic takes out were 2 x 3739 iterations, 11%
of the two runs' iterations. The run before took 1209 s of wall for the
same two runs: an iteration took about 45 ms in this run against about 32
ms in the run before (its iterations not printed, taken as this run's and
3739 more in each) and 34 ms in the study, the machine's speed changing
more than the bench. At 32 ms an iteration the two runs take some 33
minutes of analysis time (37 before; wall, not CPU), against an aim of 20
for the whole bench: not met, and no option studied here reaches it at
equal figures.

The same at ss_0p665V_105C (`signoff sim signoff/loquart.toml loop --corner
ss_0p665V_105C --out DIR` on commit fe3e4d0's tree; 1-minute load 6.0 at
its start, 2.4 to 6.4 during it): placement_err_ps 3.015, locked 1,
edge_errors 0, core_power_mw 0.3686, X = (3, 2), settled at input cycle 45,
as in the run on commit 9cdf02b; min_pulse_pct 47.40 (the step run's high
pulse from input cycle 33.29, 118.5 ps) against 47.42 there, 0.05 ps; no
run of the former deck at ss was made on this tree, so what moved that
pulse is not known. The step run's coarse step down from (4, 0) to (3, 3)
at input cycle 28.00, settled at 33, locked. Cost (analysis time, wall, as
above): the insertion run 1280 s, 33998 iterations, 8813 time points; the step run 1078 s, 27572
iterations, 7172 time points; both side by side 1282 s of wall; block
measurements 621 s; the bench 32.5 minutes of wall. ff_0p735V_m20C was not
run with uic (a 6-cycle copy only: the failure note Loop and agree decks:
an operating point that the transient did not start from).

The agree bench with uic (`signoff sim signoff/loquart.toml agree --corner
tt_0p70V_25C --out DIR` on commit 076a23c, its agree deck and script as
committed there, comments of other files edited since; 1-minute load 7.5
at its start, 5.4 to 7.4 during it): trajectory_err_pct
0.00 and placement_err_pct 4.74, the figures of commit 9cdf02b's run; the
period path's codes the same in the model and the transistors at every
input rise from the step (40 up to 44, one code a logic clock), the
settled placement 57.53 ps in the model and 54.92 ps in the transistors.
The transistor run: 994 s of analysis (ngspice's Total analysis time, a
wall time, given as CPU by the bench's note then), 26902 iterations, 6843
time points, 48 cycles (20.7 s a cycle); its former operating point, 3815 iterations and
149 s in a 10 ps copy of the same deck, is 12% of what the run now takes.
Block measurements 557 s, the bench 26.6 minutes of wall, against an aim of
12 minutes: not met.

The step run without the rule's wait from reset (commit 474cbe8: the
track preset fills the synchroniser, the rule's copy of the word and the
follower's first stage with the model's TDC word, above; the run of 35
cycles; `signoff sim signoff/loquart.toml loop --corner tt_0p70V_25C --out
DIR`, the one loop bench run made on this tree, 1-minute load 4.4 to 6.0
on the 8 cores, other work beside it; commit c4c2a73 changes comments
only): the model's word 0x1fc0 (taps 7 to 13 high, period code 13) at
each of its last 8 logic clocks, and the transistors' at the step run's
first two, the rule's bits 10 and 9 for the step down; the coarse step
down from (7, 0) to (6, 4), the model's X, at input cycle 12.00 (28.00
with the wait), settled at 17.00, locked 1, min_pulse_pct 48.78 (its low
pulse of 121.9 ps from input cycle 17.75), edge_errors 0, step_placement_err_ps 4.727, core power 0.4283
mW; the step run 347 s of CPU (346.1 user, 0.7 system, blk::run_cpu),
19576 iterations, 4988 time points, 9.9 s a cycle. The insertion run,
whose logic the change leaves as it was (Q_PRESET is the track preset's
only), beside it: 644 s of CPU (642.5 user, 1.1 system), 34787
iterations, 8820 time points, 10.2 s a cycle; placement_err_ps 0.716,
locked 1, min_pulse_pct 48.78 (a low pulse from input cycle 51.75),
edge_errors 0, core_power_mw 0.4384, X = (6, 5) after one trial of d,
unparked at 43.55 and settled at 44. The bench: min_pulse_pct 48.78,
edge_errors 0, locked 1, cycles 98 (63 + 35 against 63 + 51), 14.2
minutes of wall. Main's tree (commit db16208) was not run here: its step
run of 51 cycles at this run's 9.9 s a cycle is some 505 s of CPU, so the
change saves about 158 s a corner, some 8 CPU-minutes over the three.
Other cycles looked at, and why they stay: the step run's coarse step
cannot come at the first logic clock, where strobe_en rises, since the
figures count the strobe multiplexer's steps from the first strobe rise
after the unpark (a step made there would not be seen, and the bench
fails without one); its two cycles after the strobe's lag leave the
window one cycle after the settled rise (17.00 against the window from
18.00); the insertion run's two spare cycles cover the settle's spread
over the corners (44 at tt, 45 at ss_0p665V_105C on commit 9cdf02b); d's
two bits are the least window whose two middle results hold the
transistors' B (one bit leaves both results at the window's ends, a
restart); the 350 ps before the first input edge hold the reset and the
logic's preset outputs; N_VOTE and the logic clock are the shipped
logic's.

### Before the insertion alignment ran on transistors (for the record)

The loop bench before this one started from the model's locked state (X,
the follower's state), with the set path d codes off one fine step short of
a coarse step, for max(60, 8 d + 24) cycles; its figures:

Figures (`signoff sim signoff/loquart.toml loop --corner C` at each corner,
commit 98ff5be's tree before the vdc and cdc changes; the figures made again
from the runs' waves with `scripts/loop_post.tcl VDD --track` as the bench then
computed them; that mode of the script has since gone with the bench):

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
  350 ps with 8 cycles of 250 ps (one logic clock), then cycles of 255 ps
  (the step). After the step the period path's code moves one code a
  logic clock along a leg of its limit cycle. Since tracking samples early
  on clk_log's rise (D4; docs/failures/tracking_early_rise_sample.md) that
  limit cycle spans 3 codes over about 6.4 to 6.8 updates at every corner
  (`signoff sim signoff/loquart.toml model --corner C` on commit 266dda5's
  logic), where it spanned five codes over ten logic clocks (80
  input cycles) before. A window that ends before the path's top reads one
  leg of a ramp (the former 8 + 40 cycles read 0.00% at every corner and
  held no turn), so the window holds the turn at the new level. The model
  runs first, 320 cycles after the step; mfig::turn_window takes in its
  codes from the step the first turn of the step's sense (a top, for a
  longer period; a bottom before it, the old level's, is passed over) and,
  when agree_nturns is above 0, that many turns after it (2: one whole
  limit cycle, a bottom and the next top); the bench fails when there is no
  turn. The transistor run's window after the step is k_end + 1 + 16
  cycles (two logic clocks of margin; model/agree.tcl, agree_nturns = 0):
  with the rise sample the model turns at cycle 36 after the step at every
  corner, so the window is 8 + 53 cycles at tt_0p70V_25C, ss_0p665V_105C and
  ff_0p735V_m20C (`signoff sim signoff/loquart.toml agree --corner
  tt_0p70V_25C` on commit 266dda5's logic; at ss and ff the model part of
  `tclsh model/model_bench.tcl agree C DIR`, stopped before the transistor
  run), where it was 8 + 77 at tt and ss and 8 + 101 at ff before the rise
  sample (commit 509acca's blocks). The model's
  figures are read over the same cycles of its run, and the transistors'
  codes must show a turn of the step's sense inside their window
  (mfig::first_turn), else the bench fails. One whole limit cycle
  (agree_nturns = 2: 8 + 149 cycles at tt and ss, 8 + 173 at ff, before
  the rise sample) was built and run at tt and ss, and the whole-dll deck
  stopped at the end of the 122nd input rise at both (docs/failures/
  agree_window_timestep.md), so the bench holds the turn alone. The 8
  cycles before the step cost little length:
  the limit cycle's phase is set from reset (its leg starts at the preset
  code, and the first cycles' detector input lies some 10 ps early of its
  offset at tt), so without them the
  turn would come at about the same input cycle from reset (not run); they
  put the transistor
  deck's start-up from 0 V (uic) and the first logic clock's update (input
  cycle 4) before the step, where the model has no start-up (in the run of
  commit 2e37cbb at tt the detector's input x came 1.0 to 2.4 ps off the
  model's in the first three cycles, within 0.6 ps from the fourth). The
  model runs with the track preset logic; the
  transistor deck (model/decks/agree_loop.sp) is circuits/dll.sp whole, with
  the same logic build, 15 ps input edges through 50 ohm, at 2 ps time steps.
- trajectory_err_pct: A(k), the period path's code in fine codes
  (m2 CPC + f2, m2 Gray-decoded), read at each input rise k from the step to
  the end of the window in each run; the figure is 100 max_k |A_model(k) - A_tran(k)|
  divided by the transistor trajectory's excursion, max A_tran - min A_tran.
  A transistor trajectory that does not move gives no figure.
- placement_err_pct: P, the strobe's rise after its input rise, the mean over
  the last 16 cycles of the window in each run; the figure is 100 |P_model - P_tran| /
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

With the blocks measured by the decks that build only what each figure
reads (commit 1e84cdf's decks), `signoff sim signoff/loquart.toml agree
--corner tt_0p70V_25C` with 8 + 48 cycles gave trajectory_err_pct 50.00%
and placement_err_pct 5.07% (settled placement model 53.50 ps, transistors
50.92 ps); its codes are the same for 36 cycles after the step, then the
model turns at 35 and the transistors at 36. The bench took 1952 s (block
measurements 456 s, the transistor run 1459 s of ngspice for 56 cycles, 26 s
a cycle, load average 10 to 13 on the 8 cores). Read from the first 8 + 40
cycles of that run, the figures are the same (50.00 and 5.07%); from the
first 8 + 32, 0.00 and 5.06% (the run ends before the turn): the bench now
runs 8 + 40 cycles. As committed (commit 7a68b56's tree, the line deck
without the conditioning pulse), `signoff sim signoff/loquart.toml agree
--corner tt_0p70V_25C` gave trajectory_err_pct 50.00% and
placement_err_pct 6.04% (settled placement model 51.23 ps, transistors
48.31 ps) from a locked state at A = 43 (the cold start on this table
locked elsewhere than on the table with the conditioning pulse, A = 33):
the same codes for 36 cycles after the step up to 45, then the model turns
to 44 and the transistors go on to 46. The bench took 1491 s (block
measurements 310 s, the transistor run 1152 s for 48 cycles, 24 s a cycle,
load average 7 to 9), against an aim of 12 minutes. Not run at ss and ff.

The trajectories have the same shape (a step of one code every logic clock
from the step to a turn); they part where one run decides one update
differently, one to two codes (docs/failures/agree_trajectory.md, with what
model accuracy the same decisions need). The
transistors place the strobe 1 to 2 ps after T/4 from the model's codes,
the model 3 to 7 ps before it: the model's strobe path is 5 to 7 ps short.

With the window that holds the turn at the new level (`tclsh
model/model_bench.tcl agree C DIR` on commit 2ab46b9's tree, 8 + 77 cycles,
1-minute load 1 to 7 on the 8 cores with other runs beside them):

| figure | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| trajectory_err_pct | 28.57 | 28.57 | 20.00 | at most 20 |
| placement_err_pct | 4.75 | 11.21 | 3.23 | at most 20 |
| settled placement, model / transistors, ps (T/4 = 63.75) | 57.53 / 54.92 | 55.61 / 50.00 | 53.39 / 51.72 | |
| the period path's top and its cycle after the step, model / transistors | 46 at 60 / 47 at 68 | 28 at 60 / 29 at 68 | 54 at 84 / 55 at 92 | |
| transistor run: cycles, CPU s (a cycle) | 85, 1069 (12.6) | 85, 1019 (12.0) | 109, 1260 (11.6) | |
| whole bench: CPU s, wall s | 1206, 1211 | 1188, 1193 | 1499, 1501 | |

At tt `signoff sim signoff/loquart.toml agree --corner tt_0p70V_25C` on
the same tree gave the same 28.57 and 4.75% (the bench 1172 s of CPU, the
transistor run 936 s, 11.0 s a cycle, at a lower load).

The trajectories are the same code for code for 60 cycles after the step;
then the model turns at its top and the transistors go a code higher and
turn a logic clock later: 2 codes apart against the transistors' excursion
of 7 (10 at ff). Before, at tt on commit 2e37cbb (8 + 40 cycles, no turn
in the window): 0.00 and 4.74%, the transistor run 531 s of CPU (11.1 s a
cycle), the whole bench 688 s of CPU and 698 s of wall.

With tracking's rise sample (the limit cycle 3 codes, the window 8 + 53
cycles at every corner): `signoff sim signoff/loquart.toml agree --corner
tt_0p70V_25C` on commit 266dda5's logic gave trajectory_err_pct 40.00% and
placement_err_pct 4.58%, the transistor run 704 s of CPU (11.5 s a cycle)
against 1265 s for 8 + 77 cycles on the logic before. The same one update is
decided otherwise at the top, 2 codes apart, against a transistor excursion
of 5 codes instead of 7, so which corner misses moves from run to run.

| figure, sign-off run (`.ci/run` on a clean clone) | tt_0p70V_25C | ss_0p665V_105C | ff_0p735V_m20C | row |
|---|---|---|---|---|
| trajectory_err_pct, commit 36a715e (8 + 77, 8 + 77, 8 + 101 cycles) | 28.57 | 0.00 | 28.57 | at most 20 |
| placement_err_pct, commit 36a715e | 4.59 | 9.39 | 4.98 | at most 20 |
| trajectory_err_pct, commit 996b9ea (8 + 53 cycles, the rise sample) | 50 | 0.00 | 0.00 | at most 20 |
| placement_err_pct, commit 996b9ea | 4.57 | 9.87 | 3.82 | at most 20 |

The row agree_trajectory is locked as out of reach (signoff/loquart.limits.toml,
its out_of_reach list), with its best figures of 28.57 / 0.00 / 28.57% at
tt / ss / ff in the sign-off run of commit 36a715e and 50 / 0.00 / 0.00% in
that of commit 996b9ea: the figure counts matching bang-bang decisions, and
the same decisions need the model's detector input within about 0.2 ps of
the transistors', against their own cycle-to-cycle spread of about 0.8 ps
(docs/failures/agree_trajectory.md). No further attempt is made on it; the
bench still measures it (an out-of-reach row stays measured and pending),
and agree_placement stays a judged row.

## The flow bench

The logic's timing is judged only after the kit's stock OpenROAD flow:
the flow bench (`make flow`, Makefile, flow/config.mk, flow/figures.tcl,
flow/timing.tcl; a command bench of signoff/loquart.toml, its cost over
its aim, below) runs the flow in
$FLOW_HOME on asap7 in its own run folder ($SIGNOFF_DIR/flow under signoff,
build/flow from the shell; emptied first, nothing of another run read) up
to the final report (6_final.odb and its RCX extraction 6_final.spef; the
GDS merge, which nothing reads, is not run), then times each corner in its
own OpenROAD session on 6_final.odb with its SPEF and a 5% derate (the
same derate stands in sta/loquart.sdc, so that the flow's repair_timing
repairs against it; slow:
the platform's WC NLDM Liberty; fast: its BC list; both in one session give
28 STA-1111 arc mismatches, the FF SIMPLE Liberty being a link to another
version), and a third session at the TT Liberty gives the logic's power at
500 MHz and the clock tree's input load. Before that session the flow's
final netlist (6_final.v) is simulated in Icarus over the kit's Verilog cell
models in the loop's two states (below, The logic's power from its own
switching), and the session reads each state's VCD for its power. It prints
route_violations, setup_slack_slow_ns, hold_slack_slow_ns,
setup_slack_fast_ns and hold_slack_fast_ns (rows routed, setup_slow,
hold_slow, setup_fast, hold_fast), power_logic_mw (vectorless),
power_logic_cal_mw and power_logic_track_mw (from the simulation's
activity) with vcd_annotated_cal_pct and vcd_annotated_track_pct, and
clk_log_load_ff, and each stage's wall and CPU time. It fails on a missing
stage log, database, SPEF, netlist, cell model, VCD or figure, on a power
simulation that stops or whose outputs differ from the RTL's, on a VCD
read that annotates under 99% of the design's pins or warns, and on any
line of a timing session that reports a pattern or name matching nothing
(an SDC exception that finds no cell, STA-0349; a SPEF name not in the
design, STA-1648 and STA-1650) or an error. The flow's make lvs fails as
installed: the bench does not run it.

### The logic's power from its own switching

The vectorless figure (OpenSTA's default activity on the inputs,
propagated through the logic) says nothing of what the logic does in the
loop and moves by a third with the netlist (1.137 mW on the logic of
commit 7b4e15b, 2.491 on 6aa3b07, 1.884 on c1f698a, 1.731 on a8f9a3c,
1.732 on 2d86c61, 2.231 on 25eebb2).
The bench therefore gives the power at the logic's own activity in the
loop's two states, from the logic bench's stimulus:

- What is simulated: 6_final.v (the flow writes it without the
  physical-only cells) with the platform's Verilog cell models
  ($FLOW_HOME/platforms/asap7/verilog/stdcell, the file of each Liberty
  file of TC_NLDM_LIB_FILES), in Icarus with no delays: the models'
  specify blocks are not compiled, so every cell switches in zero time and
  the activity is each clock edge's settled changes, without the glitches
  of real delays. An SDF-annotated run (OpenSTA's write_sdf at TT, Icarus
  with -gspecify) was tried once on the clock-tree stage's netlist: Icarus
  takes none of the models' edge-sensitive ifnone paths, and its SDF
  reader found 17,459 interconnect nets and a share of the cells' paths
  not, in 38 s a window; not taken further.
- The stimulus: tests/cases/power_tb.sv, the logic bench's harness and
  analog model with its case lock_tt_4p0 (delays_tt.txt, reset with the
  input stopped, the input at 4.0 GHz, the lock, the register reads of
  lock_case and its 400 judged input cycles). Calibration: the 48 clk_log
  cycles from the first falling edge of clk_log after t0 (strobe_en rises
  at the 51st); tracking: the 96 cycles from the first falling edge after
  the lock (437 input cycles), inside the case's stimulus. One run a
  window, each dumping the logic's ports and every cell's pins.
- The check that it is the case's run: the same bench on the RTL that the
  flow read must give the same outputs (out_vec, en_vec, stat_vec, rd_vec)
  at every clk_log falling edge from t0 (a hash of them, out_signature).
- The power: the typical session (clk_log at 2000 ps, no derate, the
  routed SPEF) reads each VCD with read_vcd at scope power_tb/h/dut, every
  leaf pin's activity unset before each read; a read must annotate at least
  99% of the design's pins (leaf pins and port bits) and give no warning
  (STA-1452: a clock's VCD period 10% off the SDC's); then the design power.
  The clock network's power came out the same vectorless and from each VCD
  (below): the simulation's clocks run at the session's periods (clk_log
  2000 ps, clk_hk 10 ns).

Run of record: `make flow FLOW_CORES=1` on commit 25eebb2 (the logic with
the landing phase, lph_ctrl; rc 0), with one core and other work on the
machine; `tclsh flow/figures.tcl build/flow` on commit ca659e8 (the
benches' register tasks shared, tb_regs.svh) read the same figures from
that run:

| Figure | Value |
|---|---|
| power_logic_mw (TT, 500 MHz, vectorless) | 2.2310 |
| power_logic_cal_mw (calibration, 48 clk_log cycles) | 1.3002 |
| power_logic_track_mw (tracking, 96 clk_log cycles) | 1.2371 |
| vcd_annotated_cal_pct, vcd_annotated_track_pct | 100.00, 100.00 (37635 pins) |
| route_violations | 0 |
| setup_slack_slow_ns, hold_slack_slow_ns | -0.1374, +0.0417 |
| setup_slack_fast_ns, hold_slack_fast_ns | +0.4602, +0.0106 |
| clk_log_load_ff (pin 2.342, wire 4.772) | 7.114 |

Of the 1.2371 mW of tracking, the clock network carries 0.5320 (the same
at every activity), the flops 0.6168 (nearly all their internal power,
from the clock pin: 0.6252 vectorless), the other cells 0.0883 (0.1709 in
calibration, 1.0738 vectorless); leakage 0.0016. The netlist's outputs
equalled the RTL's at every falling edge (signatures 0ebccade and
0c28e0ff; lock at 437 input cycles, as the logic bench's lock_tt_4p0).
Cost: the whole bench 2503 s of CPU (41.7 minutes: 2407 user, 96 system
under `time`) and 41.9 minutes of wall at 1 core, the flow's stages 2439.0
s of CPU; the figures step 38.8 s of wall and of CPU on one core, of which
the power simulation 7.7 s of wall (two builds, four runs of 1 to 3 s)
and the two VCD reads about 3.4 s of the typical session (14.7 s against
11.3 s without them, on the run below).

The same step on the stock flow's run of the logic and SDC of commit
2d86c61 (before the landing phase; out_vec of 20 bits), a copy read with
flow/figures.tcl and flow/timing.tcl of commit ce3964f: power_logic_mw
1.7324, power_logic_cal_mw 1.2465, power_logic_track_mw 1.2058 (34943
pins, all annotated), setup_slack_slow_ns +0.0629, hold_slack_slow_ns
+0.0435, setup_slack_fast_ns +0.4594, hold_slack_fast_ns +0.0162,
clk_log_load_ff 7.724 (pin 2.342, wire 5.383), route_violations 0;
signatures 84b9424a and 5eda8f1f. From commit 25eebb2 the bench fails on
that run: its netlist's out_vec is narrower than the harness's
(flowfig::port_widths).

The SPEF's names: the clock tree builder names its buffers and nets after
the clock's port (clknet_leaf_12_in_vec[19]); the flow's SPEF writer
escapes the brackets and its reader then finds 394 names not in the design
and drops their parasitics with a warning, so every clock tree net but the
root was timed without its wire (the flow's own final report too). The
bench times a copy with the escapes taken out, which reads with no warning
(docs/failures/flow_spef_escaped_names.md).

Settings and cost (flow/config.mk has each reason): CORE_UTILIZATION 50
and PLACE_DENSITY 0.6 (global routing's usage 15.8%; 70% routed too, with
worse slacks and no less CPU), the stages' metric reports off
(SKIP_REPORT_METRICS), no filler cells after routing, no IR drop analysis,
and detailed routing reusing the pin access that global routing has just
computed (-no_pin_access), at 2 cores (FLOW_CORES). With them the flow
reads the same violations at every iteration of detailed routing and the
same figures to the last digit as the stock run before them.

Run: the flow bench's recipe (make flow's flow with flow/config.mk, then
tclsh flow/figures.tcl) on the logic of commit 7b4e15b, 2 cores, a
1-minute load of 4 to 15 on the 8 cores with other work beside it:

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | -0.3049 |
| hold_slack_slow_ns | +0.0484 |
| setup_slack_fast_ns | +0.4777 |
| hold_slack_fast_ns | +0.0142 |
| power_logic_mw (TT, 500 MHz, vectorless) | 1.1370 |
| clk_log_load_ff (pin 2.342, wire 4.300) | 6.642 |

The bench fails on that logic all the same: sta/loquart.sdc's multicycle
into `*u_sequencer.cpc*` matches no cell after the flow's synthesis
(STA-0349), which the bench takes for a failure. Its cost, 2817 s of CPU
(47 CPU-minutes: the flow 2792 s, the three sessions 25 s) and 31 minutes
of wall, is over the aim of 20 CPU-minutes; detailed routing is 2063 s of
it (docs/failures/flow_bench_cost.md, stage by stage). In signoff
(`signoff sim signoff/loquart.toml flow --corner tt_0p70V_25C` on commit
b44b798's settings, flow/figures.tcl of commit 5435d2a) the bench ran in its
own run folder, printed the same figures to the last digit and failed on
the same STA-0349: 2910 s of CPU (48.5 CPU-minutes, user + system of the
whole bench under `/usr/bin/time -v`) and 27 minutes of wall at a 1-minute
load of 3.4 to 7.6; detailed routing 2130 s, global routing 379 s.

On the final logic (calc_x and d_start as pipelines, no multicycle path
left in sta/loquart.sdc, data flops without reset, tracking's rise sample,
the sequencer split; `make flow FLOW_CORES=6` on the tree of commit
c1f698a): route_violations 0, setup_slack_slow_ns -0.1709 (the worst path
x_sel -> m1g[2], 45 cells: the sequencer's take of X through calc_x's
fine-code adders, where d's last bit enters as f + 1, and m1's Gray code;
+0.0014 on commit 4bb686f's tree with the pipelines alone),
hold_slack_slow_ns +0.0508, setup_slack_fast_ns +0.4485,
hold_slack_fast_ns +0.0162, power_logic_mw 1.8839, clk_log_load_ff 7.501
(pin 2.342, wire 5.159; circuits/dll.sp carries the 6.642 of commit
7b4e15b's logic); 3047 s of CPU (50.8 CPU-minutes) and 804 s of wall. With
the rest of CI at 257.4 CPU-minutes in the .ci/run of commit 996b9ea, over
its budget of 240 without it, the bench is out of signoff/loquart.toml and
its five rows are on signoff/pending with these figures.

calc_x's last stages against that path, the same recipe at 8 cores: with
stage 3 worked out for each result of d's last bit and the select after it
(commit 6aa3b07) the worst path became CPC's copy -> stage 3 (with the
whole cells out of a fine code under a negative cell, two steps one after
the other) -> f1, -0.2150 ns; with those two steps at once at the end of
stage 2 (commit a8f9a3c) -0.0207 ns, the worst endpoints stage 2's own flops
(-20.7 to -15.2 ps: CPC's copy through the sixteen products and compares of
the cell count k) and the follower's threshold thr_hi[12] (-14.8 ps); hold
+0.0440 / +0.0076 ns, setup at fast +0.4592 ns, 0 violations, 3197 s of CPU
and 746 s of wall; calc_x_tb at every input (STRIDE=1, 10485762 checks, 0
failed) on that commit. Left: CPC's multiples registered ahead of stage 2, so
that k comes from compares alone, and the follower's threshold path.

make sta, the pre-placement estimate below, is retired (the target, its
driver scripts/sta.tcl, sta/report.tcl and tests/sta.test are removed): it
read +26.7 ps of setup slack at SS where the flow reads -305 ps on the same
logic, because its synthesis let abc optimise the arithmetic that the
flow's maps to FA and HA cells, it had no wires, clock tree or derate, and
its name-based exceptions matched cells that the flow's synthesis renames.
A second estimate of the same timing would have to be the flow's own
synthesis, Liberty and derate to agree with it; the flow bench gives those
figures after placement and routing, and the records below stand as the
estimate's history, not as sign-off figures.

## Logic timing estimate (retired; records)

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
timed. No buffering or sizing is done (no repair), so a net keeps one drive
cell whatever its fanout: the logic is built so that no timed net needs a
buffer tree (below).

Run: `make sta` on the tree of commit 37d7cba (the restructured logic with
the band search, below-range, loss-of-reference and override work merged
in, and band_search's running best), 158 s on one thread (load about 11
to 12). 7,725 cells, 852 flops (all DFFASRHQNx1, the kit's flop with
asynchronous set and reset, its unused pin tied). On bad1a3f, before the
running best: 7,972 cells, 884 flops (band_search's 40 code flops, now 8).
Before the restructuring (commit 3845df0): 5,122 cells, 668 flops. On
2adddbe, before the merge (the former band_search), SS was -328.2 ps with
the band choice's group alone failing.

| Figure | SS | FF | SS, bad1a3f | FF, bad1a3f | SS, 3845df0 | FF, 3845df0 |
|---|---|---|---|---|---|---|
| setup WNS (ps) | +26.7 | +410.1 | -506.3 | +477.7 | -2438.1 | -750.9 |
| setup TNS (ps) | 0.0 | 0.0 | -2888.5 | 0.0 | -527676.6 | -6894.1 |
| setup endpoints violating | 0 | 0 | 6 | 0 | 619 | 10 |
| clk_log setup WNS (ps) | +26.7 | +410.1 | -506.3 | +477.7 | -2438.1 | -750.9 |
| clk_hk setup WNS (ps) | +4724.4 | +4874.7 | +4724.4 | +4874.7 | +9304.6 | +9669.9 |
| reset recovery WNS (ps) | +180.1 | +764.6 | +180.1 | +764.6 | -1696.1 | -185.6 |
| hold WNS (ps), ports included | +10.6 | +2.9 | +10.6 | +2.9 | +10.6 | +2.9 |
| hold WNS (ps), register to register | +69.5 | +27.4 | +69.5 | +27.4 | +98.5 | +40.7 |
| hold TNS (ps) | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| early_n to early_s (ps, the crossing's resolution) | +1400.8 | +1510.1 | +1427.6 | +1523.9 | | |
| worst from early_n (ps) | +26.7 | +410.1 | +126.7 | +477.7 | | |
| worst from early_s (ps) | +81.6 | +472.1 | +170.7 | +513.6 | | |

(clk_hk's half-period paths, lock_detect's flops on both housekeeping
edges, give its WNS now.) The worst setup endpoint groups (an endpoint
group: one register, its bit index dropped), each at its worst path; depth
in cells between the launching flop and the capturing pin:

| | SS: end (start), slack, depth | FF: end (start), slack, depth |
|---|---|---|
| 1 | u_sequencer.m2g (early_n), +26.7 ps, 10 | u_sequencer.m2g (early_n), +410.1 ps, 10 |
| 2 | u_sequencer.m2 (early_n), +60.5 ps, 9 | u_sequencer.pd_csel (early_n), +436.2 ps, 12 |
| 3 | u_sequencer.pd_csel (early_n), +70.5 ps, 12 | u_sequencer.m2 (early_n), +436.8 ps, 9 |
| 4 | u_sequencer.f2 (early_n), +75.0 ps, 9 | u_sequencer.f2 (early_n), +443.2 ps, 9 |
| 5 | u_sequencer.m1g (u_d_start.in_fc), +82.2 ps, 69 | u_sequencer.state (early_n), +458.6 ps, 9 |

Both corners meet setup. On bad1a3f the band choice failed at SS
(-506.3 ps into b, -479.0 ps into p0, 49 to 54 cells; between -328 and
-568 ps over the runs of this work, abc's spread): band_search compared
the eight bands' codes in one chain at the edge that ends the sweep, with
the code written at that edge and band 7's candidate. band_search now keeps
a running best of the written codes, updated at each write, so that the
last edge compares only the best, band 6's code written there and band 7's
candidate (its equation in its header): 22 cells, +549.0 ps at SS into b
(from bs_band; +598.1 ps from the TDC word's flops through period_encode),
read from the same run's netlist with OpenSTA (scratch report, not
committed). The choice is the same: the logic bench prints the same lines
on 37d7cba as on c986752 (docs/failures/logic_setup_estimate.md).

The worst paths are now those from the detector's sample early_n through
its select, +26.7 ps at SS where they had +126.7 ps on bad1a3f: the band
choice is not on them, but abc maps the state machine's select afresh when
any of its inputs changes, and with no buffering one NOR2x1 or OA21x2
drives the select's 55 to 59 pins. Two other forms of band_search with the
same function, each run once (`make sta` in a scratch copy), gave +11.4 ps
and -56.6 ps there: that margin lies between -56.6 and +126.7 ps over four
mappings of the same logic, and is the estimate's least sure figure. A
buffer tree or a split of the select net in rtl/sequencer.sv (or the
flow's repair) would take it out of abc's hands; not done.

What the logic does for it (rtl/sequencer.sv and its units):

- The detector's sample only selects. The state machine's next state is
  worked out twice from the present flops, for a sample of 0 and of 1, and
  the sample picks one at the flops' inputs, written as an and-or so that
  synthesis does not share the two copies' arithmetic behind a multiplexer
  in front of it (docs/failures/logic_sample_shared_arithmetic.md): early_n
  reaches every flop through 7 to 11 cells.
- The set position X (rtl/calc_x.sv, one unit for both results of d's last
  bit) and CPC, T_lsb and d's start (rtl/d_start.sv) are pipelines of
  registered stages, one logic clock each (below, The set position X and
  d's start: pipelines), whose answers the sequencer takes at the edges
  where it took the multicycle answers before: X one edge after d's
  decision, three logic clocks after the copy of the result before d's last
  bit; d's start where b decides its last bit, two after the copy. The
  strobe is enabled with X, one logic clock later than before the
  restructuring and before the first lock, so the lock time does not grow
  by it. In the loop bench's insertion preset (make insert-rtl) the unpark
  comes one logic clock later too, about input cycle 60 of its 84
  (model/loopstart.tcl's count leaves 24 input cycles after the unpark).
- Tracking: both steps of each path and their multiplexer rules are worked
  out from the flops (rtl/step_cand.sv), the rule from the TDC word and its
  period code one edge old (flops q_r, code_r), and the sample selects.
- The set path follower (rtl/set_follower.sv) is a pipeline: A from a flop
  of the codes, S - S_cal and (4 n + 1) (S - S_cal) each a flop, compared
  with thresholds in flops that follow e at each step; e saturates at
  -127..127 and d_rel cannot overflow (its bounds in the header). Its
  decisions weigh A three updates old. Its history of the last 15 A (120
  flops) has no reset: the running sum drops the oldest value only once 15
  values have been shifted in since the reset. The logic bench's 98 cases gave the
  same output, line for line, before and after the thresholds.
- The code outputs come straight from flops: m1 and m2 Gray-coded before
  flops of their own (m1g, m2g) instead of an XOR after the flops.
- The reset: clk_log's synchroniser releases through ten flops in parallel
  (rtl/rst_tree.sv), one a group of flops, so that no INVx1 drives all the
  reset pins (one drove 487 before; +180.1 ps recovery at SS now, the
  follower's branch the worst); the falling-edge flops early_n and early_s
  have a branch of their own.

Not in the estimate: wire, clock skew and the flow's repair (no net is
buffered: above, the select of early_n on 55 to 59 pins from one cell),
hold at the ports beyond the SDC's input and output delays.

### The set position X and d's start: pipelines

The stock flow (make flow) on the logic of 509acca read -301.3 ps of setup
at SS, every failing endpoint on calc_x's three-cycle multicycle path (135
cells deep, 36 of them adder cells after the flow's extract_fa), which
repair_timing cannot see through; d_start's multicycle named flops that the
flow's synthesis renames (STA-0349), so it was timed as one logic clock
anyway. Both are now pipelines of registered stages of one logic clock each,
and sta/loquart.sdc has no multicycle path.

The latency stays in logic edges. calc_x copies the result before d's last
bit (f1_b) at the edge that sets that bit's trial, and the sequencer takes X
one edge after d's decision, three or more edges after the copy; d_start
copies its answers where b decides its second-last bit, and the sequencer
takes one where b decides its last, two or more edges after. Each stage
holds still once settled, since its inputs do: the codes it reads (d's
coarse code, set where d's search starts or retries; CPC; the results of a
and c; b's result before its second-last bit) have stood still for two
edges or more before the copy and do not change until the take, and
nothing but the copy writes the copy flops. The stages before the copy
run free from those codes, so the copy itself is light where the
detector's late decision (al_dec from early_n) enters.

calc_x (rtl/calc_x.sv, its header gives the equation, the widths and the
stages): one unit for both results of d's last bit instead of two. The
equation is rearranged so that the last bit enters only as f + 1: the
loop's two tests become EB + f' < 0 and EBD + f' < 0, and the rounded fine
code and x_est become a term of each period count plus f' (exact, since 8 f'
is a multiple of 8); the normalisation's sixteen one-cell moves become a
count of the multiples of CPC under the distance outside 0..15, capped at
16, and the multiple it selects. Stages: p (xc0, P0, Q, K, a copy of CPC) and
a (the tests' and terms' values for nt = 0, 1, 2), free-running; the copy of
f; stage 1 (nt, the coarse code, the rounded fine code, its distance outside
0..15 and x_est, for f and f + 1); stage 2 (the normalisation, for each);
the outputs (sel picks, then the inward move and the clamps). Widths from
the codes' ranges: 5 to 10 bits, no 32-bit int. The reset values of p, a
and the copies are those of the inputs' reset values, worked out by the
stages' own functions as constants, for the insertion preset's window of
one bit (no copy, X at the third edge).

d_start (rtl/d_start.sv): the four results r_base + 0..3 that b's last two
bits can give. Stages k (K1 + 4, K0 - 60) and c (CPC of each of the four),
free-running; the copy of the two that the second-last decision leaves
(CPC, num = c (K1 + 4) + K0 - 60 and T_lsb = mc c + fc, the only products);
stage 1 (nxt as num < 12 c - 60, the numerator after the period as num +
8 T_lsb + 4, y and the division as a count of the multiples of CPC up to
y). A first form, with three products a result in the copy stage, read
-284.2 ps there at SS (docs/failures/logic_d_start_copy_depth.md).

Checks. calc_x_tb and d_start_tb (make rtl-test) hold the equations in
their former form as the reference (calc_x's loop with its sixteen moves,
d_start's restoring division) and run each input through the pipeline's
shortest timing: every 97th of calc_x's 2^20 inputs with both results of the
last bit, and X from the inputs' reset values alone; every 4099th of
d_start's 2^24 inputs of its first sweep and all 24,576 of its second
(about 7 s each in Icarus). Every input, run once with Verilator (a scratch
copy of the benches, not committed): calc_x 10,485,762 checks, 0 failures,
at each of OUT_CODES / PD_OFF_8 = 0 / 3, 31 / 16, 31 / -16, 5 / -7, 0 / -16
(commit 20298c6, the calc_x of 4bb686f); d_start 134,414,336 checks, 0
failures, against the ref and against the former rtl/d_start.sv instanced
beside it (commit 4bb686f). The logic bench (make logic-bench, 98 cases, 0
failures) prints the same lines as on 7b4e15b, character for character, on
a6c0a64, 20298c6 and 4bb686f; make reset-bench: 3670 checks, 0 unknown
outputs; the model bench at tt (`signoff sim signoff/loquart.toml model
--corner tt_0p70V_25C`, 7b4e15b against 20298c6 and 4bb686f) prints the
same figures (lock_cycles 500, lor_flag_hk_cycles 3, lor_parked_low 1,
relock_cycles 72, min_pulse_pct 48.85, edge_errors 0, below_range_flag 1)
and writes the same lock_4p0.dat, 1100 cycles of placement error, codes,
strobe_en and lock, but for its header's run folder.

Depth and slack at SS, 1600 ps a logic clock (5.0 GHz / 8), worst path into
each stage's flops (cells between the launching flop and the capturing
pin, on the routed design). Before placement: OpenSTA on the stock flow's
own synthesis (1_synth.odb of its make synth, FA and HA mapping; SS
Liberty, sta/loquart.sdc, ideal clocks, no wire, no derate). Routed:
flow/timing.tcl's setting (6_final.odb with its SPEF, propagated clocks, 5%
derate) at the slow corner, on the flow runs below; on 20298c6 d_start
still had three products a result and nxt's pick in the copy stage:

| stage | cells, routed | before placement | routed | routed, 20298c6 |
|---|---|---|---|---|
| calc_x p | 27 | +285.5 | +246.9 | +372.4 |
| calc_x a | 27 | +452.0 | +268.4 | +199.1 |
| calc_x copy of f (from early_n) | 6 | +402.9 | +280.1 | +312.0 |
| calc_x 1 | 26 | +445.8 | +231.5 | +104.1 |
| calc_x 2 | 23 | +307.7 | +119.4 | +94.4 |
| calc_x outputs into the sequencer | 22 | +507.2 | +340.0 | +451.0 |
| d_start k | 10 | +1150.8 | +953.0 | |
| d_start c | 11 | +929.9 | +861.4 | +720.7 |
| d_start copy (from early_n) | 7 | +394.4 | +167.4 | +223.6 |
| d_start 1 | 30 | +212.5 | +80.9 | +424.4 (every path from the copy) |
| d_start's start code from stage 1 into the sequencer | 10 | +1121.4 | +1089.5 | |

(ps; "before placement" and "routed" on 4bb686f. CPC and T_lsb reach the
sequencer from the copy flops.) The stock flow (`make flow
FLOW_CORES=2`, flow/config.mk as it stands, its figures from
flow/figures.tcl, each corner in its own session):

| figure | 4bb686f | 20298c6 |
|---|---|---|
| setup slack, slow (ns) | +0.0014 | -0.0165 |
| hold slack, slow (ns) | +0.0523 | +0.0462 |
| setup slack, fast (ns) | +0.4545 | +0.4514 |
| hold slack, fast (ns) | +0.0224 | +0.0210 |
| route violations | 0 | 0 |
| CPU (user + system of make flow) | 3124 s (52.1 min) | 3020 s (50.3 min) |
| wall | 30.1 min, of it 21.1 detailed routing | 39.9 min, of it 27.8 |

(load 4 to 12 on the 8 cores while they ran.) On both the worst setup
path at slow is not in calc_x or d_start: the set path's codes through the
set path's step and rule (set_stepped) into the follower's thresholds,
f1[0] to u_follower.thr_hi[12], 26 cells, +1.4 ps on 4bb686f; m1[1] to
u_follower.thr_lo[11], 25 cells, -16.5 ps on 20298c6, where m1g and f1
from m1 had +2.0 and +2.4 ps. The pipelines' own worst is d_start's stage 1
(+80.9 ps). `make sta` (the abc estimate above, no multicycle path now) on
1fde95e, 40 s: -59.8 ps at SS (18 endpoints) and +371.2 ps at FF, 8,259
cells and 1,044 flops, every worst path from early_n through the state
machine's select (al_id, m2g, al_retry, frq_n, f2), none in the pipelines:
the select whose mapping by abc moves between runs (above).

Area (the stock flow's synthesis at SS, its make synth): 1196.6 square um
and 9,320 cells on 4bb686f, against 1091.5 square um and 8,719 cells on
7b4e15b, before the pipelines, and 1287.4 square um on 20298c6. The
pipelines' flops are the cost: 1,044 flops against 852 (918 with reset
and 126 data flops without). By module (yosys with the flow's adder
mapping and abc to the SS Liberty, each unit alone): calc_x 239.8 square um
against 2 x 87.3 for the two former instances; d_start 215.9 against 199.6.

### The crossing of early

early comes from the phase detector, a flop clocked by the input's edges, and
changes a few ps after an input edge; clk_log's edges come at a fixed phase
to the input edges (clk_log is the input divided by 8), so the first flop
on early (early_n, clk_log's falling edge, decision D5) samples it at a
known phase: by a design review's figures (not rerun here) 14.5, 18.7 and
25.9 ps after early can change at ff, tt and ss, against a setup of 14.1 ps
(FF) and 30.0 ps (SS) of the flop it maps to (DFFASRHQNx1, falling clock,
the estimate's Liberty; the Liberty's own corners SS 0.63 V 100 C and FF 0.77
V 0 C, not the project's). So early_n can go metastable whenever early
moves at that edge, and what matters is the time it has to resolve before a
second flop takes it.

- Tracking: early_s takes early_n at the next falling edge, a whole logic
  clock later, with nothing between them: beyond clock-to-output and setup
  the path has 1400.8 ps at SS and 1510.1 ps at FF at 5.0 GHz (`make sta`,
  sta_early_resolve_ps; more at lower frequencies, a logic clock is 8 input
  periods). early_s then only selects between the precomputed steps, with
  +81.6 ps (SS) and +472.1 ps (FF) to spare in half a period
  (sta_early_s_worst_ps).
- The alignments' searches take early_n at the next rise, half a period
  after the sample, through the select only: +26.7 ps at SS and +410.1 ps
  at FF beyond clock-to-output, select and setup at 5.0 GHz
  (sta_early_n_worst_ps on 37d7cba; +126.7 and +477.7 ps on bad1a3f, the
  same select mapped otherwise by abc: above; 533 ps more at 3.0 GHz).
  That is the margin of the alignments' crossing: a metastable early_n has
  that time, not a logic clock, to resolve.
- The typical corner is not run by the estimate (the flow's platform gives
  the SS and FF Liberty sets); its margins lie between the two corners'.

The logic mutants that hit the moved arithmetic (tests/faults/logic_*.patch)
sit on the lines they now hit (step_cand.sv, calc_x.sv, d_start.sv,
set_follower.sv); `bash tests/logic_mutations.sh` on f3843bb (10 min, one
thread; 11 min on df5f875 with the same verdicts): every mutant caught but
the listed rule_skip_down. A second flop there would make each search step three logic
  clocks instead of two, 17 logic clocks (136 input cycles) more in the
  cold start, past the 512-cycle lock time.
- The cost in tracking: a loop delay of three updates instead of two (the
  code set at edge e lands after the fall e + 1/2, is sampled at fall e +
  3/2, reaches early_s at fall e + 5/2 and the update at rise e + 3). The
  period path's limit cycle in the logic bench's model grows from three
  codes over six updates to four over eight; on the transistor loop, about
  four over eight or more before, about five over ten is to be expected.
  The lock flag's window follows (LOCK_WIN 5,
  docs/failures/logic_lock_window_early_stage.md), the first lock comes two
  logic clocks later (437 input cycles in every lock case of the logic
  bench, 421 before), and the follower sees a wider dither: the logic
  bench's dither cases, whose detector runs one and two logic clocks later
  still, now show seven codes over about 14 updates (tt 4.0 GHz, A 40 ..
  47) and nine over about 18 (ss 5.0 GHz, A 13 .. 22); the set path moved
  in neither over 200 updates, but at ss 5.0 GHz it had taken one step
  before the checks began (e = 1, placement 5.70 ps against -0.07 before,
  inside the bench's 6 ps).
- The model bench at tt (`signoff sim signoff/loquart.toml model --corner
  tt_0p70V_25C --out build/signoff/model_tt` on commit ce96150, 661 s, load
  about 11): lock_cycles 436 (420 before, commit 3880686), relock_cycles 72
  (56), min_pulse_pct 48.85 (49.03), lor_flag_hk_cycles 4, lor_parked_low
  1, edge_errors 0 and below_range_flag 1 as before; the placement error
  over the last 64 cycles -8.6 / -6.3 / -3.7 ps at 3.0 / 4.0 / 5.0 GHz
  (-9.0 / -3.6 / -3.7 on commit 3880686): 2.7 ps more at 4.0 GHz, constant
  from the first strobe cycle on (cycle 420 of the run's lock_4p0.dat), so
  the set position itself, not a later step of the follower. The logic
  bench's X is the same as before in every case, and the bench was not run
  on this work's base commit (62c340a), so whether the logic or a change of
  the model since 3880686 moved it is not known.

## The logic: band search, below range, loss of reference, the override and the logic bench

Figures in this section are from the logic bench, `make -s logic-bench`
(`signoff sim signoff/loquart.toml logic`, no corners: the analog model takes
each corner's delays from tests/cases/delays_tt.txt, delays_ss.txt and
delays_ff.txt), on the tree of the commit that carries this section, unless
a run is named.

### The logic bench's delay tables: where they come from

tests/cases/delays_tt.txt, delays_ss.txt and delays_ff.txt are generated
files, committed with their generator: `make -j2 logic-tables` (mk/rtl.mk)
runs at each corner the model bench's block decks alone (`tclsh
model/model_bench.tcl tables CORNER build/logic_tables/CORNER`, bare
ngspice: the line, strobe, pd, land, div and dff decks into the run
folder's delays.tcl, equations in model/blockmeas.tcl; the same
measurements that the model, agree and loop benches make for the
behavioural model), then scripts/logic_tables.tcl turns that table into
the analog model's 38 figures. The converter's header gives each figure's
equation; tests/logic_tables.test checks a known answer and that a missing
or garbled input fails. Each file names its generator, its corner and the
commit whose tree the decks ran on, and whether that tree was clean (git
status empty, the tables themselves left out), recorded before the decks
began. Nothing in the tables is typed in: every figure but the two zeros
below is a measurement or a sum, difference or ratio of measurements,
rising input edges throughout (the format
holds one figure a block for both edges; the file's comments give what the
format does not hold: fall against rise, vdc at hb = 0 against cdc, fine
line 1's code 0 against line 2's, the fine lines' departure from a straight
line, the multiplexers' spread over the bands).

Where the format asks for a figure that no deck measures, the file says so
(signoff/pending, logic_tables_format): t_park and t_rx_rep are 0 and
t_drv and t_cdc_rep hold the measured sums (latch to pin; the feedback
path's whole less latch to pin), which is all the model takes of them;
d_sel0..d_sel2 take d_sel3's figure (the land deck steps select bit 3
alone); d_fine is the land deck's landing, which it times from the fine
line's input, less fine line 2's code-0 delay, so the model lands a code
t_fine(c) - t_fine0 later at code c than the circuit does.

Run: `make -j2 logic-tables` on the tree of commit 8bf7bb3 (clean), two
corners at a time on the shared machine (1-minute load about 9): the block
decks' ngspice runs took 173 / 197 / 153 s of CPU at tt / ss / ff (the line
deck 118 / 148 / 85 s of them); the whole tables mode, tclsh and ngspice,
took 207 and 234 s of user CPU at tt and ss (`/usr/bin/time -v`, side by
side, on commit 4e67d6c: the same circuits and decks, the same tt table to
the last digit). Against the tables they replace (commit fb06a23's
circuits, some figures estimates): t_fine0 +15.8 / +20.7 / +12.9 ps at
tt / ss / ff (the fine line of six loaded nodes), the select landing
19.2 / 25.7 / 15.2 ps for every bit (6.6 to 16.8 ps before, split over the
bits by estimate), hb_err -0.04 to +0.03 (-0.22 to -0.13, the tt figures
at every corner), t_logic 45.3 / 63.2 / 33.3 ps (the dff deck's mean of
rise and fall; 51 / 71 / 38 before, the Liberty's larger edge rounded up),
d_fine 6.0 / 4.4 / 6.5 ps (12.0 / 16.6 / 9.2, estimates), t_mux +2.2 to
+2.9 ps and fine_range +2.9 to +3.3 ps; latch to pin (t_park + t_drv)
moved by +0.3 to +0.5 ps and the feedback path by -1.2 to +1.1 ps. As
these decks measure it, the strobe feedback path less latch to pin (the
replicas of rx and vdc, t_cdc_rep) is +0.39 / +1.99 / -0.49 ps off t_rx +
t_vdc0_r at tt / ss / ff: the insertion alignment's error term of
circuits/strobe_fb.sp (+0.6 ps at every corner in the old tables, an
estimate). In the model it does not move the ss 5.0 GHz miss below: with
t_cdc_rep set to t_rx + t_cdc there (scratch run) the placement error is
the same -10.65 ps.

The logic bench on them (`make -s logic-bench` on the tree of the commit
that carries them, 22 s): failures = 13 in 5 of 98 cases, listed with their
causes in signoff/pending (loquart:spec:logic_bench); the bias check passes
(-0.050 codes, bound 0.327). 58 of the cases lock at 501 input cycles, one
coarse retry, where 87 locked at 437 on the old tables: every retry is
alignment a's, and with the old t_fine0 alone 3 cases retry, so the retries
come from the fine line's code-0 delay against a's start estimate (A_OFF_Q,
a ratio of block delays to the cell, set from the old tables); lock_time
stays within its 512 cycles, by 11 (docs/failures/logic_tables_regenerated.md). The reset test (3670 checks, 0 unknown outputs), make
rtl-test and tclsh tests/all.tcl pass on them.

### Band search: every band in the choice

The sweep reads band k's period code at cnt = k + 1 and stores it one edge
later; the choice is made at cnt = 8, where band 7's code is read. Band 6's
code is written at that same edge, so a choice from the stored codes alone
saw codes[6] = 0, and the old instance also moved the write port to band 7's
candidate at that edge, so band 6 was never stored either. band_search now
takes into the choice the code being written at the choosing edge and band
7's code as a candidate of its own port (cand_code). Band 6 is the right
band where band 5 holds more than 15 cells and band 6 at most 15: 2.743 to
2.883 GHz at ff on the measured tables (tau 21.676 and 22.790 ps; 2.70 to
2.83 GHz on the tables before, tau 22.07 and 23.15 ps), below the range;
case below_ff_2p83 checks that the half-cell pass runs in band 6 (every
case checks the band against the one the model's cells ask, floor(T / tau)
in 8..15 with the most cells, where no T / tau lies within 0.03 of a whole
number; this case fails where that leaves its band unjudged: at ff 2.8 GHz,
the input chosen before, T / tau7 is 13.99), and mutant band6_lost (below)
shows that only that case sees it.

Since commit 37d7cba band_search keeps no code a band: a running best of
the written codes (band and code) is updated at each write, the larger
code winning and on a tie the lower band, so that the edge that ends the
sweep compares only that best, band 6's code written there and band 7's
candidate (Logic timing estimate). It is the choice over all eight codes
as long as each band is given once between two clears, as the sweep does;
band6_lost now drops the written code from that last compare.

### Below range: the frequency check

The TDC's codes count cells, whose delay spreads by 1.75 over the corners,
so only the housekeeping clock tells 2.8 from 3.0 GHz. The check
(rtl/lock_detect.sv, its header) counts clk_log cycles (f / 8) in the clk_log
domain between housekeeping edges, seen as changes of a clk_hk toggle
through two clk_log flops:

- Counts. Over FREQ_WIN = 9 housekeeping cycles (W = 90 ns) the count is
  n = f W / 8: 33.75 at 3.0 GHz, 31.5 at 2.8 GHz, 29.25 at 2.6 GHz, 56.25 at
  5.0 GHz. Each end of the window is a housekeeping edge seen at a clk_log
  edge, so a measured count lies within 1 of n (floor or ceil; one more or
  less where n is whole).
- Resolution. One count in 33.75 is 3% of 3.0 GHz, 0.089 GHz. With
  FREQ_MIN = 33 every input at or under 2.84 GHz counts at most 32 and
  fails, every input at or over 2.93 GHz counts at least 33 and passes; the
  elaboration checks this of FREQ_WIN and FREQ_MIN (2.8 GHz's most count under
  FREQ_MIN, 3.0 GHz's least count at FREQ_MIN or over) and that 5.0 GHz's most
  count over FREQ_HI_WIN = 2 cycles (13) is within FREQ_MAX = 15. The former
  window (FREQ_WIN = 2, FREQ_MIN = 7) had one count of 0.4 GHz: 2.7 GHz at
  tt and 2.6 GHz at ss and ff passed (docs/failures/logic_below_range_window.md).
- Time inside calibration. The check passes at the clk_log edge at which the
  count reaches FREQ_MIN, so the pass comes 33 clk_log cycles (264 input
  cycles) after its start, the first housekeeping edge after clk_log runs.
  In the bench the verdict stood at 316, 324 and 332 input cycles after
  reference valid at 3.0, 4.0 and 5.0 GHz (the same at every corner), and a
  fail at 300 input cycles at 2.8 GHz (count 31) and 284 at 2.6 GHz (count
  30); the alignments ended at input cycle 388 in the nine cold starts at
  3.0, 4.0 and 5.0 GHz at the three corners, so the check did not hold the
  calibration (state FREQ not entered) and lock came at 437 input cycles;
  a retry (64 input cycles, below) only moves the alignments' end later.
- Upper check. The first FREQ_HI_WIN = 2 housekeeping cycles must count at
  most FREQ_MAX = 15: 5.0 GHz counts 12 or 13, inputs up to 5.6 GHz (14)
  pass and every input over 6.4 GHz fails. So the line's reach above the
  range is kept: case lock_ss_5p6 locks at 8.2 cells a period in band 0
  (within half a cell of 8, which no input from 3.0 to 5.0 GHz gives, since
  the band search takes the band with the most cells).
- The verdict's crossing. The verdict is made in clk_log (freq_ok_l,
  freq_bad_l, never both 1); only the toggle crosses, one bit through two
  flops. For the registers, freq_done crosses back through two clk_hk flops
  and clk_hk takes the count and verdict (still since freq_done rose) at
  its rising edge. The former check sent freq_good and freq_bad from clk_hk
  as two bits, each through its own two flops, so a clk_log edge could see
  them disagree for a cycle.

Cases (each ends in cal_fail with the strobe parked and no strobe edge over
1024 input cycles): 2.0, 2.6 and 2.8 GHz at tt, ss and ff, and 2.83 GHz at
ff (band 6); 3.0 GHz locks at
each corner (lock_tt_3p0, lock_ss_3p0, lock_ff_3p0 and the sweep's place_C_30).

### Loss of reference: both housekeeping edges

lor was set at the fourth housekeeping edge after the last count change
(the fifth where the first synchroniser flop resolved the changing bit the
old way); the bench's one stop phase showed 35.0 ns, and a design review's
sweep over 120 stop phases gave 39.63 ns at worst against the 40 ns of four
housekeeping cycles. The Gray count is now sampled on both edges of clk_hk (two
synchronisers of two flops, one on each edge), and lor is set at the first
rising edge at which either chain has seen two equal samples (cleared when
both move again). Latency from the last count change t_e: within
t_e + 35 ns (the header of rtl/lock_detect.sv gives the cases), and the last
count change comes before the last input edge. Case lor_tt_4p0 stops the
input 24 times, at k * 10.5 ns / 24 after a rising edge of clk_hk and then
after the input's next falling edge, and judges each stop against both the
specification's 40 ns and the design's 35 ns: lor came 24.12 to 34.62 ns
after the last input edge (printed as lor_latency_ns = 34.62), relock within
73 input cycles of each restart. The park's asynchronous clear
(strobe_clr_n = rst_log_n & ~(lor & ~restarted), rtl/loquart_ctrl.sv; lor's
flops into clk_log reset one housekeeping cycle after lor falls, The
strobe clear after a short restart below) is the
one path from clk_hk into clk_log that is not synchronised: it asserts only
while clk_log is stopped and releases on restarted, a clk_log flop; its
reason is written at the signal, for the flow's constraints to carry (the
crossing list of sta/loquart.sdc does not name it yet).

### Retries and lock time

On the measured tables (below) the retry case is retry_ff_3p556: only ff
3.548 to 3.565 and 3.795 to 3.812 GHz retry (alignment a, one coarse
retry, 501 input cycles), no input from 3.0 to 5.0 GHz by 0.01 at tt or
ss does, and ss 4.35 GHz locks at 437. What follows is the history on the
tables before them.

Every lock case locked at the same input cycle (421, now 437 with the lock
window of five updates): none made a retry. A
sweep of the cold start from 2.95 to 5.0 GHz by 0.1 GHz at each corner found
one: ss 4.35 GHz, where the insertion alignment's start estimate lies over
its fine range (one coarse retry of d, 64 input cycles). Case retry_ss_4p35
requires a retry and locks at 501 input cycles (tracking from input cycle
452), within the 512 of the lock-time row by 11 cycles: a second retry, or
a lock window longer by two updates, would not fit. With the second flop on the detector's sample and the lock
window of 5 (Logic timing estimate, The crossing of early) every lock case
locks at 437 input cycles and retry_ss_4p35 at 501 (`make logic-bench` on
the merge of the two, 98 cases, failures = 0).

### The register override

With ovr_en the codes no longer jump to the override registers every logic
clock: each path walks to its override code in tracking's steps (one fine
code, or a coarse step with the carry of step_code), each select change
only when mux_rule allows it. On release the strobe is parked first and the
new sweep's band 0 goes out only at the edge after strobe_en has fallen:
before, band 0 went out one logic clock before strobe_en fell, which gave
two runts at ff 4.0 GHz (docs/failures/logic_ovr_release_band.md). Cases
ovr_tt_4p0 and ovr_ff_4p0 walk both paths two cells (209 input cycles at
tt) with the code-step and select checks on, and lock again after the
release (488 input cycles after the release's write at tt and ff). At ss 5.0 GHz the walk's set-path carry
up from fine code 15 gives a 38.6% low pulse in the model
(docs/failures/logic_set_carry_runt.md, signoff/pending
logic_set_carry_runt): that case is not in the bench.

### The bench's cases on the measured tables

The saturation, X-sweep, retry-out and dither cases were chosen on the
tables of commit fb06a23's circuits. On the measured tables five of them no
longer reached their condition and were chosen again, each keeping its
checks (docs/failures/logic_tables_regenerated.md gives the old input, the
new one and why):

| case | before | now | condition |
|---|---|---|---|
| retry | retry_ss_4p35 | retry_ff_3p556 | a coarse retry (a starts at 11, one off) |
| ramp with a carry | ramp_tt_4p4 | ramp_tt_4p48 | a set-path carry in the ramp (X at (5, 2)) |
| running out of retries | retry_out_tt_4p0 | retry_out_ff_3p0 | a starts above MAX_RETRY (11; 7 at tt 4.0 GHz) |
| X sweep | ss 5.36 to 5.60 GHz | ss 4.72 to 5.00 and 5.36 to 5.60 GHz | X at (0, 0) (4.76 to 5.01 GHz) and wrapped by a period (4.95 to 4.98) |
| band 6 | below_ff_2p8 | below_ff_2p83 (below_ff_2p8 kept) | band 6 judged (T / tau7 = 13.99 at 2.8 GHz) |
| clamp at the low end | clamp_ss_5p0 | clamp_ss_4p6 | a tracking clamp (X at (0, 3); at 5.0 GHz X at (0, 0) with the cold start's flag up) |

retry_out, below_ff_2p83 and the clamp cases now fail when their
condition is not reached. What the measured tables showed of the logic
stood in as listed misses, on commit a96d1ab (`make -s logic-bench`:
failures = 56 in 14 of 122 cases): calc_x's clamp of X = 1 or 2 codes to
(0, 0) at ss 4.76 to 4.86 GHz (x_code check: place_ss_48, xend_ss_476,
xend_ss_480), mended since in calc_x's stage 3; the follower at n = 2 at ss
4.95 to 4.98 GHz (xend_ss_496, inside the range) and 5.02 to 5.60 GHz
(lock_ss_5p6, dither_ss_5p52, xend_ss_536 to xend_ss_560), whose fine steps
down gave low pulses of 43.4 to 44.1% of T through the model's code landing
(d_fine from the fine line's output), which pass with tracking's rise
sample (a limit cycle of 3 codes, D4); and a select violation of a
period-path step down above the range at ss (ramp_ss_5p0: the landing 3.5
cells after the tap's edge, the rule's LAND_CELLS 2), which stays: on
commit 3d975fe the bench gives failures = 4 in 1 of 123 cases, ramp_ss_5p0
alone (its first leg to 5.72 GHz; signoff/pending loquart:spec:logic_bench).

### The logic bench's placement budget

The model is noiseless, so the placement after calibration is the sum of
the logic's quantisation terms, each bounded, in fine codes of the corner's
lsb (fine_range / 15 of the table):

| term | bound | source |
|---|---|---|
| qB | 1/2 | B: the search ends at a whole code r, taken as r + 1/2 |
| qT | \|nt - 3/4\| / 2 | T (alignment c, the same), weighted nt - 3/4 in X |
| qX | 1/2 | X set to a whole code |
| qC | \|CPC - tau / lsb\| (rem3 / 4 + moves) | the integer CPC where X's arithmetic turns cells into codes: the quarter cells of 3 mc / 4 and the cells the fine code's normalisation moves |
| qP | \|pd_off / lsb - PD_OFF_8 / 8\| (1/4 + nt) + 1/16 | the detector's decision point against the logic's estimate, and its rounding to eighths |
| qG | \|1 - fine1_gain\| \|x_f - r_d\| | line 1's code against line 2's lsb |

Once the set path follows a moved period (ramps, steps) the budget adds
qH = 1 (the follower's hysteresis), qA = n + 1/4 (the period path's mean,
known to a code; n = nt + d_per), qS = |CPC - tau / lsb| ((n + 1/4) coarse
steps of the period path + set-path carries), qR = (n + 1/4) rate 88 / lsb
(the follower's lag behind a ramp of rate ps a cycle: 11 updates) and
qD = |1 - fine1_gain| (n + 1/4) |dT| / lsb. The bench takes nt, rem3, moves,
CPC and r_d from the logic at the end of d (for the arithmetic of the budget
only) and judges every settled strobe edge (16 input cycles after the set
path's last change; 512 after a period step) against it. The named cases'
static budgets ran 4.60 to 12.05 ps (ff 3.0 to ss 4.35 GHz); the ramps' worst placements
(6.29, -8.18, -13.15 and -11.70 ps at tt 3.2, tt 4.4, ss 4.0 and ss 5.0 GHz)
were within budgets of 21.56, 22.02, 24.84 and 27.16 ps there, the step
cases' from 512 input cycles after the step (-1.35 ps at tt 4.0 GHz +2%,
1.21 ps at ff 4.0 GHz -2%) within 15.73 and 14.41 ps (in the 512 before,
-5.70 and 4.83 ps, printed). The former flat
tolerance of 6 ps was the specification's row in a noiseless model: it
passed slips under 6 ps, and the sweep (below) showed legitimate errors of
-8.38 ps (ss 4.95 GHz) and 7.17 ps (ss 3.35 GHz) that it would have failed.

A slip that moves every X the same way (rounding, a sign) stays inside a
bound of 1.4 codes or more in most cases, so the bench adds a bias check:
the placement sweep (63 lock cases, 3.0 to 5.0 GHz by 0.1 GHz at each
corner, 100 input cycles each) must give a mean static placement within
3 sqrt(sum of the zero-mean terms' variances) / N (each of qB, qT, qX, qC
uniform: q^2 / 3) plus the mean of the systematic terms (qP, qG). Run: mean
-0.208 codes over 63 cases, bound 0.282 (3 sigma 0.182, systematic 0.099);
with X truncated the mean was -0.716 and with the detector's correction
added instead of taken off +0.659 codes (the same sweep on those mutants).

### The logic bench's mutation run

`make logic-mutations` (tests/logic_mutations.sh) applies each
tests/faults/logic_*.patch to a scratch copy (Makefile, mk/, rtl/,
tests/cases/), runs the bench there after the unmutated copy has given
failures = 0, and reports each mutant caught (with its failing cases) or
survived; a listed miss (a row of signoff/pending) is reported as such.

Latest run: `make logic-mutations` on commit 2a8d666 (the landing phase
with lph_pend and the rule in both phases), 12 min 50 s of wall on one
core, exit 0: the 15 mutants all caught but rule_skip_down, the listed
miss (why it survives: The landing phase from the TDC word); the earlier
runs follow.

Run: `make logic-mutations` on the tree of commit cd0b8a9 (the restructured
logic with this section's work merged), 9 minutes 1 s wall for the
unmutated copy and 13 mutants, one bench at a time, under a 1-minute load of
about 12.5 on the shared machine; the unmutated copy gave failures = 0,
cases = 98; exit 0. Caught (failing cases in brackets): x_round_trunc
(place_ss_33, place_ff_44, place_ff_47, bias), pd_off_sign (ramp_tt_4p4,
five sweep cases, bias), half_cell_drop (34 failures in 34 cases, from the
period register check), band6_lost
(below_ff_2p8), cpc_sign (lock_ss_5p6, retry_ss_4p35, three ramps,
step_ff_4p0), rem3_dropped (143 failures: lock, sweep and bias), step_up_fine
and rule_step_down (the four ramps and the two override walks),
follow_sign (the ramps, dither_ss_5p0 and the steps), lock_win_short (the
ramps, step_ff_4p0: the lock-flag definition), freq_win_short (the 3.0 to
3.2 GHz lock and sweep cases fail calibration), lor_one_chain (lor_tt_4p0:
the stop-phase sweep over 35 ns). Survived: rule_skip_down, the listed
miss of signoff/pending logic_bench_rule_skip. Of the three that survived
the former bench (X truncated, the detector correction's sign, the
half-cell read), each is caught.

On commit 37d7cba (band_search's running best; band6_lost regenerated on
the lines it now hits, the same slip: the code written at the choosing
edge left out of the last compare), `make logic-mutations` took 9 minutes
57 s wall under a 1-minute load of 9 to 12: unmutated copy failures = 0,
cases = 98; every mutant caught with the failing cases above (band6_lost
by below_ff_2p8 alone) but rule_skip_down, the listed miss; exit 0.

On the measured tables (commit a96d1ab, after the cases above were chosen
again on them): `bash tests/logic_mutations.sh`, 7 minutes 6 s wall and
424 s CPU under a 1-minute load of 6.6 to 9.5; the unmutated copy gives
failures = 56, cases = 122, all in the 14 listed cases of then
(LISTED_CASES, signoff/pending loquart:spec:logic_bench), which each
verdict leaves out; every mutant caught but rule_skip_down, the
listed miss: band6_lost by below_ff_2p83 alone (it survived while the band
case was below_ff_2p8, whose band the check cannot judge on these tables),
rule_step_down by ramp_tt_3p2, ramp_tt_4p48, ramp_ss_4p0, both override
walks, step_ff_4p0, both clamp cases and csteps_tt_4p0, cpc_high by the CPC
checks of every lock case and the sweep; exit 0. Since the bench fails on
the unmutated logic, the sign-off fault logic_rule_step_down (fails =
"spec:logic_bench") cannot show its catch there: this verdict stands in
(signoff/pending loquart:faults:logic_rule_step_down).

With the landing phase and the duty cases (commit c8d05f5: lph_ctrl, the
analog model's input duty and fall landing, ten duty cases; 133 cases):
`make logic-mutations`, 11 minutes 39 s wall and 699 s CPU (697.5 user, 1.4
system, /usr/bin/time -v), one bench at a time beside one other run; the
unmutated copy gives failures = 4, cases = 133, in ramp_ss_5p0 alone (the
listed case); every mutant caught but rule_skip_down, the listed miss, with
the failing cases of before and the duty cases among them where they
judge what the mutant breaks (cpc_high and cpc_sign in every duty case,
half_cell_drop and half_cell_start in duty_tt_5p0_40 and _60,
x_round_trunc in duty_ss_4p0 and duty_tt_5p0 at 40 and 60%); exit 0.

rule_skip_down survives the duty cases too, and the duty shows why. The
rule of a one-cell step blocks only where the level landed in covers 3 taps
or fewer of the word (e - 4, e the image of the landing phase's edge, lies
outside its run). The word's two whole runs sum to its period, 8 cells or
more in the band chosen, and lph takes the verdict of the longer one, so in
a steady word the level landed in covers at least 4 taps whatever the duty,
and no step is held (nor, in word terms, let through wrongly). Where the
band holds more than 10.7 cells the word gives no verdict, but each phase of
a 40 to 60% duty is then 4.3 cells or more. A hold needs a word that moved
after lph stood still: in tracking, where the period path's step at every
edge leaves lph no edge to change at, a period ramp that shortens the level
landed in under 4 cells, which in the range comes only where the period
nears 8 cells at ss 5.0 GHz, the ramp that the listed miss ramp_ss_5p0
already fails by the landing's 3.5 cells against LAND_CELLS 2. A case that
catches rule_skip_down needs a hold that the bench accepts, where the check
rule_wait = 0 fails the logic itself; the mutant stays a listed miss
(signoff/pending logic_bench_rule_skip).

### Data flops without reset

Every flop of the logic had an asynchronous reset, and the kit's one flop
with one (DFFASRHQNx1) has a set pin as well, tied by a cell of its own.
A flop keeps its reset where it holds state or where its value is read
before it is first written after reset; the others are data and have none
(each module's header gives its list and the reason for each):

| Flops | Count | Why no reset |
|---|---|---|
| regs: snap_l (clk_log's snapshot) | 76 | written at every acknowledge; clk_hk's take at the first edge after reset (before any acknowledge) is not marked valid |
| regs: r_snap (registers 6, 7, 8..15) | 76 | read on the bus only once snap_valid (reset) is set, at the second take: they read 0 until then, as before |
| regs: bundle_hk | 23 | written at every toggle of req, read by clk_log only after it has seen that toggle |
| regs: ovr_m1, ovr_f1, ovr_m2, ovr_f2, ovr_b, ovr_hb | 20 | written with ovr_en (reset) at every transfer, read only in OVR, entered only with ovr_en = 1 |
| period_encode: q_meta, q_s (shipped cold start only) | 32 | code takes code_now once fill (reset) has counted two edges; the sequencer reads code_now from the band sweep on and q_s through q_r only in TRACK and OVR |
| band_search: rb_band, rb_code | 8 | cleared by the sequencer's bs_clear, reset to 1, at the first edge and at every sweep's start; read at the sweep's end |
| lock_detect: t_meta, t_sync, t_prev | 3 | hk_edge reads them only once t_fill (reset) has counted three edges |
| lock_detect: f_cnt, n_hk | 10 | set to 0 where the frequency check starts, read only while started (reset) |

Kept: the state machine, the follower, calc_x and d_start (not changed
here), the crossing's toggles and every synchroniser of a control, the
registers 0..3, the outputs (code, reg_rdata, lor), the Gray counter and
its chains into clk_hk (read from reset by lor's arming) and lor's flops. Added: snap_ok
and snap_valid (regs) and fill (period_encode, kept now that code reads
it). The preset builds (START_PRESET 1 to 3) keep the TDC synchroniser's
reset (period_encode SYNC_RST = 1): they start in states that read the
word at once. Register reads, the pins and every bench figure are the same.

Check: Icarus holds a flop without reset unknown, and an unknown read by an
if or a loop's condition is taken as 0, so the reset test alone cannot show
an early reader (with code's gate taken out, q_s unknown gives code_now 0,
and reset_tb still counts no unknown output). tests/cases/noreset_tb.sv
(make rtl-test) runs two copies of the logic on the same inputs, each
copy's flops without reset filled at every reset from its own seeded random
values (every one: the 248 of the table above and the 266 that calc_x's and
d_start's pipelines and the follower's history added since, calc_x's stages
1 and 2, d_start's stages k, c and 1, set_follower's a_h; 514 bits, which the
bench prints from the modules' widths), and requires the same 63 outputs
(clk_log and the strobe pin included) and no unknown at every edge, through a calibration, a loss of
reference, the override and its release, a soft reset and a reset with both
clocks running, with every register read in turn. Of five gates taken out
of a scratch copy it caught the two that the shipped logic needs
(snap_valid on the read, 44 differing checks; f_cnt's clear at the start,
1998). Of the other three, code's gate and t_fill's in hk_edge change
nothing in the shipped logic, whose reset tree releases two clk_log edges
after the synchronisers without reset have begun to fill (they stay for
a logic without that tree), and the third, snap_ok on r_snap's first take,
was taken out of the design for it (snap_valid alone guards the read).

Runs, on the tree of this change against its parent 7b4e15b: `make
logic-bench` 98 cases, failures 0, its output the same line by line
before and after; the same bench with those flops filled at random at every
reset (two seeds, a second top not in the tree) the same line by line;
`make reset-bench` 3670 checks, unknown_outputs 0; `make rtl-test` every
bench 0 failed (noreset_tb 29170 passed); `make lint` clean; `tclsh
tests/all.tcl` 399 passed. Flop counts and area from yosys as `make sta`
synthesises at SS (read_slang, synth -flatten, dfflibmap and abc to the
kit's RVT cells with the flow's dont-use list), with one tie cell a pin as
the flow places them (hilomap without -singleton):

| | 7b4e15b | this change | with the strobe clear's repair (below) |
|---|---|---|---|
| flops with asynchronous reset or set | 852 | 608 | 609 |
| flops without | 0 | 248 | 248 |
| DFFASRHQNx1 / DFFHQx4 (dfflibmap) | 852 / 0 | 608 / 248 | 609 / 248 |
| tie cells | 870 | 626 | 627 |
| flops' and ties' area (um2) | 322.98 + 38.05 | 320.88 + 27.38 | 321.26 + 27.43 |
| cells | 8,594 | 8,330 | 8,232 |
| area (um2) | 1075.03 | 1059.56 | 1047.40 |

dfflibmap maps a flop without reset to DFFHQx4 (0.3645 um2, the kit's flop
with a true Q output), not DFFHQNx1 (0.2916), so the flops' area moves
little; the saving is 244 tie cells (-10.7 um2) and 244 reset pins off the
reset tree's branches. abc's mapping of the rest moved by 12 um2 between
the last two columns, whose sources differ by one flop and an AND, so the
total's change beyond flops and ties is within abc's scatter; the flops and
ties together go from 361.03 to 348.69 um2 (-12.3).

`make sta` on cdfc9df (both changes) against 7b4e15b, one after the other
at a 1-minute load of about 12: setup WNS +64.9 ps at SS and +451.7 ps at
FF against +26.7 and +410.1, the same worst paths (early_n into
the sequencer's m1g, m2g, m1), whose logic neither change touches, so the
gain is abc's mapping, not a design margin; reset recovery WNS +180.1 and
+764.6 ps, hold WNS +10.6 and +2.9 ps, unchanged; 7,619 cells and 857 flops
against 7,725 and 852 (sta.tcl's own count, one tie cell for all).
`make logic-mutations` on cdfc9df: unmutated copy failures 0 of 98 cases,
12 of 13 mutants caught with the failing cases of 37d7cba, rule_skip_down
the listed miss; 6 minutes 16 s wall.

### The strobe clear after a short restart

strobe_clr_n = rst_v[7] & ~(lor & ~restarted) clears strobe_en at once when
lor rises with clk_log stopped, and releases it on restarted, lor through
three clk_log flops (lor_meta, lor_l, restarted), once clk_log runs again.
Those flops follow lor's fall only at clk_log edges: when the reference
stopped again within three clk_log edges of lor falling, restarted (and
lor_l) stood at 1, and lor's next rise cleared nothing: strobe_en stayed 1
through the stop, and with lor_l still 1 the sequencer saw no new loss (the
lock flag was not cleared; for a stop at lor's fall it never fell at the
restart). The park gate's own clear (lor, circuits/dll.sp) still held the
strobe pin low in that stop; the logic's park and its loss state did not
follow.

Repair: the three flops are reset while lor_hd, lor one housekeeping cycle
later (a clk_hk flop), is 0 (reset = rst_v[5] & lor_hd). lor is a clk_hk
flop, so it is low for a whole cycle at least and lor_hd falls no later
than lor's next rise: restarted is 0 whenever lor rises. While clk_log runs
the reset finds the three at 0 (lor's fall passes them in three clk_log
edges, under 8 ns at 3.0 GHz, within the 10 ns; below that only restarted
can still be 1, and it is read only with lor = 1). The release, one cycle
after lor rises, leaves lor_l and restarted loading their reset value; only
lor_meta, the synchroniser's first flop, sees lor change there. The clear is
still released at a clk_log edge, and only by restarted; what it guards is
unchanged. A restart shorter than the time lor takes to fall (lor stays 1)
keeps the design's early release: strobe_en returns three edges into it
and stays 1 through the next stop, with lor holding the park gate's clear
and the sequencer seeing one loss, as before. The new reset path from clk_hk
into clk_log (lor_hd to the three flops' reset pins) is between
asynchronous clocks (sta/loquart.sdc's clock groups): not timed, as
strobe_clr_n.

Case tests/cases/strobe_clr_tb.sv (make rtl-test; tt, 4.0 GHz): after lock,
for N = 0, 1, 2, 3, 4 and 8 clk_log edges between lor's fall and a second
stop, and for 25 bursts of 8 to 200 input cycles of reference between two
stops (24 of them let lor fall, one for only 10 ns), strobe_en must be 0
100 ps after each rise of lor and stay 0 over 100 ns of the stop, and each
restart must clear the lock flag and relock with strobe_en within 128
input cycles without a new calibration. On the tree before the repair (ab1a464): 148
passed, 23 failed (N = 0, 1, 2: strobe_en 1 after lor's rise and through
the stop, and for N = 0 no lock flag cleared; bursts of 24 to 136 input
cycles: strobe_en 1 after lor rose again). With the repair: 171 passed,
0 failed; relock 70 to 72 input cycles after each restart. `make
logic-bench` gives the same output line by line (98 cases, failures 0:
lor_tt_4p0's restarts come 65 ns after lor, past lor_hd's rise), `make
reset-bench` 3670 checks and unknown_outputs 0.

With calc_x and d_start pipelined (Logic timing estimate, The set position X and
d's start: pipelines), the four mutants on their lines are regenerated on
the lines they now hit, each the same slip: cpc_sign (d_start's CPC of b1
with the wrong sign), pd_off_sign (the detector's correction added in
calc_x's KN constants instead of taken off), rem3_dropped (K without the
quarter cells 2 (3 mc mod 4) c), x_round_trunc (the rounded fine code's
term floor((K + 4 n - PDC[n]) / 8), truncated, while x_est keeps its
rounding, as before). `bash tests/logic_mutations.sh cpc_sign pd_off_sign
rem3_dropped x_round_trunc` on the tree of commit bc2781d with them, 2
minutes 17 s wall, one thread: unmutated copy failures = 0, cases = 98;
each caught with the same failing cases as above (x_round_trunc: place_ss_33,
place_ff_44, place_ff_47, bias; pd_off_sign: ramp_tt_4p4, five sweep cases,
bias; cpc_sign: lock_ss_5p6, retry_ss_4p35, three ramps, step_ff_4p0;
rem3_dropped: 143 failures). The other nine do not touch those files and
were not rerun.
