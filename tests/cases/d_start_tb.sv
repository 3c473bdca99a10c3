`timescale 1ps/1ps
`default_nettype none

// d_start_tb: rtl/d_start.sv's pipeline against the equation as its header
// first gives it (the position p8, nxt and the start code by a restoring
// division, in integers: ref_d below), at the shipped D_OFF_Q. Two sweeps:
//   1. every a's and c's result (ma, fa, mc, fc), band, r_base and r_up,
//      with b1 below (c = r_b - fc: every CPC 0..15 for each fc);
//   2. every r_base, r_up, b's form (b1 below and above, b2) and shift s
//      and fc, at ma 7, fa 5, mc 9, band 2.
// Each input runs the pipeline's shortest timing: the codes change two
// edges before the copy, the outputs are read before the second edge after
// it (where the sequencer takes them). Checks cm, tl and ds for r and r + 1
// (six checks an input); prints "d_start_tb: N passed, M failed". STRIDE > 1
// takes every STRIDE-th input of sweep 1 only.
module d_start_tb;
    parameter int STRIDE = 1;
    localparam logic [63:0] D_OFF_Q = 64'h090A_0B0C_0D0F_1014;

    `include "tb_chk.svh"

    // {cpc, t_lsb, m, nxt} for b's result rb
    function automatic logic [17:0] ref_d(input int rb, input int b2i, input int upi, input int si,
                                          input int bnd, input int mai, input int fai,
                                          input int mci, input int fci);
        int c, dq, p8, num, nxt, y, m, rem;
        c   = (b2i != 0) ? ((fci + si - rb) & 15) : ((upi != 0) ? ((fci - rb) & 15) : ((rb - fci) & 15));
        dq  = int'(D_OFF_Q[8*bnd +: 8]);
        p8  = 8 * mai * c + 8 * fai + 4 - 2 * dq * c;
        nxt = (p8 < 8 * c) ? 1 : 0;
        if (nxt != 0) p8 = p8 + 8 * mci * c + 8 * fci + 4;
        num = p8 - 60 + 4 * c;
        y   = (c == 0 || num <= 0) ? 0 : num / 8;
        m   = 0;
        if (c != 0) begin
            if (y >= 16 * c) m = 15;
            else begin
                rem = y;
                for (int k = 3; k >= 0; k--) begin
                    if (rem >= (c << k)) begin rem = rem - (c << k); m = m + (1 << k); end
                end
            end
        end
        ref_d = {4'(c), 8'(mci * c + fci), 4'(m), 1'(nxt), 1'b0};
    endfunction

    logic       clk = 1'b0, rst_n = 1'b0, load = 1'b0;
    logic [3:0] r_base = 4'd0, s = 4'd0, ma = 4'd0, fa = 4'd0, mc = 4'd0, fc = 4'd0;
    logic       r_up = 1'b0, b2 = 1'b0, nb_up = 1'b0;
    logic [2:0] band = 3'd0;
    logic [3:0] cm0, cm1;
    logic [7:0] tl0, tl1;
    logic [4:0] ds0, ds1;

    d_start #(.D_OFF_Q(D_OFF_Q)) dut (
        .clk(clk), .rst_n(rst_n), .load(load), .r_base(r_base), .r_up(r_up), .b2(b2),
        .nb_up(nb_up), .s(s), .band(band), .ma(ma), .fa(fa), .mc(mc), .fc(fc),
        .cm0(cm0), .cm1(cm1), .tl0(tl0), .tl1(tl1), .ds0(ds0), .ds1(ds1));

    task automatic edge1;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    // one input through the pipeline, then the six checks
    task automatic run1;
        logic [17:0] w0, w1;
        int          r;
        edge1;                     // stage k
        load = 1'b1;
        edge1;                     // the copy
        load  = 1'b0;
        r_up  = ~r_up;             // not read after the copy
        edge1;                     // stage 1; the outputs are read before the next edge
        r_up  = ~r_up;
        #1;
        r  = int'(r_base) + (r_up ? 2 : 0);
        w0 = ref_d(r, int'(b2), int'(nb_up), int'(s), int'(band), int'(ma), int'(fa), int'(mc), int'(fc));
        w1 = ref_d(r + 1, int'(b2), int'(nb_up), int'(s), int'(band), int'(ma), int'(fa), int'(mc), int'(fc));
        chk($sformatf("cm0 r %0d+%0d b2 %0d up %0d s %0d band %0d a %0d,%0d c %0d,%0d",
                      r_base, r_up, b2, nb_up, s, band, ma, fa, mc, fc), int'(cm0), int'(w0[17:14]));
        chk("cm1", int'(cm1), int'(w1[17:14]));
        chk("tl0", int'(tl0), int'(w0[13:6]));
        chk("tl1", int'(tl1), int'(w1[13:6]));
        chk("ds0", int'(ds0), int'(w0[5:1]));
        chk("ds1", int'(ds1), int'(w1[5:1]));
    endtask

    initial begin
        edge1;
        rst_n = 1'b1;
        for (int v = 0; v < (1 << 24); v += STRIDE) begin
            {ma, fa, mc, fc, band, r_base, r_up} = 24'(v);
            b2 = 1'b0; nb_up = 1'b0; s = 4'd0;
            run1;
        end
        for (int v = 0; v < (3 << 13); v++) begin
            {r_base, r_up, s, fc} = 13'(v);
            b2    = (v >> 13) == 2;
            nb_up = (v >> 13) == 1;
            ma = 4'd7; fa = 4'd5; mc = 4'd9; band = 3'd2;
            run1;
        end
        $display("d_start_tb: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $finish_and_return(1);
        $finish(0);
    end
endmodule

`default_nettype wire
