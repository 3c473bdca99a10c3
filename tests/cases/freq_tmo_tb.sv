`timescale 1ps/1fs
`default_nettype none

// freq_tmo_tb: self-checking Icarus bench of the FREQ state's time-out
// (rtl/sequencer.sv, FREQ_TMO): the logic at its shipped parameters around
// the analog model (tests/cases/logic_harness.sv, the delay table of
// tests/cases/delays_tt.txt) with the forwarded clock at 4.0 GHz and the
// housekeeping clock absent (held at 0 from the start), so that the
// frequency check never answers.
//
// Checks: the calibration reaches FREQ (state 5, status bits [7:4] of the
// sequencer); cal_fail rises, and no earlier than FREQ_TMO (64) logic clocks
// after FREQ was entered and no later than one more; the state is then FAIL
// (7); strobe_en never rises and the strobe pin stays low throughout (2000
// input cycles). A run that does not reach FREQ within 1024 input cycles is
// a failure, not a pass.
// Prints "freq_tmo_tb: N passed, M failed" as its last line and returns exit
// code 1 when a check failed.
module freq_tmo_tb;

    localparam real TPER = 250.0;   // input period, ps (4.0 GHz)
    localparam int  TMO  = 64;      // sequencer.sv FREQ_TMO, shipped

    logic clk_in = 1'b0;
    logic clk_hk = 1'b0;            // absent: never toggles
    logic rst_n;
    bit   running = 0;
    // the register bus idle, no select judged
    logic       reg_we = 1'b0, judge = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;

    `include "logic_harness_inst.svh"
    `include "tb_chk.svh"

    always begin
        wait (running);
        clk_in = 1'b1; #(TPER / 2.0);
        clk_in = 1'b0; #(TPER / 2.0);
    end

    // logic clocks since FREQ was entered
    int  n_log = 0, n_freq_at = -1, n_fail_at = -1;
    bit  en_rose = 0, strobe_high = 0;
    wire [3:0] state    = h.dut.g_cold.u_sequencer.state;
    wire       cal_fail = stat_vec[12];
    always @(posedge clk_log) begin
        n_log++;
        #1;
        if (state == 4'd5 && n_freq_at < 0) n_freq_at = n_log;
        if (cal_fail && n_fail_at < 0) n_fail_at = n_log;
    end
    always @(posedge stat_vec[15]) if (running) en_rose = 1;
    always @(posedge strobe) if (running) strobe_high = 1;

    initial begin
        #1 rst_n = 1'b0;
        h.model.load("tests/cases/delays_tt.txt");
        h.model.clear_state();
        #20000 rst_n = 1'b1;
        #30000 running = 1;
        repeat (2000) @(posedge clk_in);
        chk("FREQ reached (logic clock, -1: never)", (n_freq_at > 0) ? 1 : 0, 1);
        chk("cal_fail rose", (n_fail_at > 0) ? 1 : 0, 1);
        chk("cal_fail at FREQ_TMO logic clocks in FREQ (0: on time)",
            (n_fail_at - n_freq_at >= TMO && n_fail_at - n_freq_at <= TMO + 1) ? 0 : n_fail_at - n_freq_at, 0);
        chk("state FAIL at the end", state, 7);
        chk("strobe_en never rose", en_rose, 0);
        chk("strobe pin never high", strobe_high, 0);
        $display("freq_tmo_tb: FREQ at logic clock %0d, cal_fail at %0d", n_freq_at, n_fail_at);
        $display("freq_tmo_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
