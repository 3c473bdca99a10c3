* div bench: receiver rx driving the TSPC divide-by-8, at 3.0 and 5.0 GHz, input duty 40 to 60%, and a stop and restart of the reference
* Figure div.errors (row "divider"), computed by scripts/div_post.tcl from the
* waves that this deck writes (see there for each check): output periods of
* tspc_div8 that are not eight input periods, half periods that are not four,
* a glitch on clk_log (a crossing of 20% or 80% of vdd without its crossing of
* 50%), an output edge missing at the start or the end, and an output high at
* the release of the reset; summed over four runs:
*   1  3.0 GHz, 50% input duty, 28 input cycles
*   2  5.0 GHz, 40%, 28 cycles
*   3  5.0 GHz, 60%, 28 cycles
*   4  5.0 GHz, 50%, 42 cycles, with two stops of the reference of 30 ns
*      each: after 16 cycles it stops low, after 13 more it stops high; each
*      time it returns with whole cycles (the divider's state at the two
*      stops differs: 12 and 25 input cycles after the release)
* Run 4 is also the 5.0 GHz, 50% case: a run of it without stops (the run
* 2 of the former five) counted the same periods again and is dropped.  28
* cycles: the release comes in the fourth, the first output rise is due at
* the fourth input rise after it, and 28 cycles give three output periods
* after it and the check of missing edges at the end (meas::div_errors).
* In run 4, 12 cycles after the second stop give an output period that
* spans it and one whole period after it.
* The logic's clock stops with the reference; loss of reference is detected
* on the 100 MHz housekeeping clock, so the divider must hold its state
* through a stop of any length and resume without a runt or an extra edge.
* The forwarded clock enters rx through 15 ps edges behind 50*rscale ohm (the
* source impedance): three pulse trains and a step in series (the step holds
* the input high during the second stop), which with stop = 0 join into one
* clock. rx carries what it drives in the dll (circuits/dll.sp): the divider,
* and the inputs of the line's cdc and of the TDC's vdc, each the first NAND
* input of the cell (nmos 3 + pmos 2 fins of gate), as MOS capacitors: the
* figure reads the divider alone, and what cdc and vdc drive is no load of
* rx (the former deck ran both cells with their own loads).
* clk_log carries what it drives in the dll: the clk_log pins of the two
* multiplexers' landing cells (mux16_land of each path: the clk_log_b
* inverter, 3n/3p each, nmos 6 + pmos 6 fins in all; fine_land has no
* clk_log pin), as MOS capacitors, and the logic's clock-tree input as
* circuits/dll.sp carries it (the root buffer's pin and the tree's input
* net, the flow bench's clk_log_pin_ff and clk_log_wire_ff); the logic
* reads clk_log through its adc_bridge, which loads nothing. rst_n enters through 100*rscale ohm with a 15 ps edge and is
* released in the low phase of the fourth input cycle.
* Each run k writes div_wave_k.txt (wrdata v(clk_in) v(rst_n) v(clk_log)
* v(clk_rx)) and div_run_k.txt (its stop time, cycle count, frequency, duty
* and stop flag as NAME = NUMBER lines); the post script also prints the
* divider's delay from clk_rx at 3.0 and 5.0 GHz (delay_3g_ps, delay_5g_ps).
* Run time, wall, on the shared machine (load 7 to 11 on its 8 cores),
* `signoff sim signoff/loquart.toml div --corner C`, one run at a time:
* 104 s at ss_0p665V_105C, 107 s at tt_0p70V_25C, 133 s at ff_0p735V_m20C;
* the former deck (five runs of 45 cycles, cdc and vdc with their own
* loads on rx) took about 350 s at tt and at ss, two runs side by side on
* the same machine (load about 7), 297 s at ff (load about 10), and 193 to
* 210 s in CI's run; 88 to 103 s a run in the sign-off run of 453098b.
* Most of it was run 4's 60 ns of stops at 3 ps (20,000 of its 33,000
* steps).  This deck takes 3 ps in runs 1 to 3 and 4 ps in run 4 (the
* analysis below): 24,000 steps.  Side by side, this deck and the deck
* before (62c340a) at the same time, `signoff sim signoff/loquart.toml div
* --corner C`, CPU / wall, on the shared machine (1-minute load 11 to 14
* on its 8 cores), with delay_3g_ps and delay_5g_ps:
*   tt_0p70V_25C    77 / 117 s, 68.21 and 67.95 ps against 98 / 138 s,
*                   67.84 and 67.74 ps
*   ss_0p665V_105C  78 / 113 s, 93.47 and 93.36 ps against 103 / 138 s,
*                   93.22 and 93.12 ps
*   ff_0p735V_m20C  81 / 134 s, 52.88 and 52.84 ps against 102 / 160 s,
*                   52.37 and 52.33 ps
* errors 0 at every corner, both decks: about a fifth less CPU time, over
* the aim of 1 minute a run at that load (cell_bench_time in
* signoff/pending). Those runs loaded clk_log with 16 fins, twice the
* dll's; with the dll's 8 (commit dc7371c, `signoff sim
* signoff/loquart.toml div --corner C`, one run at a time, 1-minute load
* 5 to 6 on the 8 cores), delay_3g_ps and delay_5g_ps 66.28 / 65.92 ps at
* tt, 90.92 / 90.84 at ss and 51.15 / 51.11 at ff, errors 0, 50, 45 and
* 51 s of CPU.

* parameters
.param fin=3e9 duty=0.5 stop=0 tmax=3p
.param tper={1/fin} tedge=15p
* input cycles of the three trains (28 without stops, 42 with them; the
* second stop adds one input rise, the step up that holds the input high)
* and the length of a stop
.param na=16 nb=6 nc=6 tlen=30n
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
* the inputs of cdc and vdc on clk_rx (nand_a of each: nmos 3 + pmos 2
* fins of gate), as MOS capacitors
Nld_rx_n 0 clk_rx 0 0 nmos_lvt l=20n nfin=6
Nld_rx_p vdd clk_rx vdd vdd pmos_lvt l=20n nfin=4
* the clk_log pins of the two multiplexers' landing cells (mux16_land:
* the clk_log_b inverter, 3n/3p each), as MOS capacitors, and the logic's
* clock-tree input (circuits/dll.sp's Cld_clk_log)
Nld_log_n 0 clk_log 0 0 nmos_lvt l=20n nfin=6
Nld_log_p vdd clk_log vdd vdd pmos_lvt l=20n nfin=6
Cld_clk_log clk_log 0 {2.342f + 4.894f*wire_scale*cscale}

* analysis
* the largest step is 3 ps in runs 1 to 3 and 4 ps in the run with the
* stops, whose 60 ns are mostly static (ngspice keeps one largest step for a
* whole transient); the edges set smaller steps themselves.  Coarser steps
* fail at ff_0p735V_m20C (-20 C) with "timestep too small" at clk_in: 4 ps
* in runs 1 to 3 (1.54 ns in), 5 ps in the run with the stops (1.26 ns
* in; with method=gear 0.87 ns in), 12 ps at 141 ps; at 30 ps a run of
* the stop case (at 3.0 GHz) ended at the reset release (1.29 ns) with no
* error message, at ff_0p735V_m20C and ss_0p665V_105C (bare ngspice runs
* of this deck, not kept).  Against the former 2 and 3 ps, the divider's
* delay reads 0.21 to 0.51 ps longer (the measures above), errors 0 both
* times
.option method=trap
.tran 1p {tend} 0 {tmax}

* measures
.control
foreach k 1 2 3 4
  if $k = 1
    alterparam fin = 3e9
    alterparam duty = 0.5
    alterparam stop = 0
    alterparam tmax = 3p
  end
  if $k = 2
    alterparam fin = 5e9
    alterparam duty = 0.4
  end
  if $k = 3
    alterparam duty = 0.6
  end
  if $k = 4
    alterparam duty = 0.5
    alterparam stop = 1
    alterparam nb = 13
    alterparam nc = 12
    alterparam tmax = 4p
  end
  reset
  run
  echo "tstop = $&tend" > div_run_{$k}.txt
  echo "ncyc = $&ncyc" >> div_run_{$k}.txt
  echo "fin = $&fin" >> div_run_{$k}.txt
  echo "duty = $&duty" >> div_run_{$k}.txt
  echo "stop = $&stop" >> div_run_{$k}.txt
  wrdata div_wave_{$k}.txt v(clk_in) v(rst_n) v(clk_log) v(clk_rx)
end
echo div: done
.endc
.end
