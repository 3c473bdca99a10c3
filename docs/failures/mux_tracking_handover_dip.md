# Multiplexer: with tracking sections, a step up in the slow bands sags or breaks the output

- Symptom: with every section tracking its tap and section enables in the combiner (mux16 as built), the mux bench's step up in band 7 holds the multiplexer's output at about 60% of vdd for 5 to 30 ps after its first rise, with a dip of a few per cent (bare ngspice with the bench's header, bands 0, 1, 2 and 7: tt_0p70V_25C at -20 C from 61% to 56%, ss_0p665V_105C at 105 C at 58 to 60% for some 30 ps); the fine line's output edge of that pulse moved by at most 2 ps against the pulse before. With doubled wires at tt_0p70V_25C 105 C it breaks the output: two rising edges in band 7, a runt, so the run gives no value (`signoff sim signoff/loquart.toml mux --corner tt_0p70V_25C --at temp=105`, wire_scale 2). A landing clock two stages faster (one gate from the section nodes) made the glitch with single wires too, at tt -20 C and ss 105 C.
- Cause: on a step up the new tap rises tau after the old one and the new section's node falls one section delay later still (about 15 ps at tt, 24 ps at ss). In band 7 (tau 32 to 49 ps, more with doubled wires) the change comes before that node is low: the old section lets go of out's pull-up while the new branch is still off, and its bypass device, now on, lets the pull-down conduct through the new node's own device, still on. The timing rule's window starts at the new tap's edge, not at its node's, so a landing early enough for the step down at the 200 ps clamp is too early here.
- Tried, not kept (the same bare runs): a bypass enable two inverters after the latch (no runt, but then out's pull-down switches 10 to 15 ps after the lines the bench measures, and the edge moved 5 ps at ss 105 C); a hold in the latch's release path (pmos on the next section's node, its decode and rst_n in parallel, in series with the pull-up: no runt in those runs, but the release of a step down came 6 ps later, margin -5.1 ps at tt 105 C against +1.4); a hold on the bypass devices in the combiner (the step down 3.5 ps later, and a runt at tt 105 C in band 4); a landing clock from the later of the two taps' section nodes (no glitch, but the steps up then landed after the old tap's fall, in band 4 at tt -20 C and in bands 0 and 1 at ss 105 C).
- Fix: open. What is needed is a release of the old section that waits for the new section's node on a step up only, without a device in the release path of a step down: for instance a per-section pull-up clock, nand(ck, en_all, not (sec<j+1> and y<j+1>)), which also lightens g_b. The row mux_rule_wire2x and this note stay open.
