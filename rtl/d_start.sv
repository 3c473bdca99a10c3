`timescale 1ps/1ps
`default_nettype none

// d_start: CPC, T_lsb and the start code of the insertion alignment d for
// both possible results of the CPC alignment b (sequencer.sv, ALIGN b and
// d), in a pipeline of registered stages over the last step of b's search.
//
// Equation. b's result r_b decides CPC (4-bit codes, modulo 16):
//     b1 (the neighbour, nb_up: m2c + 1, else m2c - 1):
//         c = nb_up ? fc - r_b : r_b - fc
//     b2 (the target moved by s = s_shift on fine line 1):
//         c = fc + s - r_b
//     T_lsb = mc c + fc (the period in fine codes)
//   d's start, in eighths of a fine code: the crossing with input edge n + 1
//   lies at P = A + 1/2 - D_OFF_Q c / 4 codes, A = ma c + fa (a's result):
//     p8 = 8 ma c + 8 fa + 4 - 2 D_OFF_Q[band] c.
//   Where P lies under one cell (p8 < 8 c: the strobe path is longer than
//   the period less a cell), d takes the crossing with edge n + 2, one
//   period up (nxt = 1): p8 += 8 mc c + 8 fc + 4 (T = mc c + fc + 1/2
//   codes). The start is the coarse code that puts P nearest fine code 7.5:
//     m = floor((p8 - 60 + 4 c) / (8 c))  when p8 - 60 + 4 c > 0, else 0,
//   at most 15.
//   The arithmetic is affine in c: with K1 = 8 ma - 2 D and K0 = 8 fa + 4,
//     p8 = c K1 + K0,  nxt: c (K1 - 8) + K0 < 0 (p8 < 8 c),
//     num = c (K1 + 4) + K0 - 60, and after the period
//     num = c (K1 + 8 mc + 4) + K0 + 8 fc - 56,
//   then y = floor(num / 8) (0 where num <= 0 or c = 0) and
//   m = min(15, floor(y / c)) = the count of the multiples j c, j = 1..15,
//   at most y (floor(num / (8 c)) = floor(floor(num / 8) / c) for num > 0).
//
// Widths, from the codes' ranges (no 32-bit int): the coefficients
// (K1 - 8, K0, K1 + 4, K0 - 60, K1 + 8 mc + 4, K0 + 8 fc - 56) lie in
// -134..244 (10 bits signed), every product and sum c K + K' in -2006..3848
// (14 bits signed), its floor(/ 8) in -251..481 (10 bits signed), y in
// 0..481 (9 bits), T_lsb <= 240 (8); the ranges over every code and every
// D_OFF_Q entry 0..63.
//
// Timing: a pipeline of registered stages, each one logic clock. b's last
// bit decides between two results: r_b = r or r + 1, with r = r_base or
// r_base + 2 (r_up, the second-last bit's decision), r_base the result
// before it, which has stood still since the bit before (1 + N_VOTE >= 2
// edges). Two free-running stages: k takes the six coefficients from codes
// that stood still since a and c, c takes CPC for all four results
// r_base + 0..3. load copies, at the edge that decides the second-last bit,
// CPC, nxt and both numerators (the products) of the two results that r_up
// leaves; stage 1 (free-running) picks the numerator by nxt, divides and
// works out T_lsb; the sequencer takes one of the two answers at the edge
// that decides the last bit, 1 + N_VOTE >= 2 edges after the copy,
// choosing by that decision, as it took the multicycle answer before.
// Stages k, c and 1 are data flops without reset (the copy is loaded long
// after reset). Depth and slack at SS: docs/design.md, The set position X
// and d's start: pipelines.
//
// Parameters
//   D_OFF_Q   per band (8 bits each, band 0 lowest), quarter cells between
//             a's and d's crossings, 0..63 (sequencer.sv)
//
// Ports
//   clk, rst_n   input   clk_log and its synchronised reset
//   load         input   copy the answers at this edge
//   r_base       input   b's result before its second-last bit
//   r_up         input   the second-last bit's decision (r = r_base + 2)
//   b2, nb_up    input   b's form (b2: the moved target; nb_up: the neighbour above)
//   s            input   b2's shift of fine line 1 (s_shift)
//   band         input   the chosen band
//   ma, fa       input   a's result
//   mc, fc       input   c's result
//   cm0, cm1     output  CPC for b's result r and r + 1
//   tl0, tl1     output  T_lsb for each
//   ds0, ds1     output  d's start {coarse code, nxt} for each
module d_start #(
    parameter logic [63:0] D_OFF_Q = 64'h090A_0B0C_0D0F_1014
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        load,
    input  wire  [3:0] r_base,
    input  wire        r_up,
    input  wire        b2,
    input  wire        nb_up,
    input  wire  [3:0] s,
    input  wire  [2:0] band,
    input  wire  [3:0] ma,
    input  wire  [3:0] fa,
    input  wire  [3:0] mc,
    input  wire  [3:0] fc,
    output logic [3:0] cm0,
    output logic [3:0] cm1,
    output logic [7:0] tl0,
    output logic [7:0] tl1,
    output logic [4:0] ds0,
    output logic [4:0] ds1
);

    generate
        for (genvar gb = 0; gb < 8; gb++) begin : g_chk_off
            if (D_OFF_Q[8*gb +: 8] > 8'd63) begin : g_bad_off
                $error("d_start: D_OFF_Q entries must lie in 0..63 (band %0d)", gb);
            end
        end
    endgenerate

    localparam int KW = 10;

    // ---- stage k: the coefficients, from codes that stood still since a
    // and c (data flops, no reset)
    typedef struct packed {
        logic signed [KW-1:0] kc, k0, ka, kb, kna, knb;
    } k_t;
    k_t                   k_r;
    logic [7:0]           d_off;
    logic signed [KW-1:0] k1, k0;
    assign d_off = D_OFF_Q[8*band +: 8];
    assign k1    = $signed({3'b000, ma, 3'b000}) - $signed({1'b0, d_off, 1'b0});
    assign k0    = $signed({3'b000, fa, 3'b100});
    always_ff @(posedge clk) begin
        k_r.kc  <= k1 - KW'(8);
        k_r.k0  <= k0;
        k_r.ka  <= k1 + KW'(4);
        k_r.kb  <= k0 - KW'(60);
        k_r.kna <= k1 + $signed({2'b00, mc, 3'b100});
        k_r.knb <= k0 + $signed({2'b00, fc, 3'b000}) - KW'(56);
    end

    function automatic logic [3:0] cpc_of(input logic [3:0] rb, input logic b2i, input logic upi,
                                          input logic [3:0] fci, input logic [3:0] si);
        if (!b2i) return upi ? fci - rb : rb - fci;
        return fci + si - rb;
    endfunction

    // ---- stage c: CPC for all four results r_base + 0..3 (data flops, no
    // reset: r_base stood still since the bit before)
    logic [3:0] c_r [4];
    for (genvar g = 0; g < 4; g++) begin : g_c
        always_ff @(posedge clk) c_r[g] <= cpc_of(r_base + 4'(g), b2, nb_up, fc, s);
    end

    // {c, nxt, floor(num / 8), floor(num_n / 8)} for one result r_b: nxt
    // and the two numerators before the period and after it (nxt picks one
    // in stage 1)
    function automatic logic [24:0] answer_of(input logic [3:0] c, input k_t k);
        logic signed [13:0] cs, t_nxt, num, num_n;
        cs    = $signed({10'd0, c});
        t_nxt = cs * 14'(k.kc) + 14'(k.k0);
        num   = cs * 14'(k.ka) + 14'(k.kb);
        num_n = cs * 14'(k.kna) + 14'(k.knb);
        return {c, t_nxt < 14'sd0, 10'(num >>> 3), 10'(num_n >>> 3)};
    endfunction

    // ---- the copy: the two results that r_up leaves
    logic [24:0] ans [4];
    for (genvar g = 0; g < 4; g++) begin : g_ans
        assign ans[g] = answer_of(c_r[g], k_r);
    end
    logic [24:0] in_a0, in_a1;    // for r and r + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_a0 <= '0;
            in_a1 <= '0;
        end else if (load) begin
            in_a0 <= r_up ? ans[2] : ans[0];
            in_a1 <= r_up ? ans[3] : ans[1];
        end
    end

    // ---- stage 1: y = floor(num / 8) of the numerator that nxt picks (0
    // where it is not positive, or c = 0), then min(15, floor(y / c)), and
    // T_lsb (data flops, no reset)
    function automatic logic [3:0] start_of(input logic [24:0] a);
        logic [3:0]        c, m;
        logic signed [9:0] nh;
        logic [8:0]        y;
        c  = a[24:21];
        nh = a[20] ? $signed(a[9:0]) : $signed(a[19:10]);
        y  = (c == 4'd0 || nh < 10'sd0) ? 9'd0 : 9'(nh);
        m  = 4'd0;
        if (c != 4'd0) begin
            for (int j = 1; j < 16; j++) begin
                if ({5'd0, c} * 9'(j) <= y) m = 4'(j);
            end
        end
        return m;
    endfunction
    logic [3:0] m_r0, m_r1;
    logic [7:0] tl_r0, tl_r1;
    always_ff @(posedge clk) begin
        m_r0  <= start_of(in_a0);
        m_r1  <= start_of(in_a1);
        tl_r0 <= {4'd0, mc} * {4'd0, in_a0[24:21]} + {4'd0, fc};
        tl_r1 <= {4'd0, mc} * {4'd0, in_a1[24:21]} + {4'd0, fc};
    end

    assign cm0 = in_a0[24:21];
    assign cm1 = in_a1[24:21];
    assign tl0 = tl_r0;
    assign tl1 = tl_r1;
    assign ds0 = {m_r0, in_a0[20]};
    assign ds1 = {m_r1, in_a1[20]};

endmodule

`default_nettype wire
