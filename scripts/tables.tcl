#!/usr/bin/env tclsh
# tables.tcl: the results tables of README.md and docs/datasheet.md, made
# from a sign-off run's folder: its spec/table.md (the rows) and its
# report.json (the verdict).
#
#   tclsh scripts/tables.tcl [RUNDIR] [-readme FILE] [-datasheet FILE]
#                            [-limits FILE] [-pending FILE] [-notes FILE]
#
# RUNDIR defaults to build/signoff/loquart (the folder `signoff run
# signoff/loquart.toml` leaves; `make tables RUN_DIR=...`), and may be
# another checkout's (a CI clone). The options name other files in place of
# README.md, docs/datasheet.md, signoff/loquart.limits.toml, signoff/pending
# and docs/row_notes (for the tests, tests/tables.test); paths are taken
# from the project's root.
#
# Both outputs are stamped with the run: the commit of the checkout that
# holds RUNDIR (with a mark when its circuits, benches, rtl, scripts, model,
# signoff, mk or Makefile have uncommitted changes), the time of the run's
# table (its file's modification time, UTC) and the verdict in report.json.
# Each row's name and definition come from the limits file, whose about text
# is the first cell of the run's table; its bench is the figure's BENCH in
# BENCH.NAME.
#
# README.md, between the lines <!-- results:begin --> and
# <!-- results:end --> (the rest of the file is kept as it is): the short
# form, read at a glance, one line a row:
#   | Row | Limit | Worst | Where | Status |
#   Limit and Worst carry the row's unit; a row whose about text ends in
#   "(model)" reads "met in the model" where signoff says "met on the
#   schematic" (its figure is the behavioural model's). Then the rows not
#   met, one line each: name, status and the best figure, which is
#     - the run's worst figure, where the run has one;
#     - else the first "FIGURE NUMBER" or "FIGURE = NUMBER" in the row's
#       reason on the pending list (FIGURE the NAME of the row's
#       BENCH.NAME), marked as the pending list's;
#     - else none, with "its bench is not built" when the reason says "not
#       built yet";
#   and a row not met that is neither on the pending list nor a stretch
#   row is marked "not on signoff/pending".
#   The reasons themselves stay on signoff/pending, which CI prints.
# Statuses the project narrows. signoff's status judges the run's figure
# alone; where the project knows more (a condition the figure holds under,
# or a miss that the run does not show), the notes file docs/row_notes
# says it, and its words take the place of signoff's in both tables:
#   status ROW: RUN_STATUS => STATUS
#     ROW's status is STATUS, provided that the run's status is RUN_STATUS
#     (else the note is stale, and the tables fail); a STATUS that does not
#     start with "met" puts the row among the rows not met;
#   note: TEXT
#     a line under both tables, after the power line;
# blank lines and lines that start with # are skipped; any other line, a
# row that the limits do not hold or the run's table lacks, or a row with
# two status lines fails the tables.
# power_stretch, the stretch row on the same transistor figure as power,
# takes its status from the power with the logic (below), where the run
# has it: "missed with the logic: ..." when a sum is over the row's limit,
# else "met with the logic: ..."; it then names the pending list's own row
# power_stretch_logic, or says that the list has none.
# docs/datasheet.md, written whole (a generated file): the long form, each
# row with its definition (the about text), bench, limit, worst, unit,
# where, least, greatest and status, then the rows not met with their whole
# reason from the pending list (or the failure note in docs/failures/ that
# names the row, for a row not on it).
#
# Fails (exit 1) and writes nothing when an input is missing or garbled: no
# table or report in RUNDIR, RUNDIR in no git checkout, a report without a
# verdict, a table without its header row or a column of Row, Limit, Worst,
# Unit, Where, Least, Greatest and Status, a row with another count of cells
# than the header, a table without rows, a row that the limits file does not
# hold, a spec block without name, figure or about, or a README without its
# results markers.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc fail {msg} { puts stderr "tables.tcl: $msg"; exit 1 }
proc slurp {path} {
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set s [read $fh]; close $fh; return $s
}

# ---------------------------------------------------------------- arguments
set rundir build/signoff/loquart
set opt [dict create readme README.md datasheet docs/datasheet.md \
    limits signoff/loquart.limits.toml pending signoff/pending \
    notes docs/row_notes]
set positional 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        set k [string range $a 1 end]
        if {![dict exists $opt $k]} { fail "unknown option $a" }
        if {$i + 1 >= [llength $argv]} { fail "option $a needs a value" }
        dict set opt $k [lindex $argv [incr i]]
    } elseif {$positional} {
        fail "more than one run folder: $a"
    } else {
        set rundir $a
        set positional 1
    }
}

# ---------------------------------------------------------------- the run
set table_file [file join $rundir spec table.md]
set table [slurp $table_file]
set when [clock format [file mtime $table_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set report [slurp [file join $rundir report.json]]
if {![regexp {"verdict"\s*:\s*"([A-Z]+)"} $report -> verdict]} { fail "[file join $rundir report.json] holds no verdict" }
# the commit of the tree that made the run (the run folder's own checkout)
if {[catch {exec git -C $rundir rev-parse --short HEAD} commit]} { fail "the run folder $rundir is in no git checkout" }
set top [exec git -C $rundir rev-parse --show-toplevel]
set dirty [expr {[catch {exec git -C $top status --porcelain -- circuits benches rtl scripts model signoff mk Makefile} st] ? "" : ($st eq "" ? "" : " (with uncommitted changes)")}]

# ---------------------------------------------------------------- limits, pending
# about text -> {name figure stretch}, from the limits file's [[spec]] blocks
set limits [slurp [dict get $opt limits]]
set about2row [dict create]
foreach block [lrange [split [string map {"\[\[spec\]\]" "\x01"} $limits] "\x01"] 1 end] {
    if {![regexp {\nname\s*=\s*"([^"]+)"} "\n$block" -> name]} { fail "a spec block without name" }
    if {![regexp {\nfigure\s*=\s*"([^"]+)"} "\n$block" -> figure]} { fail "spec $name without figure" }
    if {![regexp {\nabout\s*=\s*"([^"]+)"} "\n$block" -> about]} { fail "spec $name without about" }
    set stretch [regexp {\nstretch\s*=\s*true} "\n$block"]
    dict set about2row $about [list $name $figure $stretch]
}
# pending reasons by row name; own: the project's own rows (keys with no
# colon) by key
set pending [dict create]
set own [dict create]
foreach line [split [slurp [dict get $opt pending]] "\n"] {
    if {[regexp {^loquart:spec:(\S+)\s+(.*)$} $line -> row why]} { dict set pending $row $why }
    if {[regexp {^([^\s:]+)\s+(.*)$} $line -> key why]} { dict set own $key $why }
}
# the notes: narrowed statuses by row name ({RUN_STATUS STATUS}), and the
# lines under the tables
set notes_file [dict get $opt notes]
set narrow [dict create]
set note_lines {}
set rownames [lmap v [dict values $about2row] {lindex $v 0}]
set n 0
foreach line [split [slurp $notes_file] "\n"] {
    incr n
    if {[string trim $line] eq "" || [string match "#*" $line]} continue
    if {[regexp {^status\s+([A-Za-z0-9_]+):\s+(.*?)\s+=>\s+(\S.*)$} $line -> row was now]} {
        if {[lsearch -exact $rownames $row] < 0} { fail "$notes_file line $n: row $row is not in the limits" }
        if {[dict exists $narrow $row]} { fail "$notes_file line $n: a second status for row $row" }
        dict set narrow $row [list [string trim $was] [string trim $now]]
    } elseif {[regexp {^note:\s+(\S.*)$} $line -> text]} {
        lappend note_lines [string trim $text]
    } else {
        fail "$notes_file line $n is neither a status nor a note: $line"
    }
}

# ---------------------------------------------------------------- the table
# cells: a table line's cells, trimmed; a cell's own | is written \| in the
# table and kept through the split
proc cells {line} {
    set cs [lrange [split [string map [list "\\|" "\x02"] $line] |] 1 end-1]
    return [lmap c $cs {string trim [string map [list "\x02" "|"] $c]}]
}
proc esc {s} { string map [list "|" "\\|"] $s }
# with_unit: a value and its unit, or nothing for no value
proc with_unit {v unit} {
    if {$v eq ""} { return "" }
    return [string trim "$v $unit"]
}
set cols {}
set rows {}
set table_names {}
foreach line [split $table "\n"] {
    if {![string match "|*" $line]} continue
    set cs [cells $line]
    set first [lindex $cs 0]
    if {$first eq "Row"} {
        if {$cols ne {}} { fail "$table_file has two header rows" }
        set cols $cs
        foreach c {Limit Worst Unit Where Least Greatest Status} {
            set k [lsearch -exact $cols $c]
            if {$k < 1} { fail "$table_file has no $c column" }
            set col($c) $k
        }
        continue
    }
    if {[string match "---*" $first]} continue
    if {$cols eq {}} { fail "$table_file has a row before its header row: $first" }
    if {[llength $cs] != [llength $cols]} { fail "$table_file row has [llength $cs] cells, its header [llength $cols]: $first" }
    if {![dict exists $about2row $first]} { fail "table row not in the limits: $first" }
    lappend rows $cs
    lappend table_names [lindex [dict get $about2row $first] 0]
}
if {$cols eq {}} { fail "$table_file has no header row (| Row | ...)" }
if {$rows eq {}} { fail "$table_file has no rows" }

# every row the notes narrow is in the run's table
foreach row [dict keys $narrow] {
    if {$row ni $table_names} { fail "$notes_file narrows row $row, which the run's table does not hold" }
}

# ---------------------------------------------------------------- the IP's power with its logic
# The power row's transistor run leaves the logic out (the logic runs in
# d_cosim there and draws nothing); the flow bench gives the routed logic's
# power from its own switching at 500 MHz (the TT Liberty), in tracking and
# in calibration (power_logic_track_mw, power_logic_cal_mw in its log,
# RUNDIR/spec/flow/*/command.log). Where the run's table has the power row
# or the power_stretch row with a figure, that row's sums are
#   p_track = the row's figure + power_logic_track_mw
#   p_cal   = the row's figure + power_logic_cal_mw
# (mW), against the row's limit; the flow bench's log must then hold both
# figures, else the tables fail. The power row's sums are written beside
# the tables; the power_stretch row's give its status.
set p_rows {}
foreach cs $rows {
    set name [lindex [dict get $about2row [lindex $cs 0]] 0]
    if {$name in {power power_stretch} && [lindex $cs $col(Worst)] ne ""} { lappend p_rows $cs }
}
if {$p_rows ne {}} {
    set logs [glob -nocomplain [file join $rundir spec flow * command.log]]
    if {[llength $logs] != 1} { fail "the run has a power row but [llength $logs] flow bench logs (spec/flow/*/command.log), not 1" }
    set flog [slurp [lindex $logs 0]]
    foreach k {power_logic_track_mw power_logic_cal_mw} {
        set v {}
        foreach {- x} [regexp -all -line -inline "^$k = (\\S+)\\s*$" $flog] { set v $x }
        if {$v eq "" || ![string is double -strict $v]} { fail "the flow bench's log [lindex $logs 0] holds no figure $k" }
        set pl($k) $v
    }
}
set power_line ""
set stretch_status ""
foreach cs $p_rows {
    lassign [dict get $about2row [lindex $cs 0]] name
    set p_row [lindex $cs $col(Worst)]
    set p_lim [lindex $cs $col(Limit)]
    if {![string is double -strict $p_row]} { fail "the $name row's figure '$p_row' is no number" }
    if {![regexp {[0-9.]+} $p_lim lim]} { fail "the $name row's limit '$p_lim' holds no number" }
    set l_track $pl(power_logic_track_mw)
    set l_cal $pl(power_logic_cal_mw)
    # p = the row's figure + the logic's own, mW
    set p_track [expr {$p_row + $l_track}]
    set p_cal [expr {$p_row + $l_cal}]
    set f_track "[format %.4f $p_track] mW in tracking ([format %.4f $p_row] mW of transistors plus the routed logic's [format %.4f $l_track] mW, flow bench, same run)"
    set f_cal "[format %.4f $p_cal] mW in calibration ([format %.4f $p_row] mW of transistors plus the routed logic's [format %.4f $l_cal] mW, flow bench, same run)"
    if {$name eq "power"} {
        set verdict_p [expr {max($p_track, $p_cal) > $lim ? "over" : "within"}]
        set power_line "The IP's power with its logic, beside row power (whose transistor run leaves the logic out): [format %.4f $p_track] mW in tracking and [format %.4f $p_cal] mW in calibration, the row's [format %.4f $p_row] mW plus the routed logic's own switching at 500 MHz from the flow bench of the same run (power_logic_track_mw [format %.4f $l_track], power_logic_cal_mw [format %.4f $l_cal]), $verdict_p the row's limit ($p_lim mW)."
    } elseif {$p_track > $lim} {
        set stretch_status "missed with the logic: $f_track"
    } elseif {$p_cal > $lim} {
        set stretch_status "missed with the logic: $f_cal"
    } else {
        set stretch_status "met with the logic: [format %.4f $p_track] mW in tracking and [format %.4f $p_cal] mW in calibration ([format %.4f $p_row] mW of transistors plus the routed logic's, flow bench, same run)"
    }
}

# ---------------------------------------------------------------- the rows
set long {}
lappend long "| Row | Bench | [join [lmap c [lrange $cols 1 end] {esc $c}] { | }] |"
lappend long "|[string repeat ---| [expr {[llength $cols] + 1}]]"
set short {}
lappend short "| Row | Limit | Worst | Where | Status |"
lappend short "|---|---|---|---|---|"
set long_misses {}
set short_misses {}
foreach cs $rows {
    set about [lindex $cs 0]
    lassign [dict get $about2row $about] name figure stretch
    set bench [lindex [split $figure .] 0]
    set fig [lindex [split $figure .] end]
    set status [lindex $cs $col(Status)]
    # a status that the notes narrow, from the status that the run gives
    # it; else a row whose figure is the behavioural model's (its about ends
    # with "(model)", as the limits file marks it) is met in the model, not
    # on the schematic, whatever signoff's table calls the figure's source
    set narrowed 0
    if {[dict exists $narrow $name]} {
        lassign [dict get $narrow $name] was now
        if {$status ne $was} { fail "$notes_file narrows row $name from the status '$was', but the run's status is '$status'" }
        set status $now
        set narrowed 1
    } elseif {[regexp {\(model\)$} $about] && [string match "met on the schematic*" $status]} {
        set status "met in the model[string range $status [string length {met on the schematic}] end]"
    }
    set powered [expr {$name eq "power_stretch" && $stretch_status ne ""}]
    if {$powered} {
        if {$narrowed} { fail "$notes_file narrows row power_stretch, whose status the power with the logic gives" }
        set status $stretch_status
    }
    lset cs $col(Status) $status
    set unit [lindex $cs $col(Unit)]
    set worst [lindex $cs $col(Worst)]
    set where [lindex $cs $col(Where)]
    lappend long "| $name: [esc $about] | $bench | [join [lmap c [lrange $cs 1 end] {esc $c}] { | }] |"
    lappend short "| $name | [esc [with_unit [lindex $cs $col(Limit)] $unit]] | [esc [with_unit $worst $unit]] | [esc $where] | [esc $status] |"
    if {[string match -nocase "met*" $status]} continue
    # the power_stretch row missed with the logic: its row on the pending list
    if {$powered} {
        set own_row [expr {[dict exists $own power_stretch_logic] ? "signoff/pending, power_stretch_logic" : "not on signoff/pending"}]
        lappend long_misses "- $name ($status): a stretch row, gating nothing; its run's figure leaves the logic out, and the figure with the logic is over the row's limit ($own_row)"
        lappend short_misses "- $name: $status; a stretch row, gating nothing ($own_row)"
        continue
    }
    # the long form: the whole reason (without the status again where the
    # reason starts with it)
    if {[dict exists $pending $name]} {
        set why "[dict get $pending $name] (signoff/pending)"
    } elseif {$stretch} {
        set why "a stretch row, printed and gating nothing; its bench ($bench) is on signoff/pending"
    } else {
        set why "not on the pending list"
        foreach n [lsort [glob -nocomplain docs/failures/*.md]] {
            if {[string match "*$name*" [slurp $n]]} { set why "see $n"; break }
        }
    }
    if {[string first $status $why] == 0} {
        lappend long_misses "- $name: $why"
    } else {
        lappend long_misses "- $name ($status): $why"
    }
    # the short form: the best figure
    if {$worst ne ""} {
        set best "worst [with_unit $worst $unit][expr {$where ne "" ? " at $where" : ""}] in this run"
    } elseif {[dict exists $pending $name]} {
        set reason [dict get $pending $name]
        # the figure's name, alone (not inside a longer name), then a number
        # that ends there (not the start of a commit or a word)
        set re {(?:^|[^A-Za-z0-9_])}
        append re $fig
        append re {\s*=?\s*([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?![0-9A-Za-z_]|\.[0-9])}
        if {[regexp $re $reason -> v]} {
            set best "best figure on signoff/pending: $fig $v"
        } elseif {[string match "*not built yet*" $reason]} {
            set best "no figure: its bench is not built"
        } else {
            set best "no figure in this run (signoff/pending)"
        }
    } elseif {$stretch} {
        set best "no figure (a stretch row, gating nothing)"
    } else {
        set best "no figure"
    }
    if {![dict exists $pending $name] && !$stretch} { append best "; not on signoff/pending" }
    lappend short_misses "- $name: $status; $best"
}

set stamp "Made by `make tables` (scripts/tables.tcl) from the run of `signoff run signoff/loquart.toml` at commit $commit$dirty, table of $when; verdict of that run: SIGNOFF $verdict."
# the rows whose statuses are the project's words, named in both heads
set own_rows [dict keys $narrow]
if {$stretch_status ne ""} { lappend own_rows power_stretch }
set own_words ""
if {$own_rows ne {}} {
    set own_words " The statuses of [join $own_rows {, }] narrow signoff's, which judge the run's figure alone (docs/row_notes[expr {$stretch_status ne "" ? "; power_stretch's from the power with the logic" : ""}])."
}
set long_head "$stamp Every figure is from the schematic (transistors, no layout) or, where the row says so, the behavioural model; each row's bench is named, and its corner is the Where column.$own_words"
set short_head "$stamp Figures from the schematic (transistors, no layout), or the behavioural model where the status says so; each row's definition, bench, least and greatest figure: docs/datasheet.md.$own_words"
set pl_lines [expr {$power_line eq "" ? {} : [list "" $power_line]}]
foreach t $note_lines { lappend pl_lines "" $t }
set long_body [join [concat [list $long_head ""] $long $pl_lines [list "" "Rows not met in that run, each with its reason:" ""] $long_misses] "\n"]
set short_body [join [concat [list $short_head ""] $short $pl_lines [list "" "Rows not met in that run (their reasons: signoff/pending, which CI prints):" ""] $short_misses] "\n"]

# ---------------------------------------------------------------- writing
set readme_file [dict get $opt readme]
set readme [slurp $readme_file]
set b "<!-- results:begin -->"
set e "<!-- results:end -->"
set i [string first $b $readme]
set j [string first $e $readme]
if {$i < 0 || $j < $i} { fail "$readme_file has no $b ... $e block" }
if {[string first $b $readme [expr {$i + 1}]] >= 0 || [string first $e $readme [expr {$j + 1}]] >= 0} { fail "$readme_file has more than one results block" }
set readme "[string range $readme 0 [expr {$i + [string length $b] - 1}]]\n$short_body\n[string range $readme $j end]"
set ds "# Loquart datasheet (milestone 1, milestone 2 in part: see README)\n\nGenerated by scripts/tables.tcl (`make tables`); do not edit.\n\n$long_body\n"
set fh [open $readme_file w]; puts -nonewline $fh $readme; close $fh
set fh [open [dict get $opt datasheet] w]; puts -nonewline $fh $ds; close $fh
puts "tables.tcl: $readme_file and [dict get $opt datasheet] written from $rundir"
