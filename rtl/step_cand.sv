`timescale 1ps/1ps
`default_nettype none

// step_cand: both candidates of one tracking step of a path's codes, each
// with its multiplexer timing rule, worked out ahead of the detector's
// sample, so that the sample only selects between them (sequencer.sv,
// TRACK; decision D5 of docs/design.md).
//
// Equation (one fine code up or down with the coarse carry, clamped)
//   up:   f < 15: (m, f + 1); f = 15, m < 15: (m + 1, 16 - c), a select
//         change; f = 15, m = 15: unchanged, clamped
//   down: f > 0:  (m, f - 1); f = 0,  m > 0:  (m - 1, c - 1), a select
//         change; f = 0,  m = 0:  unchanged, clamped
//   With A = m c + f the delay moves by one fine code either way:
//   (m + 1) c + 16 - c = m c + 16 = A + 1 from f = 15.
//   ok_up, ok_dn: mux_rule (OWN_EDGE = 1, the landing on the path's own
//   edge of the landing phase lph) for the change from m to each
//   candidate's coarse code.
//
// Combinational, from flops only (the codes, CPC, the synchronised TDC word
// and its period code): a full logic clock from the edge that set the codes.
//
// Parameters
//   LAND_CELLS   see mux_rule (OWN_EDGE = 1)
//
// Ports
//   m, f, c      input   coarse code, fine code, fine codes per cell (CPC)
//   q_s, p, s    input   synchronised TDC word, its period code and the start
//                        of its first run of ones (mux_rule)
//   lph          input   landing phase in force (mux_rule)
//   lph_pend     input   1: lph takes the other phase at this edge, so that
//                        the step lands in either: ok_up and ok_dn then ask
//                        the rule of both phases (a step that keeps it in
//                        one phase only waits an edge, for the new phase)
//   st_up, st_dn output  {m, f, coarse (a select change), clamped} of each step
//   ok_up, ok_dn output  1: that step keeps the multiplexer timing rule
module step_cand #(
    parameter int LAND_CELLS = 2
) (
    input  wire  [3:0]  m,
    input  wire  [3:0]  f,
    input  wire  [3:0]  c,
    input  wire  [15:0] q_s,
    input  wire  [4:0]  p,
    input  wire  [3:0]  s,
    input  wire         lph,
    input  wire         lph_pend,
    output logic [9:0]  st_up,
    output logic [9:0]  st_dn,
    output logic        ok_up,
    output logic        ok_dn
);

    function automatic logic [9:0] step_code(input logic [3:0] mi, input logic [3:0] fi,
                                             input logic up, input logic [3:0] ci);
        logic [3:0] mo, fo;
        logic       crs, clp;
        mo = mi; fo = fi; crs = 1'b0; clp = 1'b0;
        if (up) begin
            if (fi != 4'd15)       fo = fi + 4'd1;
            else if (mi != 4'd15) begin mo = mi + 4'd1; fo = 4'd0 - ci; crs = 1'b1; end
            else                   clp = 1'b1;
        end else begin
            if (fi != 4'd0)        fo = fi - 4'd1;
            else if (mi != 4'd0)  begin mo = mi - 4'd1; fo = ci - 4'd1; crs = 1'b1; end
            else                   clp = 1'b1;
        end
        return {mo, fo, crs, clp};
    endfunction
    // (16 - c is written 0 - c in 4 bits.)

    assign st_up = step_code(m, f, 1'b1, c);
    assign st_dn = step_code(m, f, 1'b0, c);

    // the rule in the phase in force and in the other one (lph_pend)
    logic ok_up_a, ok_dn_a, ok_up_b, ok_dn_b;
    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_up (
        .q_s (q_s), .c_old (m), .c_new (st_up[9:6]), .p (p), .s (s), .lph (lph), .ok (ok_up_a)
    );
    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_dn (
        .q_s (q_s), .c_old (m), .c_new (st_dn[9:6]), .p (p), .s (s), .lph (lph), .ok (ok_dn_a)
    );
    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_up_o (
        .q_s (q_s), .c_old (m), .c_new (st_up[9:6]), .p (p), .s (s), .lph (~lph), .ok (ok_up_b)
    );
    mux_rule #(.OWN_EDGE(1), .LAND_CELLS(LAND_CELLS)) u_rule_dn_o (
        .q_s (q_s), .c_old (m), .c_new (st_dn[9:6]), .p (p), .s (s), .lph (~lph), .ok (ok_dn_b)
    );
    assign ok_up = ok_up_a && (!lph_pend || ok_up_b);
    assign ok_dn = ok_dn_a && (!lph_pend || ok_dn_b);

endmodule

`default_nettype wire
