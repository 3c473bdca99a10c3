`timescale 1ps/1ps
`default_nettype none

// period_read: reads the flash time-to-digital converter in the logic clock
// domain.
//
// Function
//   The 16 sense-amplifier flops of the TDC sample the coarse taps at every
//   input edge; q_raw[k] is the level of tap t(k+1) at that instant. The word
//   is quasi-static (it moves only when the period or the band moves), so it
//   is brought into the clk domain by a plain two-flop synchroniser per bit.
//   A third register holds period_code, the index+1 of the highest set bit of
//   the synchronised word (0 when no bit is set): the TDC's reading of the
//   period in coarse cells.
//
// Latency
//   q_s shows q_raw as sampled two clk edges earlier; period_code follows q_s
//   by one more edge. q_valid rises after the second edge after reset, once
//   q_s holds a real sample and no longer the reset value.
//
// Ports
//   clk          input   logic clock (clk_log, the input clock divided by 8)
//   rst_n        input   asynchronous active-low reset
//   q_raw[15:0]  input   TDC word from the sense-amplifier flops
//   q_s[15:0]    output  synchronised TDC word (second flop)
//   q_valid      output  1 once q_s holds a sample taken after reset
//   period_code[4:0] output  index+1 of the highest set bit of q_s, 0 if none
module period_read (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] q_raw,
    output logic [15:0] q_s,
    output logic        q_valid,
    output logic [4:0]  period_code
);

    logic [15:0] q_meta;      // first synchroniser flop (may be metastable)
    logic [1:0]  fill;        // counts the synchroniser fill after reset
    logic [4:0]  code_next;   // combinational encoder of q_s

    // Highest set bit, index+1; a later (higher) bit overrides a lower one.
    always_comb begin
        code_next = 5'd0;
        for (int k = 0; k < 16; k++) begin
            if (q_s[k]) code_next = 5'(k + 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_meta      <= 16'd0;
            q_s         <= 16'd0;
            fill        <= 2'd0;
            q_valid     <= 1'b0;
            period_code <= 5'd0;
        end else begin
            q_meta      <= q_raw;
            q_s         <= q_meta;
            if (fill != 2'd2) fill <= fill + 2'd1;
            q_valid     <= (fill == 2'd1) || (fill == 2'd2);
            period_code <= code_next;
        end
    end

endmodule

`default_nettype wire
