`timescale 1ps/1ps
`default_nettype none

// rst_tree: reset synchroniser of clk_log with its release fanned out over
// N flops, so that no one net carries the reset of every flop of the domain.
//
// Function
//   rst_n_in (asynchronous, active low) clears every output at once
//   (asynchronous assert). The release passes two flops of clk: a first
//   flop (meta), then N flops in parallel, each taking meta, so every output
//   rises at the same clk edge, the second after rst_n_in rises (the same
//   release as rst_sync with STAGES = 2). Each output drives the reset pins
//   of one group of flops (loquart_ctrl: one group a block), so that the
//   recovery check of a group sees one flop driving a few tens of pins
//   instead of one cell driving all of them: with a single driver for the
//   487 reset pins the pre-placement estimate (make sta) failed recovery by
//   896 ps at SS in a full period (docs/failures/logic_setup_estimate.md).
//   The N flops carry the keep attribute, so that synthesis does not merge
//   them into one (they are equal by design).
//   STAGES = 0 passes rst_n_in through unchanged to every output: allowed
//   only for a domain whose clock has no edge until after rst_n_in rises
//   (clk_log in the preset builds: the TSPC divider that makes it shares
//   rst_n).
//
// Parameters
//   STAGES   0 or 2 (module default 2)
//   N        outputs, 1..32 (module default 8)
//
// Ports
//   clk            input   clock of the domain (clk_log)
//   rst_n_in       input   asynchronous active-low reset
//   rst_n_out[N-1:0] output  the domain's reset, one bit a group of flops
module rst_tree #(
    parameter int STAGES = 2,
    parameter int N      = 8
) (
    input  wire          clk,
    input  wire          rst_n_in,
    output logic [N-1:0] rst_n_out
);

    generate
        if (STAGES != 0 && STAGES != 2) begin : g_bad
            $error("rst_tree: STAGES must be 0 or 2, got %0d", STAGES);
        end
        if (N < 1 || N > 32) begin : g_bad_n
            $error("rst_tree: N must lie in 1..32, got %0d", N);
        end
        if (STAGES == 0) begin : g_pass
            assign rst_n_out = {N{rst_n_in}};
            wire unused_clk = &{1'b0, clk};
        end else begin : g_sync
            logic meta;
            always_ff @(posedge clk or negedge rst_n_in) begin
                if (!rst_n_in) meta <= 1'b0;
                else           meta <= 1'b1;
            end
            for (genvar k = 0; k < N; k++) begin : g_out
                (* keep *) logic r;
                (* keep *) always_ff @(posedge clk or negedge rst_n_in) begin
                    if (!rst_n_in) r <= 1'b0;
                    else           r <= meta;
                end
                assign rst_n_out[k] = r;
            end
        end
    endgenerate

endmodule

`default_nettype wire
