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
// Loss of reference (clk_hk, both edges)
//   gray is a Gray counter of clk_log (gray_counter). Two synchronisers bring
//   it into clk_hk: chain a of two flops on clk_hk's rising edge, chain b of
//   two flops on its falling edge, so the count is sampled every half
//   housekeeping cycle (5 ns). Count bound: clk_log = f / 8, so one 10 ns
//   housekeeping cycle holds 2.5 counts at 2 GHz and 6.25 at 5 GHz: between
//   2 and 7 whole counts, never 0 and never a multiple of 2^GRAY_W = 16, so
//   two successive samples of one chain always differ while clk_log runs,
//   anywhere from 2 to 5 GHz (no aliasing), and a Gray sample is the old or
//   the new count, never a third value. A chain is still when its last two
//   samples are equal. lor (a rising-edge flop) is set at the first rising
//   edge at which either chain is still (chain b's flops, of the falling
//   edge, are read half a cycle after they change) and cleared at the first
//   rising edge at which both chains have moved again, so that it never
//   toggles while one chain has seen the restart and the other not yet.
//   Latency, from the last count change at t_e (a clk_log rising edge, which
//   comes no later than the last input edge): let t_1 be the first sampling
//   edge of chain b after t_e (within 5 ns of t_e, or 10 ns when its first
//   flop resolved the changing bit the old way, which can happen only where
//   a chain-b edge lies at t_e, and then chain a samples 5 ns later). The
//   chain that samples the final count first at t_1 holds it in its second
//   flop one cycle later and in its previous-sample flop a cycle after
//   that, t_1 + 20 ns; lor is set at the next rising edge, at most 10 ns
//   later (5 ns when the chain is b's, whose flops change at a falling
//   edge; 10 ns when it is a's). Worst case: t_e just after a falling edge,
//   chain a first at t_e + 5 ns and lor at t_e + 35 ns; t_e just after a
//   rising edge gives t_e + 5 + 20 + 5 = t_e + 30 ns. So lor is set within
//   35 ns, 3.5 housekeeping cycles, of the last count change and so of the
//   last input edge (the specification, Loss of reference: within 4).
//   LOR_K = 2 asks for a second still comparison in the same chain (10 ns
//   more; not shipped). lor is armed by the first change after reset (no
//   reference yet is not a loss).
//
// Frequency (clk_log, against clk_hk)
//   tog, a clk_hk flop, toggles at every housekeeping rising edge; two
//   clk_log flops bring it over, and each change seen is a housekeeping
//   edge (hk_edge). The check counts clk_log edges from the first hk_edge
//   after the start (reset, or the end of a loss of reference: lor_l, lor
//   through the top's two clk_log flops, holds it at the start) up to the FREQ_WIN-th
//   hk_edge after it, saturating at 63: over W = FREQ_WIN * 10 ns the count
//   is n = f W / 8 (clk_log = f / 8; 3.75 FREQ_WIN at 3.0 GHz), and since
//   each end of the window is a housekeeping edge seen at a clk_log edge
//   (the synchroniser's flop may resolve an edge near the sampling instant
//   either way), the count lies within 1 of f W / 8 (floor or ceil, and one
//   more or less where f W / 8 is an integer).
//   Lower check: it passes at the clk_log edge at which the count reaches
//   FREQ_MIN, if that comes before the FREQ_WIN-th hk_edge (FREQ_MIN counts
//   in less than the window mean at least FREQ_MIN counts in the whole
//   window), and fails at the FREQ_WIN-th hk_edge when the count is under
//   FREQ_MIN. With FREQ_WIN = 9 (90 ns) and FREQ_MIN = 33: 3.0 GHz counts
//   33 or 34 (33.75) in the window and so always passes; 2.8 GHz counts at
//   most 32 (31.5) and always fails; the boundary lies between 2.84 and
//   2.93 GHz (one count in 33.75 is 0.089 GHz). The pass comes 33 clk_log
//   cycles after the start: 52.8 ns at 5.0 GHz, 66 ns at 4.0 GHz, 88 ns at
//   3.0 GHz; the start is the first housekeeping edge after clk_log runs
//   (within 10 ns and three clk_log cycles of its first edge): in the logic
//   bench the verdict stood at 332, 324 and 316 input cycles after
//   reference valid at 5.0, 4.0 and 3.0 GHz, before the calibration's
//   alignments end (input cycle 388; docs/design.md, Below range: the
//   frequency check).
//   Upper check: at the FREQ_HI_WIN-th hk_edge the count must not exceed
//   FREQ_MAX (FREQ_HI_WIN = 2, FREQ_MAX = 15: 5.0 GHz counts 12 or 13 and
//   passes, and so does every input up to 5.6 GHz (14, read 13 to 15), so
//   the line's reach above the range is kept (band 0 holds 8 cells a period
//   up to 5.74 GHz at ss); every input above 6.4 GHz (16) fails); the pass
//   waits for it.
//   freq_ok_l and freq_bad_l are the verdict (clk_log flops, never both 1,
//   0 until it is given, cleared with the start). For the registers the
//   verdict crosses back into clk_hk: freq_done (clk_log flop) through two
//   clk_hk flops, and at its rising edge clk_hk takes the count and the
//   verdict (still since freq_done rose) into freq_cnt and freq_good;
//   freq_valid is the synchronised freq_done while lor = 0.
//   The elaboration checks that 2.8 GHz cannot reach FREQ_MIN in the
//   window, that 3.0 GHz always does, and that 5.0 GHz stays within
//   FREQ_MAX over FREQ_HI_WIN.
//
// Resets
//   Every flop of state keeps its asynchronous reset. Thirteen clk_log data
//   flops have none, since none is read before it is written: the toggle's
//   synchroniser t_meta, t_sync, t_prev (hk_edge reads them only once t_fill,
//   reset, has counted three edges: t_prev holds a sample), and the count
//   f_cnt and n_hk (set to 0 where the check starts, read only while
//   started, which is reset, and passed to clk_hk only with the verdict).
//   The Gray chains, lor's flops and the clk_hk copies of the verdict keep
//   theirs: they are read from reset (lor's arming, the registers 4 and 5).
//
// Parameters
//   LOCK_WIN   updates in the lock window, 2..15 (default 3)
//   LOR_K      still comparisons of one chain that raise lor, 1..2 (default 1)
//   FREQ_WIN   housekeeping cycles of the lower check's window, 2..15 (default 9)
//   FREQ_MIN   counts of that window that pass the lower check (33)
//   FREQ_HI_WIN  housekeeping cycles of the upper check's window, 1..4 (2)
//   FREQ_MAX   most counts of that window that pass the upper check (15)
//   GRAY_W     bits of the Gray counter (4)
//
// Ports
//   clk, rst_n           input   clk_log and its synchronised reset
//   upd, up, coarse, clr input   tracking update, its direction, coarse activity, clear
//   locked               output  lock flag (clk_log flop)
//   clk_hk, rst_hk_n     input   housekeeping clock and its synchronised reset
//   gray[GRAY_W-1:0]     input   Gray count of clk_log (clk_log flops)
//   lor                  output  loss of reference (clk_hk rising-edge flop)
//   lor_l                input   lor through two clk flops: the top's one
//                                synchroniser of lor into clk_log (lor_meta,
//                                lor_l in loquart_ctrl), which the sequencer
//                                reads too, so that the frequency check's
//                                restart and the sequencer's loss state see
//                                lor at the same clk edge
//   freq_cnt[5:0]        output  clk_log cycles counted by the verdict
//                                (FREQ_MIN at a pass, the window's count at a
//                                fail; clk_hk flop)
//   freq_valid           output  a verdict is given (clk_hk)
//   freq_good            output  the verdict is in range (clk_hk flop)
//   freq_ok_l, freq_bad_l  output  the verdict in clk_log: in range, out of
//                                range (clk_log flops, never both 1)
module lock_detect #(
    parameter int LOCK_WIN    = 3,
    parameter int LOR_K       = 1,
    parameter int FREQ_WIN    = 9,
    parameter int FREQ_MIN    = 33,
    parameter int FREQ_HI_WIN = 2,
    parameter int FREQ_MAX    = 15,
    parameter int GRAY_W      = 4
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
    input  wire              lor_l,
    output logic [5:0]       freq_cnt,
    output logic             freq_valid,
    output logic             freq_good,
    output logic             freq_ok_l,
    output logic             freq_bad_l
);

    // counts of a window in hundredths: clk_log = f / 8 gives 1.25 counts a
    // GHz in one 10 ns housekeeping cycle
    localparam int C28 = 350 * FREQ_WIN;      // 2.8 GHz over the lower window
    localparam int C30 = 375 * FREQ_WIN;      // 3.0 GHz over the lower window
    localparam int C50 = 625 * FREQ_HI_WIN;   // 5.0 GHz over the upper window
    // a measured count lies within 1 of the true one (floor or ceil; an
    // integer one may read one more or less)
    localparam int MAX28 = C28 / 100 + 1;
    localparam int MIN30 = (C30 + 99) / 100 - 1;
    localparam int MAX50 = C50 / 100 + 1;

    generate
        if (LOCK_WIN < 2 || LOCK_WIN > 15) begin : g_bad_win
            $error("lock_detect: LOCK_WIN must lie in 2..15, got %0d", LOCK_WIN);
        end
        if (LOR_K < 1 || LOR_K > 2) begin : g_bad_k
            $error("lock_detect: LOR_K must be 1 or 2, got %0d", LOR_K);
        end
        if (FREQ_WIN < 2 || FREQ_WIN > 15 || FREQ_HI_WIN < 1 || FREQ_HI_WIN > 4
            || FREQ_HI_WIN > FREQ_WIN) begin : g_bad_fw
            $error("lock_detect: need FREQ_WIN in 2..15 and FREQ_HI_WIN in 1..4, not over FREQ_WIN, got %0d, %0d",
                   FREQ_WIN, FREQ_HI_WIN);
        end
        if (FREQ_MIN < 1 || FREQ_MIN > 62 || FREQ_MAX < 1 || FREQ_MAX > 62) begin : g_bad_fr
            $error("lock_detect: FREQ_MIN and FREQ_MAX must lie in 1..62, got %0d, %0d", FREQ_MIN, FREQ_MAX);
        end
        if (MAX28 >= FREQ_MIN) begin : g_bad_low28
            $error("lock_detect: 2.8 GHz may read %0d counts in FREQ_WIN = %0d cycles, not under FREQ_MIN = %0d",
                   MAX28, FREQ_WIN, FREQ_MIN);
        end
        if (MIN30 < FREQ_MIN) begin : g_bad_low30
            $error("lock_detect: 3.0 GHz may read only %0d counts in FREQ_WIN = %0d cycles, under FREQ_MIN = %0d",
                   MIN30, FREQ_WIN, FREQ_MIN);
        end
        if (MAX50 > FREQ_MAX) begin : g_bad_hi50
            $error("lock_detect: 5.0 GHz may read %0d counts in FREQ_HI_WIN = %0d cycles, over FREQ_MAX = %0d",
                   MAX50, FREQ_HI_WIN, FREQ_MAX);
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

    // chain a: clk_hk rising edge
    logic [3:0] a_meta, a_sync, a_prev;
    logic       a_still;
    logic [1:0] a_run;      // successive still comparisons of chain a, saturating
    assign a_still = (a_sync == a_prev);
    // chain b: clk_hk falling edge
    logic [3:0] b_meta, b_sync, b_prev;
    logic       b_still;
    logic [1:0] b_run;
    assign b_still = (b_sync == b_prev);

    always_ff @(negedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) begin
            b_meta <= 4'd0;
            b_sync <= 4'd0;
            b_prev <= 4'd0;
            b_run  <= 2'd0;
        end else begin
            b_meta <= gray;
            b_sync <= b_meta;
            b_prev <= b_sync;
            if (!b_still)            b_run <= 2'd0;
            else if (b_run != 2'd2)  b_run <= b_run + 2'd1;
        end
    end

    // a chain's stop: LOR_K still comparisons in a row (the present one and,
    // for LOR_K = 2, the one before)
    logic a_stop, b_stop;
    assign a_stop = a_still && (LOR_K == 1 || a_run != 2'd0);
    assign b_stop = b_still && (LOR_K == 1 || b_run != 2'd0);

    logic armed;

    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) begin
            a_meta <= 4'd0;
            a_sync <= 4'd0;
            a_prev <= 4'd0;
            a_run  <= 2'd0;
            armed  <= 1'b0;
            lor    <= 1'b0;
        end else begin
            a_meta <= gray;
            a_sync <= a_meta;
            a_prev <= a_sync;
            if (!a_still)            a_run <= 2'd0;
            else if (a_run != 2'd2)  a_run <= a_run + 2'd1;
            if (!a_still) armed <= 1'b1;
            // lor: set by either chain's stop, cleared when both move
            if (armed) begin
                if (!lor && (a_stop || b_stop))        lor <= 1'b1;
                else if (lor && !a_still && !b_still)  lor <= 1'b0;
            end
        end
    end

    // ---- frequency (clk_log against the housekeeping toggle)
    logic tog;
    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) tog <= 1'b0;
        else           tog <= ~tog;
    end

    logic       t_meta, t_sync, t_prev, hk_edge;
    logic [1:0] t_fill;     // clk_log edges since reset, up to 3: t_prev holds a sample
    logic       started;
    logic [3:0] n_hk, k_next;   // hk_edges since the start
    logic [5:0] f_cnt, f_cnt_next;
    logic       freq_done;
    assign hk_edge    = (t_sync != t_prev) && (t_fill == 2'd3);
    assign f_cnt_next = (f_cnt == 6'd63) ? f_cnt : f_cnt + 6'd1;
    assign k_next     = hk_edge ? n_hk + 4'd1 : n_hk;
    assign freq_done  = freq_ok_l || freq_bad_l;

    // the toggle's synchroniser and the count (no reset: Resets above)
    always_ff @(posedge clk) begin
        t_meta <= tog;
        t_sync <= t_meta;
        t_prev <= t_sync;
        if (lor_l || (!started && hk_edge)) begin
            n_hk  <= 4'd0;
            f_cnt <= 6'd0;
        end else if (started && !freq_done) begin
            f_cnt <= f_cnt_next;
            n_hk  <= k_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_fill     <= 2'd0;
            started    <= 1'b0;
            freq_ok_l  <= 1'b0;
            freq_bad_l <= 1'b0;
        end else begin
            if (t_fill != 2'd3) t_fill <= t_fill + 2'd1;
            if (lor_l) begin
                // a loss of reference: start again when it ends
                started    <= 1'b0;
                freq_ok_l  <= 1'b0;
                freq_bad_l <= 1'b0;
            end else if (!started) begin
                // (n_hk and f_cnt are set to 0 here, in the block above)
                if (hk_edge) started <= 1'b1;
            end else if (!freq_done) begin
                // this edge counts (f_cnt and n_hk, above); k_next: the
                // hk_edges seen, this one included
                if (hk_edge && k_next == 4'(FREQ_HI_WIN) && f_cnt_next > 6'(FREQ_MAX)) begin
                    // the upper check: over FREQ_MAX in FREQ_HI_WIN cycles
                    freq_bad_l <= 1'b1;
                end else if (f_cnt_next >= 6'(FREQ_MIN) && k_next >= 4'(FREQ_HI_WIN)) begin
                    // FREQ_MIN counts within the window, the upper check passed
                    freq_ok_l <= 1'b1;
                end else if (hk_edge && k_next == 4'(FREQ_WIN)) begin
                    // the window ended under FREQ_MIN
                    freq_bad_l <= 1'b1;
                end
            end
        end
    end

    // ---- the verdict back into clk_hk, for the registers
    logic dn_meta, dn_sync, dn_prev;
    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) begin
            dn_meta   <= 1'b0;
            dn_sync   <= 1'b0;
            dn_prev   <= 1'b0;
            freq_cnt  <= 6'd0;
            freq_good <= 1'b0;
        end else begin
            dn_meta <= freq_done;
            dn_sync <= dn_meta;
            dn_prev <= dn_sync;
            if (dn_sync && !dn_prev) begin
                freq_cnt  <= f_cnt;
                freq_good <= freq_ok_l;
            end
        end
    end
    assign freq_valid = dn_prev && !lor;

endmodule

`default_nettype wire
