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
//   start_now is the index of the first 1 of that same run (0 when w holds
//   no 1): the word's image of the input's falling edge, whose low phase
//   fills w[0 .. start_now - 1], as code_now - 1 is the image of the rising
//   edge (mux_rule's landing on the fall, lph = 1). w itself goes out for
//   lph_ctrl (the run lengths of the landing phase).
//   Duty: the input's duty lies in 40..60% (the specification), so the low
//   phase before the first run of ones, z = start_now cells of the word, is
//   at least 0.4 T less a cell: z >= 0.4 P - 1 for a true period code P
//   (z counts the taps k >= 1 with k tau under the low phase L, at least
//   L / tau - 1 >= 0.4 T / tau - 1; the TDC clock half a cell later with hb
//   = 1 only adds to it). Where a band's cell is over half the low phase,
//   the low phase covers a single tap, which the median filter removes as a
//   bubble: the runs of ones merge and the "first run" ends periods later
//   (at ss 5 GHz and 60% duty band 7, 4.15 cells a period, read 12 and won
//   the band search; docs/failures/logic_band_duty_bubble.md). So code_now
//   is 0 (no period read) where 5 z + 5 < 2 P (DUTY_CHK = 1, every build
//   whose sequencer searches or tracks by the code; the preset start,
//   START_PRESET = 1, whose code only goes to the pins, has DUTY_CHK = 0,
//   so that its bench's words in milestone 1's convention, ones from tap 1,
//   read as before).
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
//   DUTY_CHK     1 (shipped): no period read where the low phase before the
//                run is too short for a 40..60% duty (Duty above); 0: off
//
// Ports
//   clk          input   logic clock (clk_log, the input clock divided by 8)
//   rst_n        input   asynchronous active-low reset
//   q_raw[15:0]  input   TDC word from the sense-amplifier flops
//   q_s[15:0]    output  synchronised TDC word (second flop)
//   q_valid      output  1 once q_s holds a sample taken after reset
//   code_now[4:0] output period code of q_s (combinational)
//   start_now[3:0] output index of the first 1 of that run (combinational)
//   w[15:0]      output  bubble-filtered q_s (combinational)
//   code[4:0]    output  period code, registered
module period_encode #(
    parameter int          FILL_RST = 0,
    parameter logic [15:0] Q_RST    = 16'd0,
    parameter int          CODE_RST = 0,
    parameter int          SYNC_RST = 0,
    parameter int          DUTY_CHK = 1
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire  [15:0] q_raw,
    output logic [15:0] q_s,
    output logic        q_valid,
    output logic [4:0]  code_now,
    output logic [3:0]  start_now,
    output logic [15:0] w,
    output logic [4:0]  code
);

    logic [15:0] q_meta;      // first synchroniser flop (may be metastable)
    logic [1:0]  fill;        // counts the synchroniser fill after reset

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
    // (or k = 15), scanning from the top down so that the lowest such k wins;
    // 0 where the low phase before it is too short for the input's duty
    // (code_ok, Duty above).
    logic [4:0] code_run;
    logic       code_ok;
    always_comb begin
        code_run = 5'd0;
        for (int k = 15; k >= 0; k--) begin
            if (w[k] && (k == 15 || !w[(k == 15) ? 15 : k + 1])) code_run = 5'(k + 1);
        end
    end
    assign code_ok  = (DUTY_CHK == 0) || (({3'd0, start_now} * 7'd5 + 7'd5) >= ({2'd0, code_run} * 7'd2));
    assign code_now = code_ok ? code_run : 5'd0;
    // Start of that run: the first k with w[k] = 1, scanning from the top
    // down as above.
    always_comb begin
        start_now = 4'd0;
        for (int k = 15; k >= 0; k--) begin
            if (w[k]) start_now = 4'(k);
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
