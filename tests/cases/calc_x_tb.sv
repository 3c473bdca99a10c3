`timescale 1ps/1ps
`default_nettype none

// calc_x_tb: rtl/calc_x.sv's pipeline against the equation in its loop form
// (the header's first form, in integers: ref_x below), for every input:
// m1_b, f1_b, cpc, mc and fc over 0..15 and both results of the last bit,
// at the parameters OUT_CODES and PD_OFF_8 (the shipped 0 and 3 unless
// given with -P). Each input runs the pipeline's shortest timing: the
// stable codes change two edges before the copy of f1_b, the outputs are
// read before the third edge after the copy (where the sequencer takes them)
// for sel = 0 and 1. Checks x_m, x_f, x_clamp, x_ntc and x_est (five checks
// a result); and, first, X from the inputs' reset values alone (R_M1 9,
// R_F1 6, R_C 5, R_MC 11, R_FC 7, no copy: the insertion preset's window of
// one bit), read before the third edge after reset (two checks); prints "calc_x_tb: N passed, M failed". STRIDE > 1 takes every
// STRIDE-th input only (1: all 2^20).
module calc_x_tb;
    parameter int OUT_CODES = 0;
    parameter int PD_OFF_8  = 3;
    parameter int STRIDE    = 1;

    `include "tb_chk.svh"

    // the loop form (the header's equation as written before the
    // rearrangement): {x_m, x_f, x_clamp, x_ntc, x_est}
    function automatic logic [18:0] ref_x(input int m1, input int f, input int c,
                                          input int mcv, input int fcv);
        int q3, rem3, xc, xe, est, nt;
        q3   = 3 * mcv;
        rem3 = q3 % 4;
        xc   = m1 - q3 / 4;
        xe   = 8 * f + 4 - (2 * rem3 * c + 6 * fcv + 3) - 8 * OUT_CODES;
        nt   = 0;
        for (int k = 0; k < 2; k++) begin
            est = 8 * c * xc + xe;
            if (est < 0) begin
                xc = xc + mcv;
                xe = xe + 8 * fcv + 4;
                nt = nt + 1;
            end
        end
        xe  = xe - ((2 + 8 * nt) * PD_OFF_8 + 4) / 8;
        est = (8 * c * xc + xe + 4) / 8;
        xe  = (xe >= 0) ? (xe + 4) / 8 : -((-xe + 3) / 8);
        for (int k = 0; k < 16; k++) begin
            if (xe < 0 && c > 0)  begin xc = xc - 1; xe = xe + c; end
            if (xe > 15 && c > 0) begin xc = xc + 1; xe = xe - c; end
        end
        for (int k = 0; k < 2; k++)
            if (xc < 0 && c > 0 && xe >= c) begin xc = xc + 1; xe = xe - c; end
        if (xe < 2 && xe + c <= 15 && xc > 0)  begin xc = xc - 1; xe = xe + c; end
        if (xe > 13 && xe - c >= 0 && xc < 15) begin xc = xc + 1; xe = xe - c; end
        ref_x[10] = 1'b0;
        if (xc < 0)       begin xc = 0;  xe = 0;  ref_x[10] = 1'b1; end
        else if (xc > 15) begin xc = 15; xe = 15; ref_x[10] = 1'b1; end
        if (xe < 0)       begin xe = 0;  ref_x[10] = 1'b1; end
        else if (xe > 15) begin xe = 15; ref_x[10] = 1'b1; end
        ref_x[18:15] = 4'(xc);
        ref_x[14:11] = 4'(xe);
        ref_x[9:8]   = 2'(nt);
        ref_x[7:0]   = (est < 0) ? 8'd0 : ((est > 255) ? 8'd255 : 8'(est));
    endfunction

    logic       clk = 1'b0, rst_n = 1'b0, load = 1'b0, sel = 1'b0;
    logic [3:0] m1_b = 4'd0, f1_b = 4'd0, cpc = 4'd0, mc = 4'd0, fc = 4'd0;
    logic [3:0] x_m, x_f;
    logic       x_clamp;
    logic [1:0] x_ntc;
    logic [7:0] x_est;

    calc_x #(.OUT_CODES(OUT_CODES), .PD_OFF_8(PD_OFF_8)) dut (
        .clk(clk), .rst_n(rst_n), .load(load), .m1_b(m1_b), .f1_b(f1_b), .cpc(cpc),
        .mc(mc), .fc(fc), .sel(sel), .x_m(x_m), .x_f(x_f), .x_clamp(x_clamp),
        .x_ntc(x_ntc), .x_est(x_est));

    // the insertion preset's window of one bit: no copy, the inputs at their
    // reset values from reset on, X read before the third edge after reset
    localparam int RM1 = 9, RF1 = 6, RC = 5, RMC = 11, RFC = 7;
    logic [3:0] r_m, r_f;
    logic       r_clamp;
    logic [1:0] r_ntc;
    logic [7:0] r_est;
    calc_x #(.OUT_CODES(OUT_CODES), .PD_OFF_8(PD_OFF_8), .R_M1(RM1), .R_F1(RF1), .R_C(RC),
             .R_MC(RMC), .R_FC(RFC)) dut_r (
        .clk(clk), .rst_n(rst_n), .load(1'b0), .m1_b(4'(RM1)), .f1_b(4'(RF1)), .cpc(4'(RC)),
        .mc(4'(RMC)), .fc(4'(RFC)), .sel(sel), .x_m(r_m), .x_f(r_f), .x_clamp(r_clamp),
        .x_ntc(r_ntc), .x_est(r_est));

    task automatic edge1;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    logic [18:0] want;
    initial begin
        edge1;
        rst_n = 1'b1;
        edge1;
        edge1;
        for (int s = 0; s < 2; s++) begin
            sel = 1'(s);
            #1;
            want = ref_x(RM1, RF1 + s, RC, RMC, RFC);
            chk($sformatf("reset values +%0d", s), int'({r_m, r_f, r_clamp, r_ntc, r_est}), int'(want));
        end
        for (int v = 0; v < (1 << 20); v += STRIDE) begin
            // the stable codes change after an edge, two edges before the copy
            {m1_b, f1_b, cpc, mc, fc} = 20'(v);
            edge1;                 // stage p
            load = 1'b1;
            edge1;                 // stage a; the copy of f1_b
            load = 1'b0;
            f1_b = ~f1_b;          // not read after the copy
            edge1;                 // stage 1
            edge1;                 // stage 2; the outputs are read before the next edge
            f1_b = ~f1_b;
            for (int s = 0; s < 2; s++) begin
                sel = 1'(s);
                #1;
                want = ref_x(int'(m1_b), int'(f1_b) + s, int'(cpc), int'(mc), int'(fc));
                chk($sformatf("x_m %0d %0d %0d %0d %0d +%0d", m1_b, f1_b, cpc, mc, fc, s), int'(x_m), int'(want[18:15]));
                chk("x_f", int'(x_f), int'(want[14:11]));
                chk("x_clamp", int'(x_clamp), int'(want[10]));
                chk("x_ntc", int'(x_ntc), int'(want[9:8]));
                chk("x_est", int'(x_est), int'(want[7:0]));
            end
        end
        $display("calc_x_tb: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $finish_and_return(1);
        $finish(0);
    end
endmodule

`default_nettype wire
