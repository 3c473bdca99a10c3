`timescale 1ps/1ps
`default_nettype none

// d_start: CPC, T_lsb and the start code of the insertion alignment d for
// both possible results of the CPC alignment b (sequencer.sv, ALIGN b and
// d), worked out from frozen inputs over the last step of b's search.
//
// Equation. b's result r_b decides CPC:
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
//
// Timing (a multicycle path by design). The last bit of b's search decides
// between two results: r_b = r or r + 1, with r the result after its
// second-last bit. load copies r and the other inputs into the in_* flops
// at the edge that decides that second-last bit; the sequencer takes one of
// the two answers at the edge that decides the last bit, 1 + N_VOTE >= 2
// edges later, choosing by that decision. Nothing else writes the in_*
// flops, so every path from them to the flops that take the answers (cpc,
// t_lsb, m1, m1g, d_per) has two logic clocks: sta/loquart.sdc states it
// (set_multicycle_path from the in_* flops of this block). The division is
// the long part.
//
// Parameters
//   D_OFF_Q   per band (8 bits each, band 0 lowest), quarter cells between
//             a's and d's crossings, 0..63 (sequencer.sv)
//
// Ports
//   clk, rst_n   input   clk_log and its synchronised reset
//   load         input   copy the inputs at this edge
//   r            input   b's result after its second-last bit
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
    input  wire  [3:0] r,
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

    // The arithmetic is affine in c: with K1 = 8 ma - 2 D and K0 = 8 fa + 4,
    //   p8 = c K1 + K0,  nxt: c (K1 - 8) + K0 < 0 (p8 < 8 c),
    //   num = c (K1 + 4) + K0 - 60, and after the period
    //   num = c (K1 + 8 mc + 4) + K0 + 8 fc - 56,
    // so the load takes the coefficients (in_kc, in_k0, in_ka, in_kb, in_kna,
    // in_knb), worked out from flops that stood still since a and c, and the
    // two-clock path holds one product of c per term. Ranges: K1 in
    // -126..120, every coefficient in -126..244, every product within 14 bits
    // signed.
    localparam int KW = 10;
    logic [3:0] in_r, in_s, in_mc, in_fc;
    logic       in_b2, in_up;
    logic signed [KW-1:0] in_kc, in_k0, in_ka, in_kb, in_kna, in_knb;
    logic signed [KW-1:0] k1, k0;
    assign k1 = KW'(8 * int'(ma)) - KW'(2 * int'(D_OFF_Q[8*band +: 8]));
    assign k0 = KW'(8 * int'(fa) + 4);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_r   <= 4'd0;
            in_s   <= 4'd0;
            in_mc  <= 4'd0;
            in_fc  <= 4'd0;
            in_b2  <= 1'b0;
            in_up  <= 1'b0;
            in_kc  <= '0;
            in_k0  <= '0;
            in_ka  <= '0;
            in_kb  <= '0;
            in_kna <= '0;
            in_knb <= '0;
        end else if (load) begin
            in_r   <= r;
            in_s   <= s;
            in_mc  <= mc;
            in_fc  <= fc;
            in_b2  <= b2;
            in_up  <= nb_up;
            in_kc  <= k1 - KW'(8);
            in_k0  <= k0;
            in_ka  <= k1 + KW'(4);
            in_kb  <= k0 - KW'(60);
            in_kna <= k1 + KW'(8 * int'(mc) + 4);
            in_knb <= k0 + KW'(8 * int'(fc) - 56);
        end
    end

    // For each result: CPC, T_lsb, nxt and y = floor(num / 8) (0 where num
    // <= 0), then m = min(15, floor(y / c)) by a four-step restoring
    // division, in bit widths that hold every value (not the 32 bits of
    // an int): floor(num / (8 c)) = floor(floor(num / 8) / c) for num > 0.
    // Every input is an argument, so that a continuous assignment follows
    // each of them. Widths: p8 lies in -1890..1924 and after the period
    // (at most 1924 + 1804) in 14 bits signed; y <= 481.
    function automatic logic [3:0] cpc_of(input logic [3:0] rb, input logic b2i, input logic upi,
                                          input logic [3:0] fci, input logic [3:0] si);
        if (!b2i) return upi ? fci - rb : rb - fci;
        return fci + si - rb;
    endfunction

    // {nxt, y[8:0]}
    function automatic logic [9:0] stage1_of(input logic [3:0] c,
                                             input logic signed [KW-1:0] kc, input logic signed [KW-1:0] kz,
                                             input logic signed [KW-1:0] ka, input logic signed [KW-1:0] kb,
                                             input logic signed [KW-1:0] kna, input logic signed [KW-1:0] knb);
        logic signed [13:0] cs, t_nxt, num, num_n;
        logic               nxt;
        logic [8:0]         y;
        cs    = $signed({10'd0, c});
        t_nxt = cs * 14'(kc) + 14'(kz);
        num   = cs * 14'(ka) + 14'(kb);
        num_n = cs * 14'(kna) + 14'(knb);
        nxt   = (t_nxt < 14'sd0);
        if (nxt) num = num_n;
        y = (c == 4'd0 || num <= 14'sd0) ? 9'd0 : 9'(num >>> 3);
        return {nxt, y};
    endfunction

    // min(15, floor(y / c)), 0 for c = 0
    function automatic logic [3:0] div_of(input logic [8:0] y, input logic [3:0] c);
        logic [8:0] rem;
        logic [3:0] m;
        if (c == 4'd0) return 4'd0;
        if ({1'b0, y} >= {2'b00, c, 4'd0}) return 4'd15;
        rem = y;
        m   = 4'd0;
        for (int k = 3; k >= 0; k--) begin
            if ({1'b0, rem} >= (10'(c) << k)) begin
                rem  = 9'({1'b0, rem} - (10'(c) << k));
                m[k] = 1'b1;
            end
        end
        return m;
    endfunction

    assign cm0 = cpc_of(in_r, in_b2, in_up, in_fc, in_s);
    assign cm1 = cpc_of(in_r + 4'd1, in_b2, in_up, in_fc, in_s);
    assign tl0 = {4'd0, in_mc} * {4'd0, cm0} + {4'd0, in_fc};
    assign tl1 = {4'd0, in_mc} * {4'd0, cm1} + {4'd0, in_fc};
    logic [9:0] s1_0, s1_1;
    assign s1_0 = stage1_of(cm0, in_kc, in_k0, in_ka, in_kb, in_kna, in_knb);
    assign s1_1 = stage1_of(cm1, in_kc, in_k0, in_ka, in_kb, in_kna, in_knb);
    assign ds0  = {div_of(s1_0[8:0], cm0), s1_0[9]};
    assign ds1  = {div_of(s1_1[8:0], cm1), s1_1[9]};

endmodule

`default_nettype wire
