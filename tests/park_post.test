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

# ---- the hold race at q's rise (park_race in scripts/park_post.tcl)
# q: period 250 ps, rises at 100 + 250 k (k = 0 .. 9), 100 ps high; ckb
# falls 5 ps after each q rise; m2 crosses at the times in m2t (ps).
set park_post_library 1
source [file join $root scripts park_post.tcl]

proc race_wave {m2t {ckb_ok 1} {nq 10}} {
    set vdd 0.7
    set qe {}
    set ce {}
    for {set k 0} {$k < $nq} {incr k} {
        set r [expr {100.0 + 250.0 * $k}]
        lappend qe [list $r $vdd] [list [expr {$r + 100.0}] 0.0]
        if {$ckb_ok} { lappend ce [list [expr {$r + 5.0}] 0.0] [list [expr {$r + 105.0}] $vdd] }
    }
    set me {}
    set lv 0.0
    foreach x [lsort -real $m2t] {
        set lv [expr {$lv > 0 ? 0.0 : $vdd}]
        lappend me [list $x $lv]
    }
    set t {}; set q {}; set c {}; set m {}
    for {set x 0} {$x <= 2600} {incr x} {
        lappend t [expr {$x * 1e-12}]
        lappend q [level_at 0.0 $qe $x]
        lappend c [level_at $vdd $ce $x]
        lappend m [level_at 0.0 $me $x]
    }
    return [dict create t $t q $q ckb $c m2 $m]
}

test park-7 {hold margin: known answer, the least of 15 and 7 ps (m2 20 and 12 ps after q's rise, ckb at 5), in both orders} -body {
    set a [park_race [race_wave {620 1362}] 0.7]
    set b [park_race [race_wave {612 1370}] 0.7]
    list [dict get $a hold_margin_ps] [dict get $a race_edges] [dict get $b hold_margin_ps] [dict get $b race_edges]
} -result {7.00 2 7.00 2}

test park-8 {an m2 crossing before ckb has fallen gives a negative margin; one half a period after a rise is not counted} -body {
    set a [park_race [race_wave {602 1370}] 0.7]
    set b [park_race [race_wave {620 1480}] 0.7]
    list [dict get $a hold_margin_ps] [dict get $b hold_margin_ps] [dict get $b race_edges]
} -result {-3.00 15.00 1}

test park-9 {no m2 move after any rise of q fails} -body {
    park_race [race_wave {}] 0.7
} -returnCodes error -match glob -result {*no hold margin measured*}

test park-10 {ckb that never falls fails} -body {
    park_race [race_wave {620} 0] 0.7
} -returnCodes error -match glob -result {*ckb does not fall*}

test park-11 {q with two rises fails} -body {
    park_race [race_wave {120} 1 2] 0.7
} -returnCodes error -match glob -result {*at least 3 needed*}

# write a dict of waves (t and the named vectors) as ngspice's wrdata does
proc write_wrdata {path w names} {
    set fh [open $path w]
    foreach i [lsearch -all [dict get $w t] *] {
        set tk [lindex [dict get $w t] $i]
        set row {}
        foreach n $names { lappend row $tk [lindex [dict get $w $n] $i] }
        puts $fh [join $row " "]
    }
    close $fh
}

test park-12 {park_post.tcl: a good park_wave.txt without park_race.txt fails and prints no figure} -body {
    set d [file join $work norace]
    file mkdir $d
    set w [wave {2 3 6 7}]
    # stretch the synthetic 3 ns to the 12 ns end that the script asks for
    dict set w t [lmap x [dict get $w t] {expr {$x * 4.0}}]
    write_wrdata [file join $d park_wave.txt] $w {q en out clr}
    set here_now [pwd]
    cd $d
    set rc [catch {exec $tclsh [file join $root scripts park_post.tcl] 0.7 2>@1} out]
    cd $here_now
    list $rc [regexp -line {^\w+ = } $out] [string match *park_race.txt* $out]
} -result {1 0 1}

cleanupTests
file delete -force $work
