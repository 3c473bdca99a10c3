# flow/timing.tcl: the routed logic timed at one corner, in its own
# OpenROAD session (make flow runs it once a corner).
#
#   openroad -exit -no_init flow/timing.tcl   with, in the environment,
#     FLOW_ODB    the flow's 6_final.odb
#     FLOW_SPEF   its 6_final.spef (the flow's own extraction, RCX rules)
#     FLOW_SDC    the SDC (sta/loquart.sdc)
#     FLOW_LIBS   the corner's Liberty files, space-separated
#     FLOW_CORNER slow or fast, the figures' suffix
#
# One corner a session: with both corners loaded in one session the fast
# SIMPLE Liberty, a link to another version of it, gives arc mismatches
# (STA-1111). A 5% derate early and late on cells and nets:
#   late delays  x 1.05 (setup's launch and data, hold's capture)
#   early delays x 0.95
# Clocks propagated through the built tree.
# Prints, in ns (the SDC's and Liberty's ps divided by 1000):
#   setup_slack_CORNER_ns = worst setup slack (worst_slack -max)
#   hold_slack_CORNER_ns  = worst hold slack  (worst_slack -min)
# and "flow timing end". Any missing file or an unread slack is an error.
foreach v {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBS FLOW_CORNER} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "flow timing: $v is not set"; exit 1 }
}
foreach f [list $::env(FLOW_ODB) $::env(FLOW_SPEF) $::env(FLOW_SDC) {*}$::env(FLOW_LIBS)] {
    if {![file exists $f]} { puts "flow timing: no file $f"; exit 1 }
}
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set c $::env(FLOW_CORNER)
# worst_slack gives the slack in the library's unit (ps), as sta/report.tcl
# reads it
foreach {chk opt} {setup -max hold -min} {
    set s [worst_slack $opt]
    if {![string is double -strict $s]} { puts "flow timing: $chk slack '$s' is no number"; exit 1 }
    # ps to ns: the SDC and the asap7 Liberty are in ps
    puts [format "%s_slack_%s_ns = %.4f" $chk $c [expr {$s / 1000.0}]]
}
puts "flow timing end"
