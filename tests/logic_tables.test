# logic_tables.test: tests of scripts/logic_tables.tcl, the logic bench's
# delay table from the model bench's block measurements, on a synthetic run
# folder with a known answer, and on missing and garbled inputs, which must
# fail and write nothing; then the committed tables' own form.
#
#   tclsh tests/logic_tables.test     (or tclsh tests/all.tcl for every file)
#
# The run folders are written by the tests themselves into a temporary
# folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
set tclsh [info nameofexecutable]
set script [file join $root scripts logic_tables.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase logic_tables_test_[pid]]
file delete -force $work
file mkdir $work

# the analog model's 38 names (tests/cases/analog_model.sv, NAMES)
set NAMES {tau0 tau1 tau2 tau3 tau4 tau5 tau6 tau7 hb_err0 hb_err1 hb_err2 hb_err3 hb_err4 hb_err5
           hb_err6 hb_err7 t_rx t_cdc t_rx_rep t_cdc_rep t_set t_drv t_reset t_park t_mux d_sel0
           d_sel1 d_sel2 d_sel3 d_fine t_fine0 fine_range fine1_gain t_tdc pd_off t_pd t_div t_logic}

# lin: 16 values a + s c, c = 0..15
proc lin {a s} {
    set out {}
    for {set c 0} {$c < 16} {incr c} { lappend out [expr {$a + $s * $c}] }
    return $out
}
# A table in which rise and fall, the two multiplexers, the two fine lines,
# the latch and the pin, the set and reset paths differ, so that a swapped
# entry, a factor of 2 or a sign moves a figure.
set TABLE [dict create \
    t_rx_r 10.0 t_rx_f 11.0 t_cdc_r 24.0 t_cdc_f 26.0 t_vdc0_r 23.5 t_vdc0_f 25.0 \
    tau_r {16 19 21 24 25 28 30 34} tau_f {16.5 19.5 21.5 24.5 25.5 28.5 30.5 34.5} \
    t_hb_r {7 9 10 11 12 14 15 16} t_hb_f {6 8 9 10 11 12 13 14} \
    t_mux1_r {34 34.5 35 35.5 36 36.5 37 37.5} t_mux1_f {30 30 30 30 30 30 30 30} \
    t_mux2_r {33 33.5 34 34.5 35 35.5 36 36.5} t_mux2_f {31 31 31 31 31 31 31 31} \
    t_fine1_r [lin 30.0 4.5] t_fine2_r [lin 32.0 4.4] t_fine1_f [lin 29.0 4.0] t_fine2_f [lin 31.0 4.1] \
    t_set 56.0 t_reset 60.0 t_setq 30.0 t_resetq 35.0 t_pgs 11.0 t_pgr 16.0 w_set 29.0 w_reset 28.0 \
    t_fb_r 60.0 t_fb_f 64.0 pd_offset 1.25 t_pd_r 22.0 t_pd_f 26.0 \
    t_land 10.5 t_fland 43.0 t_div_r 66.0 t_div_f 53.5 t_logic 45.0]
# The answer, by hand from the equations in scripts/logic_tables.tcl
set ANSWER [dict create \
    tau0 16 tau1 19 tau2 21 tau3 24 tau4 25 tau5 28 tau6 30 tau7 34 \
    hb_err0 [expr {14.0/16 - 1}] hb_err1 [expr {18.0/19 - 1}] hb_err2 [expr {20.0/21 - 1}] \
    hb_err3 [expr {22.0/24 - 1}] hb_err4 [expr {24.0/25 - 1}] hb_err5 0.0 \
    hb_err6 0.0 hb_err7 [expr {32.0/34 - 1}] \
    t_rx 10.0 t_cdc 24.0 t_rx_rep 0.0 t_cdc_rep 34.0 t_set 30.0 t_drv 26.0 t_reset 35.0 t_park 0.0 \
    t_mux 35.25 d_sel0 10.5 d_sel1 10.5 d_sel2 10.5 d_sel3 10.5 d_fine 11.0 t_fine0 32.0 \
    fine_range 66.0 fine1_gain [expr {67.5 / 66.0}] t_tdc 22.0 pd_off 1.25 t_pd 22.0 t_div 66.0 \
    t_logic 45.0]

# rundir: a run folder name with delays.tcl from table (a dict; {} writes
# none), tree.txt from tree ({} none) and header.sp of process proc ({} none)
proc rundir {name table {tree {corner tt_0p70V_25C
commit 1234abc
tree clean}} {proc TT}} {
    global work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    if {$table ne {}} {
        set t "# a delay table\n"
        dict for {k v} $table { append t "$k {$v}\n" }
        write_file [file join $d delays.tcl] $t
    }
    if {$tree ne {}} { write_file [file join $d tree.txt] "$tree\n" }
    if {$proc ne {}} {
        write_file [file join $d header.sp] "* header\n.lib /kit/models/ngspice/7nm_$proc.pm\n.param vdd=0.70\n"
    }
    return $d
}

# convert: runs the script on a run folder into OUT; returns {rc out err}
proc convert {corner d out} {
    global script
    return [run_in [file dirname $d] $script $corner $d $out]
}

# parse: a table file as the analog model reads it (analog_model.sv, load):
# '#' lines and empty lines skipped, every other line "name number", every
# name of NAMES exactly once, no other name. Returns the dict or an error.
proc parse {path} {
    global NAMES
    set fh [open $path]; set text [read $fh]; close $fh
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*$} $line] || [regexp {^\s*#} $line]} continue
        if {![regexp {^(\S+)\s+(\S+)\s*$} $line -> n v] || ![string is double -strict $v]} { error "unparsed line '$line'" }
        if {$n ni $NAMES} { error "unknown name $n" }
        if {[dict exists $out $n]} { error "$n twice" }
        dict set out $n $v
    }
    if {[dict size $out] != [llength $NAMES]} { error "[dict size $out] names, not [llength $NAMES]" }
    return $out
}

# mismatches: the names whose figure in got differs from want by more than tol
proc mismatches {got want tol} {
    set bad {}
    dict for {k v} $want {
        set g [dict get $got $k]
        if {abs($g - $v) > $tol} { lappend bad "$k $g (want $v)" }
    }
    return $bad
}

test known-answer {every figure of a synthetic run folder, by hand} -body {
    set d [rundir ka $TABLE]
    set out [file join $work ka.txt]
    set r [convert tt_0p70V_25C $d $out]
    list [dict get $r rc] [mismatches [parse $out] $ANSWER 0.0006]
} -result {0 {}}

test provenance {the file names its generator, the corner, the commit and the tree's state} -body {
    set d [rundir prov $TABLE [join {{corner tt_0p70V_25C} {commit 1234abc} {tree modified}} "\n"]]
    set out [file join $work prov.txt]
    set r [convert tt_0p70V_25C $d $out]
    set fh [open $out]; set t [read $fh]; close $fh
    list [dict get $r rc] [regexp {GENERATED by scripts/logic_tables.tcl} $t] [regexp {at\n# tt_0p70V_25C \(TT process} $t] \
        [regexp {commit 1234abc \(modified} $t] [regexp {logic_tables_format} $t]
} -result {0 1 1 1 1}

test swapped-edges {rise and fall swapped in the table moves the figures} -body {
    set t $TABLE
    foreach k {tau t_rx t_mux1 t_mux2 t_fine2} {
        set r [dict get $t ${k}_r]; dict set t ${k}_r [dict get $t ${k}_f]; dict set t ${k}_f $r
    }
    set d [rundir sw $t]
    set out [file join $work sw.txt]
    convert tt_0p70V_25C $d $out
    llength [mismatches [parse $out] $ANSWER 0.0006]
} -result {22}

# failing inputs: exit 1, the message that names the fault (pattern pat),
# and no OUT (an OUT already there is left as it was)
proc fails {name corner d pat} {
    global work
    set out [file join $work $name.txt]
    write_file $out "old\n"
    set r [convert $corner $d $out]
    set fh [open $out]; set t [read $fh]; close $fh
    return [list [dict get $r rc] [regexp -- $pat [dict get $r err]] [string trim $t]]
}
test no-table {a run folder without delays.tcl fails} -body {
    fails nt tt_0p70V_25C [rundir nt {}] {cannot read .*delays.tcl}
} -result {1 1 old}
test no-tree {a run folder without tree.txt fails} -body {
    fails ntr tt_0p70V_25C [rundir ntr $TABLE {}] {cannot read .*tree.txt}
} -result {1 1 old}
test no-header {a run folder without header.sp fails} -body {
    fails nh tt_0p70V_25C [rundir nh $TABLE [join {{corner tt_0p70V_25C} {commit 1234abc} {tree clean}} "\n"] {}] {cannot read .*header.sp}
} -result {1 1 old}
test garbled-tree {a tree.txt that is not the three lines fails} -body {
    fails gt tt_0p70V_25C [rundir gt $TABLE "corner tt_0p70V_25C\ncommit\ntree clean"] {not the three lines}
} -result {1 1 old}
test wrong-corner {tree.txt of another corner fails} -body {
    fails wc ss_0p665V_105C [rundir wc $TABLE [join {{corner tt_0p70V_25C} {commit 1234abc} {tree clean}} "\n"] SS] {of corner tt_0p70V_25C, not ss}
} -result {1 1 old}
test wrong-process {a header of another process fails} -body {
    fails wp tt_0p70V_25C [rundir wp $TABLE [join {{corner tt_0p70V_25C} {commit 1234abc} {tree clean}} "\n"] FF] {of process FF}
} -result {1 1 old}
test missing-entry {a table without t_land fails} -body {
    fails me tt_0p70V_25C [rundir me [dict remove $TABLE t_land]] {has no t_land}
} -result {1 1 old}
test short-list {tau_r of 7 bands fails} -body {
    fails sl tt_0p70V_25C [rundir sl [dict replace $TABLE tau_r {16 19 21 24 25 28 30}]] {tau_r must hold 8}
} -result {1 1 old}
test garbled-number {a fine entry that is no number fails} -body {
    fails gn tt_0p70V_25C [rundir gn [dict replace $TABLE t_fine2_r [lreplace [lin 32.0 4.4] 7 7 4x.1]]] {'4x.1' is not a number}
} -result {1 1 old}
test garbled-dict {a table that is not a dict fails} -body {
    set d [rundir gd {}]
    write_file [file join $d delays.tcl] "t_rx_r \x7b10\n"
    fails gd tt_0p70V_25C $d {not a dict}
} -result {1 1 old}
test landing-before-output {a code landing before fine line 2's code-0 edge (d_fine < 0) fails, not clamped} -body {
    fails lb tt_0p70V_25C [rundir lb [dict replace $TABLE t_fland 31.0]] {d_fine = -1.0 .* is not a delay}
} -result {1 1 old}
test hb-out-of-range {t_hb over a whole cell (hb_err >= 1) fails} -body {
    fails hb tt_0p70V_25C [rundir hb [dict replace $TABLE t_hb_r {7 9 10 11 12 14 15 34}]] {hb_err7 = 1.0 lies outside}
} -result {1 1 old}
test negative-feedback {a feedback path shorter than latch to pin (t_cdc_rep < 0) fails} -body {
    fails nf tt_0p70V_25C [rundir nf [dict replace $TABLE t_fb_r 20.0]] {t_cdc_rep = -6.0 .* is not a delay}
} -result {1 1 old}

# the committed tables: each as the analog model reads it, each naming its
# generator and a commit
foreach c {tt ss ff} {
    test committed-$c "tests/cases/delays_$c.txt reads as the model reads it and names its generator" -body {
        set p [file join $root tests cases delays_$c.txt]
        set n [dict size [parse $p]]
        set fh [open $p]; set t [read $fh]; close $fh
        list $n [regexp {GENERATED by scripts/logic_tables.tcl} $t] [regexp {on the tree of commit [0-9a-f]{7,40} \((clean|modified)} $t]
    } -result {38 1 1}
}

file delete -force $work
cleanupTests
