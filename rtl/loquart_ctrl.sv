`timescale 1ps/1ps
`default_nettype none

// loquart_ctrl: top of the Loquart logic, the part that acts during the
// transistor loop run.
//
// Function
//   Holds the preset codes (band b, half-cell bit hb, line enables en) loaded
//   at reset, runs the bang-bang fine tracking with coarse steps under the
//   multiplexer timing rule (fine_ctrl), and reads the TDC word into a period
//   code (period_read). Lock, loss of reference and calibration are reserved
//   for the next milestone: lor and cal_fail are 0, strobe_en is 1 from reset.
//   clk_hk and the register bus are reserved inputs, read by nothing yet.
//
// Reset
//   rst_n is asynchronous active low and is not synchronised here: the
//   divider that makes clk_log shares rst_n, so clk_log has no edge until at
//   least one input cycle after rst_n rises.
//
// Ports (for d_cosim: only vectors, none wider than 32 bits, because the
// Icarus shim of d_cosim carries one 32-bit word per port; the ports map to
// the d_cosim node lists in declaration order, each vector MSB first)
//   in_vec[19:0]   input   {clk_log, rst_n, early, clk_hk, q[15:0]}
//   reg_vec[12:0]  input   {reg_we, reg_addr[3:0], reg_wdata[7:0]} (reserved)
//   out_vec[19:0]  output  {b[2:0], hb, m1[3:0], f1[3:0], m2[3:0], f2[3:0]},
//                          m1 and m2 Gray-ordered (mux16 decodes Gray)
//   en_vec[15:0]   output  en[15:0] (coarse line cell enables)
//   stat_vec[13:0] output  {strobe_en, locked, lor, cal_fail, rule_wait,
//                           period_code[4:0], coarse_steps[3:0]}
//   The bit map is tabulated in rtl/README.md.
//
// Parameters
//   M2_PRESET, F_PRESET, DK, CPC, EARLY_STAGES, RULE_SHIFT, DF: see fine_ctrl
//   BAND[2:0]      load band of the coarse line
//   HB             half-cell bit of the variable delay cell
//   EN_MASK[15:0]  coarse line cell enables
module loquart_ctrl #(
    parameter int          M2_PRESET    = 9,
    parameter int          F_PRESET     = 14,
    parameter int          DK           = 2,
    parameter int          CPC          = 12,
    parameter int          BAND         = 3,
    parameter int          HB           = 0,
    parameter logic [15:0] EN_MASK      = 16'hffff,
    parameter int          EARLY_STAGES = 1,
    parameter int          RULE_SHIFT   = 0,
    parameter int          DF           = 0
) (
    input  wire  [19:0] in_vec,
    input  wire  [12:0] reg_vec,
    output wire  [19:0] out_vec,
    output wire  [15:0] en_vec,
    output wire  [13:0] stat_vec
);

    // Input unpacking
    wire        clk_log = in_vec[19];
    wire        rst_n   = in_vec[18];
    wire        early   = in_vec[17];
    wire        clk_hk  = in_vec[16];
    wire [15:0] q       = in_vec[15:0];

    // Reserved inputs: the housekeeping clock and the register bus
    // {reg_we, reg_addr[3:0], reg_wdata[7:0]} are read by nothing yet.
    wire unused_reserved = &{1'b0, clk_hk, reg_vec};

    // Preset codes, loaded at reset
    logic [2:0]  b;
    logic        hb;
    logic [15:0] en;
    logic        strobe_en;

    always_ff @(posedge clk_log or negedge rst_n) begin
        if (!rst_n) begin
            b         <= 3'(BAND);
            hb        <= 1'(HB);
            en        <= EN_MASK;
            strobe_en <= 1'b1;
        end else begin
            b         <= b;
            hb        <= hb;
            en        <= en;
            strobe_en <= strobe_en;
        end
    end

    // TDC reading
    logic [15:0] q_s;
    logic        q_valid;
    logic [4:0]  period_code;

    period_read u_period_read (
        .clk         (clk_log),
        .rst_n       (rst_n),
        .q_raw       (q),
        .q_s         (q_s),
        .q_valid     (q_valid),
        .period_code (period_code)
    );

    // Fine tracking and coarse steps
    logic [3:0] m1, m2, f, f1;
    logic       rule_wait, locked;
    logic [3:0] coarse_steps;

    fine_ctrl #(
        .M2_PRESET    (M2_PRESET),
        .F_PRESET     (F_PRESET),
        .DK           (DK),
        .CPC          (CPC),
        .EARLY_STAGES (EARLY_STAGES),
        .RULE_SHIFT   (RULE_SHIFT),
        .DF           (DF)
    ) u_fine_ctrl (
        .clk          (clk_log),
        .rst_n        (rst_n),
        .early        (early),
        .q_s          (q_s),
        .q_valid      (q_valid),
        .m1           (m1),
        .m2           (m2),
        .f            (f),
        .f1           (f1),
        .rule_wait    (rule_wait),
        .locked       (locked),
        .coarse_steps (coarse_steps)
    );

    // Flags reserved for the next milestone
    wire lor      = 1'b0;
    wire cal_fail = 1'b0;

    // Output packing: the set path (m1, f1) and the period path (m2, f2 = f).
    // The multiplexer selects leave Gray-ordered (g = m ^ (m >> 1)): mux16
    // decodes Gray, so a coarse step of one changes one select bit.
    assign out_vec  = {b, hb, m1 ^ (m1 >> 1), f1, m2 ^ (m2 >> 1), f};
    assign en_vec   = en;
    assign stat_vec = {strobe_en, locked, lor, cal_fail, rule_wait, period_code, coarse_steps};

endmodule

`default_nettype wire
