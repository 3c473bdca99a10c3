# Multiplexer guard: the stopped-output flop let its input flow through and forced a landing

- Symptom: the first mux bench run with the guard of a stopped output in mux16 (tt_0p70V_25C, bare ngspice) failed its post script in band 0: "select lines a_sel4, a_sel3 change before the measuring pulse starts". Both multiplexers' selects and both fine codes changed on the band's second pulse, 510 to 523 ps, before either multiplexer's own landing edge (the measuring pulse, 715 to 735 ps).
- Cause: the guard's master-slave flop on clk_log had its master clocked by nand(clk_log, rst_n), one stage from clk_log, and its slave by nand(clk_log_b, rst_n), two stages. At clk_log's fall the master opened before the slave closed, so the node sn (high: no edge of the output seen yet in the new low phase) flowed through both latches, stuck went high and frc opened every landing latch for the whole low phase.
- Fix: the master is clocked from clk_log two inverters later (nand(cl_d1, rst_n)), so that at clk_log's fall the slave closes one stage before the master opens; at the rise the slave opens first and passes the master's level, which sn's set (four inverters after clk_log) has not yet changed. With it the codes of both multiplexers landed on the measuring pulse in the two bands of a short run (tt_0p70V_25C, bare ngspice: selects at 715 to 735 ps, fine bits at 796 to 809 ps), and the guard's cell bench (`make bare BENCH=mux_guard CORNER=tt_0p70V_25C`) shows frc only in the low phase after a stopped one.
