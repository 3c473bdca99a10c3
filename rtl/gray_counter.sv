`timescale 1ps/1ps
`default_nettype none

// gray_counter: free-running Gray-code counter of clk_log, read in the
// housekeeping domain (lock_detect) for the loss of reference and the
// frequency check.
//
// Function
//   A binary count n advances by one at every clk rising edge; the output is
//   g = n ^ (n >> 1) from a flop, so exactly one bit changes per count and a
//   sample taken in another clock domain, even while a bit is changing, reads
//   the old or the new count, never a third value.
//
// Parameters
//   WIDTH   bits, 4..8 (module default 4: at most 6.25 counts per 10 ns
//           housekeeping cycle at 5 GHz, far below the wrap at 16)
//
// Ports
//   clk       input   clk_log
//   rst_n     input   asynchronous active-low reset (synchronised release)
//   gray      output  Gray-coded count
module gray_counter #(
    parameter int WIDTH = 4
) (
    input  wire              clk,
    input  wire              rst_n,
    output logic [WIDTH-1:0] gray
);

    generate
        if (WIDTH < 4 || WIDTH > 8) begin : g_bad
            $error("gray_counter: WIDTH must lie in 4..8, got %0d", WIDTH);
        end
    endgenerate

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule

`default_nettype wire
