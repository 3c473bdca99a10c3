# soft_rst: a short pulse can be lost in the register crossing

- Symptom: a soft_rst = 1 that the host clears at its next write, one clk_hk cycle later, can miss clk_log: the logic neither resets nor calibrates again, and no register shows it. Found by reading rtl/regs.sv; no run made it.
- Cause: the crossing (rtl/regs.sv, Crossing) takes the control bundle into bundle_hk only at a toggle of req, and toggles req only once the previous toggle has come back as ack: one transfer takes about two cycles of each clock, 39 ns at tt (docs/design.md, the band change). A 1 that stands in register 0 between two such edges never crosses. While clk_log is stopped the crossing waits, so a pulse written then is lost unless it stands until clk_log runs again.
- Fix: the host holds soft_rst at 1 for at least five clk_hk cycles (rtl/README.md, register 0; docs/design.md, the band change), as the model bench's band change does. Not made: a clk_hk flop that keeps a written 1 until a transfer has carried it, so that a pulse of any length resets once; on signoff/pending as soft_rst_pulse_loss.
- Attempts: none.
