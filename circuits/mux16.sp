* mux16: pseudo-NMOS 16:1 tap multiplexer
*
* Ports (subcircuit order):
*   in0 .. in15  input   taps of the coarse line (clock edges)
*   s0 .. s3     input   Gray-ordered select, s0 the LSB: in<k> is selected
*                        when {s3,s2,s1,s0} = k ^ (k >> 1), so that a step of
*                        one tap changes one select bit and the decoder never
*                        passes through a third tap (digital levels from the
*                        logic)
*   out          output  out = in[s], same polarity (drives a fine_line input)
*   vdd          supply
*   vss          supply
*
* Topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II-D, there 32:1 from 8:1 pseudo-NMOS
* sections and a NAND/NOR combiner): four 4:1 pseudo-NMOS sections and a
* static combiner.
* - Decoder, static CMOS: inverters make s0_b .. s3_b; NAND2 of s3/s2 give the
*   section enables sec<j>_b (low = section j active), inverters their
*   complements sec<j>_en; NAND2 of s1/s0 give lsb<i>_b; NOR2 of sec<j>_b and
*   lsb<i>_b give the one-hot selects sel<k>, k = 4j + i. The select is
*   Gray-ordered: section j is the Gray pair {s3,s2} = j ^ (j >> 1) (sec2 is
*   s3 s2 = 11, sec3 is 10), and tap k takes the position decode lsb<c>_b
*   with c = (k ^ (k >> 1)) mod 4, so position order runs 0 1 3 2 in
*   sections 0 and 2 and 2 3 1 0 in sections 1 and 3. A step k to k +- 1
*   then flips one input of the decoder: one NOR output falls and its
*   neighbour rises, and no other sel<k> moves. (The Gray order is wiring
*   only: same devices and sizes as the binary decoder it replaced.)
* - Section j: node y<j> with a pmos pull-up (two nfin 1 in series, gate
*   sec<j>_b) and four pull-down stacks, select nmos on top (gate sel<k>) and
*   data nmos at the bottom (gate in<k>), as in the reference; the select on
*   top keeps the other taps' edges off y<j>. Active section: y<j> = not in[s].
*   A disabled section has its pull-up off and every select of it low, and a
*   hold pmos (nfin 1, gate sec<j>_en) keeps y<j> at vdd: no static current, and
*   the combiner sees a steady 1.
* - Combiner: out = nand(y0, y1, y2, y3), one pmos nfin 2 per input and two
*   nmos stacks in parallel in opposite order (nfin 3), so that each input sits
*   once near out and once near vss. With a single stack the in->out delay
*   depended on the input's place in the stack by 11 ps (tt 25 C).
*
* Sizes and their reasons (loads counted from the netlists; figures from
* the runs below):
* - Data nmos nfin 2: its gate is a load on the tap. Each tap t(k+1) drives
*   one TDC flop (saff d pin: inverter 1n/1p and an input device of 1 fin
*   behind two transmission gates, 3 fins of gate), the data nmos of both
*   multiplexers (2 fins each) and the next cell's input (nmos 3, pmos 2;
*   none after t16), so the two multiplexers are 4 of the tap's 12 fins of
*   gate. In the stack under the select nmos it pulls the active node down
*   against the series pull-up: the low levels below.
* - Select nmos nfin 3 and the series pull-up (two pmos nfin 1, ratio): low
*   level of the active node 0.076 V = 0.114 vdd at ss 0.665 V 105 C (aim:
*   under 0.15 vdd), 0.086 V at tt, 0.100 V = 0.136 vdd at ff -20 C. With one
*   nfin 1 pull-up and select nfin 2 the low level was 0.215 V at tt 25 C.
*   Static current while the selected tap is high: 19.7 uA at tt 25 C, none
*   while it is low.
* - Combiner pmos nfin 2 against nmos stacks nfin 3: sets rise against fall of
*   in->out. pmos nfin 3 made the falling edge 4.2 ps slower, nmos stacks
*   nfin 2 with select nfin 3 made it 3.8 ps slower (tt 25 C).
* - Decoder (112 devices), static: the selects change only at a coarse step,
*   so the decoder's sizes set the select -> out time of a step (below) and
*   nothing on the tap path. Its loads, gate fins per net:
*   s0_b .. s3_b (inverters nfin 1/1, the least size) drive two NAND2s each,
*     6 to 8 fins;
*   sec<j>_b (NAND2, pmos nfin 1 each, series nmos nfin 2 each: two 2-fin
*     nmos in series conduct about as one 1-fin nmos, 43.3 uA at tt, against
*     38.9 uA for one pmos fin, the kit's saturation currents) drives the
*     section's pull-up pair (2 fins), its inverter (2) and four NOR2 inputs
*     (3 each): 16 fins;
*   sec<j>_en (inverter nfin 1/1) drives the hold pmos of its section (1);
*   lsb<i>_b (NAND2, pmos nfin 2 each, series nmos nfin 2) drives four NOR2
*     inputs, one in each section: 12 fins;
*   sel<k> (NOR2, series pmos nfin 2 each, parallel nmos nfin 1 each) drives
*     one select nmos (3 fins) and its wire.
*   The decoder's sizes were not swept: the select -> out times below, up to
*   58.1 ps at ss 105 C, are the figure they give, and the multiplexer rule
*   (mux bench, not built yet) is where their margin is to be read.
*
* Simulated with a fine_line (code 0) as load and its stand-in load behind it,
* taps through 100 ohm with 12 ps edges at 4 GHz, all 16 taps toggling, codes
* 0 3 5 10 12 15; in->out rise / fall delay:
*   tt 0.70 V 25 C:   23.7 .. 24.7 / 23.3 .. 23.6 ps, rise - fall +0.4 .. +1.1 ps
*   ss 0.665 V 105 C: 31.3 .. 32.8 / 34.5 .. 35.1 ps, rise - fall -3.2 .. -2.2 ps
*   ff 0.735 V -20 C: 18.8 .. 19.6 / 16.7 .. 16.9 ps, rise - fall +2.2 .. +2.7 ps
*   Codes of sections 1 and 2 (in4 .. in11) are 1 ps (tt) slower on the rising
*   edge: their inputs sit in the middle of both combiner stacks.
* Select -> out (one select bit toggled, 10 ps edges behind 100 ohm):
*   tt 25 C 30.3 .. 42.5 ps, ss 105 C 42.5 .. 58.1 ps, ff -20 C 22.9 .. 32.5 ps;
*   slowest for s2 (change of section).
*
* Device count: decoder 112, sections 44, combiner 12 = 168.

.subckt mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 s0 s1 s2 s3 out vdd vss
* select complements
Ninv_s0_p s0_b s0 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s0_n s0_b s0 vss vss nmos_lvt l=20n nfin=1
Ninv_s1_p s1_b s1 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s1_n s1_b s1 vss vss nmos_lvt l=20n nfin=1
Ninv_s2_p s2_b s2 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s2_n s2_b s2 vss vss nmos_lvt l=20n nfin=1
Ninv_s3_p s3_b s3 vdd vdd pmos_lvt l=20n nfin=1
Ninv_s3_n s3_b s3 vss vss nmos_lvt l=20n nfin=1
* section decode from s3 s2: sec<j>_b low enables section j (pull-up on);
* sec<j>_en is its complement (hold device of a disabled section on)
Nnand_sec0_pa sec0_b s3_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec0_pb sec0_b s2_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec0_na sec0_b s3_b nand_sec0_m vss nmos_lvt l=20n nfin=2
Nnand_sec0_nb nand_sec0_m s2_b vss vss nmos_lvt l=20n nfin=2
Ninv_sec0_p sec0_en sec0_b vdd vdd pmos_lvt l=20n nfin=1
Ninv_sec0_n sec0_en sec0_b vss vss nmos_lvt l=20n nfin=1
Nnand_sec1_pa sec1_b s3_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec1_pb sec1_b s2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec1_na sec1_b s3_b nand_sec1_m vss nmos_lvt l=20n nfin=2
Nnand_sec1_nb nand_sec1_m s2 vss vss nmos_lvt l=20n nfin=2
Ninv_sec1_p sec1_en sec1_b vdd vdd pmos_lvt l=20n nfin=1
Ninv_sec1_n sec1_en sec1_b vss vss nmos_lvt l=20n nfin=1
Nnand_sec2_pa sec2_b s3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec2_pb sec2_b s2 vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec2_na sec2_b s3 nand_sec2_m vss nmos_lvt l=20n nfin=2
Nnand_sec2_nb nand_sec2_m s2 vss vss nmos_lvt l=20n nfin=2
Ninv_sec2_p sec2_en sec2_b vdd vdd pmos_lvt l=20n nfin=1
Ninv_sec2_n sec2_en sec2_b vss vss nmos_lvt l=20n nfin=1
Nnand_sec3_pa sec3_b s3 vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec3_pb sec3_b s2_b vdd vdd pmos_lvt l=20n nfin=1
Nnand_sec3_na sec3_b s3 nand_sec3_m vss nmos_lvt l=20n nfin=2
Nnand_sec3_nb nand_sec3_m s2_b vss vss nmos_lvt l=20n nfin=2
Ninv_sec3_p sec3_en sec3_b vdd vdd pmos_lvt l=20n nfin=1
Ninv_sec3_n sec3_en sec3_b vss vss nmos_lvt l=20n nfin=1
* position decode from s1 s0: lsb<i>_b low selects position i in a section
Nnand_lsb0_pa lsb0_b s1_b vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb0_pb lsb0_b s0_b vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb0_na lsb0_b s1_b nand_lsb0_m vss nmos_lvt l=20n nfin=2
Nnand_lsb0_nb nand_lsb0_m s0_b vss vss nmos_lvt l=20n nfin=2
Nnand_lsb1_pa lsb1_b s1_b vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb1_pb lsb1_b s0 vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb1_na lsb1_b s1_b nand_lsb1_m vss nmos_lvt l=20n nfin=2
Nnand_lsb1_nb nand_lsb1_m s0 vss vss nmos_lvt l=20n nfin=2
Nnand_lsb2_pa lsb2_b s1 vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb2_pb lsb2_b s0_b vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb2_na lsb2_b s1 nand_lsb2_m vss nmos_lvt l=20n nfin=2
Nnand_lsb2_nb nand_lsb2_m s0_b vss vss nmos_lvt l=20n nfin=2
Nnand_lsb3_pa lsb3_b s1 vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb3_pb lsb3_b s0 vdd vdd pmos_lvt l=20n nfin=2
Nnand_lsb3_na lsb3_b s1 nand_lsb3_m vss nmos_lvt l=20n nfin=2
Nnand_lsb3_nb nand_lsb3_m s0 vss vss nmos_lvt l=20n nfin=2
* one-hot selects: sel<k> = not(sec<j>_b or lsb<i>_b), k = 4j + i
Nnor_sel0_pa nor_sel0_m sec0_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel0_pb sel0 lsb0_b nor_sel0_m vdd pmos_lvt l=20n nfin=2
Nnor_sel0_na sel0 sec0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel0_nb sel0 lsb0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel1_pa nor_sel1_m sec0_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel1_pb sel1 lsb1_b nor_sel1_m vdd pmos_lvt l=20n nfin=2
Nnor_sel1_na sel1 sec0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel1_nb sel1 lsb1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel2_pa nor_sel2_m sec0_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel2_pb sel2 lsb3_b nor_sel2_m vdd pmos_lvt l=20n nfin=2
Nnor_sel2_na sel2 sec0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel2_nb sel2 lsb3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel3_pa nor_sel3_m sec0_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel3_pb sel3 lsb2_b nor_sel3_m vdd pmos_lvt l=20n nfin=2
Nnor_sel3_na sel3 sec0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel3_nb sel3 lsb2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel4_pa nor_sel4_m sec1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel4_pb sel4 lsb2_b nor_sel4_m vdd pmos_lvt l=20n nfin=2
Nnor_sel4_na sel4 sec1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel4_nb sel4 lsb2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel5_pa nor_sel5_m sec1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel5_pb sel5 lsb3_b nor_sel5_m vdd pmos_lvt l=20n nfin=2
Nnor_sel5_na sel5 sec1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel5_nb sel5 lsb3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel6_pa nor_sel6_m sec1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel6_pb sel6 lsb1_b nor_sel6_m vdd pmos_lvt l=20n nfin=2
Nnor_sel6_na sel6 sec1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel6_nb sel6 lsb1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel7_pa nor_sel7_m sec1_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel7_pb sel7 lsb0_b nor_sel7_m vdd pmos_lvt l=20n nfin=2
Nnor_sel7_na sel7 sec1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel7_nb sel7 lsb0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel8_pa nor_sel8_m sec2_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel8_pb sel8 lsb0_b nor_sel8_m vdd pmos_lvt l=20n nfin=2
Nnor_sel8_na sel8 sec2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel8_nb sel8 lsb0_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel9_pa nor_sel9_m sec2_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel9_pb sel9 lsb1_b nor_sel9_m vdd pmos_lvt l=20n nfin=2
Nnor_sel9_na sel9 sec2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel9_nb sel9 lsb1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel10_pa nor_sel10_m sec2_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel10_pb sel10 lsb3_b nor_sel10_m vdd pmos_lvt l=20n nfin=2
Nnor_sel10_na sel10 sec2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel10_nb sel10 lsb3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel11_pa nor_sel11_m sec2_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel11_pb sel11 lsb2_b nor_sel11_m vdd pmos_lvt l=20n nfin=2
Nnor_sel11_na sel11 sec2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel11_nb sel11 lsb2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel12_pa nor_sel12_m sec3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel12_pb sel12 lsb2_b nor_sel12_m vdd pmos_lvt l=20n nfin=2
Nnor_sel12_na sel12 sec3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel12_nb sel12 lsb2_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel13_pa nor_sel13_m sec3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel13_pb sel13 lsb3_b nor_sel13_m vdd pmos_lvt l=20n nfin=2
Nnor_sel13_na sel13 sec3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel13_nb sel13 lsb3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel14_pa nor_sel14_m sec3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel14_pb sel14 lsb1_b nor_sel14_m vdd pmos_lvt l=20n nfin=2
Nnor_sel14_na sel14 sec3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel14_nb sel14 lsb1_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel15_pa nor_sel15_m sec3_b vdd vdd pmos_lvt l=20n nfin=2
Nnor_sel15_pb sel15 lsb0_b nor_sel15_m vdd pmos_lvt l=20n nfin=2
Nnor_sel15_na sel15 sec3_b vss vss nmos_lvt l=20n nfin=1
Nnor_sel15_nb sel15 lsb0_b vss vss nmos_lvt l=20n nfin=1
* section 0: inputs in0 .. in3 onto node y0 (y0 = not in[s] when active, held high when not)
Npu0_a pu0 sec0_b vdd vdd pmos_lvt l=20n nfin=1
Npu0_b y0 sec0_b pu0 vdd pmos_lvt l=20n nfin=1
Nhold0 y0 sec0_en vdd vdd pmos_lvt l=20n nfin=1
Nsel0 y0 sel0 st0 vss nmos_lvt l=20n nfin=3
Ndat0 st0 in0 vss vss nmos_lvt l=20n nfin=2
Nsel1 y0 sel1 st1 vss nmos_lvt l=20n nfin=3
Ndat1 st1 in1 vss vss nmos_lvt l=20n nfin=2
Nsel2 y0 sel2 st2 vss nmos_lvt l=20n nfin=3
Ndat2 st2 in2 vss vss nmos_lvt l=20n nfin=2
Nsel3 y0 sel3 st3 vss nmos_lvt l=20n nfin=3
Ndat3 st3 in3 vss vss nmos_lvt l=20n nfin=2
* section 1: inputs in4 .. in7 onto node y1 (y1 = not in[s] when active, held high when not)
Npu1_a pu1 sec1_b vdd vdd pmos_lvt l=20n nfin=1
Npu1_b y1 sec1_b pu1 vdd pmos_lvt l=20n nfin=1
Nhold1 y1 sec1_en vdd vdd pmos_lvt l=20n nfin=1
Nsel4 y1 sel4 st4 vss nmos_lvt l=20n nfin=3
Ndat4 st4 in4 vss vss nmos_lvt l=20n nfin=2
Nsel5 y1 sel5 st5 vss nmos_lvt l=20n nfin=3
Ndat5 st5 in5 vss vss nmos_lvt l=20n nfin=2
Nsel6 y1 sel6 st6 vss nmos_lvt l=20n nfin=3
Ndat6 st6 in6 vss vss nmos_lvt l=20n nfin=2
Nsel7 y1 sel7 st7 vss nmos_lvt l=20n nfin=3
Ndat7 st7 in7 vss vss nmos_lvt l=20n nfin=2
* section 2: inputs in8 .. in11 onto node y2 (y2 = not in[s] when active, held high when not)
Npu2_a pu2 sec2_b vdd vdd pmos_lvt l=20n nfin=1
Npu2_b y2 sec2_b pu2 vdd pmos_lvt l=20n nfin=1
Nhold2 y2 sec2_en vdd vdd pmos_lvt l=20n nfin=1
Nsel8 y2 sel8 st8 vss nmos_lvt l=20n nfin=3
Ndat8 st8 in8 vss vss nmos_lvt l=20n nfin=2
Nsel9 y2 sel9 st9 vss nmos_lvt l=20n nfin=3
Ndat9 st9 in9 vss vss nmos_lvt l=20n nfin=2
Nsel10 y2 sel10 st10 vss nmos_lvt l=20n nfin=3
Ndat10 st10 in10 vss vss nmos_lvt l=20n nfin=2
Nsel11 y2 sel11 st11 vss nmos_lvt l=20n nfin=3
Ndat11 st11 in11 vss vss nmos_lvt l=20n nfin=2
* section 3: inputs in12 .. in15 onto node y3 (y3 = not in[s] when active, held high when not)
Npu3_a pu3 sec3_b vdd vdd pmos_lvt l=20n nfin=1
Npu3_b y3 sec3_b pu3 vdd pmos_lvt l=20n nfin=1
Nhold3 y3 sec3_en vdd vdd pmos_lvt l=20n nfin=1
Nsel12 y3 sel12 st12 vss nmos_lvt l=20n nfin=3
Ndat12 st12 in12 vss vss nmos_lvt l=20n nfin=2
Nsel13 y3 sel13 st13 vss nmos_lvt l=20n nfin=3
Ndat13 st13 in13 vss vss nmos_lvt l=20n nfin=2
Nsel14 y3 sel14 st14 vss nmos_lvt l=20n nfin=3
Ndat14 st14 in14 vss vss nmos_lvt l=20n nfin=2
Nsel15 y3 sel15 st15 vss nmos_lvt l=20n nfin=3
Ndat15 st15 in15 vss vss nmos_lvt l=20n nfin=2
* combiner: out = nand(y0, y1, y2, y3) = in[s]; two pull-down stacks in
* opposite order, so that every input sits once high and once low in a stack
Ncmb_p0 out y0 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p1 out y1 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p2 out y2 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_p3 out y3 vdd vdd pmos_lvt l=20n nfin=2
Ncmb_a0 out y0 am0 vss nmos_lvt l=20n nfin=3
Ncmb_a1 am0 y1 am1 vss nmos_lvt l=20n nfin=3
Ncmb_a2 am1 y2 am2 vss nmos_lvt l=20n nfin=3
Ncmb_a3 am2 y3 vss vss nmos_lvt l=20n nfin=3
Ncmb_b0 out y3 bm0 vss nmos_lvt l=20n nfin=3
Ncmb_b1 bm0 y2 bm1 vss nmos_lvt l=20n nfin=3
Ncmb_b2 bm1 y1 bm2 vss nmos_lvt l=20n nfin=3
Ncmb_b3 bm2 y0 vss vss nmos_lvt l=20n nfin=3
* estimated wire loads on every driven net
Cw_s0_b s0_b vss {0.15f*wire_scale*cscale}
Cw_s1_b s1_b vss {0.15f*wire_scale*cscale}
Cw_s2_b s2_b vss {0.15f*wire_scale*cscale}
Cw_s3_b s3_b vss {0.15f*wire_scale*cscale}
Cw_sec0_b sec0_b vss {0.15f*wire_scale*cscale}
Cw_nand_sec0_m nand_sec0_m vss {0.15f*wire_scale*cscale}
Cw_sec0_en sec0_en vss {0.15f*wire_scale*cscale}
Cw_sec1_b sec1_b vss {0.15f*wire_scale*cscale}
Cw_nand_sec1_m nand_sec1_m vss {0.15f*wire_scale*cscale}
Cw_sec1_en sec1_en vss {0.15f*wire_scale*cscale}
Cw_sec2_b sec2_b vss {0.15f*wire_scale*cscale}
Cw_nand_sec2_m nand_sec2_m vss {0.15f*wire_scale*cscale}
Cw_sec2_en sec2_en vss {0.15f*wire_scale*cscale}
Cw_sec3_b sec3_b vss {0.15f*wire_scale*cscale}
Cw_nand_sec3_m nand_sec3_m vss {0.15f*wire_scale*cscale}
Cw_sec3_en sec3_en vss {0.15f*wire_scale*cscale}
Cw_lsb0_b lsb0_b vss {0.15f*wire_scale*cscale}
Cw_nand_lsb0_m nand_lsb0_m vss {0.15f*wire_scale*cscale}
Cw_lsb1_b lsb1_b vss {0.15f*wire_scale*cscale}
Cw_nand_lsb1_m nand_lsb1_m vss {0.15f*wire_scale*cscale}
Cw_lsb2_b lsb2_b vss {0.15f*wire_scale*cscale}
Cw_nand_lsb2_m nand_lsb2_m vss {0.15f*wire_scale*cscale}
Cw_lsb3_b lsb3_b vss {0.15f*wire_scale*cscale}
Cw_nand_lsb3_m nand_lsb3_m vss {0.15f*wire_scale*cscale}
Cw_nor_sel0_m nor_sel0_m vss {0.15f*wire_scale*cscale}
Cw_sel0 sel0 vss {0.15f*wire_scale*cscale}
Cw_nor_sel1_m nor_sel1_m vss {0.15f*wire_scale*cscale}
Cw_sel1 sel1 vss {0.15f*wire_scale*cscale}
Cw_nor_sel2_m nor_sel2_m vss {0.15f*wire_scale*cscale}
Cw_sel2 sel2 vss {0.15f*wire_scale*cscale}
Cw_nor_sel3_m nor_sel3_m vss {0.15f*wire_scale*cscale}
Cw_sel3 sel3 vss {0.15f*wire_scale*cscale}
Cw_nor_sel4_m nor_sel4_m vss {0.15f*wire_scale*cscale}
Cw_sel4 sel4 vss {0.15f*wire_scale*cscale}
Cw_nor_sel5_m nor_sel5_m vss {0.15f*wire_scale*cscale}
Cw_sel5 sel5 vss {0.15f*wire_scale*cscale}
Cw_nor_sel6_m nor_sel6_m vss {0.15f*wire_scale*cscale}
Cw_sel6 sel6 vss {0.15f*wire_scale*cscale}
Cw_nor_sel7_m nor_sel7_m vss {0.15f*wire_scale*cscale}
Cw_sel7 sel7 vss {0.15f*wire_scale*cscale}
Cw_nor_sel8_m nor_sel8_m vss {0.15f*wire_scale*cscale}
Cw_sel8 sel8 vss {0.15f*wire_scale*cscale}
Cw_nor_sel9_m nor_sel9_m vss {0.15f*wire_scale*cscale}
Cw_sel9 sel9 vss {0.15f*wire_scale*cscale}
Cw_nor_sel10_m nor_sel10_m vss {0.15f*wire_scale*cscale}
Cw_sel10 sel10 vss {0.15f*wire_scale*cscale}
Cw_nor_sel11_m nor_sel11_m vss {0.15f*wire_scale*cscale}
Cw_sel11 sel11 vss {0.15f*wire_scale*cscale}
Cw_nor_sel12_m nor_sel12_m vss {0.15f*wire_scale*cscale}
Cw_sel12 sel12 vss {0.15f*wire_scale*cscale}
Cw_nor_sel13_m nor_sel13_m vss {0.15f*wire_scale*cscale}
Cw_sel13 sel13 vss {0.15f*wire_scale*cscale}
Cw_nor_sel14_m nor_sel14_m vss {0.15f*wire_scale*cscale}
Cw_sel14 sel14 vss {0.15f*wire_scale*cscale}
Cw_nor_sel15_m nor_sel15_m vss {0.15f*wire_scale*cscale}
Cw_sel15 sel15 vss {0.15f*wire_scale*cscale}
Cw_pu0 pu0 vss {0.15f*wire_scale*cscale}
Cw_y0 y0 vss {0.15f*wire_scale*cscale}
Cw_st0 st0 vss {0.15f*wire_scale*cscale}
Cw_st1 st1 vss {0.15f*wire_scale*cscale}
Cw_st2 st2 vss {0.15f*wire_scale*cscale}
Cw_st3 st3 vss {0.15f*wire_scale*cscale}
Cw_pu1 pu1 vss {0.15f*wire_scale*cscale}
Cw_y1 y1 vss {0.15f*wire_scale*cscale}
Cw_st4 st4 vss {0.15f*wire_scale*cscale}
Cw_st5 st5 vss {0.15f*wire_scale*cscale}
Cw_st6 st6 vss {0.15f*wire_scale*cscale}
Cw_st7 st7 vss {0.15f*wire_scale*cscale}
Cw_pu2 pu2 vss {0.15f*wire_scale*cscale}
Cw_y2 y2 vss {0.15f*wire_scale*cscale}
Cw_st8 st8 vss {0.15f*wire_scale*cscale}
Cw_st9 st9 vss {0.15f*wire_scale*cscale}
Cw_st10 st10 vss {0.15f*wire_scale*cscale}
Cw_st11 st11 vss {0.15f*wire_scale*cscale}
Cw_pu3 pu3 vss {0.15f*wire_scale*cscale}
Cw_y3 y3 vss {0.15f*wire_scale*cscale}
Cw_st12 st12 vss {0.15f*wire_scale*cscale}
Cw_st13 st13 vss {0.15f*wire_scale*cscale}
Cw_st14 st14 vss {0.15f*wire_scale*cscale}
Cw_st15 st15 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
Cw_am0 am0 vss {0.15f*wire_scale*cscale}
Cw_am1 am1 vss {0.15f*wire_scale*cscale}
Cw_am2 am2 vss {0.15f*wire_scale*cscale}
Cw_bm0 bm0 vss {0.15f*wire_scale*cscale}
Cw_bm1 bm1 vss {0.15f*wire_scale*cscale}
Cw_bm2 bm2 vss {0.15f*wire_scale*cscale}
.ends mux16
