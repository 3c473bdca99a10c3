# flow_figures.test: the flow bench's readers (flow/figures.tcl): the route
# violations from detailed routing's log, a stage log's time line, the
# SPEF's escaped names, the slack and figure lines of a corner's timing
# session and the lines that report a pattern matching nothing, with known
# answers; missing, doubled and garbled input must fail. The flow itself
# and its timing sessions are not run here.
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

cleanupTests
