* model bench, strobe deck: the strobe path from fine line 1's output to the pin and to the feedback path's output, at fine codes 0, 8 and 15, with the dll's loads
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes strobe_wave.txt, whose
* edges blk::strobe_delays (model/blockmeas.tcl) turns into delays, on each
* of the last three cycles.
*
* parameters
* tper: input period (2.5 GHz: the fine code steps in the low phase after
* fine line 1's fall and before the next edge enters it); four cycles, fine
* line 1 at code 0, 0, 8 and 15; the latch is reset for the first 30 ps, and
* the park gate, whose enable is taken at the latch's falling edge, opens
* after the first: the figures come from cycles 2, 3 and 4
.param tper=400p
* sources
* the clock with 12 ps edges behind 100 ohm (rscale) into the receiver, whose
* output stands in for the multiplexer's (it drives fine line 1 as mux16
* does); a second receiver from an equal resistor stands in for vdc (the
* detector's clock); the fine code's bits 0..2 and 3 as
* levels with 10 ps edges through the logic's drivers (logic_drv) into the
* landing latches (transparent: frc at vdd, as a mux16 holds it in reset;
* fen at vss, as while clk_log is high); strobe_en (1) and lor (0) through
* logic_drv into the park gate, each driver's input node (the dll's bridge
* node NAME_l) with the wire of a local net; rst_n low for 30 ps, into the
* latch's reset inverter as in the dll
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
Rclk2 clk_src clk_pad2 {100*rscale}
Vf3 f3_src 0 pwl(0 0 {40p+1.9*tper} 0 {40p+1.9*tper+10p} {vdd})
Vf0 f0_src 0 pwl(0 0 {40p+2.9*tper} 0 {40p+2.9*tper+10p} {vdd})
Xdrv_f0 f0_src f0 vdd vss logic_drv
Xdrv_f3 f3_src f3 vdd vss logic_drv
Ven en_src 0 {vdd}
Xdrv_en en_src strobe_en vdd vss logic_drv
Cw_f0_src f0_src vss {0.15f*wire_scale*cscale}
Cw_f3_src f3_src vss {0.15f*wire_scale*cscale}
Cw_en_src en_src vss {0.15f*wire_scale*cscale}
Xdrv_lor vss lor vdd vss logic_drv
Vrst rst_n 0 pwl(0 0 30p 0 40p {vdd})
Xrx clk_pad mo1 vdd vss rx
Xrx2 clk_pad2 ck vdd vss rx
Xland1 f0 f0 f0 f3 fo1_n1 fo1_n2 vss vdd vss f1l_0 f1l_1 f1l_2 f1l_3 f1lb_0 f1lb_1 f1lb_2 f1lb_3 vdd vss fine_land
Xfl1 mo1 fo1 f1l_0 f1l_1 f1l_2 f1l_3 f1lb_0 f1lb_1 f1lb_2 f1lb_3 fo1_n1 fo1_n2 vdd vss fine_line
* device under test
* as in the dll: set pulse from fo1's rising edge, reset pulse from its
* falling edge through the inverter, the SR latch (reset while rst_n is
* low), the park gate, the output driver; the strobe's feedback path on the
* latch's q
Xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Xpg_reset fo1_b reset_p vdd vss pulse_gen
Nrst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nrst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Cw_rst rst vss {0.15f*wire_scale*cscale}
Xsr set_p reset_p rst strobe_q strobe_qb vdd vss sr_latch
Xpark strobe_q strobe_en lor strobe_g vdd vss park_gate
Xdrv strobe_g strobe vddo vss out_drv
.include @ROOT@/circuits/strobe_fb.sp
Xfb strobe_q fb_out vdd vss strobe_fb
* loads
* fo1 as in the dll: its landing latches' clock (above) and the detector's
* clock select (b = fo1); the feedback path into the
* detector's data select (b = fb_out) and the saff detector behind both
* selects (both at 0, as in tracking); the strobe pin into the lane's
* samplers (10 fF, as model/decks/loop.sp)
Xsel_c ck fo1 vss pd_c pd_c vdd vss pd_sel
Xsel_d vss fb_out vss pd_d vss vdd vss pd_sel
Xpd pd_d pd_c early early_b vdd vss saff
Cstrobe strobe 0 {10f*cscale}
* analysis
* 1.5 ps steps and reltol 3e-3, vntol 1e-5 as the line deck
* (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
* the stop: 200 ps after the fourth cycle, so that the last cycle's fall at
* code 15 reaches fb_out at the slow corner with room (with 100 ps the
* fault out_drv_weak_pulldown's slower fall left fb_out without a fall
* crossing at ss_0p665V_105C on the fine line of six loaded nodes:
* strobe_q fell at 1.644 ns against a stop at 1.74 ns)
.tran 1.5p {40p+4*tper+200p}
* measures
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(fo1) v(set_p) v(reset_p) v(strobe_q) v(strobe) v(fb_out)
.control
* a transient operating point with a supply ramp, as model/decks/loop.sp (the
* pulse generators' loads stopped Newton's operating point at -20 C in
* benches/fine.sp)
optran 1 1 1 1p 300p 200p
run
wrdata strobe_wave.txt v(fo1) v(set_p) v(reset_p) v(strobe_q) v(strobe) v(fb_out)
echo strobe deck end
.endc
.end
