* loop bench, transistor deck: the whole DLL in transistors with the logic through d_cosim, 4 GHz
*
* Run by model/model_bench.tcl in its loop mode (model/loopstart.tcl),
* behind the corner's header and cells. The script fills @DLL@ (circuits/
* dll.sp with the logic's two include files taken from the run folder: the
* loop bench's own build of the logic, the insertion preset of the state
* that the model's cold start had at this corner just before its insertion
* alignment, make insert-rtl, or for the bench's step run the track preset
* of the model's locked state, make track-rtl) and sets ncyc from the
* logic's parameters (model/loopstart.tcl, loop_cycles: the alignment's
* steps or the follower's, the unpark, the strobe's lag, then the 16
* cycles of the figures). From reset the insertion build runs the insertion
* alignment (D3, step 4) on the transistors' own strobe feedback with the
* strobe parked, computes X and unparks (strobe_en rises); the step build
* unparks at its first logic clock, and its tracking steps the set path
* down through a fine underflow at its second logic clock (a coarse step
* of the strobe's multiplexer; its synchroniser starts filled with the
* model's TDC word, model/loopstart.tcl).
* (A deck that stopped itself at strobe_en's rise with ngspice's stop when
* made ngspice report "Too many iterations without convergence" at its first
* pause: docs/failures/loop_deck_stop_breakpoint.md.) The figures (rows that name loop.) are computed by
* meas::loop_figures_unpark (scripts/meas.tcl, as scripts/loop_post.tcl
* --insert prints them) from the files that this deck writes in its run
* folder: loop_wave.txt (the waves), loop_codes.txt (the period path's
* codes, the phase detector, the logic's rule_wait and coarse_steps
* cs0..cs3), loop_park.txt (strobe_en and the detector's data select
* pd_dsel, at their nets after the logic's drivers) and loop_stop.txt (the
* stop time that .tran asks for, against which the figures check that the
* run reached its end).

* parameters
* fin and duty: the input's frequency and its high time over the period
* (4 GHz and 50% for the rows; model/loopstart.tcl sets them, each on a
* line of its own, from LOOP_FIN and LOOP_DUTY outside sign-off)
.param fin=4e9
.param duty=0.5
.param tper={1/fin}
* ncyc: the run's input cycles, from the logic (model/loopstart.tcl)
.param ncyc=55
.param tedge=15p rsrc={50*rscale}
.param trst=300p
* the input starts after reset and after the logic's outputs hold their
* preset codes (the co-simulated logic puts them out about 200 ps into the
* run), so that the first input edge meets the preset codes (the latch is
* held low by the reset until then)
.param tclk0=350p
.param tstop={ncyc*tper+tclk0}
.csparam tstop={tstop}

* sources
* supplies: the core and the output driver's own supply, both from {vdd}
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* forwarded clock: real edges (15 ps 0-100%) behind a 50 ohm source
* impedance. The waveform is ngspice's pulse(0 vdd tclk0 tedge tedge
* duty*tper-tedge tper), written as a B source of time, clk_wave: 0 up to
* tclk0, then each period a rise of tedge, the high level, a fall of tedge.
* A pulse source makes each of its corners a breakpoint, after which ngspice
* restarts at a tenth of the step: at tt_0p70V_25C the deck of the sign-off
* run of commit a99add7 took 11000 time points and 43609 Newton iterations
* with the pulse source, 10126 and 41058 with the B source (6% fewer), every
* code the same at every strobe rise and the strobe's rises 0.12 ps later
* on the mean, 0.21 ps at most (bare ngspice, both decks)
.include @ROOT@/model/decks/clk_wave.inc
Bclk clk_src 0 V = {vdd}*clk_wave(time-{tclk0}, {tedge}, {duty*tper-tedge}, {tper})
Rsrc clk_src clk_in {rsrc}
* housekeeping clock, 100 MHz, through its own source impedance
Vhk hk_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Rhk hk_src clk_hk {rsrc}
* reset: released after the line has filled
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
* 2 ps steps at most: side by side at tt_0p70V_25C (signoff sim signoff/loquart.toml
* loop, the same tree) 1 ps steps took 1044 s and 2 ps steps 684 s, with
* placement_err_ps 3.771 and 2.982, min_pulse_pct 43.22 and 43.19, lsb_ps 4.187
* and 4.165, core_power_mw 0.3771 and 0.3777, the same lock and edges; the
* 0.8 ps between the two placements is a fifth of a fine step; a 2.5 ps
* step moved the strobe's edges by up to 0.94 ps and changed the TDC word.
* Tolerances at ngspice's defaults: looser ones (reltol 2e-3; reltol 3e-3
* with vntol 1e-5; abstol 1e-10 with chgtol 1e-13) moved no edge by more
* than 0.004 ps and no decision, and saved 0.8 to 3.3% of the iterations
* (the design notes, The loop and agree benches: run lengths and simulator
* options; the failure note Loop deck: looser tolerances and a longer time
* step for the whole dll).
* uic: no operating point. The transient starts from every node at 0 V with
* the supplies at {vdd} from its first time point, a power-up that the
* reset (released at trst) and the input (from tclk0) follow. The deck's
* former operating point (gmin and source stepping, both failing, then a
* 1 ns pseudo-transient, optran 1 1 1 1p 1n 500p) cost about 3700 Newton
* iterations, 120 s of one thread, and the transient still started from
* 0 V at every node (its Initial Transient Solution), the same start: with
* uic every edge from the first input edge on came within 0.003 ps of that
* run and every decision was the same (the failure note Loop and agree
* decks: an operating point that the transient did not start from)
.options method=trap klu
.tran 2p {tstop} 0 2p uic

* measures
.control
echo "tstop = $&tstop" > loop_stop.txt
run
* the run's iterations, time points and analysis time (ngspice's Total
* analysis time, which is wall time), for the bench's note of its cost; the
* CPU time comes from the ngspice process (blk::run_cpu)
rusage all
let tend_ns = time[length(time)-1]*1e9
wrdata loop_wave.txt v(clk_in) v(strobe) i(vdd) v(xdut.m1_0) v(xdut.m1_1) v(xdut.m1_2) v(xdut.m1_3) v(xdut.f1_0) v(xdut.f1_1) v(xdut.f1_2) v(xdut.f1_3) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15)
wrdata loop_codes.txt v(xdut.m2_0) v(xdut.m2_1) v(xdut.m2_2) v(xdut.m2_3) v(xdut.f2_0) v(xdut.f2_1) v(xdut.f2_2) v(xdut.f2_3) v(xdut.early) v(xdut.rule_wait) v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3)
wrdata loop_park.txt v(xdut.strobe_en) v(xdut.pd_dsel)
echo loop_end_ns = $&tend_ns
.endc
.end
