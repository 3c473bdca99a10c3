# Loquart logic (rtl/)

The logic that acts during the transistor loop run, in synthesisable
SystemVerilog (one module a file, asynchronous active-low reset rst_n, no
delays, no initial blocks). It runs inside ngspice through the XSPICE d_cosim
code model with Icarus Verilog (simulation = "ivlng").

| File | Module | Function |
|---|---|---|
| loquart_ctrl.sv | loquart_ctrl | Top: preset codes (b, hb, en, strobe_en), vector ports for d_cosim |
| fine_ctrl.sv | fine_ctrl | Bang-bang fine tracking; coarse step on fine overflow or underflow, applied only under the multiplexer timing rule; rule_wait, coarse_steps, locked |
| period_read.sv | period_read | Two-flop synchroniser of the TDC word q, period_code |

## Behaviour

- One update per rising edge of clk_log (the input clock divided by 8).
- early = 1 (the period path's edge came before the input edge): f + 1;
  early = 0: f - 1. f is the period path's fine code (f2). The set path
  runs DK cells and DF fine codes from it: with p = f + DF, (m1, f1) =
  (m2 + DK, p), or (m2 + DK + 1, p - CPC) when p > 15, or
  (m2 + DK - 1, p + CPC) when p < 0.
- Fine overflow (f = 15, early = 1): m2 + 1, m1 + 1, f = 16 - CPC.
  Underflow (f = 0, early = 0): m2 - 1, m1 - 1, f = CPC - 1. This keeps the
  total delay moving by one fine step when CPC fine steps make one coarse cell.
- Clamp: m2 and m1 stay inside 0..15 (m2 inside max(0, -DK) .. min(15, 15 - DK));
  at a clamp f holds at its limit. No flag is raised for a clamp.
- Multiplexer timing rule (All-Digital Delay-Locked Loop/Pulsewidth-Control
  Loop With Adjustable Duty Cycles, Section II-D): an update that changes a
  multiplexer's select from m to m' (a coarse step of both, or the set
  path's carry) is applied only when the old and the new tap stand at the
  same level when the change lands. q_s is the synchronised TDC word (q[k]:
  level of tap t(k+1) at the TDC's sampling instant); the change lands
  RULE_SHIFT cells later, when tap t(c+1) shows what tap t(c+1-RULE_SHIFT)
  showed at sampling, so the rule reads q_s[m - RULE_SHIFT] == q_s[m' -
  RULE_SHIFT] (taps before the line read high). Otherwise the update waits
  (the codes hold; it is tried again at each update) and rule_wait is set.
  rule_wait is sticky until reset.
- Latency: early passes through EARLY_STAGES flops (0, 1 or 2; the module
  default 1, the loop's preset 0). With 0 the update at edge n uses early at
  edge n: a loop delay of one update. With 1, the update at edge n uses early
  as sampled at edge n-1, which reflects the codes applied after edge n-2:
  the loop delay is two updates. The first update
  after reset is at edge EARLY_STAGES + 1. q passes through two flops;
  coarse steps wait (without rule_wait) until the synchronised word holds a
  sample taken after reset (after edge 2). period_code follows q_s by one edge
  (first valid after edge 3).
- locked = 1 when the last 4 updates had no coarse activity (no applied,
  held or clamped coarse step) and f differs by at most 1 from its value 4
  updates earlier; recomputed at every update.
- lor = 0 and cal_fail = 0 (reserved); strobe_en = 1 from reset on.
- clk_hk and the register bus (reg_we, reg_addr, reg_wdata) are reserved
  inputs, read by nothing yet (gathered in the signal unused_reserved).
- Reset: rst_n is not synchronised in the logic. The TSPC divider that makes
  clk_log shares rst_n, so clk_log has no edge until at least one input cycle
  after rst_n rises.

## Parameters (make variables of mk/rtl.mk, passed with iverilog -P)

| Parameter | mk/rtl.mk value (the loop's presets) | Meaning |
|---|---|---|
| M2_PRESET | 7 | reset value of m2 (m2 + DK must lie in 0..15) |
| F_PRESET | 14 | reset value of f |
| DK | -1 | m1 - m2 before the fine carry, signed, -15..15 |
| CPC | 6 | fine codes per coarse cell, 1..16 |
| BAND | 1 | band b[2:0] of the coarse line |
| HB | 1 | half-cell bit |
| EN_MASK | 16'hffff | line enables en[15:0] (not a make variable) |
| EARLY_STAGES | 0 | flops on early before use, 0, 1 or 2 (module default 1) |
| RULE_SHIFT | 3 | cells between the TDC's sampling and a select change landing (module default 0) |
| DF | -2 | set path's fine offset from the period path, |DF| <= CPC |

## Ports and bit map for d_cosim

The Icarus shim of d_cosim carries one 32-bit word per port: a port wider
than 32 bits gives wrong bits (seen here: a 40-bit echo module returned
bit 3 on bit 35). So loquart_ctrl has two input and three output vectors,
none wider than 32 bits. The shim takes the ports in declaration order, and
each vector MSB first: the d_cosim input node list is in_vec[19] .. in_vec[0]
then reg_vec[12] .. reg_vec[0]; the output list is out_vec[19] .. out_vec[0],
en_vec[15] .. en_vec[0], stat_vec[13] .. stat_vec[0].

### Inputs (33 positions)

| port bit | position in the d_cosim node list | signal | analog node |
|---|---|---|---|
| in_vec[19] | 0 | clk_log | clk_log |
| in_vec[18] | 1 | rst_n | rst_n |
| in_vec[17] | 2 | early | early |
| in_vec[16] | 3 | clk_hk | clk_hk |
| in_vec[15] | 4 | q[15] | q15 |
| in_vec[14] | 5 | q[14] | q14 |
| in_vec[13] | 6 | q[13] | q13 |
| in_vec[12] | 7 | q[12] | q12 |
| in_vec[11] | 8 | q[11] | q11 |
| in_vec[10] | 9 | q[10] | q10 |
| in_vec[9] | 10 | q[9] | q9 |
| in_vec[8] | 11 | q[8] | q8 |
| in_vec[7] | 12 | q[7] | q7 |
| in_vec[6] | 13 | q[6] | q6 |
| in_vec[5] | 14 | q[5] | q5 |
| in_vec[4] | 15 | q[4] | q4 |
| in_vec[3] | 16 | q[3] | q3 |
| in_vec[2] | 17 | q[2] | q2 |
| in_vec[1] | 18 | q[1] | q1 |
| in_vec[0] | 19 | q[0] | q0 |
| reg_vec[12] | 20 | reg_we | vss (tied low) |
| reg_vec[11] | 21 | reg_addr[3] | vss (tied low) |
| reg_vec[10] | 22 | reg_addr[2] | vss (tied low) |
| reg_vec[9] | 23 | reg_addr[1] | vss (tied low) |
| reg_vec[8] | 24 | reg_addr[0] | vss (tied low) |
| reg_vec[7] | 25 | reg_wdata[7] | vss (tied low) |
| reg_vec[6] | 26 | reg_wdata[6] | vss (tied low) |
| reg_vec[5] | 27 | reg_wdata[5] | vss (tied low) |
| reg_vec[4] | 28 | reg_wdata[4] | vss (tied low) |
| reg_vec[3] | 29 | reg_wdata[3] | vss (tied low) |
| reg_vec[2] | 30 | reg_wdata[2] | vss (tied low) |
| reg_vec[1] | 31 | reg_wdata[1] | vss (tied low) |
| reg_vec[0] | 32 | reg_wdata[0] | vss (tied low) |

### Outputs (50 positions)

| port bit | position in the d_cosim node list | signal | analog node |
|---|---|---|---|
| out_vec[19] | 0 | b[2] | b2 |
| out_vec[18] | 1 | b[1] | b1 |
| out_vec[17] | 2 | b[0] | b0 |
| out_vec[16] | 3 | hb | hb |
| out_vec[15] | 4 | m1[3] | m1_3 |
| out_vec[14] | 5 | m1[2] | m1_2 |
| out_vec[13] | 6 | m1[1] | m1_1 |
| out_vec[12] | 7 | m1[0] | m1_0 |
| out_vec[11] | 8 | f1[3] | f1_3 |
| out_vec[10] | 9 | f1[2] | f1_2 |
| out_vec[9] | 10 | f1[1] | f1_1 |
| out_vec[8] | 11 | f1[0] | f1_0 |
| out_vec[7] | 12 | m2[3] | m2_3 |
| out_vec[6] | 13 | m2[2] | m2_2 |
| out_vec[5] | 14 | m2[1] | m2_1 |
| out_vec[4] | 15 | m2[0] | m2_0 |
| out_vec[3] | 16 | f2[3] | f2_3 |
| out_vec[2] | 17 | f2[2] | f2_2 |
| out_vec[1] | 18 | f2[1] | f2_1 |
| out_vec[0] | 19 | f2[0] | f2_0 |
| en_vec[15] | 20 | en[15] | en15 |
| en_vec[14] | 21 | en[14] | en14 |
| en_vec[13] | 22 | en[13] | en13 |
| en_vec[12] | 23 | en[12] | en12 |
| en_vec[11] | 24 | en[11] | en11 |
| en_vec[10] | 25 | en[10] | en10 |
| en_vec[9] | 26 | en[9] | en9 |
| en_vec[8] | 27 | en[8] | en8 |
| en_vec[7] | 28 | en[7] | en7 |
| en_vec[6] | 29 | en[6] | en6 |
| en_vec[5] | 30 | en[5] | en5 |
| en_vec[4] | 31 | en[4] | en4 |
| en_vec[3] | 32 | en[3] | en3 |
| en_vec[2] | 33 | en[2] | en2 |
| en_vec[1] | 34 | en[1] | en1 |
| en_vec[0] | 35 | en[0] | en0 |
| stat_vec[13] | 36 | strobe_en | strobe_en |
| stat_vec[12] | 37 | locked | locked |
| stat_vec[11] | 38 | lor | lor |
| stat_vec[10] | 39 | cal_fail | cal_fail |
| stat_vec[9] | 40 | rule_wait | rule_wait |
| stat_vec[8] | 41 | period_code[4] | pc4 |
| stat_vec[7] | 42 | period_code[3] | pc3 |
| stat_vec[6] | 43 | period_code[2] | pc2 |
| stat_vec[5] | 44 | period_code[1] | pc1 |
| stat_vec[4] | 45 | period_code[0] | pc0 |
| stat_vec[3] | 46 | coarse_steps[3] | cs3 |
| stat_vec[2] | 47 | coarse_steps[2] | cs2 |
| stat_vec[1] | 48 | coarse_steps[1] | cs1 |
| stat_vec[0] | 49 | coarse_steps[0] | cs0 |

## Build and test (from the project root)

    make rtl        # build/rtl/loquart_ctrl.vvp, e.g. make rtl M2_PRESET=8 F_PRESET=3
    make rtl-test   # tests/cases/ctrl_tb.sv and ctrl_preset_tb.sv in Icarus; last lines "NAME: N passed, M failed"
    make lint       # verilator --lint-only -Wall

## Use in ngspice

    .model lg_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/loquart_ctrl.vvp"] delay={logic_tcq}

- sim_args is a path relative to the directory ngspice runs in. A missing
  file only prints "Unable to open input file." and the run goes on to its
  end with exit code 0: a deck must check its log for that line.
- delay is the clock-to-output delay of every output (default 1 ns; minimum
  1 ps).
- Inputs come through adc_bridge with in_low = in_high (vdd/2): with
  in_low < in_high a clock passes through the unknown state and a posedge
  fires twice. Every bridge delay is set (the default is 1 ns). The
  adc_bridge adds up to one time step of jitter.
- At the start of the run d_cosim drives every input to 0, which resets the
  logic (rst_n falls from unknown to 0); the reset values appear at t = delay.
