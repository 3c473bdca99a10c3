`timescale 1ps/1ps
`default_nettype none

// ctrl_preset_tb: self-checking Icarus bench of loquart_ctrl's preset start
// (START_PRESET = 1, as make rtl builds it for the transistor loop bench) with
// the loop bench's presets: no flop on early (EARLY_STAGES = 0), the
// multiplexer timing rule read RULE_SHIFT = 3 taps back, and a set path DF = -2
// fine codes from the period path, with its carry into m1.
//
// Cases: reset codes of both paths; the first update at the first clock edge
// (one update of delay); a coarse step on overflow that the shifted rule
// allows, with the set path following; a step that the shifted rule holds
// back although the unshifted taps agree (rule_wait set); the set path's
// borrow into m1 as the fine code runs down, and back; a step of the set path
// from m1 = 2, whose rule reads a tap before the line (high).
// Prints "ctrl_preset_tb: N passed, M failed" as its last line and returns
// exit code 1 when a check failed.
module ctrl_preset_tb;

    localparam int T_CLK = 2000;

    logic        clk_log = 1'b0;
    logic        rst_n;
    logic        clk_hk  = 1'b0;
    logic        early   = 1'b1;
    logic [15:0] q       = 16'h07ff;  // taps t1..t11 high
    logic [12:0] reg_vec = 13'd0;

    wire [20:0] out_v;
    wire [15:0] en_v;
    wire [15:0] st_v;
    wire [7:0]  rd_v;

    loquart_ctrl #(.START_PRESET(1), .RST_STAGES(0),
                   .M2_PRESET(7), .F_PRESET(14), .DK(-1), .CPC(6), .BAND(1), .HB(1),
                   .EARLY_STAGES(0), .RULE_SHIFT(3), .DF(-2))
        dut (.in_vec({clk_log, rst_n, early, clk_hk, q}), .reg_vec(reg_vec),
             .out_vec(out_v), .en_vec(en_v), .stat_vec(st_v), .rd_vec(rd_v));

    `include "bin_of_gray.svh"

    // a second instance: the set path two cells from the line's start (m1 = 2),
    // whose step to m1 = 3 reads the level of a tap before the line (high)
    // against q[0]: the rule allows it when q[0] = 1
    logic [15:0] q2 = 16'h0003;
    logic        early2 = 1'b1;
    wire [20:0] out_2;
    wire [15:0] en_2, st_2;
    wire [7:0]  rd_2;
    loquart_ctrl #(.START_PRESET(1), .RST_STAGES(0),
                   .M2_PRESET(3), .F_PRESET(15), .DK(-1), .CPC(6), .BAND(1), .HB(1),
                   .EARLY_STAGES(0), .RULE_SHIFT(3), .DF(0))
        dut2 (.in_vec({clk_log, rst_n, early2, clk_hk, q2}), .reg_vec(reg_vec),
              .out_vec(out_2), .en_vec(en_2), .stat_vec(st_2), .rd_vec(rd_2));

    wire [3:0] m1 = bin_of_gray(out_v[15:12]);
    wire [3:0] f1 = out_v[11:8];
    wire [3:0] m2 = bin_of_gray(out_v[7:4]);
    wire [3:0] f2 = out_v[3:0];
    wire       rule_wait = st_v[9];
    wire [3:0] cs        = st_v[3:0];

    `include "tb_chk.svh"

    task automatic chk4(input string what, input int wm2, input int wf2, input int wm1, input int wf1);
        chk({what, " m2"}, m2, wm2);
        chk({what, " f2"}, f2, wf2);
        chk({what, " m1"}, m1, wm1);
        chk({what, " f1"}, f1, wf1);
    endtask

    task automatic tick;
        #(T_CLK / 2) clk_log = 1'b1;
        #(T_CLK / 2 - 10);
        #10 clk_log = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #99;
        // reset: set path = (7 - 1, 14 - 2)
        chk4("reset", 7, 14, 6, 12);
        chk("reset rule_wait", rule_wait, 0);
        #100 rst_n = 1'b1;
        // edge 1 uses early at edge 1: f 14 -> 15, set path 13
        tick;
        chk4("edge 1", 7, 15, 6, 13);
        // edges 2, 3: the TDC word is not valid until after edge 2 (two
        // flops), so the overflow waits without rule_wait; at edge 3 the
        // shifted rule reads q[4] == q[5] (mux 2, 7 -> 8) and q[3] == q[4]
        // (mux 1, 6 -> 7): all high, so the step goes: f = 16 - 6 = 10,
        // set path (8 - 1, 10 - 2) = (7, 8)
        tick;
        chk4("edge 2 waits", 7, 15, 6, 13);
        tick;
        chk4("edge 3 step", 8, 10, 7, 8);
        // second instance: m2 3 -> 4 reads q[0] == q[1] (1, 1); m1 2 -> 3 reads
        // the tap before the line (high) against q[0] (1): allowed
        chk("start of line m2", bin_of_gray(out_2[7:4]), 4);
        chk("start of line m1", bin_of_gray(out_2[15:12]), 3);
        chk("start of line rule_wait", st_2[9], 0);
        chk("edge 3 coarse_steps", cs, 1);
        chk("edge 3 rule_wait", rule_wait, 0);
        // run down: f 10 -> 2 (set path p = f - 2 >= 0, no carry)
        early = 1'b0;
        repeat (8) tick;
        chk4("down to 2", 8, 2, 7, 0);
        // f 2 -> 1: p = -1, borrow: set path (8 - 1 - 1, -1 + 6) = (6, 5);
        // mux 1 changes 7 -> 6, rule q[4] == q[3]: high, allowed
        tick;
        chk4("borrow", 8, 1, 6, 5);
        // back up: f 1 -> 2, the set path returns to (7, 0)
        early = 1'b1;
        tick;
        chk4("carry back", 8, 2, 7, 0);
        // up to 15, then an overflow that the shifted rule holds back: q with
        // taps t1..t5 high, so q[4] = 1 and q[5] = 0 (mux 2, 8 -> 9 reads q[5]
        // and q[6]: 0 and 0; mux 1, 7 -> 8 reads q[4] and q[5]: 1 and 0,
        // held), while the unshifted taps q[7], q[8] would agree (both 0)
        // (the new word reaches the rule through the two synchroniser flops
        // on the way up, where no select changes)
        q = 16'h001f;
        repeat (13) tick;
        chk4("up to 15", 8, 15, 7, 13);
        repeat (2) tick;
        chk4("held", 8, 15, 7, 13);
        chk("held rule_wait", rule_wait, 1);
        chk("held coarse_steps", cs, 1);
        $display("ctrl_preset_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
