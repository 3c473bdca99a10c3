`timescale 1ps/1ps
`default_nettype none

// sequencer: cold start of the Loquart logic (calibration with the strobe
// parked, then tracking), the loss-of-reference relock and the register
// overrides. Every code leaves it from a flop that changes only at a clk
// (clk_log) rising edge (decision D1 of docs/design.md).
//
// Order (state codes in brackets, as the status register shows them; 4 is
// not used)
//   [0] START  one edge after reset (band 0 is out from reset).
//   [1] BAND   period encode of every band, hb = 0: band k comes out at the
//              edge where cnt = k - 2 and its code (period_encode.code_now:
//              two synchroniser flops after the line has settled) is read
//              three edges later; band_search picks the band with the most
//              cells a period (8..15), band 7's code joining the choice as it
//              is read. None: cal_fail.
//   [2] HALF   the chosen band once more with hb = 1 (the variable delay cell
//              adds half a cell to the TDC clock): P1; the period in half
//              cells H = P0 + P1 (= floor(2 T / tau)).
//   [3] ALIGN  phase-detector alignments, each a fine binary search on the
//              path's fine code: trial 8, then +-4, +-2, +-1 from the
//              detector's decisions (SAR), N_VOTE decisions a step (majority).
//              A code set at edge e lands after the fall of clk_log (D1); the
//              detector's output is sampled at each falling edge (D5), so
//              the first sample that sees the code is the one at fall
//              e + 1.5 and a step takes 1 + N_VOTE edges. A result of 15
//              (the path is short even at the top) steps the coarse code up,
//              a result of 0 steps it down, and the search runs again
//              (at most MAX_RETRY times, then cal_fail). Each result r means
//              that the crossing lies between codes r and r + 1; the
//              arithmetic below takes r + 1/2.
//        a) period path: pd_dsel = 0 (detector data = fine line 2),
//           pd_csel = 0 (detector clock = vdc of clk_rx, hb = 0): (m2, f2)
//           so that the period path equals one period. A = m2 * CPC + f2.
//        c) pd_dsel = 0, pd_csel = 1 (detector clock = fine line 1's output
//           from the next input edge, m1 = 0, f1 = 0): (m2, f2) so that fo2
//           of edge n meets fo1 of edge n+1. The multiplexer and fine-line
//           offsets of the two identical paths cancel: T = (m2c cells, f2c
//           codes) is the period, T_lsb = m2c * CPC + f2c in fine codes.
//        b) CPC, fine codes per coarse cell of the chosen band: the
//           alignment c repeated on the adjacent coarse code (m2c + 1 when
//           f2c is 8 or more, else m2c - 1); CPC = the difference of the two
//           fine codes. The neighbour is probed first at fine code 0 (or 15):
//           when it would saturate (a fine range under two cells leaves no
//           neighbour with both codes inside 0..15 for every target), the
//           target is moved instead: fine line 1 (the detector's clock path)
//           goes to s = 13 - f2c and the data path is aligned at m2c + 1;
//           CPC = f2c + s - f2. A saturated result: cal_fail; CPC outside
//           CPC_MIN..CPC_MAX: cal_fail.
//        d) insertion: pd_dsel = 1 (detector data = the strobe path fed back
//           from the latch through replicas of the park gate, enabled, and
//           the driver, then of the receiver and the constant delay cell:
//           circuits/strobe_fb.sp, decision D7), pd_csel = 0: the set path
//           (m1, f1) so that the strobe path from edge n meets edge n+1, or
//           edge n+2 where that crossing would lie under one cell (below),
//           B. A result of 0 at m1 = 0 moves to m1 = m2c - 1 (the crossing
//           with the next edge), of 15 at m1 = 15 to 15 - m2c, as a retry.
//        Start codes: a and c from H and a's per-band offset estimate
//        (A_OFF_Q, quarter cells), half a cell below the estimated crossing;
//        d from a's and c's results, CPC and D_OFF_Q, at the coarse code
//        that puts the estimated crossing nearest fine code 7.5. A wrong
//        estimate costs a coarse retry (8 logic clocks, 64 input cycles),
//        never a wrong result.
//        e) at the edge that ends d: X = B - round(3 T / 4) - OUT_CODES, plus
//           T while negative (nt times), worked out in cells and fine codes
//           so that CPC enters only the quarter cells of 3 m2c / 4 and the
//           normalisation of the fine code, not every cell of T (in eighths
//           of a code, rounded once). OUT_CODES is what the strobe path has
//           after the feedback point of d, in fine codes: none (0), since
//           the feedback passes replicas of the park gate and the driver.
//           The detector's decision point (PD_OFF_8, eighths of a code: a
//           data edge up to that late after the clock's still reads early)
//           makes B and T read long by it, X by (1/4 + nt) of it, which is
//           taken off. (m1, f1): the fine code
//           kept inside 0..15, and moved a cell inwards when within 2 of an
//           end; clamps at the coarse ends (clamp flag), never wraps. (m2, f2)
//           go back to the result of a (moved inwards the same way).
//   [5] FREQ   wait for the frequency check (lock_detect) when it has not yet
//              answered at the end of d: out of range: cal_fail.
//   [6] TRACK  strobe_en = 1; pd_dsel = 0, pd_csel = 0. One bang-bang update
//              of the period path a clk edge: early (sampled at the last fall)
//              = 1: A + 1, else A - 1, on the fine code; at f2 = 15 going up
//              a coarse step (m2 + 1, f2 = 16 - CPC), at f2 = 0 going down
//              (m2 - 1, f2 = CPC - 1), so the delay moves by one fine code;
//              a select change only when the multiplexer timing rule allows
//              (mux_rule in its landing-on-own-edge form), else it waits
//              (rule_wait). Coarse codes clamp at 0 and 15 (clamp flag), never
//              wrap. The update at edge e uses the sample of fall e - 0.5,
//              which saw the code set at e - 2: a loop delay of two updates,
//              a limit cycle over three codes.
//              The set path follows decimated. X = B - 3 T / 4 + nt T with
//              B = (1 + d_per) T - (insertion) (d_per = 1 where d aligned
//              with edge n+2) moves by (n + 1/4) dT, n = nt + d_per; A moves
//              by dT / lsb. A uniform drift of every delay by (1 + k) moves A
//              by -k T / lsb and X by -(n + 1/4) k T / lsb (the offsets are in
//              fine codes and scale with the lsb): in both cases
//              dX = (n + 1/4) dA, the first-order rule. The set path
//              follower (set_follower.sv, u_follower; its equation, window
//              and hysteresis in its header) keeps the running sum S of the
//              last 16 A and the same sum S_cal taken at the first lock
//              (after 16 updates of tracking, locked), and e = X_now - X_cal;
//              it asks for a step of X_now by one code when
//              (4 n + 1) (S - S_cal) / 64 - e leaves the band -1 .. 1, a
//              hysteresis of a whole code: the sum spans two limit cycles of
//              eight updates, so the dither does not reach the strobe. The
//              set path's fine code carries into m1 like the period path's
//              (16 - CPC up, CPC - 1 down), under the rule, clamped at the
//              ends. The loop delay of two updates is not cut: the code set
//              at edge e lands only after clk_log's fall e + 0.5 (decision
//              D1: a code has been stable for half a logic clock when it
//              lands), and the first decision on it that can be sampled
//              without a race is at the next fall, e + 1.5 (decision D5: at
//              clk_log's rise the detector's output moves a few ps after the
//              edge, so sampling there races it, and flops that took it
//              directly could disagree); landing in the high phase would
//              need the landing circuits' enable changed and gives up the
//              half clock of settling (the logic's clock-to-output is up to
//              77 ps at SS).
//   [7] FAIL   cal_fail = 1, strobe parked; left only by reset or soft reset.
//   [8] OVR    the register overrides drive the codes; no tracking. Each
//              path walks from its present code to the override's one step
//              an edge, as tracking steps (a fine code, or a coarse step with
//              the carry of step_code), each select change only when the
//              multiplexer timing rule allows it (else it waits, rule_wait),
//              so the codes land as tracking's do; b and hb take the
//              override at once. When ovr_en clears, the strobe is parked
//              first (the codes held), and the calibration starts again
//              (band 0) at the edge after strobe_en has fallen.
//
// Below range (cal_fail). The TDC's codes count cells, whose delay spreads
// by 1.75 over the corners (docs/design.md, Bands), so no code alone tells a
// 2.0 GHz input from 3.0 GHz: band 7 still spans 2.0 GHz at tt and ss, and a
// code of 16 in the fastest band (band 0) happens at 3.0 GHz at tt too. The
// rule: cal_fail when no band spans the period with 8..15 cells (the line
// cannot measure it), or when the period measured in units of the one time
// reference of the IP, the 100 MHz housekeeping clock, lies outside the
// specified 3.0..5.0 GHz (lock_detect: fewer than FREQ_MIN clk_log cycles in
// FREQ_WIN housekeeping cycles, every input at or under 2.84 GHz, or more
// than FREQ_MAX in the first FREQ_HI_WIN: freq_bad).
//
// Loss of reference. lor (clk_hk) parks the strobe at once through the
// strobe_en flop's asynchronous clear (strobe_clr_n, while clk_log is
// stopped); codes are kept. When clk_log runs again, lor_l (lor through two
// clk flops) shows the stop: in TRACK the codes go on tracking from where
// they were (no band search, no period encode), the lock flag starts again,
// and restarted = 1 (in the top) releases the park while lor itself still
// stands for up to three housekeeping cycles, so strobe_en returns a few
// logic clocks after the restart. In any other state the calibration
// starts again.
//
// Parameters (module defaults are the shipped values)
//   N_VOTE      detector decisions a search step, 1, 3, 5 or 7 (default 1)
//   A_OFF_Q     per band (8 bits each, band 0 lowest), quarter cells between
//               the period and the crossing of a: (t_mux + t_fine0 + tau +
//               t_cdc - t_vdc0 + the detector's decision point) / tau, 0..63
//   D_OFF_Q     per band, quarter cells between a's and d's crossings:
//               (t_rx + t_cdc + t_set (fine line 1 to the pin) + t_mux1 -
//               t_mux2 + t_fine1(0) - t_fine2(0)) / tau, 0..63
//               Both are ratios of delays to the band's cell, and the model
//               bench's block measurements (make model at the typical, slow
//               and fast corners of signoff/loquart.limits.toml, bare
//               ngspice, the run folders' delays.tcl, rising edges) give
//               them within 1.3 quarter cells of each other: A 19.6..20.2 in
//               band 0 to 11.4..11.8 in band 7, D 19.4..20.5 to 8.8..9.5. The
//               defaults are the mean of the three, rounded (start estimates
//               only: one set serves every corner, and the logic reads no
//               corner). The park gate (11 ps at tt,
//               circuits/park_gate.sp), not in the model, adds up to 0.7
//               cell to D; d's start takes up to 6.5 - CPC / 2 codes of
//               error (4.5 codes, over a cell, at CPC 4) without a retry.
//   OUT_CODES   the strobe path after d's feedback point, in fine codes,
//               0..31 (0: the feedback passes replicas of the park gate and
//               the driver, circuits/strobe_fb.sp)
//   PD_OFF_8    the detector's decision point in eighths of a fine code,
//               -16..16, positive for a data edge after the clock's (3: 1.79,
//               2.14 and 1.46 ps at tt, ss and ff, model bench pd deck, are
//               0.41, 0.37 and 0.40 fine codes of 4.35, 5.78 and 3.62 ps)
//   CPC_MIN, CPC_MAX  accepted CPC, 2..15 (3 and 15)
//   MAX_RETRY   coarse retries of one alignment, 1..15 (8)
//   LAND_CELLS  see mux_rule, OWN_EDGE = 1 (2): the codes land on the paths'
//               own edges (decision D1)
//   MIN_CELLS   see band_search (8)
//   TRACK_PRESET 0 (shipped): reset enters START, the cold start. 1: reset
//               enters TRACK from a calibrated state given by TP_B, TP_M1,
//               TP_F1, TP_M2, TP_F2, TP_CPC, TP_NT, TP_ACAL (band, set and period codes,
//               CPC and the periods in X's drift factor, as registers 9 to 12 read them after
//               a cold start), with the strobe enabled, hb = 0, the A history
//               at A = TP_ACAL (the period path's mean code in fine codes over
//               its dither, from the same registers read several times; -1:
//               TP_M2 * TP_CPC + TP_F2), the follower's first-lock sum at
//               2 TP_ACAL8 (TP_ACAL8 is 8 A_cal as registers 15 and 6 read
//               it, half the sum of 16 A; -1: 8 TP_A) and its steps since at
//               TP_XOFF (register 7), so that the set path follows from there: the start of
//               the agree bench, whose model and transistor runs both begin in
//               the state a cold start of the model reached. Not a start of
//               the product: the calibration's codes are those of another run.
//               2: reset enters ALIGN at the insertion alignment d with the
//               state that a cold start of the model had just before it:
//               band TP_B (hb = 0), CPC TP_CPC, a's result (TP_M2, TP_F2) on
//               the period path, c's result TP_MC, TP_FC (T_lsb = TP_MC *
//               TP_CPC + TP_FC), the period in half cells TP_PH, d's coarse
//               code TP_M1 and its edge TP_DPER (d_per), and the expected
//               result TP_F1 (the loop bench gives the model's B less the
//               model's known shortfall: model/loopstart.tcl); the strobe
//               parked. d searches only the last TP_DBITS bits (1..4; 4 is
//               the whole search), in the window of 2^TP_DBITS results
//               centred on the crossing TP_F1 + 1/2 (base TP_F1 + 1 -
//               2^(TP_DBITS-1), kept inside 0..15). A result at an end of the window that is not
//               0 or 15 means the crossing may lie outside it: the search
//               starts again as a whole search at the same coarse code (a
//               retry), so a wrong window costs time, never a wrong result;
//               0 and 15 are coarse retries as in the cold start. Then X,
//               the unpark and TRACK as in the cold start. The frequency
//               check counts as answered (the model's cold start passed it,
//               and the check needs 33 clk_log cycles after the first
//               housekeeping edge, about 320 input cycles): the loop
//               bench's build (START_PRESET = 3
//               of loquart_ctrl, make insert-rtl), not a start of the
//               product.
//
// Ports
//   clk, rst_n      input   clk_log and its synchronised reset
//   clear           input   soft reset (synchronous)
//   q_s, code_now   input   period_encode
//   early           input   phase detector output (sampled at clk's fall)
//   lor_l           input   lor through two clk flops
//   locked          input   lock flag (lock_detect): the first lock takes A_cal
//   strobe_clr_n    input   asynchronous clear of strobe_en (lor, see top)
//   freq_ok_l, freq_bad_l input  the frequency check's verdict (lock_detect's clk_log flops)
//   force_park, ovr_en, ovr_*  input  register controls (regs)
//   b, hb, m1, f1, m2, f2 output codes (binary; the top Gray-codes m1, m2)
//   pd_dsel, pd_csel     output  detector data and clock selects
//   strobe_en            output  the strobe's park gate enable
//   cal_fail, clamp, rule_wait  output  flags (clamp, rule_wait sticky)
//   state[3:0]           output  state code (above)
//   cpc, period_h, t_lsb, x_code, x_nt  output  calibration results (x_nt:
//                        the periods in X's drift factor, nt + d_per)
//   a_cal8, a_cal_ok, x_off  output  the set path follower's state (8 A_cal:
//                        its first-lock sum of 16 A, halved; taken; steps
//                        since), for the registers
//   coarse_steps[3:0]    output  applied coarse steps of the period path, saturating
//   upd, upd_up, upd_coarse, lock_clr  output  to lock_detect
module sequencer #(
    parameter int N_VOTE     = 1,
    parameter logic [63:0] A_OFF_Q = 64'h0C0D_0D0E_0E10_1114,
    parameter logic [63:0] D_OFF_Q = 64'h090A_0B0C_0D0F_1014,
    parameter int OUT_CODES  = 0,
    parameter int PD_OFF_8   = 3,
    parameter int CPC_MIN    = 3,
    parameter int CPC_MAX    = 15,
    parameter int MAX_RETRY  = 8,
    parameter int LAND_CELLS = 2,
    parameter int MIN_CELLS  = 8,
    parameter int TRACK_PRESET = 0,
    parameter int TP_B       = 0,
    parameter int TP_M1      = 0,
    parameter int TP_F1      = 0,
    parameter int TP_M2      = 0,
    parameter int TP_F2      = 0,
    parameter int TP_CPC     = 8,
    parameter int TP_NT      = 0,
    parameter int TP_ACAL    = -1,
    parameter int TP_ACAL8   = -1,
    parameter int TP_XOFF    = 0,
    parameter int TP_MC      = 0,
    parameter int TP_FC      = 8,
    parameter int TP_PH      = 0,
    parameter int TP_DPER    = 0,
    parameter int TP_DBITS   = 4
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        clear,
    input  wire [15:0] q_s,
    input  wire  [4:0] code_now,
    input  wire        early,
    input  wire        lor_l,
    input  wire        locked,
    input  wire        strobe_clr_n,
    input  wire        freq_ok_l,
    input  wire        freq_bad_l,
    input  wire        force_park,
    input  wire        ovr_en,
    input  wire  [3:0] ovr_m1,
    input  wire  [3:0] ovr_f1,
    input  wire  [3:0] ovr_m2,
    input  wire  [3:0] ovr_f2,
    input  wire  [2:0] ovr_b,
    input  wire        ovr_hb,
    output logic [2:0] b,
    output logic       hb,
    output logic [3:0] m1,
    output logic [3:0] f1,
    output logic [3:0] m2,
    output logic [3:0] f2,
    output logic       pd_dsel,
    output logic       pd_csel,
    output logic       strobe_en,
    output logic       cal_fail,
    output logic       clamp,
    output logic       rule_wait,
    output logic [3:0] state,
    output logic [3:0] cpc,
    output logic [5:0] period_h,
    output logic [7:0] t_lsb,
    output logic [7:0] x_code,
    output logic [1:0] x_nt,
    output logic [10:0] a_cal8,
    output logic       a_cal_ok,
    output logic signed [7:0] x_off,
    output logic [3:0] coarse_steps,
    output logic       upd,
    output logic       upd_up,
    output logic       upd_coarse,
    output logic       lock_clr
);

    generate
        if (N_VOTE != 1 && N_VOTE != 3 && N_VOTE != 5 && N_VOTE != 7) begin : g_bad_vote
            $error("sequencer: N_VOTE must be 1, 3, 5 or 7, got %0d", N_VOTE);
        end
        for (genvar gb = 0; gb < 8; gb++) begin : g_chk_off
            if (A_OFF_Q[8*gb +: 8] > 8'd63 || D_OFF_Q[8*gb +: 8] > 8'd63) begin : g_bad_off
                $error("sequencer: A_OFF_Q and D_OFF_Q entries must lie in 0..63 (band %0d)", gb);
            end
        end
        if (OUT_CODES < 0 || OUT_CODES > 31) begin : g_bad_out
            $error("sequencer: OUT_CODES must lie in 0..31, got %0d", OUT_CODES);
        end
        if (PD_OFF_8 < -16 || PD_OFF_8 > 16) begin : g_bad_pdoff
            $error("sequencer: PD_OFF_8 must lie in -16..16, got %0d", PD_OFF_8);
        end
        if (CPC_MIN < 2 || CPC_MAX > 15 || CPC_MIN > CPC_MAX) begin : g_bad_cpc
            $error("sequencer: need 2 <= CPC_MIN <= CPC_MAX <= 15, got %0d, %0d", CPC_MIN, CPC_MAX);
        end
        if (MAX_RETRY < 1 || MAX_RETRY > 15) begin : g_bad_retry
            $error("sequencer: MAX_RETRY must lie in 1..15, got %0d", MAX_RETRY);
        end
        if (TRACK_PRESET < 0 || TRACK_PRESET > 2) begin : g_bad_tp
            $error("sequencer: TRACK_PRESET must be 0, 1 or 2, got %0d", TRACK_PRESET);
        end
        if (TP_MC < 0 || TP_MC > 15 || TP_FC < 0 || TP_FC > 15 || TP_PH < 0 || TP_PH > 63
            || TP_DPER < 0 || TP_DPER > 3 || TP_DBITS < 1 || TP_DBITS > 4) begin : g_bad_ip_codes
            $error("sequencer: an insertion preset code is out of range (c's codes 0..15, period 0..63, d_per 0..3, bits 1..4)");
        end
        if (TP_B < 0 || TP_B > 7 || TP_M1 < 0 || TP_M1 > 15 || TP_F1 < 0 || TP_F1 > 15
            || TP_M2 < 0 || TP_M2 > 15 || TP_F2 < 0 || TP_F2 > 15 || TP_CPC < 2 || TP_CPC > 15
            || TP_NT < 0 || TP_NT > 3 || TP_ACAL < -1 || TP_ACAL > 255
            || TP_ACAL8 < -1 || TP_ACAL8 > 2047 || TP_XOFF < -128 || TP_XOFF > 127) begin : g_bad_tp_codes
            $error("sequencer: a track preset code is out of range (b 0..7, codes 0..15, CPC 2..15, nt 0..3, A -1..255, 8 A_cal -1..2047, e -128..127)");
        end
    endgenerate

    // the track preset's A (history and first-lock sum)
    localparam int TP_A = (TP_ACAL >= 0) ? TP_ACAL : TP_M2 * TP_CPC + TP_F2;
    localparam int TP_A8 = (TP_ACAL8 >= 0) ? TP_ACAL8 : 8 * TP_A;
    // the insertion preset's window of d (TRACK_PRESET = 2): 2^TP_DBITS
    // results from IP_BASE, centred on the model's crossing TP_F1 + 1/2
    localparam int IP_HALF = 1 << (TP_DBITS - 1);
    localparam int IP_B0   = TP_F1 + 1 - IP_HALF;
    localparam int IP_BASE = (IP_B0 < 0) ? 0 : ((IP_B0 > 16 - 2 * IP_HALF) ? 16 - 2 * IP_HALF : IP_B0);
    localparam int IP_TOP  = IP_BASE + 2 * IP_HALF - 1;
    localparam logic IP    = (TRACK_PRESET == 2);
    // the frequency check: answered at reset in the insertion preset
    logic freq_ok_s;
    assign freq_ok_s = freq_ok_l || IP;
    localparam logic [3:0] S_START = 4'd0, S_BAND = 4'd1, S_HALF = 4'd2, S_ALIGN = 4'd3,
                           S_FREQ = 4'd5, S_TRACK = 4'd6, S_FAIL = 4'd7,
                           S_OVR = 4'd8;
    // alignments
    localparam logic [2:0] AL_A = 3'd0, AL_C = 3'd1, AL_B1 = 3'd2, AL_B2 = 3'd3,
                           AL_D = 3'd4;

    // ---- the detector's output, sampled at the falling edge (D5)
    logic early_n;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) early_n <= 1'b0;
        else        early_n <= early;
    end

    // ---- code arithmetic
    // One fine code up or down with the coarse carry; clamps at the ends.
    // Returns {m, f, coarse (a select change), clamped}.
    function automatic logic [9:0] step_code(input logic [3:0] m, input logic [3:0] f,
                                             input logic up, input logic [3:0] c);
        logic [3:0] mo, fo;
        logic       crs, clp;
        mo = m; fo = f; crs = 1'b0; clp = 1'b0;
        if (up) begin
            if (f != 4'd15)       fo = f + 4'd1;
            else if (m != 4'd15) begin mo = m + 4'd1; fo = 4'd0 - c; crs = 1'b1; end
            else                  clp = 1'b1;
        end else begin
            if (f != 4'd0)        fo = f - 4'd1;
            else if (m != 4'd0)  begin mo = m - 4'd1; fo = c - 4'd1; crs = 1'b1; end
            else                  clp = 1'b1;
        end
        step_code = {mo, fo, crs, clp};
    endfunction
    // (16 - c is written 0 - c in 4 bits.)

    // ---- band search
    logic       bs_clear, bs_wr;
    logic [2:0] bs_band;
    logic [4:0] bs_code;
    logic       bs_cand;        // band 7's code, read now, joins the choice
    logic [2:0] best_band;
    logic [4:0] best_code;
    logic       bs_found;

    band_search #(.MIN_CELLS(MIN_CELLS)) u_band_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (bs_clear),
        .wr        (bs_wr),
        .wr_band   (bs_band),
        .wr_code   (bs_code),
        .cand      (bs_cand),
        .cand_code (code_now),
        .best_band (best_band),
        .best_code (best_code),
        .found     (bs_found)
    );

    // ---- tracking candidates (combinational)
    logic [7:0] a_now;                  // A of the present period-path codes
    logic [9:0] st_per, st_set;
    logic       set_want, set_up, set_stepped, trk_upd;
    logic       rule_per_ok, rule_set_ok;
    // x_nt (an output): periods in X's drift factor (nt + d_per)

    assign a_now  = 8'(m2 * cpc) + 8'(f2);
    assign st_per = step_code(m2, f2, early_n, cpc);
    assign st_set = step_code(m1, f1, set_up, cpc);
    // the override's walk: one step of each path towards its override code
    logic [9:0] ov_per, ov_set;
    logic       ov_walk;
    assign ov_walk = (state == S_OVR);
    assign ov_per  = step_code(m2, f2, (m2 < ovr_m2) || (m2 == ovr_m2 && f2 < ovr_f2), cpc);
    assign ov_set  = step_code(m1, f1, (m1 < ovr_m1) || (m1 == ovr_m1 && f1 < ovr_f1), cpc);
    // (a walk to a code inside 0..15 never clamps)
    wire unused_ov = &{1'b0, ov_per[0], ov_set[0]};

    // The set path follower (set_follower.sv, its equation in its header):
    // a running sum of the last 16 A against the same sum at the first lock,
    // scaled by (nt + d_per + 1/4), asks for a step of the set path when it
    // leaves a band of a whole code around the steps made (x_off). An edge
    // of TRACK is an update (the clear and override branches come first);
    // the follower rests at every other edge.
    assign trk_upd = (state == S_TRACK) && !clear && !ovr_en;
    // the asked step is made unless clamped or held by the rule (TRACK below)
    assign set_stepped = trk_upd && set_want && !st_set[0] && !(st_set[1] && !rule_set_ok);
    set_follower #(
        .TRACK_PRESET (TRACK_PRESET),
        .TP_A         (TP_A),
        .TP_ACAL8     (TP_A8),
        .TP_XOFF      (TP_XOFF)
    ) u_follower (
        .clk      (clk),
        .rst_n    (rst_n),
        .trk      (trk_upd),
        .a_now    (a_now),
        .locked   (locked),
        .n        (x_nt),
        .stepped  (set_stepped),
        .want     (set_want),
        .up       (set_up),
        .a_cal8   (a_cal8),
        .a_cal_ok (a_cal_ok),
        .x_off    (x_off)
    );

    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_per (
        .q_s (q_s), .c_old (m2), .c_new (ov_walk ? ov_per[9:6] : st_per[9:6]), .p (code_now), .ok (rule_per_ok)
    );
    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_set (
        .q_s (q_s), .c_old (m1), .c_new (ov_walk ? ov_set[9:6] : st_set[9:6]), .p (code_now), .ok (rule_set_ok)
    );

    // ---- calibration arithmetic (combinational, used in CALC)
    // X = B - round(3 T / 4) - OUT_CODES (+ T while negative), worked out in
    // cells and fine codes, (md, fd) - (3 mc / 4 cells, 3 fc / 4 codes), so
    // that CPC (an integer, off the true ratio by up to half a code) enters
    // only the quarter cells of 3 mc / 4 and the normalisation of the fine
    // code, not every cell of T: with T_lsb = mc * CPC + fc the error would
    // grow by up to mc / 2 codes.
    logic [3:0] mc, fc, ma, fa;
    logic [3:0] x_m, x_f;
    logic       x_clamp;
    logic [1:0] x_ntc;
    logic [7:0] x_est;

    // ---- state machine
    logic [3:0] cnt;          // BAND / HALF counter
    assign bs_cand = (state == S_BAND) && (cnt == 4'd8);
    logic [4:0] p0;           // period code of the chosen band, hb = 0
    logic [2:0] al_id;
    logic [1:0] al_bit;       // SAR bit under trial
    logic [3:0] al_r;         // SAR result so far
    logic [3:0] al_lo, al_hi; // the search's results run al_lo .. al_hi (0 .. 15
                              // but for the insertion preset's window)
    logic [3:0] al_w;         // edges since the trial code was set
    logic [2:0] al_votes;
    logic [3:0] al_retry;
    logic       al_probe;     // the present decision is b's saturation probe
    logic       nb_up;        // b's neighbour is m2c + 1 (else m2c - 1)
    logic [1:0] d_per;        // d aligns with input edge n + 1 + d_per
    logic       was_lor;
    logic       strobe_en_d;  // what the state machine asks of strobe_en

    // Start codes of a and c, in quarter cells, from the period in half
    // cells (T_q = 2 H + 1 quarter cells: H is a floor) and, for a, the
    // band's estimated offset A_OFF_Q (header). Each start is the coarse code
    // half a cell below the estimate, so that the search's fine code starts
    // half a cell to one and a half cells up; an estimate that is off costs
    // a coarse retry, never a wrong result.
    function automatic logic [3:0] start_code(input int q);
        int m;
        m = (q - 2) >>> 2;
        start_code = (m < 0) ? 4'd0 : ((m > 15) ? 4'd15 : 4'(m));
    endfunction
    // d's start, worked out in eighths of a fine code with the CPC c just
    // measured: the crossing with input edge n + 1 lies at
    // P = A + 1/2 - D_OFF_Q c / 4 codes (A = ma c + fa, a's result). Where
    // P lies under one cell (the strobe path is longer than the period less
    // a cell: at ss 5.0 GHz it is half a cell below code 0), the search
    // takes the crossing with edge n + 2 instead, one period up (c's result,
    // T = mc c + fc + 1/2 codes); X is a position modulo the period, so
    // either crossing serves. The start is the coarse code that puts P
    // nearest the middle of the fine range, code 7.5: m = floor((P - 7.5) / c
    // + 1/2), so that an estimate off by up to 6.5 - c / 2 codes (4.5 codes,
    // more than a cell, at c = 4) costs no retry.
    // Returns {start code, 1 when the crossing with edge n + 2 is taken}.
    function automatic logic [4:0] d_start_of(input logic [3:0] c);
        int p8, m;
        logic nxt;
        p8 = 8 * int'(ma) * int'(c) + 8 * int'(fa) + 4 - 2 * int'(D_OFF_Q[8*b +: 8]) * int'(c);
        nxt = (p8 < 8 * int'(c));
        if (nxt) p8 = p8 + 8 * int'(mc) * int'(c) + 8 * int'(fc) + 4;
        m = 0;
        if (c != 4'd0 && p8 - 60 + 4 * int'(c) > 0) m = (p8 - 60 + 4 * int'(c)) / (8 * int'(c));
        d_start_of = {(m > 15) ? 4'd15 : 4'(m), nxt};
    endfunction
    // the fine code of fine line 1 that moves b's target up to code 13
    logic [3:0] s_shift;
    assign s_shift = (fc < 4'd13) ? 4'd13 - fc : 4'd0;
    logic [3:0] a_start_h, c_start;
    always_comb begin : starts
        int t_q;
        // a_start_h: at the end of HALF, from the code being read now
        t_q       = 2 * (int'(p0) + int'(code_now)) + 1;
        a_start_h = start_code(t_q - int'(A_OFF_Q[8*b +: 8]));
        t_q       = 2 * int'(period_h) + 1;
        c_start   = start_code(t_q);
    end

    // decision of a search step: the majority of N_VOTE samples
    logic       al_dec;
    assign al_dec = ({1'b0, al_votes} + 4'(early_n)) * 2 > 4'(N_VOTE);
    // the result of the last bit of d as it is decided (calc_x reads B as
    // (m1, d_final) at that edge)
    logic [3:0] d_final;
    assign d_final = al_dec ? (al_r + 4'd1) : al_r;

    always_comb begin : calc_x
        int q3, rem3, xc, xe, est, c, nt;
        // in eighths of a fine code; each search result r stands for r + 1/2
        // (the search ends at the last code whose path was still early)
        c    = int'(cpc);
        q3   = 3 * int'(mc);
        rem3 = q3 % 4;
        xc   = int'(m1) - q3 / 4;
        xe   = 8 * int'(d_final) + 4 - (2 * rem3 * c + 6 * int'(fc) + 3) - 8 * OUT_CODES;
        nt = 0;
        for (int k = 0; k < 2; k++) begin
            est = 8 * c * xc + xe;
            if (est < 0) begin
                xc = xc + int'(mc);
                xe = xe + 8 * int'(fc) + 4;
                nt = nt + 1;
            end
        end
        // the detector's decision point: a data edge up to PD_OFF_8 after
        // the clock's still reads early, so each null stands that much late
        // and B and T_lsb both read long by it: X = B - 3 T / 4 + nt T reads
        // long by (1/4 + nt) of it, which is taken off
        xe = xe - ((2 + 8 * nt) * PD_OFF_8 + 4) / 8;
        est = (8 * c * xc + xe + 4) / 8;
        // round to whole codes, then keep the fine code inside 0..15
        xe = (xe >= 0) ? (xe + 4) / 8 : -((-xe + 3) / 8);
        for (int k = 0; k < 16; k++) begin
            if (xe < 0 && c > 0)  begin xc = xc - 1; xe = xe + c; end
            if (xe > 15 && c > 0) begin xc = xc + 1; xe = xe - c; end
        end
        // a fine code within 2 of an end moves a cell inwards (when that
        // keeps it inside 0..15), so that a drift of a few codes needs no
        // carry of the set path
        if (xe < 2 && xe + c <= 15 && xc > 0)  begin xc = xc - 1; xe = xe + c; end
        if (xe > 13 && xe - c >= 0 && xc < 15) begin xc = xc + 1; xe = xe - c; end
        x_clamp = 1'b0;
        if (xc < 0)       begin xc = 0;  xe = 0;  x_clamp = 1'b1; end
        else if (xc > 15) begin xc = 15; xe = 15; x_clamp = 1'b1; end
        if (xe < 0)       begin xe = 0;  x_clamp = 1'b1; end
        else if (xe > 15) begin xe = 15; x_clamp = 1'b1; end
        x_m   = 4'(xc);
        x_f   = 4'(xe);
        x_ntc = 2'(nt);
        x_est = (est < 0) ? 8'd0 : ((est > 255) ? 8'd255 : 8'(est));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= (TRACK_PRESET == 1) ? S_TRACK : (IP ? S_ALIGN : S_START);
            cnt          <= 4'd0;
            b            <= 3'(TP_B);
            hb           <= 1'b0;
            m1           <= 4'(TP_M1);
            f1           <= IP ? 4'(IP_BASE + IP_HALF) : 4'(TP_F1);
            m2           <= 4'(TP_M2);
            f2           <= 4'(TP_F2);
            pd_dsel      <= IP;
            pd_csel      <= 1'b0;
            strobe_en_d  <= (TRACK_PRESET == 1);
            cal_fail     <= 1'b0;
            clamp        <= 1'b0;
            rule_wait    <= 1'b0;
            cpc          <= (TRACK_PRESET != 0) ? 4'(TP_CPC) : 4'd8;
            period_h     <= IP ? 6'(TP_PH) : 6'd0;
            t_lsb        <= IP ? 8'(TP_MC * TP_CPC + TP_FC) : 8'd0;
            x_code       <= 8'd0;
            coarse_steps <= 4'd0;
            p0           <= 5'd0;
            al_id        <= IP ? AL_D : AL_A;
            al_bit       <= IP ? 2'(TP_DBITS - 1) : 2'd3;
            al_r         <= IP ? 4'(IP_BASE) : 4'd0;
            al_lo        <= IP ? 4'(IP_BASE) : 4'd0;
            al_hi        <= IP ? 4'(IP_TOP) : 4'd15;
            al_w         <= 4'd0;
            al_votes     <= 3'd0;
            al_retry     <= 4'd0;
            ma           <= IP ? 4'(TP_M2) : 4'd0;
            fa           <= IP ? 4'(TP_F2) : 4'd0;
            mc           <= IP ? 4'(TP_MC) : 4'd0;
            fc           <= IP ? 4'(TP_FC) : 4'd0;
            al_probe     <= 1'b0;
            nb_up        <= 1'b0;
            d_per        <= IP ? 2'(TP_DPER) : 2'd0;
            x_nt         <= IP ? 2'd0 : 2'(TP_NT);
            was_lor      <= 1'b0;
            bs_clear     <= 1'b1;
            bs_wr        <= 1'b0;
            bs_band      <= 3'd0;
            bs_code      <= 5'd0;
            upd          <= 1'b0;
            upd_up       <= 1'b0;
            upd_coarse   <= 1'b0;
            lock_clr     <= 1'b1;
        end else begin
            // defaults of the one-edge strobes
            bs_clear   <= 1'b0;
            bs_wr      <= 1'b0;
            upd        <= 1'b0;
            upd_coarse <= 1'b0;
            lock_clr   <= 1'b0;
            was_lor    <= lor_l;

            if (clear) begin
                state       <= S_START;
                b           <= 3'd0;
                cnt         <= 4'd0;
                strobe_en_d <= 1'b0;
                cal_fail    <= 1'b0;
                clamp       <= 1'b0;
                rule_wait   <= 1'b0;
                pd_dsel     <= 1'b0;
                pd_csel     <= 1'b0;
                bs_clear    <= 1'b1;
                lock_clr    <= 1'b1;
            end else if (ovr_en && state != S_OVR) begin
                state    <= S_OVR;
                lock_clr <= 1'b1;
            end else if (lor_l && !was_lor && state != S_TRACK && state != S_FAIL
                         && state != S_OVR) begin
                // the reference stopped during calibration: start again
                state       <= S_START;
                b           <= 3'd0;
                cnt         <= 4'd0;
                strobe_en_d <= 1'b0;
                bs_clear    <= 1'b1;
                lock_clr    <= 1'b1;
            end else begin
                case (state)
                    S_START: begin
                        // band 0 is out from reset; the sweep starts at once
                        // (the TDC runs whatever the logic does; the first
                        // read comes three edges later, when q_s is valid)
                        strobe_en_d <= 1'b0;
                        pd_dsel     <= 1'b0;
                        pd_csel     <= 1'b0;
                        hb          <= 1'b0;
                        state       <= S_BAND;
                        cnt         <= 4'd0;
                        b           <= 3'd1;
                    end

                    S_BAND: begin
                        // band k comes out at the edge where cnt = k - 2 (band 0
                        // before START's edge, band 1 at START's edge) and is
                        // read three edges later, at cnt = k + 1; bands 0..6
                        // are stored, band 7's code joins the choice as it is
                        // read (bs_cand), at cnt = 8
                        cnt <= cnt + 4'd1;
                        if (cnt < 4'd6) b <= 3'(cnt + 4'd2);
                        if (cnt >= 4'd1 && cnt <= 4'd7) begin
                            bs_wr   <= 1'b1;
                            bs_band <= 3'(cnt - 4'd1);
                            bs_code <= code_now;
                        end
                        if (cnt == 4'd8) begin
                            if (!bs_found) begin
                                state    <= S_FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state <= S_HALF;
                                cnt   <= 4'd0;
                                b     <= best_band;
                                p0    <= best_code;
                                hb    <= 1'b1;
                            end
                        end
                    end

                    S_HALF: begin
                        cnt <= cnt + 4'd1;
                        if (cnt == 4'd2) begin
                            // edge s+3 after the change: code_now reads hb = 1
                            period_h <= 6'(p0) + 6'(code_now);
                            hb       <= 1'b0;
                            state    <= S_ALIGN;
                            al_id    <= AL_A;
                            pd_dsel  <= 1'b0;
                            pd_csel  <= 1'b0;
                            m2       <= a_start_h;
                            f2       <= 4'd8;
                            al_bit   <= 2'd3;
                            al_r     <= 4'd0;
                            al_w     <= 4'd0;
                            al_lo    <= 4'd0;
                            al_hi    <= 4'd15;
                            al_votes <= 3'd0;
                            al_retry <= 4'd0;
                        end
                    end

                    S_ALIGN: begin : align
                        logic [3:0] r_new, trial, cm;
                        logic       done, sat_up, sat_dn, win_end;
                        logic [3:0] m_path;
                        al_w <= al_w + 4'd1;
                        m_path = (al_id == AL_D) ? m1 : m2;
                        if (al_w >= 4'd1 && al_w < 4'(N_VOTE)) begin
                            // a vote that is not the last one
                            al_votes <= al_votes + 3'(early_n);
                        end else if (al_w == 4'(N_VOTE) && al_probe) begin
                            // b's probe: the neighbour at fine code 0 (m2c + 1)
                            // or 15 (m2c - 1) tells at once whether its search
                            // would saturate
                            al_votes <= 3'd0;
                            al_w     <= 4'd0;
                            al_probe <= 1'b0;
                            if (nb_up ? !al_dec : al_dec) begin
                                if (mc == 4'd15) begin
                                    state <= S_FAIL; cal_fail <= 1'b1;
                                end else begin
                                    al_id <= AL_B2;
                                    m2    <= mc + 4'd1;
                                    f1    <= s_shift;
                                    f2    <= 4'd8;
                                end
                            end else begin
                                f2 <= 4'd8;
                            end
                        end else if (al_w == 4'(N_VOTE)) begin
                            // the last vote: decide this bit
                            // (a sum, not an OR: a window's base may have
                            // low bits; from base 0 the two are the same)
                            r_new = al_dec ? (al_r + (4'd1 << al_bit)) : al_r;
                            done  = (al_bit == 2'd0);
                            al_votes <= 3'd0;
                            al_w     <= 4'd0;
                            if (!done) begin
                                trial = r_new + (4'd1 << (al_bit - 2'd1));
                                al_r   <= r_new;
                                al_bit <= al_bit - 2'd1;
                                if (al_id == AL_D) f1 <= trial;
                                else               f2 <= trial;
                            end else begin
                                sat_up = (r_new == 4'd15);
                                sat_dn = (r_new == 4'd0);
                                // a window's end that is not a code's end
                                win_end = (r_new == al_hi && al_hi != 4'd15)
                                       || (r_new == al_lo && al_lo != 4'd0);
                                if (al_id == AL_D) f1 <= r_new;
                                else               f2 <= r_new;
                                al_r   <= 4'd0;
                                al_bit <= 2'd3;
                                al_lo  <= 4'd0;
                                al_hi  <= 4'd15;
                                if (win_end) begin
                                    // the crossing may lie outside the window:
                                    // the whole search at the same coarse code
                                    if (al_retry == 4'(MAX_RETRY)) begin
                                        state    <= S_FAIL;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        al_retry <= al_retry + 4'd1;
                                        if (al_id == AL_D) f1 <= 4'd8;
                                        else               f2 <= 4'd8;
                                    end
                                end else if ((sat_up || sat_dn) && (al_id == AL_A || al_id == AL_C || al_id == AL_D)) begin
                                    // coarse retry; d at a coarse end moves by a
                                    // period (mc cells) to the crossing with the
                                    // next or the previous input edge
                                    if (al_retry == 4'(MAX_RETRY)
                                        || (al_id != AL_D && sat_up && m_path == 4'd15)
                                        || (al_id != AL_D && sat_dn && m_path == 4'd0)
                                        || (al_id == AL_D && sat_up && m1 == 4'd15 && d_per == 2'd0)
                                        || (al_id == AL_D && sat_dn && m1 == 4'd0 && d_per == 2'd3)) begin
                                        state    <= S_FAIL;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        al_retry <= al_retry + 4'd1;
                                        if (al_id == AL_D) begin
                                            if (sat_up && m1 == 4'd15) begin
                                                m1 <= 4'd15 - mc; d_per <= d_per - 2'd1;
                                            end else if (sat_dn && m1 == 4'd0) begin
                                                m1 <= mc - 4'd1;  d_per <= d_per + 2'd1;
                                            end else begin
                                                m1 <= sat_up ? m1 + 4'd1 : m1 - 4'd1;
                                            end
                                            f1 <= 4'd8;
                                        end else begin
                                            m2 <= sat_up ? m2 + 4'd1 : m2 - 4'd1;
                                            f2 <= 4'd8;
                                        end
                                    end
                                end else begin
                                    al_retry <= 4'd0;
                                    case (al_id)
                                        AL_A: begin
                                            ma <= m2; fa <= r_new;
                                            // next: c
                                            al_id   <= AL_C;
                                            pd_csel <= 1'b1;
                                            m1      <= 4'd0;
                                            f1      <= 4'd0;
                                            m2      <= c_start;
                                            f2      <= 4'd8;
                                        end
                                        AL_C: begin
                                            mc <= m2; fc <= r_new;
                                            if (r_new >= 4'd8 && m2 != 4'd15) begin
                                                al_id <= AL_B1; m2 <= m2 + 4'd1; f2 <= 4'd0;
                                                nb_up <= 1'b1; al_probe <= 1'b1;
                                            end else if (r_new < 4'd8 && m2 != 4'd0) begin
                                                al_id <= AL_B1; m2 <= m2 - 4'd1; f2 <= 4'd15;
                                                nb_up <= 1'b0; al_probe <= 1'b1;
                                            end else if (m2 != 4'd15) begin
                                                al_id <= AL_B2; m2 <= m2 + 4'd1; f2 <= 4'd8;
                                                f1    <= (r_new < 4'd13) ? 4'd13 - r_new : 4'd0;
                                            end else begin
                                                state <= S_FAIL; cal_fail <= 1'b1;
                                            end
                                        end
                                        AL_B1, AL_B2: begin
                                            // (b's neighbour was probed: its 0 or 15 is a result)
                                            if (al_id == AL_B2 && (r_new == 4'd15 || r_new == 4'd0)) begin
                                                state <= S_FAIL; cal_fail <= 1'b1;
                                            end else begin
                                                if (al_id == AL_B1) cm = nb_up ? fc - r_new : r_new - fc;
                                                else                cm = fc + s_shift - r_new;
                                                cpc     <= cm;
                                                t_lsb   <= {4'd0, mc} * {4'd0, cm} + {4'd0, fc};
                                                // next: d, from the measured CPC
                                                al_id   <= AL_D;
                                                pd_dsel <= 1'b1;
                                                pd_csel <= 1'b0;
                                                m2      <= ma;
                                                f2      <= fa;
                                                {m1, d_per[0]} <= d_start_of(cm);
                                                d_per[1] <= 1'b0;
                                                f1      <= 4'd8;
                                            end
                                        end
                                        default: begin
                                            // AL_D: B found; CALC (e) at once,
                                            // from calc_x's bypass of (m1, r_new)
                                            pd_dsel <= 1'b0;
                                            pd_csel <= 1'b0;
                                            if (cpc < 4'(CPC_MIN) || (CPC_MAX < 15 && cpc > 4'(CPC_MAX)) || t_lsb == 8'd0) begin
                                                state    <= S_FAIL;
                                                cal_fail <= 1'b1;
                                            end else begin
                                                x_code  <= x_est;
                                                m1      <= x_m;
                                                f1      <= x_f;
                                                if (x_clamp) clamp <= 1'b1;
                                                m2      <= ma;
                                                f2      <= fa;
                                                // the period path starts from a; a fine code
                                                // within 2 of an end moves a cell inwards, so
                                                // that a drift of a few codes needs no coarse
                                                // step (tracking settles on the moved codes)
                                                if (fa < 4'd2 && ma != 4'd0 && 5'(fa) + 5'(cpc) <= 5'd15) begin
                                                    m2 <= ma - 4'd1; f2 <= fa + cpc;
                                                end else if (fa > 4'd13 && ma != 4'd15 && fa >= cpc) begin
                                                    m2 <= ma + 4'd1; f2 <= fa - cpc;
                                                end
                                                // X = B - 3 T / 4 + nt T with B = (1 + d_per) T
                                                // less the insertion: its drift factor is
                                                // nt + d_per + 1/4 (saturating at 3 + 1/4)
                                                x_nt     <= (3'(x_ntc) + 3'(d_per) > 3'd3) ? 2'd3 : 2'(x_ntc + d_per);
                                                if (freq_ok_s) begin
                                                    state       <= S_TRACK;
                                                    strobe_en_d <= 1'b1;
                                                    lock_clr    <= 1'b1;
                                                end else if (freq_bad_l) begin
                                                    state    <= S_FAIL;
                                                    cal_fail <= 1'b1;
                                                end else begin
                                                    state <= S_FREQ;
                                                end
                                            end
                                        end
                                    endcase
                                end
                            end
                        end
                    end

                    S_FREQ: begin
                        if (freq_ok_s) begin
                            state       <= S_TRACK;
                            strobe_en_d <= 1'b1;
                            lock_clr    <= 1'b1;
                        end else if (freq_bad_l) begin
                            state    <= S_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    S_TRACK: begin : track
                        logic crs_p, clp_p, held_p;
                        strobe_en_d <= 1'b1;
                        if (lor_l && !was_lor) lock_clr <= 1'b1;
                        // period path
                        crs_p  = st_per[1];
                        clp_p  = st_per[0];
                        held_p = crs_p && !rule_per_ok;
                        if (!held_p) begin
                            m2 <= st_per[9:6];
                            f2 <= st_per[5:2];
                            if (crs_p && coarse_steps != 4'd15) coarse_steps <= coarse_steps + 4'd1;
                        end
                        if (held_p) rule_wait <= 1'b1;
                        if (clp_p)  clamp     <= 1'b1;
                        upd        <= 1'b1;
                        upd_up     <= early_n;
                        upd_coarse <= crs_p || clp_p || held_p;
                        // set path: the follower's step (u_follower counts
                        // it in x_off through set_stepped)
                        if (set_want) begin
                            if (st_set[0]) begin
                                clamp <= 1'b1;
                            end else if (st_set[1] && !rule_set_ok) begin
                                rule_wait <= 1'b1;
                            end else begin
                                m1    <= st_set[9:6];
                                f1    <= st_set[5:2];
                                x_code <= set_up ? x_code + 8'd1 : x_code - 8'd1;
                            end
                        end
                    end

                    S_OVR: begin
                        if (ovr_en && (m2 != ovr_m2 || f2 != ovr_f2)) begin
                            if (ov_per[1] && !rule_per_ok) rule_wait <= 1'b1;
                            else begin m2 <= ov_per[9:6]; f2 <= ov_per[5:2]; end
                        end
                        if (ovr_en && (m1 != ovr_m1 || f1 != ovr_f1)) begin
                            if (ov_set[1] && !rule_set_ok) rule_wait <= 1'b1;
                            else begin m1 <= ov_set[9:6]; f1 <= ov_set[5:2]; end
                        end
                        b           <= ovr_b;
                        hb          <= ovr_hb;
                        pd_dsel     <= 1'b0;
                        pd_csel     <= 1'b0;
                        strobe_en_d <= 1'b1;
                        if (!ovr_en) begin
                            // park the strobe first, with the codes held;
                            // band 0 for the new sweep only once strobe_en
                            // (a flop behind strobe_en_d) has fallen
                            strobe_en_d <= 1'b0;
                            b           <= b;
                            hb          <= hb;
                            if (!strobe_en) begin
                                state    <= S_START;
                                b        <= 3'd0;
                                bs_clear <= 1'b1;
                            end
                        end
                    end

                    default: begin
                        // S_FAIL
                        strobe_en_d <= 1'b0;
                        cal_fail    <= 1'b1;
                        pd_dsel     <= 1'b0;
                        pd_csel     <= 1'b0;
                    end
                endcase
            end
        end
    end

    // ---- the park gate's enable: a flop of its own, cleared at once by
    // strobe_clr_n (reset, or lor while clk_log is stopped)
    always_ff @(posedge clk or negedge strobe_clr_n) begin
        if (!strobe_clr_n) strobe_en <= 1'b0;
        else               strobe_en <= strobe_en_d && !force_park && !clear && (state != S_FAIL);
    end

endmodule

`default_nettype wire
