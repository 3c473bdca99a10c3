`timescale 1ps/1ps
`default_nettype none

// track_preset_tb: self-checking Icarus bench of loquart_ctrl's track preset
// (START_PRESET = 2, the agree bench's build, make track-rtl), against a
// cold-start instance (the shipped parameters) on the same clocks.
//
// Cases: the preset's codes at the pins from reset (band, set and period
// paths, hb = 0); the strobe enabled from the first logic clock; the status
// register in TRACK (state 6); the follower's registers 15, 6 and 7 giving
// back the preset's first-lock sum and steps (early alternating, so that the
// period path dithers by one code around the preset's A and the follower
// does not step); registers 11 and 12 giving back CPC and nt; and the cold
// start's register 15 with no sum taken and its state not TRACK. The loop
// bench's step run (Q_PRESET, the synchroniser and the follower's first
// stage filled): three more instances from the set path at (9, 0), CPC 5,
// e = 1 and 8 A_cal = 8 A + 1, on a TDC word of 0x0fe0 (period code 12,
// the rule's bits 9 and 8 both 1): filled with that word, the step down to
// (8, 4) at the second logic clock, no rule_wait, the period code 12 from
// the first; filled with 0x0e00 (bit 9 1, bit 8 0: a word that shows a
// transition there), the step held (rule_wait) until the TDC's own word
// reaches the rule, at the fourth clock; cleared (Q_PRESET 0, the agree
// bench's build), the step at the fourth clock after the rule's wait.
// Prints "track_preset_tb: N passed, M failed" as its last line and returns
// exit code 1 when a check failed.
module track_preset_tb;

    localparam int T_LOG = 2000;   // clk_log, ps
    localparam int T_HK  = 10000;  // clk_hk, ps

    logic        clk_log = 1'b0;
    logic        clk_hk  = 1'b0;
    logic        rst_n;
    logic        early   = 1'b0;
    logic [15:0] q       = 16'h07ff;
    logic [3:0]  addr    = 4'd0;

    wire [20:0] out_v, out_c;
    wire [15:0] en_v, st_v, en_c, st_c;
    wire [7:0]  rd_v, rd_c;

    // preset: band 1, set path (3, 5), period path (6, 9), CPC 5 (A = 39),
    // the A history at 38, nt 1, 8 A_cal = 298 (the follower's first-lock
    // sum of 16 A is 596), e = 1: consistent with the dither (the detector's
    // sample passes two falling-edge flops that reset to 0, so the first two
    // updates step down, and early, starting at 0, then makes A alternate 37
    // and 38: the sum of sixteen A runs from 608 down to 600, S - S_cal =
    // 12 to 4, and (4 nt + 1) (S - S_cal) - 64 e stays inside -64..64, so
    // the follower holds; rtl/set_follower.sv)
    loquart_ctrl #(.START_PRESET(2), .RST_STAGES(0), .BAND(1), .M1_PRESET(3), .F1_PRESET(5),
                   .M2_PRESET(6), .F_PRESET(9), .CPC(5), .NT_PRESET(1), .ACAL_PRESET(38),
                   .ACAL8_PRESET(298), .XOFF_PRESET(1))
        dut (.in_vec({clk_log, rst_n, early, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
             .out_vec(out_v), .en_vec(en_v), .stat_vec(st_v), .rd_vec(rd_v));
    loquart_ctrl dcold (.in_vec({clk_log, rst_n, early, clk_hk, q}), .reg_vec({1'b0, addr, 8'd0}),
                        .out_vec(out_c), .en_vec(en_c), .stat_vec(st_c), .rd_vec(rd_c));

    // the step run's preset (above): filled, filled with a word that holds
    // the step, and cleared
    logic [15:0] q_step = 16'h0fe0;
    wire [20:0] out_f, out_h, out_z;
    wire [15:0] st_f, st_h, st_z, en_f, en_h, en_z;
    wire [7:0]  rd_f, rd_h, rd_z;
    loquart_ctrl #(.START_PRESET(2), .RST_STAGES(0), .BAND(1), .M1_PRESET(9), .F1_PRESET(0),
                   .M2_PRESET(6), .F_PRESET(3), .CPC(5), .NT_PRESET(1), .ACAL_PRESET(33),
                   .ACAL8_PRESET(265), .XOFF_PRESET(1), .Q_PRESET(16'h0fe0), .QCODE_PRESET(12))
        dfill (.in_vec({clk_log, rst_n, early, clk_hk, q_step}), .reg_vec(13'd0),
               .out_vec(out_f), .en_vec(en_f), .stat_vec(st_f), .rd_vec(rd_f));
    loquart_ctrl #(.START_PRESET(2), .RST_STAGES(0), .BAND(1), .M1_PRESET(9), .F1_PRESET(0),
                   .M2_PRESET(6), .F_PRESET(3), .CPC(5), .NT_PRESET(1), .ACAL_PRESET(33),
                   .ACAL8_PRESET(265), .XOFF_PRESET(1), .Q_PRESET(16'h0e00), .QCODE_PRESET(12))
        dhold (.in_vec({clk_log, rst_n, early, clk_hk, q_step}), .reg_vec(13'd0),
               .out_vec(out_h), .en_vec(en_h), .stat_vec(st_h), .rd_vec(rd_h));
    loquart_ctrl #(.START_PRESET(2), .RST_STAGES(0), .BAND(1), .M1_PRESET(9), .F1_PRESET(0),
                   .M2_PRESET(6), .F_PRESET(3), .CPC(5), .NT_PRESET(1), .ACAL_PRESET(33),
                   .ACAL8_PRESET(265), .XOFF_PRESET(1))
        dclr (.in_vec({clk_log, rst_n, early, clk_hk, q_step}), .reg_vec(13'd0),
              .out_vec(out_z), .en_vec(en_z), .stat_vec(st_z), .rd_vec(rd_z));
    wire unused_step = &{1'b0, en_f, en_h, en_z, rd_f, rd_h, rd_z};

    `include "bin_of_gray.svh"

    `include "tb_chk.svh"

    always #(T_HK / 2) clk_hk = ~clk_hk;
    // clk_log runs once reset is released; early alternates at each fall
    initial begin
        @(posedge rst_n);
        #(T_LOG / 2);
        forever begin
            #(T_LOG / 2) clk_log = 1'b1;
            #(T_LOG / 2) clk_log = 1'b0;
            early = ~early;
        end
    end

    task automatic read_reg(input int a, output int v, output int vc);
        addr = 4'(a);
        repeat (2) @(posedge clk_hk);
        #1;
        v  = rd_v;
        vc = rd_c;
    endtask

    // the step run's preset: m1 (binary) after each of the first four logic
    // clocks, and rule_wait after the fourth
    initial begin
        @(posedge rst_n);
        for (int e = 1; e <= 4; e++) begin
            @(posedge clk_log);
            #100;
            chk($sformatf("filled m1 after clock %0d", e), bin_of_gray(out_f[15:12]), e >= 2 ? 8 : 9);
            chk($sformatf("held m1 after clock %0d", e), bin_of_gray(out_h[15:12]), e >= 4 ? 8 : 9);
            chk($sformatf("cleared m1 after clock %0d", e), bin_of_gray(out_z[15:12]), e >= 4 ? 8 : 9);
            if (e == 1) begin
                chk("filled period code after clock 1", st_f[8:4], 12);
                chk("cleared period code after clock 1", st_z[8:4], 0);
            end
            if (e == 2) chk("filled f1 after the step", out_f[11:8], 4);
        end
        chk("filled rule_wait", st_f[9], 0);
        chk("held rule_wait", st_h[9], 1);
        chk("cleared rule_wait", st_z[9], 1);
    end

    int v, vc;
    initial begin
        #1 rst_n = 1'b0;
        #999;
        chk("reset b", out_v[19:17], 1);
        chk("reset hb", out_v[16], 0);
        chk("reset m1", bin_of_gray(out_v[15:12]), 3);
        chk("reset f1", out_v[11:8], 5);
        chk("reset m2", bin_of_gray(out_v[7:4]), 6);
        chk("reset f2", out_v[3:0], 9);
        chk("reset strobe_en", st_v[15], 0);
        #1000 rst_n = 1'b1;
        @(posedge clk_log);
        #100;
        chk("first edge strobe_en", st_v[15], 1);
        // let the register crossing take a few snapshots
        repeat (12) @(posedge clk_hk);
        read_reg(8, v, vc);
        chk("status state", v >> 4, 6);
        chk("status strobe_en", (v >> 3) & 1, 1);
        chk("cold status not TRACK", (vc >> 4) == 6, 0);
        read_reg(15, v, vc);
        chk("reg 15 sum taken", (v >> 3) & 1, 1);
        chk("reg 15 sum bits 10..8", v & 7, 298 >> 8);
        chk("cold reg 15 no sum", (vc >> 3) & 1, 0);
        read_reg(6, v, vc);
        chk("reg 6 sum bits 7..0", v, 298 & 255);
        read_reg(7, v, vc);
        chk("reg 7 e", v, 1);
        read_reg(11, v, vc);
        chk("reg 11 CPC", v >> 4, 5);
        chk("reg 11 band", v & 7, 1);
        read_reg(12, v, vc);
        chk("reg 12 nt", v >> 6, 1);
        read_reg(9, v, vc);
        chk("reg 9 set path held", v, (3 << 4) | 5);
        $display("track_preset_tb: %0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail != 0);
    end

endmodule

`default_nettype wire
