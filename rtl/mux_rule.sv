`timescale 1ps/1ps
`default_nettype none

// mux_rule: the multiplexer timing rule for one select change (All-Digital
// Delay-Locked Loop/Pulsewidth-Control Loop With Adjustable Duty Cycles,
// Section II-D): a change of a multiplexer's code from c_old to c_new may
// land only while the old and the new tap stand at the same level.
//
// Function (combinational), OWN_EDGE = 0: the change lands a fixed time after
// the TDC's sampling instant (the logic's codes go straight to the
// multiplexer, as in the preset start's circuits)
//   q_s[k] is the synchronised TDC word: the level of tap t(k+1) at the TDC's
//   sampling instant. The change lands RULE_SHIFT cells' delay after that
//   instant; by then every edge has moved RULE_SHIFT taps on, so tap t(c+1)
//   shows at the landing what tap t(c+1-RULE_SHIFT) showed at sampling,
//   q_s[c - RULE_SHIFT]. For c < RULE_SHIFT that tap lies before the line,
//   which at the sampling instant has just taken the next input edge: high.
//   ok = 1 when c_old = c_new, or when both taps read the same level.
//
// OWN_EDGE = 1: the change lands on the multiplexer's own output edge
// (decision D1: a landing flop clocked by the multiplexer's rising output
// edge), LAND_CELLS cells' delay after the selected tap's rising edge.
//   At that instant tap t(c'+1) stands at the phase LAND_CELLS - (c' - c)
//   cells after its own rising edge; the TDC word shows the phase
//   P - (k + 1) cells at q_s[k] (P = period_code, cells a period), so the
//   old tap reads as q_s[k0] and the new one as q_s[k0 + (c_new - c_old)],
//   with k0 = P - 1 - LAND_CELLS, whatever c is. An index outside the word
//   is a level the word cannot show: the change waits. For P in 8..15 and
//   LAND_CELLS = 2 both indices lie inside the run of ones (T/2 .. T), so a
//   step of one is always allowed: the landing flop keeps the rule by
//   construction and this check guards against a word that shows a
//   transition there (a wrong period or a flop's bubble).
//
// Parameters
//   OWN_EDGE     0 or 1 (above)
//   RULE_SHIFT   OWN_EDGE = 0: cells between the sampling instant and the landing, 0..15
//   LAND_CELLS   OWN_EDGE = 1: cells between the tap's edge and the landing, 0..15
//
// Ports
//   q_s[15:0]    input   synchronised TDC word
//   c_old[3:0]   input   present code (binary)
//   c_new[3:0]   input   wanted code (binary)
//   p[4:0]       input   period code (OWN_EDGE = 1 only)
//   ok           output  1: the change keeps the rule
module mux_rule #(
    parameter int OWN_EDGE   = 0,
    parameter int RULE_SHIFT = 0,
    parameter int LAND_CELLS = 2
) (
    input  wire  [15:0] q_s,
    input  wire  [3:0]  c_old,
    input  wire  [3:0]  c_new,
    input  wire  [4:0]  p,
    output logic        ok
);

    generate
        if (RULE_SHIFT < 0 || RULE_SHIFT > 15) begin : g_bad
            $error("mux_rule: RULE_SHIFT must lie in 0..15, got %0d", RULE_SHIFT);
        end
        if (OWN_EDGE < 0 || OWN_EDGE > 1 || LAND_CELLS < 0 || LAND_CELLS > 15) begin : g_bad_own
            $error("mux_rule: OWN_EDGE must be 0 or 1 and LAND_CELLS lie in 0..15, got %0d, %0d",
                   OWN_EDGE, LAND_CELLS);
        end
    endgenerate

    // level of tap t(c+1) at the landing, from the word at sampling
    function automatic logic tap_at_landing(input logic [15:0] q, input logic [3:0] c);
        int idx;
        idx = int'(c) - RULE_SHIFT;
        return (idx < 0) ? 1'b1 : q[idx[3:0]];
    endfunction

    // OWN_EDGE = 1: the two indices into the word
    logic signed [6:0] k_old, k_new;
    assign k_old = 7'(signed'({2'b00, p})) - 7'sd1 - 7'(LAND_CELLS);
    assign k_new = k_old + 7'(signed'({3'b000, c_new})) - 7'(signed'({3'b000, c_old}));

    generate
        if (OWN_EDGE == 1) begin : g_own
            assign ok = (c_old == c_new) ||
                        (k_old >= 7'sd0 && k_old <= 7'sd15 && k_new >= 7'sd0 && k_new <= 7'sd15 &&
                         q_s[k_old[3:0]] == q_s[k_new[3:0]]);
        end else begin : g_log
            assign ok = (c_old == c_new) || (tap_at_landing(q_s, c_old) == tap_at_landing(q_s, c_new));
            wire unused_p = &{1'b0, p, k_new};
        end
    endgenerate

endmodule

`default_nettype wire
