# Logic: a coarse step held for good by the multiplexer timing rule

- Symptom: in the loop bench (tt_0p70V_25C, presets m2 = 7, f = 14, DK = -1) the fine code reached 15 and stayed there for the rest of the 60 cycles; rule_wait rose at 5.2 ns and no coarse step was made.
- Cause: the rule compared the TDC's levels of the old and the new tap at the TDC's sampling instant (q[6] = 0, q[7] = 1: the falling edge stood between taps t7 and t8), but the select change lands about 60 ps later, when that edge has moved three cells on and both taps are low.
- Fix: the rule reads the taps RULE_SHIFT cells back, q[m - 3] == q[m' - 3] for band 1 at the typical corner (rtl/fine_ctrl.sv); the rerun made its coarse step at cycle 21 and locked (tests/cases/ctrl_preset_tb.sv holds a step that only the shifted rule holds back).
