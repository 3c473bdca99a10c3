# coarse_cell: uneven band steps with 1:2:4 capacitors

- Symptom: band 3 to 4 added 1.3 ps while band 2 to 3 added 4.4 ps (tt).
- Cause: each band bit's load carries a fixed wire and keeper part, and the switch channel is itself a large part of the load, so 1:2:4 capacitor fins do not give 1:2:4 delay.
- Fix: capacitor fins 3/14/36 with switches 2/4/8 on the cell output (3/10/25 in vdc), set by simulation of the line bench.
