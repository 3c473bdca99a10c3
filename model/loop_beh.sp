* loop_beh: the behavioural DLL (model/gen_beh.tcl) closed around the logic, 4 GHz
* parameters
.param fin=4e9 tper={1/fin} tedge=12p rsrc={50*rscale}
.param tstop=15.4n
.csparam tstop={tstop}
* sources
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 100p {tedge/0.8} {tedge/0.8} {tper/2-tedge/0.8} {tper})
Rsrc clk_src clk_in {rsrc}
Vrst rst_n 0 pwl(0 0 300p 0 310p {vdd})
* device under test
.include @MODEL@
Xdut clk_in rst_n strobe
+ m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3 m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 early vdd 0 dll_beh
* loads
Cstrobe strobe 0 {10f*cscale}
Vcore vdd_core 0 0
* analysis
.tran 1p {tstop}
* measures
.control
* the stop time, against which scripts/loop_post.tcl checks the run's end
echo "tstop = $&tstop" > loop_stop.txt
run
wrdata loop_wave.txt v(clk_in) v(strobe) i(vcore) v(m1_0) v(m1_1) v(m1_2) v(m1_3) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
echo loop_beh done
.endc
.end
