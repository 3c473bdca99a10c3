# fine bench: no operating point at the fast corner

- Symptom: at ff_0p735V_m20C (-20 C) the fine bench with the two real pulse_gen cells on fine line 1 (and the SR latch behind them) found no operating point: "Transient solution failed", node voltages of 1e40 V and NaN after about 700 Newton iterations. The bench had run on MOS-capacitor stand-ins for the pulse generators' inputs. Without the SR latch it failed the same way; without the pulse generators it converged, only after dynamic gmin stepping.
- What was found (bare ngspice runs of the bench's operating point): at -20 C ngspice reports a singular matrix at the internal drain and source nodes (`#di`) of MOS capacitors (source, drain and bulk on one rail) and at ck_tdc; the pulse generators add two such capacitors (d2, d4) behind inverters, where the divergence was largest (1e67 to 1e71 V). A small cell run (rx into cdc, vdc and tspc_div8) failed too; a single MOS capacitor alone converges. Not found: why the compiled device model leaves those nodes singular at DC; .option rshunt=1e12 and 1e9, gmin=1e-10, noopiter, KLU off, and nodesets on every pulse generator node did not help.
- Fix (benches/fine.sp and benches/line.sp): the operating point comes from a pseudo-transient at every corner (`optran 0 0 0 2p 300p 100p`: no Newton, gmin or source stepping, supplies ramped over 100 ps, 300 ps at 2 ps steps). The fine bench now carries the real pulse generators and SR latch at every corner.
- Seen on the way: the line bench's operating point at ff -20 C put the phase detector saff's output latch at its metastable point (q = qb = 0.36 V); the first clock edge resolves it.
