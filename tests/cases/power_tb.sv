`timescale 1ps/1fs
`default_nettype none

// power_tb: the logic's own switching in the loop's two states, as a VCD for
// the flow bench's power report (flow/figures.tcl, flow/timing.tcl). The
// logic around the analog model (tests/cases/logic_harness.sv) is run with
// the stimulus of the logic bench's case lock_tt_4p0 (tests/cases/logic_tb.sv,
// lock_case and start_case): the delay table of tests/cases/delays_tt.txt,
// reset with the input stopped and clk_hk (100 MHz) running, the input
// started at 4.0 GHz (t0), lock within 512 input cycles, then register 12
// read fresh (eight clk_hk cycles, then the read), register 11 read, and 400
// input cycles with select violations judged. loquart_ctrl is either the RTL
// (rtl/, a check of the bench itself) or the flow's final netlist
// (6_final.v) over the kit's Verilog cell models, compiled with the same
// bench; nothing in here names a signal inside the logic, only its ports.
//
// One window a run (+window=cal or +window=track), a fixed number of
// clk_log cycles, each window from one falling edge of clk_log to another
// (the events at its first instant are the dump's initial values; those at
// its last are in it):
//   cal    NCAL = 48 cycles from the first falling edge of clk_log after t0:
//          the calibration (frequency check, band search and half-cell pass,
//          the alignments); strobe_en must stay 0 throughout (on the RTL it
//          is 1 at the 51st falling edge after t0, the lock at 437 input
//          cycles)
//   track  NTRK = 96 cycles from the first falling edge of clk_log after the
//          lock (locked, strobe_en, no lor, no cal_fail at an input rising
//          edge, as the logic bench's wait_lock): tracking, through the two
//          register reads and the 400 judged input cycles of the case, which
//          take about 880 input cycles (110 clk_log cycles) after the lock,
//          so the window ends inside the case's own stimulus
// +vcd=FILE: the window's VCD (the ports and every cell instance's pins of
// the logic, scope power_tb/h/dut); none without it. The run fails ($fatal,
// "power_tb: FAIL ...", no figure) when the window cannot be made: no lock
// within 512 input cycles (track), strobe_en or a lock inside the
// calibration's window (cal), lor or cal_fail in the window, or an output
// unknown at a clk_log falling edge after the first one.
//
// Prints, then "power_tb end":
//   window = cal | track, window_start_ps, window_end_ps, window_cycles
//   lock_cycles = N        input cycles from t0 to the lock (track only)
//   en_rise_cycles = N     clk_log falling edges after t0 until strobe_en was
//                          1 at one (cal: 0 when it stayed 0 in the window)
//   out_signature = H      a hash (32 bits, hex) of the logic's outputs
//                          (out_vec, en_vec, stat_vec, rd_vec) at every
//                          clk_log falling edge from t0 to the window's end:
//                          the netlist's run must give the RTL's
//   out_samples = N        the falling edges hashed
module power_tb;

    localparam int NCAL = 48;
    localparam int NTRK = 96;

    // ---- clocks (clk_in at tper while running, clk_hk at 100 MHz), rst_n,
    // the register bus and judge
    `include "tb_clocks.svh"

    `include "logic_harness_inst.svh"

    wire p_strobe_en = stat_vec[15];
    wire p_locked    = stat_vec[14];
    wire p_lor       = stat_vec[13];
    wire p_cal_fail  = stat_vec[12];

    task automatic stop(input string why);
        $display("power_tb: FAIL %s (t = %0.1f ns)", why, $realtime / 1000.0);
        $fatal(1, "power_tb stopped");
    endtask

    // register access on clk_hk (as logic_tb)
    `include "tb_regs.svh"

    // ---- the outputs' hash at every clk_log falling edge after t0
    bit          t0_passed = 0;
    bit [31:0]   sig = 32'h811c9dc5;
    int          n_sig = 0, n_fall = 0, en_rise = -1;
    localparam int NOUT = $bits(out_vec) + $bits(en_vec) + $bits(stat_vec) + $bits(rd_vec);
    logic [NOUT-1:0] outs;
    always @(negedge clk_log) if (t0_passed) begin
        n_fall++;
        outs = {out_vec, en_vec, stat_vec, rd_vec};
        if ($isunknown(outs)) begin
            if (n_fall > 1) stop($sformatf("an output unknown at clk_log falling edge %0d: %h", n_fall, outs));
        end else begin
            // FNV-1a over the outputs, a bit at a time
            for (int k = 0; k < NOUT; k++) sig = (sig ^ 32'(outs[k])) * 32'h01000193;
            n_sig++;
        end
        if (p_strobe_en === 1'b1 && en_rise < 0) en_rise = n_fall;
    end

    // ---- the window
    string window = "", vcd = "";
    bit    dumping = 0;
    realtime w_start = 0;
    task automatic open_window();
        @(negedge clk_log);
        w_start = $realtime;
        if (vcd != "") begin
            $dumpfile(vcd);
            $dumpvars(2, h.dut);
        end
        dumping = 1;
    endtask
    task automatic close_window(input int n);
        repeat (n) begin
            @(negedge clk_log);
            if (p_lor !== 1'b0 || p_cal_fail !== 1'b0) stop("lor or cal_fail in the window");
            if (window == "cal" && (p_strobe_en !== 1'b0 || p_locked !== 1'b0))
                stop("strobe_en or locked in the calibration's window");
        end
        #1;   // the last edge's hash is taken
        $display("window = %s", window);
        $display("window_start_ps = %0.0f", w_start);
        $display("window_end_ps = %0.0f", $realtime);
        $display("window_cycles = %0d", n);
        if (window == "cal") $display("en_rise_cycles = %0d", (en_rise < 0) ? 0 : en_rise);
        $display("out_signature = %08h", sig);
        $display("out_samples = %0d", n_sig);
        $display("power_tb end");
        $finish(0);
    endtask

    // ---- the case's stimulus (logic_tb: start_case, wait_lock, check_half's
    // and track_checks' reads, the 400 judged input cycles)
    int v, cyc;
    initial begin
        if (!$value$plusargs("window=%s", window) || (window != "cal" && window != "track"))
            stop("no +window=cal or +window=track");
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "";
        #1 rst_n = 1'b0;
        #(5000);
        rst_n = 1'b0;
        h.model.load("tests/cases/delays_tt.txt");
        h.model.clear_state();
        tper = 1000.0 / 4.0;
        #(20000);
        rst_n = 1'b1;
        #(30000);
        running = 1;
        t0_passed = 1;
        if (window == "cal") begin
            open_window();
            close_window(NCAL);
        end
        // input cycles from t0, the first rising edge the first (logic_tb's
        // in_cycles)
        cyc = -1;
        for (int n = 1; n <= 512; n++) begin
            @(posedge clk_in);
            if (p_locked && p_strobe_en && !p_lor && !p_cal_fail) begin
                cyc = n;
                break;
            end
        end
        if (cyc < 0) stop("no lock within 512 input cycles");
        $display("lock_cycles = %0d", cyc);
        fork
            begin
                open_window();
                close_window(NTRK);
            end
            begin
                reg_read_fresh(12, v);
                reg_read(11, v);
                judge = 1'b1;
                repeat (400) @(posedge clk_in);
                stop("the case's stimulus ended before the window");
            end
        join
    end

endmodule

`default_nettype wire
