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
// (decision D1: a landing flop clocked by the multiplexer's output edge of
// the landing phase lph), LAND_CELLS cells' delay after the selected tap's
// rising edge (lph = 0, in the high level) or falling edge (lph = 1, in the
// low level).
//   lph = 0: at that instant tap t(c'+1) stands at the phase LAND_CELLS -
//   (c' - c) cells after its own rising edge; the TDC word shows the phase
//   P - (k + 1) cells after a rising edge at q_s[k] (P = period_code, cells
//   a period; q_s[P - 1] is the last 1 of the first run of ones, the
//   rising edge's image, a phase of 0 to 1 cell after it), so the old tap
//   reads as q_s[k0] and the new one as q_s[k0 + (c_new - c_old)], with
//   k0 = P - 1 - LAND_CELLS, whatever c is.
//   lph = 1: the same count from the falling edge. Its image in the word is
//   the last 0 before the first run of ones, q_s[s - 1] (s = the index of
//   that run's first 1, period_encode's start_now): a phase of 0 to 1 cell
//   after the fall, as q_s[P - 1] is after the rise; the low level fills
//   q_s[0 .. s - 1] and each index lower is a cell later. So the old tap
//   reads as q_s[k0] and the new one as q_s[k0 + (c_new - c_old)] with
//   k0 = s - 1 - LAND_CELLS.
//   An index outside the word is a level the word cannot show: the change
//   waits. For P in 8..15 and LAND_CELLS = 2 both indices lie inside the
//   run of the landing's level while that level lasts 4 cells or more
//   (k0 + 1 and k0 - 1 three cells or less from the edge's image, both on
//   its side): in the high level P - 4 .. P - 2, in the low level s - 4 ..
//   s - 2, so a step of one is always allowed when lph picks the longer
//   phase, at least T / 2 >= 4 cells; the landing flop keeps the rule by
//   construction there, and this check guards against a word that shows a
//   transition there (a wrong period, a flop's bubble, or lph left in the
//   shorter phase inside lph_ctrl's hysteresis band, where a level under 4
//   cells makes a step down wait).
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
//   s[3:0]       input   index of the first 1 of the word's first run of ones
//                        (OWN_EDGE = 1 with lph = 1 only)
//   lph          input   landing phase in force (OWN_EDGE = 1 only)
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
    input  wire  [3:0]  s,
    input  wire         lph,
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

    // OWN_EDGE = 1: the two indices into the word, from the image of the
    // landing phase's edge (P for the rise, s for the fall)
    logic signed [6:0] k_old, k_new;
    logic        [4:0] e_img;
    assign e_img = lph ? {1'b0, s} : p;
    assign k_old = 7'(signed'({2'b00, e_img})) - 7'sd1 - 7'(LAND_CELLS);
    assign k_new = k_old + 7'(signed'({3'b000, c_new})) - 7'(signed'({3'b000, c_old}));

    generate
        if (OWN_EDGE == 1) begin : g_own
            assign ok = (c_old == c_new) ||
                        (k_old >= 7'sd0 && k_old <= 7'sd15 && k_new >= 7'sd0 && k_new <= 7'sd15 &&
                         q_s[k_old[3:0]] == q_s[k_new[3:0]]);
        end else begin : g_log
            assign ok = (c_old == c_new) || (tap_at_landing(q_s, c_old) == tap_at_landing(q_s, c_new));
            wire unused_p = &{1'b0, p, s, lph, k_new};
        end
    endgenerate

endmodule

`default_nettype wire
