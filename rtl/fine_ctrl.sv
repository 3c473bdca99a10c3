`timescale 1ps/1ps
`default_nettype none

// fine_ctrl: bang-bang tracking of the fine code from preset codes, with
// coarse steps on fine overflow and underflow under the multiplexer timing
// rule: the preset start of the logic (loquart_ctrl with START_PRESET = 1),
// for the transistor loop bench, which runs only 60 input cycles (7 logic
// clocks). The cold start (calibration, then tracking) is the sequencer's.
//
// Function
//   One update per clk edge (clk_log: one update every 8 input cycles).
//   Mux 2 (codes m2, f) carries the period path that the bang-bang phase
//   detector compares with the next input edge. early = 1: the path's edge
//   came before the input edge, its delay must grow: f + 1. early = 0: f - 1.
//   Mux 1 (the strobe's set path) uses the same fine code f and the coarse
//   code m1 = m2 + DK.
//   Fine overflow (f = 15, early = 1): coarse step up, m2 + 1 (and m1 + 1),
//   f = 15 + 1 - CPC, so that the total delay moves by one fine step.
//   Fine underflow (f = 0, early = 0): m2 - 1 (and m1 - 1), f = CPC - 1.
//   Coarse codes clamp (m2 and m1 stay inside 0..15, no wrap); at a clamp f
//   holds at its limit.
//   Multiplexer timing rule (All-Digital Delay-Locked Loop/Pulsewidth-Control
//   Loop With Adjustable Duty Cycles, Section II-D): a select change must land
//   while the old and the new tap stand at the same level. The TDC word q_s
//   (q_s[k]: level of tap t(k+1) at the input edge near which this logic's
//   clock edge lies) shows which taps are high at that instant. A coarse step
//   from m to m' is applied only when the two taps stand at the same level
//   when the select change lands, RULE_SHIFT cells after the sampling
//   instant (q_s[m - RULE_SHIFT] == q_s[m' - RULE_SHIFT], mux_rule) for
//   both muxes;
//   otherwise the step waits (f holds at its limit, retried at the next
//   update) and the sticky flag rule_wait is set.
//
// Latency
//   early passes through EARLY_STAGES flops (0, 1 or 2) on clk before it is
//   used. With EARLY_STAGES = 0 the update at edge n uses the phase detector
//   level at edge n, which reflects the codes applied after edge n-1: a loop
//   delay of one update, the shortest bang-bang limit cycle (one fine step).
//   With EARLY_STAGES = 1 the update at edge n uses the phase detector level
//   sampled at edge n-1, which reflects the codes applied after edge n-2: the
//   loop delay is two updates. Each extra stage adds one update. Updates start
//   once the early pipeline holds a sample taken after reset; coarse steps
//   wait (without setting rule_wait) until q_valid.
//
// Lock flag
//   locked = 1 when the last 4 updates had no coarse activity (no applied,
//   blocked or clamped coarse step) and |f - f four updates earlier| <= 1.
//   It is recomputed at every update (not sticky).
//
// Parameters
//   M2_PRESET     reset value of m2 (m1 = m2 + DK must lie in 0..15)
//   F_PRESET      reset value of f (0..15)
//   DK            m1 - m2 (before the fine carry), signed, -15..15
//   DF            f1 - f before the carry into m1, signed, |DF| <= CPC
//   CPC           fine codes per coarse cell (1..16)
//   EARLY_STAGES  flops on early before use (0, 1 or 2)
//   RULE_SHIFT    cells that the edges travel between the TDC's sampling
//                 instant and the landing of a select change (0..15)
//
// Ports
//   clk            input   logic clock
//   rst_n          input   asynchronous active-low reset
//   early          input   phase detector output (1: path edge early)
//   q_s[15:0]      input   synchronised TDC word
//   q_valid        input   q_s holds a sample taken after reset
//   m1[3:0]        output  coarse code of mux 1 (set path)
//   m2[3:0]        output  coarse code of mux 2 (period path)
//   f[3:0]         output  fine code of the period path (fine line 2)
//   f1[3:0]        output  fine code of the set path (fine line 1)
//   m1g, m2g[3:0]  output  m1 and m2 Gray-coded (g = m ^ (m >> 1), decision
//                          D2), flops of their own coded before the flop, so
//                          that the select lines come straight from flops
//   rule_wait      output  sticky: a coarse step was held back by the rule
//   locked         output  lock flag (see above)
//   coarse_steps[3:0] output  applied coarse steps since reset, saturating at 15
module fine_ctrl #(
    parameter int M2_PRESET    = 9,
    parameter int F_PRESET     = 14,
    parameter int DK           = 2,
    parameter int CPC          = 12,
    parameter int EARLY_STAGES = 1,
    parameter int RULE_SHIFT   = 0,
    parameter int DF           = 0
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        early,
    input  wire [15:0] q_s,
    input  wire        q_valid,
    output logic [3:0] m1,
    output logic [3:0] m2,
    output logic [3:0] f,
    output logic [3:0] f1,
    output logic [3:0] m1g,
    output logic [3:0] m2g,
    output logic       rule_wait,
    output logic       locked,
    output logic [3:0] coarse_steps
);

    generate
        if (M2_PRESET < 0 || M2_PRESET > 15 || M2_PRESET + DK < 0 || M2_PRESET + DK > 15) begin : g_bad_m2
            $error("fine_ctrl: M2_PRESET and M2_PRESET + DK must lie in 0..15, got %0d, %0d", M2_PRESET, DK);
        end
        if (F_PRESET < 0 || F_PRESET > 15) begin : g_bad_f
            $error("fine_ctrl: F_PRESET must lie in 0..15, got %0d", F_PRESET);
        end
        if (CPC < 1 || CPC > 16 || DF > CPC || DF < -CPC) begin : g_bad_cpc
            $error("fine_ctrl: need CPC in 1..16 and |DF| <= CPC, got %0d, %0d", CPC, DF);
        end
        if (EARLY_STAGES < 0 || EARLY_STAGES > 2) begin : g_bad_stages
            $error("fine_ctrl: EARLY_STAGES must be 0, 1 or 2, got %0d", EARLY_STAGES);
        end
    endgenerate

    // Codes after a coarse step, and the range of m2 that keeps m1 = m2 + DK
    // inside 0..15.
    localparam logic [3:0] F_AFTER_UP = 4'(16 - CPC);
    localparam logic [3:0] F_AFTER_DN = 4'(CPC - 1);
    localparam logic [3:0] M2_MAX     = (DK >= 0) ? 4'(15 - DK) : 4'd15;
    localparam logic [3:0] M2_MIN     = (DK >= 0) ? 4'd0 : 4'(-DK);
    // reset codes of the set path (set_path below, at the presets)
    localparam int         P1_RESET   = F_PRESET + DF;
    localparam logic [3:0] M1_RESET   = 4'(M2_PRESET + DK + ((P1_RESET > 15) ? 1 : ((P1_RESET < 0) ? -1 : 0)));
    localparam logic [3:0] F1_RESET   = 4'((P1_RESET > 15) ? P1_RESET - CPC : ((P1_RESET < 0) ? P1_RESET + CPC : P1_RESET));

    // early pipeline and warm-up count after reset
    logic [1:0] early_pipe;
    logic       early_s;
    logic [1:0] warm;
    logic       upd_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_pipe <= 2'b00;
            warm       <= 2'd0;
        end else begin
            early_pipe <= {early_pipe[0], early};
            if (warm != 2'd3) warm <= warm + 2'd1;
        end
    end

    // EARLY_STAGES = 0: the update flops sample early themselves (a loop delay
    // of one update); 1 or 2: through that many flops first.
    assign early_s = (EARLY_STAGES == 0) ? early :
                     (EARLY_STAGES >= 2) ? early_pipe[1] : early_pipe[0];
    generate
        if (EARLY_STAGES == 0) begin : g_upd_now
            assign upd_en = 1'b1;
            wire unused_warm = &{1'b0, warm};
        end else begin : g_upd_warm
            assign upd_en = (warm >= 2'(EARLY_STAGES));
        end
    endgenerate

    // Neighbours of the period path's coarse code (mod 16; the range checks
    // keep the used values inside 0..15). m1 and f1 are registers of their
    // own, loaded from set_path(m2, f), so that the set path's select lines
    // come straight from flops.
    logic [3:0] m2_up, m2_dn;
    assign m2_up = m2 + 4'd1;
    assign m2_dn = m2 - 4'd1;

    // The set path's codes from the period path's: the set path runs DK
    // cells and DF fine codes from it. With p = f + DF:
    //   p > 15:  (m2 + DK + 1, p - CPC)
    //   p < 0:   (m2 + DK - 1, p + CPC)
    //   else:    (m2 + DK,     p)
    // (|DF| <= CPC keeps the fine code inside 0..15.)
    function automatic logic [7:0] set_path(input logic [3:0] m, input logic [3:0] fc);
        int pp;
        int mm;
        pp = int'(fc) + DF;
        mm = int'(m) + DK;
        if (pp > 15) begin
            mm = mm + 1;
            pp = pp - CPC;
        end else if (pp < 0) begin
            mm = mm - 1;
            pp = pp + CPC;
        end
        return {4'(mm), 4'(pp)};
    endfunction

    // Next-state decision: the period path's candidate codes, then the set
    // path's; the update goes through only when every select change that it
    // makes keeps the multiplexer timing rule.
    logic [3:0] m2_next, f_next, m1_next, f1_next;
    logic [3:0] m2_c, f_c, m1_c, f1_c;
    logic       want_step;
    logic       stepped;     // a coarse step is applied at this update
    logic       blocked;     // a select change is held back by the rule
    logic       coarse_busy; // any coarse activity: applied, blocked, clamped, not yet valid
    logic       coarse_busy_a; // the same, from the candidate codes alone

    always_comb begin
        m2_c        = m2;
        f_c         = f;
        want_step   = 1'b0;
        coarse_busy_a = 1'b0;
        if (early_s) begin
            if (f != 4'd15) begin
                f_c = f + 4'd1;
            end else begin
                coarse_busy_a = 1'b1;
                if (m2 != M2_MAX && q_valid) begin
                    m2_c      = m2_up;
                    f_c       = F_AFTER_UP;
                    want_step = 1'b1;
                end
            end
        end else begin
            if (f != 4'd0) begin
                f_c = f - 4'd1;
            end else begin
                coarse_busy_a = 1'b1;
                if (m2 != M2_MIN && q_valid) begin
                    m2_c      = m2_dn;
                    f_c       = F_AFTER_DN;
                    want_step = 1'b1;
                end
            end
        end
        {m1_c, f1_c} = set_path(m2_c, f_c);
    end

    // The multiplexer timing rule (mux_rule) for both multiplexers' changes
    logic rule2_ok, rule1_ok;
    mux_rule #(.RULE_SHIFT(RULE_SHIFT)) u_rule2 (.q_s(q_s), .c_old(m2), .c_new(m2_c), .p(5'd0), .s(4'd0), .lph(1'b0), .ok(rule2_ok));
    mux_rule #(.RULE_SHIFT(RULE_SHIFT)) u_rule1 (.q_s(q_s), .c_old(m1), .c_new(m1_c), .p(5'd0), .s(4'd0), .lph(1'b0), .ok(rule1_ok));

    always_comb begin
        coarse_busy = coarse_busy_a;
        m2_next = m2;
        f_next  = f;
        m1_next = m1;
        f1_next = f1;
        stepped = 1'b0;
        blocked = 1'b0;
        if (m1_c != m1 && !q_valid) begin
            // a set-path select change before the TDC word is valid: wait
            coarse_busy = 1'b1;
        end else if (rule2_ok && rule1_ok) begin
            m2_next = m2_c;
            f_next  = f_c;
            m1_next = m1_c;
            f1_next = f1_c;
            stepped = want_step;
        end else begin
            blocked     = 1'b1;
            coarse_busy = 1'b1;
        end
    end

    // Lock flag bookkeeping: f after each of the last three updates before
    // the current one, and the count of updates without coarse activity.
    logic [3:0] f_hist0, f_hist1, f_hist2;
    logic [2:0] quiet;
    logic [2:0] quiet_next;
    logic [3:0] f_span;

    assign quiet_next = coarse_busy ? 3'd0 : ((quiet == 3'd4) ? 3'd4 : quiet + 3'd1);
    assign f_span     = (f_next >= f_hist2) ? (f_next - f_hist2) : (f_hist2 - f_next);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m2           <= 4'(M2_PRESET);
            m1           <= M1_RESET;
            m2g          <= 4'(M2_PRESET) ^ (4'(M2_PRESET) >> 1);
            m1g          <= M1_RESET ^ (M1_RESET >> 1);
            f            <= 4'(F_PRESET);
            f1           <= F1_RESET;
            rule_wait    <= 1'b0;
            coarse_steps <= 4'd0;
            f_hist0      <= 4'(F_PRESET);
            f_hist1      <= 4'(F_PRESET);
            f_hist2      <= 4'(F_PRESET);
            quiet        <= 3'd0;
            locked       <= 1'b0;
        end else if (upd_en) begin
            m2      <= m2_next;
            m1      <= m1_next;
            m2g     <= m2_next ^ (m2_next >> 1);
            m1g     <= m1_next ^ (m1_next >> 1);
            f       <= f_next;
            f1      <= f1_next;
            f_hist0 <= f;
            f_hist1 <= f_hist0;
            f_hist2 <= f_hist1;
            quiet   <= quiet_next;
            locked  <= (quiet_next == 3'd4) && (f_span <= 4'd1);
            if (blocked) rule_wait <= 1'b1;
            if (stepped && coarse_steps != 4'd15) coarse_steps <= coarse_steps + 4'd1;
        end
    end

endmodule

`default_nettype wire
