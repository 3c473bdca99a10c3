`timescale 1ps/1ps
`default_nettype none

// loquart_ctrl: top of the Loquart logic.
//
// Function
//   Cold start (START_PRESET = 0, the shipped logic): the sequencer reads the
//   period in every band (period_encode, band_search), aligns the phase
//   detector's paths (fine binary searches), computes the strobe's set
//   position and tracks drift, with the strobe parked until then; lock_detect
//   gives the lock flag, the loss of reference and the input frequency
//   against clk_hk; regs is the register block on clk_hk. See sequencer.sv
//   for the order and the rules.
//   Preset start (START_PRESET = 1, the transistor loop bench's build, mk/rtl.mk):
//   the codes start from presets (BAND, HB, M2_PRESET, F_PRESET, DK, DF, CPC)
//   and fine_ctrl tracks them at once with the strobe enabled from reset, as
//   the loop bench of milestone 1 ran; force_park and lor (through two flops,
//   at a clk_log edge) park the strobe, the other register controls are not
//   used.
//   Track preset (START_PRESET = 2, the agree bench's build): the sequencer
//   starts in TRACK from a calibrated state (BAND, M1_PRESET, F1_PRESET,
//   M2_PRESET, F2 = F_PRESET, CPC, NT_PRESET, ACAL_PRESET; hb = 0), the state that a cold
//   start of the model reached, read from its registers 9 to 12; from there it
//   is the shipped logic (sequencer.sv, TRACK_PRESET).
//   Insertion preset (START_PRESET = 3, the loop bench's build, make
//   insert-rtl): the sequencer starts at the insertion alignment d with the
//   state that a cold start of the model had just before it (BAND, CPC, a's
//   result M2_PRESET, F_PRESET, c's result MC_PRESET, FC_PRESET, the period
//   PH_PRESET, d's coarse code M1_PRESET and edge DPER_PRESET, the expected
//   result F1_PRESET), the strobe parked, and searches the last DBITS bits
//   of d around the expected result; then X, the unpark and tracking as the
//   shipped logic (sequencer.sv, TRACK_PRESET = 2).
//
// Clocks and resets
//   clk_log (input clock / 8) and clk_hk (100 MHz housekeeping). rst_n is
//   asynchronous; each domain has its own synchroniser (asynchronous assert,
//   release on the domain's own edge): rst_tree for clk_log, RST_STAGES
//   flops with the second fanned out over R_N flops, one a group of flops
//   (0 allowed: the TSPC divider that makes clk_log shares rst_n, so clk_log
//   has no edge until after the release), rst_sync with 2 for clk_hk.
//   Every code and flag leaves from a flop of clk_log that changes at its
//   rising edge (decision D1), except strobe_en's asynchronous park (lor while
//   clk_log is stopped) and the clk_hk flops lor and the register read data.
//   early is sampled at clk_log's falling edge for the alignments (decision
//   D5) and, for tracking, at its rising edge and again at the next falling
//   edge (sequencer.sv), the TDC word through two flops. m1 and m2 leave Gray-coded from flops of their own.
//
// Ports (for d_cosim: only vectors, none wider than 32 bits, because the
// Icarus shim of d_cosim carries one 32-bit word per port; the ports map to
// the d_cosim node lists in declaration order, each vector MSB first;
// rtl/bitmap.tcl lists them and rtl/README.md tables them)
//   in_vec[19:0]   input   {clk_log, rst_n, early, clk_hk, q[15:0]}
//   reg_vec[12:0]  input   {reg_we, reg_addr[3:0], reg_wdata[7:0]} (clk_hk)
//   out_vec[20:0]  output  {lph, b[2:0], hb, m1[3:0], f1[3:0], m2[3:0], f2[3:0]},
//                          m1 and m2 Gray-ordered (g = m ^ (m >> 1)), since
//                          mux16 decodes Gray (decision D2); lph the landing
//                          phase of both multiplexers and fine landings
//                          (lph_ctrl: 0 the rise, 1 the fall)
//   en_vec[15:0]   output  en[15:0] (coarse line cell enables)
//   stat_vec[15:0] output  {strobe_en, locked, lor, cal_fail, pd_dsel, pd_csel,
//                           rule_wait, period_code[4:0], coarse_steps[3:0]}
//   rd_vec[7:0]    output  reg_rdata[7:0] (clk_hk)
//
// Parameters (module defaults are the shipped values; the preset ones are
// used only with START_PRESET = 1 and default to the loop bench's presets)
//   START_PRESET   0: cold start; 1: preset start; 2: track preset;
//                  3: insertion preset
//   M2_PRESET, F_PRESET, DK, CPC, EARLY_STAGES, DF: see fine_ctrl (2: the
//                  period path's codes and CPC of the track preset)
//   BAND, HB       preset band and half-cell bit (2: BAND; hb is 0 in TRACK)
//   M1_PRESET, F1_PRESET, NT_PRESET  the set path's codes and the periods in X
//                  of the track preset (START_PRESET = 2 only)
//   ACAL_PRESET    the track preset's period path code in fine codes at lock
//                  (the A history; -1: from M2_PRESET, F_PRESET and CPC)
//   ACAL8_PRESET, XOFF_PRESET  the set path follower's first-lock sum (-1:
//                  8 ACAL_PRESET) and its steps since (registers 6, 7, 15)
//   Q_PRESET, QCODE_PRESET  the track preset's TDC word and its period code
//                  (START_PRESET = 2 only): a word other than 0 starts
//                  period_encode's synchroniser and the rule's copy of the
//                  word filled with it (period_encode, FILL_RST) and the set
//                  path follower's first stage from the preset's history
//                  (set_follower, TP_FILL), so that the multiplexer rule
//                  does not wait from reset and a step asked at the first
//                  update is made at the second logic clock (the loop
//                  bench's step run); 0: cleared from reset, as shipped
//   MC_PRESET, FC_PRESET, PH_PRESET, DPER_PRESET, DBITS  the insertion
//                  preset's c result, period in half cells, d's edge and the
//                  bits that d searches (START_PRESET = 3 only; M1_PRESET is
//                  then d's coarse code and F1_PRESET the expected result B)
//   EN_MASK        coarse line cell enables
//   RULE_SHIFT     see mux_rule (preset start: codes land a fixed time after
//                  the TDC's sampling, as the circuits of milestone 1 have it)
//   LAND_CELLS     see mux_rule (cold start: codes land on the paths' own edges, D1)
//   RST_STAGES     clk_log reset synchroniser flops, 0 or 2
//   N_VOTE, A_OFF_Q, D_OFF_Q, OUT_CODES, PD_OFF_8, CPC_MIN, CPC_MAX, MAX_RETRY: see sequencer
//   MIN_CELLS      see band_search
//   LOCK_WIN, LOR_K, FREQ_WIN, FREQ_MIN, FREQ_MAX: see lock_detect (LOCK_WIN
//                  5 here: tracking's loop delay of two updates makes runs
//                  of three updates in one direction in the logic bench's
//                  model, and more on the transistors and in its dither cases)
//   FREQ_TMO       see sequencer
module loquart_ctrl #(
    parameter int          START_PRESET = 0,
    parameter int          M2_PRESET    = 7,
    parameter int          F_PRESET     = 14,
    parameter int          DK           = -1,
    parameter int          CPC          = 6,
    parameter int          BAND         = 1,
    parameter int          HB           = 1,
    parameter logic [15:0] EN_MASK      = 16'hffff,
    parameter int          EARLY_STAGES = 0,
    parameter int          RULE_SHIFT   = 3,
    parameter int          DF           = -2,
    parameter int          RST_STAGES   = 2,
    parameter int          LAND_CELLS   = 2,
    parameter int          N_VOTE       = 1,
    parameter logic [63:0] A_OFF_Q      = 64'h0E0F_0F11_1114_1518,
    parameter logic [63:0] D_OFF_Q      = 64'h0B0C_0D0E_0F12_1317,
    parameter int          OUT_CODES    = 0,
    parameter int          PD_OFF_8     = 3,
    parameter int          CPC_MIN      = 3,
    parameter int          CPC_MAX      = 15,
    parameter int          MAX_RETRY    = 8,
    parameter int          FREQ_TMO     = 64,
    parameter int          MIN_CELLS    = 8,
    parameter int          LOCK_WIN     = 5,
    parameter int          LOR_K        = 1,
    parameter int          FREQ_WIN     = 9,
    parameter int          FREQ_MIN     = 33,
    parameter int          FREQ_MAX     = 15,
    parameter int          M1_PRESET    = 0,
    parameter int          F1_PRESET    = 0,
    parameter int          NT_PRESET    = 0,
    parameter int          ACAL_PRESET  = -1,
    parameter int          ACAL8_PRESET = -1,
    parameter int          XOFF_PRESET  = 0,
    parameter logic [15:0] Q_PRESET     = 16'd0,
    parameter int          QCODE_PRESET = 0,
    parameter int          MC_PRESET    = 0,
    parameter int          FC_PRESET    = 8,
    parameter int          PH_PRESET    = 0,
    parameter int          DPER_PRESET  = 0,
    parameter int          DBITS        = 4
) (
    input  wire  [19:0] in_vec,
    input  wire  [12:0] reg_vec,
    output wire  [20:0] out_vec,
    output wire  [15:0] en_vec,
    output wire  [15:0] stat_vec,
    output wire  [7:0]  rd_vec
);

    generate
        if (START_PRESET < 0 || START_PRESET > 3) begin : g_bad_start
            $error("loquart_ctrl: START_PRESET must be 0, 1, 2 or 3, got %0d", START_PRESET);
        end
        if (BAND < 0 || BAND > 7 || HB < 0 || HB > 1) begin : g_bad_band
            $error("loquart_ctrl: BAND must lie in 0..7 and HB in 0..1, got %0d, %0d", BAND, HB);
        end
        if ((START_PRESET != 2 && (Q_PRESET != 16'd0 || QCODE_PRESET != 0)) || QCODE_PRESET < 0 || QCODE_PRESET > 16) begin : g_bad_q
            $error("loquart_ctrl: Q_PRESET and QCODE_PRESET are the track preset's (START_PRESET 2), QCODE_PRESET in 0..16, got %0d, %0d", Q_PRESET, QCODE_PRESET);
        end
    endgenerate

    // Input unpacking
    wire        clk_log   = in_vec[19];
    wire        rst_n     = in_vec[18];
    wire        early     = in_vec[17];
    wire        clk_hk    = in_vec[16];
    wire [15:0] q         = in_vec[15:0];
    wire        reg_we    = reg_vec[12];
    wire [3:0]  reg_addr  = reg_vec[11:8];
    wire [7:0]  reg_wdata = reg_vec[7:0];

    // Resets. clk_log's reset leaves the synchroniser on one flop a group of
    // flops (rst_tree: R_N branches), so that no one net carries every reset
    // pin of the domain:
    //   rst_v[0]  the sequencer's state machine     rst_v[1]  its follower
    //                                                         (set_follower)
    //   rst_v[2]  the detector's sample flops (early_n, early_p, early_s)
    //   rst_v[3]  period_encode, lph_ctrl           rst_v[4]  lock_detect
    //   rst_v[5]  gray_counter and the lor flops    rst_v[6]  regs (clk_log side)
    //   rst_v[7]  strobe_en's clear (strobe_clr_n)
    //   rst_v[8]  the sequencer's units calc_x and d_start
    //   rst_v[9]  the rule's copy of the TDC word (q_r, code_r; band_search,
//             whose running best has no reset, takes the branch unused)
    localparam int R_N = 10;
    logic [R_N-1:0] rst_v;
    logic rst_log_n, rst_hk_n;   // rst_log_n: the preset start's fine_ctrl
    rst_tree #(.STAGES(RST_STAGES), .N(R_N)) u_rst_log (.clk(clk_log), .rst_n_in(rst_n), .rst_n_out(rst_v));
    rst_sync #(.STAGES(2))          u_rst_hk  (.clk(clk_hk),  .rst_n_in(rst_n), .rst_n_out(rst_hk_n));
    assign rst_log_n = rst_v[0];

    // TDC reading
    logic [15:0] q_s;
    logic        q_valid;
    logic [4:0]  code_now, period_code;
    logic [3:0]  start_now;
    logic [15:0] q_w;

    localparam logic QFILL = (START_PRESET == 2) && (Q_PRESET != 16'd0);
    period_encode #(
        .FILL_RST (QFILL ? 1 : 0),
        .Q_RST    (QFILL ? Q_PRESET : 16'd0),
        .CODE_RST (QFILL ? QCODE_PRESET : 0),
        .SYNC_RST ((START_PRESET != 0) ? 1 : 0),
        .DUTY_CHK ((START_PRESET == 1) ? 0 : 1)
    ) u_period_encode (
        .clk      (clk_log),
        .rst_n    (rst_v[3]),
        .q_raw    (q),
        .q_s      (q_s),
        .q_valid  (q_valid),
        .code_now (code_now),
        .start_now (start_now),
        .w        (q_w),
        .code     (period_code)
    );

    // Reference monitor: Gray counter of clk_log, read on clk_hk
    logic [3:0] gray;
    logic       lor, freq_valid, freq_good, freq_ok_l, freq_bad_l;
    logic [5:0] freq_cnt;
    logic       upd, upd_up, upd_coarse, lock_clr, locked_c;

    gray_counter #(.WIDTH(4)) u_gray (.clk(clk_log), .rst_n(rst_v[5]), .gray(gray));
    logic       lor_hd, lor_meta, lor_l, restarted;   // lor into clk_log (below)

    lock_detect #(
        .LOCK_WIN (LOCK_WIN),
        .LOR_K    (LOR_K),
        .FREQ_WIN (FREQ_WIN),
        .FREQ_MIN (FREQ_MIN),
        .FREQ_MAX (FREQ_MAX),
        .GRAY_W   (4)
    ) u_lock_detect (
        .clk        (clk_log),
        .rst_n      (rst_v[4]),
        .upd        (upd),
        .up         (upd_up),
        .coarse     (upd_coarse),
        .clr        (lock_clr),
        .locked     (locked_c),
        .clk_hk     (clk_hk),
        .rst_hk_n   (rst_hk_n),
        .gray       (gray),
        .lor        (lor),
        .lor_l      (lor_l),
        .freq_cnt   (freq_cnt),
        .freq_valid (freq_valid),
        .freq_good  (freq_good),
        .freq_ok_l  (freq_ok_l),
        .freq_bad_l (freq_bad_l)
    );

    // lor into clk_log, and the park: lor clears strobe_en at once while
    // clk_log is stopped; once clk_log runs again (restarted: lor seen
    // through the two flops) the park is released although lor stands on
    // until clk_hk has seen the count move. (The frequency check's verdict
    // crosses inside lock_detect: one synchronised flag and bundled data.)
    // One synchroniser (lor_meta, lor_l) brings lor into clk_log for every
    // reader: the sequencer's loss state and lock_detect's restart of the
    // frequency check both read lor_l. Two synchronisers of the same bit
    // (lock_detect had its own pair, reset by rst_v[4] only) can resolve a
    // change near a clk_log edge differently and so disagree for a cycle:
    // the check restarting an edge before or after the sequencer saw the
    // loss. lor_l's reset while lor_hd = 0 (below) finds it at 0 already
    // while clk_log runs (lor's fall has passed it), so lock_detect sees
    // the same flop as before apart from that.
    // strobe_clr_n is the one asynchronous path from clk_hk into clk_log:
    // it asserts only while clk_log is stopped (lor rises only after the
    // count has stood still for a housekeeping cycle), so no clk_log edge
    // exists to synchronise it to, and it releases on restarted, a clk_log
    // flop, so the release is synchronous to clk_log. It is a reset-like
    // path: not timed, as rst_n.
    // restarted must be 0 whenever lor rises. lor's three flops into clk_log
    // cannot follow lor's fall while clk_log is stopped: a reference that
    // stops again within three clk_log edges of lor falling left restarted
    // at 1 (and lor_l too), so lor's next rise cleared nothing and the
    // sequencer saw no new loss (docs/failures/logic_strobe_clr_restop.md).
    // So the three are reset while lor_hd, lor one housekeeping cycle later,
    // is 0: from one cycle after lor falls to one cycle after it rises. lor
    // is low for at least one cycle (a clk_hk flop), so lor_hd falls no
    // later than lor's next rise and restarted is 0 when lor is 1 again.
    // While clk_log runs the reset finds the three at 0 already (lor's fall
    // passes them in three clk_log edges, under 8 ns at 3.0 GHz, within the
    // 10 ns), and restarted, the last, is read only with lor = 1. The
    // release comes one cycle after lor rises, with clk_log stopped or
    // asynchronous to it: lor_l and restarted then load 0, their reset
    // value, and lor_meta, the first synchroniser flop, may resolve either
    // way, as it may at any edge.
    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) lor_hd <= 1'b0;
        else           lor_hd <= lor;
    end
    wire lor_sync_n = rst_v[5] & lor_hd;
    always_ff @(posedge clk_log or negedge lor_sync_n) begin
        if (!lor_sync_n) begin
            lor_meta   <= 1'b0;
            lor_l      <= 1'b0;
            restarted  <= 1'b0;
        end else begin
            lor_meta   <= lor;
            lor_l      <= lor_meta;
            restarted  <= lor_l;
        end
    end
    wire strobe_clr_n = rst_v[7] & ~(lor & ~restarted);

    // Register block
    logic       soft_rst, force_park, ovr_en, ovr_hb;
    logic [3:0] ovr_m1, ovr_f1, ovr_m2, ovr_f2;
    logic [2:0] ovr_b;
    logic [7:0] reg_rdata;
    logic [79:0] snap;

    regs u_regs (
        .clk_hk       (clk_hk),
        .rst_hk_n     (rst_hk_n),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .lor          (lor),
        .freq_cnt     (freq_cnt),
        .freq_valid   (freq_valid),
        .freq_ok      (freq_good),
        .clk          (clk_log),
        .rst_n        (rst_v[6]),
        .snap         (snap),
        .soft_rst     (soft_rst),
        .force_park   (force_park),
        .ovr_en       (ovr_en),
        .ovr_m1       (ovr_m1),
        .ovr_f1       (ovr_f1),
        .ovr_m2       (ovr_m2),
        .ovr_f2       (ovr_f2),
        .ovr_b        (ovr_b),
        .ovr_hb       (ovr_hb)
    );

    // Codes and flags of the chosen start
    logic [2:0] b;
    logic       hb, strobe_en, locked, cal_fail, pd_dsel, pd_csel, rule_wait, clamp;
    logic [3:0] m1, f1, m2, f2, m1g, m2g, coarse_steps, state, cpc_o;
    logic [5:0] period_h;
    logic [7:0] t_lsb, x_code;
    logic [1:0] x_nt;
    logic [10:0] a_cal8;
    logic       a_cal_ok;
    logic signed [7:0] x_off;
    logic       lph, lph_pend;

    generate
        if (START_PRESET == 1) begin : g_preset
            fine_ctrl #(
                .M2_PRESET    (M2_PRESET),
                .F_PRESET     (F_PRESET),
                .DK           (DK),
                .CPC          (CPC),
                .EARLY_STAGES (EARLY_STAGES),
                .RULE_SHIFT   (RULE_SHIFT),
                .DF           (DF)
            ) u_fine_ctrl (
                .clk          (clk_log),
                .rst_n        (rst_log_n),
                .early        (early),
                .q_s          (q_s),
                .q_valid      (q_valid),
                .m1           (m1),
                .m2           (m2),
                .f            (f2),
                .f1           (f1),
                .m1g          (m1g),
                .m2g          (m2g),
                .rule_wait    (rule_wait),
                .locked       (locked),
                .coarse_steps (coarse_steps)
            );
            always_ff @(posedge clk_log or negedge rst_log_n) begin
                if (!rst_log_n) begin
                    b  <= 3'(BAND);
                    hb <= 1'(HB);
                end else begin
                    b  <= b;
                    hb <= hb;
                end
            end
            // strobe_en: 1 from reset (as the loop bench of milestone 1 ran);
            // force_park and lor (through its two flops) park it at a clk_log edge
            always_ff @(posedge clk_log or negedge rst_log_n) begin
                if (!rst_log_n) strobe_en <= 1'b1;
                else            strobe_en <= !force_park && !lor_l;
            end
            wire unused_park = &{1'b0, strobe_clr_n, restarted, rst_v[2:1], rst_v[9:8]};
            assign cal_fail = 1'b0;
            assign pd_dsel  = 1'b0;
            assign pd_csel  = 1'b0;
            assign clamp    = 1'b0;
            assign state    = 4'd6;
            assign cpc_o    = 4'(CPC);
            assign period_h = 6'd0;
            assign t_lsb    = 8'd0;
            assign x_code   = 8'd0;
            assign x_nt     = 2'd0;
            assign a_cal8   = 11'd0;
            assign a_cal_ok = 1'b0;
            assign x_off    = 8'sd0;
            assign upd        = 1'b0;
            assign upd_up     = 1'b0;
            assign upd_coarse = 1'b0;
            assign lock_clr   = 1'b0;
            // unused in the preset start
            wire unused_preset = &{1'b0, code_now, start_now, locked_c, soft_rst, ovr_en, ovr_m1, ovr_f1,
                                   ovr_m2, ovr_f2, ovr_b, ovr_hb, freq_ok_l, freq_bad_l};
        end else begin : g_cold
            sequencer #(
                .N_VOTE     (N_VOTE),
                .A_OFF_Q    (A_OFF_Q),
                .D_OFF_Q    (D_OFF_Q),
                .OUT_CODES  (OUT_CODES),
                .PD_OFF_8   (PD_OFF_8),
                .CPC_MIN    (CPC_MIN),
                .CPC_MAX    (CPC_MAX),
                .MAX_RETRY  (MAX_RETRY),
                .FREQ_TMO   (FREQ_TMO),
                .LAND_CELLS (LAND_CELLS),
                .MIN_CELLS  (MIN_CELLS),
                .TRACK_PRESET (START_PRESET == 2 ? 1 : (START_PRESET == 3 ? 2 : 0)),
                .TP_B       (START_PRESET >= 2 ? BAND : 0),
                .TP_M1      (START_PRESET >= 2 ? M1_PRESET : 0),
                .TP_F1      (START_PRESET >= 2 ? F1_PRESET : 0),
                .TP_M2      (START_PRESET >= 2 ? M2_PRESET : 0),
                .TP_F2      (START_PRESET >= 2 ? F_PRESET : 0),
                .TP_CPC     (START_PRESET >= 2 ? CPC : 8),
                .TP_NT      (START_PRESET == 2 ? NT_PRESET : 0),
                .TP_ACAL    (START_PRESET == 2 ? ACAL_PRESET : -1),
                .TP_ACAL8   (START_PRESET == 2 ? ACAL8_PRESET : -1),
                .TP_XOFF    (START_PRESET == 2 ? XOFF_PRESET : 0),
                .TP_Q       (QFILL ? Q_PRESET : 16'd0),
                .TP_QCODE   (QFILL ? QCODE_PRESET : 0),
                .TP_MC      (START_PRESET == 3 ? MC_PRESET : 0),
                .TP_FC      (START_PRESET == 3 ? FC_PRESET : 8),
                .TP_PH      (START_PRESET == 3 ? PH_PRESET : 0),
                .TP_DPER    (START_PRESET == 3 ? DPER_PRESET : 0),
                .TP_DBITS   (START_PRESET == 3 ? DBITS : 4)
            ) u_sequencer (
                .clk          (clk_log),
                .rst_n        (rst_v[0]),
                .rst_u_n      (rst_v[1]),
                .rst_e_n      (rst_v[2]),
                .rst_c_n      (rst_v[8]),
                .rst_b_n      (rst_v[9]),
                .clear        (soft_rst),
                .q_s          (q_s),
                .code_now     (code_now),
                .start_now    (start_now),
                .lph          (lph),
                .lph_pend     (lph_pend),
                .early        (early),
                .lor_l        (lor_l),
                .locked       (locked_c),
                .strobe_clr_n (strobe_clr_n),
                .freq_bad_l   (freq_bad_l),
                .freq_ok_l    (freq_ok_l),
                .force_park   (force_park),
                .ovr_en       (ovr_en),
                .ovr_m1       (ovr_m1),
                .ovr_f1       (ovr_f1),
                .ovr_m2       (ovr_m2),
                .ovr_f2       (ovr_f2),
                .ovr_b        (ovr_b),
                .ovr_hb       (ovr_hb),
                .b            (b),
                .hb           (hb),
                .m1           (m1),
                .f1           (f1),
                .m2           (m2),
                .f2           (f2),
                .m1g          (m1g),
                .m2g          (m2g),
                .pd_dsel      (pd_dsel),
                .pd_csel      (pd_csel),
                .strobe_en    (strobe_en),
                .cal_fail     (cal_fail),
                .clamp        (clamp),
                .rule_wait    (rule_wait),
                .state        (state),
                .cpc          (cpc_o),
                .period_h     (period_h),
                .t_lsb        (t_lsb),
                .x_code       (x_code),
                .x_nt         (x_nt),
                .a_cal8       (a_cal8),
                .a_cal_ok     (a_cal_ok),
                .x_off        (x_off),
                .coarse_steps (coarse_steps),
                .upd          (upd),
                .upd_up       (upd_up),
                .upd_coarse   (upd_coarse),
                .lock_clr     (lock_clr)
            );
            assign locked = locked_c;
            // the sweep reads its first band three edges after reset, when
            // q_s is valid anyway
            wire unused_cold = &{1'b0, rst_log_n};
        end
    endgenerate

    // The landing phase (lph_ctrl: the longer of the input's two phases from
    // the TDC word), for the multiplexers and fine landings and for the
    // sequencer's rule; lph_pend, from its flops, says that lph changes at
    // this edge, so that the rule asks a step of both phases then. Its
    // flops are state (reset): on rst_v[3], period_encode's branch, which
    // gives it its word.
    lph_ctrl #(.N_AGREE(4)) u_lph (
        .clk         (clk_log),
        .rst_n       (rst_v[3]),
        .w           (q_w),
        .q_valid     (q_valid),
        .lph         (lph),
        .lph_pend    (lph_pend)
    );

    // status snapshot for the registers (clk_log flops above)
    assign snap = {x_off, a_cal8[7:0], 4'd0, a_cal_ok, a_cal8[10:8], x_code, t_lsb, x_nt, period_h, cpc_o, hb, b, m2, f2, m1, f1,
                   state, strobe_en, cal_fail, clamp, locked};

    // Output packing. The multiplexer selects leave Gray-ordered, from flops
    // of their own (m1g, m2g: coded before the flop).
    assign out_vec  = {lph, b, hb, m1g, f1, m2g, f2};
    assign en_vec   = EN_MASK;
    assign stat_vec = {strobe_en, locked, lor, cal_fail, pd_dsel, pd_csel, rule_wait,
                       period_code, coarse_steps};
    assign rd_vec   = reg_rdata;

endmodule

`default_nettype wire
