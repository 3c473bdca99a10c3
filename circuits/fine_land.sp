* fine_land: landing latches of a fine code, loaded on the fine line's own output edge of the multiplexer's landing pulse
*
* Ports (subcircuit order):
*   f0 .. f3   input   fine code from the logic (f0 the LSB); the logic changes
*                      it only after clk_log rises
*   mo         input   the output of the multiplexer in front of the fine line
*                      (mux16 out, the fine line's input): the landing decision
*   fo         input   the output of the fine line that this code drives (fo1
*                      or fo2): the code lands on its rising edge
*   clk_log    input   the logic clock: a code lands only while it is low
*   rst_n      input   active-low reset: while low the latches are transparent
*   q0 .. q3   output  the landed code, to the fine line's f0 .. f3 pins
*   vdd vss    supply
*
* Function: q = f, loaded on the first rising edge of fo after the rising edge
* of mo on which the multiplexer in front lands its select change, and held
* otherwise; so a fine-code change reaches the fine line's switched loads
* after the edge that took the select change has left the line, and the edge
* of the same pulse's fall, which the new tap gives, meets the new fine code
* when the code is in before that edge reaches the loaded nodes (the slack is
* figure fine_slack of the mux bench).  Topology (All-Digital Delay-Locked
* Loop/Pulsewidth-Control Loop With Adjustable Duty Cycles, Section II-D):
* - Landing enable, the multiplexer's own decision taken again: a
*   master-slave flop on mo (master transparent while mo is high, slave
*   while it is low), the same as mux16's on its out, so that en_h rises in a
*   low phase of mo after a high phase of mo with clk_log low; then a latch
*   transparent while mo is high, en_m3, which rises on the rising edge of mo
*   on which mux16 lands; all cleared while clk_log is high; en_all =
*   nor(clk_log, en_m3_b).  Before this, the enable was a flop on fo: when
*   clk_log fell after mo's high phase had ended but while fo's was still on
*   (fo follows mo by the fine line's delay), the fine code landed one pulse
*   before the select change (docs/failures/loop_coarse_step_runt.md).
* - Landing clock g = (fo and en_all) or not rst_n: g rises at fo's rise when
*   en_all is up by then, else when en_all comes, which is after fo's rise
*   (the edge has left the fine line) and before fo falls; when the fine line
*   holds two edges (fo still high from the pulse before when mo rises: a
*   fine delay longer than mo's low phase), it lands inside that pulse.
* - Four clocked-inverter latches with a weak always-on keeper (two series
*   nfin 1 devices, no clock load), a buffer and an output driver per bit.
*
* Sizes and their reasons:
* - Output drivers nfin 3, 6, 12, 24 for bits 0..3: the fine line's switch
*   gates are nmos 6+6, 13+13, 30+30, 64+64 fins plus two park pmos of nfin
*   1: fanout about 4.5 to 5.5 per driver (before: nfin 1, 2, 4, 8, fanout
*   14 to 16, the bits' own edges 15 to 25 ps).
* - Buffers (the keepers' inverters) nfin 1, 2, 3, 5: fanout 5 to 6 into
*   the drivers.  Latches: clock and data nfin 3, 3, 4, 4.
* - Landing clock aoi nmos nfin 4, pmos 2, inverter nfin 4: g and g_b drive
*   14 fins of latch clock each; fo's load is the aoi input (6 fins), one
*   fin more than before, the same on both fine lines.
* - Enable latch en_m3 (and its clear) nfin 2: it has to be up between mo's
*   rise and fo's, the fine line's delay, 18 ps at ff_0p735V_m20C with code
*   0; at the least size it took 34 ps from mo's rise at ss_0p665V_105C
*   (105 C), with nfin 2 23 ps there and 12 ps at ff_0p735V_m20C (-20 C)
*   (a cell run of fine_land alone in bare ngspice, pulse sources with
*   12 ps edges and no impedance, fo 57 ps after mo, not kept).  A fourth
*   stage transparent while fo is low, which would keep the landing on fo's
*   edge also when the fine line holds two edges, came 33 ps after en_m3 at
*   ss 105 C, after fo's rise, and was left out
*   (docs/failures/fine_land_enable_late.md).
* - Input inverters, master-slave flop: the least size, off the landing path.
*
* Landing time (mux bench, fine codes 8 and 2, from the fine output's rise on
* the landing pulse to the later landed bit, single wires, `signoff sim
* signoff/loquart.toml mux --corner CORNER --at temp=T`): 34.0 to 35.8 ps at
* tt_0p70V_25C -20 C, 38.3 to 40.0 ps at 105 C; 44.0 to 45.1 and 49.0 to
* 50.3 ps at ss_0p665V_105C (-20 / 105 C); 27.9 to 29.6 and 31.2 to 33.2 ps
* at ff_0p735V_m20C; before: 45.7 to 47.0 ps (tt -20 C), 66.3 to 68.3 ps
* (ss 105 C), 36.3 to 37.9 ps (ff -20 C).  The least slack to the
* multiplexer output's fall (fine_slack) is still negative: -23.3, -31.5,
* -50.1, -56.1, -6.6 and -11.2 ps in the same runs: at the 200 ps clamp the
* fine line's delay with the old code nearly fills the output pulse of a
* step down (docs/failures/fine_land_late.md).
*
* Device count: enable 44, clock 10, per bit 2 + 10 + 2 = 14, 56 in all: 110.
.subckt fine_land f0 f1 f2 f3 mo fo clk_log rst_n q0 q1 q2 q3 vdd vss
* ---- device lines: scripts/gen_landing.tcl fine_land (generated, do not edit) ----
* landing enable: a master-slave flop, master transparent while mo is
* high, slave while it is low, both cleared while clk_log is high, so
* that the enable rises only in a low phase of mo, after a high phase
* with clk_log low (the same flop as the multiplexer's on its out), then a latch
* transparent while mo is high, en_m3, which rises on the rising edge
* of mo on which the multiplexer lands, also cleared while clk_log is
* high; en_all = nor(clk_log, en_m3_b) falls at clk_log's rise
Ninv_cl_p clk_log_b clk_log vdd vdd pmos_lvt l=20n nfin=1
Ninv_cl_n clk_log_b clk_log vss vss nmos_lvt l=20n nfin=1
Ninv_ck_p mo_b mo vdd vdd pmos_lvt l=20n nfin=1
Ninv_ck_n mo_b mo vss vss nmos_lvt l=20n nfin=1
Nms_pc ms_pm mo_b vdd vdd pmos_lvt l=20n nfin=1
Nms_pd ms_b clk_log_b ms_pm vdd pmos_lvt l=20n nfin=1
Nms_nd ms_b clk_log_b ms_nm vss nmos_lvt l=20n nfin=1
Nms_nc ms_nm mo mclr_m vss nmos_lvt l=20n nfin=1
Nms_kp ms ms_b vdd vdd pmos_lvt l=20n nfin=1
Nms_kn ms ms_b vss vss nmos_lvt l=20n nfin=1
Nms_fpc ms_fpm mo vdd vdd pmos_lvt l=20n nfin=1
Nms_fpd ms_b ms ms_fpm vdd pmos_lvt l=20n nfin=1
Nms_fnd ms_b ms ms_fnm vss nmos_lvt l=20n nfin=1
Nms_fnc ms_fnm mo_b mclr_m vss nmos_lvt l=20n nfin=1
Nms_clrn mclr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nms_clrp ms_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_pc sl_pm mo vdd vdd pmos_lvt l=20n nfin=1
Nsl_pd en_h_b ms sl_pm vdd pmos_lvt l=20n nfin=1
Nsl_nd en_h_b ms sl_nm vss nmos_lvt l=20n nfin=1
Nsl_nc sl_nm mo_b clr_m vss nmos_lvt l=20n nfin=1
Nsl_kp en_h en_h_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_kn en_h en_h_b vss vss nmos_lvt l=20n nfin=1
Nsl_fpc sl_fpm mo_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_fpd en_h_b en_h sl_fpm vdd pmos_lvt l=20n nfin=1
Nsl_fnd en_h_b en_h sl_fnm vss nmos_lvt l=20n nfin=1
Nsl_fnc sl_fnm mo clr_m vss nmos_lvt l=20n nfin=1
Nsl_clrn clr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nsl_clrp en_h_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nea_pc ea_pm mo_b vdd vdd pmos_lvt l=20n nfin=2
Nea_pd en_m3_b en_h ea_pm vdd pmos_lvt l=20n nfin=2
Nea_nd en_m3_b en_h ea_nm vss nmos_lvt l=20n nfin=2
Nea_nc ea_nm mo eaclr_m vss nmos_lvt l=20n nfin=2
Nea_kp en_m3 en_m3_b vdd vdd pmos_lvt l=20n nfin=2
Nea_kn en_m3 en_m3_b vss vss nmos_lvt l=20n nfin=2
Nea_fpc ea_fpm mo vdd vdd pmos_lvt l=20n nfin=1
Nea_fpd en_m3_b en_m3 ea_fpm vdd pmos_lvt l=20n nfin=1
Nea_fnd en_m3_b en_m3 ea_fnm vss nmos_lvt l=20n nfin=1
Nea_fnc ea_fnm mo_b eaclr_m vss nmos_lvt l=20n nfin=1
Nea_clrn eaclr_m clk_log_b vss vss nmos_lvt l=20n nfin=2
Nea_clrp en_m3_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nnor_en_pa nor_en_m clk_log vdd vdd pmos_lvt l=20n nfin=2
Nnor_en_pb en_all en_m3_b nor_en_m vdd pmos_lvt l=20n nfin=2
Nnor_en_na en_all clk_log vss vss nmos_lvt l=20n nfin=1
Nnor_en_nb en_all en_m3_b vss vss nmos_lvt l=20n nfin=1
* landing clock: g_b = not((fo and en_all) or rst), rst = not rst_n; g = not g_b
Ninv_rst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Ninv_rst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Naoi_na g_b fo aoi_m vss nmos_lvt l=20n nfin=4
Naoi_nb aoi_m en_all vss vss nmos_lvt l=20n nfin=4
Naoi_nc g_b rst vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_p fo vdd vdd pmos_lvt l=20n nfin=2
Naoi_pb aoi_p en_all vdd vdd pmos_lvt l=20n nfin=2
Naoi_pc g_b rst aoi_p vdd pmos_lvt l=20n nfin=2
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=4
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=4
* per bit: input inverter fb<i> = not f<i> (off the landing path); latch
* ln<i> = f<i> while g is high, weak always-on keeper from lk<i>;
* buffer lk<i> = not ln<i>; output driver q<i> = not lk<i> = f<i>
Nfb0_p fb0 f0 vdd vdd pmos_lvt l=20n nfin=1
Nfb0_n fb0 f0 vss vss nmos_lvt l=20n nfin=1
Nl0_pc l0_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nl0_pd ln0 fb0 l0_pm vdd pmos_lvt l=20n nfin=3
Nl0_nd ln0 fb0 l0_nm vss nmos_lvt l=20n nfin=3
Nl0_nc l0_nm g vss vss nmos_lvt l=20n nfin=3
Nl0_kp lk0 ln0 vdd vdd pmos_lvt l=20n nfin=1
Nl0_kn lk0 ln0 vss vss nmos_lvt l=20n nfin=1
Nl0_fpc l0_fpm lk0 vdd vdd pmos_lvt l=20n nfin=1
Nl0_fpd ln0 lk0 l0_fpm vdd pmos_lvt l=20n nfin=1
Nl0_fnd ln0 lk0 l0_fnm vss nmos_lvt l=20n nfin=1
Nl0_fnc l0_fnm lk0 vss vss nmos_lvt l=20n nfin=1
Ndrv0_p q0 lk0 vdd vdd pmos_lvt l=20n nfin=3
Ndrv0_n q0 lk0 vss vss nmos_lvt l=20n nfin=3
Nfb1_p fb1 f1 vdd vdd pmos_lvt l=20n nfin=1
Nfb1_n fb1 f1 vss vss nmos_lvt l=20n nfin=1
Nl1_pc l1_pm g_b vdd vdd pmos_lvt l=20n nfin=3
Nl1_pd ln1 fb1 l1_pm vdd pmos_lvt l=20n nfin=3
Nl1_nd ln1 fb1 l1_nm vss nmos_lvt l=20n nfin=3
Nl1_nc l1_nm g vss vss nmos_lvt l=20n nfin=3
Nl1_kp lk1 ln1 vdd vdd pmos_lvt l=20n nfin=2
Nl1_kn lk1 ln1 vss vss nmos_lvt l=20n nfin=2
Nl1_fpc l1_fpm lk1 vdd vdd pmos_lvt l=20n nfin=1
Nl1_fpd ln1 lk1 l1_fpm vdd pmos_lvt l=20n nfin=1
Nl1_fnd ln1 lk1 l1_fnm vss nmos_lvt l=20n nfin=1
Nl1_fnc l1_fnm lk1 vss vss nmos_lvt l=20n nfin=1
Ndrv1_p q1 lk1 vdd vdd pmos_lvt l=20n nfin=6
Ndrv1_n q1 lk1 vss vss nmos_lvt l=20n nfin=6
Nfb2_p fb2 f2 vdd vdd pmos_lvt l=20n nfin=1
Nfb2_n fb2 f2 vss vss nmos_lvt l=20n nfin=1
Nl2_pc l2_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nl2_pd ln2 fb2 l2_pm vdd pmos_lvt l=20n nfin=4
Nl2_nd ln2 fb2 l2_nm vss nmos_lvt l=20n nfin=4
Nl2_nc l2_nm g vss vss nmos_lvt l=20n nfin=4
Nl2_kp lk2 ln2 vdd vdd pmos_lvt l=20n nfin=3
Nl2_kn lk2 ln2 vss vss nmos_lvt l=20n nfin=3
Nl2_fpc l2_fpm lk2 vdd vdd pmos_lvt l=20n nfin=1
Nl2_fpd ln2 lk2 l2_fpm vdd pmos_lvt l=20n nfin=1
Nl2_fnd ln2 lk2 l2_fnm vss nmos_lvt l=20n nfin=1
Nl2_fnc l2_fnm lk2 vss vss nmos_lvt l=20n nfin=1
Ndrv2_p q2 lk2 vdd vdd pmos_lvt l=20n nfin=12
Ndrv2_n q2 lk2 vss vss nmos_lvt l=20n nfin=12
Nfb3_p fb3 f3 vdd vdd pmos_lvt l=20n nfin=1
Nfb3_n fb3 f3 vss vss nmos_lvt l=20n nfin=1
Nl3_pc l3_pm g_b vdd vdd pmos_lvt l=20n nfin=4
Nl3_pd ln3 fb3 l3_pm vdd pmos_lvt l=20n nfin=4
Nl3_nd ln3 fb3 l3_nm vss nmos_lvt l=20n nfin=4
Nl3_nc l3_nm g vss vss nmos_lvt l=20n nfin=4
Nl3_kp lk3 ln3 vdd vdd pmos_lvt l=20n nfin=5
Nl3_kn lk3 ln3 vss vss nmos_lvt l=20n nfin=5
Nl3_fpc l3_fpm lk3 vdd vdd pmos_lvt l=20n nfin=1
Nl3_fpd ln3 lk3 l3_fpm vdd pmos_lvt l=20n nfin=1
Nl3_fnd ln3 lk3 l3_fnm vss nmos_lvt l=20n nfin=1
Nl3_fnc l3_fnm lk3 vss vss nmos_lvt l=20n nfin=1
Ndrv3_p q3 lk3 vdd vdd pmos_lvt l=20n nfin=24
Ndrv3_n q3 lk3 vss vss nmos_lvt l=20n nfin=24
* estimated wire loads on every driven net
Cw_clk_log_b clk_log_b vss {0.15f*wire_scale*cscale}
Cw_mo_b mo_b vss {0.15f*wire_scale*cscale}
Cw_ms_pm ms_pm vss {0.15f*wire_scale*cscale}
Cw_ms_nm ms_nm vss {0.15f*wire_scale*cscale}
Cw_ms_b ms_b vss {0.15f*wire_scale*cscale}
Cw_ms ms vss {0.15f*wire_scale*cscale}
Cw_ms_fpm ms_fpm vss {0.15f*wire_scale*cscale}
Cw_ms_fnm ms_fnm vss {0.15f*wire_scale*cscale}
Cw_mclr_m mclr_m vss {0.15f*wire_scale*cscale}
Cw_sl_pm sl_pm vss {0.15f*wire_scale*cscale}
Cw_sl_nm sl_nm vss {0.15f*wire_scale*cscale}
Cw_en_h_b en_h_b vss {0.15f*wire_scale*cscale}
Cw_en_h en_h vss {0.15f*wire_scale*cscale}
Cw_sl_fpm sl_fpm vss {0.15f*wire_scale*cscale}
Cw_sl_fnm sl_fnm vss {0.15f*wire_scale*cscale}
Cw_clr_m clr_m vss {0.15f*wire_scale*cscale}
Cw_ea_pm ea_pm vss {0.15f*wire_scale*cscale}
Cw_ea_nm ea_nm vss {0.15f*wire_scale*cscale}
Cw_en_m3_b en_m3_b vss {0.15f*wire_scale*cscale}
Cw_en_m3 en_m3 vss {0.15f*wire_scale*cscale}
Cw_ea_fpm ea_fpm vss {0.15f*wire_scale*cscale}
Cw_ea_fnm ea_fnm vss {0.15f*wire_scale*cscale}
Cw_eaclr_m eaclr_m vss {0.15f*wire_scale*cscale}
Cw_nor_en_m nor_en_m vss {0.15f*wire_scale*cscale}
Cw_en_all en_all vss {0.15f*wire_scale*cscale}
Cw_rst rst vss {0.15f*wire_scale*cscale}
Cw_aoi_m aoi_m vss {0.15f*wire_scale*cscale}
Cw_aoi_p aoi_p vss {0.15f*wire_scale*cscale}
Cw_g_b g_b vss {0.15f*wire_scale*cscale}
Cw_g g vss {0.15f*wire_scale*cscale}
Cw_l0_pm l0_pm vss {0.15f*wire_scale*cscale}
Cw_l0_nm l0_nm vss {0.15f*wire_scale*cscale}
Cw_ln0 ln0 vss {0.15f*wire_scale*cscale}
Cw_lk0 lk0 vss {0.15f*wire_scale*cscale}
Cw_l0_fpm l0_fpm vss {0.15f*wire_scale*cscale}
Cw_l0_fnm l0_fnm vss {0.15f*wire_scale*cscale}
Cw_fb0 fb0 vss {0.15f*wire_scale*cscale}
Cw_q0 q0 vss {0.15f*wire_scale*cscale}
Cw_l1_pm l1_pm vss {0.15f*wire_scale*cscale}
Cw_l1_nm l1_nm vss {0.15f*wire_scale*cscale}
Cw_ln1 ln1 vss {0.15f*wire_scale*cscale}
Cw_lk1 lk1 vss {0.15f*wire_scale*cscale}
Cw_l1_fpm l1_fpm vss {0.15f*wire_scale*cscale}
Cw_l1_fnm l1_fnm vss {0.15f*wire_scale*cscale}
Cw_fb1 fb1 vss {0.15f*wire_scale*cscale}
Cw_q1 q1 vss {0.15f*wire_scale*cscale}
Cw_l2_pm l2_pm vss {0.15f*wire_scale*cscale}
Cw_l2_nm l2_nm vss {0.15f*wire_scale*cscale}
Cw_ln2 ln2 vss {0.15f*wire_scale*cscale}
Cw_lk2 lk2 vss {0.15f*wire_scale*cscale}
Cw_l2_fpm l2_fpm vss {0.15f*wire_scale*cscale}
Cw_l2_fnm l2_fnm vss {0.15f*wire_scale*cscale}
Cw_fb2 fb2 vss {0.15f*wire_scale*cscale}
Cw_q2 q2 vss {0.15f*wire_scale*cscale}
Cw_l3_pm l3_pm vss {0.15f*wire_scale*cscale}
Cw_l3_nm l3_nm vss {0.15f*wire_scale*cscale}
Cw_ln3 ln3 vss {0.15f*wire_scale*cscale}
Cw_lk3 lk3 vss {0.15f*wire_scale*cscale}
Cw_l3_fpm l3_fpm vss {0.15f*wire_scale*cscale}
Cw_l3_fnm l3_fnm vss {0.15f*wire_scale*cscale}
Cw_fb3 fb3 vss {0.15f*wire_scale*cscale}
Cw_q3 q3 vss {0.15f*wire_scale*cscale}
.ends fine_land
