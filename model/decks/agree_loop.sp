* agree bench, transistor deck: the whole DLL in transistors with the logic through d_cosim, a 2% period step at 4 GHz
*
* Run by model/model_bench.tcl in its agree mode, behind the corner's header
* and cells. The script fills the three @...@ tokens: @ROOT@ (the project's
* root), @DLL@ (circuits/dll.sp with the logic's two include files taken
* from the run folder: the agree bench's own build of the logic, the track
* preset of the state that the model's cold start reached) and @CLOCK@ (the
* input clock's PWL points: ncyc0 cycles of tper0, then ncyc1 of tper1, with
* 15 ps edges, from tclk0). The same logic build and the same input, from
* the same reset, drive the model's run of the step; the script compares
* the two (docs/design.md, The agree bench).
* It writes agree_wave.txt (input, strobe, the period path's codes),
* agree_stages.txt (the period path's nodes: receiver, cdc, the taps, mux 2
* with its landed one-hot select, fine line 2 and its landed code, vdc, the
* band bits, hb and the detector's output, for the stage-by-stage comparison
* with the model's table) and
* agree_stop.txt (the stop time that .tran asks for).

* parameters
.param tper0=250p
.param tper1=255p
.param ncyc0=8
.param ncyc1=40
.param rsrc={50*rscale}
.param trst=300p
.param tclk0=350p
.param tstop={ncyc0*tper0+ncyc1*tper1+tclk0}
.csparam tstop={tstop}

* sources
* supplies: the core and the output driver's own supply, both from {vdd}
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* forwarded clock: 15 ps edges behind a 50 ohm source impedance; the step
* from tper0 to tper1 after ncyc0 cycles. A B source of time with pwl(),
* whose points set no breakpoints (a pwl source makes each point one, after
* which ngspice restarts at a tenth of the step): at tt_0p70V_25C the deck of
* the sign-off run of commit a99add7 took 11980 time points and 47400
* Newton iterations with the pwl source, 11085 and 44783 with the B source
* (6% fewer), every code the same at every strobe rise and the strobe's
* rises 0.13 ps later on the mean, 0.20 ps at most (bare ngspice, both
* decks). pwl() goes on with its last segment's slope after its last
* point, so the list ends on a flat segment at 0 (model/agree.tcl)
Bclk clk_src 0 V = pwl(time, @CLOCK@)
Rsrc clk_src clk_in {rsrc}
* housekeeping clock, 100 MHz, through its own source impedance
Vhk hk_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Rhk hk_src clk_hk {rsrc}
* reset: released before the first input edge
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+20p} {vdd})
Rrst rst_src rst_n {rsrc}
* register bus: no register access in this run, every input held low through
* the source impedance
Rreg_we reg_we 0 {rsrc}
Rreg_a0 reg_addr0 0 {rsrc}
Rreg_a1 reg_addr1 0 {rsrc}
Rreg_a2 reg_addr2 0 {rsrc}
Rreg_a3 reg_addr3 0 {rsrc}
Rreg_d0 reg_wdata0 0 {rsrc}
Rreg_d1 reg_wdata1 0 {rsrc}
Rreg_d2 reg_wdata2 0 {rsrc}
Rreg_d3 reg_wdata3 0 {rsrc}
Rreg_d4 reg_wdata4 0 {rsrc}
Rreg_d5 reg_wdata5 0 {rsrc}
Rreg_d6 reg_wdata6 0 {rsrc}
Rreg_d7 reg_wdata7 0 {rsrc}

* device under test
.include @DLL@
Xdut clk_in clk_hk rst_n strobe locked lor cal_fail
+ reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ vdd vddo 0 dll

* loads
* the strobe's distribution to the lane's samplers
Cstrobe strobe 0 {10f*cscale}

* analysis
* 2 ps steps at most and ngspice's default tolerances, as the loop bench's
* deck. uic: no operating point; the transient starts from every node at
* 0 V with the supplies at {vdd} from its first time point, a power-up that
* the reset (released at trst) and the input (from tclk0) follow. The
* former operating point (gmin and source stepping, both failing, then a
* 1 ns pseudo-transient) cost 3815 Newton iterations, 149 s of one thread,
* in a 10 ps copy of this deck as the agree bench built it at tt_0p70V_25C,
* and left the transient to start from 0 V at every node all the same (the
* failure note Loop and agree decks: an operating point that the transient
* did not start from)
.options method=trap klu
.tran 2p {tstop} 0 2p uic

* measures
.control
echo "tstop = $&tstop" > agree_stop.txt
run
* the run's iterations, time points and analysis time (ngspice's Total
* analysis time, which is wall time), for the bench's note of its cost; the
* CPU time comes from the ngspice process (blk::run_cpu)
rusage all
let tend_ns = time[length(time)-1]*1e9
wrdata agree_wave.txt v(clk_in) v(strobe) v(xdut.m2_0) v(xdut.m2_1) v(xdut.m2_2) v(xdut.m2_3) v(xdut.f2_0) v(xdut.f2_1) v(xdut.f2_2) v(xdut.f2_3) v(xdut.m1_0) v(xdut.m1_1) v(xdut.m1_2) v(xdut.m1_3) v(xdut.f1_0) v(xdut.f1_1) v(xdut.f1_2) v(xdut.f1_3)
wrdata agree_stages.txt v(clk_in) v(xdut.clk_rx) v(xdut.xline.cdc_out) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16) v(xdut.mo2) v(xdut.fo2) v(xdut.ck_tdc) v(xdut.f2l_n1_0) v(xdut.f2l_n1_1) v(xdut.f2l_n1_2) v(xdut.f2l_n1_3) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.hb) v(xdut.early) v(xdut.xmux2.sel0) v(xdut.xmux2.sel1) v(xdut.xmux2.sel2) v(xdut.xmux2.sel3) v(xdut.xmux2.sel4) v(xdut.xmux2.sel5) v(xdut.xmux2.sel6) v(xdut.xmux2.sel7) v(xdut.xmux2.sel8) v(xdut.xmux2.sel9) v(xdut.xmux2.sel10) v(xdut.xmux2.sel11) v(xdut.xmux2.sel12) v(xdut.xmux2.sel13) v(xdut.xmux2.sel14) v(xdut.xmux2.sel15)
echo agree deck end, tend_ns = $&tend_ns
.endc
.end
