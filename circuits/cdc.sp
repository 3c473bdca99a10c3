* cdc: constant delay cell at the start of the coarse line
*
* Ports (subcircuit order):
*   in    input   clock from the receiver (clk_rx)
*   out   output  the line's input: drives the first coarse cell
*   vdd   supply
*   vss   supply
*
* Function: out = in, delayed by the delay of vdc with its half-cell bit at
* 0, so that the 16 flops that vdc clocks and the line that cdc feeds start
* from the same receiver edge (All-Digital Delay-Locked Loop/Pulsewidth-
* Control Loop With Adjustable Duty Cycles, Section II-B: the constant delay
* cell is the variable one with its control bits fixed).
*
* Topology: vdc net for net and size for size, with hb and b0..b2 tied to
* vss, so that the half-cell load stays cut off and loads h2 exactly as in
* vdc with hb = 0; and a dummy load on out equal to what vdc drives in the
* dll (ck_tdc, circuits/dll.sp): the clock pins of the 16 saff of the tdc
* (nmos 3 + pmos 3 fins each) and the input a of the phase detector's clock
* select (pd_sel, a NAND input: nmos 2 + pmos 2 fins), as MOS capacitors of
* nmos 50 + pmos 50 fins.  vdc carries in turn a dummy equal to the first
* coarse cell's input.
*   nand_a, nand_b   copies of the NANDs of coarse_cell: h1, h2
*   half-cell load   as in vdc, always off
*   inv1 3n/3p, inv2 10n/12p: the output stage of vdc
*
* Simulated (tt_0p70V_25C; vdc bench: the receiver rx driven as in
* benches/line.sp, cdc into two coarse cells whose taps each drive a saff d
* pin, vdc with hb = 0 into the clock pins of 17 saff): in to out 24.09 ps
* rising and 25.50 ps falling, 0.28 and 0.33 ps before vdc with hb = 0
* (aim within 2 ps); that bench ran a dummy of 17 clock pins (nmos 51 +
* pmos 51) and is not kept.  On the line bench (cdc_delay, rising edge,
* band 0, bare ngspice with scripts/header.tcl's header, tt_0p70V_25C):
* 22.665 ps at -20 C and 25.444 ps at 105 C with this dummy of nmos 50 +
* pmos 50 fins, against 22.989 and 25.804 ps with the former dummy of 18
* clock pins (nmos 54 + pmos 54: the 16 TDC flops, the phase detector and
* fo1_dummy's saff, vdc's load before the detector's selects went in; the
* line bench of that time, `signoff sim signoff/loquart.toml line --corner
* tt_0p70V_25C`).  In the model bench's block measurements
* (`signoff sim signoff/loquart.toml model --corner C`, delay table, band
* means, rising edge) cdc was 24.202 against vdc's 23.993 ps at
* tt_0p70V_25C, 32.337 against 32.097 at ss_0p665V_105C, 19.298 against
* 19.150 at ff_0p735V_m20C: 0.15 to 0.24 ps after vdc, with a dummy of 17
* clock pins (the model bench was not run again with this one; its own
* stand-ins of vdc's load are still 17 pins, model/decks/line.sp).  The
* half-cell capacitors follow vdc's (base 17, b0 3, b1 5, b2 13 fins),
* behind the hb switch that is always cut off here; the figures of the vdc
* bench were taken with the former copies (11, 3, 7, 18), which sit on the
* far side of the same cut-off switch as these.
*
* Devices: 26.
.subckt cdc in out vdd vss
* nand_a: h1 = nand(in, vdd), a copy of nand1 of coarse_cell
Nna_in h1 in xa vss nmos_lvt l=20n nfin=3
Nna_tie xa vdd vss vss nmos_lvt l=20n nfin=3
Npa_in h1 in vdd vdd pmos_lvt l=20n nfin=2
Npa_tie h1 vdd vdd vdd pmos_lvt l=20n nfin=2
* nand_b: h2 = nand(h1, vdd), a copy of nand2 of coarse_cell
Nnb_in h2 h1 xb vss nmos_lvt l=20n nfin=3
Nnb_tie xb vdd vss vss nmos_lvt l=20n nfin=3
Npb_in h2 h1 vdd vdd pmos_lvt l=20n nfin=2
Npb_tie h2 vdd vdd vdd pmos_lvt l=20n nfin=2
* half-cell load of vdc, kept here with hb and b0..b2 tied to vss (always off),
* so that h2 is loaded exactly as in vdc with hb = 0
Nsw_hb h2 vss p vss nmos_lvt l=20n nfin=8
Nkp_hb p vss vss vdd pmos_lvt l=20n nfin=1
Ncap_base vss p vss vss nmos_lvt l=20n nfin=17
Nsw0 p vss c0 vss nmos_lvt l=20n nfin=2
Ncap0 vss c0 vss vss nmos_lvt l=20n nfin=3
Nkp0 c0 vss vss vdd pmos_lvt l=20n nfin=1
Nsw1 p vss c1 vss nmos_lvt l=20n nfin=4
Ncap1 vss c1 vss vss nmos_lvt l=20n nfin=5
Nkp1 c1 vss vss vdd pmos_lvt l=20n nfin=1
Nsw2 p vss c2 vss nmos_lvt l=20n nfin=8
Ncap2 vss c2 vss vss nmos_lvt l=20n nfin=13
Nkp2 c2 vss vss vdd pmos_lvt l=20n nfin=1
* output stage
Ni1_n h3 h2 vss vss nmos_lvt l=20n nfin=3
Ni1_p h3 h2 vdd vdd pmos_lvt l=20n nfin=3
Ni2_n out h3 vss vss nmos_lvt l=20n nfin=10
Ni2_p out h3 vdd vdd pmos_lvt l=20n nfin=12
* dummy load: what vdc drives in the dll (ck_tdc), the clock pins of the
* 16 saff of the tdc (nmos 3 + pmos 3 fins each) and the clock select's
* input a (pd_sel: a NAND input, nmos 2 + pmos 2 fins)
Ndum_n vss out vss vss nmos_lvt l=20n nfin=50
Ndum_p vdd out vdd vdd pmos_lvt l=20n nfin=50
* estimated wire load on every net the cell drives
Cw_h1 h1 vss {0.15f*wire_scale*cscale}
Cw_h2 h2 vss {0.15f*wire_scale*cscale}
Cw_h3 h3 vss {0.15f*wire_scale*cscale}
Cw_xa xa vss {0.15f*wire_scale*cscale}
Cw_xb xb vss {0.15f*wire_scale*cscale}
Cw_p p vss {0.15f*wire_scale*cscale}
Cw_c0 c0 vss {0.15f*wire_scale*cscale}
Cw_c1 c1 vss {0.15f*wire_scale*cscale}
Cw_c2 c2 vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends cdc
