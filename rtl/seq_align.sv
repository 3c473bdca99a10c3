`timescale 1ps/1ps
`default_nettype none

// seq_align: the sequencer's next state in ALIGN, the detector alignments
// a, c, b and d of the cold start with their coarse and window retries
// (sequencer.sv, its Order; d_start.sv gives CPC, T_lsb and d's start,
// calc_x.sv the set position X that follows d).
//
// Function (state code 3, as the status register shows it)
//   [3] ALIGN  phase-detector alignments, each a fine binary search on the
//              path's fine code: trial 8, then +-4, +-2, +-1 from the
//              detector's decisions (SAR), N_VOTE decisions a step (majority).
//              A code set at edge e lands after the fall of clk_log (D1); the
//              detector's output is sampled at each falling edge (D5), so
//              the first sample that sees the code is the one at fall
//              e + 1.5 and a step takes 1 + N_VOTE edges (the search takes
//              early_n at the next rise, where it only selects between the
//              two next states). A result of 15
//              (the path is short even at the top) steps the coarse code up,
//              a result of 0 steps it down, and the search runs again
//              (at most MAX_RETRY times, then cal_fail). Each result r means
//              that the crossing lies between codes r and r + 1; the
//              arithmetic below takes r + 1/2.
//        a) period path: pd_dsel = 0 (detector data = fine line 2),
//           pd_csel = 0 (detector clock = vdc of clk_rx, hb = 0): (m2, f2)
//           so that the period path equals one period. A = m2 * CPC + f2.
//        c) pd_dsel = 0, pd_csel = 1 (detector clock = fine line 1's output
//           from the next input edge, m1 = 0, f1 = 0): (m2, f2) so that fo2
//           of edge n meets fo1 of edge n+1. The multiplexer and fine-line
//           offsets of the two identical paths cancel: T = (m2c cells, f2c
//           codes) is the period, T_lsb = m2c * CPC + f2c in fine codes.
//        b) CPC, fine codes per coarse cell of the chosen band: the
//           alignment c repeated on the adjacent coarse code (m2c + 1 when
//           f2c is 8 or more, else m2c - 1); CPC = the difference of the two
//           fine codes. The neighbour is probed first at fine code 0 (or 15):
//           when it would saturate (a fine range under two cells leaves no
//           neighbour with both codes inside 0..15 for every target), the
//           target is moved instead: fine line 1 (the detector's clock path)
//           goes to s = 13 - f2c and the data path is aligned at m2c + 1;
//           CPC = f2c + s - f2. A saturated result: cal_fail; CPC outside
//           CPC_MIN..CPC_MAX: cal_fail.
//        d) insertion: pd_dsel = 1 (detector data = the strobe path fed back
//           from the latch through replicas of the park gate, enabled, and
//           the driver, then of the receiver and the constant delay cell:
//           circuits/strobe_fb.sp, decision D7), pd_csel = 0: the set path
//           (m1, f1) so that the strobe path from edge n meets edge n+1, or
//           edge n+2 where that crossing would lie under one cell (below),
//           B. A result of 0 at m1 = 0 moves to m1 = m2c - 1 (the crossing
//           with the next edge), of 15 at m1 = 15 to 15 - m2c, as a retry.
//        Start codes: a and c from H and a's per-band offset estimate
//        (A_OFF_Q, quarter cells), half a cell below the estimated crossing;
//        d from a's and c's results, CPC and D_OFF_Q, at the coarse code
//        that puts the estimated crossing nearest fine code 7.5. A wrong
//        estimate costs a coarse retry (8 logic clocks, 64 input cycles),
//        never a wrong result.
//   The next state n is n_in (the present state with the one-edge strobes'
//   defaults and X's take, sequencer.sv) with the fields that this edge of
//   ALIGN writes; the sequencer takes n only in ALIGN.
//
// Timing. Combinational, from flops only (the state, d_start's answers,
// the start codes, the frequency check's flops) and smp, a constant of each
// copy: the sequencer builds it twice (g_nx), for a detector sample of 0
// and of 1, and early_n selects between the two next states after them, so
// that the sample passes only that select before the flops (decision D5 of
// docs/design.md, The crossing of early). The decision of a bit, dec, is
// the majority of the votes with this copy's sample (al_dec0, al_dec1).
//
// Parameters (the sequencer's; see its header)
//   N_VOTE, MAX_RETRY, CPC_MIN, CPC_MAX
//   X_CYCLES    logic clocks from the edge that ends d to the edge that takes
//               X (calc_x: its pipeline's last stage)
//
// Ports
//   smp                   input   the detector sample that this copy assumes
//   al_dec0, al_dec1      input   the majority of the votes with a sample of 0, of 1
//   al_w, al_votes        input   edges since the trial code was set, votes so far
//   al_id, al_bit, al_r   input   alignment, SAR bit under trial, result so far
//   al_lo, al_hi          input   the search's window of results
//   al_retry              input   retries of this alignment
//   al_probe, nb_up       input   b's saturation probe is due; b's neighbour is m2c + 1
//   m1, m2                input   present coarse codes of the set and period paths
//   ma, fa, mc            input   a's result, c's coarse code
//   d_per                 input   d aligns with input edge n + 1 + d_per
//   cpc, t_lsb            input   CPC and T_lsb (d's checks)
//   s_shift               input   fine line 1's code that moves b's target up to 13
//   c_start               input   c's start code (sequencer.sv, starts)
//   ds_cm0, ds_cm1, ds_tl0, ds_tl1, ds_st0, ds_st1  input  d_start's CPC,
//                                 T_lsb and d's start {m1, d_per[0]} for b's
//                                 last decision 0 and 1
//   freq_ok_s, freq_bad_l input   the frequency check's verdict at d's end
//   n_in                  input   the next state before this edge of ALIGN
//   n                     output  the next state
module seq_align #(
    parameter int N_VOTE    = 1,
    parameter int CPC_MIN   = 3,
    parameter int CPC_MAX   = 15,
    parameter int MAX_RETRY = 8,
    parameter int X_CYCLES  = 1
) (
    input  wire          smp,
    input  wire          al_dec0,
    input  wire          al_dec1,
    input  wire  [3:0]   al_w,
    input  wire  [2:0]   al_votes,
    input  wire  [2:0]   al_id,
    input  wire  [1:0]   al_bit,
    input  wire  [3:0]   al_r,
    input  wire  [3:0]   al_lo,
    input  wire  [3:0]   al_hi,
    input  wire  [3:0]   al_retry,
    input  wire          al_probe,
    input  wire          nb_up,
    input  wire  [3:0]   m1,
    input  wire  [3:0]   m2,
    input  wire  [3:0]   ma,
    input  wire  [3:0]   fa,
    input  wire  [3:0]   mc,
    input  wire  [1:0]   d_per,
    input  wire  [3:0]   cpc,
    input  wire  [7:0]   t_lsb,
    input  wire  [3:0]   s_shift,
    input  wire  [3:0]   c_start,
    input  wire  [3:0]   ds_cm0,
    input  wire  [3:0]   ds_cm1,
    input  wire  [7:0]   ds_tl0,
    input  wire  [7:0]   ds_tl1,
    input  wire  [4:0]   ds_st0,
    input  wire  [4:0]   ds_st1,
    input  wire          freq_ok_s,
    input  wire          freq_bad_l,
    input  seq_pkg::st_t n_in,
    output seq_pkg::st_t n
);
    import seq_pkg::*;

    // the decision of this bit with this copy's sample
    logic dec;
    assign dec = smp ? al_dec1 : al_dec0;
    // d's start for each of b's results: its coarse code and d_per's low bit
    // (slices taken here, outside the process)
    logic [3:0] ds_m1_0, ds_m1_1;
    logic       ds_per0, ds_per1;
    assign ds_m1_0 = ds_st0[4:1];
    assign ds_m1_1 = ds_st1[4:1];
    assign ds_per0 = ds_st0[0];
    assign ds_per1 = ds_st1[0];

    always_comb begin : next
        logic [3:0] r_new, trial;
        logic       done, sat_up, sat_dn, win_end;
        logic [3:0] m_path;
        r_new = 4'd0; trial = 4'd0;
        done = 1'b0; sat_up = 1'b0; sat_dn = 1'b0; win_end = 1'b0;
        m_path = 4'd0;
        n = n_in;
        n.al_w = al_w + 4'd1;
        m_path = (al_id == AL_D) ? m1 : m2;
        if (al_w >= 4'd1 && al_w < 4'(N_VOTE)) begin
            // a vote that is not the last one
            n.al_votes = al_votes + 3'(smp);
        end else if (al_w == 4'(N_VOTE) && al_probe) begin
            // b's probe: the neighbour at fine code 0 (m2c + 1)
            // or 15 (m2c - 1) tells at once whether its search
            // would saturate
            n.al_votes = 3'd0;
            n.al_w     = 4'd0;
            n.al_probe = 1'b0;
            if (nb_up ? !dec : dec) begin
                if (mc == 4'd15) begin
                    n.state = S_FAIL; n.cal_fail = 1'b1;
                end else begin
                    n.al_id = AL_B2;
                    n.m2    = mc + 4'd1;
                    n.f1    = s_shift;
                    n.f2    = 4'd8;
                end
            end else begin
                n.f2 = 4'd8;
            end
        end else if (al_w == 4'(N_VOTE)) begin
            // the last vote: decide this bit
            // (a sum, not an OR: a window's base may have
            // low bits; from base 0 the two are the same)
            r_new = dec ? (al_r + (4'd1 << al_bit)) : al_r;
            done  = (al_bit == 2'd0);
            n.al_votes = 3'd0;
            n.al_w     = 4'd0;
            if (!done) begin
                trial = r_new + (4'd1 << (al_bit - 2'd1));
                n.al_r   = r_new;
                n.al_bit = al_bit - 2'd1;
                if (al_id == AL_D) n.f1 = trial;
                else               n.f2 = trial;
            end else begin
                sat_up = (r_new == 4'd15);
                sat_dn = (r_new == 4'd0);
                // a window's end that is not a code's end
                win_end = (r_new == al_hi && al_hi != 4'd15)
                       || (r_new == al_lo && al_lo != 4'd0);
                if (al_id == AL_D) n.f1 = r_new;
                else               n.f2 = r_new;
                n.al_r   = 4'd0;
                n.al_bit = 2'd3;
                n.al_lo  = 4'd0;
                n.al_hi  = 4'd15;
                if (win_end) begin
                    // the crossing may lie outside the window:
                    // the whole search at the same coarse code
                    if (al_retry == 4'(MAX_RETRY)) begin
                        n.state    = S_FAIL;
                        n.cal_fail = 1'b1;
                    end else begin
                        n.al_retry = al_retry + 4'd1;
                        if (al_id == AL_D) n.f1 = 4'd8;
                        else               n.f2 = 4'd8;
                    end
                end else if ((sat_up || sat_dn) && (al_id == AL_A || al_id == AL_C || al_id == AL_D)) begin
                    // coarse retry; d at a coarse end moves by a
                    // period (mc cells) to the crossing with the
                    // next or the previous input edge
                    if (al_retry == 4'(MAX_RETRY)
                        || (al_id != AL_D && sat_up && m_path == 4'd15)
                        || (al_id != AL_D && sat_dn && m_path == 4'd0)
                        || (al_id == AL_D && sat_up && m1 == 4'd15 && d_per == 2'd0)
                        || (al_id == AL_D && sat_dn && m1 == 4'd0 && d_per == 2'd3)) begin
                        n.state    = S_FAIL;
                        n.cal_fail = 1'b1;
                    end else begin
                        n.al_retry = al_retry + 4'd1;
                        if (al_id == AL_D) begin
                            if (sat_up && m1 == 4'd15) begin
                                n.m1 = 4'd15 - mc; n.d_per = d_per - 2'd1;
                            end else if (sat_dn && m1 == 4'd0) begin
                                n.m1 = mc - 4'd1;  n.d_per = d_per + 2'd1;
                            end else begin
                                n.m1 = sat_up ? m1 + 4'd1 : m1 - 4'd1;
                            end
                            n.f1 = 4'd8;
                        end else begin
                            n.m2 = sat_up ? m2 + 4'd1 : m2 - 4'd1;
                            n.f2 = 4'd8;
                        end
                    end
                end else begin
                    n.al_retry = 4'd0;
                    case (al_id)
                        AL_A: begin
                            n.ma = m2; n.fa = r_new;
                            // next: c
                            n.al_id   = AL_C;
                            n.pd_csel = 1'b1;
                            n.m1      = 4'd0;
                            n.f1      = 4'd0;
                            n.m2      = c_start;
                            n.f2      = 4'd8;
                        end
                        AL_C: begin
                            n.mc = m2; n.fc = r_new;
                            if (r_new >= 4'd8 && m2 != 4'd15) begin
                                n.al_id = AL_B1; n.m2 = m2 + 4'd1; n.f2 = 4'd0;
                                n.nb_up = 1'b1; n.al_probe = 1'b1;
                            end else if (r_new < 4'd8 && m2 != 4'd0) begin
                                n.al_id = AL_B1; n.m2 = m2 - 4'd1; n.f2 = 4'd15;
                                n.nb_up = 1'b0; n.al_probe = 1'b1;
                            end else if (m2 != 4'd15) begin
                                n.al_id = AL_B2; n.m2 = m2 + 4'd1; n.f2 = 4'd8;
                                n.f1    = (r_new < 4'd13) ? 4'd13 - r_new : 4'd0;
                            end else begin
                                n.state = S_FAIL; n.cal_fail = 1'b1;
                            end
                        end
                        AL_B1, AL_B2: begin
                            // (b's neighbour was probed: its 0 or 15 is a result)
                            if (al_id == AL_B2 && (r_new == 4'd15 || r_new == 4'd0)) begin
                                n.state = S_FAIL; n.cal_fail = 1'b1;
                            end else begin
                                // CPC, T_lsb and d's start from
                                // d_start, for this result
                                n.cpc      = dec ? ds_cm1 : ds_cm0;
                                n.t_lsb    = dec ? ds_tl1 : ds_tl0;
                                // next: d, from the measured CPC
                                n.al_id    = AL_D;
                                n.pd_dsel  = 1'b1;
                                n.pd_csel  = 1'b0;
                                n.m2       = ma;
                                n.f2       = fa;
                                n.m1       = dec ? ds_m1_1 : ds_m1_0;
                                n.d_per    = {1'b0, dec ? ds_per1 : ds_per0};
                                n.f1       = 4'd8;
                            end
                        end
                        default: begin
                            // AL_D: B found, f1 holds its fine
                            // code; X (calc_x, for this
                            // decision: x_sel) follows
                            // X_CYCLES edges on
                            n.pd_dsel = 1'b0;
                            n.pd_csel = 1'b0;
                            if (cpc < 4'(CPC_MIN) || (CPC_MAX < 15 && cpc > 4'(CPC_MAX)) || t_lsb == 8'd0) begin
                                n.state    = S_FAIL;
                                n.cal_fail = 1'b1;
                            end else begin
                                n.x_cnt   = 2'(X_CYCLES);
                                n.x_sel   = dec;
                                n.x_ready = 1'b0;
                                n.m2      = ma;
                                n.f2      = fa;
                                // the period path starts from a; a fine code
                                // within 2 of an end moves a cell inwards, so
                                // that a drift of a few codes needs no coarse
                                // step (tracking settles on the moved codes)
                                if (fa < 4'd2 && ma != 4'd0 && 5'(fa) + 5'(cpc) <= 5'd15) begin
                                    n.m2 = ma - 4'd1; n.f2 = fa + cpc;
                                end else if (fa > 4'd13 && ma != 4'd15 && fa >= cpc) begin
                                    n.m2 = ma + 4'd1; n.f2 = fa - cpc;
                                end
                                n.frq_n = 8'd0;
                                if (freq_ok_s) begin
                                    n.state    = S_TRACK;
                                    n.lock_clr = 1'b1;
                                end else if (freq_bad_l) begin
                                    n.state    = S_FAIL;
                                    n.cal_fail = 1'b1;
                                end else begin
                                    n.state = S_FREQ;
                                end
                            end
                        end
                    endcase
                end
            end
        end
    end

endmodule

`default_nettype wire
