`timescale 1ps/1ps
`default_nettype none

// sequencer: cold start of the Loquart logic (calibration with the strobe
// parked, then tracking), the loss-of-reference relock and the register
// overrides. Every code leaves it from a flop that changes only at a clk
// (clk_log) rising edge (decision D1 of docs/design.md); the coarse codes
// also leave Gray-coded from flops of their own (m1g, m2g, coded before the
// flop, decision D2).
//
// Units (one a file, each with its equation in its header): step_cand (both
// candidates of a tracking step and their rules), calc_x (the set position
// X), d_start (CPC, T_lsb and d's start), set_follower, band_search,
// mux_rule (inside step_cand). The next state of each concern in a unit of
// its own, combinational, built in both copies of g_nx: seq_band (START,
// BAND and HALF: the band search), seq_align (ALIGN: the alignments a, c, b
// and d and their retries), seq_track (TRACK: the period path's update, its
// coarse steps and the set path's take of the follower); seq_pkg holds the
// state codes and st_t. This module keeps the state machine: the flops, the
// clear, override and loss-of-reference branches, X's take, FREQ, FAIL and
// OVR.
//
// Timing structure (docs/design.md, Logic timing estimate). The detector's
// sample only selects: the next state is worked out twice from the present
// flops, for a sample of 0 and of 1 (g_nx), and the sample picks one with
// an and-or at the flops' inputs. The long arithmetic runs in pipelines of
// registered stages, one logic clock each, whose answers are taken where
// they were taken from the multicycle copies before (calc_x: three edges
// after the copy, d_start: two); the follower is a pipeline.
//
// Order (state codes in brackets, as the status register shows them; 4 is
// not used)
//   [0] START  one edge after reset (band 0 is out from reset).
//   [1] BAND   period encode of every band (hb = 0) and band_search's
//              choice; none: cal_fail (seq_band.sv, its header)
//   [2] HALF   the chosen band once more with hb = 1: the period in half
//              cells H = P0 + P1 (seq_band.sv)
//   [3] ALIGN  phase-detector alignments a, c, b and d, each a fine binary
//              search, their start codes and their retries (seq_align.sv,
//              its header)
//        e) one edge after the edge that ends d (calc_x.sv, for both
//           results of d's last bit, from a copy taken where that bit's
//           trial is set: a pipeline, three logic clocks after it), the
//           strobe enabled with X; tracking of the period path starts at
//           the edge that ends d: X = B - round(3 T / 4) - OUT_CODES, plus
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
//              answered at the end of d: out of range: cal_fail; no answer
//              within FREQ_TMO logic clocks (clk_hk absent: the check
//              cannot run): cal_fail.
//   [6] TRACK  strobe_en = 1 once X is in the set path; one bang-bang
//              update of the period path a clk edge, its coarse steps under
//              the multiplexer timing rule, and the set path following
//              decimated (set_follower) (seq_track.sv, its header: the loop
//              delay and the follower's rule).
//   [7] FAIL   cal_fail = 1, strobe parked; left only by reset or soft reset.
//   [8] OVR    the register overrides drive the codes; no tracking. Each
//              path walks from its present code to the override's one step
//              an edge, as tracking steps (a fine code, or a coarse step with
//              the carry of step_cand), each select change only when the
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
//               bench's block measurements (its delays.tcl at the typical,
//               slow and fast corners of signoff/loquart.limits.toml in the
//               .ci/run of commit ae0d2b6, the fine line of six loaded nodes,
//               rising edges) give them within 1.7 quarter cells of each
//               other: A 23.7..25.2 in band 0 to 13.3..14.2 in band 7, D
//               22.4..23.6 to 10.2..10.9. The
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
//   FREQ_TMO    logic clocks in FREQ without an answer of the frequency
//               check before cal_fail, 8..255 (64: 102 ns at 5.0 GHz, 171 ns
//               at 3.0 GHz, against a check that answers within a few
//               housekeeping cycles of clk_log's start while clk_hk runs;
//               the 512-cycle lock time is 64 logic clocks in all)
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
//               TP_XOFF (register 7), and with TP_Q other than 0 the rule's
//               copy of the TDC word (q_r, code_r, start_r) at TP_Q, TP_QCODE and
//               the index of TP_Q's lowest 1 (the start of its first run of
//               ones, for a word without bubbles) and
//               the follower's first stage filled (set_follower, TP_FILL;
//               0 and 0: cleared as shipped; loquart_ctrl's Q_PRESET), so that the set path follows from there: the start of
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
//   clk, rst_n      input   clk_log and its synchronised reset (the state
//                           machine's branch of the reset tree)
//   rst_u_n, rst_e_n, rst_c_n, rst_b_n  input  the same reset on branches of
//                           their own: the follower; early_n, early_p and early_s;
//                           calc_x and d_start; band_search, q_r and code_r
//   clear           input   soft reset (synchronous)
//   q_s, code_now, start_now  input  period_encode
//   lph             input   the landing phase in force (lph_ctrl), for the
//                           multiplexer rule of each step
//   lph_pend        input   1: lph takes the other phase at this edge
//                           (lph_ctrl, from flops): each step must then keep
//                           the rule in both phases (step_cand)
//   early           input   phase detector output (sampled at clk's fall and rise)
//   lor_l           input   lor through two clk flops
//   locked          input   lock flag (lock_detect): the first lock takes A_cal
//   strobe_clr_n    input   asynchronous clear of strobe_en (lor, see top)
//   freq_ok_l, freq_bad_l input  the frequency check's verdict (lock_detect's clk_log flops)
//   force_park, ovr_en, ovr_*  input  register controls (regs)
//   b, hb, m1, f1, m2, f2 output codes (binary)
//   m1g, m2g             output  m1 and m2 Gray-coded, flops of their own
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
    parameter logic [63:0] A_OFF_Q = 64'h0E0F_0F11_1114_1518,
    parameter logic [63:0] D_OFF_Q = 64'h0B0C_0D0E_0F12_1317,
    parameter int OUT_CODES  = 0,
    parameter int PD_OFF_8   = 3,
    parameter int CPC_MIN    = 3,
    parameter int CPC_MAX    = 15,
    parameter int MAX_RETRY  = 8,
    parameter int LAND_CELLS = 2,
    parameter int MIN_CELLS  = 8,
    parameter int FREQ_TMO   = 64,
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
    parameter logic [15:0] TP_Q = 16'd0,
    parameter int TP_QCODE   = 0,
    parameter int TP_MC      = 0,
    parameter int TP_FC      = 8,
    parameter int TP_PH      = 0,
    parameter int TP_DPER    = 0,
    parameter int TP_DBITS   = 4
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        rst_u_n,
    input  wire        rst_e_n,
    input  wire        rst_c_n,
    input  wire        rst_b_n,
    input  wire        clear,
    input  wire [15:0] q_s,
    input  wire  [4:0] code_now,
    input  wire  [3:0] start_now,
    input  wire        lph,
    input  wire        lph_pend,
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
    output logic [3:0] m1g,
    output logic [3:0] m2g,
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
    import seq_pkg::*;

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
        if (FREQ_TMO < 8 || FREQ_TMO > 255) begin : g_bad_tmo
            $error("sequencer: FREQ_TMO must lie in 8..255, got %0d", FREQ_TMO);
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
    // logic clocks from the edge that ends d to the edge that takes X
    // (calc_x: its pipeline's last stage)
    localparam int X_CYCLES = 1;
    // the frequency check: answered at reset in the insertion preset
    logic freq_ok_s;
    assign freq_ok_s = freq_ok_l || IP;
    // the state codes (S_*) and alignments (AL_*): seq_pkg

    // ---- the detector's output into clk_log (decision D5 and docs/design.md,
    // The crossing of early). Tracking: early_p takes early at clk's rise,
    // early_s takes early_p at the next fall, half a logic clock later with
    // nothing between them, and only early_s reaches the update's select at
    // the rise after it: two flops for every tracking use, and a loop delay
    // of two updates (a code set at rise e lands after the fall e + 0.5; its
    // first decision is at the latest the one three input cycles after that
    // fall, so early_p at rise e + 1, four input cycles after it, holds a
    // decision on that code, and the update at rise e + 2 uses it). The
    // alignments' searches take early_n, early at clk's fall, at the next
    // rise, where it only selects between next states worked out ahead
    // (below), so that it has half a period less a select to resolve: d's
    // strobe path can put its first decision on a new code four input
    // cycles after the fall at 5.0 GHz, which a sample at the rise would
    // race. Their reset (rst_e_n) is a branch of its own of the reset tree
    // (loquart_ctrl), so that the release at a rising edge reaches these
    // flops through a short net.
    logic early_n, early_p, early_s;
    always_ff @(negedge clk or negedge rst_e_n) begin
        if (!rst_e_n) begin
            early_n <= 1'b0;
            early_s <= 1'b0;
        end else begin
            early_n <= early;
            early_s <= early_p;
        end
    end
    always_ff @(posedge clk or negedge rst_e_n) begin
        if (!rst_e_n) early_p <= 1'b0;
        else          early_p <= early;
    end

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
        .rst_n     (rst_b_n),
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

    // ---- tracking candidates (combinational from flops): both steps of
    // each path and their rules, so that the detector's sample only selects
    // The rule reads the TDC word and its period code one edge older (q_r,
    // code_r: flops of q_s and code_now), so that its index arithmetic and
    // tap selection start from flops, not behind the bubble filter and the
    // run search of period_encode; the word is quasi-static (it moves only
    // with the period or the band), so one logic clock of age changes
    // nothing it shows.
    // start_r, the start of the word's first run of ones, is the image of
    // the falling edge that a landing on the fall (lph = 1) counts from;
    // a track preset starts it at TP_Q's lowest 1.
    function automatic logic [3:0] first_one(input logic [15:0] v);
        logic [3:0] r;
        r = 4'd0;
        for (int k = 15; k >= 0; k--) if (v[k]) r = 4'(k);
        return r;
    endfunction
    localparam logic [3:0] TP_QSTART = first_one(TP_Q);
    logic [15:0] q_r;
    logic [4:0]  code_r;
    logic [3:0]  start_r;
    always_ff @(posedge clk or negedge rst_b_n) begin
        if (!rst_b_n) begin
            q_r     <= TP_Q;
            code_r  <= 5'(TP_QCODE);
            start_r <= TP_QSTART;
        end else begin
            q_r     <= q_s;
            code_r  <= code_now;
            start_r <= start_now;
        end
    end
    logic [9:0] per_up, per_dn, set_up_c, set_dn_c, st_set;
    logic       per_ok_up, per_ok_dn, set_ok_up, set_ok_dn, rule_set_ok;
    step_cand #(.LAND_CELLS(LAND_CELLS)) u_per_cand (
        .m (m2), .f (f2), .c (cpc), .q_s (q_r), .p (code_r), .s (start_r), .lph (lph), .lph_pend (lph_pend),
        .st_up (per_up), .st_dn (per_dn), .ok_up (per_ok_up), .ok_dn (per_ok_dn)
    );
    step_cand #(.LAND_CELLS(LAND_CELLS)) u_set_cand (
        .m (m1), .f (f1), .c (cpc), .q_s (q_r), .p (code_r), .s (start_r), .lph (lph), .lph_pend (lph_pend),
        .st_up (set_up_c), .st_dn (set_dn_c), .ok_up (set_ok_up), .ok_dn (set_ok_dn)
    );

    // ---- the set path follower (set_follower.sv, its equation and
    // pipeline in its header): a running sum of the last 16 A against the
    // same sum at the first lock, scaled by (nt + d_per + 1/4), asks for a
    // step of the set path when it leaves a band of a whole code around the
    // steps made (x_off). An edge of TRACK is an update (the clear and
    // override branches come first); the follower rests at every other edge.
    logic [7:0] a_now;                  // A of the period path's present codes
    logic [7:0] a_r;                    // a_now one edge later, a flop
    assign a_now = 8'(m2 * cpc) + 8'(f2);
    logic       x_ready;                // X is in the set path's codes
    logic       set_want, set_up, set_stepped, trk_upd;
    assign trk_upd = (state == S_TRACK) && !clear && !ovr_en;
    assign st_set      = set_up ? set_up_c : set_dn_c;
    assign rule_set_ok = set_up ? set_ok_up : set_ok_dn;
    // the override's walk: one step of each path towards its override code
    // (S_OVR), from the same candidates
    logic       ov_up_p, ov_up_s, ov_set_ok;
    logic [9:0] ov_set;
    assign ov_up_p   = (m2 < ovr_m2) || (m2 == ovr_m2 && f2 < ovr_f2);
    assign ov_up_s   = (m1 < ovr_m1) || (m1 == ovr_m1 && f1 < ovr_f1);
    assign ov_set    = ov_up_s ? set_up_c : set_dn_c;
    assign ov_set_ok = ov_up_s ? set_ok_up : set_ok_dn;
    // each walk's step, its codes and whether the rule holds it (sliced here,
    // outside the next state's process)
    logic [9:0] ov_per;
    logic       ov_per_ok, ov_per_held, ov_set_held;
    logic [3:0] ov_per_m, ov_per_f, ov_set_m, ov_set_f;
    assign ov_per      = ov_up_p ? per_up : per_dn;
    assign ov_per_ok   = ov_up_p ? per_ok_up : per_ok_dn;
    assign ov_per_held = ov_per[1] && !ov_per_ok;
    assign ov_per_m    = ov_per[9:6];
    assign ov_per_f    = ov_per[5:2];
    assign ov_set_held = ov_set[1] && !ov_set_ok;
    assign ov_set_m    = ov_set[9:6];
    assign ov_set_f    = ov_set[5:2];
    // (a walk to a code inside 0..15 never clamps)
    wire unused_ov = &{1'b0, ov_set[0], ov_per[0]};
    // the asked step is made unless clamped or held by the rule (TRACK below)
    assign set_stepped = trk_upd && set_want && x_ready && !st_set[0] && !(st_set[1] && !rule_set_ok);
    set_follower #(
        .TRACK_PRESET (TRACK_PRESET),
        .TP_A         (TP_A),
        .TP_ACAL8     (TP_A8),
        .TP_XOFF      (TP_XOFF),
        .TP_FILL      ((TP_Q != 16'd0) ? 1 : 0)
    ) u_follower (
        .clk      (clk),
        .rst_n    (rst_u_n),
        .trk      (trk_upd),
        .a_now    (a_r),
        .locked   (locked),
        .n        (x_nt),
        .stepped  (set_stepped),
        .want     (set_want),
        .up       (set_up),
        .a_cal8   (a_cal8),
        .a_cal_ok (a_cal_ok),
        .x_off    (x_off)
    );

    // ---- state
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
    logic [3:0] mc, fc, ma, fa;
    logic       was_lor;
    logic       strobe_en_d;  // what the state machine asks of strobe_en
    logic [1:0] x_cnt;        // edges until X is taken (calc_x)
    logic [7:0] frq_n;        // logic clocks waited in FREQ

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

    // ---- the decision of a search step: the majority of N_VOTE samples,
    // the last of them early_n (al_dec), for the units loaded at a decision
    logic       al_dec0, al_dec1, al_dec;
    assign al_dec0 = ({1'b0, al_votes} * 2) > 4'(N_VOTE);
    assign al_dec1 = (({1'b0, al_votes} + 4'd1) * 2) > 4'(N_VOTE);
    assign al_dec  = early_n ? al_dec1 : al_dec0;
    logic       dec_edge;     // this edge decides a bit of a search
    assign dec_edge = (state == S_ALIGN) && !clear && !ovr_en && !(lor_l && !was_lor)
                      && (al_w == 4'(N_VOTE)) && !al_probe;

    // d's start for both results of b (d_start.sv: a pipeline of registered
    // stages, its answers copied where b decides its second-last bit, for
    // r = al_r or al_r + 2 by that decision, and taken where it decides the
    // last)
    logic [3:0] ds_cm0, ds_cm1;
    logic [7:0] ds_tl0, ds_tl1;
    logic [4:0] ds_st0, ds_st1;
    d_start #(.D_OFF_Q(D_OFF_Q)) u_d_start (
        .clk   (clk),
        .rst_n (rst_c_n),
        .load  (dec_edge && (al_id == AL_B1 || al_id == AL_B2) && al_bit == 2'd1),
        .r_base(al_r),
        .r_up  (al_dec),
        .b2    (al_id == AL_B2),
        .nb_up (nb_up),
        .s     (s_shift),
        .band  (b),
        .ma    (ma),
        .fa    (fa),
        .mc    (mc),
        .fc    (fc),
        .cm0   (ds_cm0),
        .cm1   (ds_cm1),
        .tl0   (ds_tl0),
        .tl1   (ds_tl1),
        .ds0   (ds_st0),
        .ds1   (ds_st1)
    );

    // the set position X (calc_x.sv: a pipeline of registered stages) for
    // both results of d's last bit, r and r + 1: r is copied at the edge
    // that sets the last bit's trial (B = (m1, r or r + 1)), two edges
    // (1 + N_VOTE) before the decision, and the codes take the X that the
    // decision chose (x_sel) one edge after it, three edges after the copy.
    // The insertion preset's window of one bit has its trial from reset:
    // the inputs' reset values.
    logic       x_load;
    logic [3:0] d_final;      // d's result as its last bit is decided (the bench's trace)
    assign d_final = al_dec ? al_r + 4'd1 : al_r;
    wire unused_dfinal = &{1'b0, d_final};
    logic [3:0] x_m, x_f;
    logic       x_clamp;
    logic [1:0] x_ntc;
    logic [7:0] x_est;
    logic       x_sel;        // d's last decision (which X), a flop

    // ---- next state. Every register the state machine writes is a field of
    // st_t (seq_pkg, its comment): the next state is worked out twice from
    // the present flops, for a detector sample of 0 and of 1 (g_nx[0],
    // g_nx[1]), and the sample selects.
    st_t cur, nx;
    assign cur = {state, cnt, b, hb, m1, f1, m2, f2,
                  pd_dsel, pd_csel, strobe_en_d, cal_fail, clamp, rule_wait,
                  cpc, period_h, t_lsb, x_code, coarse_steps, p0, al_id, al_bit,
                  al_r, al_lo, al_hi, al_w, al_votes, al_retry, ma, fa, mc, fc,
                  al_probe, nb_up, d_per, x_nt, was_lor, bs_clear, bs_wr, bs_band, bs_code,
                  upd, upd_up, upd_coarse, lock_clr, x_cnt, x_sel, x_ready, frq_n};

    for (genvar k = 0; k < 2; k++) begin : g_nx
        st_t n_pre;                          // the defaults and X's take
        st_t n_band, n_align, n_track, n;
        always_comb begin : pre
            n_pre = cur;
            // defaults of the one-edge strobes
            n_pre.bs_clear   = 1'b0;
            n_pre.bs_wr      = 1'b0;
            n_pre.upd        = 1'b0;
            n_pre.upd_coarse = 1'b0;
            n_pre.lock_clr   = 1'b0;
            n_pre.was_lor    = lor_l;

            // X taken X_CYCLES edges after d ended (calc_x, the result of
            // its last decision x_sel), in whatever state followed d (FREQ
            // or TRACK); the strobe is released then
            if (x_cnt != 2'd0) begin
                n_pre.x_cnt = x_cnt - 2'd1;
                if (x_cnt == 2'd1) begin
                    n_pre.x_code  = x_est;
                    n_pre.m1      = x_m;
                    n_pre.f1      = x_f;
                    if (x_clamp) n_pre.clamp = 1'b1;
                    // X = B - 3 T / 4 + nt T with B = (1 + d_per) T less the
                    // insertion: its drift factor is nt + d_per + 1/4
                    // (saturating at 3 + 1/4)
                    n_pre.x_nt    = (3'(x_ntc) + 3'(d_per) > 3'd3) ? 2'd3 : 2'(x_ntc + d_per);
                    n_pre.x_ready = 1'b1;
                end
            end
        end

        seq_band u_band (
            .state     (state),
            .cnt       (cnt),
            .p0        (p0),
            .code_now  (code_now),
            .bs_found  (bs_found),
            .best_band (best_band),
            .best_code (best_code),
            .a_start_h (a_start_h),
            .n_in      (n_pre),
            .n         (n_band)
        );
        seq_align #(
            .N_VOTE    (N_VOTE),
            .CPC_MIN   (CPC_MIN),
            .CPC_MAX   (CPC_MAX),
            .MAX_RETRY (MAX_RETRY),
            .X_CYCLES  (X_CYCLES)
        ) u_align (
            .smp        (k == 1),
            .al_dec0    (al_dec0),
            .al_dec1    (al_dec1),
            .al_w       (al_w),
            .al_votes   (al_votes),
            .al_id      (al_id),
            .al_bit     (al_bit),
            .al_r       (al_r),
            .al_lo      (al_lo),
            .al_hi      (al_hi),
            .al_retry   (al_retry),
            .al_probe   (al_probe),
            .nb_up      (nb_up),
            .m1         (m1),
            .m2         (m2),
            .ma         (ma),
            .fa         (fa),
            .mc         (mc),
            .d_per      (d_per),
            .cpc        (cpc),
            .t_lsb      (t_lsb),
            .s_shift    (s_shift),
            .c_start    (c_start),
            .ds_cm0     (ds_cm0),
            .ds_cm1     (ds_cm1),
            .ds_tl0     (ds_tl0),
            .ds_tl1     (ds_tl1),
            .ds_st0     (ds_st0),
            .ds_st1     (ds_st1),
            .freq_ok_s  (freq_ok_s),
            .freq_bad_l (freq_bad_l),
            .n_in       (n_pre),
            .n          (n_align)
        );
        seq_track u_track (
            .smp          (k == 1),
            .lor_l        (lor_l),
            .was_lor      (was_lor),
            .per_up       (per_up),
            .per_dn       (per_dn),
            .per_ok_up    (per_ok_up),
            .per_ok_dn    (per_ok_dn),
            .coarse_steps (coarse_steps),
            .set_want     (set_want),
            .set_up       (set_up),
            .x_ready      (x_ready),
            .st_set       (st_set),
            .rule_set_ok  (rule_set_ok),
            .x_code       (x_code),
            .n_in         (n_pre),
            .n            (n_track)
        );

        always_comb begin : next
            n = n_pre;
            if (clear) begin
                n.state       = S_START;
                n.b           = 3'd0;
                n.cnt         = 4'd0;
                n.strobe_en_d = 1'b0;
                n.cal_fail    = 1'b0;
                n.clamp       = 1'b0;
                n.rule_wait   = 1'b0;
                n.pd_dsel     = 1'b0;
                n.pd_csel     = 1'b0;
                n.bs_clear    = 1'b1;
                n.lock_clr    = 1'b1;
                n.x_cnt       = 2'd0;
                n.x_ready     = 1'b0;
            end else if (ovr_en && state != S_OVR) begin
                n.state    = S_OVR;
                n.lock_clr = 1'b1;
                n.x_cnt    = 2'd0;
            end else if (lor_l && !was_lor && state != S_TRACK && state != S_FAIL
                         && state != S_OVR) begin
                // the reference stopped during calibration: start again
                n.state       = S_START;
                n.b           = 3'd0;
                n.cnt         = 4'd0;
                n.strobe_en_d = 1'b0;
                n.bs_clear    = 1'b1;
                n.lock_clr    = 1'b1;
                n.x_cnt       = 2'd0;
                n.x_ready     = 1'b0;
            end else begin
                case (state)
                    S_START, S_BAND, S_HALF: n = n_band;

                    S_ALIGN: n = n_align;

                    S_FREQ: begin
                        // waiting for the frequency check; with no answer in
                        // FREQ_TMO logic clocks (clk_hk absent: the check
                        // cannot run) the calibration fails
                        n.frq_n = frq_n + 8'd1;
                        if (freq_ok_s) begin
                            n.state    = S_TRACK;
                            n.lock_clr = 1'b1;
                        end else if (freq_bad_l || frq_n == 8'(FREQ_TMO - 1)) begin
                            n.state    = S_FAIL;
                            n.cal_fail = 1'b1;
                        end
                    end

                    S_TRACK: n = n_track;

                    S_OVR: begin
                        // the override's walk: one step of each path towards
                        // its override code an edge, under the multiplexer
                        // rule (step_cand's candidates)
                        if (ovr_en && (m2 != ovr_m2 || f2 != ovr_f2)) begin
                            if (ov_per_held) n.rule_wait = 1'b1;
                            else begin n.m2 = ov_per_m; n.f2 = ov_per_f; end
                        end
                        if (ovr_en && (m1 != ovr_m1 || f1 != ovr_f1)) begin
                            if (ov_set_held) n.rule_wait = 1'b1;
                            else begin n.m1 = ov_set_m; n.f1 = ov_set_f; end
                        end
                        n.b           = ovr_b;
                        n.hb          = ovr_hb;
                        n.pd_dsel     = 1'b0;
                        n.pd_csel     = 1'b0;
                        n.strobe_en_d = 1'b1;
                        if (!ovr_en) begin
                            // park the strobe first, with the codes held;
                            // band 0 for the new sweep only once strobe_en
                            // (a flop behind strobe_en_d) has fallen
                            n.strobe_en_d = 1'b0;
                            n.b           = b;
                            n.hb          = hb;
                            if (!strobe_en) begin
                                n.state    = S_START;
                                n.b        = 3'd0;
                                n.bs_clear = 1'b1;
                            end
                        end
                    end

                    default: begin
                        // S_FAIL
                        n.strobe_en_d = 1'b0;
                        n.cal_fail    = 1'b1;
                        n.pd_dsel     = 1'b0;
                        n.pd_csel     = 1'b0;
                    end
                endcase
            end
        end
    end

    // the sample that selects: early_n in the alignments, early_s (early_p
    // through a falling-edge flop) otherwise.
    // The select is written as and-or, not as a multiplexer, so that
    // synthesis does not share the two next states' arithmetic behind a
    // multiplexer on its inputs (resource sharing would put the sample in
    // front of that arithmetic instead of after it).
    logic smp_sel;
    assign smp_sel = (state == S_ALIGN) ? early_n : early_s;
    assign nx = ({$bits(st_t){smp_sel}} & g_nx[1].n) | ({$bits(st_t){~smp_sel}} & g_nx[0].n);
    // the edge that sets the trial of d's last bit (calc_x's copies): the
    // decision of its second-last bit, r1 its result (m1 does not change
    // there)
    logic [3:0] r1;
    assign x_load = dec_edge && (al_id == AL_D) && (al_bit == 2'd1);
    assign r1     = al_dec ? al_r + 4'd2 : al_r;
    calc_x #(
        .OUT_CODES (OUT_CODES),
        .PD_OFF_8  (PD_OFF_8),
        .R_M1      (IP ? TP_M1 : 0),
        .R_F1      (IP ? IP_BASE : 0),
        .R_C       (IP ? TP_CPC : 0),
        .R_MC      (IP ? TP_MC : 0),
        .R_FC      (IP ? TP_FC : 0)
    ) u_calc_x (
        .clk     (clk),
        .rst_n   (rst_c_n),
        .load    (x_load),
        .m1_b    (m1),
        .f1_b    (r1),
        .cpc     (cpc),
        .mc      (mc),
        .fc      (fc),
        .sel     (x_sel),
        .x_m     (x_m),
        .x_f     (x_f),
        .x_clamp (x_clamp),
        .x_ntc   (x_ntc),
        .x_est   (x_est)
    );

    function automatic logic [3:0] gray4(input logic [3:0] v);
        return v ^ (v >> 1);
    endfunction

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
            m1g          <= gray4(4'(TP_M1));
            m2g          <= gray4(4'(TP_M2));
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
            x_cnt        <= 2'd0;
            x_sel        <= 1'b0;
            x_ready      <= (TRACK_PRESET == 1);
            frq_n        <= 8'd0;
            a_r          <= (TRACK_PRESET == 1) ? 8'(TP_A) : 8'd0;
        end else begin
            {state, cnt, b, hb, m1, f1, m2, f2,
             pd_dsel, pd_csel, strobe_en_d, cal_fail, clamp, rule_wait,
             cpc, period_h, t_lsb, x_code, coarse_steps, p0, al_id, al_bit,
             al_r, al_lo, al_hi, al_w, al_votes, al_retry, ma, fa, mc, fc,
             al_probe, nb_up, d_per, x_nt, was_lor, bs_clear, bs_wr, bs_band, bs_code,
             upd, upd_up, upd_coarse, lock_clr, x_cnt, x_sel, x_ready, frq_n} <= nx;
            // the multiplexers' coarse codes leave Gray-coded from flops of
            // their own (decision D2), coded before the flop
            m1g <= gray4(nx.m1);
            m2g <= gray4(nx.m2);
            // A of the present codes, for the follower (one edge later)
            a_r <= a_now;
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
