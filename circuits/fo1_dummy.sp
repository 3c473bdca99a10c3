* fo1_dummy: a phase detector's d-pin load for fine line 1's output (level;
* not in the dll since the detector's selects)
*
* Ports (subcircuit order):
*   in    input   the output of fine line 1 (in the mux bench)
*   clk   input   ck_tdc, the clock of the phase detector
*   vdd vss supply
*
* Function: the load that fine line 1's output carried for the phase
* detector while fine line 2's output fo2 drove the detector's d pin
* directly: a saff d pin clocked by ck_tdc. The saff's d pin load (inverter
* 1n/1p and the input device behind two transmission gates) depends on its
* clock phase, so the dummy is a whole saff on the same clock, not a
* capacitor.
*
* Not in the dll: there the detector sits behind its data and clock selects
* (pd_sel, docs/design.md D3), so fo2 drives the data select's input a and
* fo1 the clock select's input b, the same NAND input (circuits/dll.sp), and
* neither fine line drives a saff. The mux bench (benches/mux.sp) still
* hangs this level on its fine line 1 output, with a saff phase detector on
* its fine line 2 output: the dll's loads before the selects. The fine
* bench (benches/fine.sp) no longer does: it hangs the two selects on fo1
* and fo2, as the dll.
*
* Topology: one saff; its outputs dq and dqb drive nothing but their own wire
* load (the saff carries it).  Cost: 33 devices.
.subckt fo1_dummy in clk vdd vss
Xpd_dummy in clk dq dqb vdd vss saff
.ends fo1_dummy
