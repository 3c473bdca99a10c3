* mux16: pseudo-NMOS 16:1 tap multiplexer with its select landing latches
*
* Ports (subcircuit order):
*   in0 .. in15  input   taps of the coarse line (clock edges); in<k> = t(k+1)
*   s0 .. s3     input   Gray-ordered select from the logic, s0 the LSB: in<k>
*                        is selected when {s3,s2,s1,s0} = k ^ (k >> 1), so that
*                        a step of one tap changes one select bit (digital
*                        levels; the logic changes them only after clk_log rises)
*   clk_log      input   the logic clock: a select change lands only while it
*                        is low (see landing)
*   lph          input   landing phase, from the logic: low, a select change
*                        lands on a rising edge of out, in its high phase;
*                        high, on a falling edge, in its low phase (the
*                        input's longer phase: high when the input's duty is
*                        under 50%); changed only while clk_log is high
*   rst_n        input   active-low reset: while low the landing latches are
*                        transparent, so that the selects are defined from the
*                        operating point on; static benches tie it low
*   out          output  out = in[s], same polarity (drives a fine_line input)
*   fen          output  the fine code's landing enable, to fine_land's fen:
*                        high from the first edge of out on which the select
*                        lands (a rise, or with lph high a fall) until
*                        clk_log rises
*   frc          output  forced landing, to fine_land's frc: high during reset
*                        and during a low phase of clk_log that follows one in
*                        which out did not rise (the guard)
*   vdd          supply
*   vss          supply
*
* Structure: a level of two hand-written cells, the landing mux16_land
* (decoder, landing enable, fen, guard, landing clock and the sixteen landing
* latches; circuits/mux16_land.sp) and the data path mux16_path (the four
* mux_sec sections, the combiner and the clock combiner; what the taps and
* the output see; circuits/mux16_path.sp), joined by the one-hot selects
* sel0 .. sel15 and the clock combiner's output ck.  A deck that needs a
* fixed tap and no landing instances mux16_path alone with static selects.
*
* Function and topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section II-D: pseudo-NMOS sections and a
* combiner, and a select update triggered by the multiplexer's own output
* edge):
* - Decoder, static CMOS, settles while landing is disabled: section decodes
*   sec<j> = nor of {s3,s2} in the polarities of Gray pair j, position decodes
*   pos<c> = nor of {s1,s0}; decb<k> = nand(sec<j>, pos<c>) with k = 4j + i
*   and c = (k ^ (k >> 1)) mod 4.  A step k to k +- 1 changes one select bit
*   and moves two decb lines only.
* - Landing latches: sixteen land_lat cells (sel<k> = not decb<k> while g is
*   high, kept while g is low), each driving the select device of tap k in
*   its section directly: the one-hot select is registered after the decoder,
*   so from the landing clock to a select device is one latch.
* - Landing clock: g = (ck and en_gr) or (ckn and en_gf) or frc, where ck =
*   nand(y0..y3) is a second combiner, a copy of out that drives the landing
*   clock (out drives the fine line's input, 6 fins, and in mux16_land the rise
*   flop's clocks and their inverter, 3n + 3p: 12 fins), and ckn = not ck (ck
*   and ckn also clock the fall flop): with lph low the latches open on the
*   rising edge of this multiplexer's own output, in the high level of the
*   selected tap, and close at its fall; with lph high they open on its falling
*   edge, in the low level, and close at its rise (landing on the longer phase:
*   the fourth attempt at the section handover,
*   docs/failures/mux_section_handover.md).  en_gr and en_gf are the enables of
*   the two phases, each from a flop of its own (on out, and on ck and ckn), so
*   that the enable of a
*   landing edge is taken in the phase before it. en_gr = not clk_log and en_h
*   and not lph, where en_h is a master-slave flop on out (master transparent
*   while out is high, slave while it is low), both latches cleared while
*   clk_log is high.  So the enable falls at once when clk_log rises (the landed
*   code already equals the logic's, whose codes change only after that rise)
*   and rises only in a low phase of out after a high phase of out with clk_log
*   low: the first rising edge of out after that lands the code, never in the
*   middle of a high phase. en_gf = not clk_log and en_hf and lph, en_hf the
*   same flop with its phases swapped (clocked by ck and ckn, so that out
*   carries no more than before and its enable comes in time): it rises only in
*   a high phase of out after a low phase with clk_log low, and the first
*   falling edge of out after that lands the code.  en_all = en_gr or en_gf (for
*   fen).  A flop takes clk_log at the edge before its landing phase; a clk_log
*   fall near that edge moves this multiplexer's landing by one input cycle (the
*   flop resolves in a half cycle), and fen below moves the fine code's landing
*   with it.
* - One decision for both codes: a land_lat on the landing clock g
*   (transparent while g is high) takes en_all, and fen = en_all and that
*   latch's level: fen rises on the first landing pulse, the rising edge of
*   out that the select lands on, and falls with en_all.  fine_land lands the fine code
*   while fen is high, for each of the fine line's two loaded nodes in that
*   node's own phase of the same input edge as the select (circuits/fine_land.sp),
*   whenever clk_log falls.  Before, fine_land had an enable
*   flop of its own on the fine output, which took clk_log one fine-line
*   delay later, so that a clk_log fall between the two outputs' falls landed
*   the fine code one input cycle before the select.
* - Guard of a stopped output: the landing clock is a copy of out, so a select
*   on a tap with no edges (a cell turned off, a write that leaves no select
*   high) would stop it until reset.  A node sn, set while clk_log is high
*   and pulled low by the landing clock g while clk_log is low, records
*   whether a landing pulse came in a low phase of clk_log (one comes on
*   every rising edge of out from the second edge after clk_log's fall on); a master-slave flop on clk_log takes it at clk_log's
*   rise (stuck), and frc = stuck and not clk_log (or reset) opens the
*   landing latches, and fine_land's, for the whole next low phase of clk_log:
*   the codes, stable then, land without an edge of out.  The forced phase
*   pulls sn low itself, so stuck clears at the next rise of clk_log; if out
*   still does not run, every second low phase is forced.  While out runs it
*   rises every input cycle, four times in a low phase, so frc stays low.
*   The set of sn waits four inverters after clk_log's rise, so that the
*   master (clocked two inverters after clk_log) has closed first; the
*   master opens at clk_log's fall only after the slave has closed (a
*   first version clocked the master from clk_log itself: at clk_log's fall
*   sn flowed through both latches and forced a landing on every second
*   pulse of the mux bench).
* - Sections: four mux_sec cells, node y<j> pulled up weakly and pulled down
*   by the selected tap's stack (select nmos on top, data nmos at the bottom).
* - Combiner: out = nand(y0, y1, y2, y3), one pmos nfin 2 per input and two
*   nmos stacks in parallel in opposite order (nfin 3), so that each input sits
*   once near out and once near vss.
*
* Sizes and their reasons:
* - Data and select devices, pull-up: in mux_sec (its header).
* - Combiner pmos nfin 2 against nmos stacks nfin 3: rise against fall of
*   in->out.
* - Landing path sizes, chosen on a cell bench (taps t4 and t5 from pulse
*   sources behind 100 ohm with 12 ps edges, 80 ps pulses 16 ps apart, a
*   fine line with its fine landing and an inverter 4/4 as load; time from
*   the old tap's rise to the last select line's change, tt 25 C / ss 105 C;
*   a deck in bare ngspice, not kept in the repository):
*   clock from out itself, aoi nmos 8 pmos 4, inverter 8, latches with clock
*   nfin 1, data 2 and clocked feedback: 60.0 / 79.2 ps (and out's rise 29
*   ps at tt); combiner pmos nfin 4: 50.3 ps at tt but out's rise 7 ps faster
*   than its fall; the clock combiner ck (pmos and nmos nfin 4) with aoi
*   10/5, inverter 10 and the land_lat latches (clock nfin 3, data 4, weak
*   keeper): 41.1 / 52.8 ps.  Larger aoi (12/6), combiner (6/6) or latch
*   (4/5) gained under 1 ps or lost.  The aoi's third input (frc) nmos 1:
*   off the edge's path.
* - The clock combiner loads each section node with nfin 4 + 4 (4 + 8 since
*   the landing phase, mux16_path's header): out's delay from a tap grew
*   (mux bench, band 0's first pulse, rise / fall): 34.8 .. 35.3 / 30.5 ..
*   31.4 ps at tt_0p70V_25C, 47.0 .. 47.6 / 42.9 .. 44.4 ps at
*   ss_0p665V_105C (105 C), 26.3 .. 26.6 / 22.7 .. 23.3 ps at ff_0p735V_m20C
*   (-20 C), against 23.7 .. 24.7 / 23.3 .. 23.6 ps at tt before the
*   landing latches (taps from pulse sources then).  The loop cancels it
*   (both paths carry it, docs/design.md).  The fen latch and the guard hang
*   on g, not on ck, so that ck drives the aoi (and, since the landing phase,
*   ckn and the fall flop): with them on ck (an
*   inverter nfin 1, the latch's clock and a nfin 2 device, 9 fins) the
*   rule's least margin at tt_0p70V_25C (bare ngspice, 25 C) was 3.6 ps.
* - Enable flop, fen, guard and decoder at or near the least size: off the
*   landing path.  The guard's sn set and pull-down nfin 2 against its keeper
*   (two series nfin 1 a side), so that either overrides it.
*
* Landing time and the timing rule: the select change must land while the
* old and the new tap stand at the same level (row mux_rule).  Measured on
* the mux bench (benches/mux.sp) as the time from the old tap's edge into
* the level to the first select line's change (the last comes about 2 ps
* later): the multiplexer's data delay plus the landing clock and the latch.
* With lph low (a rise landing, the 60% bands): 51.7 to 55.5 ps at
* tt_0p70V_25C (-20 C), 72.5 to 77.3 ps at ss_0p665V_105C (105 C), 42.9 to
* 46.0 ps at ff_0p735V_m20C (-20 C); with lph high (a fall landing, the 40%
* bands): 56.7 to 57.6, 84.2 to 86.2 and 45.9 to 46.5 ps,
* over bands and steps with a single wire load (`signoff sim
* signoff/loquart.toml mux --corner CORNER --at temp=T` on commit a7f0386,
* at most 2 ps a step).  Each lands in the input's longer phase; the
* margins at every corner are in docs/design.md (Multiplexer timing rule,
* Landing on the longer phase).  With the rise landing alone at 40% the
* slow corner landed past the window's end of a step down at the 200 ps
* clamp, and a step down across a section boundary shortened the output
* pulse (docs/failures/mux_rule_landing_late.md and
* mux_section_handover.md).
*
* Device count: mux16_land 430 (decoder 104, landing enables 72 with the
* fall flop and the two phases' enables, fen 15, guard 61 with the reset
* inverter, landing clock 14 with ckn, lph inverter 2, landing latches 16 x
* 10; 381 before the landing phase) and mux16_path 60 (sections 4 x 10,
* combiner 12, clock combiner 8) = 490.
.subckt mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 s0 s1 s2 s3 clk_log lph rst_n out fen frc vdd vss
* the landing: decoder, enable, guard, landing clock and latches; sel<k> and
* ck are the nets between the two cells, each loaded in the cell that
* drives it
Xland s0 s1 s2 s3 clk_log lph rst_n out ck sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 fen frc vdd vss mux16_land
* the data path: sections, combiner and the landing clock's combiner
Xpath in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out ck vdd vss mux16_path
.ends mux16
