* fine_land: landing latches of a fine code, loaded on the fine line's own output edge
*
* Ports (subcircuit order):
*   f0 .. f3   input   fine code from the logic (f0 the LSB); the logic changes
*                      it only after clk_log rises
*   clk        input   the output of the fine line that this code drives (fo1
*                      or fo2): the code lands on its rising edge
*   clk_log    input   the logic clock: a code lands only while it is low
*   rst_n      input   active-low reset: while low the latches are transparent
*   q0 .. q3   output  the landed code, to the fine line's f0 .. f3 pins
*   vdd vss    supply
*
* Function: q = f, loaded on the first rising edge of clk after a high phase of
* clk with clk_log low, and held otherwise; so a fine-code change reaches the
* fine line's switched loads after an edge has left the line and before the
* next one enters it, on the same edge as the select change of the
* multiplexer in front (mux16 lands on its own output's rising edge, which is
* this edge's start), and an edge never takes the new fine code with the old
* tap (docs/design.md, drift without disturbing the strobe: before this cell
* the fine code reached the switches at once and the select some 25 ps
* later).  Topology and enable as in mux16 (All-Digital Delay-Locked
* Loop/Pulsewidth-Control Loop With Adjustable Duty Cycles, Section II-D): a
* master-slave enable flop on clk, cleared while clk_log is high; landing clock
* g = (clk and not clk_log and flop) or not rst_n; four clocked-inverter
* latches with clocked feedback; an output driver per bit.
*
* Sizes and their reasons:
* - Output drivers nfin 1, 2, 4, 8 for bits 0..3: the fine line's switch
*   gates are nmos 4+4, 9+9, 21+21, 44+44 fins plus two park pmos of nfin 1;
*   fanout about 5 to 11 per driver.
* - Keepers nfin 1, 1, 2, 3: the keeper output drives the output driver.
* - Landing clock aoi nmos nfin 2, pmos 1, inverter nfin 2: g and g_b drive 8
*   fins of latch clock each; the load on the fine line's output is the aoi
*   input and the enable flop's inverter (nmos 3, pmos 2 fins), the same on
*   both fine lines.
* - Input inverters, enable flop: the least size.
* The window of a fine-code landing is from the fine output's rising edge to
* the arrival of the falling edge at the first loaded node n1, about the
* input pulse less the fine line's delay; at 5 GHz with a long fine code at
* the slow corner the line's delay nears the pulse (docs/design.md).
*
* Device count: enable 32, clock 10, latches 4 x (2 + 10 + 2) = 56, 98 in all.
.subckt fine_land f0 f1 f2 f3 clk clk_log rst_n q0 q1 q2 q3 vdd vss
* ---- device lines: scripts/gen_landing.tcl fine_land (generated, do not edit) ----
* landing enable: a master-slave flop, master transparent while clk is
* high, slave while it is low, both cleared while clk_log is high, so
* that the enable rises only in a low phase of clk, after a high phase
* with clk_log low; en_all = nor(clk_log, en_h_b) falls at clk_log's rise
Ninv_cl_p clk_log_b clk_log vdd vdd pmos_lvt l=20n nfin=1
Ninv_cl_n clk_log_b clk_log vss vss nmos_lvt l=20n nfin=1
Ninv_ck_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1
Ninv_ck_n clk_b clk vss vss nmos_lvt l=20n nfin=1
Nms_pc ms_pm clk_b vdd vdd pmos_lvt l=20n nfin=1
Nms_pd ms_b clk_log_b ms_pm vdd pmos_lvt l=20n nfin=1
Nms_nd ms_b clk_log_b ms_nm vss nmos_lvt l=20n nfin=1
Nms_nc ms_nm clk mclr_m vss nmos_lvt l=20n nfin=1
Nms_kp ms ms_b vdd vdd pmos_lvt l=20n nfin=1
Nms_kn ms ms_b vss vss nmos_lvt l=20n nfin=1
Nms_fpc ms_fpm clk vdd vdd pmos_lvt l=20n nfin=1
Nms_fpd ms_b ms ms_fpm vdd pmos_lvt l=20n nfin=1
Nms_fnd ms_b ms ms_fnm vss nmos_lvt l=20n nfin=1
Nms_fnc ms_fnm clk_b mclr_m vss nmos_lvt l=20n nfin=1
Nms_clrn mclr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nms_clrp ms_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_pc sl_pm clk vdd vdd pmos_lvt l=20n nfin=1
Nsl_pd en_h_b ms sl_pm vdd pmos_lvt l=20n nfin=1
Nsl_nd en_h_b ms sl_nm vss nmos_lvt l=20n nfin=1
Nsl_nc sl_nm clk_b clr_m vss nmos_lvt l=20n nfin=1
Nsl_kp en_h en_h_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_kn en_h en_h_b vss vss nmos_lvt l=20n nfin=1
Nsl_fpc sl_fpm clk_b vdd vdd pmos_lvt l=20n nfin=1
Nsl_fpd en_h_b en_h sl_fpm vdd pmos_lvt l=20n nfin=1
Nsl_fnd en_h_b en_h sl_fnm vss nmos_lvt l=20n nfin=1
Nsl_fnc sl_fnm clk clr_m vss nmos_lvt l=20n nfin=1
Nsl_clrn clr_m clk_log_b vss vss nmos_lvt l=20n nfin=1
Nsl_clrp en_h_b clk_log_b vdd vdd pmos_lvt l=20n nfin=1
Nnor_en_pa nor_en_m clk_log vdd vdd pmos_lvt l=20n nfin=1
Nnor_en_pb en_all en_h_b nor_en_m vdd pmos_lvt l=20n nfin=1
Nnor_en_na en_all clk_log vss vss nmos_lvt l=20n nfin=1
Nnor_en_nb en_all en_h_b vss vss nmos_lvt l=20n nfin=1
* landing clock: g_b = not((ck and en_all) or rst), rst = not rst_n; g = not g_b
Ninv_rst_p rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Ninv_rst_n rst rst_n vss vss nmos_lvt l=20n nfin=1
Naoi_na g_b clk aoi_m vss nmos_lvt l=20n nfin=2
Naoi_nb aoi_m en_all vss vss nmos_lvt l=20n nfin=2
Naoi_nc g_b rst vss vss nmos_lvt l=20n nfin=1
Naoi_pa aoi_p clk vdd vdd pmos_lvt l=20n nfin=1
Naoi_pb aoi_p en_all vdd vdd pmos_lvt l=20n nfin=1
Naoi_pc g_b rst aoi_p vdd pmos_lvt l=20n nfin=1
Ninv_g_p g g_b vdd vdd pmos_lvt l=20n nfin=2
Ninv_g_n g g_b vss vss nmos_lvt l=20n nfin=2
* per bit: input inverter fb<i> = not f<i>; latch ln<i> = f<i>, keeper
* lk<i> = not f<i>; output driver q<i> = not lk<i> = f<i>
Nfb0_p fb0 f0 vdd vdd pmos_lvt l=20n nfin=1
Nfb0_n fb0 f0 vss vss nmos_lvt l=20n nfin=1
Nl0_pc l0_pm g_b vdd vdd pmos_lvt l=20n nfin=1
Nl0_pd ln0 fb0 l0_pm vdd pmos_lvt l=20n nfin=2
Nl0_nd ln0 fb0 l0_nm vss nmos_lvt l=20n nfin=2
Nl0_nc l0_nm g vss vss nmos_lvt l=20n nfin=1
Nl0_kp lk0 ln0 vdd vdd pmos_lvt l=20n nfin=1
Nl0_kn lk0 ln0 vss vss nmos_lvt l=20n nfin=1
Nl0_fpc l0_fpm g vdd vdd pmos_lvt l=20n nfin=1
Nl0_fpd ln0 lk0 l0_fpm vdd pmos_lvt l=20n nfin=1
Nl0_fnd ln0 lk0 l0_fnm vss nmos_lvt l=20n nfin=1
Nl0_fnc l0_fnm g_b vss vss nmos_lvt l=20n nfin=1
Ndrv0_p q0 lk0 vdd vdd pmos_lvt l=20n nfin=1
Ndrv0_n q0 lk0 vss vss nmos_lvt l=20n nfin=1
Nfb1_p fb1 f1 vdd vdd pmos_lvt l=20n nfin=1
Nfb1_n fb1 f1 vss vss nmos_lvt l=20n nfin=1
Nl1_pc l1_pm g_b vdd vdd pmos_lvt l=20n nfin=1
Nl1_pd ln1 fb1 l1_pm vdd pmos_lvt l=20n nfin=2
Nl1_nd ln1 fb1 l1_nm vss nmos_lvt l=20n nfin=2
Nl1_nc l1_nm g vss vss nmos_lvt l=20n nfin=1
Nl1_kp lk1 ln1 vdd vdd pmos_lvt l=20n nfin=1
Nl1_kn lk1 ln1 vss vss nmos_lvt l=20n nfin=1
Nl1_fpc l1_fpm g vdd vdd pmos_lvt l=20n nfin=1
Nl1_fpd ln1 lk1 l1_fpm vdd pmos_lvt l=20n nfin=1
Nl1_fnd ln1 lk1 l1_fnm vss nmos_lvt l=20n nfin=1
Nl1_fnc l1_fnm g_b vss vss nmos_lvt l=20n nfin=1
Ndrv1_p q1 lk1 vdd vdd pmos_lvt l=20n nfin=2
Ndrv1_n q1 lk1 vss vss nmos_lvt l=20n nfin=2
Nfb2_p fb2 f2 vdd vdd pmos_lvt l=20n nfin=1
Nfb2_n fb2 f2 vss vss nmos_lvt l=20n nfin=1
Nl2_pc l2_pm g_b vdd vdd pmos_lvt l=20n nfin=1
Nl2_pd ln2 fb2 l2_pm vdd pmos_lvt l=20n nfin=2
Nl2_nd ln2 fb2 l2_nm vss nmos_lvt l=20n nfin=2
Nl2_nc l2_nm g vss vss nmos_lvt l=20n nfin=1
Nl2_kp lk2 ln2 vdd vdd pmos_lvt l=20n nfin=2
Nl2_kn lk2 ln2 vss vss nmos_lvt l=20n nfin=2
Nl2_fpc l2_fpm g vdd vdd pmos_lvt l=20n nfin=1
Nl2_fpd ln2 lk2 l2_fpm vdd pmos_lvt l=20n nfin=1
Nl2_fnd ln2 lk2 l2_fnm vss nmos_lvt l=20n nfin=1
Nl2_fnc l2_fnm g_b vss vss nmos_lvt l=20n nfin=1
Ndrv2_p q2 lk2 vdd vdd pmos_lvt l=20n nfin=4
Ndrv2_n q2 lk2 vss vss nmos_lvt l=20n nfin=4
Nfb3_p fb3 f3 vdd vdd pmos_lvt l=20n nfin=1
Nfb3_n fb3 f3 vss vss nmos_lvt l=20n nfin=1
Nl3_pc l3_pm g_b vdd vdd pmos_lvt l=20n nfin=1
Nl3_pd ln3 fb3 l3_pm vdd pmos_lvt l=20n nfin=2
Nl3_nd ln3 fb3 l3_nm vss nmos_lvt l=20n nfin=2
Nl3_nc l3_nm g vss vss nmos_lvt l=20n nfin=1
Nl3_kp lk3 ln3 vdd vdd pmos_lvt l=20n nfin=3
Nl3_kn lk3 ln3 vss vss nmos_lvt l=20n nfin=3
Nl3_fpc l3_fpm g vdd vdd pmos_lvt l=20n nfin=1
Nl3_fpd ln3 lk3 l3_fpm vdd pmos_lvt l=20n nfin=1
Nl3_fnd ln3 lk3 l3_fnm vss nmos_lvt l=20n nfin=1
Nl3_fnc l3_fnm g_b vss vss nmos_lvt l=20n nfin=1
Ndrv3_p q3 lk3 vdd vdd pmos_lvt l=20n nfin=8
Ndrv3_n q3 lk3 vss vss nmos_lvt l=20n nfin=8
* estimated wire loads on every driven net
Cw_clk_log_b clk_log_b vss {0.15f*wire_scale*cscale}
Cw_clk_b clk_b vss {0.15f*wire_scale*cscale}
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
