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

- the codes land on the path's own edge: landing flops in the circuits load
  the logic's select code on the multiplexer's output edge and the fine code
  on the fine line's output edge, so each change falls in the phase that the
  edge has just opened, every cycle, at every band and corner, and no step is
  ever held;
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
select, on the fine line's own edge in the same phase (D1), so the next edge
through the path sees both new codes; milestone 1 landed the fine code about
25 ps before the select, which cut one pulse to 46.4% at tt.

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
4. the set path: data the strobe path fed back through replicas of the
   receiver and the constant delay cell, taken from the latch through a
   replica of the park gate and the output driver (D7), so that the pin stays
   parked; clock vdc(clk_rx). The search finds B = m1*CPC + f1
   with the whole strobe path one period long from the pin's edge n to edge
   n+1, or two periods long, to edge n+2, where one period would leave the
   line under a cell (at ss 5.0 GHz the strobe path is longer than the
   period: docs/failures/logic_insertion_edge.md).

Then X = B - 3*T_lsb/4 (plus T_lsb while negative) is the set path's
position: the strobe stands T/4 after the input pin, with the receiver and
cdc replicas' mismatch, the detector's offset and the quantisation of X as
its error terms (budget below). The logic computes it; the set codes are
never taken from a table. Built now: the logic's sequence, in rtl/; and in
the dll (circuits/dll.sp) the two selects (circuits/pd_sel.sp: the data
select takes fo2 or strobe_fb's output, the clock select ck_tdc or fo1,
each fine line driving one select input so that their loads stay equal) and
the feedback path (circuits/strobe_fb.sp, a level of the replicas, on the
latch's q). The alignments still run in the model, built from the corner's
block measurements, and the transistor loop starts from their result (The
loop bench, below); the model knows neither the selects, the park gate nor
the logic's drivers, so the transistor strobe stands later than the model
places it by about their delay (loop bench at tt_0p70V_25C: 8.5 to 13.8 ps
late over the last 16 cycles; the agree bench's settled placements part by
18.31% at tt, 21.63% at ss and 15.42% at ff,
docs/failures/agree_placement_dll_blocks.md;
signoff/pending, dll_calibrated_start). A transistor run through the
alignments themselves is not made.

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

Milestone 4 moves the reset edge to mux 2 at 3T/4, and then no path of a
whole period is left: both multiplexers carry strobe edges (T/4 and 3T/4),
and every pair of them is T/2 apart, which a bang-bang detector cannot null.
The options weighed: the detector's clock from a tap a whole number of cells
after the strobe's target (needs a third tap selector); time-sharing mux 2
between the reset code and the period code (moves the reset edge on the
shared cycles); comparing the strobe with the input (a quarter apart). None
keeps both the edges and a whole-period comparison with two multiplexers, so
this decision is open: it stands on signoff/pending until milestone 4's
design review settles it (the least change found is a third, small tap
selector for the detector's clock, which the specification's two
multiplexers do not name).

### D5. Timing between the analog blocks and the logic

The phase detector's output moves 1.7 to 2.7 ps after clk_log at tt, and
every code flop sampled it directly. Decision: the logic samples early on
clk_log's falling edge (four input cycles from the detector's decision), and
the TDC word through a two-flop synchroniser on clk_log. The logic's
clock-to-output in co-simulation is the kit's flop figure at the corner
(asap7sc7p5t DFF, from its Liberty: about 69 to 77 ps at SS, 34 to 37 ps at
FF), not one number.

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
corner). The fine code now lands with the select, each on its own path's
output edge (fine_land and mux16, section "Multiplexer timing rule" below).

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
on the rising edge of the fine line's output, both only while clk_log is low.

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

Built: mux16 has 16 clocked-inverter landing latches (sel<k> = not decb<k>)
between a static decoder and the sections, a second combiner ck = nand(y0..y3)
that drives the landing clock only, a landing clock g = ck and en_all (or
reset), and an enable flop on out (cleared while clk_log is high, set in a low
phase of out after clk_log fell), so that a code lands on the first rising
edge of out after a full high phase with clk_log low, never inside a phase
(circuits/mux16.sp, 366 devices; circuits/fine_land.sp, 98 devices). The
sections are no longer gated: a section whose selects are all low rests at vdd
with no current, so gating them saved nothing.

Figures (mux bench, a step up from tap code 3 to 4 and a step down from 4 to
3 in every band, both across a section boundary; least margin over bands and
steps, `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`,
which runs wire_scale 1 and 2):

| corner | temp | rule_margin_ps | worst | runts | wire_scale 2 | worst | runts |
|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | -20 | 9.144 | band 4, down | 5 | 2.899 | band 2, down | 7 |
| tt_0p70V_25C | 105 | 8.134 | band 3, down | 7 | 0.242 | band 1, down | 6 |
| ss_0p665V_105C | -20 | -1.383 | band 2, down | 6 | -12.819 | band 0, down | 5 |
| ss_0p665V_105C | 105 | -2.978 | band 1, down | 4 | -14.273 | band 0, down | 6 |
| ff_0p735V_m20C | -20 | 9.169 | band 7, up | 0 | 8.467 | band 7, up | 4 |
| ff_0p735V_m20C | 105 | 8.361 | band 7, up | 1 | 7.195 | band 7, up | 4 |

The figures are those that the post script prints; a run with runts exits 1
after them, so signoff records no value for it: of these twelve runs only
ff_0p735V_m20C at -20 C with wire_scale 1 gives the row a value (met, 9.169
ps). The first select change comes 40 to 44 ps after the old tap's edge at
tt at -20 C, 57 to 63 ps at ss at 105 C, 33 to 36 ps at ff at -20 C (band 0
to band 7), the last about 2 ps later. One run takes 176 to 223 s on the
shared machine with the two wire scales side by side (123 s alone at tt in
bare ngspice, one thread).

The margin is met at tt_0p70V_25C and ff_0p735V_m20C, with both wire scales
(0.242 ps at tt at 105 C with doubled wires), and missed at ss_0p665V_105C
(both temperatures, in bands 0 to 2, the step down at the 200 ps clamp; with
doubled wires by 13 to 14 ps) (docs/failures/mux_rule_landing_late.md). All runs but one
also fail the runt check: a step down across a section boundary gives an
output pulse more than 10% of the input pulse shorter than its taps and the
output's own delays predict, in bands whose margin is under about 20 to 30 ps,
because the new section's node has not discharged when the new tap falls
(docs/failures/mux_section_handover.md). Both rows stay open. A two-phase
change would serve both: the new select added on the rising edge (adding a
tap is harmless while the old tap is high) and the old one removed on the
falling edge, in the low level, where its window is the low phase less one
cell (95 ps at the clamp); the new section's node then has the whole high
phase to discharge. It is not built: the add still lands at the slow corner's
window end, and the removal needs an enable that follows an add.

The fine code lands on the fine line's rising output edge, after the edge
that took the select change has left the fine line; it should be in before
the next edge enters the line, when the multiplexer's output falls. The
landed bits change 45.7 to 47.0 ps after the fine output's edge at tt at
-20 C, 66.3 to 68.3 ps at ss at 105 C, 36.3 to 37.9 ps at ff at -20 C, and
the slack to the output's fall (fine_slack) is negative in most bands: least
-42.6, -64.6 and -21.1 ps (same runs; docs/failures/fine_land_late.md). The
bench prints it and does not gate on it.

## Milestone 4: the reset edge at 3T/4

The milestone-1 plan for this step (the detector's clock from a tap a whole
number of cells after the strobe's target, or time-sharing mux 2) is weighed
in D4 above: neither keeps both strobe edges and a whole-period comparison
with two multiplexers, and the decision stays open on signoff/pending.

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
| replicas (receiver, cdc, park gate, driver) against their originals, loads matched | +-1 ps | +-1 ps | +-1 ps | an estimate; the duty bench's mismatch run will give it |
| worst case, linear sum | 8.7 ps | 11.2 ps | 7.4 ps | |
| root of the sum of squares | 3.9 ps | 5.1 ps | 3.3 ps | |

Read: the scheme meets 6 ps by the root-sum-square at every corner and not
by the linear worst case, and the fine line's nonlinearity is the largest
term. The design answer, for the next step: a per-code table of the fine
line measured in calibration (each fine code against the coarse cell with
the same detector), which removes the INL term and brings the linear sum to
about 5.7, 7.3 and 4.9 ps: still over 6 ps at ss by the linear sum, where the
rounding of X (half an LSB of 3.9 ps) is next; a finer LSB at ss costs fine
range, which the coverage rows need. (Arithmetic: 2.44 LSB of quantisation
and conversion terms in the linear sum, 1.26 LSB in the root-sum-square,
1.44 LSB without the INL term.) The milestone-1 table above stays for the
record of the preset loop.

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
dummies cancel them), the strobe feedback from the SR latch's output
through replicas of the park gate (enabled) and the driver (the driver's
t_set - t_setq of the table) and of the receiver and cdc (the measured
receiver's and cdc's), so that nothing of the strobe path lies after the
feedback point (circuits/strobe_fb.sp), and the park gate between the latch
and out_drv: the latch's output ANDed with strobe_en as taken at the latch's
falling edge, so that it opens and closes in a low phase only, and cleared
at once while the logic's lor stands (a stopped input leaves no falling
edge); it has no delay of its own in the model. Each of the model's lookup
tables delays by 1 ps at least (ngspice-45's d_lut), which the generator
takes off the buffers in front of it (docs/failures/model_lut_delay.md). The logic is the shipped cold start (make model-rtl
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

## The loop bench: the transistor loop from the model's locked state

The specification's closed loop on transistors starts from preset codes
with a phase error and runs until that has settled; cold start and
calibration are the model's. The loop bench (bench loop, `tclsh
model/model_bench.tcl loop`, model/loopstart.tcl) does so at each corner:

- The state. The block measurements and the model at the corner, as the
  model bench's (the model, loop and agree benches share one table a
  corner), and the model's cold start at 4.0 GHz, 700 cycles, read back over
  the register bus (model/lockstate.tcl, the agree bench's reads): band,
  CPC, the period path's codes and the mean A of eight reads, nt, the set
  path's codes X = (m1, f1) and the follower's first-lock sum and steps e.
- The phase error. The set path starts one fine step short of a coarse
  step: at (m_o, 15), d codes below X, or at (m_u, 0), d codes above it,
  2 <= d <= CPC + 1, with e moved by d the other way (mfig::set_preset,
  tests loop-preset-1 to -5), so that the follower steps the set path back
  to X a code a logic clock, its first step a coarse step of mux 1 under the
  timing rule. Of the two directions the one whose code ends nearer the
  model's split of cells and codes is taken: each cell of difference is
  worth CPC codes to the logic against the circuits' true codes a cell.
  The period path starts at the model's codes and tracks on the
  transistors' own detector.
- The run. circuits/dll.sp with that logic build (make track-rtl, the
  d_cosim delay the table's t_logic), from reset at 4.0 GHz for
  max(60, 8 d + 24) cycles at 2 ps steps (model/decks/loop.sp).
- The figures. meas::loop_figures with track = 1: placement over the last
  16 cycles, power, coarse steps as before; the lock's reversal is the
  period path's f2 over the last 48 cycles (its limit cycle spans six
  updates or more; the decimated set path does not dither), the fine step
  is read five rises after each code change (the landing while clk_log is
  low), and min_pulse_pct and edge_errors are given when the strobe path's
  m1 made a coarse step.

What is not in the run: the alignments of D3 (they ran in the model at the
corner). The park gate, the detector's selects, the strobe feedback and the
logic's drivers are in the dll since the figures below were made; the
model does not know them yet (D3).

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
  register 12 bits 7 and 6) and the set path follower's state (its
  first-lock sum 8 A_cal and its steps e since, registers 15, 6 and 7), and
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

What the comparison leaves out: the transistor dll has no park gate,
detector selects or strobe feedback yet (the model has them; in TRACK the
selects are 0 and the park gate is open, so they add only their delay in
the model, t_set - t_setq of the strobe deck). Both runs take the logic's
clock-to-output of the model's table (the Liberty figure of the model
bench, t_logic), passed to scripts/gen_logic_sp.tcl as tcq=PS.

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

The trajectories have the same shape (a step of one code every logic clock
from the step to a turn); they part where one run decides one update
differently, one to two codes (docs/failures/agree_trajectory.md). The
transistors place the strobe 1 to 2 ps after T/4 from the model's codes,
the model 3 to 7 ps before it: the model's strobe path is 5 to 7 ps short.
