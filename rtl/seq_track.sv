`timescale 1ps/1ps
`default_nettype none

// seq_track: the sequencer's next state in TRACK, the tracking: the period
// path's bang-bang update with its coarse steps, and the set path's take of
// the follower's step (sequencer.sv, its Order; step_cand.sv gives both
// candidates of each path's step and their rules, set_follower.sv the
// follower).
//
// Function (state code 6, as the status register shows it)
//   [6] TRACK  strobe_en = 1 once X is in the set path; pd_dsel = 0,
//              pd_csel = 0. One bang-bang update of the period path a clk
//              edge: early (through early_p and early_s: the last rise and
//              the fall after it)
//              = 1: A + 1, else A - 1, on the fine code; at f2 = 15 going up
//              a coarse step (m2 + 1, f2 = 16 - CPC), at f2 = 0 going down
//              (m2 - 1, f2 = CPC - 1), so the delay moves by one fine code;
//              a select change only when the multiplexer timing rule allows
//              (mux_rule in its landing-on-own-edge form), else it waits
//              (rule_wait). Coarse codes clamp at 0 and 15 (clamp flag), never
//              wrap. Both candidates and their rules are worked out from
//              the flops (step_cand, with the TDC word one edge old), and
//              early_s selects. The update at edge e uses early_s, taken at
//              fall e - 0.5 from early_p of rise e - 1, which saw the code
//              set at e - 2: a loop delay of two updates (three with
//              early_n and a second falling-edge flop, before; docs/design.md,
//              The crossing of early), a limit cycle over three codes in six
//              updates in the logic bench's model.
//              The set path follows decimated. X = B - 3 T / 4 + nt T with
//              B = (1 + d_per) T - (insertion) (d_per = 1 where d aligned
//              with edge n+2) moves by (n + 1/4) dT, n = nt + d_per; A moves
//              by dT / lsb. A uniform drift of every delay by (1 + k) moves A
//              by -k T / lsb and X by -(n + 1/4) k T / lsb (the offsets are in
//              fine codes and scale with the lsb): in both cases
//              dX = (n + 1/4) dA, the first-order rule. The set path
//              follower (set_follower.sv, u_follower; its equation, window
//              and hysteresis in its header) keeps the running sum S of the
//              last 16 A and the same sum S_cal taken at the first lock
//              (after 16 updates of tracking, locked), and e = X_now - X_cal;
//              it asks for a step of X_now by one code when
//              (4 n + 1) (S - S_cal) / 64 - e leaves the band -1 .. 1, a
//              hysteresis of a whole code: the sum spans two limit cycles of
//              eight updates, so the dither does not reach the strobe. The
//              set path's fine code carries into m1 like the period path's
//              (16 - CPC up, CPC - 1 down), under the rule, clamped at the
//              ends. The follower decides from A three updates old (its
//              pipeline) and x_code and e saturate. The loop delay is not
//              cut below the two updates of landing and sampling: the code set
//              at edge e lands only after clk_log's fall e + 0.5 (decision
//              D1: a code has been stable for half a logic clock when it
//              lands: on the multiplexer's first rising edge after a fall
//              of its output taken with clk_log low, the new code on the edge
//              after that), so its first decision comes one to three input
//              cycles after that fall (the period path is a period long),
//              and the next edge that can sample it is the rise e + 1. That
//              rise races the detector's output (decision D5: it moves a few
//              ps from the edge), but both decisions it may take, the one of
//              the input cycle before the rise and the one of the rise's
//              own, were made on the new code, and only early_p takes it, so
//              no two flops can disagree. Landing in the high phase would
//              need the landing circuits' enable changed and gives up the
//              half clock of settling (the logic's clock-to-output is up to
//              77 ps at SS).
//   The next state n is n_in (the present state with the one-edge strobes'
//   defaults and X's take, sequencer.sv) with the fields that this edge of
//   TRACK writes; the sequencer takes n only in TRACK.
//
// Timing. Combinational, from flops only (the codes' candidates of
// step_cand, the follower's request, the present flops) and smp, a constant
// of each copy: the sequencer builds it twice (g_nx), for early_s of 0 and
// of 1, and early_s selects between the two next states after them, so that
// the sample passes only that select before the flops (decision D5 of
// docs/design.md). The candidates' fields are sliced in continuous assigns,
// outside the process.
//
// Ports
//   smp                   input   the detector sample that this copy assumes (early_s)
//   lor_l, was_lor        input   lor through two clk flops, and its value an edge before
//   per_up, per_dn        input   the period path's step candidates {m, f, coarse, clamped}
//   per_ok_up, per_ok_dn  input   1: that step keeps the multiplexer timing rule
//   coarse_steps          input   applied coarse steps of the period path
//   set_want, set_up      input   the follower asks for a step of the set path, up
//   x_ready               input   X is in the set path's codes
//   st_set, rule_set_ok   input   the set path's candidate in the follower's
//                                 direction and its rule
//   x_code                input   X in fine codes
//   n_in                  input   the next state before this edge of TRACK
//   n                     output  the next state
module seq_track (
    input  wire          smp,
    input  wire          lor_l,
    input  wire          was_lor,
    input  wire  [9:0]   per_up,
    input  wire  [9:0]   per_dn,
    input  wire          per_ok_up,
    input  wire          per_ok_dn,
    input  wire  [3:0]   coarse_steps,
    input  wire          set_want,
    input  wire          set_up,
    input  wire          x_ready,
    input  wire  [9:0]   st_set,
    input  wire          rule_set_ok,
    input  wire  [7:0]   x_code,
    input  seq_pkg::st_t n_in,
    output seq_pkg::st_t n
);
    // the strobe's release: x_ready of n_in (X may be taken at this edge)
    logic x_ready_n;
    assign x_ready_n = n_in.x_ready;
    // the period path's step that the sample selects, its fields and flags
    logic [9:0] st_p;
    logic [3:0] p_m, p_f;
    logic       ok_p, crs_p, clp_p, held_p;
    assign st_p   = smp ? per_up : per_dn;
    assign ok_p   = smp ? per_ok_up : per_ok_dn;
    assign p_m    = st_p[9:6];
    assign p_f    = st_p[5:2];
    assign crs_p  = st_p[1];
    assign clp_p  = st_p[0];
    assign held_p = crs_p && !ok_p;
    // the set path's step's fields and flags
    logic [3:0] s_m, s_f;
    logic       s_crs, s_clp;
    assign s_m   = st_set[9:6];
    assign s_f   = st_set[5:2];
    assign s_crs = st_set[1];
    assign s_clp = st_set[0];

    always_comb begin : next
        n = n_in;
        // the strobe is released once X is in the set path
        n.strobe_en_d = x_ready_n;
        if (lor_l && !was_lor) n.lock_clr = 1'b1;
        // period path: the sample (early_s) selects the step (st_p and its
        // flags above)
        if (!held_p) begin
            n.m2 = p_m;
            n.f2 = p_f;
            if (crs_p && coarse_steps != 4'd15) n.coarse_steps = coarse_steps + 4'd1;
        end
        if (held_p) n.rule_wait = 1'b1;
        if (clp_p)  n.clamp     = 1'b1;
        n.upd        = 1'b1;
        n.upd_up     = smp;
        n.upd_coarse = crs_p || clp_p || held_p;
        // set path: the follower's step (u_follower counts
        // it in x_off through set_stepped); x_code saturates
        if (set_want && x_ready) begin
            if (s_clp) begin
                n.clamp = 1'b1;
            end else if (s_crs && !rule_set_ok) begin
                n.rule_wait = 1'b1;
            end else begin
                n.m1 = s_m;
                n.f1 = s_f;
                if (set_up && x_code != 8'd255) n.x_code = x_code + 8'd1;
                if (!set_up && x_code != 8'd0)  n.x_code = x_code - 8'd1;
            end
        end
    end

endmodule

`default_nettype wire
