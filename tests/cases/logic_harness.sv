`timescale 1ps/1fs
`default_nettype none

// logic_harness: the Loquart logic (loquart_ctrl at its shipped parameters)
// closed around the analog model, shared by the logic bench
// (tests/cases/logic_tb.sv), the reset test (tests/cases/reset_tb.sv) and
// the FREQ time-out bench (tests/cases/freq_tmo_tb.sv), each of which
// instantiates it through tests/cases/logic_harness_inst.svh.
//
// Function
//   Every output of the logic reaches the model its clock-to-output later
//   (the model's t_logic, from the delay table that the bench loads); the
//   model's clk_log, early and TDC word go back to the logic.
//
// Ports
//   clk_in, clk_hk, rst_n    input   forwarded clock, housekeeping clock, reset
//   reg_we, reg_addr, reg_wdata  input  register bus (clk_hk)
//   judge                    input   the model counts select violations
//   out_vec, en_vec, stat_vec, rd_vec  output  the logic's outputs (loquart_ctrl)
//   clk_log, early, q        output  the model's outputs to the logic
//   strobe                   output  the model's strobe pin
//   violations               output  the model's count of select violations
module logic_harness (
    input  wire         clk_in,
    input  wire         clk_hk,
    input  wire         rst_n,
    input  wire         reg_we,
    input  wire  [3:0]  reg_addr,
    input  wire  [7:0]  reg_wdata,
    input  wire         judge,
    output wire  [20:0] out_vec,
    output wire  [15:0] en_vec,
    output wire  [15:0] stat_vec,
    output wire  [7:0]  rd_vec,
    output logic        clk_log,
    output logic        early,
    output logic [15:0] q,
    output logic        strobe,
    output int          violations
);

    loquart_ctrl dut (
        .in_vec   ({clk_log, rst_n, early, clk_hk, q}),
        .reg_vec  ({reg_we, reg_addr, reg_wdata}),
        .out_vec  (out_vec),
        .en_vec   (en_vec),
        .stat_vec (stat_vec),
        .rd_vec   (rd_vec)
    );

    // the logic's clock-to-output: every output reaches the model t_logic later
    logic [20:0] out_d = '0;
    logic [15:0] stat_d = '0;
    always @(out_vec)  out_d  <= #(model.t_logic) out_vec;
    always @(stat_vec) stat_d <= #(model.t_logic) stat_vec;

    analog_model model (
        .clk_in    (clk_in),
        .rst_n     (rst_n === 1'b1),
        .b         (out_d[19:17]),
        .hb        (out_d[16]),
        .m1g       (out_d[15:12]),
        .f1        (out_d[11:8]),
        .m2g       (out_d[7:4]),
        .f2        (out_d[3:0]),
        .pd_dsel   (stat_d[11]),
        .pd_csel   (stat_d[10]),
        .strobe_en (stat_d[15]),
        .lph       (out_d[20]),
        .judge     (judge),
        .clk_log   (clk_log),
        .early     (early),
        .q         (q),
        .strobe    (strobe),
        .violations(violations)
    );

endmodule

`default_nettype wire
