* coarse_line: level of the coarse delay line, cdc and 16 coarse_cell in series
*
* Ports (subcircuit order):
*   in            input   clock from the receiver (clk_rx)
*   t1 .. t16     output  taps, the outputs of cells 1 to 16
*   en0 .. en15   input   cell enables; en_k enables the cell that drives t(k+1)
*   b0 b1 b2      input   band code, shared by all 16 cells
*   vdd vss       supply
*
* The constant delay cell cdc feeds the first cell, so that the line starts
* one cdc delay after the receiver, as the variable delay cell vdc that clocks
* the time-to-digital converter does with its half-cell bit at 0
* (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With Adjustable Duty
* Cycles, Sections II-A and II-B).  Level only: it instantiates cells and has
* no devices of its own; every net here is an output of a cell, which carries
* its own wire load.
.subckt coarse_line in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 b0 b1 b2 vdd vss
Xcdc in cdc_out vdd vss cdc
Xcell1 cdc_out t1 en0 b0 b1 b2 vdd vss coarse_cell
Xcell2 t1 t2 en1 b0 b1 b2 vdd vss coarse_cell
Xcell3 t2 t3 en2 b0 b1 b2 vdd vss coarse_cell
Xcell4 t3 t4 en3 b0 b1 b2 vdd vss coarse_cell
Xcell5 t4 t5 en4 b0 b1 b2 vdd vss coarse_cell
Xcell6 t5 t6 en5 b0 b1 b2 vdd vss coarse_cell
Xcell7 t6 t7 en6 b0 b1 b2 vdd vss coarse_cell
Xcell8 t7 t8 en7 b0 b1 b2 vdd vss coarse_cell
Xcell9 t8 t9 en8 b0 b1 b2 vdd vss coarse_cell
Xcell10 t9 t10 en9 b0 b1 b2 vdd vss coarse_cell
Xcell11 t10 t11 en10 b0 b1 b2 vdd vss coarse_cell
Xcell12 t11 t12 en11 b0 b1 b2 vdd vss coarse_cell
Xcell13 t12 t13 en12 b0 b1 b2 vdd vss coarse_cell
Xcell14 t13 t14 en13 b0 b1 b2 vdd vss coarse_cell
Xcell15 t14 t15 en14 b0 b1 b2 vdd vss coarse_cell
Xcell16 t15 t16 en15 b0 b1 b2 vdd vss coarse_cell
.ends coarse_line
