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
//   in run_n, restarted by a verdict that differs and cleared by none).
//   Otherwise lph holds. Reset value 0: the rise landing, as the cells had
//   before lph was driven. A code set at edge e lands in clk_log's low
//   phase after e, in the phase that lph takes at e: lph_pend (1 when lph
//   takes the other phase at this edge, from the flops alone) tells the
//   sequencer's multiplexer rule (step_cand) to ask a step of both phases
//   at that edge, so that no code lands in a phase the rule did not judge
//   (a step that keeps the rule in one phase only waits an edge). The
//   cells take lph while clk_log is high, before any landing of the low
//   phase (circuits/mux16.sp). A first form held lph at every edge that
//   moved a code (the next state's codes against the present, through the
//   whole next-state logic): setup -0.1222 ns at slow at u_lph.lph (the
//   flow bench, `make flow FLOW_CORES=2` on commit 1058280), and the
//   compare's load moved the sequencer's m2g to -37.8 ps.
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
// Timing: two registered stages before the verdict, one logic clock each:
//   stage 1 takes the word (w_r, with q_valid as wv_r), stage 2 its first
//   three transitions and the first whole run's level (p1_r, p2_r, p3_r,
//   n3_r, ones_r, and the valid flag as pv_r), and the verdict, the run of
//   verdicts and lph follow from stage 2 at the next edge. A verdict so
//   reads the word of two edges before, which is as good as the present
//   one: the word moves only with the band, the half-cell bit or the
//   period, and lph takes a verdict only after N_AGREE words gave it. In
//   one logic clock the bubble filter, the three priority searches, the
//   runs' difference and the run counter took 1.84 ns at the slow corner
//   against clk_log's 1.6 (the flow bench, `make flow` on commit 25eebb2:
//   setup -0.1374 ns at u_lph.run_n).
//
// Parameters
//   N_AGREE   consecutive words with the same verdict before lph takes it, 2..7 (4)
//
// Ports
//   clk, rst_n     input   clk_log and its synchronised reset
//   w[15:0]        input   bubble-filtered synchronised TDC word (period_encode)
//   q_valid        input   1 once the synchroniser holds a word taken after reset
//   lph            output  landing phase (clk flop): 0 rise, 1 fall
//   lph_pend       output  1: lph takes the other phase at this edge (from
//                          the flops of stage 2 and the run counter)
module lph_ctrl #(
    parameter int N_AGREE = 4
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [15:0] w,
    input  wire         q_valid,
    output logic        lph,
    output logic        lph_pend
);

    generate
        if (N_AGREE < 2 || N_AGREE > 7) begin : g_bad_agree
            $error("lph_ctrl: N_AGREE must lie in 2..7, got %0d", N_AGREE);
        end
    endgenerate

    // stage 1: the word and its valid flag
    logic [15:0] w_r;
    logic        wv_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w_r  <= 16'd0;
            wv_r <= 1'b0;
        end else begin
            w_r  <= w;
            wv_r <= q_valid;
        end
    end

    // the first three transitions of w_r and the two whole runs between them
    logic [3:0] p1, p2, p3;
    logic [1:0] n_tr;
    always_comb begin
        p1 = 4'd0; p2 = 4'd0; p3 = 4'd0; n_tr = 2'd0;
        for (int k = 1; k < 16; k++) begin
            if (w_r[k] != w_r[k-1] && n_tr != 2'd3) begin
                if (n_tr == 2'd0)      p1 = 4'(k);
                else if (n_tr == 2'd1) p2 = 4'(k);
                else                   p3 = 4'(k);
                n_tr = n_tr + 2'd1;
            end
        end
    end

    // stage 2: the transitions, the level of the run [p1, p2), and whether
    // there were three of them with a valid word
    logic [3:0] p1_r, p2_r, p3_r;
    logic       ones_r, pv_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p1_r   <= 4'd0;
            p2_r   <= 4'd0;
            p3_r   <= 4'd0;
            ones_r <= 1'b0;
            pv_r   <= 1'b0;
        end else begin
            p1_r   <= p1;
            p2_r   <= p2;
            p3_r   <= p3;
            ones_r <= w_r[p1];
            pv_r   <= wv_r && (n_tr == 2'd3);
        end
    end

    logic [3:0] run_a, run_b, h, l;
    assign run_a  = p2_r - p1_r;
    assign run_b  = p3_r - p2_r;
    assign h      = ones_r ? run_a : run_b;
    assign l      = ones_r ? run_b : run_a;

    // the verdict of the word of two edges before: v_any = 1 with a
    // verdict, v_dir its phase
    logic v_any, v_dir;
    assign v_any = pv_r && (l != h);
    assign v_dir = (l > h);

    // take: this word agrees with the N_AGREE - 1 before it, and lph takes
    // its verdict at this edge; lph_pend: that verdict is the other phase
    logic [2:0] run_n;
    logic       run_dir;
    logic take;
    assign take     = v_any && v_dir == run_dir && run_n >= 3'(N_AGREE - 1);
    assign lph_pend = take && (v_dir != lph);

    // run_n: consecutive words with verdict run_dir, saturating at N_AGREE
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
            if (take) lph <= v_dir;
        end
    end

endmodule

`default_nettype wire
