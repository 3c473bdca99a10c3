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
//     p8 = c K1 + K0, num = c (K1 + 4) + K0 - 60 = p8 + 4 c - 60, so
//     nxt: p8 < 8 c, that is num < 12 c - 60, and after the period
//     num' = num + 8 (mc c + fc) + 4 = num + 8 T_lsb + 4,
//   then y = floor(num / 8), or floor((num + 4) / 8) + T_lsb after the
//   period (0 where the numerator is not positive or c = 0), and
//   m = min(15, floor(y / c)) = the count of the multiples j c, j = 1..15,
//   at most y (floor(num / (8 c)) = floor(floor(num / 8) / c) for num > 0):
//   one product with a coefficient (c (K1 + 4)) and T_lsb's (mc c) for
//   each result.
//
// Widths, from the codes' ranges (no 32-bit int), over every code and every
// D_OFF_Q entry 0..63: K1 + 4 in -122..124 and K0 - 60 in -56..64 (10 bits
// signed), num in -1886..1924 (12 bits signed), the floor(/ 8) terms and y
// in -236..481 (10 bits signed; y 0..481, 9 bits), 12 c - 60 in -60..120,
// T_lsb <= 240 (8 bits).
//
// Timing: a pipeline of registered stages, each one logic clock. b's last
// bit decides between two results: r_b = r or r + 1, with r = r_base or
// r_base + 2 (r_up, the second-last bit's decision), r_base the result
// before it, which has stood still since the bit before (1 + N_VOTE >= 2
// edges). Two free-running stages: k takes the coefficients K1 + 4 and
// K0 - 60 from codes that stood still since a, c takes CPC for all four
// results r_base + 0..3. load copies, at the edge that decides the
// second-last bit, CPC, num and T_lsb (the products) of the two results
// that r_up leaves; stage 1 (free-running) works out nxt, picks the
// numerator and divides; the sequencer takes one of the two answers at the
// edge that decides the last bit, 1 + N_VOTE >= 2 edges after the copy,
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
    parameter logic [63:0] D_OFF_Q = 64'h0B0C_0D0E_0F12_1317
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

    // ---- stage k: the coefficients K1 + 4 and K0 - 60, from codes that
    // stood still since a (data flops, no reset)
    logic [7:0]           d_off;
    logic signed [KW-1:0] k1, k0, ka_r, kb_r;
    assign d_off = D_OFF_Q[8*band +: 8];
    assign k1    = $signed({3'b000, ma, 3'b000}) - $signed({1'b0, d_off, 1'b0});
    assign k0    = $signed({3'b000, fa, 3'b100});
    always_ff @(posedge clk) begin
        ka_r <= k1 + KW'(4);
        kb_r <= k0 - KW'(60);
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

    // {c, num, T_lsb} for one result r_b: num = c (K1 + 4) + K0 - 60 and
    // T_lsb = mc c + fc, the products; nxt and the numerator after the
    // period follow from them in stage 1
    function automatic logic [23:0] answer_of(input logic [3:0] c, input logic signed [KW-1:0] ka,
                                              input logic signed [KW-1:0] kb, input logic [3:0] mci,
                                              input logic [3:0] fci);
        logic signed [11:0] num;
        logic        [7:0]  tl;
        num = $signed({8'd0, c}) * 12'(ka) + 12'(kb);
        tl  = {4'd0, mci} * {4'd0, c} + {4'd0, fci};
        return {c, num, tl};
    endfunction

    // ---- the copy: the two results that r_up leaves
    logic [23:0] ans [4];
    for (genvar g = 0; g < 4; g++) begin : g_ans
        assign ans[g] = answer_of(c_r[g], ka_r, kb_r, mc, fc);
    end
    logic [23:0] in_a0, in_a1;    // for r and r + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_a0 <= '0;
            in_a1 <= '0;
        end else if (load) begin
            in_a0 <= r_up ? ans[2] : ans[0];
            in_a1 <= r_up ? ans[3] : ans[1];
        end
    end

    // ---- stage 1: nxt = (p8 < 8 c) = (num < 12 c - 60); y = floor(num / 8)
    // or, after the period, floor((num + 4) / 8) + T_lsb (0 where not
    // positive, or c = 0); then min(15, floor(y / c)) (data flops, no reset)
    function automatic logic [4:0] start_of(input logic [23:0] a);
        logic [3:0]         c, m;
        logic signed [11:0] num, lim;
        logic signed [9:0]  nh;
        logic               nxt;
        logic [8:0]         y;
        c   = a[23:20];
        num = $signed(a[19:8]);
        lim = $signed({5'd0, c, 3'b000}) + $signed({6'd0, c, 2'b00}) - 12'sd60;
        nxt = num < lim;
        nh  = nxt ? 10'((num + 12'sd4) >>> 3) + $signed({2'b00, a[7:0]}) : 10'(num >>> 3);
        y   = (c == 4'd0 || nh < 10'sd0) ? 9'd0 : 9'(nh);
        m   = 4'd0;
        if (c != 4'd0) begin
            for (int j = 1; j < 16; j++) begin
                if ({5'd0, c} * 9'(j) <= y) m = 4'(j);
            end
        end
        return {m, nxt};
    endfunction
    logic [4:0] ds_r0, ds_r1;
    always_ff @(posedge clk) begin
        ds_r0 <= start_of(in_a0);
        ds_r1 <= start_of(in_a1);
    end

    assign cm0 = in_a0[23:20];
    assign cm1 = in_a1[23:20];
    assign tl0 = in_a0[7:0];
    assign tl1 = in_a1[7:0];
    assign ds0 = ds_r0;
    assign ds1 = ds_r1;

endmodule

`default_nettype wire
