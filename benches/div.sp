* div bench: receiver rx driving the TSPC divide-by-8, at 3.0 and 5.0 GHz
* Figure div.errors (row "divider"): output periods of tspc_div8 that are not
* eight input periods, over one run at 3.0 GHz and one at 5.0 GHz, each 40
* input cycles after the release of the asynchronous reset. An interval
* between two rising output edges counts as an error when it differs from
* 8/fin by more than a quarter input period; each rising output edge fewer
* than the 5 that 40 cycles must hold (the first edge comes within 8 cycles
* of the release, then one every 8) counts as an error; an output that is
* high at the release (reset did not clear it) counts as one error.
* The forwarded clock enters rx through a pulse source with 15 ps edges behind
* 50*rscale ohm (the source impedance); rx carries its real fanout (tspc_div8
* plus gate loads of cdc, vdc and the phase detector's clk pin); the divider
* output carries the gate of an nmos nfin=2, the stand-in of the logic's clock
* bridge. rst_n enters through 100*rscale ohm with a 15 ps edge and is
* released in the low phase of the fourth input cycle.
* Prints: errors = N (total over both frequencies).

* parameters
.param fin=3e9
.param ncyc_rst=3.75
.param ncyc_run=40
.csparam vhalf={vdd/2}
.csparam ncyc_rst={ncyc_rst}
.csparam ncyc_run={ncyc_run}

* sources
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20p 15p 15p {0.5/fin-15p} {1/fin})
Rclk clk_src clk_in {50*rscale}
Vrst rst_src 0 pwl(0 0 {20p+ncyc_rst/fin} 0 {20p+ncyc_rst/fin+15p} {vdd})
Rrst rst_src rst_n {100*rscale}

* device under test
Xrx clk_in clk_rx vdd 0 rx
Xdiv clk_rx rst_n clk_log vdd 0 tspc_div8

* loads
* rx fanout besides the divider: cdc and vdc inputs (about 2n+2p of gate
* each) and the phase detector saff clk pin (3n+3p), as MOS gate loads
Nld_cdc_n 0 clk_rx 0 0 nmos_lvt l=20n nfin=2
Nld_cdc_p vdd clk_rx vdd vdd pmos_lvt l=20n nfin=2
Nld_vdc_n 0 clk_rx 0 0 nmos_lvt l=20n nfin=2
Nld_vdc_p vdd clk_rx vdd vdd pmos_lvt l=20n nfin=2
Nld_pd_n 0 clk_rx 0 0 nmos_lvt l=20n nfin=3
Nld_pd_p vdd clk_rx vdd vdd pmos_lvt l=20n nfin=3
* the logic's clock bridge: an nmos gate of nfin=2
Nld_log 0 clk_log 0 0 nmos_lvt l=20n nfin=2

* analysis
.option method=trap
.tran 1p {20p+(ncyc_rst+ncyc_run+0.5)/fin}

* measures
.control
let nerr = 0
let vh = vhalf
foreach f 3e9 5e9
  alterparam fin = $f
  reset
  run
  let tper = 1/$f
  let trel = 20e-12 + ncyc_rst*tper
  let tstop = 20e-12 + (ncyc_rst+ncyc_run+0.5)*tper
  if time[length(time)-1] < tstop - tper
    echo div: run at $f stopped early
    quit 1
  end
  * output at the release: must be low
  let vrel = -10
  meas tran vrel find v(clk_log) at=$&trel
  if vrel < -5
    echo div: measure of the output at release failed
    quit 1
  end
  if vrel > vh
    let nerr = nerr + 1
  end
  * rising output edges after the release
  let nedge = 0
  let tprev = 0
  let k = 1
  let nbad = 0
  while k <= 8
    let tk = -1
    meas tran tk when v(clk_log)=$&vh td=$&trel rise=$&k
    if tk > 0
      let nedge = nedge + 1
      if nedge > 1
        if abs(tk - tprev - 8*tper) > 0.25*tper
          let nbad = nbad + 1
        end
      end
      let tprev = tk
    end
    let k = k + 1
  end
  if nedge < 5
    let nbad = nbad + 5 - nedge
  end
  echo div: fin = $f edges = $&nedge bad = $&nbad
  let nerr = nerr + nbad
end
echo errors = $&nerr
echo div: done
.endc
.end
