`timescale 1ps/1fs
`default_nettype none

// noreset_tb: self-checking Icarus bench of the logic's flops without reset
// (loquart_ctrl at its shipped parameters): two copies of the logic around
// the analog model (tests/cases/logic_harness.sv, the delay table of
// tests/cases/delays_tt.txt), h0 and h1, driven by the same clocks, reset
// and register bus. At every fall of rst_n each copy's flops without reset
// are filled with values drawn from a seeded $random, a different seed a
// copy (h0 from seed 1, h1 from seed 2), as a power-up or a value held from
// before the reset would leave them. Icarus would otherwise hold them
// unknown, and an unknown read through an if or a loop's condition is taken
// as 0, so the reset test (reset_tb) alone cannot show an early reader;
// two fills that differ can.
//
// The flops filled are every flop of the logic without reset, each module's
// header giving why it needs none: rtl/regs.sv (snap_l, r_snap, bundle_hk,
// the override codes), rtl/period_encode.sv (q_meta, q_s), rtl/band_search.sv
// (rb_band, rb_code), rtl/lock_detect.sv (t_meta, t_sync, t_prev, n_hk,
// f_cnt), rtl/calc_x.sv (stages 1 and 2 of both results, s1_r0, s1_r1,
// s2_r0, s2_r1), rtl/d_start.sv (stage k's ka_r, kb_r, stage c's c_r[0..3],
// stage 1's ds_r0, ds_r1) and rtl/set_follower.sv (the history a_h[0..14]);
// the bench prints their count in bits (the widths from the modules
// themselves) and a flop that loses its reset is added to fill below.
// (A grep of rtl/ for flops without a reset, always_ff @(posedge clk) or
// @(posedge clk_hk) with no reset in the list, gives these and no other.)
//
// Sequence: rst_n unknown, 0 at 3 ns with the forwarded clock stopped, 1 at
// 40 ns; 4.0 GHz from 60 ns for 1.5 us (calibration, lock); stopped 200 ns
// (loss of reference); 1 us running; the override on (registers 1..3 and
// ctrl = 4) for 400 ns and off again (a new calibration) for 1.5 us; a soft
// reset (ctrl = 1, then 0) and 1 us; rst_n low for 20 ns with both clocks
// running and 1 us more; the clock stopped at the end. The read address
// steps through 0..15 at every falling edge of clk_hk, so that each
// register is read about every 160 ns.
// Checks, at every rising and falling edge of either copy's clk_log and of
// clk_hk from rst_n = 0 on, 1 ps after it: the 61 output bits of h0 hold no
// unknown, and h1's equal h0's (===), clk_log and the strobe pin included.
// A run with fewer than 1000 clk_log edges fails.
// Prints "noreset_tb: N passed, M failed" as its last line (N, M: checks)
// and returns exit code 1 when a check failed.
module noreset_tb;

    // the clocks, rst_n and the register bus (idle but for the writes below)
    `include "tb_clocks.svh"
    bit         reading = 1;

    // the two copies
    wire  [20:0] out0, out1;
    wire  [15:0] en0, en1, stat0, stat1;
    wire  [7:0]  rd0, rd1;
    logic        clk_log0, clk_log1, early0, early1, strobe0, strobe1;
    logic [15:0] q0, q1;
    int          viol0, viol1;

    logic_harness h0 (
        .clk_in (clk_in), .clk_hk (clk_hk), .rst_n (rst_n),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .judge (judge),
        .out_vec (out0), .en_vec (en0), .stat_vec (stat0), .rd_vec (rd0),
        .clk_log (clk_log0), .early (early0), .q (q0), .strobe (strobe0), .violations (viol0)
    );
    logic_harness h1 (
        .clk_in (clk_in), .clk_hk (clk_hk), .rst_n (rst_n),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .judge (judge),
        .out_vec (out1), .en_vec (en1), .stat_vec (stat1), .rd_vec (rd1),
        .clk_log (clk_log1), .early (early1), .q (q1), .strobe (strobe1), .violations (viol1)
    );

    // ---- the fill of the flops without reset
    integer seed0 = 1, seed1 = 2;
    `define NORESET_FILL(H, S) \
        H.dut.u_regs.snap_l = {$random(S), $random(S), $random(S)}; \
        for (int i = 0; i < 10; i++) H.dut.u_regs.r_snap[i] = 8'($random(S)); \
        H.dut.u_regs.bundle_hk = 23'($random(S)); \
        {H.dut.u_regs.ovr_m1, H.dut.u_regs.ovr_f1, H.dut.u_regs.ovr_m2, \
         H.dut.u_regs.ovr_f2, H.dut.u_regs.ovr_b, H.dut.u_regs.ovr_hb} = 20'($random(S)); \
        H.dut.u_period_encode.q_meta = 16'($random(S)); \
        H.dut.u_period_encode.q_s    = 16'($random(S)); \
        H.dut.g_cold.u_sequencer.u_band_search.rb_band = 3'($random(S)); \
        H.dut.g_cold.u_sequencer.u_band_search.rb_code = 5'($random(S)); \
        {H.dut.u_lock_detect.t_meta, H.dut.u_lock_detect.t_sync, H.dut.u_lock_detect.t_prev, \
         H.dut.u_lock_detect.n_hk, H.dut.u_lock_detect.f_cnt} = 13'($random(S)); \
        H.dut.g_cold.u_sequencer.u_calc_x.s1_r0 = {$random(S), $random(S), $random(S), $random(S)}; \
        H.dut.g_cold.u_sequencer.u_calc_x.s1_r1 = {$random(S), $random(S), $random(S), $random(S)}; \
        H.dut.g_cold.u_sequencer.u_calc_x.s2_r0 = {$random(S), $random(S), $random(S), $random(S)}; \
        H.dut.g_cold.u_sequencer.u_calc_x.s2_r1 = {$random(S), $random(S), $random(S), $random(S)}; \
        H.dut.g_cold.u_sequencer.u_d_start.ka_r = 10'($random(S)); \
        H.dut.g_cold.u_sequencer.u_d_start.kb_r = 10'($random(S)); \
        for (int i = 0; i < 4; i++) H.dut.g_cold.u_sequencer.u_d_start.c_r[i] = 4'($random(S)); \
        H.dut.g_cold.u_sequencer.u_d_start.ds_r0 = 5'($random(S)); \
        H.dut.g_cold.u_sequencer.u_d_start.ds_r1 = 5'($random(S)); \
        for (int i = 0; i < 15; i++) H.dut.g_cold.u_sequencer.u_follower.a_h[i] = 8'($random(S));
    always @(negedge rst_n) begin
        `NORESET_FILL(h0, seed0)
        `NORESET_FILL(h1, seed1)
    end
    `undef NORESET_FILL

    // ---- checks
    bit checking = 0;
    int n_pass = 0, n_fail = 0, n_unknown = 0, n_differ = 0, n_log_edges = 0;

    task automatic check(input string where);
        logic [62:0] a0, a1;
        a0 = {out0, en0, stat0, rd0, clk_log0, strobe0};
        a1 = {out1, en1, stat1, rd1, clk_log1, strobe1};
        if ($isunknown(a0[62:2])) begin
            n_fail++; n_unknown++;
            if (n_unknown <= 10)
                $display("FAIL unknown output bits at %s, t = %0.3f ns: out %b en %b stat %b rd %b",
                         where, $realtime / 1000.0, out0, en0, stat0, rd0);
        end else n_pass++;
        if (a0 !== a1) begin
            n_fail++; n_differ++;
            if (n_differ <= 10)
                $display("FAIL the copies differ at %s, t = %0.3f ns (addr %0d): out %h/%h stat %h/%h rd %h/%h clk_log %b/%b strobe %b/%b",
                         where, $realtime / 1000.0, reg_addr, out0, out1, stat0, stat1, rd0, rd1,
                         clk_log0, clk_log1, strobe0, strobe1);
        end else n_pass++;
    endtask

    always @(clk_log0) if (checking) begin n_log_edges++; #1 check("clk_log edge"); end
    always @(clk_log1) if (checking) begin #1 check("clk_log edge (h1)"); end
    always @(clk_hk) if (checking) begin #1 check("clk_hk edge"); end

    // the read address steps through every register
    always @(negedge clk_hk) if (reading) reg_addr <= reg_addr + 4'd1;

    task automatic reg_write(input int addr, input int data);
        reading = 0;
        @(negedge clk_hk);
        reg_addr = 4'(addr); reg_wdata = 8'(data); reg_we = 1'b1;
        @(negedge clk_hk);
        reg_we = 1'b0;
        reading = 1;
    endtask

    // the bits filled at each reset, from the modules' own widths
    initial begin
        int nb;
        nb = $bits(h0.dut.u_regs.snap_l) + 10 * $bits(h0.dut.u_regs.r_snap[0]) + $bits(h0.dut.u_regs.bundle_hk)
           + 20 + $bits(h0.dut.u_period_encode.q_meta) + $bits(h0.dut.u_period_encode.q_s)
           + $bits(h0.dut.g_cold.u_sequencer.u_band_search.rb_band) + $bits(h0.dut.g_cold.u_sequencer.u_band_search.rb_code)
           + 13 + 2 * $bits(h0.dut.g_cold.u_sequencer.u_calc_x.s1_r0) + 2 * $bits(h0.dut.g_cold.u_sequencer.u_calc_x.s2_r0)
           + $bits(h0.dut.g_cold.u_sequencer.u_d_start.ka_r) + $bits(h0.dut.g_cold.u_sequencer.u_d_start.kb_r)
           + 4 * $bits(h0.dut.g_cold.u_sequencer.u_d_start.c_r[0]) + $bits(h0.dut.g_cold.u_sequencer.u_d_start.ds_r0)
           + $bits(h0.dut.g_cold.u_sequencer.u_d_start.ds_r1) + 15 * $bits(h0.dut.g_cold.u_sequencer.u_follower.a_h[0]);
        $display("noreset_tb: %0d flops without reset filled at each reset", nb);
    end

    initial begin
        h0.model.load("tests/cases/delays_tt.txt");
        h1.model.load("tests/cases/delays_tt.txt");
        h0.model.clear_state();
        h1.model.clear_state();
        #3000;
        rst_n = 1'b0;
        checking = 1;
        #37000;
        rst_n = 1'b1;
        #20000;
        ref_lost_and_back();         // 1.5 us valid, 200 ns stopped, 1 us back
        reg_write(1, 8'h63);         // override: m1 6, f1 3
        reg_write(2, 8'h5a);         // m2 5, f2 10
        reg_write(3, 8'h02);         // band 2, hb 0
        reg_write(0, 4);             // ovr_en
        #400000;
        reg_write(0, 0);             // release: a new calibration
        #1500000;
        reg_write(0, 1);             // soft reset
        #100000;
        reg_write(0, 0);
        #1000000;
        rst_n = 1'b0;                // reset with both clocks running
        #20000;
        rst_n = 1'b1;
        #1000000;
        running = 0;
        #50000;
        if (n_log_edges < 1000) begin
            n_fail++;
            $display("FAIL only %0d clk_log edges seen", n_log_edges);
        end
        $display("noreset_tb: %0d clk_log edges, %0d unknown, %0d differing", n_log_edges, n_unknown, n_differ);
        $display("noreset_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
