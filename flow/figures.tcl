# flow/figures.tcl: the flow bench's figures from a finished run of the stock
# flow in DIR (make flow, which runs the flow up to its final report).
#
#   tclsh flow/figures.tcl DIR
#
# 1. Every stage that the bench runs has its log in
#    DIR/logs/asap7/loquart/base, ended by the flow's "Elapsed time ... CPU
#    time" line (flowfig::stage_time); each stage's wall and CPU time is
#    printed, and their sums.
# 2. route_violations = the last "Number of violations = N" of detailed
#    routing's log (5_2_route.log): the violations left after its last
#    iteration.
# 3. 6_final.odb and 6_final.spef (the final report's extraction) must be
#    there. The SPEF is copied to DIR/timing/6_final.spef with the writer's
#    escapes of '[' and ']' taken out (flowfig::spef_names): OpenSTA's
#    reader does not find the escaped names (the clock tree's buffers and
#    nets, named after the port in_vec[19]) and warns only (STA-1648,
#    STA-1650), which would leave the tree without its wires.
# 4. For each corner, slow (the platform's WC_NLDM_LIB_FILES) and fast
#    (BC_NLDM_LIB_FILES), one OpenROAD session of flow/timing.tcl on
#    6_final.odb with that SPEF and the SDC: setup_slack_CORNER_ns and
#    hold_slack_CORNER_ns (5% derate); and one at the typical Liberty
#    (TC_NLDM_LIB_FILES): power_logic_mw at 500 MHz and the clock tree's
#    input load clk_log_load_ff (with its pin and wire parts).
# Prints each figure as "name = value", a line saying what is not run (the
# GDS merge and the flow's make lvs, which fails as installed) and "flow
# figures end". A missing stage log, file, log line or figure is an error
# (exit 1), never a zero; so is any line of a timing session that reports a pattern or a name
# matching nothing (STA-0349 and every other "not found") or an error:
# those lines are printed, after the figures.
namespace eval flowfig {}

# The stages that make flow runs, in order (the stock flow up to its final
# report, 6_report: 6_final.odb and 6_final.spef; the GDS merge is not run).
set flowfig::stages {1_1_yosys_canonicalize 1_2_yosys 1_synth 2_1_floorplan
    2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn
    3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized
    3_5_place_dp 4_1_cts 5_1_grt 5_2_route 5_3_fillcell 6_1_fill 6_report}

# flowfig::violations: the violations left after detailed routing's last
# iteration, the last "Number of violations = N" of its log text; an error
# when the log has none.
proc flowfig::violations {text} {
    set nv {}
    foreach {- n} [regexp -all -inline {Number of violations = (\d+)} $text] { set nv $n }
    if {$nv eq ""} { error "no violation count in the detailed routing log" }
    return $nv
}

# flowfig::stage_time: {wall user sys} in s from a stage log's last
# "Elapsed time: [h:]min:sec. CPU time: user U sys S" line; an error when
# the log has none (the stage did not end).
proc flowfig::stage_time {text} {
    set m [regexp -all -inline {Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)} $text]
    if {[llength $m] == 0} { error "no elapsed and CPU time line" }
    lassign [lrange $m end-3 end] - el user sys
    # [h:]min:sec, seconds with a fraction
    set wall 0.0
    foreach part [split $el :] {
        if {![string is double -strict $part]} { error "elapsed time '$el' not read" }
        set wall [expr {$wall * 60 + $part}]
    }
    return [list $wall $user $sys]
}

# flowfig::spef_names: SPEF text with the escaped brackets of names (\[ \])
# made plain; a plain bracket is the SPEF's bus delimiter, which OpenSTA's
# reader resolves to the same flat names.
proc flowfig::spef_names {text} {
    return [string map [list "\\\[" "\[" "\\\]" "\]"] $text]
}

# flowfig::slacks: the setup and hold slack lines of one corner's timing
# session output (flow/timing.tcl), as {setup hold} in ns; an error when a
# line is missing, given twice or not a number, or the session did not end.
proc flowfig::slacks {out corner} {
    set r {}
    foreach chk {setup hold} {
        lappend r [flowfig::figure $out ${chk}_slack_${corner}_ns]
    }
    flowfig::ended $out $corner
    return $r
}

# flowfig::figure: the value of the one line "NAME = V" of a session's
# output; an error when there is none, more than one or V is no number.
proc flowfig::figure {out name} {
    set m [regexp -all -inline -line "^${name} = (\\S+)$" $out]
    if {[llength $m] != 2} { error "[expr {[llength $m] / 2}] $name lines in the timing log, not one" }
    set v [lindex $m 1]
    if {![string is double -strict $v]} { error "$name = $v is no number" }
    return $v
}

proc flowfig::ended {out corner} {
    if {[string first "flow timing end" $out] < 0} { error "the timing session at $corner did not end" }
}

# flowfig::unmatched: the lines of a session's output that report a pattern
# or name that matched nothing (OpenSTA's "... not found", STA-0349 among
# them: an SDC exception whose cells are not there; STA-1648 and STA-1650:
# a SPEF name not in the design) or an error; an empty list when none.
proc flowfig::unmatched {out} {
    set bad {}
    foreach line [split $out \n] {
        if {[regexp {STA-0349|not found|\[ERROR|^Error} $line]} { lappend bad $line }
    }
    return $bad
}

if {[info script] ne $::argv0} { return }

set dir [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} { puts "flow: $msg"; exit 1 }
if {$dir eq "" || ![file isdirectory $dir]} { fail "no run folder '$dir'" }
set base asap7/loquart/base
set res [file join $dir results $base]
set logs [file join $dir logs $base]

# 1. the stages
set sum {0.0 0.0 0.0}
foreach st $flowfig::stages {
    set log [file join $logs $st.log]
    if {![file exists $log]} { fail "stage $st: no log $log" }
    set f [open $log]; set text [read $f]; close $f
    if {[catch {flowfig::stage_time $text} t]} { fail "stage $st: $t ($log)" }
    lassign $t w u s
    puts [format "stage %-24s %8.1f s wall %8.1f s CPU" $st $w [expr {$u + $s}]]
    set sum [list [expr {[lindex $sum 0] + $w}] [expr {[lindex $sum 1] + $u}] [expr {[lindex $sum 2] + $s}]]
}
lassign $sum w u s
puts [format "stages: %.1f s wall, %.1f s CPU (%.1f user, %.1f system)" $w [expr {$u + $s}] $u $s]
puts "not run: the GDS merge (not read here) and the flow's make lvs (fails as installed)"

# 2. detailed routing's violations
set log [file join $logs 5_2_route.log]
set f [open $log]; set text [read $f]; close $f
if {[catch {flowfig::violations $text} nv]} { fail "$nv ($log)" }
set figs [list route_violations $nv]

# 3. the final database and its extraction
foreach f {6_final.odb 6_final.spef} {
    if {![file exists [file join $res $f]] || [file size [file join $res $f]] == 0} { fail "no $f in $res" }
}
set tdir [file join $dir timing]
file mkdir $tdir
set spef [file join $tdir 6_final.spef]
set fi [open [file join $res 6_final.spef]]; set text [read $fi]; close $fi
set fo [open $spef w]; puts -nonewline $fo [flowfig::spef_names $text]; close $fo
unset text

# 4. the corners' sessions
# the Liberty lists as the flow's own make gives them
proc libs {name} {
    global dir root
    set out [exec make -s -C $dir -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk LOQUART_ROOT=$root print-$name]
    if {![regexp "$name: (.+)" $out -> l]} { fail "make print-$name gave no list" }
    return [string trim $l]
}
set bad {}
foreach corner {slow fast typical} name {WC_NLDM_LIB_FILES BC_NLDM_LIB_FILES TC_NLDM_LIB_FILES} {
    set env(FLOW_ODB) [file join $res 6_final.odb]
    set env(FLOW_SPEF) $spef
    set env(FLOW_SDC) [file join $root sta loquart.sdc]
    set env(FLOW_LIBS) [libs $name]
    set env(FLOW_CORNER) $corner
    set tlog [file join $tdir $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] > $tlog 2>@1} e]} {
        fail "timing at $corner: $e (log $tlog)"
    }
    set fh [open $tlog]; set out [read $fh]; close $fh
    if {[catch {flowfig::ended $out $corner} e]} { fail "$e (log $tlog)" }
    if {$corner ne "typical"} {
        set names [list setup_slack_${corner}_ns hold_slack_${corner}_ns]
    } else {
        set names {power_logic_mw clk_log_load_ff clk_log_pin_ff clk_log_wire_ff}
    }
    foreach n $names {
        if {[catch {flowfig::figure $out $n} v]} { fail "$v (log $tlog)" }
        lappend figs $n $v
    }
    foreach line [flowfig::unmatched $out] { lappend bad "$corner: $line" }
}
foreach {n v} $figs { puts "$n = $v" }
if {[llength $bad]} {
    foreach line $bad { puts "flow: unmatched in a timing session: $line" }
    fail "[llength $bad] lines of the timing sessions report a pattern or name that matched nothing, or an error"
}
puts "flow figures end"
