// logic_harness_inst.svh: included inside the module of each bench that runs
// the logic around the analog model (logic_tb, reset_tb, freq_tmo_tb): one
// instance h of logic_harness (tests/cases/logic_harness.sv), every port
// connected by name to a signal of the same name.
//
// The including module declares what it drives, before the include:
//   clk_in, clk_hk, rst_n        the forwarded clock, housekeeping clock, reset
//   reg_we, reg_addr [3:0], reg_wdata [7:0]  the register bus
//   judge                        the model counts select violations
// This file declares the harness's outputs under their port names:
//   out_vec [20:0], en_vec [15:0], stat_vec [15:0], rd_vec [7:0]  the logic's
//   clk_log, early, q [15:0]     the model's outputs to the logic
//   strobe, violations           the model's strobe pin and its count of
//                                select violations
wire  [20:0] out_vec;
wire  [15:0] en_vec;
wire  [15:0] stat_vec;
wire  [7:0]  rd_vec;
logic        clk_log, early, strobe;
logic [15:0] q;
int          violations;

logic_harness h (
    .clk_in (clk_in), .clk_hk (clk_hk), .rst_n (rst_n),
    .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .judge (judge),
    .out_vec (out_vec), .en_vec (en_vec), .stat_vec (stat_vec), .rd_vec (rd_vec),
    .clk_log (clk_log), .early (early), .q (q), .strobe (strobe), .violations (violations)
);
