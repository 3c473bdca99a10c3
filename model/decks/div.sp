* model bench, div deck: the receiver and the TSPC divider, clk_rx to clk_log, at 4 GHz
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes div_wave.txt, whose edges
* blk::div_delays (model/blockmeas.tcl) turns into delays.
*
* parameters
.param tper=250p
.param ncyc=22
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
* which vdc's dummy stands for) and vdc (into the 17 clock pins, which cdc's
* dummy stands for); clk_log into the logic's input flop (nmos 2 fins)
Xcdc clk_rx cdc_out vdd vss cdc
Xvdc clk_rx ck_tdc vss vss vss vss vdd vss vdc
Nck_n vss ck_tdc vss vss nmos_lvt l=20n nfin=51
Nck_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=51
Nc1_n vss cdc_out vss vss nmos_lvt l=20n nfin=3
Nc1_p vdd cdc_out vdd vdd pmos_lvt l=20n nfin=2
Nlog vss clk_log vss vss nmos_lvt l=20n nfin=2
Cw_ck ck_tdc vss {0.15f*wire_scale*cscale}
* analysis
.option method=trap klu
.tran 2p {40p+ncyc*tper}
* measures
.control
run
wrdata div_wave.txt v(clk_rx) v(clk_log)
echo div deck end
.endc
.end
