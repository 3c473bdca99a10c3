* vdc: variable delay cell; clocks the 16 sense-amplifier flops of the
* time-to-digital converter and adds half a coarse cell when hb = 1
*
* Ports (subcircuit order):
*   in    input   clock from the receiver (clk_rx)
*   out   output  sampling clock ck_tdc: in circuits/dll.sp the 16 saff
*                 clock pins of the tdc level and input a of the detector's
*                 clock select (pd_sel); the output stage was sized when
*                 the saff phase detector and fo1_dummy's saff also hung on
*                 it (18 clock pins), and is kept (see the sizes)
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
*   inv1, inv2       output stage for the saff clock pins on ck_tdc (sized
*                    for 18; 16 and one pd_sel input since the selects)
*   dummy            MOS capacitors nmos 3 + pmos 2 fins on out: the input of
*                    the first coarse cell, which loads cdc and not vdc
*
* Sizes and their reasons.  Figures of record from the model bench's block
* measurements (its line deck: this cell clocking the 16-saff TDC on the
* line with its real load, and a pair of this cell, hb = 0 and hb = 1, on a
* second receiver, each into MOS-capacitor stand-ins of 17 clock pins,
* nmos 51 + pmos 51 fins, one saff short of the dll's 18: model/decks/line.sp
* as it stands), read from the bench's delay table (tau_r, t_hb_r,
* t_vdc0_r, t_cdc_r), one run a corner:
*   signoff sim signoff/loquart.toml model --corner tt_0p70V_25C
*   signoff sim signoff/loquart.toml model --corner ss_0p665V_105C
*   signoff sim signoff/loquart.toml model --corner ff_0p735V_m20C
* The rising edge of out is the timed one; the half cell is t_hb_r against
* tau_r/2 of the same band and corner (aim within 10%).
*   hb switch nfin=8: as before, so that, cut off, it loads h2 as the copy
*     in cdc does: hb = 0 is unchanged (t_vdc0_r 23.993 / 32.097 / 19.150
*     ps at tt / ss / ff, within 1 fs of the figures with the former
*     capacitors; cdc 24.202 / 32.337 / 19.298 ps, 0.21 / 0.24 / 0.15 ps
*     after vdc).  The
*     capacitors behind the cut switch do not load h2 (the hb = 0 delay is
*     the same for base capacitors of 11 to 20 fins in the scratch runs
*     below); cdc's copies of them (now 17, 3, 5, 13 fins, as here)
*     behind its always-off switch therefore match vdc's hb = 0 load.
*   base capacitor nfin=17 (was 11), band capacitors b0 3, b1 5 (was 7),
*     b2 13 (was 18), band switches 2, 4, 8 as before.  The base capacitor
*     moves every band alike, about 0.17 ps a fin at tt (2% of tau/2 in
*     band 0, 1% in band 7); the b1 and b2 capacitors set the slope over the
*     bands.  With 11 / 7 / 18 the half cell was short in the low bands:
*     -15.5% (band 0) to -0.8% at tt, -16.4% to -2.4% at ss, -11.5% to
*     +2.2% at ff (model bench, the three runs above before this change).
*     Now, bands 0..7 (ps; error in %):
*     tt_0p70V_25C   tau_r/2  7.81  9.59 10.28 12.12 12.42 14.29 14.97 16.88
*                    t_hb_r   7.65  9.35 10.19 11.89 12.38 14.05 14.87 16.54
*                    error    -2.0  -2.4  -0.9  -1.9  -0.4  -1.7  -0.7  -2.1
*     ss_0p665V_105C tau_r/2 10.93 13.63 14.57 17.38 17.43 20.28 21.19 24.10
*                    t_hb_r  10.60 13.15 14.25 16.80 17.12 19.65 20.70 23.21
*                    error    -3.1  -3.5  -2.2  -3.3  -1.8  -3.1  -2.3  -3.7
*     ff_0p735V_m20C tau_r/2  5.91  7.18  7.76  9.07  9.52 10.86 11.42 12.78
*                    t_hb_r   6.04  7.27  7.99  9.21  9.81 11.01 11.69 12.90
*                    error    +2.3  +1.2  +3.1  +1.5  +3.0  +1.4  +2.4  +0.9
*     within -3.7% .. +3.1% in every band at the three corners: a margin of
*     6.3% to the 10% aim, about 3 fins of base capacitor at tt.  The size
*     was chosen in scratch runs of the same pair structure (own receiver,
*     same stand-in loads, same step and options; they gave the model
*     bench's t_hb_r of the former sizes to 0.01 ps): base 14 / 17 / 20
*     with the former band capacitors gave band 0 -8.7 / -1.9 / +4.5% and
*     band 6 +2.4 / +5.5 / +8.6% at tt, so the band capacitors were cut;
*     base 18 with b1 5 and b2 13 gave -2.8% .. +4.8% over the corners,
*     base 17 with b1 5 and b2 12 -4.5% .. +3.1%, this cell -3.7% .. +3.1%.
*     A larger hb switch also lengthens the half cell (12 fins with base 11:
*     band 0 +2.0%, band 6 +12.0% at tt) but adds 0.39 ps to hb = 0 at tt
*     and would part vdc from cdc; it is not used.
*     With these sizes the line bench's rows stay met at the three corners
*     (signoff sim signoff/loquart.toml line --corner C: range_low 2.42 GHz
*     at ff -20 C, range_high 5.7397 GHz and band_overlap 75.643% at ss
*     105 C, the worst of the six runs).
*   falling edge (not timed: it only starts the flops' precharge): hb = 1
*     adds t_hb_f 9.6% to 31.2% short of tau_f/2 (-15.9 .. -25.1% at tt,
*     -17.0 .. -31.2% at ss, -9.6 .. -17.8% at ff), since the nmos switch
*     joins p to a falling h2 only once h2 has come down to p's level:
*     with h2 high p rests a threshold below it (0.49 V against 0.69 V,
*     scratch run at tt, band 0), so the load is seen on less of the fall
*   inv1 3n/3p, inv2 10n/12p: fanout about 3.7 and 4.5 into the 100 fins
*     of gate that ck_tdc carries in the dll (circuits/dll.sp: the clock
*     pins of the 16 TDC saff, nmos 3 + pmos 3 fins each, and the input a
*     of the detector's clock select, pd_sel, nmos 2 + pmos 2); in
*     to out with hb = 0 into the TDC 23.993 ps rising, 25.218 ps falling
*     at tt, against cdc into the first coarse cell 24.202 and 25.401 ps
*     (model bench, tt_0p70V_25C, as above, whose stand-ins are 102 fins
*     and whose cdc carried a dummy of 102 fins too): vdc 0.21 and 0.18 ps
*     ahead of cdc.  cdc's dummy is now nmos 50 + pmos 50 fins, the dll's
*     load on ck_tdc; these figures were not run again with it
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
Ncap_base vss p vss vss nmos_lvt l=20n nfin=17
Nsw0 p b0 c0 vss nmos_lvt l=20n nfin=2
Ncap0 vss c0 vss vss nmos_lvt l=20n nfin=3
Nkp0 c0 b0 vss vdd pmos_lvt l=20n nfin=1
Nsw1 p b1 c1 vss nmos_lvt l=20n nfin=4
Ncap1 vss c1 vss vss nmos_lvt l=20n nfin=5
Nkp1 c1 b1 vss vdd pmos_lvt l=20n nfin=1
Nsw2 p b2 c2 vss nmos_lvt l=20n nfin=8
Ncap2 vss c2 vss vss nmos_lvt l=20n nfin=13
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
