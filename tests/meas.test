# meas.test: tests of scripts/meas.tcl (the line and fine post scripts:
# tests/line_post.test, tests/fine_post.test; the loop figures and
# scripts/loop_post.tcl: tests/loop_unpark.test).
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

# ================================================================ lock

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

file delete -force $work
cleanupTests
