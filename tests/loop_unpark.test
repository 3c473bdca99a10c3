# loop_unpark.test: tests of meas::unpark_settle and meas::loop_figures_unpark
# (scripts/meas.tcl), the loop bench's figures counted from the unpark.
#
#   tclsh tests/loop_unpark.test        (or tclsh tests/all.tcl)
#
# Synthetic runs at 4 GHz (T = 250 ps), built as dicts on a 2 ps grid with
# 4 ps linear edges (a crossing of vdd/2 lands on the edge's time): the input
# from 100 ps, the strobe parked low until strobe_en rises, then rising at
# tin + T/4 + e(k) (e in ps, known) and falling half a period later. Known
# answers tight enough to catch a factor of 2 or a swapped sign; a worst in
# both orders; missing or garbled input fails.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]

set vdd 0.7
set T 250e-12
set tin0 100e-12
set ncyc 40
set codeoff -100e-12

# ramp: the value at grid time g of a signal with the given edges (a list of
# {time level} changes from level 0), 4 ps linear edges centred on each time
proc wave {grid edges} {
    global vdd
    set out {}
    foreach g $grid {
        set v 0.0
        foreach ed $edges {
            lassign $ed te lvl
            set x [expr {($g - $te) / 4e-12 + 0.5}]
            if {$x <= 0} break
            if {$x > 1} { set x 1.0 }
            set prev $v
            set v [expr {$prev + ($lvl * $vdd - $prev) * $x}]
        }
        lappend out $v
    }
    return $out
}

# run: a synthetic run as {w codes park tstop}. es: e per cycle from the
# unpark (ps, repeated from the last), ten: strobe_en's rise (s), f1s: f1
# per input cycle (list, repeated from the last; each change ::codeoff
# from its cycle's input rise, -100 ps unless a test sets it), extra: strobe edges
# {t level} added (before the unpark), nc: input cycles, m1s: m1 per input
# cycle (binary, put out Gray-coded as the logic does; repeated from the
# last)
proc run {es ten {f1s {5}} {extra {}} {nc 40} {m1s {3}}} {
    global T tin0 vdd
    set tstop [expr {$tin0 + $nc * $T}]
    set grid {}
    for {set g 0.0} {$g <= $tstop + 1e-15} {set g [expr {$g + 2e-12}]} { lappend grid $g }
    set ein {}
    set est {}
    set k 0
    for {set c 0} {$c < $nc} {incr c} {
        set tin [expr {$tin0 + $c * $T}]
        lappend ein [list $tin 1] [list [expr {$tin + $T / 2}] 0]
        set ts [expr {$tin + $T / 4}]
        if {$ts > $ten + 60e-12} {
            set e [lindex $es [expr {min($k, [llength $es] - 1)}]]
            incr k
            set ts [expr {$ts + $e * 1e-12}]
            if {$ts + $T / 2 < $tstop - 10e-12} { lappend est [list $ts 1] [list [expr {$ts + $T / 2}] 0] }
        }
    }
    set est [lsort -real -index 0 [concat $est $extra]]
    set w [dict create t $grid clk_in [wave $grid $ein] strobe [wave $grid $est] \
               i_core [lrepeat [llength $grid] -1e-3]]
    # m1 per cycle (3 by default: Gray 2, bits 0 1 0 0), f1 per cycle
    for {set bit 0} {$bit < 4} {incr bit} {
        set ed {}
        set lvl0 {}
        for {set c 0} {$c < $nc} {incr c} {
            set m [lindex $m1s [expr {min($c, [llength $m1s] - 1)}]]
            set lvl [expr {((($m >> 1) ^ $m) >> $bit) & 1}]
            if {$lvl ne $lvl0} { lappend ed [list [expr {$tin0 + $c * $T - 100e-12}] $lvl]; set lvl0 $lvl }
        }
        dict set w m1_$bit [wave $grid $ed]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set ed {}
        set lvl0 {}
        for {set c 0} {$c < $nc} {incr c} {
            set f [lindex $f1s [expr {min($c, [llength $f1s] - 1)}]]
            set lvl [expr {($f >> $bit) & 1}]
            if {$lvl ne $lvl0} { lappend ed [list [expr {$tin0 + $c * $T + $::codeoff}] $lvl]; set lvl0 $lvl }
        }
        dict set w f1_$bit [wave $grid $ed]
    }
    set codes [dict create t $grid]
    foreach n {f2_0 f2_1 f2_2 f2_3 cs0 cs1 cs2 cs3} { dict set codes $n [lrepeat [llength $grid] 0.0] }
    set park [dict create t $grid strobe_en [wave $grid [list [list $ten 1]]] \
                  pd_dsel [wave $grid [list {0 1} [list [expr {$ten - 2e-9}] 0]]]]
    return [list $w $codes $park $tstop]
}

proc figs {r {lsb 4e-12}} {
    global vdd
    lassign $r w codes park tstop
    set d [dict create]
    foreach {k v} [meas::loop_figures_unpark $w $codes $park $tstop $vdd $lsb] {
        if {$k ne "note"} { dict set d $k $v }
    }
    return $d
}

test settle-1 {codes that never change settle at the first rise} -body {
    meas::unpark_settle {{3 5} {3 5} {3 5}}
} -result 0
test settle-2 {a change at rise 2 settles five rises later} -body {
    meas::unpark_settle {{3 5} {3 5} {3 6} {3 6} {3 6}}
} -result 7
test settle-3 {no rise fails} -body {
    meas::unpark_settle {}
} -returnCodes error -match glob -result {meas::unpark_settle: no strobe rise*}

set ten [expr {$tin0 + 10 * $T + 30e-12}]
test unpark-1 {a strobe 3 ps late: placement 3 ps, locked, no edge error, full pulses, power} -body {
    set d [figs [run {3} $ten]]
    list [dict get $d placement_err_ps] [dict get $d locked] [dict get $d edge_errors] \
         [dict get $d parked_edges] [dict get $d min_pulse_pct] [dict get $d core_power_mw] \
         [dict get $d unpark_cycle] [dict get $d settle_cycle] [dict get $d x_m1] [dict get $d x_f1] \
         [dict get $d lsb_table_ps]
} -result {3.000 1 0 0 50.00 0.7000 10.12 11.00 3 5 4.000}
test unpark-2 {a strobe 5 ps early: the sign} -body {
    dict get [figs [run {-5} $ten]] placement_err_ps
} -result 5.000
test unpark-3 {the worst of +2 and -4 ps in both orders, and unlocked with a 2 ps step} -body {
    set a [figs [run {2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4} $ten] 2e-12]
    set b [figs [run {-4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2 -4 2} $ten] 2e-12]
    list [dict get $a placement_err_ps] [dict get $b placement_err_ps] [dict get $a locked] [dict get $b locked]
} -result {4.000 4.000 0 0}
test unpark-4 {a pulse while parked: two parked edges, counted as edge errors} -body {
    set t1 [expr {$tin0 + 4 * $T + 60e-12}]
    set d [figs [run {0} $ten {5} [list [list $t1 1] [list [expr {$t1 + 125e-12}] 0]]]]
    list [dict get $d parked_edges] [dict get $d edge_errors]
} -result {2 2}
test unpark-5 {the set code changes after the unpark: settled five rises later; a fine step is no coarse step} -body {
    # f1 5 up to cycle 14, then 6: the change is seen at the rise of cycle 14
    set d [figs [run {0} $ten {5 5 5 5 5 5 5 5 5 5 5 5 5 5 6}]]
    list [dict get $d settle_cycle] [dict get $d x_f1] [dict get $d strobe_coarse_steps]
} -result {19.00 6 0}
test unpark-6 {settled inside the last 16 cycles: no figure} -body {
    figs [run {0} $ten {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 6} {} 40]
} -returnCodes error -match glob -result {*not settled in the run*}
test unpark-7 {never unparked: fails} -body {
    figs [run {0} 1.0]
} -returnCodes error -match glob -result {*never unparked*}
test unpark-8 {a run that ends before its stop time fails} -body {
    lassign [run {0} $ten] w codes park tstop
    meas::loop_figures_unpark $w $codes $park [expr {$tstop + 50e-12}] 0.7 4e-12
} -returnCodes error -match glob -result {*did not reach its end*}
test unpark-9 {a park file without pd_dsel fails} -body {
    lassign [run {0} $ten] w codes park tstop
    meas::loop_figures_unpark $w $codes [dict remove $park pd_dsel] $tstop 0.7 4e-12
} -returnCodes error -match glob -result {*park has no pd_dsel*}
test unpark-10 {a step that is not a positive number fails} -body {
    lassign [run {0} $ten] w codes park tstop
    meas::loop_figures_unpark $w $codes $park $tstop 0.7 0
} -returnCodes error -match glob -result {*fine step*}

# the strobe multiplexer's coarse steps and the shortest pulse's place
proc notes {r {lsb 4e-12}} {
    global vdd
    lassign $r w codes park tstop
    set n {}
    foreach {k v} [meas::loop_figures_unpark $w $codes $park $tstop $vdd $lsb] {
        if {$k eq "note"} { lappend n $v }
    }
    return $n
}
proc pick {notes pat} {
    foreach n $notes { if {[string match $pat $n]} { return $n } }
    return {}
}
test unpark-11 {no coarse step: strobe_coarse_steps 0} -body {
    dict get [figs [run {3} $ten]] strobe_coarse_steps
} -result 0
test unpark-12 {a coarse step down at cycle 14, (3, 0) to (2, 3): one, noted with its cycle, codes and direction} -body {
    set r [run {0} $ten {0 0 0 0 0 0 0 0 0 0 0 0 0 0 3} {} 40 {3 3 3 3 3 3 3 3 3 3 3 3 3 3 2}]
    list [dict get [figs $r] strobe_coarse_steps] [pick [notes $r] coarse*]
} -result {1 {coarse step of the strobe's multiplexer at input cycle 14.00: (m1, f1) (3, 0) to (2, 3), down}}
test unpark-13 {a step up at cycle 12 and back down at cycle 15: two, the up first} -body {
    set r [run {0} $ten {15 15 15 15 15 15 15 15 15 15 15 15 12 12 12 15} {} 40 {3 3 3 3 3 3 3 3 3 3 3 3 4 4 4 3}]
    set n [lmap x [notes $r] {expr {[string match coarse* $x] ? $x : [continue]}}]
    list [dict get [figs $r] strobe_coarse_steps] [lindex $n 0] [lindex $n 1]
} -result {2 {coarse step of the strobe's multiplexer at input cycle 12.00: (m1, f1) (3, 15) to (4, 12), up} {coarse step of the strobe's multiplexer at input cycle 15.00: (m1, f1) (4, 12) to (3, 15), down}}
test unpark-14 {a strobe 20 ps early from cycle 14: the low pulse before it 105 ps (42%), noted from cycle 13.75} -body {
    set r [run {0 0 0 -20} $ten]
    list [dict get [figs $r] min_pulse_pct] [pick [notes $r] {the shortest*}]
} -result {42.00 {the shortest pulse, low, 105.0 ps, starts at input cycle 13.75}}
test unpark-15 {a strobe 20 ps late from cycle 14: the low pulse before it grows, the high ones stay 125 ps (50%)} -body {
    set r [run {0 0 0 20} $ten]
    list [dict get [figs $r] min_pulse_pct] [pick [notes $r] {the shortest*}]
} -result {50.00 {the shortest pulse, high, 125.0 ps, starts at input cycle 11.25}}

test unpark-16 {strobe edges before the first input rise (the start state) are no parked edges} -body {
    set d [figs [run {0} $ten {5} [list {30e-12 1} {60e-12 0}]]]
    list [dict get $d parked_edges] [dict get $d edge_errors]
} -result {0 0}
test unpark-17 {the codes are sampled at the input rise, not the strobe's: f1 changing 30 ps after cycle 14's input rise is first seen at cycle 15, settled at 20} -body {
    set ::codeoff 30e-12
    set d [figs [run {0} $ten {5 5 5 5 5 5 5 5 5 5 5 5 5 5 6}]]
    set ::codeoff -100e-12
    dict get $d settle_cycle
} -result 20.00
# the window's power: -3 mA up to cycle 31's input rise, -1 mA from it: 2 mA
# over the last 16 cycles (23 .. 39), 1 mA over the last 8
proc with_current {r tstep i0 i1} {
    lassign $r w codes park tstop
    dict set w i_core [lmap g [dict get $w t] {expr {$g < $tstep - 1e-15 ? $i0 : $i1}}]
    return [list $w $codes $park $tstop]
}
test unpark-18 {core power over the last 16 cycles, not 8: -vdd times a mean of 2 mA, 1.400 mW} -body {
    set p [dict get [figs [with_current [run {0} $ten] [expr {$tin0 + 31 * $T}] -3e-3 -1e-3]] core_power_mw]
    expr {abs($p - 1.400) < 0.002}
} -result 1
test unpark-19 {a supply current of the wrong sign (power at or below 0) fails} -body {
    figs [with_current [run {0} $ten] 0 1e-3 1e-3]
} -returnCodes error -match glob -result {*not above zero*}

# loop_post.tcl --insert on the same run written as the deck's wrdata files
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase loop_unpark_test_[pid]]
file delete -force $work
file mkdir $work
proc write_wr {path d names} {
    set fh [open $path w]
    set t [dict get $d t]
    for {set i 0} {$i < [llength $t]} {incr i} {
        set row {}
        foreach n $names { lappend row [lindex $t $i] [lindex [dict get $d $n] $i] }
        puts $fh [join $row " "]
    }
    close $fh
}
proc write_run {dir r} {
    lassign $r w codes park tstop
    file mkdir $dir
    foreach k {q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15} { dict set w $k [dict get $w m1_0] }
    set names {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set k 0} {$k < 16} {incr k} { lappend names q_$k }
    write_wr [file join $dir loop_wave.txt] $w $names
    foreach k {m2_0 m2_1 m2_2 m2_3 early rule_wait} { dict set codes $k [dict get $codes f2_0] }
    write_wr [file join $dir loop_codes.txt] $codes {m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 early rule_wait cs0 cs1 cs2 cs3}
    write_wr [file join $dir loop_park.txt] $park {strobe_en pd_dsel}
    set fh [open [file join $dir loop_stop.txt] w]; puts $fh "tstop = $tstop"; close $fh
}
set post [file join $root scripts loop_post.tcl]
proc post_in {dir args} {
    global post
    set old [pwd]
    cd $dir
    set rc [catch {exec [info nameofexecutable] $post {*}$args 2>@1} out]
    cd $old
    return [list $rc $out]
}
write_run [file join $work a] [run {-3} $ten]
test post-1 {loop_post.tcl --insert: a strobe 3 ps early, locked} -body {
    lassign [post_in [file join $work a] 0.7 --insert 4] rc out
    list $rc [regexp -line {^placement_err_ps = 3.000$} $out] [regexp -line {^locked = 1$} $out] [regexp -line {^lsb_table_ps = 4.000$} $out]
} -result {0 1 1 1}
test post-2 {loop_post.tcl --insert without loop_park.txt fails and prints no figure} -body {
    file delete [file join $work a loop_park.txt]
    lassign [post_in [file join $work a] 0.7 --insert 4] rc out
    list $rc [regexp -line {^\w+ = } $out]
} -result {1 0}
test post-3 {loop_post.tcl --insert with a step that is not a number fails} -body {
    lassign [post_in [file join $work a] 0.7 --insert x] rc out
    list $rc [regexp -line {^\w+ = } $out]
} -result {1 0}
test post-4 {loop_post.tcl without --insert (the old modes) fails and prints no figure} -body {
    write_run [file join $work b] [run {-3} $ten]
    lassign [post_in [file join $work b] 0.7 --track] rc out
    list $rc [regexp -line {^\w+ = } $out]
} -result {1 0}
file delete -force $work

cleanupTests
