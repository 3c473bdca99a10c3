* strobe_fb: level of the strobe's feedback path for the insertion alignment
*
* Ports (subcircuit order):
*   q      input   the SR latch's output (before the park gate)
*   out    output  the strobe as the detector's data select sees it, one
*                  receiver and one constant delay cell after a replica pin
*   vdd    supply
*   vss    supply
*
* Function (docs/design.md, D3 step 4): the detector aligns this output from
* input edge n with input edge n+1 through vdc, so that the whole strobe
* path, latch to pin and on through a receiver and a delay cell matched to
* the ones in front of the coarse line and the TDC clock, is one period long.
* Topology: park_gate (enabled: en = vdd, clr = vss) -> out_drv -> a replica
* pin with the strobe's nominal load -> rx -> cdc. Each replica is the
* original cell, so its delay matches by construction where its load does:
*   - the pin: 10 fF * cscale, the strobe load that the benches hang on the
*     real pin (the lane's samplers); a different real load is an error term
*     of the placement budget;
*   - the receiver's output: the real clk_rx carries cdc (5 fins), vdc (5)
*     and the divider's clock pin (11, with its keepers: circuits/rx.sp);
*     here cdc (5) and a dummy gate load of 16 fins (8n + 8p, drains at their
*     rails);
*   - cdc's output: the real one drives the first coarse cell's input (5
*     fins), this one pd_sel's b input (4 fins) and one more nmos fin here.
* The replica driver runs on vdd (it is core, not the pin's driver), so the
* core power counts it.
* In the dll (circuits/dll.sp, xfb) q is the latch's strobe_q, which drives
* the park gate and this level's replica of it, 8 fins of gate each (16
* fins, against out_drv's 11 when the latch drove the driver alone), and out
* is the data select's input b (pd_dsel = 1 takes it; the track preset
* holds pd_dsel at 0, so in the loop bench this path runs but is not
* compared). The replica gate has the park gate's delay only while the
* park gate is enabled; it is the park gate cell, so it follows any change
* of it. Not simulated as a level on its own.
.subckt strobe_fb q out vdd vss
Xgate q vdd vss g vdd vss park_gate
Xdrv g pin vdd vss out_drv
Cpin pin vss {10f*cscale}
Xrx pin rx_out vdd vss rx
Ndum_rx_n vss rx_out vss vss nmos_lvt l=20n nfin=8
Ndum_rx_p vdd rx_out vdd vdd pmos_lvt l=20n nfin=8
Xcdc rx_out out vdd vss cdc
Ndum_cdc_n vss out vss vss nmos_lvt l=20n nfin=1
.ends strobe_fb
