# Multiplexer: a step down across sections shortens the output pulse

- Symptom: in the mux bench (`signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`), the steps down from tap code 4 to 3 gave output pulses shorter than their taps and the output's own delays predict by more than 10% of the input pulse (runts) in most bands whose margin was under about 20 ps (tt_0p70V_25C, -20 C: 5 of bands 2 to 7, margins 9.1 to 18.4 ps, pulses 10 to 12 ps short) and up to about 30 ps at ss_0p665V_105C (4 to 6 a run); with margins of 16.7 ps and more at ff_0p735V_m20C (-20 C) no step had one. With doubled wires every corner had 4 to 7. Steps up were clean everywhere.
- Cause: codes 3 and 4 sit in different sections. At the landing the new section's node y0 starts from vdd and discharges through its select and data devices (nfin 3 over nfin 2) against its pull-up, while the old section's node y1, released, rises through its own; when the new tap falls before y0 has reached its low level, y0 rises early and the output falls early. Within a section the node is shared and already low.
- Fix: open. It needs the new select on some 20 ps (tt) before the new tap falls: either a landing that much earlier, which the latch path does not give (docs/failures/mux_rule_landing_late.md), or a two-phase change (new select added on the rising edge, old one removed in the low level), described in docs/design.md (Multiplexer timing rule) and not built. The bench's runt check keeps the fault visible: a run with a runt fails.
- Again with the hand-written mux16 (mux_sec sections, land_lat latches, one landing decision with the fine code) and the three-pulse mux bench: the steps down across the boundary still give runts in 5 to 7 of the 8 bands at tt_0p70V_25C and ss_0p665V_105C, both temperatures, both wire scales (tt -20 C and ss 105 C from the bench as committed, at most 2 ps a step; tt 105 C and ss -20 C with at most 3 ps), at ff_0p735V_m20C in 4 bands with doubled wires and in band 5 at 105 C with a single wire load; none at ff_0p735V_m20C, -20 C with a single wire load (docs/design.md, Multiplexer timing rule). At tt, -20 C band 4's step down gave a 37.1 ps pulse against some 51 ps that the taps and the output's own delays predict; its last select change came 8.5 ps before the new tap fell. In this cell the new select already rises one stage before the old one falls (the latch's pmos side is clocked by g_b, one inverter before g), so the runt is not an overlap gap: the new section's node needs some 15 to 20 ps low before its tap falls. Still open: a landing that much earlier, or a section node kept at its tap's level before the change (each section's input to the combiner masked while not selected, one more gate in the data and landing paths), are weighed in docs/design.md and not built.

## Third attempt: section enables, a section not selected held low (taken out again: docs/failures/mux_section_enable_landing.md)

- What: mux16 is now a level of two cells, mux16_land (decoder, enables, guard, landing clock, latches; no device changed) and mux16_path (the data path). In mux16_path each mux_sec section holds its node low while none of its selects is high (its pull-up off, a hold nmos on), and puts out an enable sen_b, a nor of its own selects; both combiners take a section out while its enable is high: out = not(and over j of (y<j> or sen_b<j>)), pull-up branches of a pmos on y<j> (nfin 3, at vdd) in series with a pmos on sen_b<j> (nfin 4, at out), pull-down levels of y<j> (nfin 3) in parallel with a bypass on sen_b<j> (nfin 4); the clock combiner the same with pmos 5 over 8 and one stack of nfin 2. On a step across sections the new node is already low, stays low through its own stack, and the output falls with the new tap from a node that has swung in full; the new enable falls (make) one nor after the new select, before the old node, released, rises through the combiner's threshold (7.0 to 7.1 ps before at tt_0p70V_25C -20 C, 10.5 to 10.8 ps at ss_0p665V_105C 105 C), and the old one rises (break) only after all the old selects have fallen (four series pmos). Device count 441 to 497 a mux16 (mux16_path 60 to 116).
- Sizing runs (a copy of the mux bench stopping after band 2, bare ngspice, wire_scale 1, at most 2 ps a step; out's fall less its rise from the old tap on the band's first pulse, which the strobe's duty takes, against -4.1 to -5.0 ps at tt -20 C and -2.7 to -4.3 ps at ss 105 C for the former cells): enable pmos at vdd (6) under a y pmos of 2 next to out gave -3.6 to -4.6 ps at tt but -13.5 to -14.2 ps at ss in bands 0 and 1 (a section not enabled has its node low, so its y pmos is on and its branch's inner node loaded out; out's rise 58 ps from the tap at ss against 47), and in the whole mux bench at ss 105 C with doubled wires multiplexer B's first pulse came out 32 ps wide and its select never landed in band 0 (no value); with an enable pmos of 16, -1.3 to -7.0 ps at ss; with the enable pmos next to out: 6 over 3 (bypass 3) +1.4 to +3.0 ps at ss, 4 over 2 -10.4 to -13.1 ps, 5 over 3 (bypass 4) -1.9 to -2.7 / -0.9 to -2.6 ps at tt / ss, and 4 over 3 (bypass 4, kept) -2.8 to -3.6 / -2.4 to -4.0 ps. The landing (first select change after the old tap's rise) comes 3.6 to 3.7 ps later at tt and 4.8 to 5.0 ps later at ss than with the former cells (the series pmos of the clock combiner).
- Runs (the mux bench, `signoff sim signoff/loquart.toml mux --corner CORNER --at temp=T`, on the cells of commit 7728cdb; the runs at ss_0p665V_105C 105 C with the former post script, whose band 0 step-up runt was the fine output's slow fall of the pulse before, and their figures from the post script of 7728cdb on the same waves, see below): no runt at the multiplexer outputs in any run; the figures are in docs/design.md (Multiplexer timing rule, Section enables).
- Bench: in band 0 at the slow corner the multiplexer and fine line together outlast the input's low phase, so the fine output is still high at the measuring pulse's old tap edge and its fall came after it; the post script counted that as a second falling edge (runts = 1 in band 0's step up at ss 105 C, both wire scales, with these cells and with the former ones). scripts/mux_post.tcl now expects that fall first when the fine output is high at r(o), as a fix on the branch mux-tracking did (docs there: mux_bench_fine_output_window), with two tests (a fine output 80 ps behind its multiplexer, no runt; the same with an extra pulse before its rise, a runt).
- Still open: a landing after the new tap's fall (the slow corner's short-period bands, docs/failures/mux_rule_landing_late.md) makes the step down's fall late, not early (the new node, held low, rises only after the make): at ss_0p665V_105C 105 C, band 0, 93.8 ps against the 54.7 ps that the taps and the output's delays predict. The rule's margin there is negative (docs/design.md).

## Fourth attempt: landing on the input's longer phase (lph)

- What: mux16 (mux16_land) and fine_land take a landing phase lph, one net from the logic: low, the codes land as before on the multiplexer output's rise, in its high level; high, on its fall, in the low level after it, so that a step lands in the input's longer phase (lph high for a duty under 50%). The landing clock is g = (ck and en_gr) or (ckn and en_gf) or frc with ckn = not ck; en_gf comes from a second enable flop with swapped phases, clocked by ck and ckn, so that the enable of a fall landing is taken in the high phase before it; fine_land lands both nodes' loads while n2 is high when lph is high (the fall has crossed both nodes; the next edge, the rise, meets them landed). The mux bench now steps across the boundaries 11|12, 7|8 and 3|4 (bands 0-1, 2-3, 4-7) at 40% and 60% duty (lph high and low), the band bits through logic_drv_heavy, the fine outputs loaded with pd_sel as in the dll, and prints every step's margins when one fails.
- Built on the way, each from a run of the bench at ss_0p665V_105C, 105 C: the enable flop clocked through an aoi22 polarity select and one enable nor on both aoi branches (35 fins) let en_all rise too late in the 80 ps high phase (a fall landing 108 ps after the old tap's fall, at the next rise) and fall 76 ps after clk_log's rise, so that a fine code changed 65 ps after that rise still landed; the fall flop on out_b and its inverse gave its enable 64 ps after out's rise; with the fen latch not reset while clk_log is high, fen rose with en_all in the high phase before a fall landing, while the fine line's n2 was still high, and the fine code of n1's loads landed before n1's fall (bands 4 and 6). The cells as committed carry the fixes (mux16_land's header).
- Sizing: a fall landing waits for the selected section's node to rise through its weak pull-up and for ck's nand stack: with that stack at nfin 4 (commit 45943bb) ck fell 30 ps after the node's vdd/2 and the fall landing came 97.3 to 98.6 ps after the old tap's fall at ss_0p665V_105C, 105 C, against a low-level window of 99.0 ps in band 0 (margins -0.145 / 1.709 ps there, 7.933 / -9.135 ps at ss -20 C, wire_scale 1 / 2); with nfin 8 and ckn nfin 6 (commit a7f0386) ck falls earlier in that rise.
- Runs (the mux bench at every corner, temperature end and wire scale, commit a7f0386): docs/design.md (Multiplexer timing rule, Landing on the longer phase). Met with a single wire load in every run (least 12.880 ps, ss_0p665V_105C 105 C, band 0's step down at 40%; 18.152 ps at ss -20 C, 21.076 / 21.126 ps at tt, 17.907 / 18.176 ps at ff, -20 / 105 C), no runt; with doubled wires 20.538 / 18.973, 5.243 / 20.094 and 17.604 / 17.641 ps, and two runts at ss 105 C in band 0 at the fine outputs, not the multiplexers': the 90 ps input pulse is 61.5 ps high at t12 and 37.5 ps at multiplexer A's output, and both fine lines lose it. The dll does not use it yet: the logic does not drive lph (signoff/pending, mux_landing_phase).
- Not done: the logic's lph output (from the TDC word), its driver and the dll's net (circuits/dll.sp ties lph low, so the dll still lands on the rise), the model's decks and behavioural landing; signoff/pending row mux_landing_phase.
