`timescale 1ps/1ps
`default_nettype none

// lph_ctrl: the landing phase lph from the TDC word: the level of the
// multiplexers' and fine landings' output in which a code lands
// (circuits/mux16.sp, circuits/fine_land.sp: lph = 0, on the output's rise,
// in its high level; lph = 1, on its fall, in its low level). lph must
// select the input's longer phase (docs/design.md, Landing on the longer
// phase; The landing phase from the TDC word).
//
// Function
//   w is the synchronised TDC word after period_encode's bubble filter:
//   w[k] the level of tap t(k+1) at the TDC's sampling instant, a
//   thermometer of the input's levels over the line (the first run from
//   tap 1 is the low phase, cut at the sampling instant; then the high
//   phase, ending at the period code P; then the low phase again, and so
//   on). A run is whole when the word shows both of its ends, that is when
//   it lies between two transitions of w (w[k] != w[k-1], k = 1..15); the
//   first and the last run of the word are never whole. With p1 < p2 < p3
//   the first three transitions, the runs [p1, p2) and [p2, p3) are the
//   word's first two whole runs, one of ones and one of zeros:
//     h = the length in cells of the first whole run of ones (high phase),
//     l = that of the first whole run of zeros (low phase).
//   Each clk edge gives a verdict of its word: 1 when l - h >= 1 (the low
//   phase is longer), 0 when h - l >= 1, none when l = h, when the word
//   shows fewer than three transitions (no two whole runs), or while
//   q_valid = 0 (the synchroniser not yet filled after reset: the shipped
//   synchroniser has no reset, period_encode). lph takes a verdict only
//   after N_AGREE (4) consecutive words gave it (a run of verdicts counted
//   in run_n, restarted by a verdict that differs and cleared by none),
//   and only at an edge at which no multiplexer or fine code (m1, f1, m2,
//   f2) changes (codes_still, from the sequencer's or fine_ctrl's next
//   state), so that no code lands with a phase other than the one in force
//   when the multiplexer rule judged it (mux_rule reads lph): a code set
//   at edge e lands in clk_log's low phase after e, with the lph of edge
//   e, and an lph set at an edge without a code change is in force before
//   the next code is set. Otherwise lph holds. Reset value 0: the rise
//   landing, as the cells had before lph was driven.
//
// Hysteresis
//   Each run is read to a whole cell: a phase of X cells covers floor(X) or
//   ceil(X) taps, depending on where the edges fall between the taps. The
//   three transitions are each read to a cell and the middle one enters
//   twice (l - h = p3 - 2 p2 + p1), so the measured l - h lies within 2
//   cells of L - H (L, H the low and high phases in cells): lph holds
//   (l = h) only while |L - H| < 2 cells, and a word can give the shorter
//   phase's verdict (l - h = 1 with H > L, or -1 with L > H) only while
//   |L - H| < 1 cell. So lph can be left in the shorter phase while
//   |duty - 50%| < tau / T (one cell over the period; it is set there only
//   while |duty - 50%| < tau / (2 T), half a cell over the period), and
//   takes the longer phase with certainty once |duty - 50%| >= tau / T.
//   How much of that band a given period leaves depends on where T / tau
//   lies between whole numbers (a scan over the edges' place between the
//   taps, taps a cell apart): at the range's top, 5 GHz at the slow corner
//   in band 0 (tau about 22 ps, T = 200 ps, T / tau = 9.09), lph can be
//   held in the shorter phase while |duty - 50%| < 5.99% (44.0% / 56.0%)
//   and set there while < 5.0%, inside the bounds tau / T = 11.0% (39.0% /
//   61.0%, which a whole number of cells a period reaches) and tau / (2 T)
//   = 5.5% (44.5% / 55.5%). The word holds three transitions only where
//   the line spans a period and the next low phase, about (2 - duty) T:
//   where the band puts more than about 10.7 cells in a period (16 / 1.5
//   at 50%), no word gives a verdict and lph holds its value (the reset
//   value 0, or one taken in an earlier band of the sweep).
//   In tracking the period path steps a fine code at every edge, so lph
//   moves there only at edges whose step was held or clamped: in practice
//   lph is the one taken during the calibration (band sweep, half-cell
//   pass, the alignments' edges without a code change, FREQ).
//
// Parameters
//   N_AGREE   consecutive words with the same verdict before lph takes it, 2..7 (4)
//
// Ports
//   clk, rst_n     input   clk_log and its synchronised reset
//   w[15:0]        input   bubble-filtered synchronised TDC word (period_encode)
//   q_valid        input   1 once the synchroniser holds a word taken after reset
//   codes_still    input   1: no code m1, f1, m2, f2 changes at this edge
//   lph            output  landing phase (clk flop): 0 rise, 1 fall
module lph_ctrl #(
    parameter int N_AGREE = 4
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [15:0] w,
    input  wire         q_valid,
    input  wire         codes_still,
    output logic        lph
);

    generate
        if (N_AGREE < 2 || N_AGREE > 7) begin : g_bad_agree
            $error("lph_ctrl: N_AGREE must lie in 2..7, got %0d", N_AGREE);
        end
    endgenerate

    // the first three transitions of w and the two whole runs between them
    logic [3:0] p1, p2, p3;
    logic [1:0] n_tr;
    always_comb begin
        p1 = 4'd0; p2 = 4'd0; p3 = 4'd0; n_tr = 2'd0;
        for (int k = 1; k < 16; k++) begin
            if (w[k] != w[k-1] && n_tr != 2'd3) begin
                if (n_tr == 2'd0)      p1 = 4'(k);
                else if (n_tr == 2'd1) p2 = 4'(k);
                else                   p3 = 4'(k);
                n_tr = n_tr + 2'd1;
            end
        end
    end
    logic [3:0] run_a, run_b, h, l;
    logic       ones_a;               // the run [p1, p2) is of ones
    assign run_a  = p2 - p1;
    assign run_b  = p3 - p2;
    assign ones_a = w[p1];
    assign h      = ones_a ? run_a : run_b;
    assign l      = ones_a ? run_b : run_a;

    // the verdict of this word: v_any = 1 with a verdict, v_dir its phase
    logic v_any, v_dir;
    assign v_any = q_valid && (n_tr == 2'd3) && (l != h);
    assign v_dir = (l > h);

    // run_n: consecutive words with verdict run_dir, saturating at N_AGREE
    logic [2:0] run_n;
    logic       run_dir;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_n   <= 3'd0;
            run_dir <= 1'b0;
            lph     <= 1'b0;
        end else begin
            if (!v_any) begin
                run_n <= 3'd0;
            end else if (run_n == 3'd0 || v_dir != run_dir) begin
                run_n   <= 3'd1;
                run_dir <= v_dir;
            end else if (run_n != 3'(N_AGREE)) begin
                run_n <= run_n + 3'd1;
            end
            // this word agrees with the N_AGREE - 1 before it
            if (v_any && v_dir == run_dir && run_n >= 3'(N_AGREE - 1) && codes_still)
                lph <= v_dir;
        end
    end

endmodule

`default_nettype wire
