# Model and agree benches: the shared block table was never shared

- Symptom: in the CI run of `signoff run signoff/loquart.toml` at commit f99e27e the shared folder build/signoff/loquart/spec/.blockmeas held six keys for three corners: the model and agree benches each measured the blocks at every corner, about 4 minutes of ngspice a run twice over.
- Cause: the key was the md5 of the header and $SIGNOFF_NETLIST as given, and the netlist that signoff writes for a bench opens with a comment naming the bench ("* The cells of bench model" against "... agree"), so the two keys differed though every element line was the same.
- Fix: model/model_bench.tcl leaves comment lines out of the key (commit 10c804c); the CI run at that commit held three keys, the agree bench's notes say it took the model bench's table at each corner.
- Since: the shared table is gone. The rules of the project say that benches share no results and write no cache, so each of the model, agree and loop benches now measures its own blocks at its corner in its own run folder (model/model_bench.tcl; docs/failures/model_bench_time.md has what that costs and what made it affordable).
