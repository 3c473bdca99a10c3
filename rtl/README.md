# Loquart logic (rtl/)

The logic of the DLL in synthesisable SystemVerilog: one module a file,
`default_nettype none`, `timescale 1ps/1ps`, asynchronous active-low reset
with a synchroniser per clock domain on every flop of state (the data flops
that are never read before they are written have none: docs/design.md, Data
flops without reset), no delays and no initial blocks. It runs
inside ngspice through the XSPICE d_cosim code model with Icarus Verilog
(simulation = "ivlng"), and in Icarus around the analog model of
tests/cases/analog_model.sv (the logic bench).

| File | Module | Function |
|---|---|---|
| loquart_ctrl.sv | loquart_ctrl | Top: vector ports for d_cosim; cold start (START_PRESET = 0, shipped) or preset start (START_PRESET = 1, the transistor loop bench's build) |
| sequencer.sv | sequencer | Cold start: band sweep, half-cell pass, detector alignments a, c, b, d, set position, tracking with the set path following decimated, loss-of-reference relock, overrides: the state machine (its flops, the clear, override and loss-of-reference branches, X's take, FREQ, FAIL and the override's walk); each concern's next state in a unit below, built twice (g_nx, for a detector sample of 0 and of 1) |
| seq_pkg.sv | seq_pkg (package) | The sequencer's state codes, alignments and st_t, the struct of every register its state machine writes |
| seq_band.sv | seq_band | The sequencer's next state in START, BAND and HALF: the band sweep and the half-cell pass (combinational) |
| seq_align.sv | seq_align | The sequencer's next state in ALIGN: the SAR searches of alignments a, c, b (with its saturation probe) and d, their coarse and window retries, CPC, T_lsb and d's start taken from d_start, the end of d (combinational) |
| seq_track.sv | seq_track | The sequencer's next state in TRACK: the period path's bang-bang update with its coarse steps under the rule, the set path's take of the follower's step (combinational) |
| calc_x.sv | calc_x | The set position X from d's result, c's result and CPC, for both results of d's last bit, in a pipeline of registered stages (one logic clock each) from a copy of the result before that bit, taken where that bit's trial is set; the sequencer takes X one edge after d ends, three logic clocks after the copy (its equation, widths and stages in its header) |
| d_start.sv | d_start | CPC, T_lsb and d's start code for both results of b's last bit, in a pipeline of registered stages (one logic clock each) whose copy is taken where b decides its second-last bit, two logic clocks before the last (its equation, widths and stages in its header) |
| step_cand.sv | step_cand | Both candidates of a tracking step of a path (one fine code up or down with the coarse carry) and their multiplexer rules, worked out before the detector's sample selects |
| rst_tree.sv | rst_tree | clk_log's reset synchroniser (two flops), its release fanned out over N parallel flops, one a group of flops |
| set_follower.sv | set_follower | The set path follower of tracking: a running sum of the last 16 period-path codes against the same sum at the first lock, scaled by nt + d_per + 1/4, stepping the set path by one code with a hysteresis of a whole code; a pipeline, deciding from codes three updates old (its equation in its header) |
| band_search.sv | band_search | The band whose 16 cells span the period with the most cells (8..15), by measured codes: a running best updated at each band's write, so the sweep's last edge compares only the best, the code written there and band 7's |
| period_encode.sv | period_encode | Two-flop synchroniser of the TDC word; period code = end of the first run of ones after a median bubble filter (0 where the low phase before it is too short for a 40..60% duty), the start of that run, and the filtered word for lph_ctrl |
| fine_ctrl.sv | fine_ctrl | Preset start: bang-bang tracking from presets, coarse steps under the rule (milestone 1's logic) |
| mux_rule.sv | mux_rule | The multiplexer timing rule for one select change, landing at a fixed time after the TDC's sampling (preset start) or on the path's own edge of the landing phase lph, LAND_CELLS cells after the selected tap's rise (lph = 0) or fall (lph = 1) (cold start, decision D1) |
| lph_ctrl.sv | lph_ctrl | The landing phase lph: the input's longer phase from the TDC word's first whole runs of ones and zeros (h, l), taken after 4 consecutive words agree and only at a clk_log rise without a code change; reset 0 (the rise landing); its hysteresis in its header |
| lock_detect.sv | lock_detect | Lock flag (clk_log); loss of reference from a Gray counter of clk_log sampled on both edges of clk_hk; the frequency check, clk_log cycles counted between housekeeping edges (a clk_hk toggle), its verdict in clk_log |
| gray_counter.sv | gray_counter | 4-bit Gray counter of clk_log |
| regs.sv | regs | Register block on clk_hk with a request/acknowledge crossing to clk_log |
| rst_sync.sv | rst_sync | Reset synchroniser (asynchronous assert, release on the domain's own edge) |
| bitmap.tcl | | The d_cosim node lists: the one source of the pin order (scripts/gen_logic_sp.tcl, model/gen_beh.tcl) |

The order of the cold start, the rules (band choice, below range, set
position, first-order following of the set path, loss of reference) and every
parameter are in the header of sequencer.sv (the band sweep's, the
alignments' and tracking's detail in the headers of seq_band.sv, seq_align.sv
and seq_track.sv; the follower's equation, window and hysteresis in the header
of set_follower.sv); the lock and loss-of-reference
rules, with the Gray counter's count bound, in the header of lock_detect.sv.

## Clocks, resets, crossings

- clk_log (the input clock / 8, TSPC divider) and clk_hk (100 MHz). rst_n is
  asynchronous; each domain gets an asynchronous assert and a release on its
  own edge (2 flops): rst_sync for clk_hk, rst_tree for clk_log, whose
  second flop is ten flops in parallel, one for each group of flops (the
  state machine, the follower, the falling-edge flops on early, calc_x and
  d_start, band_search and the rule's copy of the TDC word, period_encode
  and lph_ctrl, lock_detect, the Gray counter and lor flops, regs, strobe_en's clear), so
  that no one net drives every reset pin (RST_STAGES = 0 on clk_log for the
  loop bench's preset build: the divider shares rst_n, so clk_log has no edge
  until after the release).
- Codes and flags leave from clk_log flops that change at its rising edge
  (decision D1; lph only at an edge at which no code changes); m1 and m2 leave Gray-coded (g = m ^ (m >> 1), decision D2)
  from flops of their own, coded before the flop. The phase detector's output
  is sampled at clk_log's falling edge (decision D5, early_n) and, for
  tracking, again at the next falling edge (early_s), so that a metastable
  sample has a whole logic clock to resolve before anything but that flop
  sees it; the alignments' searches take early_n at the next rise, where it
  only selects between two next states worked out ahead (docs/design.md,
  The crossing of early). The TDC word comes through two flops.
- clk_log to clk_hk: the Gray counter, through two synchronisers of two
  flops, one on each edge of clk_hk (lock_detect); the frequency verdict's
  freq_done through two clk_hk flops, with the count and the verdict as
  bundled data (still since freq_done rose), for registers 4 and 5; the
  register snapshot of regs.
- clk_hk to clk_log: lor, a clk_hk flop, through one synchroniser of two
  flops in the top (lor_meta, lor_l), read by the sequencer and by
  lock_detect, where it restarts the frequency check (one synchroniser, so
  that the two never see lor change at different clk_log edges); the
  housekeeping toggle, one bit through two flops, whose changes time the
  frequency check; the register controls through the request/acknowledge
  crossing of regs (bundled data, held still from the request until the
  acknowledge).
- strobe_en (cold start) has an asynchronous clear from lor while clk_log is
  stopped (strobe_clr_n = rst_log_n & ~(lor & ~restarted) in loquart_ctrl):
  the one unsynchronised path from clk_hk into clk_log. It asserts only
  while clk_log is stopped (no edge to synchronise to) and releases on
  restarted, a clk_log flop; a reset-like path, not timed (sta/loquart.sdc's
  crossing list does not name it yet). lor's three flops into clk_log
  (lor_meta, lor_l, restarted) are reset while lor_hd, lor one clk_hk cycle
  later, is 0, so that restarted is 0 at every rise of lor even when the
  reference stopped again before they saw lor fall (a second reset path
  from clk_hk, not timed either).

## Register map (8-bit registers on clk_hk)

Write: reg_we = 1 at a clk_hk rising edge with reg_addr and reg_wdata. Read:
reg_rdata is the addressed register, a clk_hk flop (one hk cycle after the
address). Registers 6, 7 and 8..15 are a snapshot of clk_log flops, renewed by each
transfer of the crossing (a few cycles of each clock); while clk_log is
stopped they keep the last snapshot.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | ctrl | RW | [0] soft_rst (holds the clk_log logic in reset; clearing it starts a new calibration; hold it at 1 for at least five clk_hk cycles; a shorter pulse can be lost and then starts no calibration), [1] force_park (strobe parked low), [2] ovr_en (codes from registers 1..3, each path walked there in tracking's steps under the multiplexer rule; no tracking; clearing it parks the strobe and starts a new calibration) |
| 1 | ovr_set | RW | [7:4] m1, [3:0] f1 (binary) |
| 2 | ovr_per | RW | [7:4] m2, [3:0] f2 (binary) |
| 3 | ovr_band | RW | [2:0] b, [3] hb |
| 4 | hk_stat | RO | [0] lor, [1] freq_ok (the frequency check's verdict: in range), [2] freq_valid (a verdict is given, and lor = 0) |
| 5 | freq | RO | [5:0] clk_log cycles the verdict counted (FREQ_MIN at a pass, the window's count at a fail) |
| 6 | trk_acal_lo | RO | bits 7..0 of 8 A_cal, half the set path follower's first-lock sum of 16 A, rounded down (register 15) |
| 7 | trk_xoff | RO | e = X_now - X_cal, the follower's steps since the first lock (two's complement) |
| 8 | status | RO | [0] locked, [1] clamp, [2] cal_fail, [3] strobe_en, [7:4] state (seq_pkg.sv: 0 START, 1 BAND, 2 HALF, 3 ALIGN, 5 FREQ, 6 TRACK, 7 FAIL, 8 OVR) |
| 9 | set_code | RO | [7:4] m1, [3:0] f1 (binary) |
| 10 | per_code | RO | [7:4] m2, [3:0] f2 (binary) |
| 11 | band | RO | [2:0] b, [3] hb, [7:4] CPC |
| 12 | period | RO | [5:0] period code in half cells, [7:6] nt (the periods in the set path follower's drift factor, nt + d_per of rtl/sequencer.sv) |
| 13 | t_lsb | RO | period in fine codes (m2c * CPC + f2c) |
| 14 | x_code | RO | set position X in fine codes |
| 15 | trk_acal_hi | RO | [2:0] bits 10..8 of 8 A_cal (register 6; rtl/set_follower.sv), [3] the first-lock sum is taken |

Other addresses read 0. The preset start uses force_park only; its status
register shows state 6.

## Ports and bit map for d_cosim

The Icarus shim of d_cosim carries one 32-bit word per port (a port wider than
32 bits gives wrong bits, docs/failures/cosim_port_width.md), so loquart_ctrl
has two input and four output vectors, none wider than 32 bits (out_vec 21). The shim takes
the ports in declaration order, each vector MSB first. rtl/bitmap.tcl lists the
node names in that order; scripts/gen_logic_sp.tcl writes from it both the
subcircuit build/rtl/loquart_logic.sp and the instance line
build/rtl/loquart_logic_inst.sp that circuits/dll.sp includes: every input
port on the net of its own name, every output bridge on a node NAME_l, and
from each NAME_l a transistor driver of the net's class (logic_drv, or
logic_drv_heavy for the band bits and lph) to the net NAME.

Inputs (33 positions): in_vec[19:0] = {clk_log, rst_n, early, clk_hk, q[15:0]}
(positions 0..19: clk_log, rst_n, early, clk_hk, q15 .. q0), then
reg_vec[12:0] = {reg_we, reg_addr[3:0], reg_wdata[7:0]} (positions 20..32:
reg_we, reg_addr3 .. reg_addr0, reg_wdata7 .. reg_wdata0).

Outputs (61 positions):

| Vector | Positions | Nodes, MSB first |
|---|---|---|
| out_vec[20:0] | 0..20 | lph b2 b1 b0 hb m1_3 m1_2 m1_1 m1_0 f1_3 f1_2 f1_1 f1_0 m2_3 m2_2 m2_1 m2_0 f2_3 f2_2 f2_1 f2_0 (m1, m2 Gray) |
| en_vec[15:0] | 21..36 | en15 .. en0 |
| stat_vec[15:0] | 37..52 | strobe_en locked lor cal_fail pd_dsel pd_csel rule_wait pc4 pc3 pc2 pc1 pc0 cs3 cs2 cs1 cs0 |
| rd_vec[7:0] | 53..60 | reg_rdata7 .. reg_rdata0 |

pc is the period code (period_encode), cs the count of applied coarse steps of
the period path (saturating at 15). The dll subcircuit has the flags locked,
lor, cal_fail and the register bus (reg_we, reg_addr0..3, reg_wdata0..7,
reg_rdata0..7) as pins. lph is the landing phase of both multiplexers
(mux16) and both fine landings (fine_land): 0 the rise of the multiplexer's
output, 1 its fall. pd_dsel and pd_csel drive the detector's data and
clock selects (circuits/pd_sel.sp in circuits/dll.sp), strobe_en the park
gate, and lor also the park gate's clr.

## Parameters

Module defaults are the shipped values (the cold start). make rtl builds the
loop bench's preset start with these make variables of mk/rtl.mk (iverilog -P):

| Parameter | make rtl | Meaning |
|---|---|---|
| START_PRESET | 1 | 0: cold start (shipped), 1: preset start, 2: track preset (the agree bench's build: TRACK from the state a model cold start reached, with M1_PRESET, F1_PRESET, NT_PRESET), 3: insertion preset (the loop bench's build, make insert-rtl: the insertion alignment d from the state a model cold start had just before it, with MC_PRESET, FC_PRESET, PH_PRESET, DPER_PRESET, the expected result F1_PRESET, and d searching its last DBITS bits) |
| M2_PRESET, F_PRESET | 5, 15 | reset codes of the period path (one fine step short of an overflow) |
| DK, DF | -1, -2 | set path's cells and fine codes from the period path |
| CPC | 5 | fine codes per cell of the preset start |
| BAND, HB | 1, 1 | preset band and half-cell bit |
| EARLY_STAGES | 0 | flops on early before use (preset start) |
| RULE_SHIFT | 3 | cells from the TDC's sampling to a select change landing (preset start) |
| RST_STAGES | 0 | clk_log reset synchroniser (shipped 2) |
| LOGIC_PROCESS (make only) | tt | process of the co-simulation's clock-to-output (scripts/logic_tcq.tcl) |

The cold start's parameters (N_VOTE, A_OFF_Q, D_OFF_Q, OUT_CODES, PD_OFF_8,
CPC_MIN, CPC_MAX, MAX_RETRY, FREQ_TMO, LAND_CELLS, MIN_CELLS, LOCK_WIN, LOR_K,
FREQ_WIN, FREQ_MIN, FREQ_MAX) are listed with their reasons in the headers of
sequencer.sv and lock_detect.sv; each has a range check at elaboration, and
FREQ_WIN, FREQ_MIN and FREQ_MAX are checked against the range (2.8 GHz can
never reach FREQ_MIN in the window, 3.0 GHz always does, 5.0 GHz stays
within FREQ_MAX; lock_detect's FREQ_HI_WIN = 2 is the upper check's
window). loquart_ctrl sets LOCK_WIN = 5 (lock_detect's own default is 3):
tracking's loop delay of three updates makes runs of four updates in one
direction in the logic bench's model
(docs/failures/logic_lock_window_early_stage.md). FREQ_TMO (sequencer, 64
logic clocks): the FREQ state fails the calibration when the frequency
check has not answered in that time (clk_hk absent; tests/cases/freq_tmo_tb.sv,
in make rtl-test: FREQ at logic clock 49 of a 4.0 GHz start at tt, cal_fail
64 logic clocks later, the strobe parked throughout).

## Build and test (from the project root)

    make rtl          # build/rtl/loquart_ctrl.vvp (preset start), loquart_logic.sp, loquart_logic_inst.sp
    make rtl-test     # tests/cases/ctrl_tb.sv, ctrl_preset_tb.sv (preset start), track_preset_tb.sv, insert_preset_tb.sv, freq_tmo_tb.sv, noreset_tb.sv (the flops without reset), strobe_clr_tb.sv (the park after a short restart); last lines "NAME: N passed, M failed"
    make logic-bench  # the logic bench, shipped parameters: failures = N, cases = N
    make reset-bench  # the reset test, shipped parameters: unknown_outputs = N
    make logic-mutations  # the logic bench on each mutant tests/faults/logic_*.patch: caught or survived
    make lint         # verilator --lint-only -Wall and yosys read_slang + proc, shipped parameters

## Use in ngspice

    .model lg_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/loquart_ctrl.vvp"] delay={tcq}

- sim_args is a path relative to the directory ngspice runs in (the generated
  file holds the absolute path). A missing file only prints "Unable to open
  input file." and the run goes on to its end with exit code 0: a deck must
  check its log for that line.
- delay is the clock-to-output delay of every output (default 1 ns; minimum
  1 ps): the subcircuit parameter tcq, the kit's flip-flop figure at
  LOGIC_PROCESS (scripts/logic_tcq.tcl: 51 ps at tt, 71 ps at ss, 38 ps at ff).
  The deck headers do not name the process, so a run at another corner keeps
  the figure of the process the file was generated for.
- Inputs come through adc_bridge with in_low = in_high (vdd/2): with
  in_low < in_high a clock passes through the unknown state and a posedge
  fires twice. Every bridge delay is set (the default is 1 ns). The
  adc_bridge adds up to one time step of jitter.
- At the start of the run d_cosim drives every input to 0, which resets the
  logic (rst_n falls from unknown to 0); the reset values appear at t = tcq.
