# Logic: d_cosim returned wrong bits on a wide port

- Symptom: a 40-bit pass-through module in d_cosim returned input bit 3 on output bit 35.
- Cause: the Icarus shim of d_cosim carries one 32-bit word per port.
- Fix: loquart_ctrl has vector ports of at most 32 bits (two inputs, three outputs), listed in rtl/README.md.
