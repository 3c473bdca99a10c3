# bitmap.tcl: the d_cosim node lists of loquart_ctrl, in the order the Icarus
# shim takes them (ports in declaration order, each vector MSB first), as
# rtl/README.md tables them. Read by model/gen_beh.tcl and scripts/gen_dll.tcl.
set in_bits {clk_log rst_n early clk_hk}
for {set k 15} {$k >= 0} {incr k -1} { lappend in_bits q$k }
lappend in_bits reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
for {set k 7} {$k >= 0} {incr k -1} { lappend in_bits reg_wdata$k }
set out_bits {b2 b1 b0 hb}
foreach v {m1 f1 m2 f2} {
    for {set k 3} {$k >= 0} {incr k -1} { lappend out_bits ${v}_$k }
}
for {set k 15} {$k >= 0} {incr k -1} { lappend out_bits en$k }
lappend out_bits strobe_en locked lor cal_fail rule_wait pc4 pc3 pc2 pc1 pc0 cs3 cs2 cs1 cs0
if {[llength $in_bits] != 33 || [llength $out_bits] != 50} {
    error "bitmap.tcl: [llength $in_bits] inputs and [llength $out_bits] outputs, not 33 and 50"
}
