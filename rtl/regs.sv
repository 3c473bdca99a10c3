`timescale 1ps/1ps
`default_nettype none

// regs: register block of the logic on the housekeeping clock, with its
// crossing to clk_log.
//
// Register map (8-bit registers, reg_addr[3:0]; written at a clk_hk rising
// edge with reg_we = 1; reg_rdata is the addressed register, a clk_hk flop,
// one hk cycle after the address)
//   0  ctrl      RW  [0] soft_rst (holds the clk_log logic in reset: a new
//                    calibration when cleared), [1] force_park (strobe parked
//                    low), [2] ovr_en (the codes take the override registers
//                    and tracking stops)
//   1  ovr_set   RW  [7:4] m1, [3:0] f1 (binary)
//   2  ovr_per   RW  [7:4] m2, [3:0] f2 (binary)
//   3  ovr_band  RW  [2:0] b, [3] hb
//   4  hk_stat   RO  [0] lor, [1] freq_ok (the verdict: in range), [2] freq_valid
//                    (a verdict is given, and lor = 0)
//   5  freq      RO  [5:0] freq_cnt (clk_log cycles counted by the frequency
//                    check's verdict, lock_detect)
//   8  status    RO  [0] locked, [1] clamp, [2] cal_fail, [3] strobe_en, [7:4] state
//   9  set_code  RO  [7:4] m1, [3:0] f1 (binary)
//   10 per_code  RO  [7:4] m2, [3:0] f2 (binary)
//   11 band      RO  [2:0] b, [3] hb, [7:4] cpc (fine codes per coarse cell)
//   12 period    RO  [5:0] period code in half cells (hb = 0 read + hb = 1 read),
//                    [7:6] the periods in the set path follower's drift factor (nt + d_per)
//   13 t_lsb     RO  period in fine codes (alignment c of the sequencer)
//   14 x_code    RO  set position X in fine codes
//   15 trk_acal_hi RO [2:0] bits 10:8 of 8 A_cal, half the set path
//                    follower's first-lock sum of 16 A, rounded down
//                    (set_follower.sv), [3] the sum is taken
//   6  trk_acal_lo RO bits 7:0 of 8 A_cal
//   7  trk_xoff  RO  e = X_now - X_cal, the follower's steps since the first
//                    lock (two's complement)
//   others read 0. Registers 6 to 15 but 8..14's order follow the snapshot:
//   snap bytes 0..6 are registers 8..14, bytes 7, 8, 9 registers 15, 6, 7.
//
// Crossing (clk_hk <-> clk_log): a request/acknowledge toggle pair, each
// passed through two flops. clk_hk toggles req only when the last toggle has
// come back as ack; at that edge it takes the clk_log snapshot (still: clk_log
// loads it only when it sees a new req) into registers 6, 7 and 8..15 and loads its
// control bundle (registers 0..3) into bundle_hk, which
// then holds still until the next toggle. clk_log, on a req it has not yet
// acknowledged, loads bundle_hk into its own flops (the outputs below) and
// its status into the snapshot, and toggles ack. One transfer takes about two
// cycles of each clock. While clk_log is stopped the crossing waits: the
// clk_log outputs keep their last values, and the snapshot registers their
// last snapshot.
//
// Resets. The flops that hold state or a value that is read from reset keep
// the asynchronous reset: the registers 0..3 (read back and decoded), the
// crossing's toggles and their synchronisers, the clk_log copies soft_rst,
// force_park and ovr_en (read by the sequencer at every edge), reg_rdata (a
// pin), and two flags of the clk_hk side: snap_ok (a toggle has gone out
// since reset, so the next acknowledge carries a snapshot) and snap_valid
// (the registers 6, 7 and 8..15 hold a snapshot). The data flops have none,
// since none is read before it is written:
//   snap_l (clk_log's snapshot, 76 flops): written at every acknowledge,
//     taken by clk_hk at the edge where that acknowledge has come back; the
//     first such edge after reset (ack_sync = req = 0) comes before any
//     acknowledge and takes whatever snap_l holds, so snap_valid is set
//     only at the second, once snap_ok shows a toggle has gone out;
//   r_snap (registers 6, 7 and 8..15, 76 flops): written at every such
//     edge, read on the bus only once snap_valid is set (they read 0 until
//     then, as they did when both were reset);
//   bundle_hk (23 flops): written at every toggle of req, read by clk_log
//     only after it has seen that toggle;
//   ovr_m1, ovr_f1, ovr_m2, ovr_f2, ovr_b, ovr_hb (clk_log, 20 flops):
//     written with ovr_en at every transfer, read only in the sequencer's
//     OVR state, which is entered only with ovr_en = 1, so after a transfer.
// Register reads are the same as with every flop reset.
//
// Ports
//   clk_hk, rst_hk_n      input   housekeeping clock and its reset
//   reg_we, reg_addr, reg_wdata  input  register bus (clk_hk)
//   reg_rdata[7:0]        output  read data (clk_hk flop)
//   lor, freq_cnt, freq_valid, freq_ok  input  clk_hk status (lock_detect)
//   clk, rst_n            input   clk_log and its reset
//   snap[79:0]            input   clk_log status {xoff, acal_lo, acal_hi, x, t_lsb, period, band,
//                                 per_code, set_code, status}
//   soft_rst .. ovr_hb    output  clk_log flops of the control bundle
module regs (
    input  wire        clk_hk,
    input  wire        rst_hk_n,
    input  wire        reg_we,
    input  wire  [3:0] reg_addr,
    input  wire  [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  wire        lor,
    input  wire  [5:0] freq_cnt,
    input  wire        freq_valid,
    input  wire        freq_ok,
    input  wire        clk,
    input  wire        rst_n,
    input  wire [79:0] snap,
    output logic       soft_rst,
    output logic       force_park,
    output logic       ovr_en,
    output logic [3:0] ovr_m1,
    output logic [3:0] ovr_f1,
    output logic [3:0] ovr_m2,
    output logic [3:0] ovr_f2,
    output logic [2:0] ovr_b,
    output logic       ovr_hb
);

    logic        req_meta, req_sync, ack;   // clk_log side of the crossing
    logic [79:0] snap_l;

    // ---- clk_hk side
    logic [7:0] r_ctrl, r_ovr_set, r_ovr_per, r_ovr_band;
    logic [7:0] r_snap [10];
    logic       req, ack_meta, ack_sync;
    logic       snap_ok;      // a toggle has gone out: the next acknowledge carries a snapshot
    logic       snap_valid;   // r_snap holds a snapshot
    logic [22:0] bundle_hk;
    logic       take;         // this edge sees the last toggle acknowledged
    assign take = (ack_sync == req);

    always_ff @(posedge clk_hk or negedge rst_hk_n) begin
        if (!rst_hk_n) begin
            r_ctrl     <= 8'd0;
            r_ovr_set  <= 8'd0;
            r_ovr_per  <= 8'd0;
            r_ovr_band <= 8'd0;
            req        <= 1'b0;
            ack_meta   <= 1'b0;
            ack_sync   <= 1'b0;
            snap_ok    <= 1'b0;
            snap_valid <= 1'b0;
            reg_rdata  <= 8'd0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
            if (reg_we) begin
                case (reg_addr)
                    4'd0: r_ctrl     <= reg_wdata;
                    4'd1: r_ovr_set  <= reg_wdata;
                    4'd2: r_ovr_per  <= reg_wdata;
                    4'd3: r_ovr_band <= reg_wdata;
                    default: ;
                endcase
            end
            if (take) begin
                req     <= ~req;
                snap_ok <= 1'b1;
                if (snap_ok) snap_valid <= 1'b1;
            end
            case (reg_addr)
                4'd0:  reg_rdata <= r_ctrl;
                4'd1:  reg_rdata <= r_ovr_set;
                4'd2:  reg_rdata <= r_ovr_per;
                4'd3:  reg_rdata <= r_ovr_band;
                4'd4:  reg_rdata <= {5'd0, freq_valid, freq_ok, lor};
                4'd5:  reg_rdata <= {2'd0, freq_cnt};
                4'd6:  reg_rdata <= snap_valid ? r_snap[8] : 8'd0;
                4'd7:  reg_rdata <= snap_valid ? r_snap[9] : 8'd0;
                4'd8:  reg_rdata <= snap_valid ? r_snap[0] : 8'd0;
                4'd9:  reg_rdata <= snap_valid ? r_snap[1] : 8'd0;
                4'd10: reg_rdata <= snap_valid ? r_snap[2] : 8'd0;
                4'd11: reg_rdata <= snap_valid ? r_snap[3] : 8'd0;
                4'd12: reg_rdata <= snap_valid ? r_snap[4] : 8'd0;
                4'd13: reg_rdata <= snap_valid ? r_snap[5] : 8'd0;
                4'd14: reg_rdata <= snap_valid ? r_snap[6] : 8'd0;
                4'd15: reg_rdata <= snap_valid ? r_snap[7] : 8'd0;
                default: reg_rdata <= 8'd0;
            endcase
        end
    end

    // the clk_hk data flops (no reset: see Resets above)
    always_ff @(posedge clk_hk) begin
        if (take) begin
            for (int i = 0; i < 10; i++) r_snap[i] <= snap_l[8*i +: 8];
            bundle_hk <= {r_ovr_band[3:0], r_ovr_per, r_ovr_set, r_ctrl[2:0]};
        end
    end

    // ---- clk_log side

    logic give;               // clk_log sees a toggle it has not acknowledged
    assign give = (req_sync != ack);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_meta     <= 1'b0;
            req_sync     <= 1'b0;
            ack          <= 1'b0;
            soft_rst     <= 1'b0;
            force_park   <= 1'b0;
            ovr_en       <= 1'b0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
            if (give) begin
                ack <= req_sync;
                {ovr_en, force_park, soft_rst} <= bundle_hk[2:0];
            end
        end
    end

    // the clk_log data flops (no reset: see Resets above)
    always_ff @(posedge clk) begin
        if (give) begin
            snap_l <= snap;
            {ovr_hb, ovr_b, ovr_m2, ovr_f2, ovr_m1, ovr_f1} <= bundle_hk[22:3];
        end
    end

endmodule

`default_nettype wire
