* strobe_fb: level of the strobe's feedback path for the insertion alignment
*
* Ports (subcircuit order):
*   q      input   the SR latch's output (before the park gate)
*   out    output  the strobe as the detector's data select sees it, one
*                  receiver and one variable delay cell after a replica pin
*   vdd    supply
*   vss    supply
*
* Function (docs/design.md, D3 step 4): the detector aligns this output from
* input edge n with input edge n+1 through vdc, so that the whole strobe
* path, latch to pin and on through a receiver and a delay cell that stand
* for the ones in front of the TDC clock (rx, vdc with hb = 0), is one
* period long. What the alignment nulls is then the strobe pin against the
* input pin, as the placement row reads them, when
*   t(q -> out) = t(q -> strobe pin) + t(clk_in -> clk_rx) + t(clk_rx -> ck_tdc).
* Topology: park_gate (enabled: en = vdd, clr = vss) -> out_drv -> a replica
* pin with the strobe's nominal load -> a receiver -> vdc (hb = 0) with
* ck_tdc's load. The park gate and the driver are the original cells, so
* their delay matches by construction where the load does:
*   - the pin: 10 fF * cscale, the strobe load that the benches hang on the
*     real pin (the lane's samplers); a different real load is an error term
*     of the placement budget;
*   - q: the latch's strobe_q drives the park gate and this replica of it,
*     8 fins of gate each (16 fins).
* The receiver is rx's two inverters with the first one changed, because it
* sees another edge than rx: the real rx takes the forwarded clock (15 ps
* 0-100% behind 50 ohm, 12.0 ps 10-90% at every corner), this one the
* strobe's pin, whose 10-90% rise is 25.3 / 14.7 / 8.9 ps at ss / tt / ff.
* The rx cell itself there was 3.12 / 0.79 / -0.36 ps slower than rx on the
* forwarded clock (benches/fb_rx.sp: the delay from its pin at vdd/2
* against the real rx's from clk_in, each with its loads): a receiver's
* delay grows with its input's edge at about a fifth of it, and the
* forwarded clock's edge is one time at every corner while the strobe's
* follows the corner's gate delay, so no copy of rx can match at all three.
* The first inverter 3n/2p (rx: 2n/3p) switches lower on a rising input,
* which takes the slower edge's delay back, and a 2-fin MOS capacitor on
* its output adds back the time that the stronger n side takes off: in the
* same deck the first inverters tried gave, ss / tt / ff, 2n/3p
* 3.12 / 0.79 / -0.36, 3n/2p 0.08 / -1.23 / -1.82, 3n/3p 0.41 / -1.05 /
* -1.70, 4n/2p -1.47 / -2.25 / -2.54, 6n/2p -3.27 / -3.42 / -3.35 ps, and
* with the capacitor of 1 / 2 / 3 fins on 3n/2p 0.50 / -0.89 / -1.54,
* 0.90 / -0.57 / -1.28, 1.30 / -0.27 / -1.03 ps: 2 fins has the smallest
* largest error. (The same first inverter in rx itself would make rx's
* delay nearly independent of its edge, 0.96 / 0.14 / -0.26 ps with 6n/2p,
* but rx's fall 4 to 7 ps slower than its rise, which the strobe's duty
* would carry.) Its output carries what clk_rx drives besides vdc (cdc's
* input, 5 fins, and the divider's clock pin, 11 with its keepers):
* vdc's own input (5) and a dummy gate load of 16 fins (8n + 8p, drains
* at their rails).
* The delay cell is vdc with hb = 0 (its band loads sit behind the cut-off
* hb switch, so the band bits do not matter: all at vss here), into the
* load that ck_tdc carries: the 16 TDC flops' clock pins as MOS capacitors
* (nmos 48 + pmos 48 fins), and the data select's input b (4 fins) against
* the clock select's input a on ck_tdc. (It was cdc, 0.65 to 0.8 ps slower
* than vdc at ss in benches/fb_path.sp: cdc's dummy stands for 18 clock
* pins, and its output carried the select besides.)
* Whole path, benches/fb_path.sp in bare ngspice behind `tclsh
* scripts/header.tcl C DIR`, at the dll's nets (the strobe's edge walking
* 1 ps a cycle across the input's; feedback to pd_d less input to pd_clk,
* per cycle, the two of each pair of cycles in which the divider's state
* differs):
*   corner           before (rx, cdc, selects of    now
*                    the first cut)
*   ss_0p665V_105C   +6.29 .. +6.77 ps              +0.58 .. +1.05 ps
*   tt_0p70V_25C     +3.02 .. +3.39 ps              -1.05 .. -0.61 ps
*   ff_0p735V_m20C   +1.21 .. +1.64 ps              -1.84 .. -1.45 ps
* (positive: the feedback longer, the strobe early by it), and the strobe
* pin less the input pin where the detector's decision flips (the null),
* against the decision point that the logic takes (PD_OFF_8: 2.14 ps at
* ss, 1.79 at tt, 1.46 at ff): -4.3 ps before, +1.7 now at ss (-6.4 and
* -0.4 against it); -1.3 before, +2.7 now at tt (-3.1 and +0.9); +0.1
* before, +3.1 now at ff (-1.4 and +1.6); each within half of the deck's
* 1 ps step. Now: the receiver +0.86 .. +1.09 / -0.54 .. -0.30 / -1.30 ..
* -1.01 ps at ss / tt / ff, vdc against vdc +0.10 .. +0.29 / +0.04 ..
* +0.22 / -0.06 .. +0.15, the selects -0.45 .. -0.57 / -0.63 .. -0.72 /
* -0.62 .. -0.70 (pd_sel's header), the park gate and driver +0.15 /
* +0.12 / +0.11.
* The replica driver runs on vdd (it is core, not the pin's driver), so the
* core power counts it.
* In the dll (circuits/dll.sp, xfb) q is the latch's strobe_q and out is the
* data select's input b (pd_dsel = 1 takes it; the track preset holds
* pd_dsel at 0, so in tracking this path runs but is not compared). The
* replica gate has the park gate's delay only while the park gate is
* enabled; it is the park gate cell, so it follows any change of it. Not
* simulated as a level on its own.
.subckt strobe_fb q out vdd vss
Xgate q vdd vss g vdd vss park_gate
Xdrv g pin vdd vss out_drv
Cpin pin vss {10f*cscale}
* replica receiver: rx's two inverters, the first with 3n/2p and a 2-fin
* MOS capacitor on its output for the strobe's slower edge (header)
Nrx_a_n rx_b pin vss vss nmos_lvt l=20n nfin=3
Nrx_a_p rx_b pin vdd vdd pmos_lvt l=20n nfin=2
Nrx_cb vss rx_b vss vss nmos_lvt l=20n nfin=2
Nrx_b_n rx_out rx_b vss vss nmos_lvt l=20n nfin=4
Nrx_b_p rx_out rx_b vdd vdd pmos_lvt l=20n nfin=5
* what clk_rx drives besides vdc: cdc's input and the divider's clock pin
Ndum_rx_n vss rx_out vss vss nmos_lvt l=20n nfin=8
Ndum_rx_p vdd rx_out vdd vdd pmos_lvt l=20n nfin=8
* replica of vdc with hb = 0 (its band loads sit behind the cut-off hb
* switch, so the band bits do not matter), and the 16 TDC flops' clock pins
Xvdc rx_out out vss vss vss vss vdd vss vdc
Ndum_ck_n vss out vss vss nmos_lvt l=20n nfin=48
Ndum_ck_p vdd out vdd vdd pmos_lvt l=20n nfin=48
Cw_rx_b rx_b vss {0.15f*wire_scale*cscale}
Cw_rx_out rx_out vss {0.15f*wire_scale*cscale}
.ends strobe_fb
