* dll: the whole Loquart IP, every analog block in transistors, the logic
* through d_cosim and a transistor driver on every logic output (set edge and
* reset edge from one tap).
*
* Ports
*   clk_in   input   forwarded clock, 3.0 to 5.0 GHz
*   clk_hk   input   100 MHz housekeeping clock (loss of reference, frequency
*                    check, register block)
*   rst_n    input   active-low reset of the divider and the logic
*   strobe   output  the strobe, a quarter cycle after clk_in, on vddo
*   locked lor cal_fail  output  the logic's flags (lock, loss of reference,
*                    calibration failure), 0 to vdd
*   reg_we reg_addr0..3 reg_wdata0..7  input  register bus of the logic (clk_hk)
*   reg_rdata0..7    output  register read data (clk_hk)
*   vdd      supply  core supply (every block but the output driver)
*   vddo     supply  output driver supply, same voltage, kept apart so that
*                    the core's power is measured without the driver
*   vss      supply  ground
*
* Signal flow (blocks.md, Signal flow)
*   clk_in -> rx -> clk_rx -> coarse_line (cdc and 16 cells) -> t1..t16
*   clk_rx -> vdc -> ck_tdc -> tdc (16 saff) -> q0..q15 -> logic
*   t1..t16 -> mux16 #1 (code m1, landed on its own output edge) ->
*              fine_line #1 (code f1 through fine_land, landed for each of
*              the line's two loaded nodes on that node's own edge by mux
*              1's landing decision, fen) -> fo1
*              fo1 rising  -> pulse_gen -> set_p   -> sr_latch s
*              fo1 falling -> inverter -> pulse_gen -> reset_p -> sr_latch r
*   sr_latch q (held low while rst_n is low) -> park_gate -> out_drv -> strobe
*   t1..t16 -> mux16 #2 (code m2, landed likewise) -> fine_line #2 (code f2
*              through fine_land) -> fo2 (the period path) -> data pd_sel ->
*              saff phase detector d, clocked by ck_tdc through the clock
*              pd_sel: early
*   clk_rx -> tspc_div8 -> clk_log (the logic clock)
*
* The period path (mux 2, fine line 2) closes a whole period: the phase
* detector compares its edge from input edge n with input edge n+1 as the
* TDC sees it (through vdc, matched to cdc), so the logic tracks the fine
* code until line(m2) + t_mux + t_fine(f2) equals T, the same reference the
* TDC's period code has. The set path (mux 1, fine line 1) runs DK cells
* and DF fine codes from the period path, which the period code and the
* insertion delay fix (docs/design.md, which edges the phase detector
* compares).
*
* Strobe path and the insertion alignment (docs/design.md, D3 and D7):
*   sr_latch q (strobe_q) -> park_gate (en = strobe_en, clr = lor) ->
*              strobe_g -> out_drv -> strobe
*   strobe_q -> strobe_fb (replicas of the park gate, enabled, out_drv, a
*              pin of the strobe's load, a receiver for the strobe's edge
*              and vdc with ck_tdc's load) -> fb_out
*   data select pd_sel (s = pd_dsel): a = fo2, b = fb_out, out = pd_d (dum
*              to vss) -> the phase detector's d
*   clock select pd_sel (s = pd_csel): a = ck_tdc, b = fo1, out = pd_clk
*              (dum tied to pd_clk: the d pin loads more than the clk pin)
*              -> the phase detector's clk
*   With pd_dsel = pd_csel = 0 the detector compares fo2 with ck_tdc, the
*   period path, each through one pd_sel on its input a; the two selects
*   take the same time into their pins for either input (pd_sel's
*   header), so their delays cancel in every alignment. The park gate's clr is the logic's lor (through lor's
*   driver): on loss of reference the latch may stand still high with no
*   falling edge to retime strobe_en on, and lor parks it at once (the
*   park gate's header); the logic has no other clear output.
*
* Loads of the two fine lines, kept equal (the set path runs DK cells and DF
* fine codes from the period path):
*   fo1: the set pulse_gen, the reset inverter (2n/2p) and the clock
*        select's input b (a NAND input, 2n + 2p);
*   fo2: fo2_dummy (a pulse_gen, a 2n/2p inverter and a pulse_gen, the copy
*        of fo1's edge circuits) and the data select's input a (the same
*        NAND input, 2n + 2p).
*   Each fine_land takes its landing clocks from its own fine line's loaded
*   nodes n1 and n2 (its n1 and n2 pins), the same on both lines.
*   Before the selects, fo2 drove the detector's d pin and fo1 carried
*   fo1_dummy (a saff on ck_tdc) for it; with the detector behind the
*   selects neither fine line drives a saff, so fo1_dummy is no longer in the
*   dll. The one difference left is the selects' state: with pd_csel = 0 the
*   NAND behind fo1 holds its output high, the one behind fo2 switches.
*   ck_tdc drives the 16 TDC flops' clock pins (96 fins) and the clock
*   select's input a (4 fins): 100 fins, against 108 with the detector's and
*   fo1_dummy's clock pins before; cdc, matched to vdc, carries a dummy of
*   the same 100 fins (nmos 50 + pmos 50: circuits/cdc.sp).
*   The latch's q (strobe_q) drives the park gate and strobe_fb's replica of
*   it, 8 fins each (16, against out_drv's 11 before the park gate).
*
* Logic outputs: every one of the logic's 61 outputs leaves its d_cosim
* bridge on a node NAME_l, which carries only the wire load and a driver's
* input, and reaches its net NAME through a transistor driver: logic_drv
* (the kit's BUFx2 sizes, 12 fins out) for the light nets, logic_drv_heavy
* (24n/24p out) for the band bits b0 b1 b2 (88, 141 and 247 fins of gate)
* and the landing phase lph (both mux16 and both fine_land).
* Loads and edges of each class are in the two drivers' headers; the
* drivers' instances are generated with the logic's instance (below).
*
* The devices of this level: the reset inverter Nrst (nfin=1 each: it
* drives one nmos gate of the latch, and moves only at reset), and inv_reset
* (nfin=2 each, 4 fins of gate on fo1; it drives one pulse_gen input, 6 fins:
* 1n+1p of the delay chain and 2n+2p of its nand, plus its wire): it turns fo1's falling edge into the rising edge that
* pulse_gen answers, so the reset edge comes from the falling edge at the
* same tap and the strobe follows the input duty (milestone 1). In milestone
* 4 the reset edge comes from fine line 2's rising edge at 3T/4 and this
* inverter goes. And the gate pairs Nld_* (nfin=2 each, the D input of a kit
* DFF) on every node that only the logic reads: clk_hk, the register bus,
* the TDC's outputs q0..q15 and the detector's output early (the logic's
* adc_bridge loads nothing, so these pairs are the load that a flop of the
* logic puts on them).
*
* The logic subcircuit loquart_logic is generated by make rtl into
* build/rtl/loquart_logic.sp (the compiled loquart_ctrl and its bridges), and
* its instance line with the output drivers into build/rtl/loquart_logic_inst.sp,
* included below: both from rtl/bitmap.tcl by scripts/gen_logic_sp.tcl, every
* logic input on the net of its own name, every output on NAME_l and its
* driver from NAME_l to NAME.
.include $ROOT/build/rtl/loquart_logic.sp
.include $ROOT/circuits/coarse_line.sp
.include $ROOT/circuits/tdc.sp
.include $ROOT/circuits/tap_dummy.sp
.include $ROOT/circuits/strobe_fb.sp
.include $ROOT/circuits/fo2_dummy.sp
.include $ROOT/circuits/mux16.sp
.include $ROOT/circuits/mux16_land.sp
.include $ROOT/circuits/mux16_path.sp

.subckt dll clk_in clk_hk rst_n strobe locked lor cal_fail
+ reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ vdd vddo vss
* receiver
xrx clk_in clk_rx vdd vss rx
* coarse line with its constant delay cell, and the TDC clock
xline clk_rx t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ b0 b1 b2 vdd vss coarse_line
xvdc clk_rx ck_tdc hb b0 b1 b2 vdd vss vdc
xtdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ck_tdc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss tdc
* the last tap carries a next cell's load, as every other tap does
xtap_dummy t16 en15 b0 b1 b2 vdd vss tap_dummy
* set path: mux 1 and fine line 1; the select lands on mux 1's own output
* edge while clk_log is low, and the fine code on fine line 1's next rising
* edge by the same decision (mux 1's fen; its frc holds both open in reset
* or while mux 1's output stands still): the code for the loads on fine
* line 1's node n1 lands on n1's rise, that for the loads on n2 on n2's fall
* (docs/design.md, D1 and D2); both multiplexers and both fine landings
* take the logic's landing phase lph (through its logic_drv_heavy): low,
* the codes land on the rise, high on the fall, so that a code lands in the
* input's longer phase (docs/design.md, Landing on the longer phase, and
* The landing phase from the TDC word)
xmux1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ m1_0 m1_1 m1_2 m1_3 clk_log lph rst_n mo1 fen1 frc1 vdd vss mux16
xland1 f1_0 f1_1 f1_2 f1_3 fo1_n1 fo1_n2 fen1 frc1 lph f1l_n1_0 f1l_n1_1 f1l_n1_2 f1l_n1_3
+ f1l_n2_0 f1l_n2_1 f1l_n2_2 f1l_n2_3 vdd vss fine_land
xfine1 mo1 fo1 f1l_n1_0 f1l_n1_1 f1l_n1_2 f1l_n1_3 f1l_n2_0 f1l_n2_1 f1l_n2_2 f1l_n2_3
+ fo1_n1 fo1_n2 vdd vss fine_line
* period path: mux 2 and fine line 2, into the phase detector
xmux2 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ m2_0 m2_1 m2_2 m2_3 clk_log lph rst_n mo2 fen2 frc2 vdd vss mux16
xland2 f2_0 f2_1 f2_2 f2_3 fo2_n1 fo2_n2 fen2 frc2 lph f2l_n1_0 f2l_n1_1 f2l_n1_2 f2l_n1_3
+ f2l_n2_0 f2l_n2_1 f2l_n2_2 f2l_n2_3 vdd vss fine_land
xfine2 mo2 fo2 f2l_n1_0 f2l_n1_1 f2l_n1_2 f2l_n1_3 f2l_n2_0 f2l_n2_1 f2l_n2_2 f2l_n2_3
+ fo2_n1 fo2_n2 vdd vss fine_line
* the phase detector behind its data and clock selects (docs/design.md, D3)
xpdsel_d fo2 fb_out pd_dsel pd_d vss vdd vss pd_sel
xpdsel_c ck_tdc fo1 pd_csel pd_clk pd_clk vdd vss pd_sel
xpd pd_d pd_clk early early_b vdd vss saff
* both fine lines drive the same: fo2 also carries the set and reset edge
* circuits' load (fo1 carries the clock select's input as fo2 the data
* select's)
xfo2_dummy fo2 vdd vss fo2_dummy
* edges: set from fo1 rising, reset from fo1 falling
xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
xpg_reset fo1_b reset_p vdd vss pulse_gen
* the latch is held reset (strobe low) while rst_n is low: rst = not(rst_n)
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Cw_rst rst vss {0.15f*wire_scale*cscale}
xsr set_p reset_p rst strobe_q strobe_qb vdd vss sr_latch
* the park gate between latch and driver (docs/design.md, D7), and the
* strobe's feedback for the insertion alignment from the latch's q
xpark strobe_q strobe_en lor strobe_g vdd vss park_gate
xdrv strobe_g strobe vddo vss out_drv
xfb strobe_q fb_out vdd vss strobe_fb
* logic clock
xdiv clk_rx rst_n clk_log vdd vss tspc_div8
* the logic's clock-tree input on clk_log (the logic's adc_bridge loads
* nothing): the root buffer's input pin, 2.342 fF, and the tree's input net,
* 4.894 fF of extracted wire (7.236 fF in all, the larger of rise and fall
* at the TT Liberty): the flow bench's clk_log_pin_ff and clk_log_wire_ff,
* `make flow FLOW_CORES=2` (flow/config.mk, the SDC with its derate) on
* commit 2a8d666's logic (7.724, 6.642 and 7.041 fF on the logic of commits
* 2d86c61, 7b4e15b and a8f9a3c); the wire part scales as the other wires do; the
* divider's benches (benches/div.sp, model/decks/div.sp) carry the same
Cld_clk_log clk_log vss {2.342f + 4.894f*wire_scale*cscale}
* inputs that only the logic reads: each carries a flop's input load (an
* nfin=2 gate pair, the D input of a kit DFF) and the wire load of a local net
* (the logic's adc_bridge loads nothing); q0..q15 and early have their wire
* from the saff that drives them
Nld_q0_n vss q0 vss vss nmos_lvt l=20n nfin=2
Nld_q0_p vdd q0 vdd vdd pmos_lvt l=20n nfin=2
Nld_q1_n vss q1 vss vss nmos_lvt l=20n nfin=2
Nld_q1_p vdd q1 vdd vdd pmos_lvt l=20n nfin=2
Nld_q2_n vss q2 vss vss nmos_lvt l=20n nfin=2
Nld_q2_p vdd q2 vdd vdd pmos_lvt l=20n nfin=2
Nld_q3_n vss q3 vss vss nmos_lvt l=20n nfin=2
Nld_q3_p vdd q3 vdd vdd pmos_lvt l=20n nfin=2
Nld_q4_n vss q4 vss vss nmos_lvt l=20n nfin=2
Nld_q4_p vdd q4 vdd vdd pmos_lvt l=20n nfin=2
Nld_q5_n vss q5 vss vss nmos_lvt l=20n nfin=2
Nld_q5_p vdd q5 vdd vdd pmos_lvt l=20n nfin=2
Nld_q6_n vss q6 vss vss nmos_lvt l=20n nfin=2
Nld_q6_p vdd q6 vdd vdd pmos_lvt l=20n nfin=2
Nld_q7_n vss q7 vss vss nmos_lvt l=20n nfin=2
Nld_q7_p vdd q7 vdd vdd pmos_lvt l=20n nfin=2
Nld_q8_n vss q8 vss vss nmos_lvt l=20n nfin=2
Nld_q8_p vdd q8 vdd vdd pmos_lvt l=20n nfin=2
Nld_q9_n vss q9 vss vss nmos_lvt l=20n nfin=2
Nld_q9_p vdd q9 vdd vdd pmos_lvt l=20n nfin=2
Nld_q10_n vss q10 vss vss nmos_lvt l=20n nfin=2
Nld_q10_p vdd q10 vdd vdd pmos_lvt l=20n nfin=2
Nld_q11_n vss q11 vss vss nmos_lvt l=20n nfin=2
Nld_q11_p vdd q11 vdd vdd pmos_lvt l=20n nfin=2
Nld_q12_n vss q12 vss vss nmos_lvt l=20n nfin=2
Nld_q12_p vdd q12 vdd vdd pmos_lvt l=20n nfin=2
Nld_q13_n vss q13 vss vss nmos_lvt l=20n nfin=2
Nld_q13_p vdd q13 vdd vdd pmos_lvt l=20n nfin=2
Nld_q14_n vss q14 vss vss nmos_lvt l=20n nfin=2
Nld_q14_p vdd q14 vdd vdd pmos_lvt l=20n nfin=2
Nld_q15_n vss q15 vss vss nmos_lvt l=20n nfin=2
Nld_q15_p vdd q15 vdd vdd pmos_lvt l=20n nfin=2
Nld_early_n vss early vss vss nmos_lvt l=20n nfin=2
Nld_early_p vdd early vdd vdd pmos_lvt l=20n nfin=2
Nld_clk_hk_n vss clk_hk vss vss nmos_lvt l=20n nfin=2
Nld_clk_hk_p vdd clk_hk vdd vdd pmos_lvt l=20n nfin=2
Cw_clk_hk clk_hk vss {0.15f*wire_scale*cscale}
Nld_reg_we_n vss reg_we vss vss nmos_lvt l=20n nfin=2
Nld_reg_we_p vdd reg_we vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_we reg_we vss {0.15f*wire_scale*cscale}
Nld_reg_addr0_n vss reg_addr0 vss vss nmos_lvt l=20n nfin=2
Nld_reg_addr0_p vdd reg_addr0 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_addr0 reg_addr0 vss {0.15f*wire_scale*cscale}
Nld_reg_addr1_n vss reg_addr1 vss vss nmos_lvt l=20n nfin=2
Nld_reg_addr1_p vdd reg_addr1 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_addr1 reg_addr1 vss {0.15f*wire_scale*cscale}
Nld_reg_addr2_n vss reg_addr2 vss vss nmos_lvt l=20n nfin=2
Nld_reg_addr2_p vdd reg_addr2 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_addr2 reg_addr2 vss {0.15f*wire_scale*cscale}
Nld_reg_addr3_n vss reg_addr3 vss vss nmos_lvt l=20n nfin=2
Nld_reg_addr3_p vdd reg_addr3 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_addr3 reg_addr3 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata0_n vss reg_wdata0 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata0_p vdd reg_wdata0 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata0 reg_wdata0 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata1_n vss reg_wdata1 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata1_p vdd reg_wdata1 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata1 reg_wdata1 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata2_n vss reg_wdata2 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata2_p vdd reg_wdata2 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata2 reg_wdata2 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata3_n vss reg_wdata3 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata3_p vdd reg_wdata3 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata3 reg_wdata3 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata4_n vss reg_wdata4 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata4_p vdd reg_wdata4 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata4 reg_wdata4 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata5_n vss reg_wdata5 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata5_p vdd reg_wdata5 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata5 reg_wdata5 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata6_n vss reg_wdata6 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata6_p vdd reg_wdata6 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata6 reg_wdata6 vss {0.15f*wire_scale*cscale}
Nld_reg_wdata7_n vss reg_wdata7 vss vss nmos_lvt l=20n nfin=2
Nld_reg_wdata7_p vdd reg_wdata7 vdd vdd pmos_lvt l=20n nfin=2
Cw_reg_wdata7 reg_wdata7 vss {0.15f*wire_scale*cscale}
* logic and its output drivers (generated from rtl/bitmap.tcl)
.include $ROOT/build/rtl/loquart_logic_inst.sp
* Every block carries the wire load of the nets it drives; fo1_b, driven
* here, carries its own above.
.ends dll
