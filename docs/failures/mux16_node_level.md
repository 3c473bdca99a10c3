# mux16: section node sat too high, delay depended on the section

- Symptom: the active section node sat at 0.215 V at tt with a single nfin=1 pull-up; a single-stack NAND4 combiner gave an 11 ps spread of delay between sections (a NAND2/NOR2/INV tree 27 to 30 ps with a 4 ps spread).
- Cause: the pull-up was too strong against the nmos stacks; the stack position of each section in the combiner set its delay.
- Fix: a series pull-up of two pmos and select nmos of nfin=3; a NAND4 combiner with two stacks in opposite order.
