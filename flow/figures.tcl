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
# 4. The logic's own switching in the loop's two states: the flow's final
#    netlist, 6_final.v (the physical-only cells left out by the flow's
#    writer), over the platform's Verilog cell models
#    ($FLOW_HOME/platforms/asap7/verilog/stdcell, one file for each Liberty
#    file of TC_NLDM_LIB_FILES, flowfig::cell_models),
#    in Icarus with no delays (the models' specify blocks are not compiled:
#    every cell switches in zero time, so the activity is each clock edge's
#    settled changes, without the glitches of real delays), driven by
#    tests/cases/power_tb.sv: the logic bench's case lock_tt_4p0 (tt, 4.0
#    GHz, clk_log 500 MHz) around its analog model, one run dumping the
#    calibration's 48 clk_log cycles from t0 and one the tracking's 96 from
#    the lock, each a VCD in DIR/timing/power. The same bench on the RTL the
#    flow read (its VERILOG_FILES) must give the same outputs at every
#    clk_log falling edge (the runs' out_signature): else the netlist's run
#    is not the case's, and the bench fails; so does a build whose ports
#    Icarus connects at another width (flowfig::port_widths).
# 5. For each corner, slow (the platform's WC_NLDM_LIB_FILES) and fast
#    (BC_NLDM_LIB_FILES), one OpenROAD session of flow/timing.tcl on
#    6_final.odb with that SPEF and the SDC: setup_slack_CORNER_ns and
#    hold_slack_CORNER_ns (5% derate); and one at the typical Liberty
#    (TC_NLDM_LIB_FILES), clk_log at 2000 ps: power_logic_mw (vectorless,
#    the tool's default activity), the clock tree's input load
#    clk_log_load_ff (with its pin and wire parts), and from the VCDs of 4,
#    power_logic_cal_mw and power_logic_track_mw with the share of pins each
#    annotated, vcd_annotated_cal_pct and vcd_annotated_track_pct (under 99%
#    fails the session).
# Prints each figure as "name = value", a line saying what is not run (the
# GDS merge and the flow's make lvs, which fails as installed), a line of
# the power simulation's windows and wall time, and "flow figures end". A
# missing stage log, file, log line or figure is an error (exit 1), never a
# zero; so is any line of a timing session that reports a pattern or a name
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

# flowfig::vcd_share: the least share of the design's pins that a VCD's
# read must annotate. The netlist's VCD holds every cell instance's pins
# and the ports (all of them were annotated on the netlists tried); a VCD
# of another design or scope annotates few or none.
set flowfig::vcd_share 0.99

# flowfig::vcd_annotated: the pins that one read_vcd annotated, from its
# report text (OpenSTA's one line "Annotated N pin activities."); an error
# when the line is missing or given twice, when the report holds a warning
# (STA-1452: a clock's VCD period 10% off the SDC's; STA-1451: a bus not
# parsed; STA-1453: a clock without transitions) or when N is under
# flowfig::vcd_share of npins, the design's pins.
proc flowfig::vcd_annotated {out npins} {
    set m [regexp -all -inline -line {^Annotated (\d+) pin activities\.$} $out]
    if {[llength $m] != 2} { error "[expr {[llength $m] / 2}] annotation counts in read_vcd's report, not one" }
    set n [lindex $m 1]
    set w [regexp -all -inline -line {^.*WARNING.*$} $out]
    if {[llength $w]} { error "read_vcd warned: [join $w {; }]" }
    if {$n < $flowfig::vcd_share * $npins} {
        error [format "read_vcd annotated %d of %d pins (%.1f%%), under %.0f%%" $n $npins \
            [expr {100.0 * $n / $npins}] [expr {100.0 * $flowfig::vcd_share}]]
    }
    return $n
}

# flowfig::power_run: one run of tests/cases/power_tb.sv from its output,
# as a dict {window W start_ps S end_ps E cycles N signature H samples K}
# (and lock_cycles at track); an error when the run failed ("power_tb:
# FAIL"), did not end ("power_tb end"), ran another window, or a line is
# missing, doubled or garbled.
proc flowfig::power_run {out window} {
    set f [regexp -all -inline -line {^power_tb: FAIL.*$} $out]
    if {[llength $f]} { error "the power bench failed: [lindex $f 0]" }
    if {![regexp -line {^power_tb end$} $out]} { error "the power bench did not end" }
    set m [regexp -all -inline -line {^window = (\S+)$} $out]
    if {[llength $m] != 2 || [lindex $m 1] ne $window} { error "the power bench ran no single window $window" }
    set r [dict create window $window]
    set names {start_ps window_start_ps end_ps window_end_ps cycles window_cycles samples out_samples}
    if {$window eq "track"} { lappend names lock_cycles lock_cycles }
    foreach {k name} $names {
        dict set r $k [flowfig::figure $out $name]
    }
    set m [regexp -all -inline -line {^out_signature = (\S+)$} $out]
    if {[llength $m] != 2 || ![regexp {^[0-9a-f]{8}$} [lindex $m 1]]} { error "no single out_signature of 8 hex digits" }
    dict set r signature [lindex $m 1]
    return $r
}

# flowfig::port_widths: the lines of an Icarus build's log that connect a
# port with another width than it has ("Port N (name) of module M expects
# W bit(s), given V."): a netlist of another logic than the bench's
# harness, whose ports Icarus pads or cuts with a warning only; an empty
# list when none.
proc flowfig::port_widths {log} {
    return [regexp -all -inline -line {^.*Port \d+ \(\S+\) of module \S+ expects \d+ bit\(s\), given \d+\..*$} $log]
}

# flowfig::cell_models: the Verilog cell model for each Liberty file of a
# list, in folder vdir: asap7sc7p5t_GROUP_VT_CORNER_*.v for
# asap7sc7p5t_GROUP_VT_CORNER_nldm_*.lib[.gz]; an error when a Liberty name
# is not of that form or has no model or more than one.
proc flowfig::cell_models {libs vdir} {
    set r {}
    foreach lib $libs {
        if {![regexp {^(asap7sc7p5t_[A-Z]+_[A-Z]+_[A-Z]+)_nldm_[0-9]+\.lib(\.gz)?$} [file tail $lib] -> stem]} {
            error "Liberty file [file tail $lib] is not a cell group's NLDM file"
        }
        set v [glob -nocomplain -directory $vdir ${stem}_*.v]
        if {[llength $v] != 1} { error "[llength $v] Verilog models of $stem in $vdir, not one" }
        lappend r [lindex $v 0]
    }
    return $r
}

if {[info script] ne $::argv0} { return }

set dir [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
proc fail {msg} { puts "flow: $msg"; exit 1 }
if {$dir eq "" || ![file isdirectory $dir]} { fail "no run folder '$dir'" }
set dir [file normalize $dir]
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

# 3. the final database, its extraction and its netlist
foreach f {6_final.odb 6_final.spef 6_final.v} {
    if {![file exists [file join $res $f]] || [file size [file join $res $f]] == 0} { fail "no $f in $res" }
}
set tdir [file join $dir timing]
file mkdir $tdir
set spef [file join $tdir 6_final.spef]
set fi [open [file join $res 6_final.spef]]; set text [read $fi]; close $fi
set fo [open $spef w]; puts -nonewline $fo [flowfig::spef_names $text]; close $fo
unset text

# the lists as the flow's own make gives them
proc flowvar {name} {
    global dir root
    set out [exec make -s -C $dir -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk LOQUART_ROOT=$root print-$name]
    if {![regexp "$name: (.+)" $out -> l]} { fail "make print-$name gave no list" }
    return [string trim $l]
}

# 4. the logic's own switching: tests/cases/power_tb.sv on the RTL and on
# the netlist, one run a window, in DIR/timing/power (the bench reads its
# delay table relative to the project's root)
set t_sim [clock milliseconds]
set pdir [file join $tdir power]
file mkdir $pdir
cd $root
set tb [list tests/cases/power_tb.sv tests/cases/logic_harness.sv tests/cases/analog_model.sv]
if {[catch {flowfig::cell_models [flowvar TC_NLDM_LIB_FILES] [file join $::env(FLOW_HOME) platforms asap7 verilog stdcell]} models]} {
    fail "cell models: $models"
}
foreach build {rtl gates} srcs [list [flowvar VERILOG_FILES] [list [file join $res 6_final.v] {*}$models]] {
    set vvp [file join $pdir power_$build.vvp]
    set clog [file join $pdir compile_$build.log]
    if {[catch {exec iverilog -g2012 -I tests/cases -s power_tb -o $vvp {*}$tb {*}$srcs > $clog 2>@1} e]} {
        fail "power bench: the $build build did not compile: $e (log $clog)"
    }
    set fh [open $clog]; set pw [flowfig::port_widths [read $fh]]; close $fh
    if {[llength $pw]} { fail "power bench: the $build build's ports are not the harness's: [lindex $pw 0] (log $clog)" }
}
set sim {}
foreach w {cal track} {
    foreach build {rtl gates} {
        set log [file join $pdir ${w}_$build.log]
        set args [list +window=$w]
        if {$build eq "gates"} { lappend args +vcd=[file join $pdir $w.vcd] }
        set rc [catch {exec vvp -n [file join $pdir power_$build.vvp] {*}$args > $log 2>@1} e]
        set fh [open $log]; set out [read $fh]; close $fh
        if {[catch {flowfig::power_run $out $w} r]} { fail "power bench, $w on the $build: $r (log $log)" }
        if {$rc} { fail "power bench, $w on the $build: $e (log $log)" }
        dict set sim $w $build $r
    }
    set sr [dict get $sim $w rtl signature]; set sg [dict get $sim $w gates signature]
    if {$sr ne $sg} {
        fail "power bench, $w: the netlist's outputs differ from the RTL's (out_signature $sg against $sr; logs in $pdir)"
    }
}
set t_sim [expr {([clock milliseconds] - $t_sim) / 1000.0}]
set c [dict get $sim cal gates]; set k [dict get $sim track gates]
puts [format "power simulation: lock_tt_4p0's stimulus, calibration %d clk_log cycles (%.3f to %.3f ns), tracking %d (%.3f to %.3f ns, lock at %d input cycles); the netlist's outputs the RTL's at every clk_log falling edge (%s, %s); %.1f s wall" \
    [dict get $c cycles] [expr {[dict get $c start_ps] / 1e3}] [expr {[dict get $c end_ps] / 1e3}] \
    [dict get $k cycles] [expr {[dict get $k start_ps] / 1e3}] [expr {[dict get $k end_ps] / 1e3}] \
    [dict get $k lock_cycles] [dict get $c signature] [dict get $k signature] $t_sim]

# 5. the corners' sessions
set bad {}
foreach corner {slow fast typical} name {WC_NLDM_LIB_FILES BC_NLDM_LIB_FILES TC_NLDM_LIB_FILES} {
    set env(FLOW_ODB) [file join $res 6_final.odb]
    set env(FLOW_SPEF) $spef
    set env(FLOW_SDC) [file join $root sta loquart.sdc]
    set env(FLOW_LIBS) [flowvar $name]
    set env(FLOW_CORNER) $corner
    set env(FLOW_VCD_CAL) [file join $pdir cal.vcd]
    set env(FLOW_VCD_TRACK) [file join $pdir track.vcd]
    set env(FLOW_VCD_SCOPE) power_tb/h/dut
    set tlog [file join $tdir $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] > $tlog 2>@1} e]} {
        fail "timing at $corner: $e (log $tlog)"
    }
    set fh [open $tlog]; set out [read $fh]; close $fh
    if {[catch {flowfig::ended $out $corner} e]} { fail "$e (log $tlog)" }
    if {$corner ne "typical"} {
        set names [list setup_slack_${corner}_ns hold_slack_${corner}_ns]
    } else {
        set names {power_logic_mw clk_log_load_ff clk_log_pin_ff clk_log_wire_ff
            power_logic_cal_mw vcd_annotated_cal_pct power_logic_track_mw vcd_annotated_track_pct}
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
