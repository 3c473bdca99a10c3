`timescale 1ps/1ps
`default_nettype none

// band_search: picks the band whose 16 cells span the period with the most
// cells in it.
//
// Function
//   The sequencer measures every band's period code (period_encode, hb = 0)
//   and writes it here (wr, wr_band, wr_code); band 7's code joins the
//   choice at the edge where it is read (cand, cand_code). A band spans the
//   period when its code lies in MIN_CELLS..15: the first run of ones ends
//   before the last tap, so 16 cells hold more than one period, and the
//   period holds at least MIN_CELLS cells. Among the spanning bands the one
//   with the largest code wins (the most cells a period: the finest coarse
//   step against T); on a tie the lower band code. The bands are taken by
//   their measured codes only, never by their order: at ss with doubled wire
//   band 3 is slower than band 4 (docs/design.md, Bands).
//   found = 0 when no band spans the period (the input is outside what the
//   line can measure): the sequencer raises cal_fail.
//
//   No code is kept a band: a running best (rb_band, rb_code) holds the
//   winner of the codes written since clear, updated at each write, so that
//   the edge that ends the sweep compares only three entries, not eight.
//   With span(c) = (MIN_CELLS <= c <= 15) and rb_code = 0 for none:
//     wr_wins   = wr and span(wr_code) and (wr_code > rb_code
//                 or (wr_code = rb_code and wr_band < rb_band))
//     (w_band, w_code) = wr_wins ? (wr_band, wr_code) : (rb_band, rb_code)
//                 (the code written at this edge counts already: band 6's,
//                 written at the same edge that band 7's is read)
//     cand_wins = cand and span(cand_code) and cand_code > w_code
//                 (band 7 is the highest band: it wins a tie with none)
//     (best_band, best_code) = cand_wins ? (7, cand_code) : (w_band, w_code)
//     found     = (best_code != 0)   (a code that spans is at least
//                 MIN_CELLS >= 4, and w_code is 0 only when none spans)
//   and (rb_band, rb_code) takes (w_band, w_code) at a write. This is the
//   choice over every band's code taken at once, with the largest code and
//   on a tie the lower band, as long as each band is given at most once
//   between two clears (written, or band 7 as the candidate): the
//   sequencer's sweep writes bands 0..6 once each after its clear and gives
//   band 7 as the candidate. The path from cand_code (period_encode's
//   combinational code) to best_band and best_code is one span check, one
//   5-bit compare against w_code and a select; w_code comes from flops
//   only (rb_code and the sequencer's bs_code) through one compare. The
//   timing estimate (`make sta` on commit 37d7cba, SS) gives the choice 22
//   cells into the sequencer's b, +549.0 ps (docs/design.md, Logic timing
//   estimate).
//
// Reset
//   rb_band and rb_code have none: clear forgets them, and the sequencer
//   gives clear (bs_clear, reset to 1) at the first edge after reset and at
//   the start of every sweep, before any write; best_band, best_code and
//   found are read only at the sweep's last edge. rst_n is kept as a port
//   (the reset tree's branch) but drives no flop here.
//
// Parameters
//   MIN_CELLS   fewest cells a period that a band may hold, 4..15 (default 8:
//               a band serves 1/(16 tau) to 1/(8 tau), docs/design.md)
//
// Ports
//   clk, rst_n        input   clk_log and its reset (rst_n unused, Reset above)
//   clear             input   forget the running best (start of a search)
//   wr                input   take wr_code for band wr_band at this edge
//   wr_band[2:0]      input   band of the code
//   wr_code[4:0]      input   period code of that band (0..16)
//   cand              input   take cand_code into the choice below as band
//                             7's code (the last band, read at this edge
//                             and never stored)
//   cand_code[4:0]    input   band 7's period code, read now
//   best_band[2:0]    output  chosen band (combinational from the running
//                             best, the code written and the candidate)
//   best_code[4:0]    output  its period code (0 when found = 0)
//   found             output  1: some band given since clear spans the period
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

    logic [2:0] rb_band;      // running best of the written codes
    logic [4:0] rb_code;      // its code, 0: no written code spans
    logic       wr_span, cand_span, wr_wins, cand_wins;
    logic [2:0] w_band;
    logic [4:0] w_code;

    assign wr_span   = (wr_code >= 5'(MIN_CELLS)) && (wr_code <= 5'd15);
    assign cand_span = (cand_code >= 5'(MIN_CELLS)) && (cand_code <= 5'd15);
    assign wr_wins   = wr && wr_span
                       && (wr_code > rb_code || (wr_code == rb_code && wr_band < rb_band));
    assign w_band    = wr_wins ? wr_band : rb_band;
    assign w_code    = wr_wins ? wr_code : rb_code;
    assign cand_wins = cand && cand_span && (cand_code > w_code);
    assign best_band = cand_wins ? 3'd7 : w_band;
    assign best_code = cand_wins ? cand_code : w_code;
    assign found     = (best_code != 5'd0);

    wire unused_rst = rst_n;

    // the running best (no reset: see Reset above)
    always_ff @(posedge clk) begin
        if (clear) begin
            rb_band <= 3'd0;
            rb_code <= 5'd0;
        end else if (wr_wins) begin
            rb_band <= wr_band;
            rb_code <= wr_code;
        end
    end

endmodule

`default_nettype wire
