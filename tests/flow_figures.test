# flow_figures.test: the flow bench's readers (flow/figures.tcl): the route
# violations from detailed routing's log, a stage log's time line, the
# SPEF's escaped names, the slack and figure lines of a corner's timing
# session and the lines that report a pattern matching nothing, the power
# bench's run (tests/cases/power_tb.sv), read_vcd's annotated count against
# the design's pins and the cell models for a Liberty list, with known
# answers; missing, doubled and garbled input must fail. The flow itself,
# its timing sessions and the power bench are not run here.
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow figures.tcl]

test flow-violations-last {the last count of the log is the one left after the last iteration} -body {
    flowfig::violations "Number of violations = 1229.\n...\nNumber of violations = 12.\nNumber of violations = 0.\n"
} -result 0

test flow-violations-last-nonzero {a count left at the end is read, not an earlier zero} -body {
    flowfig::violations "Number of violations = 0.\nNumber of violations = 7.\n"
} -result 7

test flow-violations-missing {a log without a count fails} -body {
    flowfig::violations "Completing 70% with 1229 violations.\n"
} -returnCodes error -match glob -result "no violation count*"

set ok "setup_slack_slow_ns = -0.3034\nhold_slack_slow_ns = 0.0515\nflow timing end\n"

test flow-slacks-known {setup then hold, signs kept} -body {
    flowfig::slacks $ok slow
} -result {-0.3034 0.0515}

test flow-slacks-order {hold printed first still gives setup then hold} -body {
    flowfig::slacks "hold_slack_fast_ns = 0.0174\nsetup_slack_fast_ns = 0.4836\nflow timing end\n" fast
} -result {0.4836 0.0174}

test flow-slacks-other-corner {lines of the other corner are not taken} -body {
    flowfig::slacks $ok fast
} -returnCodes error -match glob -result "0 setup_slack_fast_ns lines*"

test flow-slacks-twice {a figure printed twice fails} -body {
    flowfig::slacks "setup_slack_slow_ns = 0.1\n$ok" slow
} -returnCodes error -match glob -result "2 setup_slack_slow_ns lines*"

test flow-slacks-garbled {a figure that is no number fails} -body {
    flowfig::slacks "setup_slack_slow_ns = nan%\nhold_slack_slow_ns = 0.0515\nflow timing end\n" slow
} -returnCodes error -match glob -result "*is no number"

test flow-slacks-no-end {a session that did not end fails} -body {
    flowfig::slacks "setup_slack_slow_ns = -0.3034\nhold_slack_slow_ns = 0.0515\n" slow
} -returnCodes error -match glob -result "*did not end"

test flow-figure-known {a figure of the typical session is read} -body {
    flowfig::figure "power_logic_mw = 1.1370\nclk_log_load_ff = 6.642\nflow timing end\n" clk_log_load_ff
} -result 6.642

test flow-figure-missing {a missing figure fails} -body {
    flowfig::figure "power_logic_mw = 1.1370\nflow timing end\n" clk_log_load_ff
} -returnCodes error -match glob -result "0 clk_log_load_ff lines*"

test flow-stage-time {wall in min:sec and CPU of the last time line} -body {
    flowfig::stage_time "Elapsed time: 0:01.00\[h:\]min:sec. CPU time: user 1.00 sys 0.10 (101%).\nElapsed time: 6:02.96\[h:\]min:sec. CPU time: user 2163.72 sys 91.15 (621%). Peak memory: 5649928KB.\n"
} -result {362.96 2163.72 91.15}

test flow-stage-time-hours {h:min:sec is read as hours} -body {
    lindex [flowfig::stage_time "Elapsed time: 1:00:02.50\[h:\]min:sec. CPU time: user 3.00 sys 0.50 (1%).\n"] 0
} -result 3602.5

test flow-stage-time-missing {a stage log without its time line (the stage did not end) fails} -body {
    flowfig::stage_time "Running detail_route.tcl, stage 5_2_route\n\[INFO DRT-0195\] Start 0th optimization iteration.\n"
} -returnCodes error -match glob -result "no elapsed and CPU time line"

test flow-spef-names {escaped brackets made plain, other text kept} -body {
    flowfig::spef_names "*21684 clkbuf_leaf_12_in_vec\\\[19\\\]\n*BUS_DELIMITER \[\]\n*D_NET in_vec\[19\] 0.0043\n"
} -result "*21684 clkbuf_leaf_12_in_vec\[19\]\n*BUS_DELIMITER \[\]\n*D_NET in_vec\[19\] 0.0043\n"

test flow-unmatched-exception {an exception that matches nothing (STA-0349) is reported} -body {
    flowfig::unmatched "read_sdc\n\[WARNING STA-0349\] instance '*u_sequencer.cpc*' not found.\nsetup_slack_slow_ns = -0.3049\n"
} -result {{[WARNING STA-0349] instance '*u_sequencer.cpc*' not found.}}

test flow-unmatched-spef {a SPEF name missing in the design and an error are reported, in order} -body {
    llength [flowfig::unmatched "\[WARNING STA-1650\] 6_final.spef line 4, net clknet_leaf_1 not found.\n\[WARNING STA-1212\] x.lib line 13178, timing group from output port.\n\[ERROR STA-0100\] unsupported object type Port.\n"]
} -result 2

test flow-unmatched-clean {a clean session reports nothing} -body {
    flowfig::unmatched "\[WARNING STA-1212\] x.lib line 13178, timing group from output port.\nsetup_slack_slow_ns = -0.3049\nflow timing end\n"
} -result {}

# the power bench's output (tests/cases/power_tb.sv), as its runs print it
set pcal "window = cal\nwindow_start_ps = 56827\nwindow_end_ps = 152828\nwindow_cycles = 48\nen_rise_cycles = 0\nout_signature = 84b9424a\nout_samples = 49\npower_tb end\n"
set ptrk "lock_cycles = 437\nwindow = track\nwindow_start_ps = 164827\nwindow_end_ps = 356828\nwindow_cycles = 96\nout_signature = 5eda8f1f\nout_samples = 151\npower_tb end\n"

test flow-power-run-cal {a calibration run is read} -body {
    set r [flowfig::power_run $pcal cal]
    list [dict get $r cycles] [dict get $r start_ps] [dict get $r end_ps] [dict get $r signature] [dict get $r samples]
} -result {48 56827 152828 84b9424a 49}

test flow-power-run-track {a tracking run is read with its lock time} -body {
    set r [flowfig::power_run $ptrk track]
    list [dict get $r cycles] [dict get $r lock_cycles] [dict get $r signature]
} -result {96 437 5eda8f1f}

test flow-power-run-other-window {a run of the other window fails} -body {
    flowfig::power_run $pcal track
} -returnCodes error -match glob -result "*no single window track"

test flow-power-run-failed {a run that stopped fails, with its reason} -body {
    flowfig::power_run "power_tb: FAIL no lock within 512 input cycles (t = 183.0 ns)\nFATAL: tests/cases/power_tb.sv:91: power_tb stopped\n" track
} -returnCodes error -match glob -result "the power bench failed: power_tb: FAIL no lock*"

test flow-power-run-no-end {a run without its end line fails} -body {
    flowfig::power_run [string map {"power_tb end\n" ""} $pcal] cal
} -returnCodes error -result "the power bench did not end"

test flow-power-run-garbled {a signature that is not 8 hex digits fails} -body {
    flowfig::power_run [string map {84b9424a 84b9x24a} $pcal] cal
} -returnCodes error -match glob -result "no single out_signature*"

test flow-power-run-missing {a missing window line fails} -body {
    flowfig::power_run [string map {"window_cycles = 48\n" ""} $pcal] cal
} -returnCodes error -match glob -result "0 window_cycles lines*"

test flow-power-run-no-lock-line {a tracking run without its lock line fails} -body {
    flowfig::power_run [string map {"lock_cycles = 437\n" ""} $ptrk] track
} -returnCodes error -match glob -result "0 lock_cycles lines*"

# read_vcd's report, as the typical session captures it
test flow-vcd-annotated-known {every pin annotated} -body {
    flowfig::vcd_annotated "Annotated 34891 pin activities.\n" 34891
} -result 34891

test flow-vcd-annotated-share {99% of the pins is enough, less fails} -body {
    list [flowfig::vcd_annotated "Annotated 990 pin activities.\n" 1000] \
        [catch {flowfig::vcd_annotated "Annotated 989 pin activities.\n" 1000} e] $e
} -result {990 1 {read_vcd annotated 989 of 1000 pins (98.9%), under 99%}}

test flow-vcd-annotated-none {a VCD of another scope annotates nothing and fails} -body {
    flowfig::vcd_annotated "Annotated 0 pin activities.\n" 34891
} -returnCodes error -match glob -result "read_vcd annotated 0 of 34891 pins*"

test flow-vcd-annotated-missing {a report without the count fails} -body {
    flowfig::vcd_annotated "\[WARNING STA-1450\] VCD max time is zero.\n" 34891
} -returnCodes error -match glob -result "0 annotation counts*"

test flow-vcd-annotated-warning {a warning of the read fails, even with every pin annotated} -body {
    flowfig::vcd_annotated "\[WARNING STA-1452\] clock clk_log vcd period 2000.021 differs from SDC clock period 1600.000\nAnnotated 34891 pin activities.\n" 34891
} -returnCodes error -match glob -result "read_vcd warned: *STA-1452*"

test flow-vcd-annotated-garbled {a count that is no number is no count} -body {
    flowfig::vcd_annotated "Annotated 34,891 pin activities.\n" 34891
} -returnCodes error -match glob -result "0 annotation counts*"

# Icarus's build log
test flow-port-widths-known {a port connected at another width is reported} -body {
    flowfig::port_widths "x.v:96: sorry: ifnone with an edge-sensitive path is not supported.\ntests/cases/logic_harness.sv:42: warning: Port 3 (out_vec) of module loquart_ctrl expects 20 bit(s), given 21.\ntests/cases/logic_harness.sv:42:        : Padding 1 high bits of the expression.\n"
} -result {{tests/cases/logic_harness.sv:42: warning: Port 3 (out_vec) of module loquart_ctrl expects 20 bit(s), given 21.}}

test flow-port-widths-clean {a build whose ports fit reports nothing} -body {
    flowfig::port_widths "x.v:96: sorry: ifnone with an edge-sensitive path is not supported.\n"
} -result {}

# the cell models for a Liberty list, in a scratch folder of made-up files
set mdir [makeDirectory flow_models]
foreach f {asap7sc7p5t_AO_RVT_TT_201020.v asap7sc7p5t_SEQ_RVT_TT_220101.v asap7sc7p5t_OA_RVT_TT_201020.v asap7sc7p5t_OA_RVT_TT_211120.v} {
    makeFile "" $f $mdir
}

test flow-cell-models-known {each Liberty file's group, threshold and corner find its model} -body {
    lmap f [flowfig::cell_models {/x/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz /x/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib} $mdir] { file tail $f }
} -result {asap7sc7p5t_AO_RVT_TT_201020.v asap7sc7p5t_SEQ_RVT_TT_220101.v}

test flow-cell-models-missing {a Liberty file without a model fails} -body {
    flowfig::cell_models {/x/asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz} $mdir
} -returnCodes error -match glob -result "0 Verilog models of asap7sc7p5t_AO_LVT_TT*"

test flow-cell-models-two {two models of one group fail} -body {
    flowfig::cell_models {/x/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz} $mdir
} -returnCodes error -match glob -result "2 Verilog models of asap7sc7p5t_OA_RVT_TT*"

test flow-cell-models-other-name {a Liberty name of another form fails} -body {
    flowfig::cell_models {/x/asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE.lib} $mdir
} -returnCodes error -match glob -result "*is not a cell group's NLDM file"

removeDirectory flow_models

cleanupTests
