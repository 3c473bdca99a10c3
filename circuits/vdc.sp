* vdc: variable delay cell; clocks the 16 sense-amplifier flops of the
* time-to-digital converter and adds half a coarse cell when hb = 1
*
* Ports (subcircuit order):
*   in    input   clock from the receiver (clk_rx)
*   out   output  sampling clock of the 16 saff (clk of the tdc level)
*   hb    input   half-cell bit: 1 adds half a coarse cell of the selected band
*   b0    input   band bit 0 (the line's band code)
*   b1    input   band bit 1
*   b2    input   band bit 2
*   vdd   supply
*   vss   supply
*
* Function: out = in, delayed.  With hb = 0 the delay equals that of cdc, so
* that the line and the flops start from the same receiver edge; hb = 1 adds
* tau/2 of the band b2 b1 b0, for the half-cell pass of the period encode
* (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop With Adjustable Duty
* Cycles, Section II-B, where two paths differ by half a coarse cell; here
* one path with a switched load does it).  The flops sample on the rising
* edge of out, so the rising edge is the timed one; the falling edge only
* starts their precharge.
*
* Topology (the same as cdc, net for net):
*   nand_a, nand_b   copies of the two NANDs of coarse_cell (second input
*                    tied to vdd): nets h1, h2.  The half-cell load hangs on
*                    h2, driven by the same gate as a coarse tap, so that it
*                    tracks tau over process and temperature
*   half-cell load   nmos switch gated by hb from h2 to node p; on p a base
*                    MOS capacitor (the half cell of band 0) and three band
*                    loads (nmos switch gated by b_i, MOS capacitor); pmos
*                    keepers gated by hb and by b_i hold p and the capacitor
*                    gates low while they are cut off, so no node floats
*   inv1, inv2       output stage for the 16 clock pins of the tdc
*   dummy            MOS capacitors nmos 3 + pmos 2 fins on out: the input of
*                    the first coarse cell, which loads cdc and not vdc
*
* Sizes and their reasons (tt_0p70V_25C; vdc bench: the receiver rx driven
* as in benches/line.sp, cdc into two coarse cells whose taps each drive a
* saff d pin, and two vdc, hb = 0 and hb = 1, each into the clock pins of 17
* saff (the 16 of the tdc and the phase detector); tau/2 from the fine
* bench, whose tau is that of benches/line.sp with the line's real load):
*   hb switch nfin=8, base capacitor nfin=11: hb = 1 adds 6.14 ps to the
*     rising edge in band 0, against tau/2 of 7.88 ps (-22%: outside the
*     20% aim), and 7.88 ps in band 1 (-18%, inside it).  The switch, more
*     than the capacitor, sets the half cell: a cell run (tt, each vdc
*     driven by its own rx as in benches/line.sp, out into MOS-capacitor
*     stand-ins of the 17 clock pins, nmos 51 + pmos 51 fins; operating
*     point by a pseudo-transient) gave, band 0 / band 1:
*       switch 8, base 11 (this cell)   6.61 / 8.33 ps
*       switch 6, base 8                5.15 / 6.81 ps
*       switch 12, base 11              8.37 / 10.18 ps
*       switch 12, base 16              9.33 / 11.12 ps
*       switch 16, base 22             12.21 / 14.05 ps
*     against tau/2 of 7.91 / 9.67 ps (line bench, tt_0p70V_25C): this cell
*     16% / 14% short, switch 12 with base 11 6% / 5% long.  No size reason
*     beyond the 20% aim holds for 8 and 11: they meet it from band 1 up, and
*     in band 0 only in the stand-in run; switch 12 would centre bands 0 and
*     1, not done here (this cell's devices are not changed in this
*     revision)
*   band loads, switch/capacitor nfin 2/3, 4/7, 8/18 for b0, b1, b2: b0 as
*     it was (band 1, the loop's band); the b1 and b2 switches as they were,
*     so that, off, they load p as before and bands 0 and 1 keep their hb
*     delay; the b1 and b2 capacitors follow the coarse cell's smaller b1
*     and b2 loads (they were 10 and 25 for a band 7 of 41.6 ps at tt).
*     hb = 1 adds 6.14, 7.88, 9.01, 10.74, 11.64, 13.33, 14.43, 16.11 ps in
*     bands 0..7, against tau/2 of 7.88, 9.64, 10.31, 12.13, 12.50, 14.35, 15.00, 16.87 ps:
*     -22, -18, -13, -12, -7, -7, -4, -5% (aim within 20%; band 0 misses it).
*     With b1/b2 capacitors of 6 and 16, 8.86 ps in band 2 and 15.70 ps in
*     band 7
*   inv1 3n/3p, inv2 10n/12p: fanout about 4 and 5 into the 102 fins of
*     clock-pin gate; in to out 24.37 ps rising with hb = 0, 0.28 ps
*     after cdc (24.09 ps, into the first coarse cell); falling 25.83 ps,
*     0.33 ps after cdc
*
* Devices: 26.
.subckt vdc in out hb b0 b1 b2 vdd vss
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
* half-cell load on h2: hb switch, base capacitor, band loads for b0, b1, b2
Nsw_hb h2 hb p vss nmos_lvt l=20n nfin=8
Nkp_hb p hb vss vdd pmos_lvt l=20n nfin=1
Ncap_base vss p vss vss nmos_lvt l=20n nfin=11
Nsw0 p b0 c0 vss nmos_lvt l=20n nfin=2
Ncap0 vss c0 vss vss nmos_lvt l=20n nfin=3
Nkp0 c0 b0 vss vdd pmos_lvt l=20n nfin=1
Nsw1 p b1 c1 vss nmos_lvt l=20n nfin=4
Ncap1 vss c1 vss vss nmos_lvt l=20n nfin=7
Nkp1 c1 b1 vss vdd pmos_lvt l=20n nfin=1
Nsw2 p b2 c2 vss nmos_lvt l=20n nfin=8
Ncap2 vss c2 vss vss nmos_lvt l=20n nfin=18
Nkp2 c2 b2 vss vdd pmos_lvt l=20n nfin=1
* output stage
Ni1_n h3 h2 vss vss nmos_lvt l=20n nfin=3
Ni1_p h3 h2 vdd vdd pmos_lvt l=20n nfin=3
Ni2_n out h3 vss vss nmos_lvt l=20n nfin=10
Ni2_p out h3 vdd vdd pmos_lvt l=20n nfin=12
* dummy load: the input of the first coarse cell (nmos 3, pmos 2), which cdc drives
Ndum_n vss out vss vss nmos_lvt l=20n nfin=3
Ndum_p vdd out vdd vdd pmos_lvt l=20n nfin=2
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
.ends vdc
