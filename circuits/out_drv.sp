* out_drv: output driver of the strobe, two tapered inverters, non-inverting
*
* Ports (subcircuit order):
*   in    input   strobe from sr_latch q
*   out   output  strobe to the lane's samplers: 10 fF that follows the
*                 corner's capacitor spread (10 fF x cscale, as the feedback
*                 replica's pin in strobe_fb: 12 fF at ss_0p665V_105C, 8 fF
*                 at ff_0p735V_m20C), the load at which the placement holds;
*                 calibration sees the replica, not this pin, so another
*                 load moves the strobe by this driver's change in delay
*                 (as a forwarded clock's edge other than 15 ps 0-100%
*                 behind 50 ohm does, through the receiver)
*   vddo  supply  driver supply, same voltage as vdd, kept apart so that the
*                 core's power can be measured without the driver
*   vss   supply
*
* Function: out = in. Topology: in -> inverter (5n/6p) -> mid -> inverter
* (15n/18p) -> out. The last stage of the output buffer is "tapered inverters
* to drive the load" (All-Digital Delay-Locked Loop/Pulsewidth-Control Loop
* With Adjustable Duty Cycles, Section III-A).
*
* Sizes:
*   last stage 15n/18p: 10 fF at tt needs about 13 fins of on-current for a
*     10-90% edge under 15 ps; 15/18 gives 14.3 ps rise and 13.6 ps fall at
*     tt (a 12n/14p first cut gave 17.8/16.4 ps, too slow); p one fifth wider
*     than n for equal rise and fall
*   first stage 5n/6p: taper of 3 into the 33-fin last stage; its 11 fins are
*     the load that sr_latch q drives
* Simulated (bare ngspice, 4 GHz, driven by sr_latch q, 10 fF*cscale load):
*   corner            delay rise/fall   10-90% rise/fall
*   tt_0p70V_25C      14.4 / 14.8 ps    14.3 / 13.6 ps
*   ss_0p665V_105C    21.5 / 21.7 ps    24.8 / 22.0 ps
*   ff_0p735V_m20C    10.2 / 10.5 ps     8.6 /  8.6 ps
.subckt out_drv in out vddo vss
Nmid_n mid in vss vss nmos_lvt l=20n nfin=5
Nmid_p mid in vddo vddo pmos_lvt l=20n nfin=6
Nout_n out mid vss vss nmos_lvt l=20n nfin=15
Nout_p out mid vddo vddo pmos_lvt l=20n nfin=18
* estimated wire load of every net the cell drives
Cw_mid mid vss {0.15f*wire_scale*cscale}
Cw_out out vss {0.15f*wire_scale*cscale}
.ends out_drv
