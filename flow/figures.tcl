# flow/figures.tcl: the flow bench's figures from a finished run of the stock
# flow in DIR (make flow).
#
#   tclsh flow/figures.tcl DIR
#
# 1. route_violations = the last "Number of violations = N" of detailed
#    routing's log (DIR/logs/asap7/loquart/base/5_2_route.log): the
#    violations left after its last iteration.
# 2. For each corner, slow (the platform's WC_NLDM_LIB_FILES) and fast
#    (BC_NLDM_LIB_FILES), one OpenROAD session of flow/timing.tcl on
#    6_final.odb with 6_final.spef and the SDC: setup_slack_CORNER_ns and
#    hold_slack_CORNER_ns.
# Prints each figure as "name = value" and "flow figures end"; a missing
# file, log line or figure is an error (exit 1), never a zero.
namespace eval flowfig {}

# flowfig::violations: the violations left after detailed routing's last
# iteration, the last "Number of violations = N" of its log text; an error
# when the log has none.
proc flowfig::violations {text} {
    set nv {}
    foreach {- n} [regexp -all -inline {Number of violations = (\d+)} $text] { set nv $n }
    if {$nv eq ""} { error "no violation count in the detailed routing log" }
    return $nv
}

# flowfig::slacks: the setup and hold slack lines of one corner's timing
# session output (flow/timing.tcl), as {setup hold} in ns; an error when a
# line is missing, given twice or not a number, or the session did not end.
proc flowfig::slacks {out corner} {
    set r {}
    foreach chk {setup hold} {
        set m [regexp -all -inline -line "^${chk}_slack_${corner}_ns = (\\S+)$" $out]
        if {[llength $m] != 2} { error "[expr {[llength $m] / 2}] ${chk}_slack_${corner}_ns lines in the timing log, not one" }
        set v [lindex $m 1]
        if {![string is double -strict $v]} { error "${chk}_slack_${corner}_ns = $v is no number" }
        lappend r $v
    }
    if {[string first "flow timing end" $out] < 0} { error "the timing session at $corner did not end" }
    return $r
}

if {[info script] ne $::argv0} { return }

set dir [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} { puts "flow: $msg"; exit 1 }
if {$dir eq "" || ![file isdirectory $dir]} { fail "no run folder '$dir'" }
set base asap7/loquart/base
set res [file join $dir results $base]
set log [file join $dir logs $base 5_2_route.log]
if {![file exists $log]} { fail "no detailed routing log $log" }
set f [open $log]; set text [read $f]; close $f
if {[catch {flowfig::violations $text} nv]} { fail "$nv ($log)" }
puts "route_violations = $nv"
# the Liberty lists as the flow's own make gives them
proc libs {name} {
    global dir root
    set out [exec make -s -C $dir -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk LOQUART_ROOT=$root print-$name]
    if {![regexp "$name: (.+)" $out -> l]} { fail "make print-$name gave no list" }
    return [string trim $l]
}
foreach corner {slow fast} name {WC_NLDM_LIB_FILES BC_NLDM_LIB_FILES} {
    set env(FLOW_ODB) [file join $res 6_final.odb]
    set env(FLOW_SPEF) [file join $res 6_final.spef]
    set env(FLOW_SDC) [file join $root sta loquart.sdc]
    set env(FLOW_LIBS) [libs $name]
    set env(FLOW_CORNER) $corner
    if {[catch {exec openroad -exit -no_init [file join $root flow timing.tcl] 2>@1} out]} { fail "timing at $corner: $out" }
    if {[catch {flowfig::slacks $out $corner} sl]} { fail "$sl" }
    foreach chk {setup hold} v $sl { puts "${chk}_slack_${corner}_ns = $v" }
}
puts "flow figures end"
