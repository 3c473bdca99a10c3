`timescale 1ps/1ps
`default_nettype none

// band_search: picks the band whose 16 cells span the period with the most
// cells in it.
//
// Function
//   The sequencer measures every band's period code (period_encode, hb = 0)
//   and writes it here (wr, wr_band, wr_code); band 7's code joins the
//   choice at the edge where it is read (cand, cand_code). The choice at an
//   edge takes every stored code, the code being written at that edge (wr:
//   band 6's, written at the same edge that band 7's is read) and the
//   candidate, so that every band of the sweep is in it. A band spans the period when
//   its code lies in MIN_CELLS..15: the first run of ones ends before the
//   last tap, so 16 cells hold more than one period, and the period holds at
//   least MIN_CELLS cells. Among the spanning bands the one with the largest
//   code wins (the most cells a period: the finest coarse step against T);
//   on a tie the lower band code. The bands are taken by their measured codes
//   only, never by their order: at ss with doubled wire band 3 is slower
//   than band 4 (docs/design.md, Bands).
//   found = 0 when no band spans the period (the input is outside what the
//   line can measure): the sequencer raises cal_fail.
//
// Parameters
//   MIN_CELLS   fewest cells a period that a band may hold, 4..15 (default 8:
//               a band serves 1/(16 tau) to 1/(8 tau), docs/design.md)
//
// Ports
//   clk, rst_n        input   clk_log and its reset
//   clear             input   forget every stored code (start of a search)
//   wr                input   store wr_code for band wr_band at this edge
//   wr_band[2:0]      input   band of the code
//   wr_code[4:0]      input   period code of that band (0..16)
//   cand              input   take cand_code into the choice below as band
//                             7's code (the last band, read at this edge
//                             and never stored)
//   cand_code[4:0]    input   band 7's period code, read now
//   best_band[2:0]    output  chosen band (combinational from the stored codes)
//   best_code[4:0]    output  its period code
//   found             output  1: some stored band spans the period
module band_search #(
    parameter int MIN_CELLS = 8
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        clear,
    input  wire        wr,
    input  wire  [2:0] wr_band,
    input  wire  [4:0] wr_code,
    input  wire        cand,
    input  wire  [4:0] cand_code,
    output logic [2:0] best_band,
    output logic [4:0] best_code,
    output logic       found
);

    generate
        if (MIN_CELLS < 4 || MIN_CELLS > 15) begin : g_bad
            $error("band_search: MIN_CELLS must lie in 4..15, got %0d", MIN_CELLS);
        end
    endgenerate

    logic [4:0] codes [8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int b = 0; b < 8; b++) codes[b] <= 5'd0;
        end else if (clear) begin
            for (int b = 0; b < 8; b++) codes[b] <= 5'd0;
        end else if (wr) begin
            codes[wr_band] <= wr_code;
        end
    end

    always_comb begin
        logic [4:0] cb;
        best_band = 3'd0;
        best_code = 5'd0;
        found     = 1'b0;
        for (int b = 0; b < 8; b++) begin
            // the code being written at this edge counts already; band 7's
            // candidate is never stored before the choice
            cb = (wr && wr_band == 3'(b)) ? wr_code : codes[b];
            if (cand && b == 7) cb = cand_code;
            if (cb >= 5'(MIN_CELLS) && cb <= 5'd15 && cb > best_code) begin
                best_band = 3'(b);
                best_code = cb;
                found     = 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
