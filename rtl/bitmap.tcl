# bitmap.tcl: the d_cosim node lists of loquart_ctrl, in the order the Icarus
# shim takes them (ports in declaration order, each vector MSB first), as
# rtl/README.md tables them. The one source of the logic's pin order: read by
# scripts/gen_logic_sp.tcl (the d_cosim subcircuit and the instance line that
# circuits/dll.sp includes) and model/gen_beh.tcl (the behavioural model).
#
#   in_bits   in_vec[19:0]  {clk_log, rst_n, early, clk_hk, q[15:0]}
#             reg_vec[12:0] {reg_we, reg_addr[3:0], reg_wdata[7:0]}
#   out_bits  out_vec[20:0] {lph, b[2:0], hb, m1[3:0], f1[3:0], m2[3:0], f2[3:0]}
#             en_vec[15:0]  en[15:0]
#             stat_vec[15:0] {strobe_en, locked, lor, cal_fail, pd_dsel, pd_csel,
#                             rule_wait, period_code[4:0], coarse_steps[3:0]}
#             rd_vec[7:0]   reg_rdata[7:0]
set in_bits {clk_log rst_n early clk_hk}
for {set k 15} {$k >= 0} {incr k -1} { lappend in_bits q$k }
lappend in_bits reg_we
for {set k 3} {$k >= 0} {incr k -1} { lappend in_bits reg_addr$k }
for {set k 7} {$k >= 0} {incr k -1} { lappend in_bits reg_wdata$k }
set out_bits {lph b2 b1 b0 hb}
foreach v {m1 f1 m2 f2} {
    for {set k 3} {$k >= 0} {incr k -1} { lappend out_bits ${v}_$k }
}
for {set k 15} {$k >= 0} {incr k -1} { lappend out_bits en$k }
lappend out_bits strobe_en locked lor cal_fail pd_dsel pd_csel rule_wait pc4 pc3 pc2 pc1 pc0 cs3 cs2 cs1 cs0
for {set k 7} {$k >= 0} {incr k -1} { lappend out_bits reg_rdata$k }
if {[llength $in_bits] != 33 || [llength $out_bits] != 61} {
    error "bitmap.tcl: [llength $in_bits] inputs and [llength $out_bits] outputs, not 33 and 61"
}
