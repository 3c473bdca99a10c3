#!/usr/bin/env tclsh
# tables.tcl: the results tables of README.md and docs/datasheet.md, made
# from the last sign-off run's spec/table.md and spec/values.csv.
#
#   tclsh scripts/tables.tcl [RUNDIR]
#
# RUNDIR defaults to build/signoff/loquart (the folder `signoff run
# signoff/loquart.toml` leaves), and may be another checkout's (a CI clone).
# Each row gets the bench that made its figure (from the figure's BENCH.NAME
# in signoff/loquart.limits.toml), and the table is stamped with the run: the
# commit of the checkout that made it, the date of the run's table, the
# command. Rows not met are listed after the table with their reason from
# signoff/pending, or from docs/failures/ where a note names the row. The
# README's table is written between the lines <!-- results:begin --> and
# <!-- results:end -->; docs/datasheet.md is written whole (a generated
# file). Fails when the run's table is missing or a row cannot be mapped.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc fail {msg} { puts stderr "tables.tcl: $msg"; exit 1 }
proc slurp {path} {
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set s [read $fh]; close $fh; return $s
}

set rundir [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/loquart"}]
set table [slurp [file join $rundir spec table.md]]
set stamp_file [file join $rundir spec table.md]
set when [clock format [file mtime $stamp_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
# the commit of the tree that made the run (the run folder's own checkout)
if {[catch {exec git -C $rundir rev-parse --short HEAD} commit]} { fail "the run folder $rundir is in no git checkout" }
set top [exec git -C $rundir rev-parse --show-toplevel]
set dirty [expr {[catch {exec git -C $top status --porcelain -- circuits benches rtl scripts model signoff mk Makefile} st] ? "" : ($st eq "" ? "" : " (with uncommitted changes)")}]
set verdict "unknown"
if {[file readable [file join $rundir report.json]]} {
    regexp {"verdict"\s*:\s*"([A-Z]+)"} [slurp [file join $rundir report.json]] -> verdict
}

# about text -> {name figure}, from the locked limits
set limits [slurp signoff/loquart.limits.toml]
set about2row [dict create]
foreach block [lrange [split [string map {"\[\[spec\]\]" "\x01"} $limits] "\x01"] 1 end] {
    if {![regexp {\nname\s*=\s*"([^"]+)"} "\n$block" -> name]} { fail "a spec block without name" }
    if {![regexp {\nfigure\s*=\s*"([^"]+)"} "\n$block" -> figure]} { fail "spec $name without figure" }
    if {![regexp {\nabout\s*=\s*"([^"]+)"} "\n$block" -> about]} { fail "spec $name without about" }
    set stretch [regexp {\nstretch\s*=\s*true} "\n$block"]
    dict set about2row $about [list $name $figure $stretch]
}

# pending reasons by row name
set pending [dict create]
foreach line [split [slurp signoff/pending] "\n"] {
    if {[regexp {^loquart:spec:(\S+)\s+(.*)$} $line -> row why]} { dict set pending $row $why }
}

set out {}
set misses {}
foreach line [split $table "\n"] {
    if {![string match "|*" $line]} continue
    # a cell's own | is written \| in the table: keep it through the split
    set cells [lmap c [lrange [split [string map [list "\\|" "\x02"] $line] |] 1 end-1] {string map [list "\x02" "|"] $c}]
    set first [string trim [lindex $cells 0]]
    if {$first eq "Row"} {
        lappend out "| Row | Bench | [join [lrange [lmap c $cells {string trim $c}] 1 end] { | }] |"
        lappend out "|[string repeat ---| [expr {[llength $cells] + 1}]]"
        continue
    }
    if {[string match "---*" $first]} continue
    if {![dict exists $about2row $first]} { fail "table row not in the limits: $first" }
    lassign [dict get $about2row $first] name figure stretch
    set bench [lindex [split $figure .] 0]
    set status [string trim [lindex $cells end]]
    # a row whose figure is the behavioural model's (its about ends with
    # "(model)", as the limits file marks it) is met in the model, not on
    # the schematic, whatever signoff's table calls the figure's source
    if {[regexp {\(model\)$} $first] && [string match "met on the schematic*" $status]} {
        set status "met in the model[string range $status [string length {met on the schematic}] end]"
        set cells [lreplace $cells end end " $status "]
    }
    set esc [lmap c [lrange $cells 1 end] {string map [list "|" "\\|"] [string trim $c]}]
    lappend out "| $name: [string map [list "|" "\\|"] $first] | $bench | [join $esc { | }] |"
    if {![string match -nocase "met*" $status]} {
        if {[dict exists $pending $name]} {
            set why "[dict get $pending $name] (signoff/pending)"
        } elseif {$stretch} {
            set why "a stretch row, printed and gating nothing; its bench ($bench) is on signoff/pending"
        } else {
            set notes [glob -nocomplain docs/failures/*.md]
            set why "not on the pending list"
            foreach n $notes { if {[string match "*$name*" [slurp $n]]} { set why "see $n"; break } }
        }
        lappend misses "- $name ($status): $why"
    }
}

set head "Made by `make tables` (scripts/tables.tcl) from the run of `signoff run signoff/loquart.toml` at commit $commit$dirty, table of $when; verdict of that run: SIGNOFF $verdict. Every figure is from the schematic (transistors, no layout) or, where the row says so, the behavioural model; each row's bench is named, and its corner is the Where column."
set body [join [concat [list $head ""] $out [list "" "Rows not met in that run, each with its reason:" ""] $misses] "\n"]

# README: between the markers
set readme [slurp README.md]
set b "<!-- results:begin -->"
set e "<!-- results:end -->"
set i [string first $b $readme]
set j [string first $e $readme]
if {$i < 0 || $j < $i} { fail "README.md has no $b ... $e block" }
set readme "[string range $readme 0 [expr {$i + [string length $b] - 1}]]\n$body\n[string range $readme $j end]"
set fh [open README.md w]; puts -nonewline $fh $readme; close $fh

set fh [open docs/datasheet.md w]
puts $fh "# Loquart datasheet (milestone 1, milestone 2 in part: see README)"
puts $fh ""
puts $fh "Generated by scripts/tables.tcl (`make tables`); do not edit."
puts $fh ""
puts $fh $body
close $fh
puts "tables.tcl: README.md and docs/datasheet.md written from $rundir"
