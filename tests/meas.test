# meas.test: tests of scripts/meas.tcl and scripts/loop_post.tcl (the line
# and fine post scripts: tests/line_post.test, tests/fine_post.test).
#
#   tclsh tests/meas.test        (or tclsh tests/all.tcl for every file)
#
# Every test uses a signal with a known answer, tight enough to catch a
# factor of 2, a swapped edge or a swapped sign. Procs that pick a worst are
# given unequal values in both orders. Missing or garbled input must fail,
# and the scripts must then print no figure. The wave and tau files are
# written by the tests themselves into a temporary folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]
source [file join $here lib.tcl]
set tclsh [info nameofexecutable]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase meas_test_[pid]]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

# fmt: a list of numbers, each as %.4f (for exact comparison of results)
proc fmt {values} {
    set out {}
    foreach x $values { lappend out [format %.4f $x] }
    return $out
}

# Synthetic loop run, all times in ps, vdd 0.7 V, T = 250 ps (4 GHz).
#   input rises tin(k) = 100 + 250 k, falls at tin(k) + 125, k = 0 .. ncyc-1
#   (ncyc 61: the 60 rises that a run needs and one more);
#   the run ends at tin(last) + 60 (a cut-off last cycle with no strobe rise),
#   the stop file says tstop (default: that end);
#   codes per cycle k from sched (list of {m1 f1}), valid at tin(k), each bit
#   switching between tin(k) - 100 and tin(k) - 76 (bits staggered by 8 ps,
#   so that unsampled in-between codes appear); for k in late, between
#   tin(k-1) + 20 and tin(k-1) + 44 instead: after the input edge of cycle
#   k-1 and before its strobe rise, which still follows the code of k-1;
#   cs (the logic's coarse_steps, in loop_codes.txt) counts the m1 changes of
#   sched, switching with m1's bits, plus one more at each cycle in csx;
#   f2 (in loop_codes.txt) per cycle k from the list f2 (default: 0
#   throughout), switching as f1's bits do;
#   strobe rise at tin(k) + 62.5 + e(k), e(k) = -213 + 30 m1 + 2 f1 + eoff(k)
#   (fine step 2 ps, coarse cell 30 ps, eoff a dict k -> ps, default 0), fall
#   125 ps later (150 for k in runt: the next low pulse is then 100 ps, 40% of
#   T); no pulse for k in missing; an extra 20 ps pulse 165 ps after the rise
#   for k in glitch; start fall: the strobe starts high and falls at 30 ps,
#   before the first input rise; start risefall: it starts low, rises at 10
#   and falls at 60 ps (the real run's start); start low: no start edge;
#   i_core = isign * (3 mA until tin(52) - 5, 1 mA from tin(52) + 5, plus a
#   triangle of 4 mA peak and 20 ps base at tin(k) + 100 for every cycle),
#   isign -1 (a delivering supply);
#   q_0..q_9 and q_12 rise to vdd at tin(last) + 25, the others stay low.
# Returns a dict: wave (loop_wave.txt rows), codes (loop_codes.txt rows),
# tstop (s).
proc loop_rows {args} {
    set o [dict merge {ncyc 61 sched {} missing {} runt {} glitch {} flat 0
        start fall late {} csx {} eoff {} isign -1 tstop {} f2 {}} $args]
    set vdd 0.7
    set ncyc [dict get $o ncyc]
    set sched [dict get $o sched]
    set tins {}
    for {set k 0} {$k < $ncyc} {incr k} { lappend tins [expr {100.0 + 250.0 * $k}] }
    set tlast [lindex $tins end]
    set tend [expr {$tlast + 60.0}]

    # input clock
    set ch {}
    foreach tin $tins { lappend ch [list $tin $vdd] [list [expr {$tin + 125.0}] 0.0] }
    set sig(clk_in) [edges_pwl 0.0 $ch]

    # strobe
    switch -- [dict get $o start] {
        fall     { set init $vdd; set ch [list [list 30.0 0.0]] }
        risefall { set init 0.0; set ch [list [list 10.0 $vdd] [list 60.0 0.0]] }
        low      { set init 0.0; set ch {} }
    }
    if {![dict get $o flat]} {
        for {set k 0} {$k < $ncyc} {incr k} {
            if {$k in [dict get $o missing]} { continue }
            lassign [lindex $sched $k] m1 f1
            set off [expr {[dict exists [dict get $o eoff] $k] ? [dict get [dict get $o eoff] $k] : 0.0}]
            set ts [expr {[lindex $tins $k] + 62.5 - 213.0 + 30.0 * $m1 + 2.0 * $f1 + $off}]
            set high [expr {$k in [dict get $o runt] ? 150.0 : 125.0}]
            if {$ts + $high > $tend} { continue }
            lappend ch [list $ts $vdd] [list [expr {$ts + $high}] 0.0]
            if {$k in [dict get $o glitch]} {
                lappend ch [list [expr {$ts + 165.0}] $vdd] [list [expr {$ts + 185.0}] 0.0]
            }
        }
    }
    set sig(strobe) [edges_pwl $init $ch]

    # core supply current (amperes)
    set s [dict get $o isign]
    set t52 [lindex $tins [expr {min(52, $ncyc - 1)}]]
    set pwl [list 0.0 [expr {$s * 3e-3}] [expr {$t52 - 5.0}] [expr {$s * 3e-3}] \
        [expr {$t52 + 5.0}] [expr {$s * 1e-3}]]
    set base [list 0.0 0.0]
    foreach tin $tins {
        set c [expr {$tin + 100.0}]
        if {$c + 10.0 < $tend} {
            lappend base [expr {$c - 10.0}] 0.0 $c [expr {$s * 4e-3}] [expr {$c + 10.0}] 0.0
        }
    }
    set sig(i_core_step) $pwl
    set sig(i_core_tri) $base

    # code bits: m1 leaves the logic Gray-ordered (g = m ^ (m >> 1)), f1
    # binary, cs binary
    set pins {}
    set cs 0
    set m1prev [lindex $sched 0 0]
    for {set k 0} {$k < $ncyc} {incr k} {
        lassign [lindex $sched $k] m f
        if {$m != $m1prev} { incr cs }
        if {$k in [dict get $o csx]} { incr cs }
        set m1prev $m
        set f2 [expr {[llength [dict get $o f2]] ? [lindex [dict get $o f2] $k] : 0}]
        lappend pins [list [expr {$m ^ ($m >> 1)}] $f [expr {min($cs, 15)}] $f2]
    }
    foreach {name field} {m1 0 f1 1 cs 2 f2 3} {
        for {set b 0} {$b < 4} {incr b} {
            set level [expr {(([lindex $pins 0 $field] >> $b) & 1) * $vdd}]
            set init $level
            set ch {}
            for {set k 1} {$k < $ncyc} {incr k} {
                set v [expr {(([lindex $pins $k $field] >> $b) & 1) * $vdd}]
                if {$v != $level} {
                    if {$k in [dict get $o late]} {
                        set tc [expr {[lindex $tins $k-1] + 20.0 + 8.0 * $b}]
                    } else {
                        set tc [expr {[lindex $tins $k] - 100.0 + 8.0 * $b}]
                    }
                    lappend ch [list $tc $v]
                    set level $v
                }
            }
            set sig(${name}_$b) [edges_pwl $init $ch]
        }
    }
    # TDC outputs
    for {set b 0} {$b < 16} {incr b} {
        if {$b <= 9 || $b == 12} {
            set sig(q_$b) [edges_pwl 0.0 [list [list [expr {$tlast + 25.0}] $vdd]]]
        } else {
            set sig(q_$b) [list 0.0 0.0]
        }
    }
    set sig(zero) [list 0.0 0.0]

    # time grid: every 25 ps plus every breakpoint
    set grid {}
    for {set x 0.0} {$x <= $tend} {set x [expr {$x + 25.0}]} { lappend grid [format %.4f $x] }
    foreach n [array names sig] {
        foreach {x y} $sig($n) {
            if {$x >= 0 && $x <= $tend} { lappend grid [format %.4f $x] }
        }
    }
    lappend grid [format %.4f $tend]
    set grid [lsort -real -unique $grid]

    foreach n [array names sig] { set val($n) [pwl_eval $sig($n) $grid] }
    set val(i_core) {}
    foreach a $val(i_core_step) b $val(i_core_tri) { lappend val(i_core) [expr {$a + $b}] }
    set order {clk_in strobe i_core m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
    for {set b 0} {$b < 16} {incr b} { lappend order q_$b }
    # loop_codes.txt: m2 (held at 0 here), f2 (0 unless the option f2 gives
    # it a code per cycle), early and rule_wait (held at 0) and cs
    set corder {zero zero zero zero f2_0 f2_1 f2_2 f2_3 zero zero cs_0 cs_1 cs_2 cs_3}
    set out [dict create]
    foreach {key names} [list wave $order codes $corder] {
        set rows {}
        for {set i 0} {$i < [llength $grid]} {incr i} {
            set ts [format %.9e [expr {[lindex $grid $i] * 1e-12}]]
            set line {}
            foreach n $names { lappend line $ts [format %.9e [lindex $val($n) $i]] }
            lappend rows [join $line " "]
        }
        dict set out $key $rows
    }
    set tstop [dict get $o tstop]
    dict set out tstop [expr {$tstop eq {} ? $tend * 1e-12 : $tstop}]
    return $out
}

# the main schedule {m1 f1} per cycle, 61 cycles: preset one fine step short
# of an overflow with a phase error (e = -35 ps), a fine step, an overflow
# coarse step 5 -> 6 (f1 15 -> 1), fine steps, an overflow 6 -> 7, fine
# steps, then bang-bang tracking f1 = 3, 4, 3, 4 ... (e = 3, 5 ps), four
# cycles each, from k = 24: over the last 16 cycles (k = 44 .. 59) f1 = 4, 3,
# 4, 3, and at the end (k = 60) f1 = 4
proc main_sched {} {
    set s {}
    foreach {n m1 f1} {3 5 14  2 5 15  2 6 1  3 6 3  2 6 9  2 6 15  4 7 1  2 7 2  3 7 3  1 7 4} {
        for {set i 0} {$i < $n} {incr i} { lappend s [list $m1 $f1] }
    }
    for {set k 24} {$k < 61} {incr k} { lappend s [list 7 [expr {($k / 4) % 2 ? 4 : 3}]] }
    return $s
}

# write_loop: writes folder dir/loop_wave.txt, loop_codes.txt and
# loop_stop.txt from a loop_rows result; skip names files left out
proc write_loop {dir run {skip {}}} {
    file mkdir $dir
    foreach f {loop_wave.txt loop_codes.txt loop_stop.txt} { file delete [file join $dir $f] }
    if {"wave" ni $skip} { write_file [file join $dir loop_wave.txt] "[join [dict get $run wave] \n]\n" }
    if {"codes" ni $skip} { write_file [file join $dir loop_codes.txt] "[join [dict get $run codes] \n]\n" }
    if {"stop" ni $skip} { write_file [file join $dir loop_stop.txt] "tstop = [format %.6e [dict get $run tstop]]\n" }
}

set loopscript [file join $root scripts loop_post.tcl]
if {[info exists env(vdd)]} { unset env(vdd) }

# ================================================================ reader

test read-1 {reads pairs of columns into time and value lists} -body {
    set p [file join $work r1.txt]
    write_file $p "0 1.5 0 -2\n1e-12 2.5 1e-12 -3\n\n3e-12 4.0e0 3e-12 -4\n 4e-12  010 4e-12 +.5\n"
    set d [meas::read_wrdata $p {a b}]
    list [lmap x [dict get $d t] {format %.1f [expr {$x * 1e12}]}] [fmt [dict get $d a]] [fmt [dict get $d b]]
} -result {{0.0 1.0 3.0 4.0} {1.5000 2.5000 4.0000 10.0000} {-2.0000 -3.0000 -4.0000 0.5000}}

test read-2 {a short row fails with its line number} -body {
    set p [file join $work r2.txt]
    write_file $p "0 1 0 2\n1 1 1\n2 1 2 2\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*line 2 has 3 columns, expected 4*}

test read-3 {a non-number fails with its line number} -body {
    set p [file join $work r3.txt]
    write_file $p "0 1 0 2\n1 1 1 2\n2 nan 2 2\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number*}

test read-3b {inf, hex and a doubled exponent fail} -body {
    set out {}
    foreach bad {inf 0x1f 1e5e3 1.2.3 - 1,5} {
        set p [file join $work r3b.txt]
        write_file $p "0 1 0 2\n1 $bad 1 2\n"
        lappend out [catch {meas::read_wrdata $p {a b}}]
    }
    set out
} -result {1 1 1 1 1 1}

test read-4 {time that does not increase fails} -body {
    set p [file join $work r4.txt]
    write_file $p "0 1 0 2\n2 1 2 2\n1 1 1 2\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*line 3: time 1.0 does not increase (previous 2.0)*}

test read-5 {a single row fails} -body {
    set p [file join $work r5.txt]
    write_file $p "0 1 0 2\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*1 data rows, at least 2 needed*}

test read-6 {a missing file fails} -body {
    meas::read_wrdata [file join $work no_such_file.txt] {a}
} -returnCodes error -match glob -result {*cannot read*}

test read-7 {time columns that disagree in a row fail} -body {
    set p [file join $work r7.txt]
    write_file $p "0 1 0 2\n1 1 1.5 2\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*line 2: time columns differ*}

test read-8 {a row with an extra column fails} -body {
    set p [file join $work r8.txt]
    write_file $p "0 1 0 2\n1 1 1 2 7\n"
    meas::read_wrdata $p {a b}
} -returnCodes error -match glob -result {*line 2 has 5 columns*}

# ================================================================ crossings

# triangle 0 -> 1 -> 0 -> 1 -> 0 at t = 0..4, threshold 0.25 (not the middle)
test cross-1 {rising crossings, interpolated at the threshold} -body {
    fmt [meas::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise]
} -result {0.2500 2.2500}

test cross-2 {falling crossings} -body {
    fmt [meas::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall]
} -result {1.7500 3.7500}

test cross-3 {both directions, in time order} -body {
    fmt [meas::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 both]
} -result {0.2500 1.7500 2.2500 3.7500}

test cross-4 {touching the threshold is no crossing; leaving it after a hold is one} -body {
    list [meas::crossings {0 1 2} {0 0.5 0} 0.5 both] \
        [fmt [meas::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5 rise]]
} -result {{} 2.0000}

test cross-5 {unequal steps interpolate on each segment} -body {
    fmt [meas::crossings {0 10 12} {0.2 0.2 1.2} 0.7 rise]
} -result {11.0000}

test cross-6 {a bad direction fails} -body {
    meas::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*not rise, fall or both*}

test cross-7 {unequal lengths fail} -body {
    meas::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 samples but value has 2*}

# ================================================================ period, duty, pulses

test period-1 {median of the intervals, not their mean} -body {
    meas::period {0 10 20 50 60}
} -result 10.0

test period-2 {even count: mean of the middle two} -body {
    meas::period {0 10 22}
} -result 11.0

test period-3 {fewer than 2 edges fail} -body {
    meas::period {5}
} -returnCodes error -match glob -result {*at least 2 needed*}

test duty-1 {high time over period per cycle; a fall before the first rise is ignored} -body {
    fmt [meas::duty {0 10 20} {-3 4 16}]
} -result {0.4000 0.6000}

test duty-2 {a cycle without its fall fails} -body {
    meas::duty {0 10 20} {4}
} -returnCodes error -match glob -result {*cycle at 10 holds 0 falling edges*}

test pulse-1 {high and low pulses after tstart} -body {
    set d [meas::pulse_widths {0 10 20} {-3 4 16} 0]
    list [fmt [dict get $d high]] [fmt [dict get $d low]]
} -result {{4.0000 6.0000} {6.0000 4.0000}}

test pulse-2 {edges before tstart are left out} -body {
    set d [meas::pulse_widths {0 10 20} {-3 4 16}]
    list [fmt [dict get $d high]] [fmt [dict get $d low]]
} -result {{4.0000 6.0000} {3.0000 6.0000 4.0000}}

test pulse-3 {edges that do not alternate fail} -body {
    meas::pulse_widths {0 5 10} {7} 0
} -returnCodes error -match glob -result {*two rises in a row*}

test least-1 {least, both orders} -body {
    list [meas::least {3 1.5 2}] [meas::least {1.5 3 2}] [meas::least {2 3 1.5}]
} -result {1.5 1.5 1.5}

test worst-1 {largest magnitude, negative larger, both orders} -body {
    list [meas::worst_abs {-7 5}] [meas::worst_abs {5 -7}]
} -result {7 7}

test worst-2 {largest magnitude, positive larger, both orders} -body {
    list [meas::worst_abs {7 -5}] [meas::worst_abs {-5 7}]
} -result {7 7}

test worst-3 {an empty list fails} -body {
    meas::worst_abs {}
} -returnCodes error -match glob -result {*empty list*}

# ================================================================ placement

test wrap-1 {folds into [-p/2, p/2)} -body {
    fmt [list [meas::wrap 60 100] [meas::wrap 50 100] [meas::wrap -50 100] \
        [meas::wrap 127 100] [meas::wrap -149 100] [meas::wrap 10 100]]
} -result {-40.0000 -50.0000 -50.0000 27.0000 -49.0000 10.0000}

# T = 100, input rises 0, 100, 200, 300; e = ts - tin - 25
test place-1 {placement error per strobe rise, sign: late is positive} -body {
    set out {}
    foreach p [meas::placement_errors {0 100 200 300} {-5 27 120 235 385 452} 100] {
        lappend out [format %.4f [lindex $p 2]]
    }
    set out
} -result {2.0000 -5.0000 10.0000 -40.0000 27.0000}

test place-2 {the input edge used is the latest one before the strobe rise} -body {
    set p [lindex [meas::placement_errors {0 100 200 300} {452} 100] 0]
    fmt [lrange $p 0 1]
} -result {452.0000 300.0000}

# ================================================================ edge matching

# T = 100, input rises 0 .. 900, strobe rises at 30 + 100 k and falls at
# 80 + 100 k (and once at -10, before the first input rise: the start state);
# run ends at 1000: windows [5 + 100 k, 105 + 100 k), k = 0..8 (k = 9 is cut
# off)
proc strobe_edges {args} {
    set o [dict merge {drop {} extra {} nofall {}} $args]
    set r {}
    set f {-10}
    for {set k 0} {$k < 10} {incr k} {
        if {$k in [dict get $o drop]} { continue }
        lappend r [expr {30 + 100 * $k}]
        if {$k ni [dict get $o nofall]} { lappend f [expr {80 + 100 * $k}] }
        if {$k in [dict get $o extra]} {
            lappend r [expr {90 + 100 * $k}]
            lappend f [expr {95 + 100 * $k}]
        }
    }
    return [list [lsort -real $r] [lsort -real $f]]
}
set inr {0 100 200 300 400 500 600 700 800 900}

test edge-1 {a clean strobe has no edge error; a fall before the first input rise is not counted} -body {
    lassign [strobe_edges] r f
    meas::edge_errors $inr $r $f 100 1000
} -result 0

test edge-2 {a missing pulse is 2 errors} -body {
    lassign [strobe_edges drop 3] r f
    meas::edge_errors $inr $r $f 100 1000
} -result 2

test edge-3 {an extra pulse is 2 errors} -body {
    lassign [strobe_edges extra 5] r f
    meas::edge_errors $inr $r $f 100 1000
} -result 2

test edge-4 {a missing fall is 1 error} -body {
    lassign [strobe_edges nofall 4] r f
    meas::edge_errors $inr $r $f 100 1000
} -result 1

test edge-5 {a window cut off by the end of the run is not counted} -body {
    lassign [strobe_edges extra 9] r f
    meas::edge_errors $inr $r $f 100 1000
} -result 0

test edge-6 {the first strobe rise sets the window offset} -body {
    # strobe rises 90 after the input: windows [65 + 100 k, 165 + 100 k); a
    # window at the input's own phase would miss the first rise
    list [meas::edge_errors {0 100 200 300 400} {90 190 290 390} {140 240 340 440} 100 500] \
        [meas::edge_errors {0 100 200 300 400} {90 190 290 390} {140 240 340 440} 100 464]
} -result {0 0}

test edge-7 {drift up to T/4 either way is no error; beyond it, 2} -body {
    set in {0 100 200 300 400}
    list [meas::edge_errors $in {30 130 206 331} {80 180 256 381} 100 500] \
        [meas::edge_errors $in {30 130 230 354} {80 180 280 404} 100 500] \
        [meas::edge_errors $in {30 130 230 304} {80 180 280 354} 100 500]
} -result {0 0 2}

test edge-9 {a strobe with no rising edge fails} -body {
    meas::edge_errors $inr {} {50} 100 1000
} -returnCodes error -match glob -result {*no rising edge*}

test edge-8 {edges before the first input rise are the start state: left out, in both orders of rise and fall} -body {
    # a rise at 50 and a fall at 80 (and a fall then a rise) before the first
    # input rise at 100; the strobe then rises 30 after each input rise
    list [meas::edge_errors {100 200 300} {50 130 230} {80 180 280} 100 400] \
        [meas::edge_errors {100 200 300} {80 130 230} {50 180 280} 100 400]
} -result {0 0}

test edge-10 {pulses missing at the start: a first strobe rise more than 2 periods late fails} -body {
    # the strobe's pulses from input edges 0 .. 2 are missing: its first rise
    # is 330 after the first input rise (3.3 T); with 1 missing, 230 (2.3 T)
    lassign [strobe_edges drop {0 1 2}] r f
    set a [catch {meas::edge_errors $inr $r $f 100 1000} e]
    lassign [strobe_edges drop {0 1}] r f
    list $a [string match {*3.30 periods after the first input rise*missing at the start*} $e] \
        [catch {meas::edge_errors $inr $r $f 100 1000}]
} -result {1 1 1}

test edge-11 {a first rise 1.9 periods after the first input rise is the path's delay, within the bound: no error} -body {
    # the windows take that offset, and every pulse then sits in its window
    meas::edge_errors {0 100 200 300 400 500} {190 290 390 490} {240 340 440 540} 100 600
} -result 0

test edge-12 {an edge after the first input rise that no input edge launched is an error} -body {
    # a lone fall at 4 (the strobe high at the first input rise), before the
    # first window [5, 105): 1 error; a stray pulse at 2 .. 4 becomes the
    # first rise, sets the offset 2, and its window then holds two rises: 1
    lassign [strobe_edges] r f
    list [meas::edge_errors $inr $r [linsert $f 1 4] 100 1000] \
        [meas::edge_errors $inr [linsert $r 0 2] [linsert $f 1 4] 100 1000]
} -result {1 1}

# ================================================================ power

# i = -1, -1, -3, -3 mA at t = 0, 1, 2, 4 ns: integral -9 mA ns over 4 ns
test power-1 {trapezoid mean, not a plain sample mean} -body {
    format %.6f [meas::mean_trapz {0 1 2 4} {-1 -1 -3 -3} 0 4]
} -result -2.250000

test power-2 {window ends interpolated} -body {
    format %.6f [meas::mean_trapz {0 1 2 4} {-1 -1 -3 -3} 0.5 3]
} -result -2.200000

test power-3 {P = -vdd * mean(i): a delivering supply (negative current) gives positive power} -body {
    list [format %.6f [meas::avg_power {0 1 2 4} {-1e-3 -1e-3 -3e-3 -3e-3} 0.7 0 4]] \
        [format %.6f [meas::avg_power {0 4} {2e-3 2e-3} 0.7 0 4]]
} -result {0.001575 -0.001400}

test power-4 {a window outside the data fails} -body {
    meas::mean_trapz {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {*leaves the data span*}

test power-5 {an empty window fails} -body {
    meas::mean_trapz {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {*not after its start*}

test sample-1 {linear interpolation between samples} -body {
    fmt [list [meas::sample_at {0 1 3} {0 2 6} 2] [meas::sample_at {0 1 3} {0 2 6} 0] \
        [meas::sample_at {0 1 3} {0 2 6} 3]]
} -result {4.0000 0.0000 6.0000}

test sample-2 {outside the data fails} -body {
    meas::sample_at {0 1 3} {0 2 6} 4
} -returnCodes error -match glob -result {*outside*}

# ================================================================ codes

test code-1 {bits, first value least significant} -body {
    list [meas::bits_to_code {0.7 0 0.7 0} 0.35] [meas::bits_to_code {0 0.7 0.7 0.7} 0.35] \
        [meas::bits_to_code {0.3 0.4 0 0} 0.35]
} -result {5 14 2}

test code-gray-1 {Gray select to tap index: the step 7 to 8 is one bit, and the order is not binary} -body {
    list [meas::gray_to_bin 4] [meas::gray_to_bin 12] [meas::gray_to_bin 8] [meas::gray_to_bin 0] \
        [meas::gray_to_bin 2] [meas::gray_to_bin 3]
} -result {7 8 15 0 3 2}

test code-gray-2 {a garbled code fails} -body {
    meas::gray_to_bin x1
} -returnCodes error -match glob -result {*not a code*}

test code-2 {highest set bit, index + 1; not the count of set bits} -body {
    list [meas::highest_set_bit {0.7 0.7 0 0.7 0} 0.35] [meas::highest_set_bit {0 0 0} 0.35] \
        [meas::highest_set_bit {0.7 0 0 0} 0.35]
} -result {4 0 1}

# ================================================================ fine step and lock

test lsb-1 {pairs where the coarse code changed are left out} -body {
    # valid ratios 3, 3.1, 3.3 (median 3.1); the coarse step 5 -> 6 with f1
    # 3 -> 0 and delta e 1 would give 0.333 (median 3.05 with it)
    # (each code held for two rises; the first rise of a segment is dropped)
    set e  {0 0 3 3 9.2 9.2 10.2 10.2 13.5 13.5}
    set f1 {0 0 1 1 3 3 0 0 1 1}
    set m1 {5 5 5 5 5 5 6 6 6 6}
    format %.4f [meas::fine_lsb $e $f1 $m1 250]
} -result 3.1000

test lsb-2 {pairs with no fine change are left out; delta e is wrapped} -body {
    # 124 -> -123 is +3 across the wrap at T/2 = 125
    format %.4f [meas::fine_lsb {121 121 124 124 124 124 -123 -123} {3 3 4 4 4 4 5 5} {2 2 2 2 2 2 2 2} 250]
} -result 3.0000

test lsb-2b {a change that reaches the strobe one rise late is read from the settled rises} -body {
    # f1 0 -> 1 at rise 2, the strobe moves at rise 3: without dropping the
    # first rise of the segment the phase would be median(0, 3) = 1.5
    format %.4f [meas::fine_lsb {0 0 0 3} {0 0 1 1} {4 4 4 4} 250]
} -result 3.0000

test lsb-3 {no fine-only change: not measured (empty)} -body {
    meas::fine_lsb {0 0 5} {3 3 0} {1 1 2} 250
} -result {}

test lock-1 {within one step of the mean} -body {
    list [meas::is_locked {0 3 0 3} 3] [meas::is_locked {3 0 3 0} 1.5]
} -result {1 1}

test lock-2 {an outlier breaks lock, in either order} -body {
    list [meas::is_locked {0 3 0 7} 3] [meas::is_locked {7 0 3 0} 3] [meas::is_locked {0 3 0 3} 1.4]
} -result {0 0 0}

test lock-3 {the centre is the mean, not the median} -body {
    # {0 0 1 3 3}: mean 1.4, largest deviation 1.6; about the median 1 it is 2
    list [meas::is_locked {0 0 1 3 3} 1.6] [meas::is_locked {3 3 1 0 0} 1.6] [meas::is_locked {0 0 1 3 3} 1.5]
} -result {1 1 0}

test rev-1 {reversals: runs merged, each turn counted} -body {
    list [meas::reversals {3 3 4 4 3}] [meas::reversals {3 4 5 5 6}] [meas::reversals {5 4 3 4 5 4}] \
        [meas::reversals {3 3 3}] [meas::reversals {6 5 4}] [meas::reversals {4}]
} -result {1 0 2 0 0 0}

test rev-2 {reversals: an empty or garbled list fails} -body {
    list [catch {meas::reversals {}} e1] $e1 [catch {meas::reversals {3 x 4}} e2] $e2
} -result {1 {meas::reversals: no codes} 1 {meas::reversals: not a code: 'x'}}

test value-1 {read_values: NAME = NUMBER lines, any order, blank lines skipped} -body {
    set p [file join $work v1.txt]
    write_file $p "ncyc = 45\n\ntstop = 1.51E-08\n"
    set d [meas::read_values $p {tstop ncyc}]
    list [format %.4e [dict get $d tstop]] [expr {[dict get $d ncyc] == 45}]
} -result {1.5100e-08 1}

test value-2 {read_values: a missing file, a missing, repeated or other name, a garbled value or line fail} -body {
    set out [list [catch {meas::read_values [file join $work none.txt] tstop}]]
    foreach text {"tstep = 1e-9" "tstop = 1e-9x" "tstop = 1e-9\nncyc = 60" "" "tstop 1e-9" "tstop = 1e-9\ntstop = 2e-9"} {
        set p [file join $work v2.txt]
        write_file $p $text
        lappend out [catch {meas::read_values $p tstop}]
    }
    set p [file join $work v3.txt]
    write_file $p "tstop = 1e-9\n"
    list $out [catch {meas::read_values $p {tstop ncyc}} e] $e
} -match glob -result {{1 1 1 1 1 1 1} 1 {*has no `ncyc = NUMBER` line}}

test cycles-1 {last n cycles span} -body {
    meas::last_cycles {0 10 20 30 40} 3
} -result {10 40}

test cycles-2 {too few edges fail} -body {
    meas::last_cycles {0 10 20} 3
} -returnCodes error -match glob -result {*3 input rising edges, 3 cycles need 4*}

# ================================================================ line figures

test line-1 {range and least overlap, bands given out of tau order} -body {
    # sorted taus 8 10 12 14 17 20 24 28: pair 8/10 gives 100*(2 - 1.25) = 75
    set d [meas::line_figures {14 8 28 10 20 12 24 17}]
    fmt [list [dict get $d f_low_ghz] [dict get $d f_high_ghz] [dict get $d overlap_pct]]
} -result {2.2321 15.6250 75.0000}

test line-2 {least overlap at the slow end, bands in reverse order} -body {
    # pair 14/18: 100*(2 - 18/14) = 71.4286
    set d [meas::line_figures {18 14 13 12 11 10 9 8}]
    fmt [list [dict get $d f_low_ghz] [dict get $d f_high_ghz] [dict get $d overlap_pct]]
} -result {3.4722 15.6250 71.4286}

test line-3 {a gap between bands is 0 overlap, not negative} -body {
    dict get [meas::line_figures {5 6 7 8 9 10 11 25}] overlap_pct
} -result 0.0

test line-4 {a tau <= 0 fails} -body {
    meas::line_figures {5 0 7}
} -returnCodes error -match glob -result {*not a positive number*}

# line_post.tcl and meas::line_band_tau: tests/line_post.test

test rows-1 {read_rows: rows of the given width, blank lines skipped, line numbers kept} -body {
    set p [file join $work rows1.txt]
    write_file $p "0 12.5\n\n1 13\n"
    meas::read_rows $p 2 "band tau_ps"
} -result {{1 {0 12.5}} {3 {1 13}}}

test rows-2 {read_rows: a row of another width fails with its line number} -body {
    set p [file join $work rows2.txt]
    write_file $p "0 12.5\n1 13 7\n"
    meas::read_rows $p 2 "band tau_ps"
} -returnCodes error -match glob -result {*line 2: expected `band tau_ps`*}

test rows-3 {read_rows: a missing or empty file fails} -body {
    set p [file join $work rows3.txt]
    write_file $p "\n\n"
    list [catch {meas::read_rows $p 2 x} e1] $e1 [catch {meas::read_rows [file join $work none.txt] 2 x} e2]
} -match glob -result {1 {*has no row} 1}

set main_run [loop_rows sched [main_sched] missing {8} runt {16}]
set main_rows [dict get $main_run wave]
write_loop [file join $work loopA] $main_run

# run_loop: writes run (a loop_rows result) into folder name, runs
# loop_post.tcl there with args; returns {rc figures out err}
proc run_loop {name run args} {
    global work loopscript
    set dir [file join $work $name]
    write_loop $dir $run
    set r [run_in $dir $loopscript {*}$args]
    list [dict get $r rc] [figures [dict get $r out]] [dict get $r out] [dict get $r err]
}

# expected on the main run:
#   T 250; last 16 cycles (k = 44 .. 59) e = 5, 3, 5, 3 (four each):
#   placement 5, locked (mean 4, deviations 1 <= lsb 2; f1 turns 4, 3, 4, 3;
#   m1 and cs constant); the fine step 2 ps (the coarse steps, 2 ps for 14
#   fine codes, are left out); shortest pulse the 100 ps low after the runt
#   (40%); one missing pulse (2 errors; the cut-off last cycle not counted);
#   power over [tin(44), tin(60)]: 0.7 V * (8000 mA ps / 4000 ps + 16 * 40
#   fC / 4000 ps) = 0.7 * 2.16 = 1.5120 mW (over the last 8 cycles it would
#   be 0.8129, over 12 1.2787: the current steps from 3 to 1 mA at tin(52));
#   q bits 0..9 and 12 set: period code 13; coarse steps 5 -> 6 -> 7: 2;
#   codes at the end f1 = 4, m1 = 7
test loop-1 {loop_post.tcl on the main synthetic run} -body {
    set r [run_in [file join $work loopA] $loopscript 0.7]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $r err] $f
} -result {0 {} {T_ps 250.000 placement_err_ps 5.000 min_pulse_pct 40.00 edge_errors 2 core_power_mw 1.5120 lsb_ps 2.000 locked 1 period_code 13 coarse_steps 2 f1_end 4 m1_end 7}}

test loop-1b {the main run's notes: the start state and the power's scope, nothing else} -body {
    set out [dict get [run_in [file join $work loopA] $loopscript 0.7] out]
    set notes [lmap line [split $out \n] {expr {[string match note:* $line] ? $line : [continue]}}]
    list [llength $notes] [string match {*before the first input rising edge*} [lindex $notes 0]] \
        [string match {*core_power_mw is the analog core's supply only: the logic*flow's power report*} [lindex $notes 1]]
} -result {2 1 1}

test loop-2 {vdd given as vdd=0.7 or in the environment} -body {
    set a [dict get [run_in [file join $work loopA] $loopscript vdd=0.7] out]
    set env(vdd) 0.7
    set b [dict get [run_in [file join $work loopA] $loopscript] out]
    unset env(vdd)
    list [string equal $a $b] [dict get [figures $a] placement_err_ps]
} -result {1 5.000}

test loop-2b {--model: no codes file needed, the power left out with a note, never a zero} -body {
    set dir [file join $work loopM]
    write_loop $dir $main_run codes
    set r [run_in $dir $loopscript 0.7 --model]
    set out [dict get $r out]
    set f [figures $out]
    list [dict get $r rc] [dict exists $f core_power_mw] \
        [string match "*note: core_power_mw not given*" $out] [dict get $f placement_err_ps] \
        [dict get $f min_pulse_pct] [dict get $f edge_errors] [dict get $f locked]
} -result {0 0 1 5.000 40.00 2 1}

test loop-2c {strobe transitions before the first input edge are left out, with a note} -body {
    # the synthetic strobe starts high and falls at 30 ps, before the first
    # input rise at 100 ps: one transition left out, figures as in loop-1
    set r [run_in [file join $work loopA] $loopscript 0.7]
    set out [dict get $r out]
    list [dict get $r rc] \
        [regexp {note: 1 strobe transition\(s\) before the first input rising edge at 100\.0 ps \(start state settling, first at 30\.0 ps\)} $out] \
        [dict get [figures $out] edge_errors] [dict get [figures $out] min_pulse_pct]
} -result {0 1 2 40.00}

test loop-2d {the real start: a rise, then a fall, before the first input edge; both left out} -body {
    # strobe low, rises at 10 ps and falls at 60 ps (the real run rose at
    # 10.5 ps and fell before the first input rise): counted, the 50 ps pulse
    # would be a 20% shortest pulse
    lassign [run_loop loopS [loop_rows sched [main_sched] missing {8} runt {16} start risefall] 0.7] rc f out
    list $rc [regexp {note: 2 strobe transition\(s\) before the first input rising edge at 100\.0 ps \(start state settling, first at 10\.0 ps\)} $out] \
        [dict get $f min_pulse_pct] [dict get $f edge_errors] [dict get $f placement_err_ps] [dict get $f locked]
} -result {0 1 40.00 2 5.000 1}

test loop-3 {a negative worst phase error in the window's second cycle, and a broken lock} -body {
    # cycle 45 at m1 = 6, f1 = 12: e = -9 ps, |e| above the +5 ps of the
    # others; two more coarse steps (7 -> 6 -> 7). Cycle 45 is in the last 16
    # cycles and not in the last 12: a 12-cycle window would read 5
    set s [lreplace [main_sched] 45 45 {6 12}]
    lassign [run_loop loopC [loop_rows sched $s missing {8} runt {16}] 0.7] rc f
    list [dict get $f placement_err_ps] [dict get $f locked] [dict get $f lsb_ps] \
        [dict get $f edge_errors] [dict get $f coarse_steps]
} -result {9.000 0 2.000 2 4}

test loop-4 {an extra pulse: edge errors and the shortest pulse} -body {
    # glitch of 20 ps in cycle 20 (8% of T) plus the missing pulse of cycle 8
    lassign [run_loop loopD [loop_rows sched [main_sched] missing {8} glitch {20}] 0.7] rc f
    list [dict get $f edge_errors] [dict get $f min_pulse_pct] [dict get $f placement_err_ps]
} -result {4 8.00 5.000}

test loop-5 {no fine-only change: lsb not measured, a note, locked 0} -body {
    set s {}
    for {set k 0} {$k < 61} {incr k} { lappend s [expr {$k < 31 ? {6 15} : {7 0}}] }
    lassign [run_loop loopB [loop_rows sched $s] 0.7] rc f out
    list $rc [regexp -line {^note: lsb_ps not measured} $out] [dict exists $f lsb_ps] \
        [dict get $f locked] [dict get $f coarse_steps] [dict get $f placement_err_ps] \
        [dict get $f f1_end] [dict get $f m1_end] [dict get $f edge_errors]
} -result {0 1 0 0 1 3.000 0 7 0}

test loop-6 {a strobe that moves earlier than its first rise has no edge error} -body {
    # e = 15 ps for 10 cycles at m1 7, f1 9 (cycle 5 at m1 6, e = -15: a
    # coarse step out and back, so that the logic's cs is above 0), then
    # tracking at 3, 5 ps, 12 ps earlier than the first rise; strobe low from
    # the start
    set s [lrepeat 10 {7 9}]
    lset s 5 {6 9}
    for {set k 10} {$k < 61} {incr k} { lappend s [list 7 [expr {($k / 4) % 2 ? 4 : 3}]] }
    lassign [run_loop loopE [loop_rows sched $s start low] 0.7] rc f
    list $rc [dict get $f edge_errors] [dict get $f placement_err_ps] [dict get $f locked] \
        [dict get $f coarse_steps]
} -result {0 0 5.000 1 2}

# The tracking of decision D4 (--track): the set path follows decimated,
# the bang-bang runs on the period path. Schedule: the set path one step
# short of an overflow, (6, 15) e = -3 for cycles 0..7, the coarse step to
# (7, 1) e = -1 for 8..15, a fine step to (7, 2) e = +1 from 16 to the end;
# f2 dithers 7, 8 (four cycles each) throughout.
proc track_sched {} {
    set s {}
    for {set k 0} {$k < 61} {incr k} { lappend s [expr {$k < 8 ? {6 15} : ($k < 16 ? {7 1} : {7 2})}] }
    return $s
}
proc track_f2 {{dither 1}} {
    set f {}
    for {set k 0} {$k < 61} {incr k} { lappend f [expr {$dither && ($k / 4) % 2 ? 8 : 7}] }
    return $f
}
test loop-track-1 {--track: a steady set path after its coarse step, f2 dithering: locked, the shortest pulse and edges given} -body {
    lassign [run_loop loopT1 [loop_rows sched [track_sched] f2 [track_f2] start low] 0.7 --track] rc f out
    list $rc [dict get $f placement_err_ps] [dict get $f locked] [dict get $f lsb_ps] [dict get $f min_pulse_pct] \
        [dict get $f edge_errors] [dict get $f coarse_steps] [dict get $f m1_end] [dict get $f f1_end]
} -result {0 1.000 1 2.000 50.00 0 1 7 2}
test loop-track-2 {--track: f2 that never turns is no lock, with the note naming f2 and its 48-cycle window} -body {
    lassign [run_loop loopT2 [loop_rows sched [track_sched] f2 [track_f2 0] start low] 0.7 --track] rc f out
    list $rc [dict get $f locked] \
        [regexp -line {^note: locked = 0: f2 \(the period path's bang-bang\) made no reversal in the last 48 cycles} $out] \
        [dict get $f placement_err_ps]
} -result {0 0 1 1.000}
test loop-track-2b {--track: f2 turning once, at cycle 20 (inside the last 48 cycles, before the last 16), is a lock; turning at cycle 8 (before the last 48) is not} -body {
    # input rises k = 0..60; the last 48 cycles span rises 12..60; f2 falls
    # one code every 4 cycles from 9 to cycle kt, then rises one every 8
    # (at most 13: no wrap past 15)
    proc slew_turn {kt} {
        set f {}
        for {set k 0} {$k < 61} {incr k} { lappend f [expr {$k < $kt ? 9 - $k / 4 : 9 - $kt / 4 + ($k - $kt) / 8}] }
        return $f
    }
    lassign [run_loop loopT2b [loop_rows sched [track_sched] f2 [slew_turn 20] start low] 0.7 --track] rc f out
    lassign [run_loop loopT2c [loop_rows sched [track_sched] f2 [slew_turn 8] start low] 0.7 --track] rc2 f2 out2
    list $rc [dict get $f locked] $rc2 [dict get $f2 locked] [regexp -line {^note: locked = 0: f2 } $out2]
} -result {0 1 0 0 1}
test loop-track-lag {--track: the strobe follows each code change five rises late (the landing while clk_log is low); the fine step is read after the lag, 2 ps, where one dropped rise reads 4} -body {
    # track_sched (e = -3, -1, +1 ps for (6,15), (7,1), (7,2)) with the
    # strobe keeping the old phase for the first five rises of each new code
    set eoff {}
    foreach k0 {8 16} { for {set k $k0} {$k < $k0 + 5} {incr k} { dict set eoff $k -2 } }
    lassign [run_loop loopTL [loop_rows sched [track_sched] f2 [track_f2] eoff $eoff start low] 0.7 --track] rc f out
    lassign [run_loop loopTL1 [loop_rows sched [track_sched] f2 [track_f2] eoff $eoff start low] 0.7] rc1 f1 out1
    list $rc [dict get $f lsb_ps] [dict get $f placement_err_ps] [dict get $f locked] $rc1 [dict get $f1 lsb_ps]
} -result {0 2.000 1.000 1 0 4.000}

test loop-track-3 {the same run without --track: the lock asks f1 to turn, which the decimated set path does not} -body {
    lassign [run_loop loopT3 [loop_rows sched [track_sched] f2 [track_f2] start low] 0.7] rc f out
    list $rc [dict get $f locked] [regexp -line {^note: locked = 0: f1 made no reversal in the last 16 cycles} $out]
} -result {0 0 1}
test loop-track-4 {--track: a coarse step of the period path alone (cs 1, m1 steady) gives no shortest pulse or edges; without --track it does} -body {
    set s [lrepeat 61 {7 2}]
    lassign [run_loop loopT4 [loop_rows sched $s f2 [track_f2] csx {20} start low] 0.7 --track] rc f out
    lassign [run_loop loopT4b [loop_rows sched $s f2 [track_f2] csx {20} start low] 0.7] rc2 f2 out2
    list $rc [dict exists $f min_pulse_pct] [dict exists $f edge_errors] \
        [regexp -line {^note: min_pulse_pct and edge_errors not given: the strobe path's select m1 made no coarse step} $out] \
        [dict get $f locked] $rc2 [dict exists $f2 min_pulse_pct] [dict get $f2 edge_errors]
} -result {0 0 0 1 0 0 1 0}

test loop-nostep {no coarse step (cs = 0): min_pulse_pct and edge_errors missing, with a note} -body {
    set s {}
    for {set k 0} {$k < 61} {incr k} { lappend s [list 7 [expr {($k / 4) % 2 ? 4 : 3}]] }
    lassign [run_loop loopN [loop_rows sched $s] 0.7] rc f out
    list $rc [dict exists $f min_pulse_pct] [dict exists $f edge_errors] \
        [regexp -line {^note: min_pulse_pct and edge_errors not given: the logic applied no coarse step} $out] \
        [dict get $f placement_err_ps] [dict get $f locked] [dict get $f coarse_steps]
} -result {0 0 0 1 5.000 1 0}

test loop-lock-slew {a loop slewing one fine step an update is not locked, though within lsb of its mean} -body {
    # last 16 cycles f1 = 3 (8 rises, e 3), then 4 (8 rises, e 5): mean 4,
    # deviations 1 <= lsb 2, but f1 never turns
    set s [main_sched]
    for {set k 44} {$k < 61} {incr k} { lset s $k [list 7 [expr {$k < 52 ? 3 : 4}]] }
    lassign [run_loop loopL1 [loop_rows sched $s] 0.7] rc f out
    list $rc [dict get $f locked] [regexp -line {^note: locked = 0: f1 made no reversal in the last 16 cycles} $out] \
        [dict get $f placement_err_ps] [dict get $f lsb_ps]
} -result {0 0 1 5.000 2.000}

test loop-lock-cs {a coarse step applied by the logic in the window breaks the lock, with m1 unchanged} -body {
    # cs steps 2 -> 3 at cycle 50, m1 stays 7
    lassign [run_loop loopL2 [loop_rows sched [main_sched] csx {50}] 0.7] rc f out
    list $rc [dict get $f locked] \
        [regexp -line {^note: locked = 0: the logic applied a coarse step in the last 16 cycles \(cs 2 to 3\)} $out] \
        [dict get $f placement_err_ps]
} -result {0 0 1 5.000}

test loop-lock-m1 {--model: an m1 change in the window breaks the lock, though the phase holds} -body {
    # last 16 cycles: m1 7 f1 1 (e -1, 8 rises), m1 7 f1 0 (e -3, 4), then
    # m1 6 f1 15 (e -3, 4): mean -2, deviations 1; f1 turns 1, 0, 15
    set s [main_sched]
    for {set k 44} {$k < 61} {incr k} { lset s $k [expr {$k < 52 ? {7 1} : ($k < 56 ? {7 0} : {6 15})}] }
    set dir [file join $work loopL3]
    write_loop $dir [loop_rows sched $s] codes
    set r [run_in $dir $loopscript 0.7 --model]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f locked] \
        [regexp -line {^note: locked = 0: m1 changed in the last 16 cycles$} [dict get $r out]] \
        [dict get $f placement_err_ps] [dict get $f lsb_ps]
} -result {0 0 1 3.000 2.000}

test loop-lock-tol {one phase between one and two fine steps from the mean breaks the lock} -body {
    # cycle 50 at f1 = 5: e = 7; mean 4.25, deviation 2.75: above lsb 2 and
    # below twice it
    set s [lreplace [main_sched] 50 50 {7 5}]
    lassign [run_loop loopL4 [loop_rows sched $s] 0.7] rc f out
    list $rc [dict get $f locked] [dict get $f placement_err_ps] \
        [regexp -line {^note: locked = 0: a phase of the last 16 cycles lies more than lsb_ps from their mean$} $out]
} -result {0 0 7.000 1}

test loop-lock-mean {the lock is judged about the mean of the phases, not their median} -body {
    # last 16 cycles: 9 rises at e = 3 and 7 at e = 6 (f1 = 4 with 1 ps more):
    # mean 4.3125, largest deviation 1.6875 <= lsb 2; about the median 3 it
    # would be 3
    set s [lreplace [main_sched] 44 44 {7 3}]
    set eoff {}
    foreach k {45 46 47 52 53 54 55} { dict set eoff $k 1.0 }
    lassign [run_loop loopL5 [loop_rows sched $s eoff $eoff] 0.7] rc f
    list $rc [dict get $f locked] [dict get $f placement_err_ps] [dict get $f lsb_ps]
} -result {0 1 6.000 2.000}

test loop-late-code {codes are sampled at the input rise, not at the strobe's: a code change between the two} -body {
    # the step to m1 = 8 at cycle 60 lands after the input rise of cycle 59
    # and before its strobe rise, which still follows m1 = 7: sampled at the
    # input rise, rise 59 reads m1 = 7 (2 steps, locked); at the strobe's
    # rise it would read 8 (3 steps, not locked)
    set s [lreplace [main_sched] 60 60 {8 4}]
    lassign [run_loop loopT [loop_rows sched $s late {60}] 0.7] rc f
    list $rc [dict get $f coarse_steps] [dict get $f locked] [dict get $f m1_end] [dict get $f placement_err_ps]
} -result {0 2 1 8 5.000}

# ---------------------------------------------------------------- a run that can't give figures

# garble: the main run with its wave rows replaced, through loop_post.tcl
proc garble {name rows} {
    global main_run
    lassign [run_loop $name [dict replace $main_run wave $rows] 0.7] rc f out err
    list $rc $out $err
}

test loop-end-1 {a wave that ends before the deck's stop time fails with no figure} -body {
    lassign [run_loop loopX1 [dict replace $main_run tstop 15.3e-9] 0.7] rc f out err
    list $rc $out [string match {*loop_wave ends at 15160.0 ps, before the deck's stop time 15300.0 ps: the run did not reach its end*} $err]
} -result {1 {} 1}

test loop-end-2 {a codes file that ends early fails with no figure} -body {
    lassign [run_loop loopX2 [dict replace $main_run codes [lrange [dict get $main_run codes] 0 end-40]] 0.7] rc f out err
    list $rc $out [string match {*loop_codes ends at*the run did not reach its end*} $err]
} -result {1 {} 1}

test loop-end-3 {a missing or garbled stop file fails with no figure} -body {
    set dir [file join $work loopX3]
    write_loop $dir $main_run stop
    set a [run_in $dir $loopscript 0.7]
    write_file [file join $dir loop_stop.txt] "tstop = 1.5e-8s\n"
    set b [run_in $dir $loopscript 0.7]
    list [dict get $a rc] [dict get $a out] [string match {*cannot read loop_stop.txt*} [dict get $a err]] \
        [dict get $b rc] [dict get $b out] [string match {*expected `NAME = NUMBER`*} [dict get $b err]]
} -result {1 {} 1 1 {} 1}

test loop-end-4 {a transistor run without its codes file fails with no figure} -body {
    set dir [file join $work loopX4]
    write_loop $dir $main_run codes
    set r [run_in $dir $loopscript 0.7]
    list [dict get $r rc] [dict get $r out] [string match {*cannot read loop_codes.txt*} [dict get $r err]]
} -result {1 {} 1}

test loop-start-late {pulses missing at the start (the first 20) fail with no figure} -body {
    set miss {}
    for {set k 0} {$k < 20} {incr k} { lappend miss $k }
    lassign [run_loop loopX5 [loop_rows sched [main_sched] missing $miss] 0.7] rc f out err
    list $rc $out [string match {*strobe's first rise comes 20.* periods after the first input rise*missing at the start*} $err]
} -result {1 {} 1}

test loop-power-sign {core power at or below zero fails with no figure} -body {
    lassign [run_loop loopX6 [loop_rows sched [main_sched] isign 1] 0.7] rc1 f out1 err1
    lassign [run_loop loopX7 [loop_rows sched [main_sched] isign 0] 0.7] rc2 f out2 err2
    list $rc1 $out1 [string match {*core power -1.512 mW is not above zero*} $err1] $rc2 $out2 \
        [string match {*core power *0 mW is not above zero*} $err2]
} -result {1 {} 1 1 {} 1}

test loop-bad-1 {a short row fails with its line number and no figure} -body {
    set row [lindex $main_rows 100]
    lassign [garble bad1 [lreplace $main_rows 100 100 [join [lrange [split $row " "] 0 end-1] " "]]] rc out err
    list $rc $out [string match {*line 101 has 53 columns, expected 54*} $err]
} -result {1 {} 1}

test loop-bad-2 {a non-number fails} -body {
    set row [split [lindex $main_rows 200] " "]
    lassign [garble bad2 [lreplace $main_rows 200 200 [join [lreplace $row 5 5 abc] " "]]] rc out err
    list $rc $out [string match {*line 201: 'abc' is not a number*} $err]
} -result {1 {} 1}

test loop-bad-3 {time out of order fails} -body {
    set rows [lreplace $main_rows 300 301 [lindex $main_rows 301] [lindex $main_rows 300]]
    lassign [garble bad3 $rows] rc out err
    list $rc $out [string match {*line 302: time * does not increase*} $err]
} -result {1 {} 1}

test loop-bad-4 {one row fails} -body {
    lassign [garble bad4 [lrange $main_rows 0 0]] rc out err
    list $rc $out [string match {*at least 2 needed*} $err]
} -result {1 {} 1}

test loop-bad-5 {a missing wave file fails} -body {
    set dir [file join $work bad5]
    write_loop $dir $main_run wave
    set r [run_in $dir $loopscript 0.7]
    list [dict get $r rc] [dict get $r out] [string match {*cannot read loop_wave.txt*} [dict get $r err]]
} -result {1 {} 1}

test loop-bad-6 {a missing or garbled vdd fails} -body {
    set a [run_in [file join $work loopA] $loopscript]
    set b [run_in [file join $work loopA] $loopscript 0.7x]
    list [dict get $a rc] [dict get $a out] [string match {*supply voltage is missing*} [dict get $a err]] \
        [dict get $b rc] [dict get $b out]
} -result {1 {} 1 1 {}}

test loop-bad-7 {the threshold follows vdd: at vdd 1.4 (threshold 0.7) no edge is seen, and it fails} -body {
    set r [run_in [file join $work loopA] $loopscript 1.4]
    list [dict get $r rc] [dict get $r out]
} -result {1 {}}

test loop-bad-8 {fewer than 60 input rises (a run cut short or too short) fail} -body {
    lassign [run_loop bad8 [loop_rows ncyc 59 sched [lrange [main_sched] 0 58]] 0.7] rc f out err
    list $rc $out [string match {*59 input rising edges, the run needs at least 60*} $err]
} -result {1 {} 1}

test loop-bad-9 {a strobe that never rises fails} -body {
    lassign [garble bad9 [dict get [loop_rows sched [main_sched] flat 1] wave]] rc out err
    list $rc $out [string match {*strobe has no rising edge*} $err]
} -result {1 {} 1}

file delete -force $work
cleanupTests
