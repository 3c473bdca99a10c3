# Benches: a vector lost between two runs of a .control loop

- Symptom: in the fine bench, tau was gone after the second run of a band; in the line bench, `name$&k\_ps` did not expand.
- Cause: a vector first made after a `run` lives in that run's plot and is not seen after the next `run`; ngspice does not expand a vector inside a name that way.
- Fix: the vectors are made in the const plot at the top of the .control section, and names are built with `set kk` and `{$kk}`.
