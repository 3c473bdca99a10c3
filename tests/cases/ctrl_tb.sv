`timescale 1ps/1ps
`default_nettype none

// ctrl_tb: self-checking Icarus bench of loquart_ctrl, driven through its
// d_cosim vectors (so the bit map of rtl/README.md is checked too).
//
// Cases: reset values and no unknown output; fine up and down tracking with
// the early latency of EARLY_STAGES = 1 (and 2 in a second instance); fine
// overflow with a coarse step that the TDC word allows; a step held back by
// the multiplexer timing rule on mux 2 and on mux 1 (rule_wait set, sticky)
// and applied once the word allows it; underflow; clamps at the coarse
// limits for a positive and a negative DK; period_code of thermometer, empty,
// full and bubbled words and of a word with a second run of ones; the lock
// flag. The instances run the preset start (START_PRESET = 1), whose
// tracking is fine_ctrl's.
// Prints "ctrl_tb: N passed, M failed" as its last line and returns exit
// code 1 when a check failed.
module ctrl_tb;

    localparam int T_CLK = 2000;  // clk_log period: 4 GHz / 8

    // Shared stimulus
    logic        clk_log = 1'b0;
    logic        rst_n;              // unknown until the reset edge at 1 ps
    logic        clk_hk  = 1'b0;
    logic [15:0] q       = 16'h0000;
    logic [12:0] reg_vec = 13'd0;

    // Own early per instance
    logic early_a = 1'b0;  // main instance, presets 9/14, DK 2
    logic early_h = 1'b1;  // upper clamp: presets 13/15, DK 2 (m1 = 15)
    logic early_l = 1'b0;  // lower clamp: presets 3/1, DK -3 (m1 = 0)
    logic early_2 = 1'b0;  // EARLY_STAGES = 2

    wire [20:0] out_a, out_h, out_l, out_2;
    wire [15:0] en_a, en_h, en_l, en_2;
    wire [15:0] st_a, st_h, st_l, st_2;
    wire [7:0]  rd_a, rd_h, rd_l, rd_2;

    // the preset start (START_PRESET = 1) with the milestone-1 module defaults
    // that this bench was written for: EARLY_STAGES 1, RULE_SHIFT 0, DF 0, and
    // no reset synchroniser on clk_log
    localparam int PS = 1, RS = 0;
    loquart_ctrl #(.START_PRESET(PS), .RST_STAGES(RS), .EARLY_STAGES(1), .RULE_SHIFT(0), .DF(0),
                   .M2_PRESET(9), .F_PRESET(14), .DK(2), .CPC(12), .BAND(3), .HB(0))
        dut_a (.in_vec({clk_log, rst_n, early_a, clk_hk, q}), .reg_vec(reg_vec),
               .out_vec(out_a), .en_vec(en_a), .stat_vec(st_a), .rd_vec(rd_a));

    `include "bin_of_gray.svh"
    loquart_ctrl #(.START_PRESET(PS), .RST_STAGES(RS), .EARLY_STAGES(1), .RULE_SHIFT(0), .DF(0),
                   .M2_PRESET(13), .F_PRESET(15), .DK(2), .CPC(12), .BAND(5), .HB(1),
                   .EN_MASK(16'h0fff))
        dut_h (.in_vec({clk_log, rst_n, early_h, clk_hk, q}), .reg_vec(reg_vec),
               .out_vec(out_h), .en_vec(en_h), .stat_vec(st_h), .rd_vec(rd_h));
    loquart_ctrl #(.START_PRESET(PS), .RST_STAGES(RS), .EARLY_STAGES(1), .RULE_SHIFT(0), .DF(0),
                   .M2_PRESET(3), .F_PRESET(1), .DK(-3), .CPC(12), .BAND(0), .HB(0))
        dut_l (.in_vec({clk_log, rst_n, early_l, clk_hk, q}), .reg_vec(reg_vec),
               .out_vec(out_l), .en_vec(en_l), .stat_vec(st_l), .rd_vec(rd_l));
    loquart_ctrl #(.START_PRESET(PS), .RST_STAGES(RS), .RULE_SHIFT(0), .DF(0),
                   .M2_PRESET(9), .F_PRESET(8), .DK(2), .CPC(12), .BAND(3), .HB(0),
                   .EARLY_STAGES(2))
        dut_2 (.in_vec({clk_log, rst_n, early_2, clk_hk, q}), .reg_vec(reg_vec),
               .out_vec(out_2), .en_vec(en_2), .stat_vec(st_2), .rd_vec(rd_2));

    // Field views of the main instance (bit map of rtl/README.md)
    wire [2:0] a_b   = out_a[19:17];
    wire       a_hb  = out_a[16];
    wire [3:0] a_m1  = bin_of_gray(out_a[15:12]);
    wire [3:0] a_f1  = out_a[11:8];
    wire [3:0] a_m2  = bin_of_gray(out_a[7:4]);
    wire [3:0] a_f2  = out_a[3:0];
    wire       a_strobe_en = st_a[15];
    wire       a_locked    = st_a[14];
    wire       a_lor       = st_a[13];
    wire       a_cal_fail  = st_a[12];
    wire       a_rule_wait = st_a[9];
    wire [4:0] a_pc        = st_a[8:4];
    wire [3:0] a_cs        = st_a[3:0];

    `include "tb_chk.svh"

    // Codes of the main instance in one check: m2, f (f1 and f2), m1
    task automatic chk_codes(input string what, input int m2, input int f);
        chk({what, " m2"}, a_m2, m2);
        chk({what, " m1"}, a_m1, m2 + 2);
        chk({what, " f2"}, a_f2, f);
        chk({what, " f1"}, a_f1, f);
    endtask

    // No unknown bit on any output of any instance
    task automatic chk_known(input string what);
        chk({what, " known"},
            (^{out_a, en_a, st_a, out_h, en_h, st_h, out_l, en_l, st_l, out_2, en_2, st_2}
             === 1'bx) ? 0 : 1, 1);
    endtask

    // One logic clock period; inputs change at the falling edge, outputs are
    // read just before the next falling edge.
    task automatic tick;
        #(T_CLK / 2) clk_log = 1'b1;
        #(T_CLK / 2 - 10);
        chk_known("tick");
        #10 clk_log = 1'b0;
    endtask

    // Thermometer word: taps t1..t(n) high
    function automatic logic [15:0] therm(input int n);
        therm = (n >= 16) ? 16'hffff : ((16'd1 << n) - 16'd1);
    endfunction

    always #5000 clk_hk = ~clk_hk;

    initial begin
        // ---- reset values (during reset, no clock yet)
        q = therm(11);
        #1 rst_n = 1'b0;
        #99;
        chk_known("reset");
        chk("reset b", a_b, 3);
        chk("reset hb", a_hb, 0);
        chk("reset en", en_a, 16'hffff);
        chk_codes("reset", 9, 14);
        chk("reset strobe_en", a_strobe_en, 1);
        chk("reset locked", a_locked, 0);
        chk("reset lor", a_lor, 0);
        chk("reset cal_fail", a_cal_fail, 0);
        chk("reset rule_wait", a_rule_wait, 0);
        chk("reset period_code", a_pc, 0);
        chk("reset coarse_steps", a_cs, 0);
        chk("reset h b", out_h[19:17], 5);
        chk("reset h hb", out_h[16], 1);
        chk("reset h en", en_h, 16'h0fff);
        chk("reset h m1", bin_of_gray(out_h[15:12]), 15);
        chk("reset l m1", bin_of_gray(out_l[15:12]), 0);
        chk("reset l m2", bin_of_gray(out_l[7:4]), 3);
        // a clock edge during reset changes nothing
        early_a = 1'b1;
        tick();
        chk_codes("clock in reset", 9, 14);
        #100 rst_n = 1'b1;
        #100;
        chk_codes("after release", 9, 14);

        // ---- fine tracking; early is used one edge after it is sampled
        early_a = 1'b0;
        tick();                                   // edge 1: warm-up, samples 0
        chk_codes("edge 1 warm-up", 9, 14);
        early_a = 1'b1;
        tick();                                   // edge 2: uses 0
        chk_codes("fine down", 9, 13);
        chk("pc not yet", a_pc, 0);
        tick();                                   // edge 3: uses 1
        chk_codes("fine up", 9, 14);
        chk("period_code therm 11", a_pc, 11);
        tick();                                   // edge 4: uses 1
        chk_codes("fine up to 15", 9, 15);

        // ---- overflow, allowed: q[9] = q[10] = 1, q[11] = q[12] = 0
        tick();                                   // edge 5: uses 1, f = 15
        chk_codes("overflow step", 10, 4);
        chk("overflow coarse_steps", a_cs, 1);
        chk("overflow rule_wait", a_rule_wait, 0);
        chk("locked after step", a_locked, 0);

        // ---- underflow, allowed: q[10] = q[9] = 1, q[12] = q[11] = 0
        early_a = 1'b0;
        tick();                                   // uses 1
        chk_codes("up after step", 10, 5);
        repeat (5) tick();                        // uses 0: 5 4 3 2 1 0
        chk_codes("down to 0", 10, 0);
        tick();
        chk_codes("underflow step", 9, 11);
        chk("underflow coarse_steps", a_cs, 2);
        chk("underflow rule_wait", a_rule_wait, 0);

        // ---- lock flag: alternate for 4 quiet updates
        early_a = 1'b1; tick();                   // uses 0: 10
        early_a = 1'b0; tick();                   // uses 1: 11
        early_a = 1'b1; tick();                   // uses 0: 10
        chk("not locked after 3 quiet", a_locked, 0);
        early_a = 1'b0; tick();                   // uses 1: 11 (4th quiet)
        chk_codes("dither", 9, 11);
        chk("locked after 4 quiet", a_locked, 1);

        // ---- step held back by mux 2: q[9] = 1, q[10] = 0 (therm 10)
        q = therm(10);
        early_a = 1'b1; tick();                   // uses 0: 10
        tick();                                   // 11
        tick();                                   // 12
        chk("period_code therm 10", a_pc, 10);
        tick();                                   // 13
        tick();                                   // 14
        tick();                                   // 15
        chk_codes("at 15 again", 9, 15);
        chk("rule_wait before", a_rule_wait, 0);
        tick();                                   // overflow wanted, held back
        chk_codes("held by mux 2", 9, 15);
        chk("rule_wait mux 2", a_rule_wait, 1);
        chk("held coarse_steps", a_cs, 2);
        chk("held not locked", a_locked, 0);
        tick();
        chk_codes("still held", 9, 15);

        // ---- step held back by mux 1 only: q[9] = q[10] = 1, q[11] = 1, q[12] = 0
        q = therm(12);
        repeat (3) tick();                        // synchroniser latency
        chk("period_code therm 12", a_pc, 12);
        chk_codes("held by mux 1", 9, 15);
        chk("held by mux 1 coarse_steps", a_cs, 2);

        // ---- word allows the step (all taps high): applied, rule_wait sticky
        q = therm(16);
        tick();                                   // q enters the first flop
        chk_codes("held during sync", 9, 15);
        tick();                                   // q_s updated, step applied at the next edge
        chk_codes("held during sync 2", 9, 15);
        tick();
        chk_codes("step after wait", 10, 4);
        chk("step after wait coarse_steps", a_cs, 3);
        chk("rule_wait sticky", a_rule_wait, 1);
        chk("period_code full", a_pc, 16);

        // ---- period_code (period_encode: the end of the first run of ones,
        // after a median bubble filter) of an empty word, lone bits, a
        // bubble inside the run and a second run of ones
        q = 16'h0000;
        repeat (3) tick();
        chk("period_code empty", a_pc, 0);
        q = 16'h0100;
        repeat (3) tick();
        chk("period_code lone bit", a_pc, 0);
        q = 16'h8001;
        repeat (3) tick();
        chk("period_code lone end bits", a_pc, 0);
        q = 16'h07df;   // taps t1..t11 high but t6
        repeat (3) tick();
        chk("period_code bubble in the run", a_pc, 11);
        q = 16'hc3f0;   // t5..t10 high, then t15, t16: 1.5 periods on the line
        repeat (3) tick();
        chk("period_code second run", a_pc, 10);
        q = 16'h0ff0;   // t5..t12 high, a lone 0 before the run is no end
        repeat (3) tick();
        chk("period_code run from t5", a_pc, 12);

        // ---- clamps (early_h = 1 and early_l = 0 all along)
        chk("clamp high m2", bin_of_gray(out_h[7:4]), 13);
        chk("clamp high m1", bin_of_gray(out_h[15:12]), 15);
        chk("clamp high f", out_h[3:0], 15);
        chk("clamp high coarse_steps", st_h[3:0], 0);
        chk("clamp high rule_wait", st_h[9], 0);
        chk("clamp low m2", bin_of_gray(out_l[7:4]), 3);
        chk("clamp low m1", bin_of_gray(out_l[15:12]), 0);
        chk("clamp low f", out_l[3:0], 0);
        chk("clamp low coarse_steps", st_l[3:0], 0);
        chk("clamp low rule_wait", st_l[9], 0);

        // ---- EARLY_STAGES = 2: reset again, first update at the third edge
        rst_n = 1'b0;
        #100;
        chk("stages 2 reset f", out_2[3:0], 8);
        // the main instance is reset with it
        chk_codes("main after second reset", 9, 14);
        chk("coarse_steps after reset", a_cs, 0);
        chk("rule_wait after reset", a_rule_wait, 0);
        chk("period_code after reset", a_pc, 0);
        rst_n = 1'b1;
        early_2 = 1'b1;
        tick();
        tick();
        chk("stages 2 no update at edge 2", out_2[3:0], 8);
        early_2 = 1'b0;
        tick();                                   // uses the sample of edge 1
        chk("stages 2 update at edge 3", out_2[3:0], 9);
        tick();                                   // uses edge 2: 1
        chk("stages 2 edge 4", out_2[3:0], 10);
        tick();                                   // uses edge 3: 0
        chk("stages 2 edge 5", out_2[3:0], 9);

        $display("ctrl_tb: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $finish_and_return(1);
        $finish(0);
    end

endmodule

`default_nettype wire
