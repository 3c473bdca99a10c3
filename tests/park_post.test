# park_post.test: tests of meas::park_figures (scripts/meas.tcl) and
# scripts/park_post.tcl, on synthetic waves with known answers.
#
#   tclsh tests/park_post.test        (or tclsh tests/all.tcl)
#
# Times in ps, vdd 0.7 V. q: period 250 ps, high from 100 + 250 k for 100 ps
# (40%), k = 0 .. 9, then high from 2600 on (standing still); out follows q
# 10 ps late on rising and 8 ps late on falling edges (unequal, to catch a
# swap), for the pulses k in the list `pass`; clr rises at 2800.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] park_test_[pid]]
file delete -force $work
file mkdir $work

# level of a signal given as a sorted list of {t_edge level_after}, with
# 10 ps linear edges centred on t_edge, at time x
proc level_at {init edges x} {
    set v $init
    foreach e $edges {
        lassign $e te lv
        if {$x >= $te + 5.0} { set v $lv; continue }
        if {$x > $te - 5.0} { return [expr {$v + ($lv - $v) * ($x - $te + 5.0) / 10.0}] }
        break
    }
    return $v
}

# wave: dict t q en out clr (seconds, volts) on a 1 ps grid to 3000 ps.
#   pass    pulses k that reach out
#   cutk    a pulse k whose out falls 20 ps early (or -1)
#   clrok   0: out rises again after clr (clr fails to park)
proc wave {pass {cutk -1} {clrok 1}} {
    set vdd 0.7
    set qe {}
    set oe {}
    for {set k 0} {$k < 10} {incr k} {
        set r [expr {100.0 + 250.0 * $k}]
        lappend qe [list $r $vdd] [list [expr {$r + 100.0}] 0.0]
        if {$k in $pass} {
            set f [expr {$r + 108.0 - ($k == $cutk ? 20.0 : 0.0)}]
            lappend oe [list [expr {$r + 10.0}] $vdd] [list $f 0.0]
        }
    }
    lappend qe [list 2600.0 $vdd]
    lappend oe [list 2610.0 $vdd] [list 2810.0 0.0]
    if {!$clrok} { lappend oe [list 2900.0 $vdd] }
    set ce [list [list 2800.0 $vdd]]
    set t {}; set q {}; set o {}; set c {}; set en {}
    for {set x 0} {$x <= 3000} {incr x} {
        lappend t [expr {$x * 1e-12}]
        lappend q [level_at 0.0 $qe $x]
        lappend o [level_at 0.0 $oe $x]
        lappend c [level_at 0.0 $ce $x]
        lappend en 0.0
    }
    return [dict create t $t q $q en $en out $o clr $c]
}

proc figs {w} { meas::park_figures $w 0.7 }

test park-1 {known answer: delays 10 and 8 ps (not swapped), counts, shortest pulses} -body {
    set f [figs [wave {2 3 6 7}]]
    list [dict get $f delay_rise_ps] [dict get $f delay_fall_ps] [dict get $f cut_pulses] \
        [dict get $f passed_pulses] [dict get $f parked_pulses] [dict get $f min_high_pct] \
        [dict get $f min_low_pct] [dict get $f clr_parks]
} -result {10.00 8.00 0 4 6 39.20 60.80 1}

test park-2 {a pulse cut 20 ps short is counted, and its width sets the shortest high} -body {
    set f [figs [wave {2 3 6 7} 6]]
    list [dict get $f cut_pulses] [dict get $f min_high_pct]
} -result {1 31.20}

test park-3 {out rising again after clr: clr_parks 0} -body {
    dict get [figs [wave {2 3} -1 0]] clr_parks
} -result 0

test park-4 {no clr rise fails} -body {
    set w [wave {2 3}]
    dict set w clr [lrepeat [llength [dict get $w t]] 0.0]
    figs $w
} -returnCodes error -match glob -result {*clr never rises*}

test park-5 {every pulse parked: no passed pulse, so no delay: fails} -body {
    figs [wave {}]
} -returnCodes error -match glob -result {*}

test park-6 {park_post.tcl: a garbled wave file fails and prints no figure} -body {
    set d [file join $work garbled]
    file mkdir $d
    set fh [open [file join $d park_wave.txt] w]
    puts $fh "0 0 0 0 0 0 0 x"
    puts $fh "1e-12 0 1e-12 0 1e-12 0 1e-12 0"
    close $fh
    set here_now [pwd]
    cd $d
    set rc [catch {exec $tclsh [file join $root scripts park_post.tcl] 0.7 2>@1} out]
    cd $here_now
    list $rc [regexp -line {^\w+ = } $out]
} -result {1 0}

cleanupTests
file delete -force $work
