# flow_figures.test: the flow bench's readers (flow/figures.tcl): the route
# violations from detailed routing's log and the slack lines of a corner's
# timing session, with known answers; missing, doubled and garbled input
# must fail. The flow itself and its timing sessions are not run here.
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

cleanupTests
