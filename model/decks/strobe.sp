* model bench, strobe deck: the strobe path from fine line 1's output to the pin, set and reset
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes strobe_wave.txt, whose
* edges blk::strobe_delays (model/blockmeas.tcl) turns into delays.
*
* parameters
* tper: input period (4 GHz); three cycles, the first sets the latch's state.
.param tper=250p
* sources
* the clock with 12 ps edges behind 100 ohm (rscale) into the receiver, whose
* output stands in for the multiplexer's (it drives fine line 1 as mux16
* does); fine line 1 at code 0
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
Xrx clk_pad mo1 vdd vss rx
Xfl1 mo1 fo1 vss vss vss vss vdd vss fine_line
* device under test
* as in the dll: set pulse from fo1's rising edge, reset pulse from its
* falling edge through the inverter, the SR latch and the output driver
Xpg_set fo1 set_p vdd vss pulse_gen
Ninv_reset_p fo1_b fo1 vdd vdd pmos_lvt l=20n nfin=2
Ninv_reset_n fo1_b fo1 vss vss nmos_lvt l=20n nfin=2
Cw_fo1_b fo1_b vss {0.15f*wire_scale*cscale}
Xpg_reset fo1_b reset_p vdd vss pulse_gen
Xsr set_p reset_p vss strobe_q strobe_qb vdd vss sr_latch
Xdrv strobe_q strobe vddo vss out_drv
* loads
* the strobe's distribution to the lane's samplers, as model/decks/loop.sp
Cstrobe strobe 0 {10f*cscale}
* analysis
.option method=trap klu
.tran 1p {40p+3*tper+60p}
* measures
.control
* a transient operating point with a supply ramp, as model/decks/loop.sp (the
* pulse generators' loads stopped Newton's operating point at -20 C in
* benches/fine.sp)
optran 1 1 1 1p 300p 200p
run
wrdata strobe_wave.txt v(fo1) v(set_p) v(reset_p) v(strobe_q) v(strobe)
echo strobe deck end
.endc
.end
