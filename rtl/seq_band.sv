`timescale 1ps/1ps
`default_nettype none

// seq_band: the sequencer's next state in START, BAND and HALF, the band
// search part of the cold start (sequencer.sv, its Order; band_search.sv
// keeps the codes and picks the band).
//
// Function (state codes in brackets, as the status register shows them)
//   [0] START  one edge after reset (band 0 is out from reset).
//   [1] BAND   period encode of every band, hb = 0: band k comes out at the
//              edge where cnt = k - 2 and its code (period_encode.code_now:
//              two synchroniser flops after the line has settled) is read
//              three edges later; band_search picks the band with the most
//              cells a period (8..15), band 7's code joining the choice as it
//              is read. None: cal_fail.
//   [2] HALF   the chosen band once more with hb = 1 (the variable delay cell
//              adds half a cell to the TDC clock): P1; the period in half
//              cells H = P0 + P1 (= floor(2 T / tau)).
//   The next state n is n_in (the present state with the one-edge strobes'
//   defaults and X's take, sequencer.sv) with the fields that this state's
//   edge writes; in any other state n = n_in (the sequencer takes n only in
//   these three).
//
// Timing. Combinational, from flops only (the state, band_search's choice,
// period_encode's code_now, a_start_h of the present flops): no detector
// sample enters, so the two copies of g_nx give the same n, and the
// sample's select after them is the only logic between the sample and the
// flops (decision D5 of docs/design.md).
//
// Ports
//   state, cnt, p0        input   present state, BAND / HALF counter, P0
//   code_now              input   period_encode's code of the band out now
//   bs_found, best_band, best_code  input  band_search's choice
//   a_start_h             input   a's start code from P0 and code_now (sequencer.sv)
//   n_in                  input   the next state before this state's edge
//   n                     output  the next state
module seq_band (
    input  wire  [3:0]   state,
    input  wire  [3:0]   cnt,
    input  wire  [4:0]   p0,
    input  wire  [4:0]   code_now,
    input  wire          bs_found,
    input  wire  [2:0]   best_band,
    input  wire  [4:0]   best_code,
    input  wire  [3:0]   a_start_h,
    input  seq_pkg::st_t n_in,
    output seq_pkg::st_t n
);
    import seq_pkg::*;

    always_comb begin : next
        n = n_in;
        case (state)
            S_START: begin
                // band 0 is out from reset; the sweep starts at once
                // (the TDC runs whatever the logic does; the first
                // read comes three edges later, when q_s is valid)
                n.strobe_en_d = 1'b0;
                n.pd_dsel     = 1'b0;
                n.pd_csel     = 1'b0;
                n.hb          = 1'b0;
                n.state       = S_BAND;
                n.cnt         = 4'd0;
                n.b           = 3'd1;
                n.x_ready     = 1'b0;
            end

            S_BAND: begin
                // band k comes out at the edge where cnt = k - 2 (band 0
                // before START's edge, band 1 at START's edge) and is
                // read three edges later, at cnt = k + 1; bands 0..6
                // are stored, band 7's code joins the choice as it is
                // read (bs_cand), at cnt = 8
                n.cnt = cnt + 4'd1;
                if (cnt < 4'd6) n.b = 3'(cnt + 4'd2);
                if (cnt >= 4'd1 && cnt <= 4'd7) begin
                    n.bs_wr   = 1'b1;
                    n.bs_band = 3'(cnt - 4'd1);
                    n.bs_code = code_now;
                end
                if (cnt == 4'd8) begin
                    if (!bs_found) begin
                        n.state    = S_FAIL;
                        n.cal_fail = 1'b1;
                    end else begin
                        n.state = S_HALF;
                        n.cnt   = 4'd0;
                        n.b     = best_band;
                        n.p0    = best_code;
                        n.hb    = 1'b1;
                    end
                end
            end

            S_HALF: begin
                n.cnt = cnt + 4'd1;
                if (cnt == 4'd2) begin
                    // edge s+3 after the change: code_now reads hb = 1
                    n.period_h = 6'(p0) + 6'(code_now);
                    n.hb       = 1'b0;
                    n.state    = S_ALIGN;
                    n.al_id    = AL_A;
                    n.pd_dsel  = 1'b0;
                    n.pd_csel  = 1'b0;
                    n.m2       = a_start_h;
                    n.f2       = 4'd8;
                    n.al_bit   = 2'd3;
                    n.al_r     = 4'd0;
                    n.al_w     = 4'd0;
                    n.al_lo    = 4'd0;
                    n.al_hi    = 4'd15;
                    n.al_votes = 3'd0;
                    n.al_retry = 4'd0;
                end
            end
            default: ;
        endcase
    end

endmodule

`default_nettype wire
