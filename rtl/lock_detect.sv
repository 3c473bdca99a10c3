`timescale 1ps/1ps
`default_nettype none

// lock_detect: lock flag (clk_log domain), loss of reference and the input
// frequency against the housekeeping clock (clk_hk domain).
//
// Lock flag (clk_log)
//   The sequencer reports each tracking update (upd) with its direction (up)
//   and whether it had coarse activity (coarse: a coarse step applied, held
//   by the multiplexer timing rule, or clamped). locked = 1 when the last
//   LOCK_WIN updates had no coarse activity and a reversal of the fine code's
//   direction was seen among them: the tracked code dithers within one step
//   instead of ramping. clr (calibration, loss of reference) clears it.
//
// Loss of reference (clk_hk)
//   gray is a Gray counter of clk_log (gray_counter); two flops bring it into
//   clk_hk. Count bound: clk_log = f / 8, so one 10 ns housekeeping cycle
//   holds 2.5 counts at 2 GHz and 6.25 at 5 GHz: between 2 and 7 whole counts,
//   never 0 and never a multiple of 2^GRAY_W = 16, so two successive samples
//   always differ while clk_log runs, anywhere from 2 to 5 GHz (no aliasing),
//   and a Gray sample is the old or the new count, never a third value.
//   No change over LOR_K successive samples raises lor. Latency from the last
//   clk_log edge (which comes before the last input edge): the first hk edge
//   after it takes the final count into the first flop (or the one before,
//   if the flop resolved the changing bit the old way: one edge more), the
//   next into the second flop, and with LOR_K = 1 the following edge finds
//   no change: lor is set at the third or fourth hk edge, within 4
//   housekeeping cycles (the specification, Loss of reference). lor is
//   armed by the first change after reset (no reference yet is not a loss)
//   and clears at the first change seen again.
//
// Frequency (clk_hk)
//   The same samples give the clk_log counts per housekeeping cycle
//   (difference of the decoded counts, modulo 16, valid by the bound above).
//   They are summed over FREQ_WIN cycles: freq_cnt = f * FREQ_WIN * 10 ns / 8,
//   7.5 at 3.0 GHz, 12.5 at 5.0 GHz and 5 at 2.0 GHz for FREQ_WIN = 2, within
//   +-1 count (the phase of the two clocks). The first difference after
//   arming is dropped (it may hold the start of the clock); freq_valid rises
//   with the first full window after it and falls with lor. freq_good: the
//   count lies in FREQ_MIN..FREQ_MAX (7..14: 3.0 GHz reads 7 or 8, 5.0 GHz
//   12 or 13, 2.0 GHz at most 6); freq_bad: it does not. Both are flops,
//   each 0 until a window has ended, so that each crosses into clk_log
//   alone through two flops. FREQ_WIN = 2 keeps the check inside the lock
//   time (512 input cycles are 102 ns at 5 GHz).
//
// Parameters
//   LOCK_WIN   updates in the lock window, 2..15 (default 3)
//   LOR_K      housekeeping cycles without change that raise lor, 1..2 (default 1)
//   FREQ_WIN   housekeeping cycles in a frequency window, 2..8 (default 2)
//   FREQ_MIN, FREQ_MAX  counts of a window that are in range (7, 14)
//   GRAY_W     bits of the Gray counter (4)
//
// Ports
//   clk, rst_n           input   clk_log and its synchronised reset
//   upd, up, coarse, clr input   tracking update, its direction, coarse activity, clear
//   locked               output  lock flag (clk_log flop)
//   clk_hk, rst_hk_n     input   housekeeping clock and its synchronised reset
//   gray[GRAY_W-1:0]     input   Gray count of clk_log (clk_log flops)
//   lor                  output  loss of reference (clk_hk flop)
//   freq_cnt[5:0]        output  clk_log counts in the last FREQ_WIN hk cycles
//   freq_valid           output  freq_cnt holds a full window
//   freq_good, freq_bad  output  the last window in range, out of range
module lock_detect #(
    parameter int LOCK_WIN = 3,
    parameter int LOR_K    = 1,
    parameter int FREQ_WIN = 2,
    parameter int FREQ_MIN = 7,
    parameter int FREQ_MAX = 14,
    parameter int GRAY_W   = 4
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire              upd,
    input  wire              up,
    input  wire              coarse,
    input  wire              clr,
    output logic             locked,
    input  wire              clk_hk,
    input  wire              rst_hk_n,
    input  wire [GRAY_W-1:0] gray,
    output logic             lor,
    output logic [5:0]       freq_cnt,
    output logic             freq_valid,
    output logic             freq_good,
    output logic             freq_bad
);

    generate
        if (LOCK_WIN < 2 || LOCK_WIN > 15) begin : g_bad_win
            $error("lock_detect: LOCK_WIN must lie in 2..15, got %0d", LOCK_WIN);
        end
        if (LOR_K < 1 || LOR_K > 2) begin : g_bad_k
            $error("lock_detect: LOR_K must be 1 or 2, got %0d", LOR_K);
        end
        if (FREQ_WIN < 2 || FREQ_WIN > 8) begin : g_bad_fw
            $error("lock_detect: FREQ_WIN must lie in 2..8, got %0d", FREQ_WIN);
        end
        if (FREQ_MIN < 1 || FREQ_MAX > 63 || FREQ_MIN >= FREQ_MAX) begin : g_bad_fr
            $error("lock_detect: need 1 <= FREQ_MIN < FREQ_MAX <= 63, got %0d, %0d", FREQ_MIN, FREQ_MAX);
        end
        if (GRAY_W != 4) begin : g_bad_gw
            $error("lock_detect: GRAY_W must be 4, got %0d", GRAY_W);
        end
    endgenerate

    // ---- lock flag (clk_log)
    logic [3:0] quiet;     // updates since the last coarse activity, saturating
    logic [3:0] rev_age;   // updates since the last reversal, saturating
    logic       last_up;
    logic [3:0] quiet_next, rev_age_next;

    assign quiet_next   = coarse ? 4'd0 : ((quiet == 4'(LOCK_WIN)) ? quiet : quiet + 4'd1);
    assign rev_age_next = (up != last_up) ? 4'd0 :
                          ((rev_age == 4'(LOCK_WIN)) ? rev_age : rev_age + 4'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet   <= 4'd0;
            rev_age <= 4'(LOCK_WIN);
            last_up <= 1'b0;
            locked  <= 1'b0;
        end else if (clr) begin
            quiet   <= 4'd0;
            rev_age <= 4'(LOCK_WIN);
            locked  <= 1'b0;
        end else if (upd) begin
            quiet   <= quiet_next;
            rev_age <= rev_age_next;
            last_up <= up;
            locked  <= (quiet_next == 4'(LOCK_WIN)) && (rev_age_next < 4'(LOCK_WIN));
        end
    end

    // ---- loss of reference and frequency (clk_hk)
    function automatic logic [3:0] bin_of_gray(input logic [3:0] g);
        bin_of_gray[3] = g[3];
        bin_of_gray[2] = g[3] ^ g[2];
        bin_of_gray[1] = g[3] ^ g[2] ^ g[1];
        bin_of_gray[0] = g[3] ^ g[2] ^ g[1] ^ g[0];
    endfunction

    logic [3:0] g_meta, g_sync, g_prev;
    logic       armed;
    logic [1:0] still;      // successive samples without change
    logic       moved;
    logic [3:0] delta;
    logic [5:0] acc;
    logic [2:0] win_cnt;
    logic       skip_first;

    assign moved = (g_sync != g_prev);
    assign delta = bin_of_gray(g_sync) - bin_of_gray(g_prev);

    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) begin
            g_meta     <= 4'd0;
            g_sync     <= 4'd0;
            g_prev     <= 4'd0;
            armed      <= 1'b0;
            still      <= 2'd0;
            lor        <= 1'b0;
            acc        <= 6'd0;
            win_cnt    <= 3'd0;
            skip_first <= 1'b1;
            freq_cnt   <= 6'd0;
            freq_valid <= 1'b0;
            freq_good  <= 1'b0;
            freq_bad   <= 1'b0;
        end else begin
            g_meta <= gray;
            g_sync <= g_meta;
            g_prev <= g_sync;
            if (moved) begin
                armed <= 1'b1;
                still <= 2'd0;
                lor   <= 1'b0;
            end else if (armed) begin
                if (still != 2'(LOR_K)) still <= still + 2'd1;
                if (still + 2'd1 >= 2'(LOR_K)) lor <= 1'b1;
            end
            if (!moved) begin
                // no reference (yet, or any longer): start the window again
                acc        <= 6'd0;
                win_cnt    <= 3'd0;
                skip_first <= 1'b1;
                if (armed) begin
                    freq_valid <= 1'b0;
                    freq_good  <= 1'b0;
                    freq_bad   <= 1'b0;
                end
            end else if (skip_first) begin
                skip_first <= 1'b0;
            end else if (win_cnt == 3'(FREQ_WIN - 1)) begin
                freq_cnt   <= acc + 6'(delta);
                freq_valid <= 1'b1;
                freq_good  <= (acc + 6'(delta) >= 6'(FREQ_MIN)) && (acc + 6'(delta) <= 6'(FREQ_MAX));
                freq_bad   <= !((acc + 6'(delta) >= 6'(FREQ_MIN)) && (acc + 6'(delta) <= 6'(FREQ_MAX)));
                acc        <= 6'd0;
                win_cnt    <= 3'd0;
            end else begin
                acc     <= acc + 6'(delta);
                win_cnt <= win_cnt + 3'd1;
            end
        end
    end

endmodule

`default_nettype wire
