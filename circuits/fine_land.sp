* fine_land: landing latches of a fine code, loaded on the fine line's own
* output edge, on the input edge that mux16 lands its select on
*
* Ports (subcircuit order):
*   f0 .. f3   input   fine code from the logic (f0 the LSB); the logic changes
*                      it only after clk_log rises
*   clk        input   the output of the fine line that this code drives (fo1
*                      or fo2): the code lands on its rising edge
*   fen        input   landing enable from the mux16 in front of that fine
*                      line (its fen pin): high from the edge the select lands
*                      on until clk_log rises
*   frc        input   forced landing from the same mux16 (its frc pin): high
*                      in reset and when that multiplexer's output has stopped
*   q0 .. q3   output  the landed code, to the fine line's f0 .. f3 pins
*   vdd vss    supply
*
* Function: q = f, loaded while clk and fen are high (or while frc is high),
* held otherwise.  The decision of the landing cycle is mux16's alone: its fen
* rises at the rising edge of the multiplexer's output on which the select
* lands and stays high until clk_log rises, so the first rising edge of the
* fine output with fen high is that same input edge, leaving the fine line
* (the line's delay, 23 to 117 ps, is shorter than a period), and every later
* one lands the same code again.  So the select and the fine code land on one
* input edge whenever clk_log falls: the fine code reaches the fine line's
* switched loads after that edge has left the line, and the next edge, the
* one that the new select forms, takes both new codes (docs/design.md, D2).
* Before, this cell had an enable flop of its own on clk, which took clk_log
* at the fine output's fall, a fine-line delay after mux16's flop took it at
* the multiplexer output's fall: a clk_log fall between the two landed the
* fine code one input cycle before the select.
* Topology (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With
* Adjustable Duty Cycles, Section II-D): landing clock g_b = not((clk and fen)
* or frc) (an aoi21), g = not g_b; per bit an input inverter, a land_lat
* (transparent while g is high) and two inverters to the fine line's switch
* gates.
*
* Sizes and their reasons:
* - Output drivers nfin 2, 4, 8, 16 for bits 0..3 and the inverters before
*   them nfin 1, 1, 2, 4: the fine line's switch gates are nmos 6+6, 13+13,
*   30+30, 64+64 fins plus two park pmos of nfin 1 a bit, so each driver sees
*   a fanout of about 4 and its inverter 2 to 4 (the former drivers nfin 1,
*   2, 4, 8 behind the latch's keeper saw 7 to 16).
* - Landing clock aoi nmos nfin 5 (clk and fen), pmos 2, inverter nfin 6:
*   g_b drives the four latches' pmos clocks (3 fins each) and the inverter,
*   g their nmos clocks; the load on the fine line's output is the aoi input,
*   7 fins, the same on both fine lines (the former cell loaded it with 5: an
*   aoi input of 3 and an enable flop's inverter of 2).  The frc input nmos 1:
*   off the edge's path.
* - land_lat (clock 3, data 4): its header.
* - Input inverters: the least size (the code is stable long before it lands).
* Landing time (mux bench, the later landed bit's change after the fine
* output's rising edge, single wire load): 33.9 to 34.8 ps at tt_0p70V_25C
* (-20 C), 49.1 to 51.2 ps at ss_0p665V_105C (105 C), 27.6 to 28.5 ps at
* ff_0p735V_m20C (-20 C), against 45.7 to 47.0, 66.3 to 68.3 and 36.3 to
* 37.9 ps with the former cell (docs/failures/fine_land_late.md).
* The window of a fine-code landing is from the fine output's rising edge to
* the arrival of the falling edge at the first loaded node n1, about the
* input pulse less the fine line's delay; at 5 GHz with a long fine code at
* the slow corner the line's delay nears the pulse (docs/design.md).
*
* Device count: clock 8, per bit 2 + 10 + 2 + 2 = 16, 72 in all.
.subckt fine_land f0 f1 f2 f3 clk fen frc q0 q1 q2 q3 vdd vss
* landing clock: g_b = not((clk and fen) or frc); g = not g_b
Naoi_na g_b clk aoi_m vss nmos_lvt l=20n nfin=5
Naoi_nb aoi_m fen vss vss nmos_lvt l=20n nfin=5
Naoi_nc g_b frc vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_p clk vdd vdd pmos_lvt l=20n nfin=2
Naoi_pb aoi_p fen vdd vdd pmos_lvt l=20n nfin=2
Naoi_pc g_b frc aoi_p vdd pmos_lvt l=20n nfin=2
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=6
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=6
* per bit: fb<i> = not f<i>; latch ln<i> = not fb<i> = f<i>;
* ib<i> = not ln<i>; q<i> = not ib<i> = f<i>
Nfb0_p fb0 f0 vdd vdd pmos_lvt l=20n nfin=1
Nfb0_n fb0 f0 vss vss nmos_lvt l=20n nfin=1
Xl0 fb0 g g_b ln0 vdd vss land_lat
Nib0_p ib0 ln0 vdd vdd pmos_lvt l=20n nfin=1
Nib0_n ib0 ln0 vss vss nmos_lvt l=20n nfin=1
Ndrv0_p q0 ib0 vdd vdd pmos_lvt l=20n nfin=2
Ndrv0_n q0 ib0 vss vss nmos_lvt l=20n nfin=2
Nfb1_p fb1 f1 vdd vdd pmos_lvt l=20n nfin=1
Nfb1_n fb1 f1 vss vss nmos_lvt l=20n nfin=1
Xl1 fb1 g g_b ln1 vdd vss land_lat
Nib1_p ib1 ln1 vdd vdd pmos_lvt l=20n nfin=1
Nib1_n ib1 ln1 vss vss nmos_lvt l=20n nfin=1
Ndrv1_p q1 ib1 vdd vdd pmos_lvt l=20n nfin=4
Ndrv1_n q1 ib1 vss vss nmos_lvt l=20n nfin=4
Nfb2_p fb2 f2 vdd vdd pmos_lvt l=20n nfin=1
Nfb2_n fb2 f2 vss vss nmos_lvt l=20n nfin=1
Xl2 fb2 g g_b ln2 vdd vss land_lat
Nib2_p ib2 ln2 vdd vdd pmos_lvt l=20n nfin=2
Nib2_n ib2 ln2 vss vss nmos_lvt l=20n nfin=2
Ndrv2_p q2 ib2 vdd vdd pmos_lvt l=20n nfin=8
Ndrv2_n q2 ib2 vss vss nmos_lvt l=20n nfin=8
Nfb3_p fb3 f3 vdd vdd pmos_lvt l=20n nfin=1
Nfb3_n fb3 f3 vss vss nmos_lvt l=20n nfin=1
Xl3 fb3 g g_b ln3 vdd vss land_lat
Nib3_p ib3 ln3 vdd vdd pmos_lvt l=20n nfin=4
Nib3_n ib3 ln3 vss vss nmos_lvt l=20n nfin=4
Ndrv3_p q3 ib3 vdd vdd pmos_lvt l=20n nfin=16
Ndrv3_n q3 ib3 vss vss nmos_lvt l=20n nfin=16
* estimated wire loads on every driven net
Cw_aoi_m aoi_m vss {0.15f*wire_scale*cscale}
Cw_aoi_p aoi_p vss {0.15f*wire_scale*cscale}
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Cw_fb0 fb0 vss {0.15f*wire_scale*cscale}
Cw_ln0 ln0 vss {0.15f*wire_scale*cscale}
Cw_ib0 ib0 vss {0.15f*wire_scale*cscale}
Cw_q0 q0 vss {0.15f*wire_scale*cscale}
Cw_fb1 fb1 vss {0.15f*wire_scale*cscale}
Cw_ln1 ln1 vss {0.15f*wire_scale*cscale}
Cw_ib1 ib1 vss {0.15f*wire_scale*cscale}
Cw_q1 q1 vss {0.15f*wire_scale*cscale}
Cw_fb2 fb2 vss {0.15f*wire_scale*cscale}
Cw_ln2 ln2 vss {0.15f*wire_scale*cscale}
Cw_ib2 ib2 vss {0.15f*wire_scale*cscale}
Cw_q2 q2 vss {0.15f*wire_scale*cscale}
Cw_fb3 fb3 vss {0.15f*wire_scale*cscale}
Cw_ln3 ln3 vss {0.15f*wire_scale*cscale}
Cw_ib3 ib3 vss {0.15f*wire_scale*cscale}
Cw_q3 q3 vss {0.15f*wire_scale*cscale}
.ends fine_land
