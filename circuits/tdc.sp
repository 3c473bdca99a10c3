* tdc: flash time-to-digital converter, 16 sense-amplifier flops (level)
*
* Ports (subcircuit order):
*   t1 .. t16   input   taps of the coarse line
*   clk         input   sampling clock (the vdc output); every flop samples on
*                       its rising edge
*   q0 .. q15   output  thermometer reading: q(k) is tap t(k+1) sampled by clk
*   vdd vss     supply
*
* Function: the line's state is read in one pass at the rising edge of clk, so
* the number of taps that the input edge has already passed gives the period in
* coarse cells (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II, first step, and Section II-E), here with
* sense-amplifier flops in place of the check cells.
*
* Simulated (bare ngspice, 4 GHz clock, 16 taps from pulse sources behind
* 100*rscale ohm with 12 ps edges, spaced 20 ps, each tap edge 5 ps from the
* decision point, q0..q15 loaded by an nmos gate nfin=2 each): 36 samples of
* rising and falling edge fronts, every bit right and held through the
* precharge phase at tt_0p70V_25C, ss_0p665V_105C and ff_0p735V_m20C; supply
* current 105 uA at tt.
*
* Topology: 16 saff, flop k on tap t(k+1) gives q(k). The complementary
* outputs are not used outside: they go to the internal nets qb0 .. qb15,
* whose wire load the saff carries.
*
* Loads seen by the drivers (from circuits/saff.sp): each tap sees 3 fins of
* gate (inverter 1n + 1p, and the 1-fin input device behind two transmission
* gates); clk sees 16 x (nmos 3 + pmos 3) = nmos 48 plus pmos 48 fins of gate.
.subckt tdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
Xff0 t1 clk q0 qb0 vdd vss saff
Xff1 t2 clk q1 qb1 vdd vss saff
Xff2 t3 clk q2 qb2 vdd vss saff
Xff3 t4 clk q3 qb3 vdd vss saff
Xff4 t5 clk q4 qb4 vdd vss saff
Xff5 t6 clk q5 qb5 vdd vss saff
Xff6 t7 clk q6 qb6 vdd vss saff
Xff7 t8 clk q7 qb7 vdd vss saff
Xff8 t9 clk q8 qb8 vdd vss saff
Xff9 t10 clk q9 qb9 vdd vss saff
Xff10 t11 clk q10 qb10 vdd vss saff
Xff11 t12 clk q11 qb11 vdd vss saff
Xff12 t13 clk q12 qb12 vdd vss saff
Xff13 t14 clk q13 qb13 vdd vss saff
Xff14 t15 clk q14 qb14 vdd vss saff
Xff15 t16 clk q15 qb15 vdd vss saff
* qb0 .. qb15 are each saff's own output, which carries its wire load in
* circuits/saff.sp; this level adds none.
.ends tdc
