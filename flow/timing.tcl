# flow/timing.tcl: the routed logic at one corner, in its own OpenROAD
# session (flow/figures.tcl runs it once a corner).
#
#   openroad -exit -no_init -threads 1 flow/timing.tcl   with, in the environment,
#     FLOW_ODB    the flow's 6_final.odb
#     FLOW_SPEF   its 6_final.spef (the flow's own extraction, RCX rules), as
#                 flow/figures.tcl copies it with the SPEF writer's escapes of
#                 '[' and ']' taken out (flowfig::spef_names)
#     FLOW_SDC    the SDC (sta/loquart.sdc)
#     FLOW_LIBS   the corner's Liberty files, space-separated
#     FLOW_CORNER slow or fast (the figures' suffix), or typical
#   and at typical also
#     FLOW_VCD_CAL, FLOW_VCD_TRACK  the VCDs of the flow's netlist in the
#                 loop's calibration and tracking (tests/cases/power_tb.sv,
#                 run by flow/figures.tcl)
#     FLOW_VCD_SCOPE  the netlist's scope in them (power_tb/h/dut)
#
# One corner a session: with both corners loaded in one session the fast
# SIMPLE Liberty, a link to another version of it, gives arc mismatches
# (STA-1111). Clocks propagated through the built tree.
#
# slow and fast: a 5% derate early and late on cells and nets (the SDC
# carries the same, so that the flow repaired against it; set here again so
# that sign-off's figure does not rest on the SDC's copy),
#   late delays  x 1.05 (setup's launch and data, hold's capture)
#   early delays x 0.95
# and prints, in ns (the SDC's and Liberty's ps divided by 1000):
#   setup_slack_CORNER_ns = worst setup slack (worst_slack -max)
#   hold_slack_CORNER_ns  = worst hold slack  (worst_slack -min)
#
# typical (the platform's TT Liberty, no derate: the SDC's set back to 1):
# clk_log's period set to 2000 ps (a 4.0 GHz input divided by 8, the
# locked point of the power row) in place of the SDC's 1600 ps, then
#   power_logic_mw  = the logic's total power (internal + switching +
#                     leakage, OpenSTA's design power), vectorless: the
#                     tool's default activity on the inputs, propagated
#                     through the logic, in mW
#   clk_log_load_ff = the capacitance on the clock tree's input net
#                     (port in_vec[19] to the tree's root buffer: that
#                     buffer's input pin and the net's extracted wire), the
#                     larger of rise and fall, in fF
#   clk_log_pin_ff, clk_log_wire_ff: its pin and wire parts
# and then, for each of the two VCDs in turn (cal, then track; every leaf
# pin's activity unset before each read, so that none is left of the other
# window), its activity read with read_vcd at FLOW_VCD_SCOPE and
#   vcd_annotated_W_pct = the share of the design's pins (leaf pins and
#                     port bits, as OpenSTA's power counts them) that this
#                     read annotated, in %; below flowfig::vcd_share (99%),
#                     or with any warning of the read (a clock's VCD period
#                     10% off the SDC's, a bus not parsed), the session fails
#   power_logic_W_mw = the logic's total power at that activity, in mW
#                     (W = cal: calibration; track: tracking)
# and "flow timing end" last. Any missing file or an unread figure is an
# error; the unmatched patterns and missing SPEF names that OpenSTA only
# warns of are judged by flow/figures.tcl from this session's output.
source [file join [file dirname [file normalize [info script]]] figures.tcl]
foreach v {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBS FLOW_CORNER} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "flow timing: $v is not set"; exit 1 }
}
foreach f [list $::env(FLOW_ODB) $::env(FLOW_SPEF) $::env(FLOW_SDC) {*}$::env(FLOW_LIBS)] {
    if {![file exists $f]} { puts "flow timing: no file $f"; exit 1 }
}
set c $::env(FLOW_CORNER)
if {$c ni {slow fast typical}} { puts "flow timing: corner '$c' is not slow, fast or typical"; exit 1 }
if {$c eq "typical"} {
    foreach v {FLOW_VCD_CAL FLOW_VCD_TRACK FLOW_VCD_SCOPE} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { puts "flow timing: $v is not set"; exit 1 }
    }
    foreach f [list $::env(FLOW_VCD_CAL) $::env(FLOW_VCD_TRACK)] {
        if {![file exists $f] || [file size $f] == 0} { puts "flow timing: no file $f"; exit 1 }
    }
}
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)

proc num {name v} {
    if {![string is double -strict $v]} { puts "flow timing: $name '$v' is no number"; exit 1 }
    return $v
}

if {$c ne "typical"} {
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    # worst_slack gives the slack in the library's unit (ps)
    foreach {chk opt} {setup -max hold -min} {
        set s [num "$chk slack" [worst_slack $opt]]
        # ps to ns: the SDC and the asap7 Liberty are in ps
        puts [format "%s_slack_%s_ns = %.4f" $chk $c [expr {$s / 1000.0}]]
    }
} else {
    # no derate at typical (the SDC's is set back to 1: power and load only)
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    # the clock of the SDC's line, at 2000 ps
    create_clock -name clk_log -period 2000 [get_ports {in_vec[19]}]
    set_propagated_clock [all_clocks]
    # design_power: {internal switching leakage total} of the whole design
    # first, in W
    set p [num "power" [lindex [sta::design_power [sta::cmd_scene]] 3]]
    puts [format "power_logic_mw = %.4f" [expr {$p * 1e3}]]
    set n [get_nets {in_vec[19]}]
    if {[llength $n] != 1} { puts "flow timing: no net in_vec\[19\]"; exit 1 }
    # capacitances in F, the larger of rise and fall (max)
    foreach {fig m} {clk_log_load_ff capacitance clk_log_pin_ff pin_capacitance clk_log_wire_ff wire_capacitance} {
        set v [num $fig [$n $m [sta::cmd_scene] max]]
        puts [format "%s = %.3f" $fig [expr {$v * 1e15}]]
    }
    # the loop's states: each VCD's activity in place of the default
    set pins [get_pins -hierarchical *]
    set npins [expr {[llength $pins] + [llength [all_inputs]] + [llength [all_outputs]]}]
    foreach w {cal track} {
        set vcd $::env(FLOW_VCD_[string toupper $w])
        unset_power_activity -pins $pins
        # read_vcd's report (its annotated count and its warnings) as a string
        sta::redirect_string_begin
        set rc [catch {read_vcd -scope $::env(FLOW_VCD_SCOPE) $vcd} e]
        set out [sta::redirect_string_end]
        puts -nonewline $out
        if {$rc} { puts "flow timing: read_vcd $vcd: $e"; exit 1 }
        if {[catch {flowfig::vcd_annotated $out $npins} n]} { puts "flow timing: $n ($vcd)"; exit 1 }
        # share of the design's pins annotated by this read, in %
        puts [format "vcd_annotated_%s_pct = %.2f" $w [expr {100.0 * $n / $npins}]]
        set p [num "power at $w" [lindex [sta::design_power [sta::cmd_scene]] 3]]
        puts [format "power_logic_%s_mw = %.4f" $w [expr {$p * 1e3}]]
    }
}
puts "flow timing end"
