# fine bench: no operating point at the fast corner

- Symptom: the fine bench's operating point failed at ff_0p735V_m20C (-20 C): gmin and source stepping both failed.
- Cause: the two pulse_gen cells on fine line 1's output in the first deck; a pulse_gen alone converges, and no deeper cause was found.
- Fix: the bench loads fo1 with the reset inverter and MOS capacitors equal to the two pulse generators' input gates (3n + 3p fins each), the load that fine line 1 sees in the dll.
