# Select landing: a code landed on the pulse before the intended one

- Symptom: in the mux bench (tt_0p70V_25C, bare ngspice), band 1 and then band 3 landed their selects on the first pulse of the band, before the measuring pulse, while clk_log had been high for 160 ps with no edge at the multiplexer's output; the post script stopped ("select lines change before the measuring pulse starts").
- Cause: the landing enable was a master-slave flop clocked by the multiplexer's output, cleared only by sampling clk_log: with no output edge while clk_log was high, the flop (first its slave, then its master) still held the enable of the last landing, so the enable rose as soon as clk_log fell, in the middle of the next high phase.
- Fix: both latches of the enable flop are cleared while clk_log is high (a pmos on the storage node and an nmos cutting its pull-down, gates on clk_log_b), in mux16 and fine_land; the enable now rises only in a low phase of the output after a high phase with clk_log low, and every band landed on its measuring pulse. In the loop the logic clock stays high for four input periods, so the flop would also clear by sampling; the clear makes it independent of that.
