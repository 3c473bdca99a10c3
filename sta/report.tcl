# sta/report.tcl: OpenSTA script of the logic's pre-placement timing estimate,
# run by scripts/sta.tcl as `sta -no_init -exit sta/report.tcl` with the
# environment STA_LIBS (the corner's Liberty files, space separated),
# STA_NETLIST (yosys's mapped netlist), STA_SDC (sta/loquart.sdc) and
# STA_CORNER (ss or ff). Ideal clocks, no wire parasitics, no derate.
#
# It prints lines "sta_fig NAME = VALUE" (ps) and, for the worst paths, lines
# "sta_path CHECK RANK slack_ps START END depth", and "sta_end" last; the
# driver refuses a log without every one of them.
#
# Depth: the number of cell instances on the data path from the launching
# flop's output to the capturing pin, the launching flop not counted, i.e.
# the combinational cells in series (a path from an input port counts every
# cell it passes).
foreach v {STA_LIBS STA_NETLIST STA_SDC STA_CORNER} {
    if {![info exists ::env($v)]} { puts "sta_error missing $v"; exit 1 }
}
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(STA_NETLIST)
link_design loquart_ctrl
read_sdc $::env(STA_SDC)

# Every flop clock pin must see a clock: a flop with none is an error, not
# an untimed pass.
set unclocked 0
foreach pin [get_pins -hierarchical */CLK] {
    if {[llength [get_property $pin clocks]] == 0} { incr unclocked }
}
puts "sta_fig unclocked_flops = $unclocked"
puts "sta_fig cells = [llength [get_cells *]]"
puts "sta_fig flops = [llength [all_registers]]"

# Worst and total negative slack (TNS: sum over endpoints of min(slack, 0)).
puts "sta_fig setup_wns_ps = [format %.1f [worst_slack -max]]"
puts "sta_fig setup_tns_ps = [format %.1f [total_negative_slack -max]]"
puts "sta_fig hold_wns_ps = [format %.1f [worst_slack -min]]"
puts "sta_fig hold_tns_ps = [format %.1f [total_negative_slack -min]]"
# reg2reg: from flop clock pins to flop data pins only (no port)
set r2r [find_timing_paths -path_delay min -from [all_registers -clock_pins] -to [all_registers -data_pins] -group_path_count 1 -endpoint_path_count 1]
if {[llength $r2r] == 0} { puts "sta_error no register-to-register hold path"; exit 1 }
puts "sta_fig hold_wns_ps_reg2reg = [format %.1f [get_property [lindex $r2r 0] slack]]"
# the groups: clk_log, clk_hk and asynchronous (recovery and removal of the
# reset pins)
foreach clk {clk_log clk_hk asynchronous} {
    set ends [find_timing_paths -path_delay max -group_path_count 1 -endpoint_path_count 1 -path_group $clk]
    if {[llength $ends] == 0} { puts "sta_error no setup path in group $clk"; exit 1 }
    puts "sta_fig setup_wns_ps_$clk = [format %.1f [get_property [lindex $ends 0] slack]]"
}
# The crossing of early (docs/design.md, The crossing of early): the slack
# of the path from the first flop on the detector's sample (early_n, clk_log's
# fall) to the second (early_s, the next fall), the time beyond clock to
# output and setup that a metastable early_n has to resolve in tracking; and
# the worst setup slack of any path from early_n (the alignments' select)
# and from early_s (tracking's select). A missing flop is an error.
foreach {fig from to} {early_resolve_ps early_n_reg early_s_reg early_n_worst_ps early_n_reg {} early_s_worst_ps early_s_reg {}} {
    set fp [get_pins -hierarchical *u_sequencer.$from/CLK]
    if {[llength $fp] != 1} { puts "sta_error no single flop $from"; exit 1 }
    if {$to ne ""} {
        set tp [get_pins -hierarchical *u_sequencer.$to/D]
        if {[llength $tp] != 1} { puts "sta_error no single flop $to"; exit 1 }
        set pe [find_timing_paths -path_delay max -from $fp -to $tp -group_path_count 1]
    } else {
        set pe [find_timing_paths -path_delay max -from $fp -group_path_count 1 -endpoint_path_count 1]
    }
    if {[llength $pe] == 0} { puts "sta_error no path for $fig"; exit 1 }
    puts "sta_fig $fig = [format %.1f [get_property [lindex $pe 0] slack]]"
}
set nviol 0
foreach pe [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -slack_max 0] { incr nviol }
puts "sta_fig setup_violating_endpoints = $nviol"

proc path_depth {pe} {
    set insts {}
    set first 1
    foreach pt [get_property $pe points] {
        set pin [get_property $pt pin]
        if {[get_property $pin is_port]} { continue }
        set inst [get_full_name [get_cells -of_objects $pin]]
        if {$first} { set launch $inst; set first 0; continue }
        if {$inst ne $launch && [lsearch -exact $insts $inst] < 0} { lappend insts $inst }
    }
    return [llength $insts]
}
proc pin_name {obj} {
    return [get_full_name $obj]
}

# The worst paths, one per endpoint, setup then hold.
foreach {check flag count} {setup max 400 hold min 40} {
    set rank 0
    foreach pe [find_timing_paths -path_delay $flag -group_path_count $count -endpoint_path_count 1 -sort_by_slack] {
        incr rank
        set sp [pin_name [get_property $pe startpoint]]
        set ep [pin_name [get_property $pe endpoint]]
        puts "sta_path $check $rank [format %.1f [get_property $pe slack]] $sp $ep [path_depth $pe]"
    }
}
puts "sta_report_begin"
report_checks -path_delay max -group_path_count 1 -fields {fanout} -digits 1
puts "sta_report_end"
puts "sta_end"
