`timescale 1ps/1ps
`default_nettype none

// set_follower: the set path follower of tracking (decision D4 of
// docs/design.md). The bang-bang search runs on the period path; the set
// path is derived from it to first order and moved only by whole codes, so
// that the period path's limit cycle does not reach the strobe.
//
// Equation
//   X = B - 3 T / 4 + nt T with B = (1 + d_per) T - (insertion) moves by
//   (n + 1/4) dT, n = nt + d_per (the input n); the period path's code A
//   (fine codes, A = m2 CPC + f2) moves by dT / lsb, and a uniform drift of
//   every delay moves both the same way, so X_now - X_cal follows
//       t = (n + 1/4) (S - S_cal) / W
//   with S the running sum of the last W = 2^WIN_LOG2 values of A (this
//   update's and the W - 1 kept before it) and S_cal the same sum taken at
//   the first lock (after W updates of tracking and with locked = 1). With
//   e = X_now - X_cal (the steps made since the first lock), the follower
//   asks for one step of the set path towards t when t - e leaves the open
//   band (-HYST_Q / 4, +HYST_Q / 4), in integers
//       d_rel = (4 n + 1) (S - S_cal) - 4 W e
//       want  = (S_cal taken) and |d_rel| >= HYST_Q W,   up = d_rel > 0.
//   A step moves e by one code, so after a step up at t = e + HYST_Q / 4 the
//   way back needs t to fall to e + 1 - HYST_Q / 4, HYST_Q / 2 - 1 codes
//   lower: with HYST_Q = 4 the hysteresis is a whole code (half a code at 3).
//
// Window and hysteresis (the defaults, W = 16 updates, HYST_Q = 4: a whole
// code). On the transistor loop the period path's bang-bang limit cycle
// spans about four codes over eight or more updates (one update a logic
// clock, two updates of loop delay and the landing while clk_log is low;
// docs/failures/loop_follower_dither.md); the second flop on the
// detector's sample (sequencer.sv) adds an update of loop delay, four
// codes over eight updates in the logic bench's model, so about five over
// ten on the transistors. A running mean over W updates of
// a limit cycle of P updates and p codes peak to peak moves by 0 when W is a
// multiple of P and by p (P - W mod P) (W mod P) / (P W) peak to peak
// otherwise, for a triangle of one code an update, P = 2 p (checked
// numerically for p = 2 .. 9 and W = 8, 16, 32: 0.25 codes for 3 codes over
// 6 updates, 0.75 for 5 over 10 at W = 16; against 0.5 and 1.0 at W = 8;
// the first-lock sum, taken at any phase, holds up to that much), and times
// (n + 1/4), with n = 1 at 4 GHz, that stays inside a band of a whole code,
// so a dithering period path moves the set path not at all. The former
// follower (W = 8, steps at 3/4 of a code, half a code of hysteresis)
// carried about a code of the four-code limit cycle to the strobe. A real
// drift still moves it: a 2% period step at 4 GHz moves A by about 1.2
// codes and t by (n + 1/4) of that, and t - e reaches a whole code within
// about W updates of the step (the logic bench's step cases).
//
// The follower rests (no first-lock sum, no steps, e = 0) at every edge
// that is not a tracking update (trk = 0: calibration, frequency wait,
// failure, overrides, soft reset), so that each tracking begins afresh; the
// history of A is kept and refilled by W updates before the first-lock sum
// is taken.
//
// Parameters
//   WIN_LOG2      the window, W = 2^WIN_LOG2 updates, 3..5 (4: 16 updates,
//                 two limit cycles of eight updates)
//   HYST_Q        the step threshold in quarters of a code, 2..8 (4: a
//                 whole code; 3 was the former follower's)
//   TRACK_PRESET  1: from reset the follower is in the state of a track
//                 preset (sequencer.sv, TRACK_PRESET): history at TP_A, the
//                 first-lock sum taken, 8 A_cal = TP_ACAL8, e = TP_XOFF
//   TP_A, TP_ACAL8, TP_XOFF  that state (0..255, 0..2047, -128..127)
//   TP_FILL       1 (TRACK_PRESET 1 only; the loop bench's step run): the
//                 pipeline's first stage starts filled from that state,
//                 dsum_r = W TP_A - S_cal (what the first edge writes there
//                 anyway) and ok_d = 01, prod_r cleared: the first edge
//                 forms prod_r from that dsum_r and only then does ok_d[1]
//                 let a step be asked, so that a step that the state asks
//                 is asked at the first edge and made at the second;
//                 0 (shipped): dsum_r and ok_d cleared, the first ask two
//                 edges later
//
// Ports
//   clk, rst_n   input   clk_log and its synchronised reset
//   trk          input   1: this edge is a tracking update (the sequencer in
//                        TRACK): A joins the window; 0: the follower rests
//   a_now        input   A of the period path's codes (fine codes), one edge
//                        old (a flop of the sequencer)
//   locked       input   lock flag (lock_detect): the first-lock sum waits for it
//   n            input   periods in X's drift factor, nt + d_per (0..3)
//   stepped      input   the sequencer made the asked step at this edge (not
//                        clamped, not held by the multiplexer timing rule)
//   want, up     output  a step of the set path is asked, and its direction
//   a_cal8       output  8 A_cal = S_cal / (W / 8), rounded down, for the
//                        registers (15 and 6)
//   a_cal_ok     output  S_cal is taken
//   x_off        output  e (register 7), saturating at -127..127
module set_follower #(
    parameter int WIN_LOG2     = 4,
    parameter int HYST_Q       = 4,
    parameter int TRACK_PRESET = 0,
    parameter int TP_A         = 0,
    parameter int TP_ACAL8     = 0,
    parameter int TP_XOFF      = 0,
    parameter int TP_FILL      = 0
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        trk,
    input  wire  [7:0] a_now,
    input  wire        locked,
    input  wire  [1:0] n,
    input  wire        stepped,
    output logic       want,
    output logic       up,
    output logic [10:0] a_cal8,
    output logic       a_cal_ok,
    output logic signed [7:0] x_off
);

    localparam int W  = 1 << WIN_LOG2;
    localparam int SW = 8 + WIN_LOG2;          // bits of a sum of W codes
    localparam int TH = HYST_Q * W;            // step threshold of d_rel

    generate
        if (WIN_LOG2 < 3 || WIN_LOG2 > 5) begin : g_bad_win
            $error("set_follower: WIN_LOG2 must lie in 3..5, got %0d", WIN_LOG2);
        end
        if (HYST_Q < 2 || HYST_Q > 8) begin : g_bad_hyst
            $error("set_follower: HYST_Q must lie in 2..8, got %0d", HYST_Q);
        end
        if (TP_A < 0 || TP_A > 255 || TP_ACAL8 < 0 || TP_ACAL8 > 2047
            || TP_XOFF < -128 || TP_XOFF > 127) begin : g_bad_tp
            $error("set_follower: a track preset value is out of range (A 0..255, 8 A_cal 0..2047, e -128..127)");
        end
    endgenerate

    // Pipeline (every stage a flop, so that no path of the follower spans
    // more than one adder and a compare in a logic clock):
    //   a_now   A of the period path's codes one edge earlier (the
    //           sequencer's flop a_r)
    //   s_now   S = s_kept + a_now (combinational), s_kept the W - 1 values
    //           before it; the history shifts at every edge
    //   dsum_r  S - S_cal, a flop
    //   prod_r  (4 n + 1) dsum_r, a flop
    //   d_rel   prod_r - 4 W e, compared with -TH, 0 and TH as prod_r against
    //           thresholds in flops that follow e at the edge of each step
    //           (so that a step is counted at once and never asked twice)
    // so a step asked at edge t weighs the A of the codes set at edge t - 4:
    // a lag of three updates behind the codes, against a window of W = 16.
    // The first-lock sum is used once the pipeline holds it (ok_d, two edges
    // after it is taken).
    //
    // Bounds (no overflow): A <= 255, so S and S_cal < 2^SW (SW = 8 +
    // WIN_LOG2 bits), |S - S_cal| < 2^SW, |(4 n + 1) (S - S_cal)| <= 13 (2^SW
    // - 1) < 2^(SW + 4), e saturates at -127..127 (4 W |e| <= 2^(SW - 2)
    // 127 < 2^(SW + 5)), so |d_rel| < 2^(SW + 5) + 2^(SW + 4) < 2^(DW - 1)
    // with DW = SW + 8: no stage wraps.
    //
    // The history shifts at every edge, tracking or not: the first-lock sum
    // waits for W updates of tracking in a row (trk_n), so the window then
    // holds only tracking updates, as before.

    // the W - 1 values of A before this one (a_h[0] the latest), and their
    // running sum
    logic [7:0]    a_h [W-1];
    logic [SW-1:0] s_kept;
    logic [SW-1:0] s_now;          // S: this A and the W - 1 kept
    logic [SW-1:0] s_cal;          // S_cal
    logic [5:0]    trk_n;          // tracking updates since the rest, saturating at W
    logic [1:0]    ok_d;           // a_cal_ok delayed by the pipeline
    assign s_now = s_kept + SW'(a_now);

    localparam int DW = SW + 8;
    logic signed [DW-1:0] dsum_r, prod_r, d_rel;
    assign d_rel = prod_r - DW'(x_off) * DW'(4 * W);
    // The compares of d_rel with -TH, 0 and TH are made against thresholds
    // kept in flops, 4 W e + TH, 4 W e and 4 W e - TH, each written with the
    // e that x_off takes at the same edge (worked out for e - 1, e and e + 1
    // and selected by the step), so that no subtraction of 4 W e lies in
    // front of the compares and a step is still counted at once.
    logic signed [DW-1:0] thr_hi, thr_mid, thr_lo;
    assign want  = a_cal_ok && ok_d[1] && ((prod_r >= thr_hi) || (prod_r <= thr_lo));
    assign up    = (prod_r > thr_mid);
    // (d_rel itself: the logic bench's trace)
    wire unused_drel = &{1'b0, d_rel};
    // e after this edge: one step at most, saturating at -127..127
    logic signed [7:0] x_dn, x_up, x_next;
    assign x_dn   = (x_off != -8'sd127) ? x_off - 8'sd1 : x_off;
    assign x_up   = (x_off != 8'sd127)  ? x_off + 8'sd1 : x_off;
    assign x_next = !trk ? 8'sd0 : (stepped ? (up ? x_up : x_dn) : x_off);
    function automatic logic signed [DW-1:0] t_of(input logic signed [7:0] e, input logic signed [DW-1:0] th);
        return DW'(e) * DW'(4 * W) + th;
    endfunction

    assign a_cal8 = 11'(s_cal >> (WIN_LOG2 - 3));

    // The history a_h is data and has no reset (the shipped build): the
    // running sum drops the oldest value only once the history holds W - 1
    // values shifted in since the reset (a_fill, W - 1 edges), so that
    // s_kept is the sum of those values and never weighs a flop's value
    // from power-up; the first-lock sum waits for W updates of tracking
    // (trk_n), so it never takes a sum still filling. 120 flops (15 of 8
    // bits) without reset; a_fill (4) and s_kept keep theirs. The logic
    // bench sees a sum that weighs unknown history (a scratch build with the
    // oldest value dropped from reset: 9 failures), the reset test does not
    // (an unknown want takes the sequencer's if as false, so no output goes
    // unknown; the set path only stops following). The track preset (a bench's build)
    // starts with the history full at TP_A, from reset.
    logic [WIN_LOG2-1:0] a_fill;   // values shifted in since the reset, saturating at W - 1
    logic                a_full;
    assign a_full = (a_fill == WIN_LOG2'(W - 1));
    generate
        if (TRACK_PRESET == 1) begin : g_hist_preset
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    for (int k = 0; k < W - 1; k++) a_h[k] <= 8'(TP_A);
                end else begin
                    a_h[0] <= a_now;
                    for (int k = 1; k < W - 1; k++) a_h[k] <= a_h[k-1];
                end
            end
        end else begin : g_hist
            always_ff @(posedge clk) begin
                a_h[0] <= a_now;
                for (int k = 1; k < W - 1; k++) a_h[k] <= a_h[k-1];
            end
        end
    endgenerate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_fill <= (TRACK_PRESET == 1) ? WIN_LOG2'(W - 1) : '0;
            s_kept <= (TRACK_PRESET == 1) ? SW'((W - 1) * TP_A) : '0;
        end else begin
            if (!a_full) a_fill <= a_fill + 1'b1;
            s_kept <= a_full ? s_now - SW'(a_h[W-2]) : s_now;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_cal    <= (TRACK_PRESET == 1) ? SW'(TP_ACAL8 << (WIN_LOG2 - 3)) : '0;
            a_cal_ok <= (TRACK_PRESET == 1);
            ok_d     <= (TRACK_PRESET == 1 && TP_FILL != 0) ? 2'b01 : 2'b00;
            trk_n    <= (TRACK_PRESET == 1) ? 6'(W) : 6'd0;
            x_off    <= (TRACK_PRESET == 1) ? 8'(TP_XOFF) : 8'sd0;
            thr_hi   <= t_of((TRACK_PRESET == 1) ? 8'(TP_XOFF) : 8'sd0, DW'(TH));
            thr_mid  <= t_of((TRACK_PRESET == 1) ? 8'(TP_XOFF) : 8'sd0, '0);
            thr_lo   <= t_of((TRACK_PRESET == 1) ? 8'(TP_XOFF) : 8'sd0, -DW'(TH));
            dsum_r   <= (TRACK_PRESET == 1 && TP_FILL != 0)
                        ? DW'(W * TP_A) - DW'(TP_ACAL8 << (WIN_LOG2 - 3)) : '0;
            prod_r   <= '0;
        end else begin
            x_off   <= x_next;
            thr_hi  <= !trk ? t_of(8'sd0, DW'(TH))  : (stepped ? (up ? t_of(x_up, DW'(TH))  : t_of(x_dn, DW'(TH)))  : t_of(x_off, DW'(TH)));
            thr_mid <= !trk ? t_of(8'sd0, '0)   : (stepped ? (up ? t_of(x_up, '0)   : t_of(x_dn, '0))   : t_of(x_off, '0));
            thr_lo  <= !trk ? t_of(8'sd0, -DW'(TH)) : (stepped ? (up ? t_of(x_up, -DW'(TH)) : t_of(x_dn, -DW'(TH))) : t_of(x_off, -DW'(TH)));
            dsum_r <= DW'(signed'({1'b0, s_now})) - DW'(signed'({1'b0, s_cal}));
            prod_r <= dsum_r * DW'(signed'({1'b0, n, 2'b01}));
            ok_d   <= {ok_d[0], a_cal_ok};
            if (!trk) begin
                a_cal_ok <= 1'b0;
                ok_d     <= 2'b00;
                trk_n    <= 6'd0;
            end else begin
                if (trk_n != 6'(W)) trk_n <= trk_n + 6'd1;
                if (!a_cal_ok && locked && trk_n == 6'(W)) begin
                    // W updates of tracking in the window, and locked
                    s_cal    <= s_now;
                    a_cal_ok <= 1'b1;
                end
                // e counts the steps made, saturating at -127..127 (x_next)
            end
        end
    end

endmodule

`default_nettype wire
