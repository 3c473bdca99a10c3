# sta/loquart.sdc: the logic's constraints, read by the stock flow and by
# the flow bench's corner sessions (flow/config.mk, flow/timing.tcl, which
# propagate the clocks through the built tree). It carries the 5% derate
# that sign-off judges with (Derate, below).
# Units: ps (the ASAP7 Liberty's time unit).
#
# Clocks (no uncertainty):
#   clk_log  in_vec[19]  1600 ps: the 5.0 GHz input divided by 8, the fastest
#                        logic clock of the 3.0 to 5.0 GHz range
#   clk_hk   in_vec[16]  10 ns: the 100 MHz housekeeping clock
create_clock -name clk_log -period 1600 [get_ports {in_vec[19]}]
create_clock -name clk_hk  -period 10000 [get_ports {in_vec[16]}]

# The two clocks are asynchronous: no phase between them exists, so no path
# between them is timed. The logic synchronises every crossing itself
# (rtl/README.md, Clocks, resets, crossings):
#   clk_log to clk_hk: the Gray counter of clk_log (gray_counter) through two
#     synchronisers of two flops in lock_detect, one on each edge of clk_hk;
#     the frequency verdict's freq_done through two clk_hk flops, the count
#     and the verdict bundled data (still since freq_done rose); the register
#     snapshot of regs, loaded by clk_hk only on a returned acknowledge (held
#     still since the request);
#   clk_hk to clk_log: lor, a clk_hk flop, through one synchroniser of two
#     clk_log flops in the top (lor_meta, lor_l), which both the sequencer and
#     lock_detect read; the housekeeping toggle, one bit through
#     two flops; the register controls through the request/acknowledge
#     toggle pair of regs, each toggle through two flops, the bundled data
#     held still from the request to the acknowledge; strobe_en's
#     asynchronous clear from lor while clk_log is stopped (loquart_ctrl);
#   rst_n: asynchronous assert, release through rst_tree (clk_log) and
#     rst_sync (clk_hk).
set_clock_groups -asynchronous -group {clk_log} -group {clk_hk}

# Inputs. The TDC word q[15:0] and the detector's early come from the analog
# blocks and are sampled at clk_log (q through two flops in period_encode,
# early at clk_log's falling edge, decision D5): arrival at the clock edge
# (delay 0) leaves the first flop's whole budget to the analog side, which
# the logic's timing does not judge. rst_n is asynchronous (rst_sync). reg_vec
# comes from a clk_hk register interface: arrival at the clk_hk edge.
set_input_delay 0 -clock clk_log [get_ports {in_vec[18] in_vec[17] in_vec[15] in_vec[14] in_vec[13] in_vec[12] in_vec[11] in_vec[10] in_vec[9] in_vec[8] in_vec[7] in_vec[6] in_vec[5] in_vec[4] in_vec[3] in_vec[2] in_vec[1] in_vec[0]}]
set_input_delay 0 -clock clk_hk [get_ports {reg_vec[*]}]
set_false_path -from [get_ports {in_vec[18]}]
# q[15:0] is quasi-static and enters through a plain two-flop synchroniser per
# bit (period_encode, decision D5): its first flop is not timed.
set_false_path -from [get_ports {in_vec[15] in_vec[14] in_vec[13] in_vec[12] in_vec[11] in_vec[10] in_vec[9] in_vec[8] in_vec[7] in_vec[6] in_vec[5] in_vec[4] in_vec[3] in_vec[2] in_vec[1] in_vec[0]}]

# Outputs. Codes, enables and flags leave from clk_log flops at its rising
# edge (decision D1; m1 and m2 leave Gray-coded from flops of their own,
# coded before the flop, decision D2, so no gate follows those flops; the
# landing phase lph, out_vec[20], is a flop of lph_ctrl) and land only while
# clk_log is low: each must be settled by the falling edge, half a period
# after the launch, so an output delay of 800 ps.
# The register read data rd_vec is a clk_hk flop: arrival at the next clk_hk
# edge (delay 0).
set_output_delay 800 -clock clk_log [get_ports {out_vec[*] en_vec[*] stat_vec[*]}]
set_output_delay 0 -clock clk_hk [get_ports {rd_vec[*]}]

# Derate: 5% on every cell and net delay, late x 1.05 and early x 0.95, the
# same as the flow bench's corner sessions (flow/timing.tcl) judge with. It
# stands here, in the SDC that the stock flow reads, so that the flow's
# repair_timing repairs against what sign-off reads: a derate applied only in
# a later session is unseen by the repair (the logic of commit a8f9a3c met
# the flow's own setup at slow and missed sign-off's by 20.7 ps that way).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Loads: each output drives a flop's input or a kit-sized inverter pair;
# a round 1 fF is taken; inputs are driven by an ideal edge (no driving cell).
set_load 1.0 [all_outputs]
