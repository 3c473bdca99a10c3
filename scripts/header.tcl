#!/usr/bin/env tclsh
# header.tcl: writes the header that lets a bench deck run in bare ngspice, as
# signoff's own header does in a sign-off run: the kit's models for the corner's
# process, the corner's temperature and parameters, and every leaf cell.
#
#   tclsh scripts/header.tcl CORNER OUTDIR [temp=T] [wire_scale=W] [cells=a,b] ...
#
# cells=a,b includes only those files of circuits/ (default: every leaf);
# cells= (empty) includes none, for the behavioural model.
#
# Writes OUTDIR/header.sp and OUTDIR/.spiceinit.  Corners are read from the
# locked limits file signoff/loquart.limits.toml ([[corner]] tables).  A deck
# then runs as: cd OUTDIR && cat header.sp DECK > run.sp && ngspice -b run.sp
# Fails (exit 1) on an unknown corner, a missing kit or a missing cell file.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {msg} { puts stderr "header.tcl: $msg"; exit 1 }

# read_corners: name -> dict(process vdd temp params), from the TOML's
# [[corner]] blocks (flat keys and one inline params table, as the file has).
proc read_corners {path} {
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set text [read $fh]; close $fh
    set corners [dict create]
    set parts [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"]
    foreach part [lrange $parts 1 end] {
        # a corner block ends at the next table header
        set part [lindex [split [regsub {\n\[} $part "\x02"] "\x02"] 0]
        set c [dict create params {}]
        foreach line [split $part "\n"] {
            if {[regexp {^\s*(name|process)\s*=\s*"([^"]+)"} $line -> k v]} { dict set c $k $v }
            if {[regexp {^\s*(vdd|temp)\s*=\s*(-?[0-9.eE+-]+)} $line -> k v]} { dict set c $k $v }
            if {[regexp {^\s*params\s*=\s*\{(.*)\}} $line -> body]} {
                set p {}
                foreach kv [split $body ,] {
                    if {![regexp {^\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*$} $kv -> k v]} { fail "unparsed params entry '$kv'" }
                    dict set p $k $v
                }
                dict set c params $p
            }
        }
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} { fail "corner block without $k" }
        }
        dict set corners [dict get $c name] $c
    }
    return $corners
}

if {[llength $argv] < 2} { fail "usage: header.tcl CORNER OUTDIR \[name=value ...\]" }
lassign $argv corner outdir
set corners [read_corners [file join $root signoff loquart.limits.toml]]
if {![dict exists $corners $corner]} { fail "unknown corner '$corner' (known: [dict keys $corners])" }
set c [dict get $corners $corner]
set params [dict get $c params]
set temp [dict get $c temp]
set vdd [dict get $c vdd]
foreach kv [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(.*)$} $kv -> k v]} { fail "override '$kv' is not name=value" }
    switch -- $k {
        temp { set temp $v }
        vdd  { set vdd $v }
        cells { set only [split $v ,] }
        default { dict set params $k $v }
    }
}
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set proc_upper [string toupper [dict get $c process]]
set models [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_${proc_upper}.pm]
set osdi   [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
foreach f [list $models $osdi] { if {![file readable $f]} { fail "missing kit file $f" } }
# Leaf cells only: the levels (coarse_line, tdc, dll, strobe_fb, mux16 with
# mux16_land and mux16_path, and the dummy loads) are .included by the
# decks themselves, as in a sign-off run.
set levels {coarse_line tdc dll strobe_fb mux16 mux16_land mux16_path tap_dummy fo1_dummy fo2_dummy}
set cells {}
foreach f [lsort [glob -nocomplain [file join $root circuits *.sp]]] {
    if {[file rootname [file tail $f]] ni $levels} { lappend cells $f }
}
if {[info exists only]} {
    set cells {}
    foreach n $only {
        set f [file join $root circuits $n.sp]
        if {![file readable $f]} { fail "missing cell file $f" }
        lappend cells $f
    }
}
if {![info exists only] && ![llength $cells]} { fail "no cell files in circuits/" }

file mkdir $outdir
set fh [open [file join $outdir header.sp] w]
puts $fh "* header for bare ngspice: corner $corner, written by scripts/header.tcl"
puts $fh ".include $models"
puts $fh ".temp $temp"
puts $fh ".param vdd=$vdd"
dict for {k v} $params { puts $fh ".param $k=$v" }
foreach f $cells { puts $fh ".include $f" }
close $fh
set fh [open [file join $outdir .spiceinit] w]
puts $fh "set num_threads=1"
puts $fh "set ng_nomodcheck"
puts $fh "set numdgt=10"
puts $fh "osdi $osdi"
puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
close $fh
