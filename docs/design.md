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
