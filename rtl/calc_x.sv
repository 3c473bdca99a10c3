`timescale 1ps/1ps
`default_nettype none

// calc_x: the strobe's set position X at the end of the insertion alignment
// d (step e of the cold start, sequencer.sv), for both results of d's last
// bit, in a pipeline of registered stages.
//
// Equation (in eighths of a fine code; each search result r stands for
// r + 1/2, the search ending at the last code whose path was still early)
//   X = B - round(3 T / 4) - OUT_CODES, plus T while negative (nt times,
//   at most twice), with B = (m1_b cells, f codes), d's result, and
//   T = (mc cells, fc codes), c's result, worked out in cells and fine
//   codes, (m1_b, f) - (3 mc / 4 cells, 3 fc / 4 codes), so that CPC (c, an
//   integer, off the true ratio by up to half a code) enters only the
//   quarter cells of 3 mc / 4 and the normalisation of the fine code, not
//   every cell of T: with T_lsb = mc CPC + fc the error would grow by up to
//   mc / 2 codes:
//     xc = m1_b - floor(3 mc / 4),  xe = 8 f + 4 - (2 (3 mc mod 4) c
//          + 6 fc + 3) - 8 OUT_CODES
//     while 8 c xc + xe < 0 (twice at most): xc += mc, xe += 8 fc + 4, nt += 1
//   The detector's decision point: a data edge up to PD_OFF_8 eighths of a
//   code after the clock's still reads early, so B and T read long by it and
//   X = B - 3 T / 4 + nt T by (1/4 + nt) of it, which is taken off:
//     xe -= trunc(((2 + 8 nt) PD_OFF_8 + 4) / 8)  (PDC[nt], a constant)
//     x_est = floor((8 c xc + xe + 4) / 8), saturated to 0..255 (X in fine
//     codes)
//   Then xe is rounded to whole codes, floor((xe + 4) / 8), and kept inside
//   0..15 by moving whole cells (xe += c, xc -= 1 while xe < 0; xe -= c,
//   xc += 1 while xe > 15; sixteen moves at most), then while xc < 0 and
//   xe >= c, xc += 1 and xe -= c (twice at most, in stage 2: a negative
//   cell with a fine code of a cell or more is the same X inside the line,
//   which the clamp below would otherwise put at (0, 0)), moved a cell inwards when
//   within 2 of an end (when that keeps it inside 0..15: a drift of a few
//   codes then needs no carry of the set path), and clamped at the coarse
//   ends (x_clamp), never wrapped.
//
// The same equation, rearranged so that the last bit's result enters late
// and only as an addition. With K = 1 - 2 (3 mc mod 4) c - 6 fc - 8 OUT_CODES,
// P0 = c xc0 (xc0 = m1_b - floor(3 mc / 4)), Q = c mc + fc and f' = f + the
// last bit (0 or 1):
//   8 c xc + xe = 8 (P0 + n Q + f') + K + 4 n after n periods, so the loop's
//   tests are EB + f' < 0 (n = 0) and EBD + f' < 0 (n = 1) with
//   EB = P0 + floor(K / 8), EBD = P0 + Q + floor((K + 4) / 8);
//   with KN[n] = floor((K + 4 + 4 n - PDC[n]) / 8): the rounded fine code is
//   xr = n fc + KN[n] + f' and x_est = P0 + n Q + KN[n] + f' (both exact,
//   since 8 f' is a multiple of 8);
//   the normalisation moves k = min(16, ceil(d / c)) cells, d = -xr below 0
//   or xr - 15 above 15: k counts the multiples j c, j = 0..15, under d, and
//   k c is the multiple that the count selects.
// The rearrangement was checked against the loop form above for every input
// (all codes 0..15, both results of the last bit) at (OUT_CODES, PD_OFF_8) =
// (0, 3), (0, 16), (0, -16), (31, 16), (31, -16) and (5, -7);
// tests/cases/calc_x_tb.sv keeps the loop form as its reference (make
// rtl-test: every 97th input at the shipped parameters; STRIDE=1: every
// input).
//
// Widths, from the codes' ranges (4 bits each; OUT_CODES 0..31, PD_OFF_8
// -16..16), as bounds of the terms: xc0 -11..15 (5 bits signed), P0
// -165..225 (9), Q 0..240 (8 unsigned), K -427..1 (10), KN -58..6, the
// rounded fine code xr within -58..52 and the coarse code after the periods
// within -11..45 (7), after the normalisation's moves within -27..61 (7; the
// runs over every input above reached xr -54..23 and the coarse codes
// -11..34 and -16..34); EB and EBD are kept as -17..0 and the x_est terms as
// -17..255 (f' adds at most 16, so a value beyond either end gives the same
// tests and the same saturated x_est).
//
// Timing: a pipeline of registered stages, each one logic clock. The
// stable codes m1_b, cpc, mc and fc (d's coarse code, set where d's search
// starts or retries, and the results of b and c) feed two free-running
// stages (p: xc0, P0, Q, K, and a copy of CPC for stages 2 and 3; a: EB,
// EBD, the three xr terms and the three x_est terms); load copies f (the
// result before the last bit, f1_b) into in_f at the edge that sets the
// trial of d's last bit, two edges (1 + N_VOTE) or more before d's decision
// and four or more edges after the search started (m1_b then unchanged for
// two edges before it); stage 1 adds f and f + 1 (for each result of the
// last bit: the periods nt, the coarse code, the rounded fine code, its
// distance outside 0..15, x_est), stage 2 normalises each (the multiples of
// CPC against the distance), and the outputs (combinational from stage 2
// and sel, d's last decision, a flop of the sequencer set at the decision)
// move a cell inwards and clamp. The sequencer takes them one edge after
// the decision, three or more edges after the copy, as it took the
// multicycle answer before: every stage is settled by then and holds still
// until the next copy, since its inputs do. Reset sets p, a and the copies
// to the stages' values of the inputs' reset values (the insertion preset's
// window of one bit, whose trial is set from reset and whose X is taken at
// the third edge); stages 1 and 2 are data flops without reset, settled by
// the second edge. Depth and slack at SS: docs/design.md, The set position
// X and d's start: pipelines.
//
// Parameters
//   OUT_CODES, PD_OFF_8  see sequencer.sv (0..31, -16..16)
//   R_M1, R_F1, R_C, R_MC, R_FC  the inputs' reset values, 0..15 (the
//                   insertion preset's window of one bit; 0 otherwise)
//
// Ports
//   clk, rst_n       input   clk_log and its synchronised reset
//   load             input   copy f1_b at this edge (the last bit's trial)
//   m1_b, f1_b       input   B: d's coarse code and the result before its last bit
//   cpc, mc, fc      input   CPC and c's result (T)
//   sel              input   d's last decision: X for f1_b (0) or f1_b + 1 (1)
//   x_m, x_f         output  the set path's codes of X
//   x_clamp          output  X was clamped at a coarse end
//   x_ntc            output  nt, the periods added (0..2)
//   x_est            output  X in fine codes, 0..255
module calc_x #(
    parameter int OUT_CODES = 0,
    parameter int PD_OFF_8  = 3,
    parameter int R_M1      = 0,
    parameter int R_F1      = 0,
    parameter int R_C       = 0,
    parameter int R_MC      = 0,
    parameter int R_FC      = 0
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        load,
    input  wire  [3:0] m1_b,
    input  wire  [3:0] f1_b,
    input  wire  [3:0] cpc,
    input  wire  [3:0] mc,
    input  wire  [3:0] fc,
    input  wire        sel,
    output logic [3:0] x_m,
    output logic [3:0] x_f,
    output logic       x_clamp,
    output logic [1:0] x_ntc,
    output logic [7:0] x_est
);

    generate
        if (OUT_CODES < 0 || OUT_CODES > 31) begin : g_bad_out
            $error("calc_x: OUT_CODES must lie in 0..31, got %0d", OUT_CODES);
        end
        if (PD_OFF_8 < -16 || PD_OFF_8 > 16) begin : g_bad_pdoff
            $error("calc_x: PD_OFF_8 must lie in -16..16, got %0d", PD_OFF_8);
        end
        if (R_M1 < 0 || R_M1 > 15 || R_F1 < 0 || R_F1 > 15 || R_C < 0 || R_C > 15
            || R_MC < 0 || R_MC > 15 || R_FC < 0 || R_FC > 15) begin : g_bad_r
            $error("calc_x: the inputs' reset values must lie in 0..15");
        end
    endgenerate

    // the detector's correction after n periods, trunc(((2 + 8 n) PD_OFF_8 +
    // 4) / 8) (-35..36), folded into KN's constant 4 + 4 n - PDC[n]
    localparam int PDC0 = (2 * PD_OFF_8 + 4) / 8;
    localparam int PDC1 = (10 * PD_OFF_8 + 4) / 8;
    localparam int PDC2 = (18 * PD_OFF_8 + 4) / 8;
    localparam logic signed [10:0] KC0 = 11'(4 - PDC0);
    localparam logic signed [10:0] KC1 = 11'(8 - PDC1);
    localparam logic signed [10:0] KC2 = 11'(12 - PDC2);
    localparam logic signed [9:0]  K1  = 10'(1 - 8 * OUT_CODES);

    // ---- stage p: from the stable codes
    typedef struct packed {
        logic signed [4:0] xc0;   // m1_b - floor(3 mc / 4)
        logic signed [8:0] p0;    // c xc0
        logic        [7:0] q;     // c mc + fc
        logic signed [9:0] k;     // 1 - 2 (3 mc mod 4) c - 6 fc - 8 OUT_CODES
    } p_t;
    // (stage p and stage a take and give plain vectors, so that they also
    // work out the reset values as constant functions)
    function automatic logic [31:0] stage_p(input logic [3:0] m1i, input logic [3:0] ci,
                                            input logic [3:0] mci, input logic [3:0] fci);
        logic        [5:0] m3;    // 3 mc, 0..45
        logic        [7:0] kn;    // 2 (3 mc mod 4) c + 6 fc, 0..180
        logic signed [4:0] xc0;
        logic signed [8:0] p0;
        logic        [7:0] q;
        logic signed [9:0] k;
        m3  = {2'b00, mci} + {1'b0, mci, 1'b0};
        xc0 = 5'({1'b0, m1i} - {1'b0, m3[5:2]});
        p0  = $signed({{4{xc0[4]}}, xc0}) * $signed({5'd0, ci});
        q   = {4'd0, mci} * {4'd0, ci} + {4'd0, fci};
        kn  = {6'd0, m3[1:0]} * {3'd0, ci, 1'b0} + {2'd0, fci, 2'b00} + {3'd0, fci, 1'b0};
        k   = K1 - $signed({2'b00, kn});
        return {xc0, p0, q, k};
    endfunction

    // ---- stage a: the loop's tests and the terms of xr and x_est for n = 0..2
    typedef struct packed {
        logic signed [5:0] eb, ebd;       // -17..0
        logic signed [6:0] r0, r1, r2;    // n fc + KN[n]
        logic signed [9:0] e0, e1, e2;    // P0 + n Q + KN[n], -17..255
    } a_t;
    function automatic logic signed [5:0] sat_t(input logic signed [10:0] v);
        if (v < -11'sd17) return -6'sd17;
        if (v > 11'sd0)   return 6'sd0;
        return 6'(v);
    endfunction
    function automatic logic signed [9:0] sat_e(input logic signed [10:0] v);
        if (v < -11'sd17)  return -10'sd17;
        if (v > 11'sd255)  return 10'sd255;
        return 10'(v);
    endfunction
    function automatic logic [62:0] stage_a(input logic [26:0] pv, input logic [3:0] fci);
        logic signed [10:0] k, p0, q, kn0, kn1, kn2;
        k   = 11'($signed(pv[9:0]));
        q   = $signed({3'd0, pv[17:10]});
        p0  = 11'($signed(pv[26:18]));
        kn0 = (k + KC0) >>> 3;
        kn1 = (k + KC1) >>> 3;
        kn2 = (k + KC2) >>> 3;
        return {sat_t(p0 + (k >>> 3)), sat_t(p0 + q + ((k + 11'sd4) >>> 3)),
                7'(kn0), 7'(kn1 + $signed({7'd0, fci})), 7'(kn2 + $signed({6'd0, fci, 1'b0})),
                sat_e(p0 + kn0), sat_e(p0 + q + kn1), sat_e(p0 + (q <<< 1) + kn2)};
    endfunction

    // ---- stage 1: one result of the last bit (f' = f + add)
    typedef struct packed {
        logic        [1:0] nt;    // periods added, 0..2
        logic signed [6:0] xc;    // coarse code after them, -11..45
        logic signed [6:0] xr;    // rounded fine code, -58..52
        logic        [7:0] est;   // x_est
        logic              neg;   // xr < 0
        logic              pos;   // xr > 15
        logic        [5:0] d;     // the distance outside 0..15, 1..58 (neg or pos)
    } s1_t;
    function automatic s1_t stage_1(input a_t a, input logic signed [4:0] xc0,
                                    input logic [3:0] mci, input logic [3:0] f,
                                    input logic add);
        s1_t               o;
        logic signed [5:0] fp;
        logic signed [9:0] e;
        logic              neg0, neg1;
        fp   = $signed({2'b00, f} + {5'd0, add});
        neg0 = (a.eb + fp) < 6'sd0;
        neg1 = (a.ebd + fp) < 6'sd0;
        o.nt = neg0 ? (neg1 ? 2'd2 : 2'd1) : 2'd0;
        case (o.nt)
            2'd0:    begin o.xc = 7'(xc0);                                     o.xr = a.r0 + 7'(fp); e = a.e0; end
            2'd1:    begin o.xc = 7'(xc0) + $signed({3'd0, mci});              o.xr = a.r1 + 7'(fp); e = a.e1; end
            default: begin o.xc = 7'(xc0) + $signed({2'd0, mci, 1'b0});        o.xr = a.r2 + 7'(fp); e = a.e2; end
        endcase
        e     = e + 10'(fp);
        o.est = (e < 10'sd0) ? 8'd0 : ((e > 10'sd255) ? 8'd255 : 8'(e));
        o.neg = o.xr < 7'sd0;
        o.pos = o.xr > 7'sd15;
        o.d   = o.neg ? 6'(-o.xr) : 6'(o.xr - 7'sd15);
        return o;
    endfunction

    // ---- stage 2: the fine code into 0..15 by whole cells (k of them), then
    // whole cells out of a fine code of a cell or more under a negative cell
    typedef struct packed {
        logic signed [6:0] xc;    // -27..61
        logic signed [6:0] xe;    // -58..52
    } s2_t;
    function automatic s2_t stage_2(input logic signed [6:0] xc, input logic signed [6:0] xr,
                                    input logic neg, input logic pos, input logic [5:0] d,
                                    input logic [3:0] ci);
        s2_t         o;
        logic [16:0] t;           // t[j]: j c < d (t[0] = 1, t[16] = 0)
        logic [4:0]  k;
        logic [6:0]  kc;          // k c, modulo 128 (the sums below fit)
        logic signed [6:0] xm, em, e1, e2;
        t   = 17'd0;
        for (int j = 0; j < 16; j++) t[j] = ({4'd0, ci} * 8'(j)) < {2'b00, d};
        k  = 5'd0;
        kc = 7'd0;
        if ((neg || pos) && ci != 4'd0) begin
            for (int j = 1; j <= 16; j++) begin
                if (t[j-1] && !t[j]) begin
                    k  = 5'(j);
                    kc = 7'({4'd0, ci} * 8'(j));
                end
            end
        end
        xm = neg ? xc - $signed({2'b00, k}) : xc + $signed({2'b00, k});
        em = neg ? xr + $signed(kc) : xr - $signed(kc);
        // a negative cell with a fine code of a cell or more is the same X
        // with whole cells taken out of the fine code (twice at most: xm is
        // -2 or more here): (-1, 4) at CPC 3 is X = 1 code, (0, 1), which
        // stage 3's clamp would put at (0, 0). The loop's two steps (while
        // xm < 0 and em >= c: xm += 1, em -= c) in parallel, both
        // differences at once: two when xm <= -2 and em >= 2 c, else one
        // when xm < 0 and em >= c
        e1 = em - $signed({3'd0, ci});
        e2 = em - $signed({2'd0, ci, 1'b0});
        if (ci != 4'd0 && xm <= -7'sd2 && e2 >= 7'sd0) begin
            o.xc = xm + 7'sd2; o.xe = e2;
        end else if (ci != 4'd0 && xm < 7'sd0 && e1 >= 7'sd0) begin
            o.xc = xm + 7'sd1; o.xe = e1;
        end else begin
            o.xc = xm;         o.xe = em;
        end
        return o;
    endfunction

    // ---- the outputs: a cell inwards near an end, then the coarse clamps
    function automatic logic [8:0] stage_3(input s2_t s, input logic [3:0] ci);
        logic signed [6:0] xe_p, xe_m, xc, xe, xc0, xe0;
        logic              in1, in2;
        logic              clamp;
        xc0 = s.xc;
        xe0 = s.xe;
        xe_p = xe0 + $signed({3'd0, ci});
        xe_m = xe0 - $signed({3'd0, ci});
        xc   = xc0;
        xe   = xe0;
        in1  = (xe0 < 7'sd2) && (xe_p <= 7'sd15) && (xc0 > 7'sd0);
        if (in1) begin
            // moved down a cell; moved back when that lands above 13
            in2 = (xe_p > 7'sd13) && (xe0 >= 7'sd0) && (xc0 < 7'sd16);
            if (!in2) begin xc = xc0 - 7'sd1; xe = xe_p; end
        end else begin
            in2 = (xe0 > 7'sd13) && (xe_m >= 7'sd0) && (xc0 < 7'sd15);
            if (in2) begin xc = xc0 + 7'sd1; xe = xe_m; end
        end
        clamp = 1'b0;
        if (xc < 7'sd0)       begin xc = 7'sd0;  xe = 7'sd0;  clamp = 1'b1; end
        else if (xc > 7'sd15) begin xc = 7'sd15; xe = 7'sd15; clamp = 1'b1; end
        if (xe < 7'sd0)       begin xe = 7'sd0;  clamp = 1'b1; end
        else if (xe > 7'sd15) begin xe = 7'sd15; clamp = 1'b1; end
        return {4'(xc), 4'(xe), clamp};
    endfunction

    localparam logic [31:0] P_RST = stage_p(4'(R_M1), 4'(R_C), 4'(R_MC), 4'(R_FC));
    localparam logic [62:0] A_RST = stage_a(P_RST[26:0], 4'(R_FC));

    p_t         p_r;
    a_t         a_r;
    logic [3:0] c_r;          // CPC, a copy of stage p beside stages 2 and 3
    logic [3:0] in_f;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_r  <= P_RST;
            a_r  <= A_RST;
            c_r  <= 4'(R_C);
            in_f <= 4'(R_F1);
        end else begin
            p_r <= stage_p(m1_b, cpc, mc, fc);
            c_r <= cpc;
            a_r <= stage_a(p_r[26:0], fc);
            if (load) in_f <= f1_b;
        end
    end

    // stages 1 and 2 for each result of the last bit, f (0) and f + 1 (1)
    // (data flops, no reset)
    s1_t s1_r0, s1_r1;
    s2_t s2_r0, s2_r1;
    always_ff @(posedge clk) begin
        s1_r0 <= stage_1(a_r, p_r.xc0, mc, in_f, 1'b0);
        s1_r1 <= stage_1(a_r, p_r.xc0, mc, in_f, 1'b1);
        s2_r0 <= stage_2(s1_r0.xc, s1_r0.xr, s1_r0.neg, s1_r0.pos, s1_r0.d, c_r);
        s2_r1 <= stage_2(s1_r1.xc, s1_r1.xr, s1_r1.neg, s1_r1.pos, s1_r1.d, c_r);
    end

    // stage 3 for each result too, and the last bit's select after it: the
    // select (sel, the sequencer's x_sel, set at d's decision) then meets a
    // multiplexer alone on its way to the set path's flops, not stage 3's
    // adders and compares (with stage 3 behind the select the flow read
    // -0.171 ns of setup at the slow corner on x_sel -> m1g, `make flow
    // FLOW_CORES=6` on commit c1f698a's tree)
    logic [8:0] s3_r0, s3_r1;
    assign s3_r0 = stage_3(s2_r0, c_r);
    assign s3_r1 = stage_3(s2_r1, c_r);
    assign {x_m, x_f, x_clamp} = sel ? s3_r1 : s3_r0;
    assign x_ntc = sel ? s1_r1.nt : s1_r0.nt;
    assign x_est = sel ? s1_r1.est : s1_r0.est;

endmodule

`default_nettype wire
