* model bench, land deck: mux16's select landing and fine_land's code landing on their own output edges
*
* Run by model/model_bench.tcl (with the defaults it runs in bare ngspice
* behind a header, scripts/header.tcl). It writes land_wave.txt, whose edges
* blk::land_delays (model/blockmeas.tcl) turns into the landing delays.
*
* A 5 GHz clock (its third low phase tx longer) into the receiver, whose
* output drives all sixteen inputs of a mux16 (so that a select change moves
* no edge of the output, only the landing is seen), then a fine line with
* its fine_land, as in the dll: mux16's fen and frc into fine_land's fen
* and frc (circuits/dll.sp).
* clk_log held low (a landing phase), rst_n high from 100 ps: frc is high
* in reset only (it falls 118 to 128 ps into the run, ff to ss), and fen,
* cleared only while clk_log is high, stands high from the operating point
* (the pseudo-transient power-up below) to the run's end at tt_0p70V_25C,
* ss_0p665V_105C and ff_0p735V_m20C (no edge in the run).
* In the low phase after the first edge the select steps from tap 8 (Gray
* 0100) to tap 9 (Gray 1100); in the low phase after the third edge it steps
* back. Each change lands on the next rising edge of the multiplexer's output
* (the select: sel8 rises, then sel7 rises again; the landing latches' outputs
* in mux16, which drive the select devices of its mux_sec sections). The fine
* code steps from 0 to 8 in the fine line's low phase after the second edge
* and back in the long low phase after the third: each change lands, for
* the loads of the fine line's first loaded node n1, in n1's next high phase
* with fen high (bit 3 of that landed code, fq3, rises, then falls), timed
* from the fine line's input mo (n1 is mo after two inverters). Both fine steps come while fen has long
* been high and fine_land's landing clock is low, so that each landing is
* timed by the fine output's edge alone: at code 8 the fine output's low
* phase is 55 to 96 ps of a 200 ps period (ss to ff) and fine_land's landing
* clock falls 22 to 39 ps after the output (ff to ss), too little room
* at ss for a step in an ordinary period (a step there at tt passed the
* still open latch and landed 184 ps after the fine output's rise). In the
* model bench (`signoff sim signoff/loquart.toml model --corner C`, commit
* fb3c7f8's tree, fo into the data select and the detector's saff behind
* it): t_land 10.204 / 18.219 / 7.782 ps, t_fland 34.349 / 46.234 / 26.878
* ps (tt / ss / ff); with a saff's d pin alone on fo, as before, 10.204 /
* 13.414 / 7.783 and 35.249 / 47.668 / 27.507 ps. At ss the first landing
* (tap 8 to 9) moves from 11.552 to 21.160 ps with the load, the second not
* (15.277 ps): not explained (docs/failures/model_bench_time.md).
*
* parameters
* tper: clock period; ton: the select's change after the first rise, in the
* multiplexer's low phase at every corner (its output falls about 180 to
* 210 ps and rises again 280 to 310 ps into the run from ff to ss); tfn: the
* fine code's change, in the fine line's low phase (about 405 to 450 ps to
* 500 to 550 ps), and back tper + tx later (the fine line's output at code 8
* falls about 640 to 695 ps and rises again 835 to 850 ps into the run); tx:
* the third low phase's added length
* lph: the landing phase (0: the select lands on mo's rise and the
* fine code in the fine line's high phase, as above; 1: on mo's fall, and
* both nodes' codes while n2 is high, mux16's and fine_land's headers):
* model/model_bench.tcl runs the deck once with each. With lph = 1 the
* clock is the same wave inverted (clk_lo and clk_hi swapped), so that
* every change comes at the same time in the phase before its landing
* edge, now a fall: each landing is timed from mo's fall as the rise
* landing from its rise, and the long phase (tx) is a high phase. The fine
* code's own landing clock of that phase (fine_land's ga, open while n2 and
* fen are high) closes late at the slow corner, 86 ps after n2's fall at
* ss_0p665V_105C (72 ps in the first period), so the first fine step flows
* through it there and only the step back, 30 ps later than with lph = 0
* and in the long phase, lands on an edge at every corner: its code reaches
* the latch 34 ps after ga closes at ss and 45 ps before it opens at ff
* (the deck in bare ngspice with fine_land's ga and n2 written, tree of
* commit e4bcdb1); blk::land_delays takes t_fland_f from that step alone
.param lph=0
.param clk_lo={lph*vdd}
.param clk_hi={(1-lph)*vdd}
.param tper=200p
.param ton=215p
.param tfn=455p
.param tx=100p
* sources
* the clock with 12 ps edges behind 100 ohm (rscale), five periods; the
* select bit s3 and the fine code's bit 3 from levels with 10 ps edges
* through the logic's drivers (logic_drv), each driver's input node (the
* dll's bridge node NAME_l) with the wire of a local net; rst_n behind 100 ohm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pwl(0 {clk_lo} 40p {clk_lo} 52p {clk_hi} {40p+tper/2} {clk_hi} {52p+tper/2} {clk_lo}
+ {40p+tper} {clk_lo} {52p+tper} {clk_hi} {40p+1.5*tper} {clk_hi} {52p+1.5*tper} {clk_lo}
+ {40p+2*tper} {clk_lo} {52p+2*tper} {clk_hi} {40p+2.5*tper} {clk_hi} {52p+2.5*tper} {clk_lo}
+ {40p+3*tper+tx} {clk_lo} {52p+3*tper+tx} {clk_hi} {40p+3.5*tper+tx} {clk_hi} {52p+3.5*tper+tx} {clk_lo}
+ {40p+4*tper+tx} {clk_lo} {52p+4*tper+tx} {clk_hi} {40p+4.5*tper+tx} {clk_hi} {52p+4.5*tper+tx} {clk_lo})
Rclk clk_src clk_pad {100*rscale}
Vrst rst_src 0 pwl(0 0 100p 0 110p {vdd})
Rrst rst_src rst_n {100*rscale}
Vsel sel_src 0 pwl(0 0 {ton} 0 {ton+10p} {vdd} {ton+2*tper} {vdd} {ton+2*tper+10p} 0)
Vfn fn_src 0 pwl(0 0 {tfn} 0 {tfn+10p} {vdd} {tfn+tper+tx+lph*30p} {vdd} {tfn+tper+tx+lph*30p+10p} 0)
Vlph lph_src 0 {lph*vdd}
Xdrv_lph lph_src lph vdd vss logic_drv
Xdrv_s3 sel_src s3 vdd vss logic_drv
Xdrv_f3 fn_src f3 vdd vss logic_drv
Cw_sel_src sel_src vss {0.15f*wire_scale*cscale}
Cw_fn_src fn_src vss {0.15f*wire_scale*cscale}
Cw_lph_src lph_src vss {0.15f*wire_scale*cscale}
* device under test
Xrx clk_pad tap vdd vss rx
Xmux tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap vss vss vdd s3 vss lph rst_n mo fen frc vdd vss mux16
Xland vss vss vss f3 fo_n1 fo_n2 fen frc lph fq0 fq1 fq2 fq3 fqb0 fqb1 fqb2 fqb3 vdd vss fine_land
Xfl mo fo fq0 fq1 fq2 fq3 fqb0 fqb1 fqb2 fqb3 fo_n1 fo_n2 vdd vss fine_line
* loads
* the fine line's output as in the dll (fo2): the set and reset edge
* circuits (fo2_dummy) and the detector's data select (input a, s = 0, b at
* rest low), whose output drives a saff's d pin on the receiver's clock
.include @ROOT@/circuits/fo2_dummy.sp
.include @ROOT@/circuits/mux16.sp
.include @ROOT@/circuits/mux16_land.sp
.include @ROOT@/circuits/mux16_path.sp
Xfo_load fo vdd vss fo2_dummy
Xsel_d fo vss vss sd vss vdd vss pd_sel
Xsaff_load sd tap sq sq_b vdd vss saff
* analysis
* 1.5 ps steps and reltol 3e-3, vntol 1e-5 as the line deck
* (docs/failures/model_bench_time.md)
.option method=trap klu reltol=3e-3 vntol=1e-5
.tran 1.5p {40p+4*tper+tx+30p}
* measures
* The operating point: optran 1 0 1 (source stepping, then, where it
* fails, a 300 ps pseudo-transient at 1 ps steps with a 200 ps supply
* ramp; no direct iteration and no gmin stepping). In the bench's runs of
* commit 2959f75 dynamic and true gmin stepping failed at tt_0p70V_25C,
* ss_0p665V_105C and ff_0p735V_m20C; source stepping then found the point
* at tt and ss, the pseudo-transient at ff. Without the gmin stepping the
* same methods find the same points: the wave the same to the last digit
* at the three corners, 2 / 7 / 10 s less CPU at tt / ss / ff (bare
* ngspice, commit 519ea5f's deck). At ss the first landing after the point
* depends on how it is found: the pseudo-transient alone gave t_land
* 13.416 ps in place of 18.215 ps (docs/failures/model_bench_time.md).
* only the vectors written below are kept (each time point stores no
* other node; docs/failures/model_bench_time.md)
.save v(mo) v(xmux.sel7) v(xmux.sel8) v(fo) v(fq3) v(fen)
.control
optran 1 0 1 1p 300p 200p
run
wrdata land_wave.txt v(mo) v(xmux.sel7) v(xmux.sel8) v(fo) v(fq3) v(fen)
echo land deck end
.endc
.end
