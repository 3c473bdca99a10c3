# tables.test: tests of scripts/tables.tcl, the results tables of README.md
# (the short form) and docs/datasheet.md (the long form), on a small
# sign-off run folder with a known answer (tests/cases/tables: its limits,
# pending list, notes, run folder and README), and on missing and garbled inputs,
# which must fail and write nothing; then the project's own README's block.
#
#   tclsh tests/tables.test     (or tclsh tests/all.tcl for every file)
#
# Each case runs on copies in a temporary folder, removed at the end: the
# run folder is committed into a git repository of its own there, so that
# the stamp's commit is known, and its table's time is set to 2027-01-01
# 00:00 UTC.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
set tclsh [info nameofexecutable]
set script [file join $root scripts tables.tcl]
set cases [file join $here cases tables]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase tables_test_[pid]]
file delete -force $work
file mkdir $work

proc read_file {path} { set fh [open $path]; set s [read $fh]; close $fh; return $s }

# make_case: a folder name/ with the case's run folder (committed in a git
# repository of its own unless git is 0), its limits, pending list, notes
# and README; edit is a script run in the new run folder before the commit (to
# garble an input). Returns the folder.
proc make_case {name {edit {}} {git 1}} {
    global work cases
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    file copy [file join $cases run] [file join $d run]
    foreach f {limits.toml pending notes readme.md} { file copy [file join $cases $f] [file join $d $f] }
    if {$edit ne {}} {
        set old [pwd]; cd [file join $d run]
        uplevel #0 $edit
        cd $old
    }
    if {$git} {
        exec git -C $d init -q
        exec git -C $d add -A
        exec git -C $d -c user.name=tables -c user.email=tables@example.invalid commit -q -m case
    }
    set t [file join $d run spec table.md]
    if {[file exists $t]} { file mtime $t 1798761600 }
    return $d
}
# run_case: tables.tcl on the case folder d, its outputs in d
proc run_case {d args} {
    global script work
    return [run_in $work $script [file join $d run] -readme [file join $d readme.md] \
        -datasheet [file join $d datasheet.md] -limits [file join $d limits.toml] \
        -pending [file join $d pending] -notes [file join $d notes] {*}$args]
}
# failed: rc 1, the README as it was, no datasheet, and stderr matching pat
proc failed {d r pat} {
    global cases
    list [dict get $r rc] \
        [expr {[read_file [file join $d readme.md]] eq [read_file [file join $cases readme.md]]}] \
        [file exists [file join $d datasheet.md]] [regexp -- $pat [dict get $r err]]
}

# ---------------------------------------------------------------- the known answer
set D [make_case known]
set R [run_case $D]
set C [exec git -C $D rev-parse --short HEAD]
set STAMP "Made by `make tables` (scripts/tables.tcl) from the run of `signoff run signoff/loquart.toml` at commit $C, table of 2027-01-01 00:00 UTC; verdict of that run: SIGNOFF OPEN."

set OWN " The statuses of placement, duty_low narrow signoff's, which judge the run's figure alone (docs/row_notes)."
set SHORT [join [list \
    "$STAMP Figures from the schematic (transistors, no layout), or the behavioural model where the status says so; each row's definition, bench, least and greatest figure: docs/datasheet.md.$OWN" \
    "" \
    "| Row | Limit | Worst | Where | Status |" \
    "|---|---|---|---|---|" \
    "| range_low | at most 3 GHz | 2.4013 GHz | ff_0p735V_m20C temp=-20 | met on the schematic |" \
    "| placement | at most 6 ps | 5.339 ps | ss_0p665V_105C | met on the schematic; a condition of the figure (a test case) |" \
    "| lock_time | at most 512 | 444 | tt_0p70V_25C | met in the model |" \
    "| agree_trajectory | at most 20 % | 50 % | tt_0p70V_25C | missed on the schematic |" \
    "| setup_slow | at least 0 ns |  |  | not measured |" \
    "| fine_covers_cell | at least 1 |  |  | not measured |" \
    "| duty_low | at least 47 % |  |  | missed: the strobe follows the input duty (a test case) |" \
    "| random_jitter | at most 0.4 ps |  |  | not measured (stretch) |" \
    "| tables_case_orphan | at most 0 | 2 | tt_0p70V_25C | missed on the schematic |" \
    "" \
    "A line under both tables (a test case)." \
    "" \
    "Rows not met in that run (their reasons: signoff/pending, which CI prints):" \
    "" \
    "- agree_trajectory: missed on the schematic; worst 50 % at tt_0p70V_25C in this run" \
    "- setup_slow: not measured; best figure on signoff/pending: setup_slack_slow_ns -0.0207" \
    "- fine_covers_cell: not measured; no figure in this run (signoff/pending)" \
    "- duty_low: missed: the strobe follows the input duty (a test case); no figure: its bench is not built" \
    "- random_jitter: not measured (stretch); no figure (a stretch row, gating nothing)" \
    "- tables_case_orphan: missed on the schematic; worst 2 at tt_0p70V_25C in this run; not on signoff/pending" \
    ] "\n"]
set README_WANT "# A README for tests/tables.test\n\nText before the block stays.\n\n<!-- results:begin -->\n$SHORT\n<!-- results:end -->\n\nText after the block stays.\n"

set P [read_file [file join $cases pending]]
regexp -line {^loquart:spec:agree_trajectory\s+(.*)$} $P -> why_agree
regexp -line {^loquart:spec:setup_slow\s+(.*)$} $P -> why_setup
regexp -line {^loquart:spec:fine_covers_cell\s+(.*)$} $P -> why_fine
regexp -line {^loquart:spec:duty_low\s+(.*)$} $P -> why_duty
set LONG [join [list \
    "# Loquart datasheet (milestone 1, milestone 2 in part: see README)" \
    "" \
    "Generated by scripts/tables.tcl (`make tables`); do not edit." \
    "" \
    "$STAMP Every figure is from the schematic (transistors, no layout) or, where the row says so, the behavioural model; each row's bench is named, and its corner is the Where column.$OWN" \
    "" \
    "| Row | Bench | Limit | Worst | Unit | Where | Least | Greatest | Status |" \
    "|---|---|---|---|---|---|---|---|---|" \
    "| range_low: Input range, low end: 1/(16 tau) of the slowest band (line bench, transistors) | line | at most 3 | 2.4013 | GHz | ff_0p735V_m20C temp=-20 | 1.311 | 2.4013 | met on the schematic |" \
    "| placement: Quarter-cycle placement error: largest \\|t(strobe rise) - t(input rise) - T/4\\| modulo T (transistors) | loop | at most 6 | 5.339 | ps | ss_0p665V_105C | 0.341 | 5.339 | met on the schematic; a condition of the figure (a test case) |" \
    "| lock_time: Lock time from reference valid, in forwarded cycles (model) | model | at most 512 | 444 |  | tt_0p70V_25C | 444 | 444 | met in the model |" \
    "| agree_trajectory: Model against transistors after a 2% input period step: largest difference of the fine-code trajectories | agree | at most 20 | 50 | % | tt_0p70V_25C | 0 | 50 | missed on the schematic |" \
    "| setup_slow: Setup slack after the stock flow, slow corner | flow | at least 0 |  | ns |  |  |  | not measured |" \
    "| fine_covers_cell: Fine range over one coarse cell (fine bench, transistors) | fine | at least 1 |  |  |  |  |  | not measured |" \
    "| duty_low: Output duty, least (duty bench, transistors) | duty | at least 47 |  | % |  |  |  | missed: the strobe follows the input duty (a test case) |" \
    "| random_jitter: Stretch: estimated added random jitter, rms | noise | at most 0.4 |  | ps |  |  |  | not measured (stretch) |" \
    "| tables_case_orphan: A row that is not met and on no pending list (a test case of its own) | line | at most 0 | 2 |  | tt_0p70V_25C | 2 | 2 | missed on the schematic |" \
    "" \
    "A line under both tables (a test case)." \
    "" \
    "Rows not met in that run, each with its reason:" \
    "" \
    "- agree_trajectory (missed on the schematic): $why_agree (signoff/pending)" \
    "- setup_slow (not measured): $why_setup (signoff/pending)" \
    "- fine_covers_cell (not measured): $why_fine (signoff/pending)" \
    "- duty_low: $why_duty (signoff/pending)" \
    "- random_jitter (not measured (stretch)): a stretch row, printed and gating nothing; its bench (noise) is on signoff/pending" \
    "- tables_case_orphan (missed on the schematic): not on the pending list" \
    ] "\n"]

test tables-1 {the known case runs and says what it wrote} -body {
    list [dict get $R rc] [regexp {readme.md and \S*datasheet.md written from } [dict get $R out]] [dict get $R err]
} -result {0 1 {}}

test tables-2 {README: the short form between the markers, the rest kept to the byte} -body {
    expr {[read_file [file join $D readme.md]] eq $README_WANT}
} -result 1

test tables-3 {datasheet: the long form, every row's definition, bench and reason} -body {
    expr {[read_file [file join $D datasheet.md]] eq "$LONG\n"}
} -result 1

test tables-4 {README's table: one line a row, five cells, no about text} -body {
    set t [read_file [file join $D readme.md]]
    set n 0; set bad {}
    foreach line [split $t "\n"] {
        if {![string match "| *" $line] || [string match "| Row *" $line]} continue
        incr n
        set k [llength [split [string map [list "\\|" ""] $line] |]]
        if {$k != 7} { lappend bad $line }
    }
    list $n $bad [string match "*slowest band*" $t]
} -result {9 {} 0}

test tables-5 {a second run replaces the block, not adds one} -body {
    set r [run_case $D]
    list [dict get $r rc] [expr {[read_file [file join $D readme.md]] eq $README_WANT}]
} -result {0 1}

test tables-6 {a run folder with uncommitted changes in its circuits is stamped so} -body {
    set d [make_case dirty]
    file mkdir [file join $d circuits]
    write_file [file join $d circuits x.sp] "* x\n"
    set r [run_case $d]
    list [dict get $r rc] [regexp {at commit [0-9a-f]+ \(with uncommitted changes\), table of} [read_file [file join $d readme.md]]]
} -result {0 1}

# ---------------------------------------------------------------- missing and garbled inputs
test tables-10 {no spec/table.md: fails, writes nothing} -body {
    set d [make_case no_table {file delete spec/table.md}]
    failed $d [run_case $d] {cannot read .*spec/table.md}
} -result {1 1 0 1}

test tables-11 {no report.json: fails, writes nothing} -body {
    set d [make_case no_report {file delete report.json}]
    failed $d [run_case $d] {cannot read .*report.json}
} -result {1 1 0 1}

test tables-12 {a report without a verdict: fails, writes nothing} -body {
    set d [make_case no_verdict {write_file report.json "{\"figures\": {}}\n"}]
    failed $d [run_case $d] {holds no verdict}
} -result {1 1 0 1}

test tables-13 {a table row that the limits do not hold: fails, writes nothing} -body {
    set d [make_case unknown_row {
        set fh [open spec/table.md a]
        puts $fh "| A row of no limits file | at most 1 | 0 |  | tt_0p70V_25C | 0 | 0 | met on the schematic |"
        close $fh
    }]
    failed $d [run_case $d] {table row not in the limits: A row of no limits file}
} -result {1 1 0 1}

test tables-14 {a header without its Status column: fails, writes nothing} -body {
    set d [make_case no_status {
        set t [read_file spec/table.md]
        write_file spec/table.md [string map {"| Status |" "| State |"} $t]
    }]
    failed $d [run_case $d] {has no Status column}
} -result {1 1 0 1}

test tables-15 {a row with a cell fewer than its header: fails, writes nothing} -body {
    set d [make_case short_row {
        set t [read_file spec/table.md]
        write_file spec/table.md [string map {"| 444 | 444 | met on the schematic |" "| 444 | met on the schematic |"} $t]
    }]
    failed $d [run_case $d] {row has 7 cells, its header 8: Lock time}
} -result {1 1 0 1}

test tables-16 {a table without its header row: fails, writes nothing} -body {
    set d [make_case no_header {
        set t [read_file spec/table.md]
        write_file spec/table.md [join [lrange [split $t "\n"] 1 end] "\n"]
    }]
    failed $d [run_case $d] {row before its header row}
} -result {1 1 0 1}

test tables-17 {a table with no rows: fails, writes nothing} -body {
    set d [make_case no_rows {
        set t [read_file spec/table.md]
        write_file spec/table.md "[join [lrange [split $t "\n"] 0 1] "\n"]\n"
    }]
    failed $d [run_case $d] {has no rows}
} -result {1 1 0 1}

test tables-18 {a run folder in no git checkout: fails, writes nothing} -body {
    set d [make_case no_git {} 0]
    failed $d [run_case $d] {is in no git checkout}
} -result {1 1 0 1}

test tables-19 {a README without its results markers: fails, writes nothing} -body {
    set d [make_case no_markers]
    write_file [file join $d readme.md] "# no block here\n"
    set r [run_case $d]
    list [dict get $r rc] [read_file [file join $d readme.md]] [file exists [file join $d datasheet.md]] \
        [regexp {has no <!-- results:begin --> ... <!-- results:end --> block} [dict get $r err]]
} -result [list 1 "# no block here\n" 0 1]

test tables-20 {a README with two results blocks: fails, writes nothing} -body {
    set d [make_case two_blocks]
    set two "<!-- results:begin -->\n<!-- results:end -->\n<!-- results:begin -->\n<!-- results:end -->\n"
    write_file [file join $d readme.md] $two
    set r [run_case $d]
    list [dict get $r rc] [expr {[read_file [file join $d readme.md]] eq $two}] [file exists [file join $d datasheet.md]] \
        [regexp {more than one results block} [dict get $r err]]
} -result {1 1 0 1}

test tables-21 {a spec block without about: fails, writes nothing} -body {
    set d [make_case no_about]
    set t [read_file [file join $d limits.toml]]
    regsub {about = "Lock time[^\n]*\n} $t "" t
    write_file [file join $d limits.toml] $t
    failed $d [run_case $d] {spec lock_time without about}
} -result {1 1 0 1}

test tables-22 {an unknown option: fails, writes nothing} -body {
    set d [make_case bad_option]
    failed $d [run_case $d -redme x] {unknown option -redme}
} -result {1 1 0 1}

# ---------------------------------------------------------------- the project's own files
# ---------------------------------------------------------------- the power with its logic
# power_case: the case with row power in its limits and table (0.4755 mW, at
# most 2) and, where flow is not empty, the flow bench's log with it
set POWER_SPEC "\n\[\[spec\]\]\nname = \"power\"\nfigure = \"loop.power_mw\"\nmax = 2\nunit = \"mW\"\nabout = \"Power of the IP less its output driver (transistors)\""
proc power_case {name flow} {
    global POWER_SPEC
    return [make_case $name [list apply {{flow spec} {
        set fh [open ../limits.toml a]
        puts $fh $spec
        close $fh
        set fh [open spec/table.md a]
        puts $fh "| Power of the IP less its output driver (transistors) | at most 2 | 0.4755 | mW | tt_0p70V_25C | 0.4755 | 0.4755 | met on the schematic |"
        close $fh
        if {$flow ne ""} {
            file mkdir spec/flow/tt_0p70V_25C
            write_file spec/flow/tt_0p70V_25C/command.log $flow
        }
    }} $flow $POWER_SPEC]]
}
test tables-23 {the power row with the flow bench's logic power: the sums beside both tables, each term named} -body {
    # 0.4755 + 1.2058 = 1.6813 in tracking, 0.4755 + 1.2465 = 1.7220 in
    # calibration: within 2 mW; the last of two figures of a name is taken
    set d [power_case power_ok "power_logic_mw = 1.7324\npower_logic_track_mw = 9.9\npower_logic_track_mw = 1.2058\npower_logic_cal_mw = 1.2465\n"]
    set r [run_case $d]
    set want "1.6813 mW in tracking and 1.7220 mW in calibration, the row's 0.4755 mW plus the routed logic's own switching at 500 MHz from the flow bench of the same run (power_logic_track_mw 1.2058, power_logic_cal_mw 1.2465), within the row's limit (at most 2 mW)."
    list [dict get $r rc] [expr {[string first $want [read_file [file join $d readme.md]]] > 0}] \
         [expr {[string first $want [read_file [file join $d datasheet.md]]] > 0}]
} -result {0 1 1}
test tables-24 {the power row with a logic power over the limit says so} -body {
    set d [power_case power_over "power_logic_track_mw = 1.6\npower_logic_cal_mw = 1.4\n"]
    set r [run_case $d]
    list [dict get $r rc] [regexp {2.0755 mW in tracking and 1.8755 mW in calibration.*over the row's limit} [read_file [file join $d readme.md]]]
} -result {0 1}
test tables-25 {the power row without the flow bench's log, or with a figure missing: fails, writes nothing} -body {
    set d1 [power_case power_nolog ""]
    set d2 [power_case power_nocal "power_logic_track_mw = 1.2058\npower_logic_cal_mw = n/a\n"]
    concat [failed $d1 [run_case $d1] {0 flow bench logs}] [failed $d2 [run_case $d2] {holds no figure power_logic_cal_mw}]
} -result {1 1 0 1 1 1 0 1}

# stretch_case: power_case with the stretch row power_stretch on the same
# figure (0.4755 mW, at most 1.2) and, where own is not empty, the pending
# list's own row power_stretch_logic
proc stretch_case {name flow own} {
    set d [power_case $name $flow]
    set fh [open [file join $d limits.toml] a]
    puts $fh "\n\[\[spec\]\]\nname = \"power_stretch\"\nfigure = \"loop.power_mw\"\nmax = 1.2\nunit = \"mW\"\nstretch = true\nabout = \"Stretch: power as above at most 1.2 mW\""
    close $fh
    set fh [open [file join $d run spec table.md] a]
    puts $fh "| Stretch: power as above at most 1.2 mW | at most 1.2 | 0.4755 | mW | tt_0p70V_25C | 0.4755 | 0.4755 | met on the schematic (stretch) |"
    close $fh
    if {$own ne ""} {
        set fh [open [file join $d pending] a]; puts $fh "power_stretch_logic                    $own"; close $fh
    }
    file mtime [file join $d run spec table.md] 1798761600
    return $d
}
test tables-26 {power_stretch with the logic over its limit: missed with the logic, among the rows not met, its own pending row named} -body {
    # 0.4755 + 1.2058 = 1.6813 mW in tracking, over 1.2
    set d [stretch_case stretch_over "power_logic_track_mw = 1.2058\npower_logic_cal_mw = 1.2465\n" "a reason"]
    set r [run_case $d]
    set st "missed with the logic: 1.6813 mW in tracking (0.4755 mW of transistors plus the routed logic's 1.2058 mW, flow bench, same run)"
    set rd [read_file [file join $d readme.md]]
    set ds [read_file [file join $d datasheet.md]]
    list [dict get $r rc] \
        [expr {[string first "| power_stretch | at most 1.2 mW | 0.4755 mW | tt_0p70V_25C | $st |" $rd] > 0}] \
        [expr {[string first "- power_stretch: $st; a stretch row, gating nothing (signoff/pending, power_stretch_logic)" $rd] > 0}] \
        [expr {[string first "| 0.4755 | 0.4755 | $st |" $ds] > 0}] \
        [expr {[string first "- power_stretch ($st): a stretch row, gating nothing; its run's figure leaves the logic out, and the figure with the logic is over the row's limit (signoff/pending, power_stretch_logic)" $ds] > 0}] \
        [regexp {The statuses of placement, duty_low, power_stretch narrow signoff's, which judge the run's figure alone \(docs/row_notes; power_stretch's from the power with the logic\)\.} $rd]
} -result {0 1 1 1 1 1}
test tables-27 {power_stretch: over in calibration alone, missed; without its own pending row, says so; within, met with the logic} -body {
    set d1 [stretch_case stretch_cal "power_logic_track_mw = 0.6\npower_logic_cal_mw = 0.8\n" ""]
    set d2 [stretch_case stretch_within "power_logic_track_mw = 0.6\npower_logic_cal_mw = 0.7\n" "a reason"]
    set r1 [run_case $d1]
    set r2 [run_case $d2]
    set rd1 [read_file [file join $d1 readme.md]]
    set rd2 [read_file [file join $d2 readme.md]]
    list [dict get $r1 rc] \
        [expr {[string first "- power_stretch: missed with the logic: 1.2755 mW in calibration (0.4755 mW of transistors plus the routed logic's 0.8000 mW, flow bench, same run); a stretch row, gating nothing (not on signoff/pending)" $rd1] > 0}] \
        [dict get $r2 rc] \
        [expr {[string first "| met with the logic: 1.0755 mW in tracking and 1.1755 mW in calibration (0.4755 mW of transistors plus the routed logic's, flow bench, same run) |" $rd2] > 0}] \
        [string match "*- power_stretch:*" $rd2]
} -result {0 1 0 1 0}
test tables-28 {a note on a row whose run status is another: stale, fails, writes nothing} -body {
    set d [make_case stale_note]
    write_file [file join $d notes] "status placement: missed on the schematic => met at one corner\n"
    failed $d [run_case $d] {narrows row placement from the status 'missed on the schematic', but the run's status is 'met on the schematic'}
} -result {1 1 0 1}
test tables-29 {notes with a row not in the limits, one the table lacks, a row twice, or an unparsed line: each fails, writes nothing} -body {
    set out {}
    foreach {name text pat} {
        notes_nolimit "status nokit_row: met on the schematic => met\n" {row nokit_row is not in the limits}
        notes_twice "status placement: met on the schematic => a\nstatus placement: met on the schematic => b\n" {a second status for row placement}
        notes_garbled "# a comment\n\nplacement met on the schematic\n" {line 3 is neither a status nor a note}
        notes_empty_note "note:\n" {line 1 is neither a status nor a note}
    } {
        set d [make_case $name]
        write_file [file join $d notes] $text
        lappend out {*}[failed $d [run_case $d] $pat]
    }
    # power is in the limits of a power case, not in its table without the row
    set d [make_case notes_notable]
    set fh [open [file join $d limits.toml] a]
    puts $fh $POWER_SPEC
    close $fh
    write_file [file join $d notes] "status power: met on the schematic => met\n"
    lappend out {*}[failed $d [run_case $d] {narrows row power, which the run's table does not hold}]
} -result {1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1}

test tables-30 {the project's README holds one results block, in order} -body {
    set t [read_file [file join $root README.md]]
    list [regexp -all {<!-- results:begin -->} $t] [regexp -all {<!-- results:end -->} $t] \
        [expr {[string first "<!-- results:begin -->" $t] < [string first "<!-- results:end -->" $t]}]
} -result {1 1 1}

file delete -force $work
cleanupTests
