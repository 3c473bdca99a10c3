`timescale 1ps/1fs
`default_nettype none

// logic_tb: self-checking bench of the Loquart logic (loquart_ctrl at its
// shipped parameters: the cold start) closing its loops around the analog
// model (tests/cases/analog_model.sv) with the delay figures of
// tests/cases/delays_tt.txt, delays_ss.txt and delays_ff.txt.
//
// Each case resets the logic with the input stopped and clk_hk running,
// starts the forwarded clock (reference valid at its first rising edge, t0)
// and checks:
//   lock     locked = 1 and strobe_en = 1 within 512 input cycles of t0
//   place    every strobe rising edge after lock within 6 ps of T/4 after the
//            last input rising edge (the model's own arithmetic: pin to pin)
//   runt     every strobe pulse, high and low, at least 45% of T, from reset
//            to the end of the case (start, code steps, stop)
//   edges    after lock, one strobe rising edge each input cycle (rising
//            edges 0.75 T to 1.25 T apart): no extra and no missing edge
//   steps    every change of the tracked codes after lock is one fine step,
//            or a coarse step with the fine code at 16 - CPC (up) or CPC - 1
//            (down), CPC read back from the register block
//   select   no select change judged by the model's taps at its landing, and
//            none held back by the logic (rule_wait = 0)
//   lockdef  at every logic clock of tracking, locked = 1 exactly when the
//            period path's last three updates had no coarse change and turned
//            back among them (lock_detect's window, LOCK_WIN = 3); locked
//            never rises with strobe_en = 0
//   flags    lor = 0 and cal_fail = 0 (lock cases), locked stays 1
// Cases: lock at 3.0, 3.2, 4.0, 4.8 and 5.0 GHz at tt; 4.0 GHz at ss and ff;
// 3.0 and 5.0 GHz at ss and ff (5.0 GHz at ss: 9.2 cells a period in band 0,
// the nearest to 8 cells in range; 4.0 GHz at tt: 15.9 cells in band 0, the
// nearest to 16); 2.0 GHz at tt and ss, which must end in cal_fail with the
// strobe parked throughout; loss of reference at tt 4.0 GHz (lor within 4
// housekeeping cycles of the last input edge, strobe low and still, codes
// kept, relock within 128 input cycles of the restart without a band search);
// period ramps at tt 3.2 and 4.4 GHz and ss 4.0 and 5.0 GHz that make the
// period path's fine code overflow and underflow (coarse steps up and down
// during tracking) and the set path carry (ss 5.0 GHz: the insertion
// alignment takes the crossing with input edge n+2, so the set path follows
// the period 1 + 1/4 times as fast); the placement is judged before each ramp
// (the specification's row holds after calibration) and its worst from the
// ramp's start on is printed, not judged (docs/failures/logic_drift_placement.md);
// a register case (status read back, force park and release); the set
// path follower (rtl/set_follower.sv): dither cases at tt 4.0 GHz and ss
// 5.0 GHz, where the detector's decisions reach the logic one and two
// logic clocks late from the start of tracking, so that the period path's
// limit cycle spans 5 codes over 10 updates and 7 over 14 (at least the
// transistor loop's four over eight), and the set path must not move at all
// over 200 updates, and step cases at tt 4.0 GHz (+2%) and ff 4.0 GHz (-2%)
// with one logic clock of lag, where the set path must move, the right way,
// within 512 input cycles and by the first-order rule's codes within the
// follower's hysteresis (the placement after the step printed, not judged).
//
// Prints one line a case ("case NAME: pass" or "case NAME: FAIL ..."), then
// "failures = N" (failed checks) and "cases = N" (cases run), and exits with
// code 0; it stops with a non-zero code (and prints neither figure) when it
// cannot run (a table missing or unreadable).
module logic_tb;

    // ---- clocks
    logic clk_in = 1'b0;
    logic clk_hk = 1'b0;
    logic rst_n;
    real  tper = 250.0;       // input period, ps
    bit   running = 0;
    realtime last_in_rise = 0, last_in_edge = 0;
    longint  in_cycles = 0;

    always #5000 clk_hk = ~clk_hk;   // 100 MHz

    initial begin
        forever begin
            wait (running);
            while (running) begin
                clk_in = 1'b1;
                last_in_rise = $realtime;
                last_in_edge = $realtime;
                in_cycles++;
                #(tper / 2.0);
                clk_in = 1'b0;
                last_in_edge = $realtime;
                #(tper / 2.0);
            end
        end
    end

    // ---- the logic around the analog model
    logic        early, clk_log;
    logic [15:0] q;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    wire  [19:0] out_vec;
    wire  [15:0] en_vec;
    wire  [15:0] stat_vec;
    wire  [7:0]  rd_vec;
    logic strobe;
    logic judge = 1'b0;
    int   violations;

    logic_harness h (
        .clk_in (clk_in), .clk_hk (clk_hk), .rst_n (rst_n),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .judge (judge),
        .out_vec (out_vec), .en_vec (en_vec), .stat_vec (stat_vec), .rd_vec (rd_vec),
        .clk_log (clk_log), .early (early), .q (q), .strobe (strobe), .violations (violations)
    );

    // the model's Gray decode of the multiplexer selects
    function automatic int bin_of_gray(input logic [3:0] g);
        return h.model.bin_of_gray(g);
    endfunction

    wire [2:0] p_b       = out_vec[19:17];
    wire       p_hb      = out_vec[16];
    wire [3:0] p_m1      = 4'(bin_of_gray(out_vec[15:12]));
    wire [3:0] p_f1      = out_vec[11:8];
    wire [3:0] p_m2      = 4'(bin_of_gray(out_vec[7:4]));
    wire [3:0] p_f2      = out_vec[3:0];
    wire       p_strobe_en = stat_vec[15];
    wire       p_locked  = stat_vec[14];
    wire       p_lor     = stat_vec[13];
    wire       p_cal_fail = stat_vec[12];
    wire       p_dsel    = stat_vec[11];
    wire       p_csel    = stat_vec[10];

    // ---- checks
    int n_fail = 0;
    int n_cases = 0;
    int case_fail;
    string case_name;

    task automatic fail(input string what);
        case_fail++;
        n_fail++;
        $display("  FAIL %s: %s (t = %0.1f ns)", case_name, what, $realtime / 1000.0);
    endtask

    // strobe monitors
    bit      check_place = 0;    // placement and edge spacing
    realtime s_rise = 0, s_fall = 0;
    bit      s_seen_rise = 0, s_seen_fall = 0;
    real     worst_place = 0.0;
    real     worst_drift = 0.0;   // worst placement during a period ramp (printed)
    bit      in_ramp = 0;
    real     min_pulse_pct = 100.0;
    int      n_place = 0;
    int      n_strobe_edges = 0;
    int      place_fails = 0, runt_fails = 0, spacing_fails = 0;

    always @(posedge strobe) begin
        realtime now;
        real ph, err;
        now = $realtime;
        n_strobe_edges++;
        if (s_seen_fall && running && (now - s_fall) < 0.45 * tper) begin
            if (runt_fails < 3) fail($sformatf("low pulse %0.1f ps, under 45%% of %0.1f", now - s_fall, tper));
            runt_fails++;
        end
        if (s_seen_fall && running) begin
            if (100.0 * (now - s_fall) / tper < min_pulse_pct) min_pulse_pct = 100.0 * (now - s_fall) / tper;
        end
        if (check_place) begin
            ph  = now - last_in_rise;
            err = ph - tper / 4.0;
            if (err > tper / 2.0) err = err - tper;
            if (!in_ramp && (err < 0 ? -err : err) > (worst_place < 0 ? -worst_place : worst_place)) worst_place = err;
            n_place++;
            if (in_ramp) begin
                // during and after the ramp: printed, not judged
                if ((err < 0 ? -err : err) > (worst_drift < 0 ? -worst_drift : worst_drift)) worst_drift = err;
            end else if (err > 6.0 || err < -6.0) begin
                if (place_fails < 3) fail($sformatf("placement error %0.2f ps", err));
                place_fails++;
            end
            if (s_seen_rise && ((now - s_rise) < 0.75 * tper || (now - s_rise) > 1.25 * tper)) begin
                if (spacing_fails < 3) fail($sformatf("strobe rising edges %0.1f ps apart (T = %0.1f)", now - s_rise, tper));
                spacing_fails++;
            end
        end
        s_rise = now;
        s_seen_rise = 1;
    end
    always @(negedge strobe) begin
        realtime now;
        now = $realtime;
        n_strobe_edges++;
        if (s_seen_rise && (now - s_rise) < 0.45 * tper) begin
            if (runt_fails < 3) fail($sformatf("high pulse %0.1f ps, under 45%% of %0.1f", now - s_rise, tper));
            runt_fails++;
        end
        if (s_seen_rise && running) begin
            if (100.0 * (now - s_rise) / tper < min_pulse_pct) min_pulse_pct = 100.0 * (now - s_rise) / tper;
        end
        s_fall = now;
        s_seen_fall = 1;
    end

    // code step monitor (after lock): the logic's codes change one step at a time
    bit       check_steps = 0;
    int       cpc_rb = 0;
    int       step_fails = 0;
    int       coarse_up = 0, coarse_dn = 0, set_changes = 0, set_carries = 0;
    logic [3:0] o_m1, o_f1, o_m2, o_f2;

    // 0: not a step the logic may make; 1: a fine step (or none); 2: a
    // coarse step up; 3: a coarse step down
    function automatic int legal_step(input int m, input int f, input int mn, input int fn, input int c);
        if (m == mn && f == fn) return 1;
        if (m == mn && (fn == f + 1 || fn == f - 1)) return 1;
        if (mn == m + 1 && f == 15 && fn == 16 - c) return 2;
        if (mn == m - 1 && f == 0 && fn == c - 1) return 3;
        return 0;
    endfunction

    // (sampled 1 ps after each clk_log rising edge, when every output bit of
    // the edge has settled)
    always @(posedge clk_log) begin
        int st;
        #1;
        if (check_steps) begin
            st = legal_step(o_m2, o_f2, p_m2, p_f2, cpc_rb);
            if (st == 0) begin
                if (step_fails < 3) fail($sformatf("period path (%0d, %0d) -> (%0d, %0d), CPC %0d",
                                                   o_m2, o_f2, p_m2, p_f2, cpc_rb));
                step_fails++;
            end
            if (st == 2) coarse_up++;
            if (st == 3) coarse_dn++;
            if (legal_step(o_m1, o_f1, p_m1, p_f1, cpc_rb) == 0) begin
                if (step_fails < 3) fail($sformatf("set path (%0d, %0d) -> (%0d, %0d), CPC %0d",
                                                   o_m1, o_f1, p_m1, p_f1, cpc_rb));
                step_fails++;
            end
            if (o_m1 != p_m1 || o_f1 != p_f1) set_changes++;
            if (o_m1 != p_m1) set_carries++;
        end
        o_m1 = p_m1; o_f1 = p_f1; o_m2 = p_m2; o_f2 = p_f2;
    end

    // lock-flag definition (lock_detect, LOCK_WIN = LW, loquart_ctrl's
    // default), checked at every
    // clk_log edge of tracking: locked = 1 exactly when the period path's last
    // LW updates had no coarse change and its direction turned among them
    // (against the update before them). The flag at edge e stands for the
    // updates up to the codes of edge e - 1 (the update strobe is a flop), so
    // the history holds LW + 3 samples, h[0] the codes of edge e. (In the model
    // no step is held or clamped, so a coarse change is a change of m2.)
    localparam int LW = 5;
    logic [3:0] h_m2 [LW+3];
    logic [3:0] h_f2 [LW+3];
    int lockdef_fails = 0;
    int trk_edges = 0;
    // direction of the update into sample k: the coarse code's when it moved
    function automatic int dir_of(input int k);
        int d;
        d = (h_m2[k] != h_m2[k+1]) ? int'(h_m2[k]) - int'(h_m2[k+1]) : int'(h_f2[k]) - int'(h_f2[k+1]);
        return (d > 0) ? 1 : ((d < 0) ? -1 : 0);
    endfunction
    always @(posedge clk_log) begin
        bit turned, quiet, want;
        #1;
        for (int k = LW + 2; k > 0; k--) begin h_m2[k] = h_m2[k-1]; h_f2[k] = h_f2[k-1]; end
        h_m2[0] = p_m2; h_f2[0] = p_f2;
        // tracking: strobe_en and the selects at 0, no loss of reference
        if (p_strobe_en && !p_dsel && !p_csel && !p_lor && !p_cal_fail && running) trk_edges++;
        else trk_edges = 0;
        if (trk_edges > LW + 5) begin
            quiet = 1;
            for (int k = 1; k <= LW; k++) if (h_m2[k] != h_m2[k+1]) quiet = 0;
            turned = 0;
            for (int k = 1; k <= LW; k++) if (dir_of(k) * dir_of(k + 1) < 0) turned = 1;
            want = quiet && turned;
            if (p_locked !== want) begin
                if (lockdef_fails < 3)
                    fail($sformatf("locked = %0d after codes (%0d,%0d) (%0d,%0d) (%0d,%0d) (%0d,%0d) (%0d,%0d), want %0d",
                                   p_locked, h_m2[5], h_f2[5], h_m2[4], h_f2[4], h_m2[3], h_f2[3],
                                   h_m2[2], h_f2[2], h_m2[1], h_f2[1], want));
                lockdef_fails++;
            end
        end
    end
    // locked never rises outside tracking
    always @(posedge p_locked) if (!p_strobe_en) fail("locked rose with strobe_en = 0");

    // lock-flag monitor: once locked, the flag stays (stable input)
    bit check_locked = 0;
    int unlock_fails = 0;
    always @(negedge p_locked) if (check_locked) begin
        if (unlock_fails < 3) fail("locked fell while the input was steady");
        unlock_fails++;
    end

    // register access on clk_hk
    task automatic reg_write(input int addr, input int data);
        @(negedge clk_hk);
        reg_addr = 4'(addr); reg_wdata = 8'(data); reg_we = 1'b1;
        @(negedge clk_hk);
        reg_we = 1'b0;
    endtask
    task automatic reg_read(input int addr, output int data);
        @(negedge clk_hk);
        reg_addr = 4'(addr);
        @(negedge clk_hk);
        data = int'(rd_vec);
    endtask
    // registers 8..14 hold a snapshot that a crossing renews every few cycles
    task automatic reg_read_fresh(input int addr, output int data);
        repeat (8) @(negedge clk_hk);
        reg_read(addr, data);
    endtask

    // ---- case machinery
    task automatic start_case(input string name, input string corner, input real f_ghz);
        case_name = name;
        case_fail = 0;
        n_cases++;
        running = 0;
        #(5000);
        rst_n = 1'b0;
        check_place = 0; check_steps = 0; check_locked = 0; judge = 1'b0;
        h.model.load({"tests/cases/delays_", corner, ".txt"});
        h.model.clear_state();
        tper = 1000.0 / f_ghz;
        s_seen_rise = 0; s_seen_fall = 0;
        worst_place = 0.0; worst_drift = 0.0; in_ramp = 0; n_place = 0; min_pulse_pct = 100.0;
        place_fails = 0; runt_fails = 0; spacing_fails = 0; step_fails = 0; unlock_fails = 0;
        lockdef_fails = 0;
        coarse_up = 0; coarse_dn = 0; set_changes = 0; set_carries = 0;
        n_strobe_edges = 0;
        #(20000);
        rst_n = 1'b1;
        #(30000);
        in_cycles = 0;
        running = 1;
    endtask

    // wait for lock: returns the input cycles it took (-1: none within limit)
    task automatic wait_lock(input int limit, output int cycles);
        cycles = -1;
        while (in_cycles < limit) begin
            @(posedge clk_in);
            if (p_locked && p_strobe_en && !p_lor && !p_cal_fail) begin
                cycles = int'(in_cycles);
                break;
            end
        end
    endtask

    // after lock: read CPC back, then check for n input cycles
    task automatic track_checks(input int n);
        int v;
        reg_read_fresh(11, v);
        cpc_rb = (v >> 4) & 15;
        if (cpc_rb < 2) fail($sformatf("CPC read back as %0d", cpc_rb));
        o_m1 = p_m1; o_f1 = p_f1; o_m2 = p_m2; o_f2 = p_f2;
        check_steps = 1;
        check_place = 1;
        judge = 1'b1;
        repeat (n) @(posedge clk_in);
    endtask

    task automatic end_case(input bit want_fail);
        if (!want_fail) begin
            if (p_lor) fail("lor = 1");
            if (p_cal_fail) fail("cal_fail = 1");
            if (violations != 0) fail($sformatf("%0d select violations", violations));
            // the model's landings never need a select change held back: a
            // hold (rule_wait) would be the rule blocking a safe step
            if (stat_vec[9]) fail("rule_wait = 1: a coarse step was held back");
            if (n_place == 0) fail("no strobe edge was checked");
        end
        check_place = 0; check_steps = 0; check_locked = 0; judge = 1'b0;
        if (case_fail == 0)
            $display("case %s: pass (worst placement %0.2f ps over %0d edges, min pulse %0.1f%%, band %0d, CPC %0d, coarse steps up %0d down %0d)",
                     case_name, worst_place, n_place, min_pulse_pct, p_b, cpc_rb, coarse_up, coarse_dn);
        else
            $display("case %s: FAIL (%0d checks)", case_name, case_fail);
    endtask

    // start a case and wait for lock; cycles = -1 (after the failure is
    // counted and the case ended) when none came within 512 input cycles
    task automatic start_locked(input string name, input string corner, input real f_ghz,
                                output int cycles);
        int v;
        start_case(name, corner, f_ghz);
        wait_lock(512, cycles);
        if (cycles < 0) begin
            reg_read(8, v);
            fail($sformatf("no lock within 512 input cycles (status register 0x%02x)", v));
            end_case(0);
        end else begin
            $display("  %s: locked after %0d input cycles, %0.1f cells a period", name, cycles,
                     tper / h.model.tau[p_b]);
        end
    endtask

    task automatic lock_case(input string name, input string corner, input real f_ghz);
        int cyc;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        check_locked = 1;
        track_checks(400);
        end_case(0);
    endtask

    task automatic fail_case(input string name, input string corner, input real f_ghz);
        start_case(name, corner, f_ghz);
        repeat (1024) begin
            @(posedge clk_in);
            if (p_strobe_en) begin fail("strobe_en rose"); break; end
        end
        if (!p_cal_fail) fail("cal_fail is 0 after 1024 input cycles");
        if (n_strobe_edges != 0) fail($sformatf("%0d strobe edges while parked", n_strobe_edges));
        if (strobe) fail("strobe is high");
        end_case(1);
    endtask

    task automatic lor_case(input string name, input string corner, input real f_ghz);
        int cyc, edges0, v;
        logic [2:0] b0;
        logic [3:0] m1_0, f1_0, m2_0, f2_0;
        realtime t_stop, t_lor;
        bit relock_bad;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(200);
        check_place = 0; check_steps = 0; judge = 1'b0;
        // stop the input after a falling edge
        @(negedge clk_in);
        running = 0;
        t_stop = last_in_edge;
        b0 = p_b; m1_0 = p_m1; f1_0 = p_f1; m2_0 = p_m2; f2_0 = p_f2;
        fork : wait_lor
            begin wait (p_lor); end
            begin #(60000); end
        join_any
        disable wait_lor;
        t_lor = $realtime;
        if (!p_lor) fail("lor not raised within 60 ns");
        else if (t_lor - t_stop > 40000.0) fail($sformatf("lor %0.1f ns after the last input edge, over 4 hk cycles",
                                                     (t_lor - t_stop) / 1000.0));
        else $display("  %s: lor %0.1f ns after the last input edge", name, (t_lor - t_stop) / 1000.0);
        #(5000);
        if (strobe) fail("strobe not parked low during the stop");
        edges0 = n_strobe_edges;
        #(150000);
        if (n_strobe_edges != edges0) fail("strobe edges during the stop");
        if (p_b != b0 || p_m1 != m1_0 || p_f1 != f1_0 || p_m2 != m2_0 || p_f2 != f2_0)
            fail("codes not kept during the stop");
        // restart: no band search (b, hb, pd selects hold), relock within 128 cycles
        relock_bad = 0;
        in_cycles = 0;
        running = 1;
        cyc = -1;
        while (in_cycles < 128) begin
            @(posedge clk_in);
            if (p_b != b0 || p_hb || p_dsel || p_csel) relock_bad = 1;
            if (cyc < 0 && p_locked && p_strobe_en && !p_cal_fail) cyc = int'(in_cycles);
        end
        if (relock_bad) fail("calibration ran again after the restart");
        if (cyc < 0) fail("no relock within 128 input cycles of the restart");
        else $display("  %s: relocked %0d input cycles after the restart", name, cyc);
        // lor clears a few hk cycles later; then track
        fork : wait_lor_clear
            begin wait (!p_lor); end
            begin #(60000); end
        join_any
        disable wait_lor_clear;
        track_checks(200);
        end_case(0);
    endtask

    // period change a cycle in the ramp case: 0.01 ps, 0.8 ps (about a quarter
    // fine code) a logic clock, so the bang-bang's own lag stays under a code
    localparam real RAMP_PS = 0.01;
    task automatic ramp_case(input string name, input string corner, input real f_ghz,
                             input bit want_carry);
        int cyc, n, dir;
        real t_start, t_lo, t_hi;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(100);
        t_start = tper;
        t_lo = tper; t_hi = tper;
        in_ramp = 1;
        // ramp the period towards the nearer fine-code end until the period
        // path steps its coarse code there, 400 cycles on, then back the
        // other way until it steps the other way, 400 cycles on; then back to
        // the calibrated period, and hold. A leg without its step ends at
        // 20000 cycles or 25% off the calibrated period, whichever comes
        // first (a logic that never steps would otherwise ramp the period
        // towards zero), and the case fails below.
        dir = (p_f2 >= 4'd8) ? 1 : -1;
        for (int leg = 0; leg < 2; leg++) begin
            n = 0;
            while (((dir > 0) ? coarse_up : coarse_dn) == 0 && n < 20000
                   && tper > 0.75 * t_start && tper < 1.25 * t_start) begin
                @(posedge clk_in); tper = tper + dir * RAMP_PS; n++;
                if (tper < t_lo) t_lo = tper;
                if (tper > t_hi) t_hi = tper;
            end
            repeat (400) begin
                @(posedge clk_in); tper = tper + dir * RAMP_PS;
                if (tper < t_lo) t_lo = tper;
                if (tper > t_hi) t_hi = tper;
            end
            dir = -dir;
        end
        // back to the calibrated period, and hold
        while ((dir > 0) ? tper < t_start : tper > t_start) begin
            @(posedge clk_in); tper = tper + dir * RAMP_PS;
        end
        tper = t_start;
        repeat (400) @(posedge clk_in);
        if (want_carry && set_carries == 0) fail("the set path made no carry during the ramp");
        if (coarse_up == 0) fail("no coarse step up during the ramp");
        if (coarse_dn == 0) fail("no coarse step down during the ramp");
        $display("  %s: period %0.1f ps, ramped to %0.1f .. %0.1f ps, coarse steps up %0d down %0d, set path changes %0d (carries %0d)",
                 name, t_start, t_lo, t_hi, coarse_up, coarse_dn, set_changes, set_carries);
        $display("  %s: worst placement from the start of the ramp on (printed, not judged): %0.2f ps",
                 name, worst_drift);
        end_case(0);
    endtask

    task automatic reg_case(input string name, input string corner, input real f_ghz);
        int cyc, v, edges0;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        reg_read_fresh(8, v);
        if ((v & 1) != 1 || ((v >> 3) & 1) != 1 || ((v >> 4) & 15) != 6)
            fail($sformatf("status register 0x%02x, want locked, strobe_en, state 6", v));
        reg_read_fresh(11, v);
        if ((v & 7) != p_b) fail($sformatf("band register %0d, pin %0d", v & 7, p_b));
        reg_read_fresh(9, v);
        if (((v >> 4) & 15) != p_m1 && ((v >> 4) & 15) != p_m1 - 1 && ((v >> 4) & 15) != p_m1 + 1)
            fail($sformatf("set code register m1 %0d, pin %0d", (v >> 4) & 15, p_m1));
        reg_read(4, v);
        if ((v & 6) != 6) fail($sformatf("hk status 0x%02x, want freq_ok and freq_valid", v));
        // force park, then release: the strobe parks low without a runt and comes back
        // (the crossing takes up to a few cycles of each clock: 200 input cycles)
        reg_write(0, 2);
        repeat (200) @(posedge clk_in);
        if (p_strobe_en) fail("strobe_en still 1 under force_park");
        edges0 = n_strobe_edges;
        repeat (200) @(posedge clk_in);
        if (n_strobe_edges != edges0) fail("strobe edges under force_park");
        if (strobe) fail("strobe high under force_park");
        reg_write(0, 0);
        repeat (200) @(posedge clk_in);
        if (!p_strobe_en) fail("strobe_en not back after force_park");
        track_checks(200);
        end_case(0);
    endtask

    // the period path's code A = m2 CPC + f2 at each clk_log edge while
    // watch_a = 1 (dither and step cases): its least and largest value and
    // its turns, so that a case shows the limit cycle it ran
    bit watch_a = 0;
    int a_min, a_max, a_turns, a_prev, a_dir, a_upd;
    always @(posedge clk_log) begin
        int a, d;
        #1;
        if (watch_a) begin
            a = int'(p_m2) * cpc_rb + int'(p_f2);
            if (a_upd == 0) begin
                a_min = a; a_max = a; a_turns = 0; a_dir = 0;
            end else begin
                if (a < a_min) a_min = a;
                if (a > a_max) a_max = a;
                d = (a > a_prev) ? 1 : ((a < a_prev) ? -1 : 0);
                if (d != 0) begin
                    if (a_dir != 0 && d != a_dir) a_turns++;
                    a_dir = d;
                end
            end
            a_prev = a;
            a_upd++;
        end
    end

    // start a case whose detector decisions reach the logic lag logic
    // clocks late from the start of tracking on (the model's pd_lag: each
    // logic clock of lag is one more update of loop delay, and the period
    // path's limit cycle grows by two codes and four updates), wait
    // for lock and for the follower's first-lock sum (register 15, bit 3);
    // ok = 0 (the failure counted, the case ended) when either does not come
    task automatic start_dither(input string name, input string corner, input real f_ghz,
                                input int lag, output bit ok);
        int cyc, v, k;
        ok = 0;
        start_case(name, corner, f_ghz);
        while (!p_strobe_en && in_cycles < 1024) @(posedge clk_in);
        h.model.pd_lag = 8 * lag;
        wait_lock(512, cyc);
        if (cyc < 0) begin
            reg_read(8, v);
            fail($sformatf("no lock within 512 input cycles (status register 0x%02x)", v));
            end_case(0);
            return;
        end
        $display("  %s: locked after %0d input cycles, %0.1f cells a period, detector decisions %0d logic clock(s) late from the start of tracking",
                 name, cyc, tper / h.model.tau[p_b], lag);
        v = 0;
        for (k = 0; k < 8 && !(v & 8); k++) reg_read_fresh(15, v);
        if (!(v & 8)) begin
            fail("the follower took no first-lock sum (register 15, bit 3)");
            end_case(0);
            return;
        end
        ok = 1;
    endtask

    // the set path's position in fine codes, m1 CPC + f1
    function automatic int set_pos();
        return int'(p_m1) * cpc_rb + int'(p_f1);
    endfunction

    // dither: the period path dithers by its limit cycle (lag logic clocks
    // of extra detector delay; in this model 3 codes over 6 updates with no
    // lag, 5 over 10 with one logic clock, 7 over 14 with two) with the
    // input steady; the set path must not move at all over
    // 1600 input cycles (200 updates) after the follower's first-lock sum,
    // and the period path must have dithered over at least 3 codes with 20
    // turns or more (else the case proves nothing)
    task automatic dither_case(input string name, input string corner, input real f_ghz, input int lag);
        bit ok;
        int v;
        start_dither(name, corner, f_ghz, lag, ok);
        if (!ok) return;
        reg_read_fresh(12, v);
        reg_read_fresh(11, cpc_rb);
        cpc_rb = (cpc_rb >> 4) & 15;
        a_upd = 0;
        watch_a = 1;
        track_checks(1600);
        watch_a = 0;
        if (set_changes != 0) fail($sformatf("the set path moved %0d times while the period path only dithered", set_changes));
        if (a_max - a_min < 3 || a_turns < 20)
            fail($sformatf("the period path dithered over %0d codes with %0d turns: not the limit cycle the case needs",
                           a_max - a_min, a_turns));
        $display("  %s: period path A %0d .. %0d (%0d codes), %0d turns in %0d updates (about %0.1f updates a cycle), n = %0d; set path changes %0d",
                 name, a_min, a_max, a_max - a_min, a_turns, a_upd, 2.0 * a_upd / (a_turns > 0 ? a_turns : 1),
                 (v >> 6) & 3, set_changes);
        end_case(0);
    endtask

    // step: after the first-lock sum, with the period path dithering as in
    // dither (lag), the input period steps by pct percent. The set path must
    // move within 512 input cycles of the step (the lock-time row's count),
    // the way the first-order rule says (up for a longer period), and 912
    // input cycles after the step its move must lie within 1 + (n + 1/4)
    // codes of the rule's (n + 1/4) dT / lsb: a whole code of hysteresis and
    // up to a code of the period path's mean (the limit cycle's mean moves in
    // steps, and the first-lock sum holds part of its ripple), times the
    // factor. The placement after the step is printed, not judged, as in
    // the ramp cases (the specification's row holds after calibration;
    // docs/failures/logic_drift_placement.md)
    task automatic step_case(input string name, input string corner, input real f_ghz,
                             input real pct, input int lag);
        bit ok;
        int x0, x1, e0, e1, moved_at, n0, v, nn;
        real t_old, target;
        start_dither(name, corner, f_ghz, lag, ok);
        if (!ok) return;
        track_checks(200);
        reg_read_fresh(7, e0);
        reg_read_fresh(12, v);
        x0 = set_pos();
        n0 = set_changes;
        @(posedge clk_in);
        t_old = tper;
        in_ramp = 1;
        tper = tper * (1.0 + pct / 100.0);
        moved_at = -1;
        for (int k = 1; k <= 512; k++) begin
            @(posedge clk_in);
            if (moved_at < 0 && set_changes != n0) moved_at = k;
        end
        repeat (400) @(posedge clk_in);
        x1 = set_pos();
        nn = (v >> 6) & 3;
        target = (real'(nn) + 0.25) * (tper - t_old) / h.model.lsb;
        reg_read_fresh(7, e1);
        if (e0 > 127) e0 = e0 - 256;
        if (e1 > 127) e1 = e1 - 256;
        if (moved_at < 0) fail($sformatf("the set path did not move within 512 input cycles of a %0.1f%% period step", pct));
        if ((pct > 0.0 && x1 <= x0) || (pct < 0.0 && x1 >= x0))
            fail($sformatf("the set path went from %0d to %0d fine codes after a %0.1f%% period step", x0, x1, pct));
        if ((pct > 0.0 && e1 <= e0) || (pct < 0.0 && e1 >= e0))
            fail($sformatf("the follower's steps (register 7) went from %0d to %0d after a %0.1f%% period step", e0, e1, pct));
        if (real'(x1 - x0) - target > 1.25 + real'(nn) || target - real'(x1 - x0) > 1.25 + real'(nn))
            fail($sformatf("the set path moved %0d codes, the first-order rule asks %0.2f (bound %0.2f)",
                           x1 - x0, target, 1.25 + real'(nn)));
        $display("  %s: period %0.1f -> %0.1f ps, n = %0d; the set path moved %0d input cycles after the step, %0d -> %0d fine codes (the rule: %0.2f codes), e %0d -> %0d, %0d changes",
                 name, t_old, tper, nn, moved_at, x0, x1, target, e0, e1, set_changes - n0);
        $display("  %s: worst placement in the 912 input cycles after the step (printed, not judged): %0.2f ps", name, worst_drift);
        end_case(0);
    endtask

    // +trace: the sequencer's state and codes at each clk_log edge (debugging aid)
    bit trace = 0;
    initial trace = $test$plusargs("trace");
    always @(posedge clk_log) if (trace && running)
        $display("  trace %0.1f ns: state %0d al %0d b %0d hb %0d m1 %0d f1 %0d m2 %0d f2 %0d dsel %0d csel %0d early %0d pc %0d cpc %0d",
                 $realtime / 1000.0, h.dut.g_cold.u_sequencer.state, h.dut.g_cold.u_sequencer.al_id,
                 p_b, p_hb, p_m1, p_f1, p_m2, p_f2, p_dsel, p_csel, h.dut.g_cold.u_sequencer.early_n,
                 h.dut.code_now, h.dut.g_cold.u_sequencer.cpc);
    always @(posedge clk_log) if (trace && h.dut.g_cold.u_sequencer.state == 6 && h.dut.g_cold.u_sequencer.lock_clr)
        $display("  calc: a (%0d, %0d) c (%0d, %0d) cpc %0d -> x (%0d, %0d) est %0d; tau %0.2f lsb %0.3f",
                 h.dut.g_cold.u_sequencer.ma, h.dut.g_cold.u_sequencer.fa, h.dut.g_cold.u_sequencer.mc,
                 h.dut.g_cold.u_sequencer.fc,
                 h.dut.g_cold.u_sequencer.cpc, h.dut.g_cold.u_sequencer.x_m, h.dut.g_cold.u_sequencer.x_f,
                 h.dut.g_cold.u_sequencer.x_est, h.model.tau[p_b], h.model.lsb);
    // +trace: placement and the tracked codes every 100 input cycles while checking
    always begin
        repeat (100) @(posedge clk_in);
        if (trace && check_place)
            $display("  track %0.1f ns: T %0.2f A %0d x_off %0d nt %0d d_rel %0d m1 %0d f1 %0d m2 %0d f2 %0d worst %0.2f",
                     $realtime / 1000.0, tper, h.dut.g_cold.u_sequencer.a_now, h.dut.g_cold.u_sequencer.x_off, h.dut.g_cold.u_sequencer.x_nt, h.dut.g_cold.u_sequencer.u_follower.d_rel,
                     p_m1, p_f1, p_m2, p_f2, worst_place);
    end
    string only = "";
    initial if (!$value$plusargs("only=%s", only)) only = "";
    function automatic bit want(input string name);
        return only == "" || only == name;
    endfunction

    initial begin
        #1 rst_n = 1'b0;
        if (want("lock_tt_4p0")) lock_case("lock_tt_4p0", "tt", 4.0);
        if (want("lock_tt_3p0")) lock_case("lock_tt_3p0", "tt", 3.0);
        if (want("lock_tt_5p0")) lock_case("lock_tt_5p0", "tt", 5.0);
        if (want("lock_tt_3p2")) lock_case("lock_tt_3p2", "tt", 3.2);
        if (want("lock_tt_4p8")) lock_case("lock_tt_4p8", "tt", 4.8);
        if (want("lock_ss_4p0")) lock_case("lock_ss_4p0", "ss", 4.0);
        if (want("lock_ff_4p0")) lock_case("lock_ff_4p0", "ff", 4.0);
        if (want("lock_ss_3p0")) lock_case("lock_ss_3p0", "ss", 3.0);
        if (want("lock_ss_5p0")) lock_case("lock_ss_5p0", "ss", 5.0);
        if (want("lock_ff_3p0")) lock_case("lock_ff_3p0", "ff", 3.0);
        if (want("lock_ff_5p0")) lock_case("lock_ff_5p0", "ff", 5.0);
        if (want("below_tt_2p0")) fail_case("below_tt_2p0", "tt", 2.0);
        if (want("below_ss_2p0")) fail_case("below_ss_2p0", "ss", 2.0);
        if (want("lor_tt_4p0")) lor_case("lor_tt_4p0", "tt", 4.0);
        if (want("ramp_tt_3p2")) ramp_case("ramp_tt_3p2", "tt", 3.2, 1);
        if (want("ramp_tt_4p4")) ramp_case("ramp_tt_4p4", "tt", 4.4, 1);
        if (want("ramp_ss_4p0")) ramp_case("ramp_ss_4p0", "ss", 4.0, 0);
        if (want("ramp_ss_5p0")) ramp_case("ramp_ss_5p0", "ss", 5.0, 0);
        if (want("regs_tt_4p0")) reg_case("regs_tt_4p0", "tt", 4.0);
        if (want("dither_tt_4p0")) dither_case("dither_tt_4p0", "tt", 4.0, 1);
        if (want("dither_ss_5p0")) dither_case("dither_ss_5p0", "ss", 5.0, 2);
        if (want("step_tt_4p0")) step_case("step_tt_4p0", "tt", 4.0, 2.0, 1);
        if (want("step_ff_4p0")) step_case("step_ff_4p0", "ff", 4.0, -2.0, 1);
        running = 0;
        $display("failures = %0d", n_fail);
        $display("cases = %0d", n_cases);
        $finish(0);
    end

endmodule

`default_nettype wire
