`timescale 1ps/1ps
`default_nettype none

// period_encode: reads the flash time-to-digital converter in the clk_log
// domain and turns its thermometer word into a period code.
//
// Function
//   The 16 sense-amplifier flops of the TDC sample the coarse taps at every
//   input edge n+1 (through vdc), while the line carries edge n: q_raw[k] is
//   the level of tap t(k+1). Taps whose delay lies between T/2 and T read
//   high, those under T/2 low, those between T and 1.5 T low again, and so on.
//   The word is quasi-static (it moves only when the period or the band
//   moves), so it is brought into the clk domain by a plain two-flop
//   synchroniser per bit (decision D5: the TDC word through a two-flop
//   synchroniser).
//
//   Period code: the END OF THE FIRST RUN OF ONES from tap 1, after a bubble
//   filter. The filter is a median of three neighbours, w[k] = maj(q[k-1],
//   q[k], q[k+1]), with w[0] = q[0] & q[1] and w[15] = q[14] & q[15] at the
//   ends: a lone 1 or a lone 0 (a flop that decided against its neighbours)
//   is removed. code = index+1 of the last 1 of the first run of ones of w,
//   0 when w holds no 1. That is floor(T / tau) with hb = 0 (the number of
//   cells in one period), and 16 when the run reaches the last tap (the line
//   spans no more than one period). The highest set bit, read before, gives
//   16 as soon as the line holds 1.5 periods (the second run of ones), which
//   happens in any band under about 10.7 cells a period.
//   With hb = 1 the TDC clock comes half a cell later and the code is
//   floor(T / tau + 1/2); the sum of the two reads is floor(2 T / tau), the
//   period in half cells (the sequencer forms it).
//
// Latency
//   q_s shows q_raw as sampled two clk edges earlier; code_now is the code of
//   q_s (combinational, for the sequencer: a band or hb change made at edge e
//   is read at edge e+3); code follows q_s by one more edge (a flop, for the
//   pins and the registers). q_valid rises after the second edge after reset.
//   With FILL_RST = 1 (a track preset of the loop bench, loquart_ctrl's
//   Q_PRESET; never the shipped logic) reset leaves both synchroniser flops
//   at Q_RST, the word that the locked state's TDC showed, code at CODE_RST
//   (its period code) and q_valid at 1, as though the synchroniser had been
//   filled long before: the first edge after reset then shows Q_RST, and q_s
//   holds a sample taken after reset from the second edge on.
//
// Resets
//   The synchroniser's 32 flops (q_meta, q_s) are data: in the shipped logic
//   (SYNC_RST = 0) they have no reset, and q_s is unknown until the second
//   edge after reset. Its readers wait: code takes code_now only once fill
//   (reset) has counted two edges, from the edge at which q_valid reads 1 (0
//   before, as it read when q_s was reset to 0); the cold start's sequencer reads code_now
//   first in the band sweep, three edges after reset, and q_s only through
//   its rule's copy (q_r), which only its TRACK and OVR states read, never
//   within three edges of reset. The preset builds (SYNC_RST = 1, set by
//   loquart_ctrl for START_PRESET other than 0) keep the synchroniser's
//   reset, since they start in states that read the word from reset
//   (FILL_RST = 1 needs it for Q_RST).
//
// Parameters
//   FILL_RST     0 (shipped): reset clears the flops; 1: the filled start above
//   Q_RST, CODE_RST  that start's word and period code (FILL_RST = 1 only)
//   SYNC_RST     0 (shipped): the synchroniser flops have no reset; 1: reset
//                to Q_RST (the preset builds; FILL_RST = 1 needs it)
//
// Ports
//   clk          input   logic clock (clk_log, the input clock divided by 8)
//   rst_n        input   asynchronous active-low reset
//   q_raw[15:0]  input   TDC word from the sense-amplifier flops
//   q_s[15:0]    output  synchronised TDC word (second flop)
//   q_valid      output  1 once q_s holds a sample taken after reset
//   code_now[4:0] output period code of q_s (combinational)
//   code[4:0]    output  period code, registered
module period_encode #(
    parameter int          FILL_RST = 0,
    parameter logic [15:0] Q_RST    = 16'd0,
    parameter int          CODE_RST = 0,
    parameter int          SYNC_RST = 0
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [15:0] q_raw,
    output logic [15:0] q_s,
    output logic        q_valid,
    output logic [4:0]  code_now,
    output logic [4:0]  code
);

    logic [15:0] q_meta;      // first synchroniser flop (may be metastable)
    logic [1:0]  fill;        // counts the synchroniser fill after reset
    logic [15:0] w;           // bubble-filtered word

    generate
        if ((FILL_RST != 0 && SYNC_RST == 0) || SYNC_RST < 0 || SYNC_RST > 1) begin : g_bad_rst
            $error("period_encode: SYNC_RST must be 0 or 1, and 1 with FILL_RST, got %0d, %0d", SYNC_RST, FILL_RST);
        end
    endgenerate

    // continuous assigns (not an always_comb with constant bit selects,
    // which Icarus makes sensitive to the whole word, with a warning)
    assign w[0]  = q_s[0] & q_s[1];
    assign w[15] = q_s[14] & q_s[15];
    for (genvar k = 1; k < 15; k++) begin : g_w
        assign w[k] = (q_s[k-1] & q_s[k]) | (q_s[k] & q_s[k+1]) | (q_s[k-1] & q_s[k+1]);
    end

    // End of the first run of ones: the first k with w[k] = 1 and w[k+1] = 0
    // (or k = 15), scanning from the top down so that the lowest such k wins.
    always_comb begin
        code_now = 5'd0;
        for (int k = 15; k >= 0; k--) begin
            if (w[k] && (k == 15 || !w[(k == 15) ? 15 : k + 1])) code_now = 5'(k + 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fill    <= (FILL_RST != 0) ? 2'd2 : 2'd0;
            q_valid <= (FILL_RST != 0);
            code    <= 5'(CODE_RST);
        end else begin
            if (fill != 2'd2) fill <= fill + 2'd1;
            q_valid <= (fill == 2'd1) || (fill == 2'd2);
            code    <= (fill == 2'd2) ? code_now : 5'd0;
        end
    end

    // the synchroniser (Resets above)
    generate
        if (SYNC_RST != 0) begin : g_sync_rst
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    q_meta <= Q_RST;
                    q_s    <= Q_RST;
                end else begin
                    q_meta <= q_raw;
                    q_s    <= q_meta;
                end
            end
        end else begin : g_sync
            always_ff @(posedge clk) begin
                q_meta <= q_raw;
                q_s    <= q_meta;
            end
        end
    endgenerate

endmodule

`default_nettype wire
