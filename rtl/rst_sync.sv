`timescale 1ps/1ps
`default_nettype none

// rst_sync: reset synchroniser of one clock domain.
//
// Function
//   rst_n_in (asynchronous, active low) clears the output at once
//   (asynchronous assert); the release passes STAGES flops of clk, so the
//   domain leaves reset on a clock edge of its own (synchronous release).
//   STAGES = 0 passes rst_n_in through unchanged: allowed only for a domain
//   whose clock has no edge until after rst_n_in rises (clk_log: the TSPC
//   divider that makes it shares rst_n, so its first edge comes at least one
//   input cycle after the release).
//
// Parameters
//   STAGES   flops on the release, 0 or 2 (module default 2)
//
// Ports
//   clk        input   clock of the domain
//   rst_n_in   input   asynchronous active-low reset
//   rst_n_out  output  reset of the domain: asserted with rst_n_in, released
//                      on the STAGES-th clk edge after rst_n_in rises
module rst_sync #(
    parameter int STAGES = 2
) (
    input  wire  clk,
    input  wire  rst_n_in,
    output logic rst_n_out
);

    generate
        if (STAGES != 0 && STAGES != 2) begin : g_bad
            $error("rst_sync: STAGES must be 0 or 2, got %0d", STAGES);
        end
        if (STAGES == 0) begin : g_pass
            assign rst_n_out = rst_n_in;
            wire unused_clk = &{1'b0, clk};
        end else begin : g_sync
            logic meta;
            always_ff @(posedge clk or negedge rst_n_in) begin
                if (!rst_n_in) begin
                    meta      <= 1'b0;
                    rst_n_out <= 1'b0;
                end else begin
                    meta      <= 1'b1;
                    rst_n_out <= meta;
                end
            end
        end
    endgenerate

endmodule

`default_nettype wire
