* model bench, div deck: the receiver and the TSPC divider, clk_rx to clk_log, at 4 GHz
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes div_wave.txt, whose edges
* blk::div_delays (model/blockmeas.tcl) turns into delays.
*
* parameters
* tper: the input period (4 GHz); ncyc: input cycles, 14: the reset is
* released in the second, clk_log rises about 1.4 and 3.4 ns into the run
* (tt_0p70V_25C to ss_0p665V_105C) and falls at about 2.4 ns, which gives
* blk::div_delays the two rises and the fall it needs, with 8 input rises
* between the two rises; every clk_log edge after the reset came at the
* same delay from its input edge in a run of 22 cycles (to 0.001 ps at tt
* and ss), so the medians do not depend on how many edges the run holds
.param tper=250p
.param ncyc=14
* sources
* the clock with 12 ps edges behind 100 ohm (rscale); reset released after
* the first cycle, as the loop bench's deck (model/decks/loop.sp) does after the line has filled
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
Vrst rst_src 0 pwl(0 0 300p 0 320p {vdd})
Rrst rst_src rst_n {100*rscale}
Xrx clk_pad clk_rx vdd vss rx
* device under test
Xdiv clk_rx rst_n clk_log vdd vss tspc_div8
* loads
* clk_rx's other loads in the dll: cdc (into the first coarse cell's input,
* nmos 3 + pmos 2 fins of MOS capacitor) and vdc (into what ck_tdc drives in
* the dll: the clock pins of the 16 TDC saff, 3n + 3p fins each, and the
* clock select's input a, a NAND input of 2n + 2p: nmos 50 + pmos 50 fins);
* clk_log into what it drives in the dll, the clk_log pins of both
* multiplexers (mux16_land: the clk_log_b inverter, 3n/3p each, nmos 6 +
* pmos 6 fins in all) and the logic's clock-tree input as circuits/dll.sp
* carries it (Cld_clk_log: the root buffer's pin and the tree's input net,
* the flow bench's clk_log_pin_ff and clk_log_wire_ff; the logic's
* adc_bridge loads nothing); each block carries the wire of the nets it
* drives, as in the dll
Xcdc clk_rx cdc_out vdd vss cdc
Xvdc clk_rx ck_tdc vss vss vss vss vdd vss vdc
Nck_n vss ck_tdc vss vss nmos_lvt l=20n nfin=50
Nck_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=50
Nc1_n vss cdc_out vss vss nmos_lvt l=20n nfin=3
Nc1_p vdd cdc_out vdd vdd pmos_lvt l=20n nfin=2
Nlog_n vss clk_log vss vss nmos_lvt l=20n nfin=6
Nlog_p vdd clk_log vdd vdd pmos_lvt l=20n nfin=6
Cld_clk_log clk_log vss {2.342f + 4.894f*wire_scale*cscale}
* analysis
.option method=trap klu
.tran 2p {40p+ncyc*tper}
* measures
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(clk_rx) v(clk_log)
.control
run
wrdata div_wave.txt v(clk_rx) v(clk_log)
echo div deck end
.endc
.end
