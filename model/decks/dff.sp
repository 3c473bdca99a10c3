* model bench, dff deck: the logic's clock to output, the kit's flip-flop DFFHQNx1_ASAP7_75t_R simulated at the corner
*
* Run by model/model_bench.tcl, which puts the kit's cell in place of the
* placeholder line below the device-under-test comment (blk::kit_cell: the cell's extracted netlist from
* $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp, the regular-threshold cells
* that the logic is synthesised to). It writes dff_wave.txt, whose edges
* blk::tcq (model/blockmeas.tcl) turns into the clock to output.
*
* parameters
* tper: the clock period; D toggles every cycle, half a period from the
* clock's rising edges, so that QN toggles at every rising edge of CLK
.param tper=400p
.param ncyc=5
* tup: the supply's power-up ramp; t0: the first clock rise, a power-up
* ramp and as long again after it
.param tup=100p
.param t0=200p
* sources
* the supply powers up from 0 V over tup (the transient starts from 0 V
* at every node, uic: no operating point, see the analysis section); the
* clock and the data with 12 ps edges behind 100 ohm (rscale), each
* through a logic_drv (a kit BUFx2's stages) into the cell, as a clock
* buffer and a flop of the logic drive them; each buffer's input with the
* wire of a local net
Vdd vdd 0 pwl(0 0 {tup} {vdd})
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} {t0} 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_in {100*rscale}
Vd d_src 0 pulse(0 {vdd} {t0+tper/2} 12p 12p {tper-12p} {2*tper})
Rd d_src d_in {100*rscale}
Xbuf_clk clk_in clk vdd vss logic_drv
Xbuf_d d_in d vdd vss logic_drv
Cw_clk_in clk_in vss {0.15f*wire_scale*cscale}
Cw_d_in d_in vss {0.15f*wire_scale*cscale}
* device under test
@KITCELL@
Xff vss vdd clk d qn DFFHQNx1_ASAP7_75t_R
* loads
* QN into a logic output's driver (logic_drv), as every output of the logic
* in the dll, and the wire of a local net
Xqn_load qn qn_out vdd vss logic_drv
Cw_qn qn vss {0.15f*wire_scale*cscale}
* analysis
* uic and a supply power-up in place of an operating point: at the cold
* end of tt_0p70V_25C and ss_0p665V_105C (-20 C) the kit's extracted cell
* has no operating point in ngspice (direct iteration, gmin and source
* stepping and the pseudo-transient fail with a singular matrix inside the
* cell, or the first iteration gives nan; docs/failures/model_dff_cold_op.md).
* From 0 V the flop powers up in an unknown state, the first clock rise at
* t0 writes D into it, and blk::tcq reads the median over every QN edge
* that follows a clock rise.
.option method=trap klu
.tran 1p {t0+ncyc*tper} uic
* measures
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(clk) v(qn)
.control
run
wrdata dff_wave.txt v(clk) v(qn)
echo dff deck end
.endc
.end
