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
//   place    every settled strobe rising edge after lock within the model's
//            quantisation budget of T/4 after the last input rising edge
//            (the budget's terms below, at "the placement budget"; settled:
//            16 input cycles after the set path's last change, and 512 after
//            a period step), ramps and steps included, where the budget
//            grows by what following a moved period adds
//   bias     the mean static placement of the placement sweep (63 lock cases,
//            3.0 to 5.0 GHz by 0.1 at each corner) within 3 sigma of the
//            budget's zero-mean terms plus its systematic ones: a slip that
//            moves every X the same way (rounding, a sign) shows there
//   band     the band chosen at the half-cell pass is the one the model's
//            cells ask (the most cells a period in 8..15), and register 12's
//            period in half cells is P0 + P1 of the model's cells
//   runt     every strobe pulse, high and low, at least 45% of T, from reset
//            to the end of the case (start, code steps, stop); at an input
//            duty d other than 50% (the duty cases; milestone 1's strobe
//            follows the input duty) the high pulse at least (d - 5%) T and
//            the low one (95% - d) T
//   edges    after lock, one strobe rising edge each input cycle (rising
//            edges 0.75 T to 1.25 T apart): no extra and no missing edge
//   steps    every change of the tracked codes after lock is one fine step,
//            or a coarse step with the fine code at 16 - CPC (up) or CPC - 1
//            (down), CPC read back from the register block
//   cpc      CPC (the sequencer's at X, and register 11's at each read)
//            against the model: within 1 of its cell in fine codes (tau /
//            lsb), and equal to the CPC that the model's own crossings give
//            for the alignments the logic ran (c's fine code, b's neighbour)
//            wherever no crossing lies within 0.03 of a whole code; c's fine
//            code against the model's crossing alike. The budget's CPC terms
//            take the model's CPC error, not the logic's
//   start    alignments a and c start at the coarse codes that the
//            sequencer's start rule gives for the model's own half cells
//            (P0 + P1 from the model's cells, as in band below), so that what
//            the half-cell pass sets is judged where it acts, not only in
//            register 12
//   select   no select change judged by the model's taps at its landing, and
//            none held back by the logic (rule_wait = 0)
//   lockdef  at every logic clock of tracking, locked = 1 exactly when the
//            period path's last five updates had no coarse change and turned
//            back among them (lock_detect's window, LOCK_WIN = 5, the default
//            of loquart_ctrl; lock_detect's own default is 3); locked never
//            rises with strobe_en = 0
//   flags    lor = 0 and cal_fail = 0 (lock cases), locked stays 1
//   x_code   at every logic clock of tracking with X in the set path,
//            x_code (register 14) = m1 CPC + f1, through steps and clamps
//   lph      the landing phase (rtl/lph_ctrl.sv): it never changes with
//            the input steady after lock, and ends each lock case in the
//            input's longer phase where the duty lies outside the hysteresis
//            band of the case's cells a period and the word shows both whole
//            runs (lph_want; printed with the band in the duty cases)
// Cases: lock at 3.0, 3.2, 4.0, 4.8 and 5.0 GHz at tt; 4.0 GHz at ss and ff;
// 3.0 and 5.0 GHz at ss and ff; input duties of 40, 45, 55 and 60% at ss
// 5.0 GHz (9.15 cells a period in band 0, the one place of the range where
// the word shows both whole runs in the band chosen: 40 and 60% lie outside
// the hysteresis band of 6.25% there and are judged, 45 and 55% inside it,
// where only the hold check judges lph), and 40 and 60% at ss 4.0,
// tt 5.0 and tt 4.0 GHz (11.4 to 13.1 cells: no whole second low phase in the
// word, so lph keeps what the band sweep gave it), each a lock case (the
// model's taps take the duty); (4.0 GHz at tt: 13.1 cells in band 1 on the
// measured tables, where the tables before gave 15.9 in band 0; the
// sweep's place_tt_33 and place_ff_44 hold 15.9, the nearest to 16); 5.6 GHz at ss (8.2 cells a period in band 0, within half a
// cell of 8; above the range, which the frequency check lets through up to
// 5.6 GHz); a retry (ff 3.556 GHz: alignment a's start is off by more than
// its fine range, one coarse retry, 11 to 10, lock within 512 input cycles;
// on the measured tables only ff 3.548 to 3.565 and 3.795 to 3.812 GHz
// retry, and the input chosen on the tables before them, ss 4.35 GHz, no
// longer does); below range at 2.0, 2.6 and 2.8 GHz at every corner and at
// ff 2.83 GHz, which must end in cal_fail with the strobe parked throughout
// (ff 2.83 GHz: band 6 is the band the cells ask, 15.5 cells, on the
// measured tables between 2.743 and 2.883 GHz, and every band's T / tau
// lies 0.11 or more from a whole number, so that the band check judges it:
// the case fails where it cannot; ff 2.8 GHz, chosen for it on the tables
// before, has T / tau7 = 13.99 on the measured ones and the band check
// does not judge there); loss of reference at tt 4.0 GHz over 24 stop
// phases across 10.5 ns of clk_hk (each: lor within 4 housekeeping cycles of
// the last input edge, and within lock_detect's own 35 ns; strobe low and
// still, codes kept, relock within 128 input cycles of the restart without a
// band search; the worst latency printed as lor_latency_ns); the reference
// stopping again 0 to 3 clk_log rises after lor fell (restop_tt_4p0: each
// second stop parks the strobe 100 ps after lor and holds it 60 ns, codes
// kept, relock within 128 input cycles; on the logic before the park's
// clear was mended, commit ab1a464's, it fails at 0, 1 and 2 rises); period ramps at
// tt 3.32 and 4.48 GHz and ss 4.0 and 5.0 GHz that make the period path's fine
// code overflow and underflow (coarse steps up and down during tracking) and
// the set path carry (ss 5.0 GHz: the insertion alignment takes the crossing
// with input edge n+2, so the set path follows the period 1 + 1/4 times as
// fast), judged against the budget throughout; the two tt ramps must make
// a set-path carry (4.48 GHz: X at (5, 2), the first leg down; tt 4.4 GHz,
// chosen on the tables before, makes none on the measured ones, nor does
// 4.34 to 4.45 or 4.50; 3.32 GHz: tt 3.2 GHz carried on the measured tables
// with tracking's falling-edge pair, but with its rise sample (a loop delay
// of two updates) makes none, nor does 3.00 to 3.12, 3.20, 3.24 or 3.40,
// while 3.16, 3.28 to 3.36, 3.44 and 3.48 carry, in a scan by 0.04 GHz of
// a scratch copy of this bench); a register case (status read
// back, force park and release); register override cases at tt and ff 4.0
// GHz (the codes walk two cells to the override's in legal steps without a
// select violation; its release parks the strobe and calibrates again); the
// set path follower (rtl/set_follower.sv): dither cases at tt 4.0 GHz and ss
// 5.0 GHz, where the detector's decisions reach the logic one and two
// logic clocks late from the start of tracking, so that the period path's
// limit cycle spans 5 codes over 10 updates and 7 over 14 (at least the
// transistor loop's four over eight), and the set path must not move at all
// over 200 updates (n = 1 there), and at ss 5.52 GHz with no added lag,
// where X is wrapped by a further period (n = 2, above the range, inside
// the frequency check's reach; the model's own limit cycle of 5 codes over
// 10 updates), and step cases at tt 4.0 GHz (+2%) and ff 4.0 GHz (-2%)
// with one logic clock of lag, where the set path must move, the right way,
// within 512 input cycles and by the first-order rule's codes within the
// follower's hysteresis; the saturations: tracking clamps of the set path
// at its low coarse end (ss 4.6 GHz, X at (0, 3), the period ramped down
// until the set path stands at (0, 0) and its next step is clamped; at ss
// 5.0 GHz, chosen on the tables before, the measured ones put X at (0, 0)
// with the cold start's clamp flag already up) and at its high end
// (ff 3.0 GHz, ramped up to (15, 15)): the clamp flag, no wrap, x_code at
// the end's value, the follower's steps not counting the clamped ones, the
// return to the calibrated period; the period path's coarse_steps
// counter at its end (tt 4.0 GHz, ramps back and forth over 18 coarse
// steps: it counts to 15 and holds), X at the line's start in the cold
// start (ss 4.72 to 5.00 GHz by 0.04, where X reaches (0, 0), 4.76 to 5.01
// GHz, and wraps by a period, 4.95 to 4.98 GHz, on the measured tables; and
// ss 5.36 to 5.60 GHz by 0.04, where the tables before put X at (0, 0) and
// the measured ones wrap it by a period: no clamp flag but at a coarse
// end, placement within the static budget), the frequency counter at its ends (above range at tt 7.0
// GHz: the upper window's count over FREQ_MAX, cal_fail; below range in
// the below cases: the lower window's count; clk_hk stopped for 140 ns
// while the check counts: the count saturates at 63, cal_fail), and
// running out of retries (ff 3.0 GHz with the detector's decision held at
// 0: alignment a starts at coarse code 11 and makes MAX_RETRY coarse
// retries, then cal_fail, the strobe parked throughout; at tt 4.0 GHz,
// chosen on the start estimates before, a starts at 7 and reaches the
// line's start after 7); the placement sweep and its bias check.
// Not reachable by any case: x_code's end 255 (X and the set path are at
// most 15 CPC + 15 = 240 codes), x_off's ends -127 and 127 (the set path
// walks at most 15 CPC + 15 codes, 105 at the model's largest CPC of 6).
// calc_x's coarse-end clamp of the cold start: at ss 4.76 to 4.86 GHz X is
// 1 or 2 codes, which calc_x's arithmetic reaches as a cell of -1 and a
// fine code of a cell or more (CPC 3); its stage 3 gives those whole cells
// back before the clamp (rtl/calc_x.sv, since commit 3d975fe), so X stands
// at (0, 2), (0, 1) and (0, 0) at 4.76, 4.80 and 4.84 GHz without the
// clamp flag and x_code agrees (place_ss_48, xend_ss_476 to xend_ss_484
// pass; before that mend the x_code check failed there, X clamped to
// (0, 0) with the flag). No case raises the cold start's clamp flag (the X
// sweep's count of starts with it is 0).
//
// Prints one line a case ("case NAME: pass" or "case NAME: FAIL ..."), then
// "lock_cycles = N" (the worst lock time over every case that locks from
// a cold start, retries included; 513 for a case without lock), "failures
// = N" (failed checks) and "cases = N" (cases run), and exits with code 0;
// it stops with a non-zero code (and prints no figure) when it cannot run
// (a table missing or unreadable). +only=NAME runs one case (or
// +only=sweep the sweep, +only=xend the X sweep, with +xend_corner=C
// +xend_lo=N +xend_hi=N +xend_step=N in hundredths of a GHz another);
// +probe_corner=C +probe_f=F one lock case at C and F.
module logic_tb;

    // ---- clocks
    logic clk_in = 1'b0;
    logic clk_hk = 1'b0;
    logic rst_n;
    real  tper = 250.0;       // input period, ps
    bit   running = 0;
    realtime last_in_rise = 0, last_in_edge = 0;
    longint  in_cycles = 0;

    bit   hk_run = 1;          // 0: clk_hk stops where it stands (the frequency counter's case)
    always #5000 if (hk_run) clk_hk = ~clk_hk;   // 100 MHz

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
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        judge = 1'b0;

    `include "logic_harness_inst.svh"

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
    wire       p_lph     = out_vec[20];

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

    // ---- the placement budget (docs/design.md, The logic bench's placement
    // budget): what the model's quantisation leaves of the strobe's placement,
    // in fine codes of the case's corner (lsb of the table). After
    // calibration (static), each term a bound:
    //   qB  = 1/2                 B: the search ends at a whole code r and the
    //                             logic takes r + 1/2
    //   qT  = |nt - 3/4| / 2      T (alignment c, the same) enters X with the
    //                             weight nt - 3/4
    //   qX  = 1/2                 X is set to a whole code
    //   qC  = |CPC - tau / lsb| (rem3 / 4 + moves)  the integer CPC where X's
    //                             arithmetic turns cells into codes: the quarter
    //                             cells of 3 mc / 4 (rem3 = 3 mc mod 4) and the
    //                             cells moved by the fine code's normalisation
    //   qP  = |pd_off / lsb - PD_OFF_8 / 8| (1/4 + nt) + 1/16  the detector's
    //                             decision point against the logic's estimate,
    //                             and that correction's rounding to eighths
    //   qG  = |1 - fine1_gain| |x_f - r_d|  line 1's code against line 2's lsb
    // and once the set path follows a changed period (ramps, steps), with
    // n = nt + d_per (register 12):
    //   qH  = 1                   the follower's hysteresis of a whole code
    //   qA  = (n + 1/4)           the period path's mean, known to a code
    //   qS  = |CPC - tau / lsb| ((n + 1/4) coarse steps + set path carries)
    //   qR  = (n + 1/4) rate 88 / lsb   the follower's lag behind a ramp
    //                             (8 updates of its window's mean, 2 of the
    //                             loop, 1 of landing: 11 updates, 88 input
    //                             cycles at rate ps a cycle)
    //   qD  = |1 - fine1_gain| (n + 1/4) |dT| / lsb
    // A strobe edge is judged once settled: 16 input cycles after the set
    // path's last change (its code lands and the strobe follows) and, after
    // a period step, 512 input cycles (the lock-time row's count) after it.
    bit      check_place = 0;    // placement and edge spacing
    bit      check_space = 0;    // edge spacing (also while placement is not judged)
    real     worst_clamped = 0.0; // worst placement while the set path is clamped (printed)
    int      band_half = -1;     // the band at the half-cell pass
    bit      in_ovr = 0;         // the register override is on (no tracking)
    int      n_retry = 0;        // retries of the alignments
    int      max_retry = 0;      // the most retries of one alignment so far
    int      coarse_up = 0, coarse_dn = 0, set_changes = 0, set_carries = 0;
    realtime s_rise = 0, s_fall = 0;
    bit      s_seen_rise = 0, s_seen_fall = 0;
    real     worst_place = 0.0;   // worst static placement (judged)
    real     worst_drift = 0.0;   // worst placement once the set path follows (judged)
    real     worst_tol = 0.0;     // the tolerance at the worst drift edge
    real     worst_unsettled = 0.0;   // worst placement of the edges not judged (printed)
    bit      in_ramp = 0;         // the period has moved from the calibrated one
    real     ramp_rate = 0.0;     // ps a cycle while ramping
    real     min_pulse_pct = 100.0;
    int      n_place = 0, n_judged = 0, n_static = 0;
    real     sum_static = 0.0;
    int      n_strobe_edges = 0;
    int      place_fails = 0, runt_fails = 0, spacing_fails = 0;
    longint  last_set_chg = 0;    // input cycle of the set path's last change
    longint  settle_until = 0;    // no edge judged before this input cycle
    real     t_cal = 250.0;       // the calibrated period
    // the calibration's figures, taken from the logic at the end of d (the
    // arithmetic of the budget only; nothing is judged on them)
    int      cap_m1d = 0, cap_rd = 0, cap_dper = 0, cap_valid = 0;
    int      q_nt = 0, q_n = 0, q_rem3 = 0, q_moves = 0, q_cpc = 4, q_xf = 0;
    real     q_static = 0.0;      // static budget, codes
    real     q_sigma2 = 0.0;      // variance of its zero-mean part, codes^2
    real     q_sys = 0.0;         // its systematic part (qP + qG), codes

    always @(p_m1 or p_f1) last_set_chg = in_cycles;

    always @(negedge clk_log) begin
        #1;
        if (h.dut.g_cold.u_sequencer.state == 4'd3 && h.dut.g_cold.u_sequencer.al_id == 3'd4) begin
            cap_m1d  = int'(h.dut.g_cold.u_sequencer.m1);
            cap_rd   = int'(h.dut.g_cold.u_sequencer.d_final);
            cap_dper = int'(h.dut.g_cold.u_sequencer.d_per);
            cap_valid = 1;
        end
    end
    // ---- the calibration against the model's own cells (start checks)
    // CPC: the logic measures it as the difference of two search results,
    // alignment c at (mc, fc) and b on the neighbour (sequencer.sv, ALIGN
    // b), each the last fine code whose path still read early. In the
    // model, c's data edge (fo2, edge n) and clock edge (fo1 at (0, 0), edge
    // n + 1) leave the same tap 0 and pass the same multiplexer and fine
    // line offsets, so early holds at fine code f exactly when
    //     mc tau + f lsb <= T + pd_off,  y_c = (T + pd_off - mc tau) / lsb,
    // fc = floor(y_c); b's neighbour at mc + 1 has y_b = y_c - k (k = tau /
    // lsb), at mc - 1 y_b = y_c + k, and b's moved target (fine line 1 at s,
    // gain g) y_b = y_c - k + s g; CPC = fc - floor(y_b), floor(y_b) - fc,
    // or fc + s - floor(y_b). cpc_exp is that CPC where no y lies within
    // 0.03 of a whole code (else -1: then only |CPC - k| < 1 + s |1 - g| is
    // judged, which every integer CPC of a right measurement meets). The
    // budget's qC and qS take q_ct = |cpc_exp - k|: the model's own figure,
    // so that a CPC off by one cannot widen its own allowance; where cpc_exp
    // is not sure, either neighbour of k is right, and q_ct is the logic's
    // |CPC - k| where its CPC is one of them (else the larger of the two).
    int  cap_b2 = 0, cap_nbup = 0, cap_s = 0;   // b's form as the logic ran it
    int  cpc_exp = -1, fc_exp = -1;
    real cpc_k = 0.0, cpc_slack = 0.0;
    real q_ct = 0.0;
    bit  cpc_valid = 0;
    task automatic model_cpc(input int mc, input int fc, input int c_logic);
        real tl, yc, yb, g, lo, hi;
        bit  sure;
        cpc_k = h.model.tau[p_b] / h.model.lsb;
        tl    = t_cal / h.model.lsb;
        g     = h.model.fine1_gain;
        yc    = (t_cal + h.model.pd_off - real'(mc) * h.model.tau[p_b]) / h.model.lsb;
        while (yc < 0.0) yc = yc + tl;
        while (yc >= tl) yc = yc - tl;
        sure  = yc > 0.03 && yc < 14.97 && !near_int(yc);
        cpc_slack = 0.0;
        if (!cap_b2) begin
            yb = cap_nbup ? yc - cpc_k : yc + cpc_k;
            cpc_exp = cap_nbup ? int'($floor(yc)) - int'($floor(yb)) : int'($floor(yb)) - int'($floor(yc));
        end else begin
            yb = yc - cpc_k + real'(cap_s) * g;
            cpc_exp = int'($floor(yc)) + cap_s - int'($floor(yb));
            cpc_slack = real'(cap_s) * ((g < 1.0) ? 1.0 - g : g - 1.0);
        end
        sure = sure && yb > 0.03 && yb < 14.97 && !near_int(yb);
        fc_exp = sure ? int'($floor(yc)) : -1;
        if (!sure) cpc_exp = -1;
        if (cpc_exp >= 0) begin
            q_ct = real'(cpc_exp) - cpc_k;
            if (q_ct < 0) q_ct = -q_ct;
        end else begin
            // not sure: either neighbour of k is a right measurement, so the
            // logic's own error is taken where its CPC is one of them (the
            // check below), else the larger of the two
            lo = cpc_k - $floor(cpc_k);
            hi = $ceil(cpc_k) - cpc_k;
            q_ct = real'(c_logic) - cpc_k;
            if (q_ct < 0) q_ct = -q_ct;
            if (q_ct >= 1.0 + cpc_slack) q_ct = (lo > hi ? lo : hi) + cpc_slack;
        end
        cpc_valid = 1;
        if (fc_exp >= 0 && fc != fc_exp)
            fail($sformatf("alignment c ended at fine code %0d (coarse %0d), the model's crossing is at %0.2f codes", fc, mc, yc));
    endtask
    // the CPC a register read or the sequencer gives, against the model
    task automatic check_cpc(input string where, input int c);
        real d;
        if (!cpc_valid) begin
            fail($sformatf("CPC %0d (%s) with no calibration of this case to judge it by", c, where));
            return;
        end
        d = real'(c) - cpc_k;
        if (d < 0) d = -d;
        if (d >= 1.0 + cpc_slack)
            fail($sformatf("CPC %0d (%s), the model's cell is %0.2f fine codes", c, where, cpc_k));
        else if (cpc_exp >= 0 && c != cpc_exp)
            fail($sformatf("CPC %0d (%s), the model's alignments give %0d (a cell of %0.2f fine codes)", c, where, cpc_exp, cpc_k));
    endtask

    // the sequencer's start rule (sequencer.sv, start_code: the coarse code
    // half a cell below an estimate of q quarter cells), here applied to the
    // model's own half cells: alignment a starts at start(2 H + 1 - A_OFF_Q)
    // and c at start(2 H + 1), H = P0 + P1 the period in half cells that the
    // model's cells give (want_half). Both starts are what the half-cell
    // pass sets (a from its read directly, c through period_h), so a slip
    // there shows as a wrong start, not only in register 12.
    function automatic int start_code_of(input int q);
        int m;
        m = (q - 2) >>> 2;
        return (m < 0) ? 0 : ((m > 15) ? 15 : m);
    endfunction
    int n_start_checks = 0;
    int a_start0 = -1;           // alignment a's first start in this case (retry_out)
    logic [2:0] prev_al = 3'd0;
    logic [3:0] prev_st = 4'd0;
    always @(posedge clk_log) begin
        int hh, want, aoff;
        bit sure;
        #1;
        if (running && h.dut.g_cold.u_sequencer.state == 4'd3) begin
            if (prev_st == 4'd2 && h.dut.g_cold.u_sequencer.al_id == 3'd0 && a_start0 < 0)
                a_start0 = int'(h.dut.g_cold.u_sequencer.m2);
            if (h.dut.g_cold.u_sequencer.al_id == 3'd2 || h.dut.g_cold.u_sequencer.al_id == 3'd3) begin
                cap_b2   = (h.dut.g_cold.u_sequencer.al_id == 3'd3);
                cap_nbup = h.dut.g_cold.u_sequencer.nb_up;
                if (cap_b2) cap_s = int'(h.dut.g_cold.u_sequencer.f1);
            end
            if ((prev_st == 4'd2 && h.dut.g_cold.u_sequencer.al_id == 3'd0)
                || (prev_st == 4'd3 && prev_al == 3'd0 && h.dut.g_cold.u_sequencer.al_id == 3'd1)) begin
                want_half(int'(p_b), hh, sure);
                aoff = int'((h.dut.g_cold.u_sequencer.A_OFF_Q >> (8 * int'(p_b))) & 64'hff);
                want = (h.dut.g_cold.u_sequencer.al_id == 3'd0) ? start_code_of(2 * hh + 1 - aoff)
                                                                  : start_code_of(2 * hh + 1);
                if (sure) begin
                    n_start_checks++;
                    if (int'(h.dut.g_cold.u_sequencer.m2) != want)
                        fail($sformatf("alignment %s started at coarse code %0d, the model's %0d half cells ask %0d",
                                       (h.dut.g_cold.u_sequencer.al_id == 3'd0) ? "a" : "c",
                                       h.dut.g_cold.u_sequencer.m2, hh, want));
                end
            end
        end
        prev_al = h.dut.g_cold.u_sequencer.al_id;
        prev_st = h.dut.g_cold.u_sequencer.state;
    end

    // at the edge that takes X (x_ready rising, one logic clock after the
    // edge that ends d: rtl/calc_x.sv) the logic's X is in (m1, f1): the
    // budget's terms
    logic [3:0] prev_state = 4'd0;
    logic       prev_xr = 1'b0;
    always @(posedge clk_log) begin
        int mc, xc0;
        real ct, lsb1, pdr;
        #1;
        if (!prev_xr && h.dut.g_cold.u_sequencer.x_ready && cap_valid
            && (h.dut.g_cold.u_sequencer.state == 4'd5 || h.dut.g_cold.u_sequencer.state == 4'd6)) begin
            mc      = int'(h.dut.g_cold.u_sequencer.mc);
            q_cpc   = int'(h.dut.g_cold.u_sequencer.cpc);
            q_n     = int'(h.dut.g_cold.u_sequencer.x_nt);
            q_nt    = q_n - cap_dper;
            if (q_nt < 0) q_nt = 0;
            q_rem3  = (3 * mc) % 4;
            xc0     = cap_m1d - (3 * mc) / 4 + q_nt * mc;
            q_moves = int'(h.dut.g_cold.u_sequencer.m1) - xc0;
            if (q_moves < 0) q_moves = -q_moves;
            q_xf    = int'(h.dut.g_cold.u_sequencer.f1);
            // the CPC error that the budget takes is the model's, not the
            // logic's (a wrong CPC must not widen its own allowance)
            model_cpc(mc, int'(h.dut.g_cold.u_sequencer.fc), q_cpc);
            check_cpc("the sequencer's, at X", q_cpc);
            ct      = q_ct;
            pdr     = h.model.pd_off / h.model.lsb - real'(h.dut.g_cold.u_sequencer.PD_OFF_8) / 8.0;
            if (pdr < 0) pdr = -pdr;
            lsb1    = 1.0 - h.model.fine1_gain;
            if (lsb1 < 0) lsb1 = -lsb1;
            q_sys    = pdr * (0.25 + real'(q_nt)) + 1.0 / 16.0 + lsb1 * real'((q_xf > cap_rd) ? q_xf - cap_rd : cap_rd - q_xf);
            q_static = 0.5 + (real'(q_nt) > 0.75 ? real'(q_nt) - 0.75 : 0.75 - real'(q_nt)) / 2.0 + 0.5
                     + ct * (real'(q_rem3) / 4.0 + real'(q_moves)) + q_sys;
            // uniform terms over +-q have variance q^2 / 3
            q_sigma2 = (0.25 + ((real'(q_nt) - 0.75) / 2.0) ** 2 + 0.25
                       + (ct * (real'(q_rem3) / 4.0 + real'(q_moves))) ** 2) / 3.0;
        end
        prev_state = h.dut.g_cold.u_sequencer.state;
        prev_xr    = h.dut.g_cold.u_sequencer.x_ready;
    end

    // the tolerance now, ps
    function automatic real place_tol();
        real q, ct, g, nf, dt;
        q = q_static;
        if (in_ramp || set_changes != 0) begin
            ct = q_ct;
            g = 1.0 - h.model.fine1_gain;
            if (g < 0) g = -g;
            nf = real'(q_n) + 0.25;
            dt = tper - t_cal;
            if (dt < 0) dt = -dt;
            q = q + 1.0 + nf + ct * (nf * real'(coarse_up + coarse_dn) + real'(set_carries))
                  + nf * ramp_rate * 88.0 / h.model.lsb + g * nf * dt / h.model.lsb;
        end
        return q * h.model.lsb;
    endfunction

    always @(posedge strobe) begin
        realtime now;
        real ph, err, tol;
        now = $realtime;
        n_strobe_edges++;
        if (s_seen_fall && running && (now - s_fall) < (0.95 - h.model.duty) * tper) begin
            if (runt_fails < 3) fail($sformatf("low pulse %0.1f ps, under %0.0f%% of %0.1f", now - s_fall,
                                               100.0 * (0.95 - h.model.duty), tper));
            runt_fails++;
        end
        if (s_seen_fall && running) begin
            if (100.0 * (now - s_fall) / tper < min_pulse_pct) min_pulse_pct = 100.0 * (now - s_fall) / tper;
        end
        ph  = now - last_in_rise;
        err = ph - tper / 4.0;
        if (err > tper / 2.0) err = err - tper;
        if (check_space && !check_place) begin
            // not judged (a clamped set path): printed by the clamp case
            if ((err < 0 ? -err : err) > (worst_clamped < 0 ? -worst_clamped : worst_clamped)) worst_clamped = err;
        end
        if (check_place || check_space) begin
            if (check_place) n_place++;
            if (!check_place) begin
                // spacing only
            end else if (!(in_cycles - last_set_chg >= 16 && in_cycles >= settle_until)) begin
                // not settled: printed by the step cases, not judged
                if ((err < 0 ? -err : err) > (worst_unsettled < 0 ? -worst_unsettled : worst_unsettled)) worst_unsettled = err;
            end else begin
                tol = place_tol();
                n_judged++;
                if (!in_ramp && set_changes == 0) begin
                    if ((err < 0 ? -err : err) > (worst_place < 0 ? -worst_place : worst_place)) worst_place = err;
                    sum_static += err;
                    n_static++;
                end else if ((err < 0 ? -err : err) > (worst_drift < 0 ? -worst_drift : worst_drift)) begin
                    worst_drift = err;
                    worst_tol = tol;
                end
                if (err > tol || err < -tol) begin
                    if (place_fails < 3) fail($sformatf("placement error %0.2f ps, over the budget's %0.2f ps", err, tol));
                    place_fails++;
                end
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
        if (s_seen_rise && (now - s_rise) < (h.model.duty - 0.05) * tper) begin
            if (runt_fails < 3) fail($sformatf("high pulse %0.1f ps, under %0.0f%% of %0.1f", now - s_rise,
                                               100.0 * (h.model.duty - 0.05), tper));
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
    int       xcode_fails = 0, cs_fails = 0;
    bit       watch_cs = 0;      // judge coarse_steps against the steps counted
    int       cs_base = 0;       // coarse_steps before the count began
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
            // x_code (register 14) is X in fine codes: once X is in the set
            // path it is m1 CPC + f1, and stays so through every step and
            // clamp (it saturates at 0 and 255, which the line's codes,
            // 0 .. 15 CPC + 15, never pass)
            if (h.dut.g_cold.u_sequencer.x_ready && h.dut.g_cold.u_sequencer.state == 4'd6
                && int'(h.dut.g_cold.u_sequencer.x_code) != int'(p_m1) * int'(h.dut.g_cold.u_sequencer.cpc) + int'(p_f1)) begin
                if (xcode_fails < 3)
                    fail($sformatf("x_code %0d with the set path at (%0d, %0d), CPC %0d", h.dut.g_cold.u_sequencer.x_code,
                                   p_m1, p_f1, h.dut.g_cold.u_sequencer.cpc));
                xcode_fails++;
            end
            // coarse_steps (stat_vec[3:0]): the period path's applied coarse
            // steps, saturating at 15
            if (watch_cs && int'(stat_vec[3:0]) != ((cs_base + coarse_up + coarse_dn > 15) ? 15 : cs_base + coarse_up + coarse_dn)) begin
                if (cs_fails < 3)
                    fail($sformatf("coarse_steps %0d after %0d coarse steps (saturating at 15)", stat_vec[3:0],
                                   cs_base + coarse_up + coarse_dn));
                cs_fails++;
            end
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
        if (p_strobe_en && !p_dsel && !p_csel && !p_lor && !p_cal_fail && running && !in_ovr) trk_edges++;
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

    // ---- the landing phase lph (rtl/lph_ctrl.sv). case_duty: the input's
    // duty of the case (the model's duty, set at each start; 0.5 but in the
    // duty cases).
    //   (a code may change at the edge at which lph changes: the logic's
    //   rule then asks the step of both phases, rtl/step_cand.sv, and the
    //   analog model lands every select in the phase that lph gives it and
    //   judges it there, the select check)
    //   hold    with the input steady after lock (check_locked), lph does
    //           not change
    //   phase   at the end of a lock case, lph is the input's longer phase
    //           (1 where the low phase is longer) where the case's duty lies
    //           outside the hysteresis band of its cells a period and the
    //           word shows both whole runs (lph_want)
    real case_duty = 0.5;
    int  lph_fails = 0, lph_changes = 0;
    logic       o_lph = 1'b0;
    bit lph_rst = 1;              // a reset since the last sample: lph and the codes went to their reset values
    always @(negedge rst_n) lph_rst = 1;
    always @(posedge clk_log) begin
        #1;
        if (running && !lph_rst && p_lph !== o_lph) begin
            lph_changes++;
            if (check_locked) begin
                if (lph_fails < 3) fail($sformatf("lph %0d -> %0d with the input steady after lock", o_lph, p_lph));
                lph_fails++;
            end
        end
        o_lph = p_lph;
        lph_rst = 0;
    end
    // lph_want: the landing phase that the case must end in, from the
    // model's cells: x = T / tau cells a period in the band, the high phase
    // H = duty x and the low L = x - H. The word holds the low phase cut at
    // the sampling instant, the high phase (L .. x) and the next low phase
    // (x .. x + L), both whole only while x + L stays under 15 cells (the
    // filter's end w[15] = q14 & q15), judged below 14.8; each run is read
    // as the count of taps it covers, ceil(a + R) - ceil(a) for a run R
    // whose start lies a fraction a past a tap. The hysteresis band of this
    // x: the duties at which some a gives l - h of the wrong sign or 0 (a
    // scan of a over 1000 points). Outside it the longer phase is wanted
    // (1: the low phase); inside, or where the word cannot show both runs,
    // -1 (only the hold check judges lph; at 50% duty always);
    // lph_band_pct is set to the band's half width in % of the period (|duty - 50%| below it can
    // leave lph in the shorter phase), 0 where the scan found none.
    real lph_band_pct = 0.0;
    function automatic int lph_want(input real x, input real d);
        real hc, lc, a, dd;
        int  hh, ll, want;
        bit  bad;
        hc = d * x;
        lc = x - hc;
        lph_band_pct = 0.0;
        if (d == 0.5) return -1;
        // the band of this x: the largest |duty - 50%| (steps of 0.05%)
        // at which some a leaves l - h at 0 or against L - H
        for (int i = 1; i < 400; i++) begin
            dd = 0.5 - real'(i) * 0.0005;
            bad = 0;
            for (int j = 0; j < 1000 && !bad; j++) begin
                a  = (real'(j) + 0.5) / 1000.0;
                hh = int'($ceil(a + dd * x)) - int'($ceil(a));
                ll = int'($ceil(a + x)) - int'($ceil(a + dd * x));
                if (ll - hh <= 0) bad = 1;
            end
            if (bad) lph_band_pct = 100.0 * (0.5 - dd);
        end
        if (x + lc >= 14.8) return -1;
        want = (lc > hc) ? 1 : 0;
        dd = (d < 0.5) ? 0.5 - d : d - 0.5;
        if (100.0 * dd <= lph_band_pct) return -1;
        return want;
    endfunction

    // register access on clk_hk (reg_write, reg_read, reg_read_fresh)
    `include "tb_regs.svh"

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
        h.model.duty = case_duty;
        tper = 1000.0 / f_ghz;
        s_seen_rise = 0; s_seen_fall = 0;
        worst_place = 0.0; worst_drift = 0.0; worst_tol = 0.0; worst_unsettled = 0.0; in_ramp = 0; ramp_rate = 0.0;
        n_place = 0; n_judged = 0; n_static = 0; sum_static = 0.0; min_pulse_pct = 100.0;
        settle_until = 0; last_set_chg = 0; cap_valid = 0; q_static = 0.0; q_sigma2 = 0.0; q_sys = 0.0;
        t_cal = 1000.0 / f_ghz; band_half = -1; n_retry = 0; cpc_valid = 0; cpc_exp = -1; fc_exp = -1;
        cap_b2 = 0; cap_nbup = 0; cap_s = 0; max_retry = 0; a_start0 = -1;
        place_fails = 0; runt_fails = 0; spacing_fails = 0; step_fails = 0; unlock_fails = 0;
        xcode_fails = 0; cs_fails = 0; watch_cs = 0; cs_base = 0; check_space = 0; worst_clamped = 0.0;
        hk_run = 1;
        lockdef_fails = 0;
        lph_fails = 0; lph_changes = 0;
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
    // register 11 (band, CPC) changes only with a calibration: once a fresh
    // snapshot of this tracking has been read (snap_ok, cleared whenever
    // the sequencer leaves TRACK), a plain read gives the same CPC
    bit snap_ok = 0;
    always @(h.dut.g_cold.u_sequencer.state) if (h.dut.g_cold.u_sequencer.state != 4'd6) snap_ok = 0;
    task automatic track_checks(input int n);
        int v;
        if (snap_ok && h.dut.g_cold.u_sequencer.state == 4'd6) reg_read(11, v);
        else reg_read_fresh(11, v);
        snap_ok = (h.dut.g_cold.u_sequencer.state == 4'd6);
        cpc_rb = (v >> 4) & 15;
        check_cpc("register 11", cpc_rb);
        o_m1 = p_m1; o_f1 = p_f1; o_m2 = p_m2; o_f2 = p_f2;
        check_steps = 1;
        check_place = 1;
        judge = 1'b1;
        repeat (n) @(posedge clk_in);
    endtask

    // the band the search must choose, from the model's cells: the band
    // whose period code (floor(T / tau), the end of the TDC word's first run
    // of ones) lies in 8..15 with the most cells, the lower band on a tie;
    // sure = 0 when some T / tau lies within 0.03 of a whole number (the
    // TDC's edge there is not the model's arithmetic to judge)
    always @(posedge p_hb) begin #1; band_half = int'(p_b); end
    always @(h.dut.g_cold.u_sequencer.al_retry) begin
        if (h.dut.g_cold.u_sequencer.al_retry != 4'd0) n_retry++;
        if (int'(h.dut.g_cold.u_sequencer.al_retry) > max_retry) max_retry = int'(h.dut.g_cold.u_sequencer.al_retry);
    end
    function automatic bit near_int(input real x);
        return (x - $floor(x) < 0.03) || (x - $floor(x) > 0.97);
    endfunction
    task automatic want_band(output int eb, output bit sure);
        int best, c;
        real x;
        eb = -1; best = 0; sure = 1;
        for (int k = 0; k < 8; k++) begin
            x = t_cal / h.model.tau[k];
            if (near_int(x)) sure = 0;
            c = int'($floor(x));
            if (c >= 8 && c <= 15 && c > best) begin best = c; eb = k; end
        end
    endtask
    // the period in half cells that register 12 must show for band k:
    // P0 + P1, P1 the code with the TDC's clock half a cell (1 + hb_err) late
    task automatic want_half(input int k, output int hh, output bit sure);
        real x, y;
        x = t_cal / h.model.tau[k];
        y = x + (1.0 + h.model.hb_err[k]) / 2.0;
        hh = int'($floor(x)) + int'($floor(y));
        sure = !near_int(x) && !near_int(y);
    endtask

    // the mean static placement of the sweep's cases, in codes (the bias
    // check at the end)
    bit  collect_bias = 0;
    real bias_sum = 0.0, bias_var = 0.0, bias_sys = 0.0;
    int  bias_n = 0;

    task automatic end_case(input bit want_fail);
        int eb, lw;
        bit sure;
        want_band(eb, sure);
        if (band_half >= 0 && sure && band_half != eb)
            fail($sformatf("band search chose band %0d, the model's cells ask band %0d", band_half, eb));
        if (!want_fail) begin
            if (n_static > 0 && collect_bias) begin
                bias_sum += sum_static / real'(n_static) / h.model.lsb;
                bias_var += q_sigma2;
                bias_sys += q_sys;
                bias_n++;
            end
            if (p_lor) fail("lor = 1");
            if (p_cal_fail) fail("cal_fail = 1");
            if (violations != 0) fail($sformatf("%0d select violations", violations));
            // the model's landings never need a select change held back: a
            // hold (rule_wait) would be the rule blocking a safe step
            if (stat_vec[9]) fail("rule_wait = 1: a coarse step was held back");
            if (n_place == 0) fail("no strobe edge was checked");
            if (band_half >= 0) begin
                lw = lph_want(t_cal / h.model.tau[p_b], h.model.duty);
                if (lw >= 0 && p_lph != lw)
                    fail($sformatf("lph %0d at %0.0f%% duty, %0.2f cells a period (hysteresis band %0.2f%%): the longer phase is %0d",
                                   p_lph, 100.0 * h.model.duty, t_cal / h.model.tau[p_b], lph_band_pct, lw));
                if (h.model.duty != 0.5)
                    $display("  %s: lph %0d at %0.0f%% duty, %0.2f cells a period, hysteresis band %0.2f%% (%0s), %0d lph changes",
                             case_name, p_lph, 100.0 * h.model.duty, t_cal / h.model.tau[p_b], lph_band_pct,
                             (lw < 0) ? "not judged" : "judged", lph_changes);
            end
        end
        check_place = 0; check_steps = 0; check_locked = 0; judge = 1'b0; check_space = 0; watch_cs = 0;
        if (case_fail == 0)
            $display("case %s: pass (worst placement %0.2f ps against a budget of %0.2f ps over %0d judged of %0d edges, min pulse %0.1f%%, band %0d, CPC %0d (the model's %0d, a cell of %0.2f fine codes), coarse steps up %0d down %0d)",
                     case_name, worst_place, q_static * h.model.lsb, n_judged, n_place, min_pulse_pct, band_half, cpc_rb,
                     cpc_exp, cpc_k, coarse_up, coarse_dn);
        else
            $display("case %s: FAIL (%0d checks; worst static placement %0.2f ps, worst once the set path moved %0.2f ps, min pulse %0.1f%%, set path changes %0d)",
                     case_name, case_fail, worst_place, worst_drift, min_pulse_pct, set_changes);
    endtask

    // register 12's period in half cells against the model's (the half-cell
    // pass: P0 + P1)
    task automatic check_half();
        int v, hh;
        bit sure;
        want_half(int'(p_b), hh, sure);
        reg_read_fresh(12, v);
        snap_ok = (h.dut.g_cold.u_sequencer.state == 4'd6);
        if (sure && (v & 63) != hh)
            fail($sformatf("period register %0d half cells, the model's cells give %0d", v & 63, hh));
    endtask

    // start a case and wait for lock; cycles = -1 (after the failure is
    // counted and the case ended) when none came within 512 input cycles
    // the lock time: the worst over every case that locks from a cold start
    // (lock, retry, loss of reference, ramp, register, override, dither,
    // step, clamp and sweep cases), printed as lock_cycles; a case without
    // lock within 512 input cycles counts as 513 (and fails)
    int    worst_lock = -1;
    string worst_lock_case = "";
    task automatic note_lock(input int cycles);
        int c;
        c = (cycles < 0) ? 513 : cycles;
        if (c > worst_lock) begin
            worst_lock = c;
            worst_lock_case = case_name;
        end
    endtask

    task automatic start_locked(input string name, input string corner, input real f_ghz,
                                output int cycles);
        int v;
        start_case(name, corner, f_ghz);
        wait_lock(512, cycles);
        note_lock(cycles);
        if (cycles < 0) begin
            reg_read(8, v);
            fail($sformatf("no lock within 512 input cycles (status register 0x%02x)", v));
            end_case(0);
        end else begin
            $display("  %s: locked after %0d input cycles, %0.1f cells a period", name, cycles,
                     tper / h.model.tau[p_b]);
            check_half();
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

    // a lock case at an input duty other than 50% (the model's duty: the
    // taps' high phase), judged as a lock case, with lph's phase check
    // (end_case) where the duty lies outside the hysteresis band
    task automatic duty_case(input string name, input string corner, input real f_ghz, input real d);
        case_duty = d;
        lock_case(name, corner, f_ghz);
        case_duty = 0.5;
    endtask

    // a calibration that must fail: over 1024 input cycles strobe_en never
    // rises, then cal_fail = 1, no strobe edge was seen and the strobe is low
    task automatic parked_fail();
        repeat (1024) begin
            @(posedge clk_in);
            if (p_strobe_en) begin fail("strobe_en rose"); break; end
        end
        if (!p_cal_fail) fail("cal_fail is 0 after 1024 input cycles");
        if (n_strobe_edges != 0) fail($sformatf("%0d strobe edges while parked", n_strobe_edges));
        if (strobe) fail("strobe is high");
    endtask

    // band_judged = 1: the case is there for its band, so a band the
    // check cannot judge (some T / tau within 0.03 of a whole number) fails
    task automatic fail_case(input string name, input string corner, input real f_ghz,
                             input bit band_judged = 0);
        int eb, v4, v5, wcyc;
        real fcount;
        bit sure;
        start_case(name, corner, f_ghz);
        parked_fail();
        // the frequency check's verdict and count at the counter's ends:
        // below the range the lower window (FREQ_WIN housekeeping cycles)
        // ends under FREQ_MIN, above it the upper window (FREQ_HI_WIN)
        // over FREQ_MAX; the count (register 5) lies within 1 of f W / 8
        // (lock_detect), the verdict (register 4) not in range
        reg_read_fresh(4, v4);
        reg_read(5, v5);
        wcyc = (f_ghz < 3.0) ? h.dut.u_lock_detect.FREQ_WIN : h.dut.u_lock_detect.FREQ_HI_WIN;
        fcount = f_ghz * 10.0 * real'(wcyc) / 8.0;
        if ((v4 & 6) != 4) fail($sformatf("hk status 0x%02x, want freq_valid and not freq_ok", v4));
        if (real'(v5 & 63) - fcount > 1.0 || fcount - real'(v5 & 63) > 1.0)
            fail($sformatf("frequency register %0d, the window of %0d housekeeping cycles holds %0.2f counts", v5 & 63, wcyc, fcount));
        want_band(eb, sure);
        if (band_judged && !sure)
            fail("some band's T / tau lies within 0.03 of a whole number: the band check cannot judge this case's band");
        $display("  %s: cal_fail %0d, band %0d at the half-cell pass (the model's cells ask %0d), status state %0d, frequency count %0d (%0.2f in %0d housekeeping cycles)",
                 name, p_cal_fail, band_half, eb, h.dut.g_cold.u_sequencer.state, v5 & 63, fcount, wcyc);
        end_case(1);
    endtask

    // loss of reference, swept over the stop phase: after lock, the input
    // stops N_PHASE times, each time k * 10.5 ns / N_PHASE after a rising
    // edge of clk_hk and then after the input's next falling edge, so that
    // the last input edge sweeps a whole housekeeping period and more. Each
    // stop: lor within 4 housekeeping cycles (40 ns) of the last input
    // edge, the strobe low and still, the codes kept; each restart: no band
    // search, relock within 128 input cycles, lor clear, then the placement
    // judged again over 100 input cycles. The worst latency is printed.
    localparam int N_PHASE = 24;
    // the input restarted after a stop: 128 input cycles, in which bad is
    // set when a band search runs (b, hb or a detector select moves) and cyc
    // is the first input cycle with the lock flag and the strobe enabled and
    // no cal_fail (-1: none)
    task automatic restart_relock(input logic [2:0] b0, output bit bad, output int cyc);
        bad = 0;
        in_cycles = 0;
        running = 1;
        cyc = -1;
        while (in_cycles < 128) begin
            @(posedge clk_in);
            if (p_b != b0 || p_hb || p_dsel || p_csel) bad = 1;
            if (cyc < 0 && p_locked && p_strobe_en && !p_cal_fail) cyc = int'(in_cycles);
        end
    endtask

    task automatic lor_case(input string name, input string corner, input real f_ghz);
        int cyc, edges0;
        logic [2:0] b0;
        logic [3:0] m1_0, f1_0, m2_0, f2_0;
        realtime t_stop, t_lor;
        real lat, worst_lat, least_lat, worst_phase;
        bit relock_bad;
        int worst_relock;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(200);
        worst_lat = 0.0; least_lat = 1.0e9; worst_phase = 0.0; worst_relock = 0;
        for (int k = 0; k < N_PHASE; k++) begin
            check_place = 0; check_steps = 0; judge = 1'b0;
            @(posedge clk_hk);
            #(real'(k) * 10500.0 / real'(N_PHASE));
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
            lat = (t_lor - t_stop) / 1000.0;
            if (!p_lor) fail($sformatf("lor not raised within 60 ns (stop phase %0d)", k));
            else begin
                // the specification: 4 housekeeping cycles; lock_detect's own
                // bound: 3.5 from the last count change, which comes first
                if (lat > 40.0) fail($sformatf("lor %0.2f ns after the last input edge, over 4 hk cycles (stop phase %0d)", lat, k));
                else if (lat > 35.0) fail($sformatf("lor %0.2f ns after the last input edge, over lock_detect's bound of 35 ns (stop phase %0d)", lat, k));
                if (lat > worst_lat) begin worst_lat = lat; worst_phase = real'(k) * 10.5 / real'(N_PHASE); end
                if (lat < least_lat) least_lat = lat;
            end
            #(5000);
            if (strobe) fail("strobe not parked low during the stop");
            edges0 = n_strobe_edges;
            #(60000);
            if (n_strobe_edges != edges0) fail("strobe edges during the stop");
            if (p_b != b0 || p_m1 != m1_0 || p_f1 != f1_0 || p_m2 != m2_0 || p_f2 != f2_0)
                fail("codes not kept during the stop");
            // restart: no band search (b, hb, pd selects hold), relock within 128 cycles
            restart_relock(b0, relock_bad, cyc);
            if (relock_bad) fail("calibration ran again after the restart");
            if (cyc < 0) fail($sformatf("no relock within 128 input cycles of the restart (stop phase %0d)", k));
            else if (cyc > worst_relock) worst_relock = cyc;
            // lor clears a few hk cycles later; then track
            fork : wait_lor_clear
                begin wait (!p_lor); end
                begin #(60000); end
            join_any
            disable wait_lor_clear;
            if (p_lor) fail("lor still 1 60 ns after the restart");
            track_checks(100);
        end
        $display("  %s: lor %0.2f to %0.2f ns after the last input edge over %0d stop phases across 10.5 ns of clk_hk (worst at %0.2f ns after its rising edge); relock within %0d input cycles",
                 name, least_lat, worst_lat, N_PHASE, worst_phase, worst_relock);
        $display("lor_latency_ns = %0.2f", worst_lat);
        end_case(0);
    endtask

    // the reference stopping again soon after it came back (the park's
    // asynchronous clear, strobe_clr_n: rtl/loquart_ctrl.sv): lock, then for
    // n = 0, 1, 2 and 3 clk_log rises after lor's fall, stop the input at its
    // next falling edge; each stop must raise lor within 60 ns, park the
    // strobe (strobe_en 0 and the pin low 100 ps after lor rose, no strobe
    // edge over the 60 ns that follow) and keep the codes; each restart after
    // the second stop relocks within 128 input cycles without a calibration
    // (the same bounds as the loss-of-reference case); the first stop's lor
    // must fall within 60 ns of its restart, as there
    task automatic restop_case(input string name, input string corner, input real f_ghz);
        int cyc, edges0, n_seen;
        logic [2:0] b0;
        logic [3:0] m1_0, f1_0, m2_0, f2_0;
        bit relock_bad;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(100);
        for (int n = 0; n < 4; n++) begin
            check_place = 0; check_steps = 0; judge = 1'b0;
            // the first stop, held 100 ns, and its restart
            @(negedge clk_in);
            running = 0;
            fork : w_lor1
                begin wait (p_lor); end
                begin #(60000); end
            join_any
            disable w_lor1;
            if (!p_lor) begin fail($sformatf("lor not raised within 60 ns of the first stop (n = %0d)", n)); return; end
            #(100000);
            in_cycles = 0;
            running = 1;
            fork : w_clr
                begin wait (!p_lor); end
                begin #(60000); end
            join_any
            disable w_clr;
            if (p_lor) begin fail($sformatf("lor still 1 60 ns after the restart (n = %0d)", n)); return; end
            // n clk_log rises after lor's fall, then the second stop at the
            // next falling input edge
            for (int k = 0; k < n; k++) @(posedge clk_log);
            @(negedge clk_in);
            running = 0;
            b0 = p_b; m1_0 = p_m1; f1_0 = p_f1; m2_0 = p_m2; f2_0 = p_f2;
            fork : w_lor2
                begin wait (p_lor); end
                begin #(60000); end
            join_any
            disable w_lor2;
            if (!p_lor) begin fail($sformatf("lor not raised within 60 ns of the second stop (n = %0d)", n)); return; end
            #(100);
            if (p_strobe_en) fail($sformatf("strobe_en 1 100 ps after lor rose at the second stop (n = %0d)", n));
            if (strobe) fail($sformatf("strobe not parked low 100 ps after lor rose at the second stop (n = %0d)", n));
            edges0 = n_strobe_edges;
            n_seen = 0;
            fork : w_hold
                begin forever begin @(posedge p_strobe_en); n_seen++; end end
                begin #(60000); end
            join_any
            disable w_hold;
            if (n_seen != 0) fail($sformatf("strobe_en rose %0d times during the second stop (n = %0d)", n_seen, n));
            if (n_strobe_edges != edges0) fail($sformatf("strobe edges during the second stop (n = %0d)", n));
            if (p_b != b0 || p_m1 != m1_0 || p_f1 != f1_0 || p_m2 != m2_0 || p_f2 != f2_0)
                fail($sformatf("codes not kept during the second stop (n = %0d)", n));
            #(40000);
            restart_relock(b0, relock_bad, cyc);
            if (relock_bad) fail($sformatf("calibration ran again after the second restart (n = %0d)", n));
            if (cyc < 0) fail($sformatf("no relock within 128 input cycles of the second restart (n = %0d)", n));
            fork : w_clr2
                begin wait (!p_lor); end
                begin #(60000); end
            join_any
            disable w_clr2;
            if (p_lor) fail($sformatf("lor still 1 60 ns after the second restart (n = %0d)", n));
            $display("  %s: second stop %0d clk_log rise(s) after lor fell: parked; relock after %0d input cycles", name, n, cyc);
            track_checks(100);
        end
        end_case(0);
    endtask

    // a lock case whose calibration makes a coarse retry (an alignment's
    // start estimate off by more than its fine range): the lock must still
    // come within 512 input cycles
    task automatic retry_case(input string name, input string corner, input real f_ghz);
        int cyc;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        if (n_retry == 0) fail("the calibration made no retry: the case proves nothing");
        $display("  %s: %0d retry(s), locked after %0d input cycles", name, n_retry, cyc);
        check_locked = 1;
        track_checks(200);
        end_case(0);
    endtask

    // the placement sweep: a lock case at each corner from 3.0 to 5.0 GHz in
    // steps of 0.1 GHz, judged over 100 input cycles; each adds its mean
    // static placement to the bias check
    task automatic sweep_case(input string corner, input real f_ghz);
        int cyc;
        collect_bias = 1;
        start_locked($sformatf("place_%s_%0d", corner, int'(f_ghz * 10.0)), corner, f_ghz, cyc);
        if (cyc >= 0) begin
            track_checks(100);
            end_case(0);
        end
        collect_bias = 0;
    endtask

    // back to the calibrated period t_start at rate ps a cycle, moving the
    // way dir, then hold it (ramp_rate 0) for hold input cycles
    task automatic ramp_back(input real t_start, input int dir, input real rate, input int hold);
        while ((dir > 0) ? tper < t_start : tper > t_start) begin
            @(posedge clk_in); tper = tper + dir * rate;
        end
        tper = t_start;
        ramp_rate = 0.0;
        repeat (hold) @(posedge clk_in);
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
        ramp_rate = RAMP_PS;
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
        ramp_back(t_start, dir, RAMP_PS, 400);
        if (want_carry && set_carries == 0) fail("the set path made no carry during the ramp");
        if (coarse_up == 0) fail("no coarse step up during the ramp");
        if (coarse_dn == 0) fail("no coarse step down during the ramp");
        $display("  %s: period %0.1f ps, ramped to %0.1f .. %0.1f ps, coarse steps up %0d down %0d, set path changes %0d (carries %0d)",
                 name, t_start, t_lo, t_hi, coarse_up, coarse_dn, set_changes, set_carries);
        $display("  %s: worst placement from the start of the ramp on: %0.2f ps (judged, the budget there %0.2f ps)",
                 name, worst_drift, worst_tol);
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

    // the register override: after lock, the override registers ask the set
    // path two cells down and the period path two cells up (fine codes 3 and
    // 12) in the band found; with ovr_en the codes must walk there in legal
    // steps (the code-step check), with no select violation and the strobe
    // enabled, within 400 input cycles; clearing ovr_en starts a new
    // calibration, which must lock again within 512 input cycles of the
    // crossing's transfer (1024 allowed from the write)
    task automatic ovr_case(input string name, input string corner, input real f_ghz);
        int cyc, v, tm1, tf1, tm2, tf2, n;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(100);
        check_place = 0;
        tm1 = (p_m1 >= 2) ? int'(p_m1) - 2 : int'(p_m1) + 2; tf1 = 3;
        tm2 = (p_m2 <= 13) ? int'(p_m2) + 2 : int'(p_m2) - 2; tf2 = 12;
        reg_write(1, tm1 * 16 + tf1);
        reg_write(2, tm2 * 16 + tf2);
        reg_write(3, int'(p_b));
        in_ovr = 1;
        reg_write(0, 4);
        n = 0;
        while (!(p_m1 == tm1 && p_f1 == tf1 && p_m2 == tm2 && p_f2 == tf2) && n < 400) begin
            @(posedge clk_in); n++;
        end
        if (n >= 400) fail($sformatf("override codes not reached in 400 input cycles: set (%0d, %0d) of (%0d, %0d), period (%0d, %0d) of (%0d, %0d)",
                                     p_m1, p_f1, tm1, tf1, p_m2, p_f2, tm2, tf2));
        else $display("  %s: override codes reached %0d input cycles after the write, set path (%0d, %0d), period path (%0d, %0d)",
                      name, n, tm1, tf1, tm2, tf2);
        repeat (100) @(posedge clk_in);
        if (!p_strobe_en) fail("strobe_en 0 under the override");
        if (violations != 0) fail($sformatf("%0d select violations during the override's walk", violations));
        reg_read_fresh(8, v);
        if (((v >> 4) & 15) != 8) fail($sformatf("status register 0x%02x, want state 8 (OVR)", v));
        check_steps = 0; judge = 1'b0;
        reg_write(0, 0);
        in_cycles = 0;
        wait_lock(1024, cyc);
        in_ovr = 0;
        if (cyc < 0) fail("no lock within 1024 input cycles after the override's release");
        else $display("  %s: locked again %0d input cycles after the release's write", name, cyc);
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
        note_lock(cyc);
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
        settle_until = in_cycles + 512;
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
        $display("  %s: worst placement from 512 to 912 input cycles after the step: %0.2f ps (judged, the budget there %0.2f ps); in the first 512: %0.2f ps (printed, not judged)",
                 name, worst_drift, worst_tol, worst_unsettled);
        end_case(0);
    endtask

    // ---- saturations

    // clamp: the set path at a coarse end in tracking. After lock, the
    // period moves at RAMP_CLAMP_PS a cycle (dir = -1: down, from ss 4.6 GHz,
    // X at (0, 3) on the measured tables; dir = 1: up, from ff 3.0 GHz, X at
    // (11, 6) with CPC 6) until the follower walks the set path to its end
    // ((0, 0) or (15, 15)) and its next step there is clamped: the clamp
    // flag, 0 when the ramp starts (else the case proves nothing and fails),
    // rises with the set path at that end, never elsewhere (no wrap). Then 100
    // more cycles of the ramp: the codes stay at the end, x_code at its
    // value there (0, or 15 CPC + 15), and the follower's steps (x_off,
    // register 7) do not count the steps that the clamp did not make. Then
    // the period goes back to the calibrated one and holds for 800 cycles:
    // the set path must be back within the step case's bound (1 + (n + 1/4)
    // codes, n from register 12) of where it was, the clamp flag of
    // register 8 must still stand (sticky), and the placement is judged
    // again over 300 cycles with the budget's drift terms. From the first
    // clamp until the return the strobe cannot follow, so its placement is
    // printed, not judged; edge spacing, runts, steps and x_code are judged
    // throughout. (The period path's ends, A = 0 and 15 CPC + 15, lie some
    // 50% of the period away from any calibrated point: no case reaches
    // them; a ramp that far leaves the line's 8 to 16 cells a period.)
    localparam real RAMP_CLAMP_PS = 0.05;
    task automatic clamp_case(input string name, input string corner, input real f_ghz, input int dir);
        int cyc, n, v, x0, x1, nn, e_clamp, m_end, f_end;
        real t_start, t_low;
        bit reached, left;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(100);
        reg_read_fresh(12, v);
        nn = (v >> 6) & 3;
        x0 = set_pos();
        t_start = tper;
        in_ramp = 1;
        ramp_rate = RAMP_CLAMP_PS;
        check_space = 1;
        m_end = (dir < 0) ? 0 : 15;
        f_end = (dir < 0) ? 0 : 15;
        if (h.dut.g_cold.u_sequencer.clamp)
            fail($sformatf("the clamp flag stood before the ramp (set path at (%0d, %0d)): the case proves nothing", p_m1, p_f1));
        n = 0; reached = 0;
        while (n < 20000 && tper > 0.7 * t_start && tper < 1.5 * t_start) begin
            @(posedge clk_in); tper = tper + dir * RAMP_CLAMP_PS; n++;
            if (h.dut.g_cold.u_sequencer.clamp) begin reached = 1; break; end
        end
        if (!reached) begin
            fail($sformatf("no clamp of the set path with the period down to %0.1f ps (set path at (%0d, %0d))", tper, p_m1, p_f1));
            end_case(0);
            return;
        end
        check_place = 0;
        #2;
        if (int'(p_m1) != m_end || int'(p_f1) != f_end)
            fail($sformatf("the clamp flag rose with the set path at (%0d, %0d), not at its end (%0d, %0d)", p_m1, p_f1, m_end, f_end));
        e_clamp = int'(h.dut.g_cold.u_sequencer.u_follower.x_off);
        $display("  %s: clamp flag after %0d cycles of ramp, period %0.1f ps, set path at (%0d, %0d), x_code %0d, x_off %0d",
                 name, n, tper, p_m1, p_f1, h.dut.g_cold.u_sequencer.x_code, e_clamp);
        left = 0;
        repeat (100) begin
            @(posedge clk_in); tper = tper + dir * RAMP_CLAMP_PS;
            if (int'(p_m1) != m_end || int'(p_f1) != f_end) left = 1;
        end
        t_low = tper;
        if (left) fail($sformatf("the set path left (%0d, %0d) while the period kept moving", m_end, f_end));
        if (int'(h.dut.g_cold.u_sequencer.x_code) != m_end * int'(h.dut.g_cold.u_sequencer.cpc) + f_end)
            fail($sformatf("x_code %0d with the set path clamped at (%0d, %0d)", h.dut.g_cold.u_sequencer.x_code, m_end, f_end));
        if (int'(h.dut.g_cold.u_sequencer.u_follower.x_off) != e_clamp)
            fail($sformatf("the follower's steps went from %0d to %0d while every step was clamped",
                           e_clamp, h.dut.g_cold.u_sequencer.u_follower.x_off));
        ramp_back(t_start, -dir, RAMP_CLAMP_PS, 800);
        x1 = set_pos();
        if (x1 - x0 > 1.25 + real'(nn) || x0 - x1 > 1.25 + real'(nn))
            fail($sformatf("the set path came back to %0d fine codes from %0d (bound %0.2f)", x1, x0, 1.25 + real'(nn)));
        reg_read_fresh(8, v);
        if (((v >> 1) & 1) != 1) fail($sformatf("status register 0x%02x: the clamp flag did not stay", v));
        check_place = 1;
        repeat (300) @(posedge clk_in);
        $display("  %s: period %0.1f -> %0.1f -> %0.1f ps; set path %0d -> (%0d, %0d) -> %0d fine codes (n = %0d); worst placement while clamped %0.2f ps (printed); after the return %0.2f ps (judged, the budget there %0.2f ps)",
                 name, t_start, t_low, tper, x0, m_end, f_end, x1, nn, worst_clamped, worst_drift, worst_tol);
        end_case(0);
    endtask

    // coarse steps: after lock the period ramps at RAMP_CS_PS a cycle one
    // way until the period path makes a coarse step, 100 cycles on, then the
    // other way, leg after leg, until 18 coarse steps are made; then back
    // to the calibrated period, and hold (a leg that makes no coarse step
    // ends 25% off the calibrated period). coarse_steps (stat_vec[3:0], the
    // applied coarse steps of the period path) must equal the steps counted
    // up to 15 and hold at 15 after it (no wrap); placement (with the
    // budget's drift terms) and every other check as in the ramp cases
    localparam real RAMP_CS_PS = 0.2;
    task automatic csteps_case(input string name, input string corner, input real f_ghz);
        int cyc, n, dir, k0, legs;
        real t_start;
        start_locked(name, corner, f_ghz, cyc);
        if (cyc < 0) return;
        track_checks(100);
        cs_base = int'(stat_vec[3:0]) - (coarse_up + coarse_dn);
        watch_cs = 1;
        t_start = tper;
        in_ramp = 1;
        ramp_rate = RAMP_CS_PS;
        dir = (p_f2 >= 4'd8) ? 1 : -1;
        legs = 0;
        while (legs < 40 && coarse_up + coarse_dn < 18) begin
            k0 = (dir > 0) ? coarse_up : coarse_dn;
            n = 0;
            // (a leg without its step ends 25% off the calibrated period,
            // and the case fails below)
            while (((dir > 0) ? coarse_up : coarse_dn) == k0 && n < 5000
                   && tper > 0.75 * t_start && tper < 1.25 * t_start) begin
                @(posedge clk_in); tper = tper + dir * RAMP_CS_PS; n++;
            end
            repeat (100) begin @(posedge clk_in); tper = tper + dir * RAMP_CS_PS; end
            dir = -dir;
            legs++;
        end
        ramp_back(t_start, dir, RAMP_CS_PS, 400);
        if (cs_base + coarse_up + coarse_dn < 16)
            fail($sformatf("only %0d coarse steps: coarse_steps never reached its end", cs_base + coarse_up + coarse_dn));
        if (stat_vec[3:0] != 4'd15) fail($sformatf("coarse_steps %0d at the end, want 15 (saturated)", stat_vec[3:0]));
        $display("  %s: %0d legs, coarse steps up %0d down %0d (from %0d), coarse_steps %0d; worst placement from the first leg on %0.2f ps (judged, the budget there %0.2f ps)",
                 name, legs, coarse_up, coarse_dn, cs_base, stat_vec[3:0], worst_drift, worst_tol);
        end_case(0);
    endtask

    // X at the low coarse end of the line in the cold start: lock cases
    // across the input frequencies where the set position X reaches the
    // line's start (on the measured tables at ss X is at (0, 0) from 4.76 to
    // 5.01 GHz and wrapped by a period to (7, 7) from 4.95 to 4.98 GHz: X =
    // B - 3 T / 4 + nt T, calc_x; the second range, 5.36 to 5.60 GHz, is
    // where the tables before put X at the line's start, kept for what it
    // catches there: X wrapped, n = 2), each
    // judged as a lock case (placement within the static budget, CPC,
    // starts, band); the clamp flag of the cold start (calc_x's coarse-end
    // clamp) may rise only with X at (0, 0) or (15, 15). The sweep must
    // reach X within two fine codes of the line's start (else it proves
    // nothing: case xend), and prints the least X.
    int xend_least = 999, xend_wraps = 0, xend_clamps = 0;
    // the sweep (GHz times 100; +xend_corner, +xend_lo, +xend_hi, +xend_step
    // run another, a debugging aid)
    localparam string XEND_CORNER = "ss";
    localparam int XEND_LO = 472, XEND_HI = 500, XEND_LO2 = 536, XEND_HI2 = 560, XEND_STEP = 4;
    string xend_corner;
    int xend_lo, xend_hi, xend_step;
    task automatic xend_case(input string corner, input real f_ghz);
        int cyc, xc, nt0;
        start_locked($sformatf("xend_%s_%0d", corner, int'(f_ghz * 100.0)), corner, f_ghz, cyc);
        if (cyc < 0) return;
        xc = int'(h.dut.g_cold.u_sequencer.x_code);
        nt0 = int'(h.dut.g_cold.u_sequencer.x_nt);
        if (xc < xend_least) xend_least = xc;
        if (nt0 > 1) xend_wraps++;
        if (h.dut.g_cold.u_sequencer.clamp) begin
            xend_clamps++;
            if (!((p_m1 == 4'd0 && p_f1 == 4'd0) || (p_m1 == 4'd15 && p_f1 == 4'd15)))
                fail($sformatf("the cold start's clamp flag with X at (%0d, %0d)", p_m1, p_f1));
        end
        $display("  %s: X at (%0d, %0d), x_code %0d, n = %0d, clamp %0d", case_name, p_m1, p_f1, xc, nt0,
                 h.dut.g_cold.u_sequencer.clamp);
        track_checks(100);
        end_case(0);
    endtask
    task automatic xend_summary();
        case_name = "xend";
        case_fail = 0;
        n_cases++;
        if (xend_least > 2) fail($sformatf("the sweep's least X is %0d fine codes: it never reached the line's start", xend_least));
        if (xend_wraps == 0) fail("no start of the sweep had X wrapped by a further period");
        $display("  xend: least X %0d fine codes, %0d starts with X wrapped by a further period, %0d with the clamp flag",
                 xend_least, xend_wraps, xend_clamps);
        if (case_fail == 0) $display("case xend: pass");
        else $display("case xend: FAIL (%0d checks)", case_fail);
    endtask

    // the frequency counter at its end: clk_hk stops (where it stands) just
    // after the frequency check has started (lock_detect: its first
    // housekeeping edge), for 140 ns, 70 clk_log cycles at 4.0 GHz, and
    // then runs again. The count saturates at 63 (no wrap: a wrapped count
    // would read about 8 and pass the upper check); (a stop whose samples
    // lie a multiple of 16 clk_log counts apart, 160 ns here, would alias
    // in lor's chains and raise lor, which restarts the check: the stop is
    // 140 ns, 150 ns between the samples, 75 counts) at the next housekeeping edge
    // the upper check sees 63 > FREQ_MAX, so the calibration fails (or the
    // FREQ state times out): cal_fail, the strobe parked throughout, and
    // register 5 reads the count 63, register 4 a verdict (freq_valid) that
    // is not in range (freq_ok = 0)
    task automatic freq_sat_case(input string name, input string corner, input real f_ghz);
        int v4, v5, cnt;
        start_case(name, corner, f_ghz);
        while (!h.dut.u_lock_detect.started && in_cycles < 1024) @(posedge clk_in);
        if (!h.dut.u_lock_detect.started) begin
            fail("the frequency check never started");
            end_case(1);
            return;
        end
        hk_run = 0;
        #(140000);
        cnt = int'(h.dut.u_lock_detect.f_cnt);
        if (cnt != 63) fail($sformatf("the frequency count is %0d after 140 ns without clk_hk, want 63 (saturated)", cnt));
        hk_run = 1;
        parked_fail();
        reg_read_fresh(4, v4);
        reg_read(5, v5);
        if ((v4 & 6) != 4) fail($sformatf("hk status 0x%02x, want freq_valid and not freq_ok", v4));
        if ((v5 & 63) != 63) fail($sformatf("frequency register %0d, want the saturated count 63", v5 & 63));
        $display("  %s: count %0d while clk_hk stood, register 5 %0d, hk status 0x%02x, cal_fail %0d, status state %0d",
                 name, cnt, v5 & 63, v4, p_cal_fail, h.dut.g_cold.u_sequencer.state);
        end_case(1);
    endtask

    // running out of retries: the detector's decision is held at 0 (the
    // model's pd_stuck: the path always reads late), so every search of
    // alignment a ends at fine code 0 and steps the coarse code down: after
    // MAX_RETRY retries (8) the next saturation must end the calibration in
    // cal_fail, with the coarse code still above 0 (the retry count, not the
    // line's end, ended it), and the strobe parked throughout. a must start
    // above coarse code MAX_RETRY (else the line's start ends the retries
    // first and the case proves nothing: it fails so)
    task automatic retry_out_case(input string name, input string corner, input real f_ghz);
        int mr;
        start_case(name, corner, f_ghz);
        h.model.pd_stuck = 0;
        mr = h.dut.g_cold.u_sequencer.MAX_RETRY;
        parked_fail();
        if (a_start0 <= mr)
            fail($sformatf("alignment a started at coarse code %0d, not above MAX_RETRY %0d: its retries reach the line's start first, so the case proves nothing",
                           a_start0, mr));
        if (max_retry != mr) fail($sformatf("%0d retries of one alignment, MAX_RETRY is %0d", max_retry, mr));
        if (h.dut.g_cold.u_sequencer.state != 4'd7) fail($sformatf("state %0d, want 7 (FAIL)", h.dut.g_cold.u_sequencer.state));
        if (h.dut.g_cold.u_sequencer.al_id != 3'd0 || h.dut.g_cold.u_sequencer.m2 == 4'd0)
            fail($sformatf("the calibration ended in alignment %0d at coarse code %0d, not by the retry count of a",
                           h.dut.g_cold.u_sequencer.al_id, h.dut.g_cold.u_sequencer.m2));
        $display("  %s: alignment a from coarse code %0d, %0d retries (MAX_RETRY %0d), cal_fail %0d in alignment %0d at coarse code %0d, status state %0d",
                 name, a_start0, max_retry, mr, p_cal_fail, h.dut.g_cold.u_sequencer.al_id, h.dut.g_cold.u_sequencer.m2,
                 h.dut.g_cold.u_sequencer.state);
        end_case(1);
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
    // the bias check over the sweep: the mean static placement in codes
    // must lie within 3 sigma of the quantisation terms' mean (each uniform,
    // variance q^2 / 3, independent between cases) plus the mean of the
    // systematic terms (qP, qG): a logic that rounds X the wrong way or
    // takes the detector's correction with the wrong sign moves every case
    // the same way (docs/design.md, The logic bench's placement budget)
    string SWEEP_CORNERS [3] = '{"tt", "ss", "ff"};
    task automatic bias_check();
        real mean, bound;
        case_name = "bias";
        case_fail = 0;
        n_cases++;
        if (bias_n < 30) begin
            fail($sformatf("the bias check has %0d sweep cases, under 30", bias_n));
        end else begin
            mean  = bias_sum / real'(bias_n);
            bound = 3.0 * $sqrt(bias_var) / real'(bias_n) + bias_sys / real'(bias_n);
            if (mean > bound || mean < -bound)
                fail($sformatf("mean static placement %0.3f codes over %0d cases, over the bound %0.3f", mean, bias_n, bound));
            $display("  bias: mean static placement %0.3f codes over %0d sweep cases, bound %0.3f (3 sigma %0.3f, systematic %0.3f)",
                     mean, bias_n, bound, 3.0 * $sqrt(bias_var) / real'(bias_n), bias_sys / real'(bias_n));
            $display("placement_bias_codes = %0.3f", mean);
        end
        if (case_fail == 0) $display("case bias: pass");
        else $display("case bias: FAIL (%0d checks)", case_fail);
    endtask

    string only = "";
    initial if (!$value$plusargs("only=%s", only)) only = "";
    function automatic bit want(input string name);
        return only == "" || only == name;
    endfunction

    // +probe_corner=C +probe_f=F: one lock case at corner C and F GHz only
    // (a debugging aid: it prints the figures of that case alone)
    string probe_corner = "";
    real   probe_f = 0.0;
    initial begin
        #1 rst_n = 1'b0;
        if ($value$plusargs("probe_corner=%s", probe_corner) && $value$plusargs("probe_f=%f", probe_f)) begin
            lock_case("probe", probe_corner, probe_f);
            running = 0;
            $display("failures = %0d", n_fail);
            $display("cases = %0d", n_cases);
            $finish(0);
        end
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
        if (want("lock_ss_5p6")) lock_case("lock_ss_5p6", "ss", 5.6);
        if (want("retry_ff_3p556")) retry_case("retry_ff_3p556", "ff", 3.556);
        if (want("duty_ss_5p0_40")) duty_case("duty_ss_5p0_40", "ss", 5.0, 0.40);
        if (want("duty_ss_5p0_45")) duty_case("duty_ss_5p0_45", "ss", 5.0, 0.45);
        if (want("duty_ss_5p0_55")) duty_case("duty_ss_5p0_55", "ss", 5.0, 0.55);
        if (want("duty_ss_5p0_60")) duty_case("duty_ss_5p0_60", "ss", 5.0, 0.60);
        if (want("duty_ss_4p0_40")) duty_case("duty_ss_4p0_40", "ss", 4.0, 0.40);
        if (want("duty_ss_4p0_60")) duty_case("duty_ss_4p0_60", "ss", 4.0, 0.60);
        if (want("duty_tt_5p0_40")) duty_case("duty_tt_5p0_40", "tt", 5.0, 0.40);
        if (want("duty_tt_5p0_60")) duty_case("duty_tt_5p0_60", "tt", 5.0, 0.60);
        if (want("duty_tt_4p0_40")) duty_case("duty_tt_4p0_40", "tt", 4.0, 0.40);
        if (want("duty_tt_4p0_60")) duty_case("duty_tt_4p0_60", "tt", 4.0, 0.60);
        if (want("below_tt_2p0")) fail_case("below_tt_2p0", "tt", 2.0);
        if (want("below_ss_2p0")) fail_case("below_ss_2p0", "ss", 2.0);
        if (want("below_ff_2p0")) fail_case("below_ff_2p0", "ff", 2.0);
        if (want("below_tt_2p6")) fail_case("below_tt_2p6", "tt", 2.6);
        if (want("below_ss_2p6")) fail_case("below_ss_2p6", "ss", 2.6);
        if (want("below_ff_2p6")) fail_case("below_ff_2p6", "ff", 2.6);
        if (want("below_tt_2p8")) fail_case("below_tt_2p8", "tt", 2.8);
        if (want("below_ss_2p8")) fail_case("below_ss_2p8", "ss", 2.8);
        if (want("below_ff_2p8")) fail_case("below_ff_2p8", "ff", 2.8);
        if (want("below_ff_2p83")) fail_case("below_ff_2p83", "ff", 2.83, 1);
        if (want("lor_tt_4p0")) lor_case("lor_tt_4p0", "tt", 4.0);
        if (want("restop_tt_4p0")) restop_case("restop_tt_4p0", "tt", 4.0);
        if (want("ramp_tt_3p32")) ramp_case("ramp_tt_3p32", "tt", 3.32, 1);
        if (want("ramp_tt_4p48")) ramp_case("ramp_tt_4p48", "tt", 4.48, 1);
        if (want("ramp_ss_4p0")) ramp_case("ramp_ss_4p0", "ss", 4.0, 0);
        if (want("ramp_ss_5p0")) ramp_case("ramp_ss_5p0", "ss", 5.0, 0);
        if (want("regs_tt_4p0")) reg_case("regs_tt_4p0", "tt", 4.0);
        if (want("ovr_tt_4p0")) ovr_case("ovr_tt_4p0", "tt", 4.0);
        if (want("ovr_ff_4p0")) ovr_case("ovr_ff_4p0", "ff", 4.0);
        if (want("dither_tt_4p0")) dither_case("dither_tt_4p0", "tt", 4.0, 1);
        if (want("dither_ss_5p0")) dither_case("dither_ss_5p0", "ss", 5.0, 2);
        if (want("dither_ss_5p52")) dither_case("dither_ss_5p52", "ss", 5.52, 0);
        if (want("step_tt_4p0")) step_case("step_tt_4p0", "tt", 4.0, 2.0, 1);
        if (want("step_ff_4p0")) step_case("step_ff_4p0", "ff", 4.0, -2.0, 1);
        if (want("clamp_ss_4p6")) clamp_case("clamp_ss_4p6", "ss", 4.6, -1);
        if (want("clamp_ff_3p0")) clamp_case("clamp_ff_3p0", "ff", 3.0, 1);
        if (want("csteps_tt_4p0")) csteps_case("csteps_tt_4p0", "tt", 4.0);
        if (want("above_tt_7p0")) fail_case("above_tt_7p0", "tt", 7.0);
        if (want("freq_sat_tt_4p0")) freq_sat_case("freq_sat_tt_4p0", "tt", 4.0);
        if (want("retry_out_ff_3p0")) retry_out_case("retry_out_ff_3p0", "ff", 3.0);
        if (want("xend")) begin
            if (!$value$plusargs("xend_corner=%s", xend_corner)) xend_corner = XEND_CORNER;
            if (!$value$plusargs("xend_lo=%d", xend_lo)) xend_lo = XEND_LO;
            if (!$value$plusargs("xend_hi=%d", xend_hi)) xend_hi = XEND_HI;
            if (!$value$plusargs("xend_step=%d", xend_step)) xend_step = XEND_STEP;
            for (int k = xend_lo; k <= xend_hi; k += xend_step) xend_case(xend_corner, real'(k) / 100.0);
            // the second range, unless another sweep was asked
            if (!$test$plusargs("xend_lo") && !$test$plusargs("xend_hi"))
                for (int k = XEND_LO2; k <= XEND_HI2; k += xend_step) xend_case(xend_corner, real'(k) / 100.0);
            xend_summary();
        end
        if (want("sweep")) begin
            foreach (SWEEP_CORNERS[c])
                for (int k = 30; k <= 50; k++) sweep_case(SWEEP_CORNERS[c], real'(k) / 10.0);
            bias_check();
        end
        running = 0;
        $display("  start checks: %0d alignment starts judged against the model's half cells", n_start_checks);
        if (worst_lock >= 0) begin
            $display("  lock time: worst %0d input cycles of 512 (case %s)", worst_lock, worst_lock_case);
            $display("lock_cycles = %0d", worst_lock);
        end
        $display("failures = %0d", n_fail);
        $display("cases = %0d", n_cases);
        $finish(0);
    end

endmodule

`default_nettype wire
