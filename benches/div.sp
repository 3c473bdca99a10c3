* div bench: receiver rx driving the TSPC divide-by-8, at 3.0 and 5.0 GHz, input duty 40 to 60%, and a stop and restart of the reference
* Figure div.errors (row "divider"), computed by scripts/div_post.tcl from the
* waves that this deck writes (see there for each check): output periods of
* tspc_div8 that are not eight input periods, half periods that are not four,
* a glitch on clk_log (a crossing of 20% or 80% of vdd without its crossing of
* 50%), an output edge missing at the start or the end, and an output high at
* the release of the reset; summed over five runs of 45 input cycles each:
*   1  3.0 GHz, 50% input duty
*   2  5.0 GHz, 50%
*   3  5.0 GHz, 40%
*   4  5.0 GHz, 60%
*   5  5.0 GHz, 50%, with two stops of the reference of 30 ns each: after
*      16 cycles it stops low, after 13 more it stops high; each time it
*      returns with whole cycles (the divider's state at the two stops
*      differs: 12 and 25 input cycles after the release)
* The logic's clock stops with the reference; loss of reference is detected
* on the 100 MHz housekeeping clock, so the divider must hold its state
* through a stop of any length and resume without a runt or an extra edge.
* The forwarded clock enters rx through 15 ps edges behind 50*rscale ohm (the
* source impedance): three pulse trains and a step in series (the step holds
* the input high during the second stop), which with stop = 0 join into one
* clock. rx carries what it drives in the dll: the line's cdc (its output
* into the first coarse cell's input, nmos 3 + pmos 2 fins), the vdc (with hb
* and the band bits at 0; its output into the clock pins of 17 saff, nmos 51
* + pmos 51 fins, as cdc's own dummy) and the divider. clk_log carries a
* flop's input: the clock inverter of the kit's flop (asap7sc7p5t DFFHQNx1,
* read off the kit's LVT netlist: nmos 2 + pmos 2 fins) into the flop's next
* clock gate (2 + 2 fins). rst_n enters through 100*rscale ohm with a 15 ps
* edge and is released in the low phase of the fourth input cycle.
* Each run k writes div_wave_k.txt (wrdata v(clk_in) v(rst_n) v(clk_log))
* and div_run_k.txt (its stop time, cycle count, frequency, duty and stop
* flag as NAME = NUMBER lines).

* parameters
.param fin=3e9 duty=0.5 stop=0 tmax=2p
.param tper={1/fin} tedge=15p
* input cycles of the three trains (45 in all; the second stop adds one input
* rise, the step up that holds the input high) and the length of a stop
.param na=16 nb=13 nc=16 tlen=30n
.param ta=20p
.param trel={ta+3.75*tper}
.param tb={ta+na*tper+stop*tlen}
.param ts={tb+nb*tper+0.25*tper}
.param tc={tb+nb*tper+stop*(0.75*tper+tlen)}
.param tend={tc+nc*tper+0.5*tper}
.csparam tend={tend}
.csparam ncyc={na+nb+nc+stop}
.csparam fin={fin}
.csparam duty={duty}
.csparam stop={stop}

* sources
Vdd vdd 0 {vdd}
Vclk_a clk_a 0 pulse(0 {vdd} {ta} {tedge} {tedge} {duty*tper-tedge} {tper} {na})
Vclk_b clk_b clk_a pulse(0 {vdd} {tb} {tedge} {tedge} {duty*tper-tedge} {tper} {nb})
Vclk_s clk_s clk_b pwl(0 0 {ts} 0 {ts+tedge} {stop*vdd} {ts+tlen} {stop*vdd} {ts+tlen+tedge} 0)
Vclk_c clk_src clk_s pulse(0 {vdd} {tc} {tedge} {tedge} {duty*tper-tedge} {tper} {nc})
Rclk clk_src clk_in {50*rscale}
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+15p} {vdd})
Rrst rst_src rst_n {100*rscale}

* device under test
Xrx clk_in clk_rx vdd 0 rx
Xdiv clk_rx rst_n clk_log vdd 0 tspc_div8

* loads
* the line's constant delay cell and the TDC's variable delay cell, each
* with the load of its own output
Xcdc clk_rx cdc_out vdd 0 cdc
Nld_cell_n 0 cdc_out 0 0 nmos_lvt l=20n nfin=3
Nld_cell_p vdd cdc_out vdd vdd pmos_lvt l=20n nfin=2
Xvdc clk_rx ck_tdc 0 0 0 0 vdd 0 vdc
Nld_tdc_n 0 ck_tdc 0 0 nmos_lvt l=20n nfin=51
Nld_tdc_p vdd ck_tdc vdd vdd pmos_lvt l=20n nfin=51
* a flop's clock input on clk_log (the kit flop's clock inverter and the
* gate it drives)
Nff_ck_p ff_ck clk_log vdd vdd pmos_lvt l=20n nfin=2
Nff_ck_n ff_ck clk_log 0 0 nmos_lvt l=20n nfin=2
Nff_ld_n 0 ff_ck 0 0 nmos_lvt l=20n nfin=2
Nff_ld_p vdd ff_ck vdd vdd pmos_lvt l=20n nfin=2
Cw_ff_ck ff_ck 0 {0.15f*wire_scale*cscale}

* analysis
* the largest step is 2 ps while the clock runs (runs 1 to 4) and 3 ps in
* the run with the stops, whose 60 ns are mostly static; the edges set
* smaller steps themselves (at 5 ps the run with the stops ended early at
* ff_0p735V_m20C, 1.26 ns in: timestep too small)
.option method=trap
.tran 1p {tend} 0 {tmax}

* measures
.control
foreach k 1 2 3 4 5
  if $k = 1
    alterparam fin = 3e9
    alterparam duty = 0.5
    alterparam stop = 0
    alterparam tmax = 2p
  end
  if $k = 2
    alterparam fin = 5e9
  end
  if $k = 3
    alterparam duty = 0.4
  end
  if $k = 4
    alterparam duty = 0.6
  end
  if $k = 5
    alterparam duty = 0.5
    alterparam stop = 1
    alterparam tmax = 3p
  end
  reset
  run
  echo "tstop = $&tend" > div_run_{$k}.txt
  echo "ncyc = $&ncyc" >> div_run_{$k}.txt
  echo "fin = $&fin" >> div_run_{$k}.txt
  echo "duty = $&duty" >> div_run_{$k}.txt
  echo "stop = $&stop" >> div_run_{$k}.txt
  wrdata div_wave_{$k}.txt v(clk_in) v(rst_n) v(clk_log)
end
echo div: done
.endc
.end
