# meas.test: tests of scripts/meas.tcl, scripts/line_post.tcl and
# scripts/loop_post.tcl.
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

# write_file: writes text to path
proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# run_in: runs `tclsh script args` in folder dir. Returns a dict rc (exit
# status), out (stdout) and err (stderr).
proc run_in {dir script args} {
    global tclsh work
    set old [pwd]
    cd $dir
    set errfile [file join $work stderr.txt]
    set outfile [file join $work stdout.txt]
    set rc [catch {exec $tclsh $script {*}$args > $outfile 2> $errfile} msg opts]
    cd $old
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set fh [open $errfile r]; set err [read $fh]; close $fh
    set fh [open $outfile r]; set out [string trimright [read $fh] "\n"]; close $fh
    return [dict create rc $status out $out err $err]
}

# figures: the `name = value` lines of a script's stdout, as a dict
proc figures {out} {
    set d [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# pwl_eval: values of a piecewise-linear signal (flat list t v t v ...,
# times ascending) at the ascending times grid; flat outside its points.
proc pwl_eval {pwl grid} {
    set pts {}
    foreach {x y} $pwl { lappend pts [list $x $y] }
    set n [llength $pts]
    set j 0
    set out {}
    foreach g $grid {
        while {$j < $n - 1 && [lindex $pts $j+1 0] <= $g} { incr j }
        lassign [lindex $pts $j] x0 y0
        if {$g <= $x0 || $j == $n - 1} {
            lappend out $y0
        } else {
            lassign [lindex $pts $j+1] x1 y1
            lappend out [expr {$y0 + ($y1 - $y0) * ($g - $x0) / ($x1 - $x0)}]
        }
    }
    return $out
}

# edges_pwl: a logic-level signal starting at level v_init, with a
# transition to level v at each {tc v} of changes (tc ascending, in ps), a
# linear 10 ps ramp centred on tc (so it crosses the middle level at tc).
proc edges_pwl {v_init changes} {
    set pwl [list 0.0 $v_init]
    set level $v_init
    foreach c $changes {
        lassign $c tc v
        lappend pwl [expr {$tc - 5.0}] $level [expr {$tc + 5.0}] $v
        set level $v
    }
    return $pwl
}

# Synthetic loop run, all times in ps, vdd 0.7 V, T = 250 ps (4 GHz).
#   input rises tin(k) = 100 + 250 k, falls at tin(k) + 125, k = 0 .. ncyc-1;
#   the run ends at tin(last) + 60 (a cut-off last cycle with no strobe rise);
#   codes per cycle k from sched (list of {m1 f1}), valid at tin(k), each bit
#   switching between tin(k) - 100 and tin(k) - 76 (bits staggered by 8 ps,
#   so that unsampled in-between codes appear);
#   strobe rise at tin(k) + 62.5 + e(k), e(k) = -213 + 30 m1 + 2 f1 (fine step
#   2 ps, coarse cell 30 ps), fall 125
#   ps later (150 for k in runt: the next low pulse is then 100 ps, 40% of
#   T); no pulse for k in missing; an extra 20 ps pulse 165 ps after the rise
#   for k in glitch; the strobe starts high and falls at 30 ps, before its
#   first rise (a pulse that must not be counted);
#   i_core = -3 mA until tin(24) - 60, -1 mA from tin(24) - 50, plus a
#   triangle of -4 mA peak and 20 ps base at tin(k) + 100 for every cycle;
#   q_0..q_9 and q_12 rise to vdd at tin(last) + 25, the others stay low.
# Returns {header rows}: rows is the list of wrdata lines.
proc loop_rows {args} {
    set o [dict merge {ncyc 41 sched {} missing {} runt {} glitch {} flat 0} $args]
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
    set ch [list [list 30.0 0.0]]
    if {![dict get $o flat]} {
        for {set k 0} {$k < $ncyc} {incr k} {
            if {$k in [dict get $o missing]} { continue }
            lassign [lindex $sched $k] m1 f1
            set ts [expr {[lindex $tins $k] + 62.5 - 213.0 + 30.0 * $m1 + 2.0 * $f1}]
            set high [expr {$k in [dict get $o runt] ? 150.0 : 125.0}]
            if {$ts + $high > $tend} { continue }
            lappend ch [list $ts $vdd] [list [expr {$ts + $high}] 0.0]
            if {$k in [dict get $o glitch]} {
                lappend ch [list [expr {$ts + 165.0}] $vdd] [list [expr {$ts + 185.0}] 0.0]
            }
        }
    }
    set sig(strobe) [edges_pwl $vdd $ch]

    # core supply current (amperes)
    set t24 [lindex $tins [expr {min(24, $ncyc - 1)}]]
    set pwl [list 0.0 -3e-3 [expr {$t24 - 60.0}] -3e-3 [expr {$t24 - 50.0}] -1e-3]
    set base [list 0.0 0.0]
    foreach tin $tins {
        set c [expr {$tin + 100.0}]
        if {$c + 10.0 < $tend} {
            lappend base [expr {$c - 10.0}] 0.0 $c -4e-3 [expr {$c + 10.0}] 0.0
        }
    }
    set sig(i_core_step) $pwl
    set sig(i_core_tri) $base

    # code bits: m1 leaves the logic Gray-ordered (g = m ^ (m >> 1)), f1 binary
    set pins {}
    foreach row $sched {
        lassign $row m f
        lappend pins [list [expr {$m ^ ($m >> 1)}] $f]
    }
    foreach {name field} {m1 0 f1 1} {
        for {set b 0} {$b < 4} {incr b} {
            set level [expr {(([lindex $pins 0 $field] >> $b) & 1) * $vdd}]
            set ch {}
            for {set k 1} {$k < $ncyc} {incr k} {
                set v [expr {(([lindex $pins $k $field] >> $b) & 1) * $vdd}]
                if {$v != $level} {
                    lappend ch [list [expr {[lindex $tins $k] - 100.0 + 8.0 * $b}] $v]
                    set level $v
                }
            }
            set init [expr {(([lindex $pins 0 $field] >> $b) & 1) * $vdd}]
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
    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set ts [format %.9e [expr {[lindex $grid $i] * 1e-12}]]
        set line {}
        foreach n $order { lappend line $ts [format %.9e [lindex $val($n) $i]] }
        lappend rows [join $line " "]
    }
    return $rows
}

# the main schedule {m1 f1} per cycle, 41 cycles: preset one fine step short
# of an overflow with a phase error (e = -35 ps), a fine step, an overflow
# coarse step 5 -> 6 (f1 15 -> 1), fine steps, an overflow 6 -> 7, fine
# steps, then bang-bang tracking f1 = 3, 4, 3, 4 ... (e = 3, 5 ps) over the
# last 16 cycles (k = 24 .. 39) and at the end (k = 40: f1 = 3)
proc main_sched {} {
    set s {}
    foreach {n m1 f1} {3 5 14  2 5 15  2 6 1  3 6 3  2 6 9  2 6 15  4 7 1  2 7 2  3 7 3  1 7 4} {
        for {set i 0} {$i < $n} {incr i} { lappend s [list $m1 $f1] }
    }
    for {set k 24} {$k < 41} {incr k} { lappend s [list 7 [expr {($k / 4) % 2 ? 4 : 3}]] }
    return $s
}

# write_loop: writes folder dir/loop_wave.txt from rows
proc write_loop {dir rows} {
    file mkdir $dir
    write_file [file join $dir loop_wave.txt] "[join $rows \n]\n"
}

set loopscript [file join $root scripts loop_post.tcl]
set linescript [file join $root scripts line_post.tcl]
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
# 80 + 100 k (and once at 10, before its first rise); run ends at 1000:
# windows [5 + 100 k, 105 + 100 k), k = 0..8 (k = 9 is cut off)
proc strobe_edges {args} {
    set o [dict merge {drop {} extra {} nofall {}} $args]
    set r {}
    set f {10}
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

test edge-1 {a clean strobe has no edge error; a fall before the first rise is not counted} -body {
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

test edge-8 {a strobe rise before any input rise fails} -body {
    meas::edge_errors {100 200} {50 150} {80 180} 100 1000
} -returnCodes error -match glob -result {*no input rising edge before*}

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

proc write_taus {name pairs} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set text ""
    foreach {b tau} $pairs { append text "$b $tau\n" }
    write_file [file join $dir line_tau.txt] $text
    return $dir
}

test linepost-1 {line_post.tcl prints the three figures} -body {
    set dir [write_taus lp1 {0 14 1 8 2 28 3 10 4 20 5 12 6 24 7 17}]
    set r [run_in $dir $linescript]
    list [dict get $r rc] [dict get $r out]
} -result [list 0 "f_low_ghz = 2.2321\nf_high_ghz = 15.6250\noverlap_pct = 75.000"]

foreach {name pairs pattern} {
    fewer     {0 14 1 8 2 28 3 10 4 20 5 12 6 24}        {*band 7 is missing*}
    duplicate {0 14 1 8 2 28 3 10 4 20 5 12 6 24 6 17}   {*band 6 given twice*}
    nonnum    {0 14 1 8 2 28 3 10 4 2x0 5 12 6 24 7 17}  {*tau '2x0' is not a positive number*}
    zero      {0 14 1 8 2 28 3 10 4 0 5 12 6 24 7 17}    {*tau '0' is not a positive number*}
    negative  {0 14 1 8 2 28 3 10 4 -20 5 12 6 24 7 17}  {*tau '-20' is not a positive number*}
    badband   {0 14 1 8 2 28 3 10 4 20 5 12 6 24 8 17}   {*band '8' is not one of 0..7*}
} {
    test linepost-$name "line_post.tcl fails on $name input with no figure" -body {
        set r [run_in [write_taus lp_$name $pairs] $linescript]
        list [dict get $r rc] [dict get $r out] [string match $pattern [dict get $r err]]
    } -result {1 {} 1}
}

test linepost-missing {line_post.tcl fails with no file} -body {
    set dir [file join $work lp_none]
    file mkdir $dir
    set r [run_in $dir $linescript]
    list [dict get $r rc] [dict get $r out] [string match {*cannot read line_tau.txt*} [dict get $r err]]
} -result {1 {} 1}

test linepost-fields {line_post.tcl fails on a line with 3 fields} -body {
    set dir [file join $work lp_fields]
    file mkdir $dir
    write_file [file join $dir line_tau.txt] "0 14\n1 8 9\n"
    set r [run_in $dir $linescript]
    list [dict get $r rc] [dict get $r out] [string match {*line 2: expected*} [dict get $r err]]
} -result {1 {} 1}

# ================================================================ loop_post.tcl

set main_rows [loop_rows sched [main_sched] missing {8} runt {16}]
write_loop [file join $work loopA] $main_rows

# expected on the main run:
#   T 250; last 16 cycles e = 3, 5, ...: placement 5, locked (mean 4,
#   deviations 1 <= lsb 2); the fine step 2 ps (the coarse steps, 2 ps for
#   14 fine codes, are left out); shortest pulse the 100 ps low after the
#   runt (40%); one missing pulse (2 errors; the cut-off last cycle not
#   counted); power 0.7 V * (1 mA + 16 * 40 fC / 4000 ps) = 0.812 mW; q bits
#   0..9 and 12 set: period code 13; coarse steps 5 -> 6 -> 7: 2; codes at
#   the end f1 = 3, m1 = 7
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

test loop-1 {loop_post.tcl on the main synthetic run} -body {
    set r [run_in [file join $work loopA] $loopscript 0.7]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $r err] $f
} -result {0 {} {T_ps 250.000 placement_err_ps 5.000 min_pulse_pct 40.00 edge_errors 2 core_power_mw 0.8120 lsb_ps 2.000 locked 1 period_code 13 coarse_steps 2 f1_end 3 m1_end 7}}

test loop-2 {vdd given as vdd=0.7 or in the environment} -body {
    set a [dict get [run_in [file join $work loopA] $loopscript vdd=0.7] out]
    set env(vdd) 0.7
    set b [dict get [run_in [file join $work loopA] $loopscript] out]
    unset env(vdd)
    list [string equal $a $b] [dict get [figures $a] placement_err_ps]
} -result {1 5.000}

test loop-2c {strobe transitions before the first input edge are left out, with a note} -body {
    # the synthetic strobe starts high and falls at 30 ps, before the first
    # input rise at 100 ps: one transition left out, figures as in loop-1
    set r [run_in [file join $work loopA] $loopscript 0.7]
    set out [dict get $r out]
    list [dict get $r rc] \
        [regexp {note: 1 strobe transition\(s\) before the first input rising edge at 100\.0 ps \(start state settling, first at 30\.0 ps\)} $out] \
        [dict get [figures $out] edge_errors] [dict get [figures $out] min_pulse_pct]
} -result {0 1 2 40.00}

test loop-3 {a negative worst phase error and a broken lock} -body {
    # cycle 30 at m1 = 6, f1 = 12: e = -9 ps, |e| above the +5 ps of the
    # others; two more coarse steps (7 -> 6 -> 7)
    set s [lreplace [main_sched] 30 30 {6 12}]
    write_loop [file join $work loopC] [loop_rows sched $s missing {8} runt {16}]
    set f [figures [dict get [run_in [file join $work loopC] $loopscript 0.7] out]]
    list [dict get $f placement_err_ps] [dict get $f locked] [dict get $f lsb_ps] \
        [dict get $f edge_errors] [dict get $f coarse_steps]
} -result {9.000 0 2.000 2 4}

test loop-4 {an extra pulse: edge errors and the shortest pulse} -body {
    # glitch of 20 ps in cycle 20 (8% of T) plus the missing pulse of cycle 8
    write_loop [file join $work loopD] [loop_rows sched [main_sched] missing {8} glitch {20}]
    set f [figures [dict get [run_in [file join $work loopD] $loopscript 0.7] out]]
    list [dict get $f edge_errors] [dict get $f min_pulse_pct] [dict get $f placement_err_ps]
} -result {4 8.00 5.000}

test loop-5 {no fine-only change: lsb not measured, a note, locked 0} -body {
    set s {}
    for {set k 0} {$k < 41} {incr k} { lappend s [expr {$k < 21 ? {6 15} : {7 0}}] }
    write_loop [file join $work loopB] [loop_rows sched $s]
    set r [run_in [file join $work loopB] $loopscript 0.7]
    set out [dict get $r out]
    set f [figures $out]
    list [dict get $r rc] [regexp -line {^note: lsb_ps not measured} $out] [dict exists $f lsb_ps] \
        [dict get $f locked] [dict get $f coarse_steps] [dict get $f placement_err_ps] \
        [dict get $f f1_end] [dict get $f m1_end] [dict get $f edge_errors]
} -result {0 1 0 0 1 3.000 0 7 0}

test loop-6 {a strobe that moves earlier than its first rise has no edge error} -body {
    # e = 15 ps for 10 cycles, then tracking at 3, 5 ps: 12 ps earlier; the
    # low pulse before the move is 125 - 12 = 113 ps (45.2%)
    set s [lrepeat 10 {7 9}]
    for {set k 10} {$k < 41} {incr k} { lappend s [list 7 [expr {($k / 4) % 2 ? 4 : 3}]] }
    write_loop [file join $work loopE] [loop_rows sched $s]
    set f [figures [dict get [run_in [file join $work loopE] $loopscript 0.7] out]]
    list [dict get $f edge_errors] [dict get $f placement_err_ps] [dict get $f locked] \
        [dict get $f coarse_steps] [dict get $f min_pulse_pct]
} -result {0 5.000 1 0 45.20}

# garbled copies of the main run
proc garble {name rows} {
    global work loopscript
    write_loop [file join $work $name] $rows
    set r [run_in [file join $work $name] $loopscript 0.7]
    list [dict get $r rc] [dict get $r out] [dict get $r err]
}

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

test loop-bad-5 {a missing file fails} -body {
    file mkdir [file join $work bad5]
    set r [run_in [file join $work bad5] $loopscript 0.7]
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

test loop-bad-8 {fewer than 17 input cycles fail} -body {
    lassign [garble bad8 [loop_rows ncyc 12 sched [lrange [main_sched] 0 11]]] rc out err
    list $rc $out [string match {*12 input rising edges, 16 cycles need 17*} $err]
} -result {1 {} 1}

test loop-bad-9 {a strobe that never rises fails} -body {
    lassign [garble bad9 [loop_rows sched [main_sched] flat 1]] rc out err
    list $rc $out [string match {*strobe has no rising edge*} $err]
} -result {1 {} 1}

file delete -force $work
cleanupTests
