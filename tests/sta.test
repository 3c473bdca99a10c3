# sta.test: tests of scripts/sta.tcl's log parsing and worst-group choice
# (sta::parse_log, sta::endpoint_group, sta::worst_groups) on synthetic
# report logs with known answers; no tool is run.
#
#   tclsh tests/sta.test        (or tclsh tests/all.tcl)

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::sta_test_only 1
source [file join $root scripts sta.tcl]

set names {setup_wns_ps setup_tns_ps hold_wns_ps}
# A whole log: three figures, seven setup paths over four registers (the
# worst of register b comes after a better one of it, and the paths are not
# in slack order), one hold path, the three section markers.
proc good_log {} {
    return [join {
        "OpenSTA 3.1.0"
        "sta_fig setup_wns_ps = -2438.1"
        "sta_fig setup_tns_ps = -527676.6"
        "sta_fig hold_wns_ps = 10.6"
        "sta_path setup 1 -100.0 u.a_reg/QN u.b[3]_reg/D 12"
        "sta_path setup 2 -300.5 u.a_reg/QN u.b[0]_reg/D 40"
        "sta_path setup 3 -200.0 u.c_reg/QN u.d_reg/D 7"
        "sta_path setup 4 15.0 in_vec[3] u.e[1]_reg/D 3"
        "sta_path setup 5 -250.0 u.a_reg/QN u.f_reg/RESETN 2"
        "sta_path setup 6 -50.0 u.c_reg/QN u.d_reg/D 5"
        "sta_path setup 7 20.0 in_vec[2] u.e[0]_reg/D 4"
        "sta_path hold 1 10.6 in_vec[17] u.early_n_reg/D 0"
        "sta_report_begin"
        "Startpoint: x"
        "sta_report_end"
        "sta_end"
    } \n]
}

test parse-1 {a whole log gives its figures} -body {
    lassign [sta::parse_log [good_log] $::names] figs paths
    list [dict get $figs setup_wns_ps] [dict get $figs hold_wns_ps] [llength $paths]
} -result {-2438.1 10.6 8}

test parse-2 {a path line gives check, slack, start, end and depth} -body {
    lassign [sta::parse_log [good_log] $::names] figs paths
    lindex $paths 1
} -result {setup 2 -300.5 u.a_reg/QN {u.b[0]_reg/D} 40}

test parse-3 {a missing figure fails} -body {
    sta::parse_log [string map {"sta_fig setup_tns_ps = -527676.6\n" ""} [good_log]] $::names
} -returnCodes error -result {figure setup_tns_ps missing}

test parse-4 {a figure that is no number fails} -body {
    sta::parse_log [string map {"= 10.6" "= nan?"} [good_log]] $::names
} -returnCodes error -match glob -result {hold_wns_ps = nan? is no number}

test parse-5 {a figure printed twice fails} -body {
    sta::parse_log "[good_log]\nsta_fig hold_wns_ps = 3.0" $::names
} -returnCodes error -result {hold_wns_ps printed twice}

test parse-6 {a garbled path line fails} -body {
    sta::parse_log [string map {"u.c_reg/QN u.d_reg/D 7" "u.c_reg/QN 7"} [good_log]] $::names
} -returnCodes error -match glob -result {unparsed line*}

test parse-7 {a log cut before its end fails} -body {
    sta::parse_log [string map {"sta_end" ""} [good_log]] $::names
} -returnCodes error -result {section sta_end missing}

test parse-8 {a tool error line fails} -body {
    sta::parse_log "[good_log]\nError: sta.tcl, 12 cannot open" $::names
} -returnCodes error -match glob -result {tool error*}

test parse-9 {an empty log fails} -body {
    sta::parse_log "" $::names
} -returnCodes error -match glob -result {figure * missing}

test parse-10 {fewer than five setup paths fail} -body {
    set t [join [lsearch -all -inline -not -glob [split [good_log] \n] "sta_path setup \[4-7\]*"] \n]
    sta::parse_log $t $::names
} -returnCodes error -result {fewer than five setup paths}

test group-1 {the bit index, the _reg suffix and the pin are dropped} -body {
    list [sta::endpoint_group {g.u_s.m1[3]_reg/D}] [sta::endpoint_group u.clamp_reg/D] \
         [sta::endpoint_group {u_rst_log.rst_n_out_reg/RESETN}]
} -result {g.u_s.m1 u.clamp u_rst_log.rst_n_out}

test worst-1 {each group at its least slack, least first, whatever the order} -body {
    lassign [sta::parse_log [good_log] $::names] figs paths
    set r {}
    foreach w [sta::worst_groups $paths 4] { lappend r [lindex $w 0] [lindex $w 1] [lindex $w 4] }
    set r
} -result {u.b -300.5 40 u.f -250.0 2 u.d -200.0 7 u.e 15.0 3}

test worst-2 {the same result from the paths in the reverse order} -body {
    lassign [sta::parse_log [good_log] $::names] figs paths
    set r {}
    foreach w [sta::worst_groups [lreverse $paths] 4] { lappend r [lindex $w 0] [lindex $w 1] }
    set r
} -result {u.b -300.5 u.f -250.0 u.d -200.0 u.e 15.0}

test worst-3 {hold paths are not setup groups; too few groups fail} -body {
    lassign [sta::parse_log [good_log] $::names] figs paths
    sta::worst_groups $paths 5
} -returnCodes error -result {fewer than 5 setup endpoint groups among the paths}

cleanupTests
