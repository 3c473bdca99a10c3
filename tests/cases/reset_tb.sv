`timescale 1ps/1fs
`default_nettype none

// reset_tb: reset test of the whole Loquart logic in Icarus (loquart_ctrl at
// its shipped parameters), with the analog model of tests/cases/analog_model.sv
// (delays of tests/cases/delays_tt.txt) closing its loops so that every state
// of the logic is visited.
//
// Sequence
//   rst_n starts unknown (X) and falls to 0 at 3 ns, with the forwarded
//   clock stopped (so clk_log is stopped: the divider has no edge) and
//   clk_hk (100 MHz) running; rst_n rises at 40 ns; the forwarded clock
//   (4 GHz) starts at 60 ns and runs 1.5 us (calibration, lock); it stops
//   for 200 ns (loss of reference: clk_log stopped, clk_hk running) and runs
//   again 1 us (relock); rst_n falls once more with both clocks running and
//   rises again; the clock stops at the end.
// Check
//   From rst_n = 0 on, every output bit of the logic (out_vec, en_vec,
//   stat_vec, rd_vec: 61 bits) is checked with $isunknown at every rising
//   and falling edge of clk_log and of clk_hk (and at each change of rst_n),
//   sampled 1 ps after the edge. unknown_outputs counts the bits found
//   unknown, summed over every check.
// Prints "checks = N" (edges checked) and "unknown_outputs = N"; exits with
// code 0. It stops with a non-zero code (printing neither) when it cannot
// run (a delay table missing), or when no clk_log edge was seen at all (a
// test that checked only a stopped clock would prove nothing).
module reset_tb;

    // the clocks, rst_n (unknown until 3 ns) and the register bus, idle
    `include "tb_clocks.svh"

    // the logic around the analog model; no select judged
    `include "logic_harness_inst.svh"

    // ---- checks
    bit checking = 0;
    int n_checks = 0;
    int n_unknown = 0;
    int n_log_edges = 0;

    task automatic check(input string where);
        logic [60:0] all;
        int n;
        all = {out_vec, en_vec, stat_vec, rd_vec};
        n = 0;
        for (int k = 0; k < 61; k++) if ($isunknown(all[k])) n++;
        n_checks++;
        if (n != 0) begin
            if (n_unknown < 20)
                $display("reset_tb: %0d unknown output bits at %s, t = %0.3f ns (out %b en %b stat %b rd %b)",
                         n, where, $realtime / 1000.0, out_vec, en_vec, stat_vec, rd_vec);
            n_unknown += n;
        end
    endtask

    always @(clk_log) if (checking) begin
        n_log_edges++;
        #1 check("clk_log edge");
    end
    always @(clk_hk) if (checking) begin
        #1 check("clk_hk edge");
    end
    always @(rst_n) if (checking) begin
        #1 check("rst_n change");
    end

    initial begin
        h.model.load("tests/cases/delays_tt.txt");
        h.model.clear_state();
        #3000;
        rst_n = 1'b0;
        checking = 1;
        #1 check("rst_n falls");
        #36999;
        rst_n = 1'b1;
        #20000;
        ref_lost_and_back();         // 1.5 us valid, 200 ns stopped, 1 us back
        rst_n = 1'b0;                // reset with both clocks running
        #20000;
        rst_n = 1'b1;
        #500000;
        running = 0;
        #50000;
        if (n_log_edges == 0) $fatal(1, "reset_tb: no clk_log edge was seen");
        $display("checks = %0d", n_checks);
        $display("unknown_outputs = %0d", n_unknown);
        $finish(0);
    end

endmodule

`default_nettype wire
