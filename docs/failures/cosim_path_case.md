# d_cosim: the compiled logic's path read in lower case

- Symptom: the agree bench's first runs under `signoff sim` stopped in the model run with "Unable to open input file" for the track preset's compiled logic, at every corner; a bench copy of the project in a folder whose name held upper case letters failed the same way in the model bench's own cold start.
- Cause: ngspice reads a .model line in lower case, d_cosim's sim_args string too, so a path with upper case letters names another file. The sign-off run folders are named after the corners (tt_0p70V_25C), and the bench had put the compiled logic in its run folder.
- Fix: model/agree.tcl compiles the track preset into the project's build/rtl, in a folder named by the run folder's name in lower case, as the model bench's and the loop's logic already lie in build/rtl. The project's root must be a lower case path (every d_cosim bench shares this); not checked by a test.
