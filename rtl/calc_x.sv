`timescale 1ps/1ps
`default_nettype none

// calc_x: the strobe's set position X at the end of the insertion alignment
// d (step e of the cold start, sequencer.sv), from frozen inputs over
// several logic clocks.
//
// Equation (in eighths of a fine code; each search result r stands for
// r + 1/2, the search ending at the last code whose path was still early)
//   X = B - round(3 T / 4) - OUT_CODES, plus T while negative (nt times,
//   at most twice), with B = (m1_b cells, f1_b codes), d's result, and
//   T = (mc cells, fc codes), c's result, worked out in cells and fine
//   codes, (m1_b, f1_b) - (3 mc / 4 cells, 3 fc / 4 codes), so that CPC (an
//   integer, off the true ratio by up to half a code) enters only the
//   quarter cells of 3 mc / 4 and the normalisation of the fine code, not
//   every cell of T: with T_lsb = mc CPC + fc the error would grow by up to
//   mc / 2 codes:
//     xc = m1_b - floor(3 mc / 4),  xe = 8 f1_b + 4 - (2 (3 mc mod 4) c
//          + 6 fc + 3) - 8 OUT_CODES
//     while 8 c xc + xe < 0 (twice at most): xc += mc, xe += 8 fc + 4, nt += 1
//   The detector's decision point: a data edge up to PD_OFF_8 eighths of a
//   code after the clock's still reads early, so B and T read long by it and
//   X = B - 3 T / 4 + nt T by (1/4 + nt) of it, which is taken off:
//     xe -= ((2 + 8 nt) PD_OFF_8 + 4) / 8
//     x_est = (8 c xc + xe + 4) / 8, saturated to 0..255 (X in fine codes)
//   Then xe is rounded to whole codes and kept inside 0..15 by moving whole
//   cells (xe += c, xc -= 1 while xe < 0; xe -= c, xc += 1 while xe > 15),
//   moved a cell inwards when within 2 of an end (when that keeps it inside
//   0..15: a drift of a few codes then needs no carry of the set path), and
//   clamped at the coarse ends (x_clamp), never wrapped.
//
// Timing (a multicycle path by design). load copies the inputs into the
// in_* flops at the edge that sets the trial of d's last bit, with B's fine
// code one of the two results that bit can give (the sequencer has one
// calc_x for each), 1 + N_VOTE >= 2 edges before d's decision; nothing else
// writes them until then, and the sequencer takes the chosen outputs one
// edge after the decision, three or more edges after the copy, so every
// path from in_* to the flops that take x_m, x_f, x_clamp, x_ntc and x_est
// has three logic clocks: sta/loquart.sdc states it (set_multicycle_path
// from the in_* flops of this block). The arithmetic is some 60 cells deep
// (about 3.7 ns at SS against 4.8 ns for three logic clocks at 5.0 GHz / 8).
// The strobe is enabled with X, one edge later than if X were taken at the
// decision itself.
//
// Parameters
//   OUT_CODES, PD_OFF_8  see sequencer.sv (0..31, -16..16)
//   F1_ADD          added to the copied fine code, 0 or 1 (the sequencer's
//                   two calc_x take the same copy, r, for r and r + 1)
//   R_M1, R_F1, R_C, R_MC, R_FC  the copies' reset values, 0..15 (the
//                   insertion preset's window of one bit, whose trial is set
//                   from reset; 0 otherwise)
//
// Ports
//   clk, rst_n       input   clk_log and its synchronised reset
//   load             input   copy the inputs at this edge (the last bit's trial)
//   m1_b, f1_b       input   B: d's coarse code and one fine result of its last bit
//   cpc, mc, fc      input   CPC and c's result (T)
//   x_m, x_f         output  the set path's codes of X (combinational from in_*)
//   x_clamp          output  X was clamped at a coarse end
//   x_ntc            output  nt, the periods added (0..2)
//   x_est            output  X in fine codes, 0..255
module calc_x #(
    parameter int OUT_CODES = 0,
    parameter int PD_OFF_8  = 3,
    parameter int F1_ADD    = 0,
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
        if (F1_ADD < 0 || F1_ADD > 1) begin : g_bad_add
            $error("calc_x: F1_ADD must be 0 or 1, got %0d", F1_ADD);
        end
        if (R_M1 < 0 || R_M1 > 15 || R_F1 < 0 || R_F1 > 15 || R_C < 0 || R_C > 15
            || R_MC < 0 || R_MC > 15 || R_FC < 0 || R_FC > 15) begin : g_bad_r
            $error("calc_x: the copies' reset values must lie in 0..15");
        end
    endgenerate

    // the frozen inputs (the multicycle path's start points)
    logic [3:0] in_m1, in_f1, in_c, in_mc, in_fc;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_m1 <= 4'(R_M1);
            in_f1 <= 4'(R_F1);
            in_c  <= 4'(R_C);
            in_mc <= 4'(R_MC);
            in_fc <= 4'(R_FC);
        end else if (load) begin
            in_m1 <= m1_b;
            in_f1 <= f1_b;
            in_c  <= cpc;
            in_mc <= mc;
            in_fc <= fc;
        end
    end

    always_comb begin : calc
        int q3, rem3, xc, xe, est, c, nt;
        c    = int'(in_c);
        q3   = 3 * int'(in_mc);
        rem3 = q3 % 4;
        xc   = int'(in_m1) - q3 / 4;
        xe   = 8 * (int'(in_f1) + F1_ADD) + 4 - (2 * rem3 * c + 6 * int'(in_fc) + 3) - 8 * OUT_CODES;
        nt = 0;
        for (int k = 0; k < 2; k++) begin
            est = 8 * c * xc + xe;
            if (est < 0) begin
                xc = xc + int'(in_mc);
                xe = xe + 8 * int'(in_fc) + 4;
                nt = nt + 1;
            end
        end
        xe = xe - ((2 + 8 * nt) * PD_OFF_8 + 4) / 8;
        est = (8 * c * xc + xe + 4) / 8;
        // round to whole codes, then keep the fine code inside 0..15
        xe = (xe >= 0) ? (xe + 4) / 8 : -((-xe + 3) / 8);
        for (int k = 0; k < 16; k++) begin
            if (xe < 0 && c > 0)  begin xc = xc - 1; xe = xe + c; end
            if (xe > 15 && c > 0) begin xc = xc + 1; xe = xe - c; end
        end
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

endmodule

`default_nettype wire
