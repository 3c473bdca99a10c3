`timescale 1ps/1fs
`default_nettype none

// strobe_clr_tb: self-checking Icarus bench of the park's asynchronous clear
// (strobe_clr_n, rtl/loquart_ctrl.sv) when the reference stops again soon
// after it came back: the logic at its shipped parameters around the analog
// model (tests/cases/logic_harness.sv, the delay table of
// tests/cases/delays_tt.txt), 4.0 GHz, housekeeping clock 100 MHz.
//
// Sequence: calibrate and lock (within 1024 input cycles), track 200 input
// cycles. Then, for N = 0, 1, 2, 3, 4 and 8 in turn: stop the input at a
// falling edge; wait for lor; 100 ns later restart it; wait for lor to fall;
// let N more rising edges of clk_log come after lor's fall and stop the
// input again at its next falling edge (the edges that came after lor fell
// until the stop are counted and printed: for N = 0 to 2 fewer than the
// three that lor's flops into clk_log need to see lor low); wait for lor
// again; hold the stop 100 ns; restart and let it relock.
// Checks, each stop of each N (the first stop and the second):
//   lor rises within 60 ns of the stop;
//   strobe_en (stat_vec[15]) is 0 100 ps after lor rose (the park at once);
//   strobe_en does not rise, is 0 at the end, and the strobe pin is still,
//   over the 100 ns that follow;
// and each restart after the second stop: the lock flag falls (the stop is
// seen: sequencer.sv, Loss of reference), then locked and strobe_en = 1
// within 128 input cycles, with no new calibration (state TRACK throughout).
// A run that does not lock at first is a failure, not a pass.
// Prints "strobe_clr_tb: N passed, M failed" as its last line and returns
// exit code 1 when a check failed.
module strobe_clr_tb;

    // the clocks (tper 250 ps), rst_n and the register bus, idle
    `include "tb_clocks.svh"

    `include "logic_harness_inst.svh"
    `include "tb_chk.svh"

    wire       strobe_en = stat_vec[15];
    wire       locked    = stat_vec[14];
    wire       lor       = stat_vec[13];
    wire [3:0] state     = h.dut.g_cold.u_sequencer.state;

    // clk_log rising edges, and the strobe pin's edges
    int n_log = 0, n_strobe = 0;
    always @(posedge clk_log) n_log++;
    always @(strobe) n_strobe++;

    // wait for lor = want, at most t_max ps; came: it came
    task automatic wait_lor(input logic want, input real t_max, output bit came);
        came = 0;
        fork : w
            begin wait (lor === want); came = 1; end
            begin #(t_max); end
        join_any
        disable w;
    endtask

    // a stop held: lor, the park at once, then 100 ns parked
    task automatic stopped(input string what);
        bit came;
        int s0;
        wait_lor(1'b1, 60000.0, came);
        chk({what, ": lor rose within 60 ns"}, int'(lor), 1);
        #100;
        chk({what, ": strobe_en 0 100 ps after lor rose"}, int'(strobe_en), 0);
        s0 = n_strobe;
        came = 0;
        fork : wp
            begin @(posedge strobe_en); came = 1; end
            begin #(100000); end
        join_any
        disable wp;
        chk({what, ": strobe_en did not rise over 100 ns of the stop"}, int'(came), 0);
        chk({what, ": strobe_en 0 at the end of those 100 ns"}, int'(strobe_en), 0);
        chk({what, ": strobe pin still over those 100 ns"}, n_strobe - s0, 0);
    endtask

    int ns_list [6] = '{0, 1, 2, 3, 4, 8};

    initial begin
        int cyc, n0, n_after, relock;
        bit left_track, unlocked;
        int n_burst_fell;
        real least_low;
        #1 rst_n = 1'b0;
        h.model.load("tests/cases/delays_tt.txt");
        h.model.clear_state();
        #20000 rst_n = 1'b1;
        #30000 running = 1;
        cyc = -1;
        for (int i = 0; i < 1024 && cyc < 0; i++) begin
            @(posedge clk_in);
            if (locked && strobe_en && state == 4'd6) cyc = i;
        end
        chk("locked with strobe_en in TRACK within 1024 input cycles", (cyc >= 0) ? 1 : 0, 1);
        if (cyc < 0) begin
            $display("strobe_clr_tb: %0d passed, %0d failed", n_pass, n_fail);
            $finish_and_return(1);
        end
        repeat (200) @(posedge clk_in);
        foreach (ns_list[j]) begin
            int nn;
            bit fell;
            string tag;
            nn = ns_list[j];
            tag = $sformatf("N = %0d", nn);
            // the first stop
            @(negedge clk_in);
            running = 0;
            stopped({tag, ", first stop"});
            // restart; stop again N clk_log edges after lor falls
            running = 1;
            wait_lor(1'b0, 200000.0, fell);
            chk({tag, ": lor fell within 200 ns of the restart"}, int'(lor), 0);
            chk({tag, ": strobe_en back at 1 when lor fell"}, int'(strobe_en), 1);
            n0 = n_log;
            repeat (nn) @(posedge clk_log);
            @(negedge clk_in);
            running = 0;
            #(tper);
            n_after = n_log - n0;
            $display("strobe_clr_tb: N = %0d: %0d clk_log rising edges from lor's fall to the second stop", nn, n_after);
            stopped({tag, ", second stop"});
            // restart: relock, no new calibration
            running = 1;
            relock = -1;
            left_track = 0;
            unlocked = 0;
            for (int i = 0; i < 128; i++) begin
                @(posedge clk_in);
                if (state != 4'd6) left_track = 1;
                if (!locked) unlocked = 1;
                if (relock < 0 && unlocked && locked && strobe_en) relock = i;
            end
            chk({tag, ": the lock flag cleared after the restart (the stop seen)"}, int'(unlocked), 1);
            chk({tag, ": relock with strobe_en within 128 input cycles of the restart"}, (relock >= 0) ? 1 : 0, 1);
            chk({tag, ": TRACK kept through the restart"}, int'(left_track), 0);
            $display("strobe_clr_tb: N = %0d: relocked %0d input cycles after the restart", nn, relock);
            repeat (200) @(posedge clk_in);
        end
        // bursts: from a stop, B input cycles of reference and a stop again,
        // B = 8 to 200 by 8, so that lor falls late in the burst or after it
        // and rises again soon (low for as little as one housekeeping cycle)
        @(negedge clk_in);
        running = 0;
        stopped("burst start");
        n_burst_fell = 0;
        least_low = 1.0e9;
        for (int bb = 8; bb <= 200; bb += 8) begin
            string tag;
            realtime t_fall;
            bit fell, rose;
            tag = $sformatf("burst of %0d input cycles", bb);
            running = 1;
            repeat (bb) @(posedge clk_in);
            @(negedge clk_in);
            running = 0;
            wait_lor(1'b0, 100000.0, fell);
            if (fell) begin
                n_burst_fell++;
                t_fall = $realtime;
                wait_lor(1'b1, 100000.0, rose);
                chk({tag, ": lor rose again within 100 ns of its fall"}, int'(rose), 1);
                if (($realtime - t_fall) < least_low) least_low = $realtime - t_fall;
                #100;
                chk({tag, ": strobe_en 0 100 ps after lor rose again"}, int'(strobe_en), 0);
            end
            #(100000);
            chk({tag, ": lor 1 while stopped"}, int'(lor), 1);
        end
        $display("strobe_clr_tb: lor fell after %0d of 25 bursts, low for %0.1f ns at least",
                 n_burst_fell, least_low / 1000.0);
        chk("some burst left lor low for one housekeeping cycle (10 ns) only",
            (least_low < 10500.0) ? 1 : 0, 1);
        running = 1;
        relock = -1;
        for (int i = 0; i < 128; i++) begin
            @(posedge clk_in);
            if (relock < 0 && locked && strobe_en && state == 4'd6) relock = i;
        end
        chk("relock within 128 input cycles after the bursts", (relock >= 0) ? 1 : 0, 1);
        $display("strobe_clr_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
