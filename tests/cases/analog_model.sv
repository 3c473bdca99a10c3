`timescale 1ps/1fs
`default_nettype none

// analog_model: event model of Loquart's analog blocks around the logic, for
// the logic bench (tests/cases/logic_tb.sv). Delays in ps from a table
// (tests/cases/delays_*.txt, loaded with the task load); every block is a
// transport delay on the levels it passes, so edges keep their order and
// both edges of a clock travel.
//
// Blocks (docs/design.md, Architecture; shared blocks, Signal flow)
//   rx           clk_rx = clk_in delayed t_rx; with an input duty other than
//                50% (duty, a bench setting, 0.5 unless the bench sets it:
//                the input's high phase over its period, which every tap's
//                high phase then is, since every block below passes both
//                edges with one delay), clk_rx falls duty times the last
//                input period after it rises (the period from clk_in's last
//                two rises; the first pulse after a stop or a reset, with no
//                period, keeps clk_in's own fall)
//   cdc, line    c0 = clk_rx delayed t_cdc; tap k = tap k-1 delayed tau(b),
//                k = 1..16 (the band in force when the edge enters the cell)
//   vdc          ck_tdc = clk_rx delayed t_cdc + hb * tau(b) / 2 * (1 + hb_err(b))
//   tdc          q[k] = tap k+1 sampled at ck_tdc's rising edge, out t_tdc later
//   mux16 x2     out = tap (decode of the landed Gray select) delayed t_mux.
//                Each select bit lands d_sel(i) after the multiplexer's own
//                output edge of the landing phase lph (the logic's: 0 its
//                rising edge, in the high level; 1 its falling edge, in the
//                low level; one d_sel for both, the table holding the rise
//                landing's only), and only while clk_log is low (decision
//                D1). Each landing is judged by the taps' levels at that
//                instant: old and new tap at different levels is a violation
//                (counted while judge = 1) and passes on as the glitch it is.
//   fine line x2 out = mux out delayed t_fine0 + code * lsb (line 1 with the
//                gain fine1_gain); the code lands d_fine after the line's own
//                output edge of the landing phase (rising with lph = 0,
//                falling with lph = 1), on the input edge on which its
//                multiplexer lands the select (fine_land's enable fen from
//                mux16: from the multiplexer output's first edge of the
//                landing phase while clk_log is low until clk_log rises).
//   phase detector  data = fo2 (pd_dsel = 0) or the strobe path fed back
//                through replicas of the park gate (enabled) and the driver,
//                then of rx and cdc (pd_dsel = 1; circuits/strobe_fb.sp,
//                decision D7); clock = ck_tdc (pd_csel = 0) or fo1
//                (pd_csel = 1). early = data level pd_off after the clock's
//                rising edge, out t_pd after the clock: 1 when the data edge
//                came no later than pd_off after the clock's (the saff's
//                decision point, positive for a data edge after the clock's,
//                as the model bench's pd deck measures it); the logic gets
//                it pd_lag decisions late (a bench setting, 0 by default),
//                or held at pd_stuck (a bench setting, -1: off).
//   pulse generators and latch  latch rises t_set after fo1 rises and falls
//                t_reset after fo1 falls (milestone 1: both edges from the
//                same tap, the strobe follows the input duty).
//   park gate    strobe = latch AND enable, out t_park + t_drv later (gate and
//                out_drv). The enable follows strobe_en only while the latch
//                is low, so the gate never cuts a pulse; a latch left high by
//                a stopped input (no edge for stop_ps) is parked at once.
//   tspc_div8    clk_log = clk_rx / 8, t_div after clk_rx's rising edge; held
//                at 0 while rst_n is low.
//
// Ports
//   clk_in, rst_n        input   forwarded clock (bench), reset
//   b, hb, m1g, f1, m2g, f2, pd_dsel, pd_csel, strobe_en, lph  input  the
//                        logic's codes, already delayed by its clock-to-output
//                        (bench)
//   clk_log, early, q    output  to the logic
//   strobe               output  the strobe pin
//   judge                input   1: count select violations
//   violations           output  count of judged select violations
module analog_model (
    input  wire        clk_in,
    input  wire        rst_n,
    input  wire  [2:0] b,
    input  wire        hb,
    input  wire  [3:0] m1g,
    input  wire  [3:0] f1,
    input  wire  [3:0] m2g,
    input  wire  [3:0] f2,
    input  wire        pd_dsel,
    input  wire        pd_csel,
    input  wire        strobe_en,
    input  wire        lph,
    input  wire        judge,
    output logic       clk_log,
    output logic       early,
    output logic [15:0] q,
    output logic       strobe,
    output int         violations
);

    // ---- delay table
    real tau [8];
    real hb_err [8];
    real t_rx, t_cdc, t_rx_rep, t_cdc_rep, t_set, t_drv, t_reset, t_park, t_mux;
    real d_sel [4];
    real d_fine, t_fine0, fine_range, fine1_gain, t_tdc, pd_off, t_pd, t_div, t_logic;
    real lsb;
    localparam real STOP_PS = 2000.0;
    // the table's names, in the order of vals in load
    string NAMES [38] = '{"tau0", "tau1", "tau2", "tau3", "tau4", "tau5", "tau6", "tau7", "hb_err0", "hb_err1", "hb_err2",
        "hb_err3", "hb_err4", "hb_err5", "hb_err6", "hb_err7", "t_rx", "t_cdc", "t_rx_rep",
        "t_cdc_rep", "t_set", "t_drv", "t_reset", "t_park", "t_mux", "d_sel0", "d_sel1", "d_sel2",
        "d_sel3", "d_fine", "t_fine0", "fine_range", "fine1_gain", "t_tdc", "pd_off", "t_pd",
        "t_div", "t_logic"};

    // load: reads "name value" lines; every name must be there exactly once
    task automatic load(input string path);
        int fd, n, got, idx;
        string line, name;
        real v;
        real vals [38];
        bit seen [38];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "analog_model: cannot open %s", path);
        got = 0;
        for (int i = 0; i < 38; i++) seen[i] = 0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 0) continue;
            if ($sscanf(line, "%s", name) != 1) continue;        // an empty line
            if (name.substr(0, 0) == "#") continue;             // a comment
            if ($sscanf(line, "%s %f", name, v) != 2) $fatal(1, "analog_model: unparsed line in %s: %s", path, line);
            idx = -1;
            for (int i = 0; i < 38; i++) if (name == NAMES[i]) idx = i;
            if (idx < 0) $fatal(1, "analog_model: unknown name %s in %s", name, path);
            vals[idx] = v;
            if (seen[idx]) $fatal(1, "analog_model: %s twice in %s", name, path);
            seen[idx] = 1;
            got++;
        end
        $fclose(fd);
        if (got != 38) $fatal(1, "analog_model: %s holds %0d figures, not 38", path, got);
        tau[0] = vals[0]; tau[1] = vals[1]; tau[2] = vals[2]; tau[3] = vals[3];
        tau[4] = vals[4]; tau[5] = vals[5]; tau[6] = vals[6]; tau[7] = vals[7];
        hb_err[0] = vals[8]; hb_err[1] = vals[9]; hb_err[2] = vals[10]; hb_err[3] = vals[11];
        hb_err[4] = vals[12]; hb_err[5] = vals[13]; hb_err[6] = vals[14]; hb_err[7] = vals[15];
        t_rx = vals[16]; t_cdc = vals[17]; t_rx_rep = vals[18]; t_cdc_rep = vals[19];
        t_set = vals[20]; t_drv = vals[21]; t_reset = vals[22]; t_park = vals[23];
        t_mux = vals[24]; d_sel[0] = vals[25]; d_sel[1] = vals[26]; d_sel[2] = vals[27];
        d_sel[3] = vals[28]; d_fine = vals[29]; t_fine0 = vals[30]; fine_range = vals[31];
        fine1_gain = vals[32]; t_tdc = vals[33]; pd_off = vals[34]; t_pd = vals[35];
        t_div = vals[36]; t_logic = vals[37];
        lsb = fine_range / 15.0;
    endtask

    function automatic int bin_of_gray(input logic [3:0] g);
        logic [3:0] r;
        r[3] = g[3];
        r[2] = g[3] ^ g[2];
        r[1] = g[3] ^ g[2] ^ g[1];
        r[0] = g[3] ^ g[2] ^ g[1] ^ g[0];
        return int'(r);
    endfunction

    // ---- rx, cdc, line, vdc
    logic clk_rx = 1'b0;
    logic [16:0] tap = '0;   // tap[0] = cdc output, tap[k] = t_k
    logic ck_tdc = 1'b0;

    // duty: a bench setting (0.5 unless the bench sets it, clear_state
    // returns it there), the input's high phase over its period
    real duty = 0.5;
    realtime in_rise = 0, in_per = 0;
    always @(posedge clk_in) begin
        in_per  = (in_rise > 0 && $realtime - in_rise < STOP_PS) ? $realtime - in_rise : 0;
        in_rise = $realtime;
        clk_rx <= #(t_rx) 1'b1;
        if (duty != 0.5 && in_per > 0) clk_rx <= #(t_rx + duty * in_per) 1'b0;
    end
    always @(negedge clk_in) if (duty == 0.5 || in_per == 0) clk_rx <= #(t_rx) 1'b0;
    always @(clk_rx) tap[0] <= #(t_cdc) clk_rx;
    genvar gk;
    generate
        for (gk = 1; gk <= 16; gk++) begin : g_cell
            always @(tap[gk-1]) tap[gk] <= #(tau[b]) tap[gk-1];
        end
    endgenerate
    always @(clk_rx) ck_tdc <= #(t_cdc + (hb ? tau[b] / 2.0 * (1.0 + hb_err[b]) : 0.0)) clk_rx;

    // ---- tdc
    always @(posedge ck_tdc) q <= #(t_tdc) tap[16:1];
    initial q = '0;

    // ---- divider
    int div_cnt = 0;
    initial clk_log = 1'b0;
    always @(posedge clk_rx or negedge rst_n) begin
        if (!rst_n) begin
            div_cnt = 0;
            clk_log <= 1'b0;
        end else begin
            div_cnt = div_cnt + 1;
            if (div_cnt == 4) begin
                div_cnt = 0;
                clk_log <= #(t_div) ~clk_log;
            end
        end
    end

    // ---- multiplexers with landing selects
    logic [3:0] sel1 = 4'd0, sel2 = 4'd0;    // landed Gray selects
    logic mo1_in, mo2_in, mo1 = 1'b0, mo2 = 1'b0;
    assign mo1_in = tap[bin_of_gray(sel1) + 1];
    assign mo2_in = tap[bin_of_gray(sel2) + 1];
    always @(mo1_in) mo1 <= #(t_mux) mo1_in;
    always @(mo2_in) mo2 <= #(t_mux) mo2_in;
    initial violations = 0;

    // Landing: each select bit is loaded d_sel(i) after the multiplexer's own
    // output edge of the landing phase (rising with lph = 0, falling with
    // lph = 1; only while clk_log is low) into sel_new; sel takes it at
    // once, and each change is judged by the taps' levels at that instant.
    logic [3:0] sel1_new = 4'd0, sel2_new = 4'd0;
    genvar gi;
    generate
        for (gi = 0; gi < 4; gi++) begin : g_land
            always @(mo1) if (!clk_log && mo1 == !lph) sel1_new[gi] <= #(d_sel[gi]) m1g[gi];
            always @(mo2) if (!clk_log && mo2 == !lph) sel2_new[gi] <= #(d_sel[gi]) m2g[gi];
        end
    endgenerate
    // judge_landing: multiplexer mux's select landing from the Gray select
    // sel_old to sel_new, judged (judge = 1) by the taps' levels now: old and
    // new tap at different levels is a violation, counted and printed
    task automatic judge_landing(input int mux, input logic [3:0] sel_old, input logic [3:0] sel_new);
        if (judge && sel_new != sel_old && tap[bin_of_gray(sel_old) + 1] != tap[bin_of_gray(sel_new) + 1]) begin
            violations++;
            $display("model: select violation on mux %0d, %0d -> %0d at %0t",
                     mux, bin_of_gray(sel_old), bin_of_gray(sel_new), $realtime);
        end
    endtask
    always @(sel1_new) begin
        judge_landing(1, sel1, sel1_new);
        sel1 = sel1_new;
    end
    always @(sel2_new) begin
        judge_landing(2, sel2, sel2_new);
        sel2 = sel2_new;
    end

    // ---- fine lines with landing codes
    logic [3:0] fc1 = 4'd0, fc2 = 4'd0;      // landed fine codes
    logic fo1 = 1'b0, fo2 = 1'b0;
    always @(mo1) fo1 <= #(t_fine0 + real'(fc1) * lsb * fine1_gain) mo1;
    always @(mo2) fo2 <= #(t_fine0 + real'(fc2) * lsb) mo2;
    // fine_land: the landing enable fen rises at the multiplexer output's
    // edge of the landing phase on which the select lands (the first one
    // while clk_log is low) and stays high until clk_log rises; the code
    // lands at each edge of the fine output of that phase while fen is
    // high, so the select and the fine code land on one input edge whenever
    // clk_log falls (circuits/fine_land.sp)
    logic fen1 = 1'b0, fen2 = 1'b0;
    always @(mo1) if (!clk_log && mo1 == !lph) fen1 = 1'b1;
    always @(mo2) if (!clk_log && mo2 == !lph) fen2 = 1'b1;
    always @(posedge clk_log) begin fen1 = 1'b0; fen2 = 1'b0; end
    always @(fo1) if (fen1 && fo1 == !lph) fc1 <= #(d_fine) f1;
    always @(fo2) if (fen2 && fo2 == !lph) fc2 <= #(d_fine) f2;

    // ---- pulse generators, latch, feedback, park gate, driver
    logic latch = 1'b0, fb_rx = 1'b0, fb = 1'b0;
    always @(posedge fo1) latch <= #(t_set) 1'b1;
    always @(negedge fo1) latch <= #(t_reset) 1'b0;
    logic fb_drv = 1'b0;
    always @(latch) fb_drv <= #(t_park + t_drv) latch;
    always @(fb_drv) fb_rx <= #(t_rx_rep) fb_drv;
    always @(fb_rx) fb <= #(t_cdc_rep) fb_rx;

    logic gate_en = 1'b0;
    wire  gate;
    realtime latch_edge = 0;
    always @(latch) latch_edge = $realtime;
    always @(strobe_en or latch) if (!latch) gate_en = strobe_en;
    // a latch left high by a stopped input: parked at once when the enable falls
    always @(negedge strobe_en) begin
        if (latch && ($realtime - latch_edge > STOP_PS)) gate_en = 1'b0;
    end
    always begin
        #(STOP_PS);
        if (!strobe_en && latch && ($realtime - latch_edge > STOP_PS)) gate_en = 1'b0;
    end
    assign gate = latch & gate_en;
    initial strobe = 1'b0;
    always @(gate) strobe <= #(t_park + t_drv) gate;

    // ---- phase detector
    // (pd_off >= 0: the clock is taken pd_off late; < 0: the data is)
    logic pd_data, pd_clk, pd_data_d = 1'b0, pd_clk_d = 1'b0;
    assign pd_data = pd_dsel ? fb : fo2;
    assign pd_clk  = pd_csel ? fo1 : ck_tdc;
    always @(pd_data) pd_data_d <= #(pd_off < 0.0 ? -pd_off : 0.0) pd_data;
    always @(pd_clk) pd_clk_d <= #(pd_off > 0.0 ? pd_off : 0.0) pd_clk;
    // pd_lag: a bench setting, not a table figure (0 unless the bench sets
    // it, 0..63): the logic sees each decision pd_lag decisions (detector
    // clocks, input cycles) late, so that the period path's loop delay
    // grows by pd_lag / 8 updates and its limit cycle with it (the logic
    // bench's dither and step cases give the model a limit cycle at least
    // as long as the transistor loop's, four codes over eight updates or
    // more). Counted in decisions, not in time, so that a period step does
    // not move the decision the logic samples.
    int pd_lag = 0;
    // pd_stuck: a bench setting, not a table figure (-1 unless the bench
    // sets it): 0 or 1 holds the detector's decision at that level whatever
    // the data and clock do (a stuck detector; the logic bench's case of
    // running out of retries), -1 lets it decide
    int pd_stuck = -1;
    logic [63:0] pd_hist = '0;
    initial early = 1'b0;
    always @(posedge pd_clk_d) begin
        pd_hist = {pd_hist[62:0], pd_data_d};
        early <= #(pd_off > 0.0 ? t_pd - pd_off : t_pd) ((pd_stuck >= 0) ? (pd_stuck != 0) : pd_hist[pd_lag]);
    end

    // reset of the model's own state between cases (the bench calls it with
    // the input stopped)
    task automatic clear_state;
        sel1 = 4'd0; sel2 = 4'd0; sel1_new = 4'd0; sel2_new = 4'd0; fc1 = 4'd0; fc2 = 4'd0;
        fen1 = 1'b0; fen2 = 1'b0;
        violations = 0;
        pd_lag = 0;
        pd_stuck = -1;
        duty = 0.5;
        in_rise = 0; in_per = 0;
    endtask

endmodule

`default_nettype wire
