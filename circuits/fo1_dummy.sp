* fo1_dummy: the phase detector's load, hung on fine line 1's output (level)
*
* Ports (subcircuit order):
*   in    input   fo1, the output of fine line 1
*   clk   input   ck_tdc, the clock of the phase detector
*   vdd vss supply
*
* Function: fine line 2's output fo2 drives the phase detector (a saff d pin
* clocked by ck_tdc) and, through fo2_dummy, the set and reset edge load of
* fo1; fine line 1's output fo1 drives the set and reset edge circuits and,
* through this level, a saff d pin clocked by the same ck_tdc.  So both fine
* lines see the same load, and the two paths keep the same delay (the set path
* runs DK cells and DF fine codes from the period path, docs/design.md).  The
* saff's d pin load (inverter 1n/1p and the input device behind two
* transmission gates) depends on its clock phase, so the dummy is a whole saff
* on the same clock, not a capacitor.
*
* Topology: one saff; its outputs dq and dqb drive nothing but their own wire
* load (the saff carries it).  Cost: 32 devices.
.subckt fo1_dummy in clk vdd vss
Xpd_dummy in clk dq dqb vdd vss saff
.ends fo1_dummy
