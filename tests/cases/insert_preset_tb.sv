`timescale 1ps/1ps
`default_nettype none

// insert_preset_tb: self-checking Icarus bench of loquart_ctrl's insertion
// preset (START_PRESET = 3, the loop bench's build, make insert-rtl): the
// sequencer starts at the insertion alignment d with the state a model cold
// start had before it, searches the last DBITS bits around the model's
// result, computes X and unparks.
//
// The phase detector is a stand-in: early = 1 while fine line 1's code is at
// most R, so the search's true result is R. Every instance has band 2, CPC 4,
// a's result (6, 5), c's result mc = 7, fc = 6 (T_lsb 34), d's coarse code 3,
// d_per 0, the period 20 half cells. X by the header's arithmetic
// (calc_x.sv; PD_OFF_8 = 3): B = 8 gives (5, 9), 29 codes, nt 1;
// B = 11 gives (5, 12), 32 codes.
// Cases:
//   u_win  DBITS 2, the model's B 7 (window 6..9), R 8: found in the window,
//          two steps (d ends at the 4th logic clock, X set at the 5th,
//          strobe_en at the 6th)
//   u_out  DBITS 2, the model's B 7, R 11: the window's top (9) is reached,
//          the whole search follows at the same coarse code (X at the 13th
//          logic clock, strobe_en at the 14th), never a wrong result
//   u_full DBITS 4, R 11: the whole search (X at the 9th logic clock)
//   u_top  DBITS 2, the model's B 14 (window 12..15), R 15: the top of the
//          codes, a coarse retry as in the cold start (m1 + 1, f1 = 8)
// Each checks the codes, pd_dsel, strobe_en and the state at the edges
// named, and u_win its registers 12 (nt) and 14 (x_code).
// Prints "insert_preset_tb: N passed, M failed" as its last line and returns
// exit code 1 when a check failed.
module insert_preset_tb;

    localparam int T_LOG = 2000;   // clk_log, ps
    localparam int T_HK  = 10000;  // clk_hk, ps

    logic        clk_log = 1'b0;
    logic        clk_hk  = 1'b0;
    logic        rst_n;
    logic [15:0] q       = 16'h07ff;
    logic [3:0]  addr    = 4'd0;

    wire [20:0] o_win, o_out, o_full, o_top;
    wire [15:0] e_win, e_out, e_full, e_top, s_win, s_out, s_full, s_top;
    wire [7:0]  r_win, r_out, r_full, r_top;
    wire        y_win  = (o_win[11:8]  <= 4'd8);
    wire        y_out  = (o_out[11:8]  <= 4'd11);
    wire        y_full = (o_full[11:8] <= 4'd11);
    wire        y_top  = (o_top[11:8]  <= 4'd15);

    loquart_ctrl #(.START_PRESET(3), .RST_STAGES(0), .BAND(2), .CPC(4), .M2_PRESET(6), .F_PRESET(5),
                   .MC_PRESET(7), .FC_PRESET(6), .PH_PRESET(20), .M1_PRESET(3), .F1_PRESET(7),
                   .DPER_PRESET(0), .DBITS(2))
        u_win (.in_vec({clk_log, rst_n, y_win, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
               .out_vec(o_win), .en_vec(e_win), .stat_vec(s_win), .rd_vec(r_win));
    loquart_ctrl #(.START_PRESET(3), .RST_STAGES(0), .BAND(2), .CPC(4), .M2_PRESET(6), .F_PRESET(5),
                   .MC_PRESET(7), .FC_PRESET(6), .PH_PRESET(20), .M1_PRESET(3), .F1_PRESET(7),
                   .DPER_PRESET(0), .DBITS(2))
        u_out (.in_vec({clk_log, rst_n, y_out, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
               .out_vec(o_out), .en_vec(e_out), .stat_vec(s_out), .rd_vec(r_out));
    loquart_ctrl #(.START_PRESET(3), .RST_STAGES(0), .BAND(2), .CPC(4), .M2_PRESET(6), .F_PRESET(5),
                   .MC_PRESET(7), .FC_PRESET(6), .PH_PRESET(20), .M1_PRESET(3), .F1_PRESET(7),
                   .DPER_PRESET(0), .DBITS(4))
        u_full (.in_vec({clk_log, rst_n, y_full, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
                .out_vec(o_full), .en_vec(e_full), .stat_vec(s_full), .rd_vec(r_full));
    loquart_ctrl #(.START_PRESET(3), .RST_STAGES(0), .BAND(2), .CPC(4), .M2_PRESET(6), .F_PRESET(5),
                   .MC_PRESET(7), .FC_PRESET(6), .PH_PRESET(20), .M1_PRESET(3), .F1_PRESET(14),
                   .DPER_PRESET(0), .DBITS(2))
        u_top (.in_vec({clk_log, rst_n, y_top, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
               .out_vec(o_top), .en_vec(e_top), .stat_vec(s_top), .rd_vec(r_top));

    `include "bin_of_gray.svh"

    `include "tb_chk.svh"

    always #(T_HK / 2) clk_hk = ~clk_hk;
    // clk_log runs once reset is released; edges counted from 1
    int n_edge = 0;
    initial begin
        @(posedge rst_n);
        #(T_LOG / 2);
        forever begin
            #(T_LOG / 2) clk_log = 1'b1;
            n_edge++;
            #(T_LOG / 2) clk_log = 1'b0;
        end
    end
    // the logic clock edge at which strobe_en first rose, per instance
    int en_win = 0, en_out = 0, en_full = 0;
    always @(posedge s_win[15])  if (en_win == 0)  en_win  = n_edge;
    always @(posedge s_out[15])  if (en_out == 0)  en_out  = n_edge;
    always @(posedge s_full[15]) if (en_full == 0) en_full = n_edge;

    // after logic clock edge n (100 ps after it)
    task automatic after_edge(input int n);
        while (n_edge < n) @(posedge clk_log);
        #100;
    endtask

    task automatic read_reg(input int a, output int v);
        addr = 4'(a);
        repeat (2) @(posedge clk_hk);
        #1;
        v = r_win;
    endtask

    int v;
    initial begin
        #1 rst_n = 1'b0;
        #999;
        // from reset: the state before d, d's first trial in its window
        chk("reset b", o_win[19:17], 2);
        chk("reset hb", o_win[16], 0);
        chk("reset m1", bin_of_gray(o_win[15:12]), 3);
        chk("reset f1 (window 6..9, trial 8)", o_win[11:8], 8);
        chk("reset m2", bin_of_gray(o_win[7:4]), 6);
        chk("reset f2", o_win[3:0], 5);
        chk("reset pd_dsel", s_win[11], 1);
        chk("reset pd_csel", s_win[10], 0);
        chk("reset strobe_en", s_win[15], 0);
        chk("u_top reset f1 (window 12..15, trial 14)", o_top[11:8], 14);
        chk("u_full reset f1 (trial 8)", o_full[11:8], 8);
        #1000 rst_n = 1'b1;
        after_edge(2);
        chk("u_win edge 2 f1", o_win[11:8], 9);
        chk("u_win edge 2 pd_dsel", s_win[11], 1);
        after_edge(3);
        chk("u_win edge 3 parked", s_win[15], 0);
        after_edge(4);
        // d ends at edge 4: the period path back at a's result; X follows
        // one edge later (calc_x, sequencer.sv)
        chk("u_win m2 at a's result", bin_of_gray(o_win[7:4]), 6);
        chk("u_win f2 at a's result", o_win[3:0], 5);
        chk("u_win pd_dsel after d", s_win[11], 0);
        chk("u_win cal_fail", s_win[12], 0);
        chk("u_win edge 4: B in the set path", o_win[11:8], 8);
        chk("u_out edge 4: whole search from 8", o_out[11:8], 8);
        chk("u_out edge 4 m1", bin_of_gray(o_out[15:12]), 3);
        chk("u_out edge 4 pd_dsel", s_out[11], 1);
        chk("u_top edge 4: coarse retry m1", bin_of_gray(o_top[15:12]), 4);
        chk("u_top edge 4: coarse retry f1", o_top[11:8], 8);
        chk("u_top edge 4 pd_dsel", s_top[11], 1);
        after_edge(5);
        // X = (5, 9) from B = 8
        chk("u_win X m1", bin_of_gray(o_win[15:12]), 5);
        chk("u_win X f1", o_win[11:8], 9);
        after_edge(6);
        chk("u_win strobe_en at edge 6", en_win, 6);
        after_edge(9);
        chk("u_full X m1", bin_of_gray(o_full[15:12]), 5);
        chk("u_full X f1", o_full[11:8], 12);
        after_edge(13);
        chk("u_out X m1", bin_of_gray(o_out[15:12]), 5);
        chk("u_out X f1", o_out[11:8], 12);
        after_edge(15);
        chk("u_out strobe_en at edge 14", en_out, 14);
        chk("u_full strobe_en at edge 10", en_full, 10);
        repeat (6) @(posedge clk_hk);
        read_reg(8, v);
        chk("u_win status state TRACK", v >> 4, 6);
        read_reg(14, v);
        chk("u_win reg 14 x_code", v, 29);
        read_reg(12, v);
        chk("u_win reg 12 nt", v >> 6, 1);
        chk("u_win reg 12 period", v & 63, 20);
        read_reg(13, v);
        chk("u_win reg 13 t_lsb", v, 34);
        $display("insert_preset_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
