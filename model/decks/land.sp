* model bench, land deck: mux16's select landing and fine_land's code landing on their own output edges
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes land_wave.txt, whose edges
* blk::land_delays (model/blockmeas.tcl) turns into the landing delays.
*
* A 5 GHz clock into the receiver, whose output drives all sixteen inputs of
* a mux16 (so that a select change moves no edge of the output, only the
* landing is seen), then a fine line with its fine_land, as in the dll;
* clk_log held low (a landing phase), rst_n high from 100 ps. In the low
* phase after the first edge the select steps from tap 8 (Gray 0100) to tap
* 9 (Gray 1100) and the fine code from 0 to 8; in the low phase after the
* third edge both step back. Each change lands on the next rising edge of
* the multiplexer's output (the select: sel8 rises, then sel7) and of the
* fine line's output (the code: bit 3 of the landed code rises, then falls).
*
* parameters
* tper: clock period; ton: the select's change after the first rise, in the
* multiplexer's low phase at every corner (its output falls about 180 to
* 210 ps and rises again 280 to 310 ps into the run from ff to ss); tfn: the
* fine code's change, in the fine line's low phase (about 205 to 250 ps to
* 300 to 350 ps)
.param tper=200p
.param ton=215p
.param tfn=255p
* sources
* the clock with 12 ps edges behind 100 ohm (rscale); the select bit s3 and
* the fine code's bit 3 from levels with 10 ps edges through the logic's
* drivers (logic_drv); rst_n behind 100 ohm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 40p 12p 12p {tper/2-12p} {tper})
Rclk clk_src clk_pad {100*rscale}
Vrst rst_src 0 pwl(0 0 100p 0 110p {vdd})
Rrst rst_src rst_n {100*rscale}
Vsel sel_src 0 pwl(0 0 {ton} 0 {ton+10p} {vdd} {ton+2*tper} {vdd} {ton+2*tper+10p} 0)
Vfn fn_src 0 pwl(0 0 {tfn} 0 {tfn+10p} {vdd} {tfn+2*tper} {vdd} {tfn+2*tper+10p} 0)
Xdrv_s3 sel_src s3 vdd vss logic_drv
Xdrv_f3 fn_src f3 vdd vss logic_drv
* device under test
Xrx clk_pad tap vdd vss rx
Xmux tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap vss vss vdd s3 vss rst_n mo vdd vss mux16
Xland vss vss vss f3 fo vss rst_n fq0 fq1 fq2 fq3 vdd vss fine_land
Xfl mo fo fq0 fq1 fq2 fq3 vdd vss fine_line
* loads
* the fine line's output as in the dll: the set and reset edge circuits
* (fo2_dummy) and a saff's d pin on the receiver's clock
.include @ROOT@/circuits/fo2_dummy.sp
Xfo_load fo vdd vss fo2_dummy
Xsaff_load fo tap sq sq_b vdd vss saff
* analysis
* 1.5 ps steps and reltol 3e-3, vntol 1e-5 as the line deck
* (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {40p+4*tper+30p}
* measures
.control
run
wrdata land_wave.txt v(mo) v(xmux.sel7) v(xmux.sel8) v(fo) v(fq3)
echo land deck end
.endc
.end
