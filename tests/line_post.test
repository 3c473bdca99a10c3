# line_post.test: tests of meas::edges, meas::band_at, meas::line_windows
# and scripts/line_post.tcl (the line bench's tau per band, range and
# overlap).
#
#   tclsh tests/line_post.test     (or tclsh tests/all.tcl for every file)
#
# Known answers: a synthetic line_wave.txt with the line bench's eight
# vectors (clk_rx, cdc out, t1, t16, b0, b1, b2, vdd): eight windows of
# 1200 ps, one band each (band bits switch at the window starts), three
# edges a window 250 ps apart (rise fall rise in even windows, fall rise fall
# in odd ones), t16 16 cells after cdc by a per-edge tau that the test sets.
# A tau over 8 cells (a factor of 2), a rising edge taken for the falling one
# or t16 taken before cdc gives another answer or fails. The same bands in
# two window orders give the same least and greatest. Missing, cut-off,
# garbled or mispaired input must fail and print no figure. The files are
# written into a temporary folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]
source [file join $here lib.tcl]
set tclsh [info nameofexecutable]
set script [file join $root scripts line_post.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase line_post_test_[pid]]
file delete -force $work
file mkdir $work
if {[info exists env(SIGNOFF_DIR)]} { unset env(SIGNOFF_DIR) }

set vdd 0.7
set names {clk_rx cdc t1 t16 b0 b1 b2 vdd}
set gray {0 1 3 2 6 7 5 4}

# line_sigs: the eight signals (ps) for windows in band order `order`; taus
# is a dict band -> {tau_warm tau_r tau_f}. Window k starts at 1200 k; cdc
# edges at 1200 k + 100, 350, 600; clk_rx 30 ps before each; t1 one tau of
# that edge after cdc; t16 16 taus after cdc. Options: drop (a list of
# {window edge} whose t16 edge is left out with its partner, so that a
# pulse is lost), bitglitch (a window whose b2 toggles briefly at 1200 k +
# 400).
proc line_sigs {order taus args} {
    global vdd
    set o [dict merge {drop {} bitglitch {}} $args]
    set ec {}
    set e1 {}
    set e16 {}
    set bits {b0 {} b1 {} b2 {}}
    set k 0
    foreach band $order {
        lassign [dict get $taus $band] tw tr tf
        set start [expr {$k % 2 ? "fall" : "rise"}]
        for {set j 0} {$j < 3} {incr j} {
            set tc [expr {1200.0 * $k + 100 + 250 * $j}]
            set dir [expr {($j % 2 == 0) == ($start eq "rise") ? "rise" : "fall"}]
            set tau [expr {$j == 0 ? $tw : ($dir eq "rise" ? $tr : $tf)}]
            lappend ec $tc
            lappend e1 [expr {$tc + $tau}]
            if {[list $k $j] ni [dict get $o drop]} { lappend e16 [expr {$tc + 16 * $tau}] }
        }
        foreach b {0 1 2} {
            set v [expr {(($band >> $b) & 1) * $vdd}]
            dict lappend bits b$b [list [expr {1200.0 * $k}] $v]
        }
        incr k
    }
    set s [dict create]
    dict set s cdc [pulse_train $vdd $ec]
    dict set s clk_rx [pulse_train $vdd [lmap x $ec {expr {$x - 30}}]]
    dict set s t1 [pulse_train $vdd $e1]
    dict set s t16 [pulse_train $vdd $e16]
    foreach b {0 1 2} {
        set ch {}
        set level [lindex [dict get $bits b$b] 0 1]
        foreach c [lrange [dict get $bits b$b] 1 end] {
            if {[lindex $c 1] != $level} { lappend ch $c; set level [lindex $c 1] }
        }
        if {$b == 2 && [dict get $o bitglitch] ne {}} {
            set g [expr {1200.0 * [dict get $o bitglitch] + 400}]
            set lv [expr {[lindex [pwl_eval [edges_pwl [lindex [dict get $bits b2] 0 1] $ch] [list $g]] 0]}]
            set other [expr {$lv > 0 ? 0.0 : $vdd}]
            lappend ch [list $g $other] [list [expr {$g + 20}] $lv]
            set ch [lsort -real -index 0 $ch]
        }
        dict set s b$b [edges_pwl [lindex [dict get $bits b$b] 0 1] $ch]
    }
    dict set s vdd [list 0.0 $vdd]
    return $s
}

# line_dir: a folder with line_wave.txt of line_sigs
proc line_dir {name order taus args} {
    global work names
    set dir [file join $work $name]
    file mkdir $dir
    write_waves [file join $dir line_wave.txt] $names [line_sigs $order $taus {*}$args] 9600.0
    return $dir
}

# taus8: band b has tau 10 + b (rise 0.25 above, fall 0.25 below, the
# warm-up edge 1 ps above the measured edge of its polarity), except where
# over gives {band {tau_warm tau_r tau_f}}
proc taus8 {{over {}}} {
    set d [dict create]
    foreach b {0 1 2 3 4 5 6 7} {
        set tau [expr {10.0 + $b}]
        dict set d $b [list [expr {$tau + 1.0}] [expr {$tau + 0.25}] [expr {$tau - 0.25}]]
    }
    foreach {b v} $over { dict set d $b $v }
    return $d
}

proc wave {dir} {
    global names
    return [meas::read_wrdata [file join $dir line_wave.txt] $names]
}

# fmtd: figures of one band in ps, %.3f
proc fmtd {d keys} {
    set out {}
    foreach k $keys { lappend out [format %.3f [expr {[dict get $d $k] * 1e12}]] }
    return $out
}

# ---------------------------------------------------------------- helpers of meas

test edges-1 {edges: both directions in time order} -body {
    lmap e [meas::edges {0 1 2 3 4} {0 1 0 1 0} 0.5] {list [format %.1f [lindex $e 0]] [lindex $e 1]}
} -result {{0.5 rise} {1.5 fall} {2.5 rise} {3.5 fall}}

test band-1 {band_at: b0 is the least significant bit} -body {
    set w [dict create t {0 1} b0 {0.7 0.7} b1 {0 0} b2 {0.7 0.7}]
    meas::band_at $w 0.5 0.35
} -result 5

# ---------------------------------------------------------------- line_windows

# bands 2 (window 3, starts falling) and 6 (window 4, starts rising) with a
# slow fall: tau_r 20, tau_f 30 in both
set slow [taus8 {2 {31 20 30} 6 {21 20 30}}]

test win-1 {tau from the measured edges over 16 cells, in a window starting with a rise and one with a fall} -body {
    set d [meas::line_windows [wave [line_dir w1 $gray $slow]] 8 16 2e-12]
    list [fmtd [dict get $d 6] {tau_r tau_f tau tau_first insertion cdc_delay}] \
         [fmtd [dict get $d 2] {tau_r tau_f tau tau_first insertion cdc_delay}]
} -result {{20.000 30.000 25.000 21.000 50.000 30.000} {20.000 30.000 25.000 31.000 50.000 30.000}}

test win-2 {the warm-up edge more than tol from the measured edge of its polarity fails} -body {
    meas::line_windows [wave [line_dir w2 $gray [taus8 {7 {20 17.25 16.75}}]]] 8 16 2e-12
} -returnCodes error -match glob -result {*window 5 (band 7): the warm-up edge gives tau*paired wrong*}

test win-3 {a pulse lost at t16 fails on the edge count} -body {
    meas::line_windows [wave [line_dir w3 $gray [taus8] drop {{3 1} {3 2}}]] 8 16 2e-12
} -returnCodes error -match glob -result {*t16 has 22 edges, expected 24*}

test win-4 {t16 before cdc (a negative tau) fails} -body {
    meas::line_windows [wave [line_dir w4 $gray [taus8 {0 {-1 -1 -1}}]]] 8 16 2e-12
} -returnCodes error -match glob -result {*window 0 edge 0 leaves t16 before it enters the line*}

test win-5 {a band bit moving inside a window fails} -body {
    meas::line_windows [wave [line_dir w5 $gray [taus8] bitglitch 2]] 8 16 2e-12
} -returnCodes error -match glob -result {*a band bit moves at * inside window 2*}

test win-6 {a band met twice fails} -body {
    meas::line_windows [wave [line_dir w6 {0 1 3 2 6 7 5 5} [taus8]]] 8 16 2e-12
} -returnCodes error -match glob -result {*band 5 met twice (window 7)*}

test win-7 {a missing signal fails} -body {
    meas::line_windows [dict create t {0 1} cdc {0 1} t16 {0 1} vdd {0.7 0.7}] 8 16 2e-12
} -returnCodes error -match glob -result {*no signal clk_rx*}

# ---------------------------------------------------------------- line_post.tcl

# taus 10 .. 17 (band b: 10 + b): least 10 (band 0), greatest 17 (band 7);
# least overlap at 10/11: 100 * (2 - 11/10) = 90; f_low = 1000/(16*17),
# f_high = 1000/(8*10)
test post-1 {line_post.tcl: per-band figures and the three range figures} -body {
    set r [run_in [line_dir p1 $gray [taus8]] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f tau_b3_ps] [dict get $f tau_rise_b3_ps] [dict get $f tau_fall_b3_ps] \
        [dict get $f f_low_ghz] [dict get $f f_high_ghz] [dict get $f overlap_pct]
} -result {0 13.000 13.250 12.750 3.6765 12.5000 90.000}

test post-2 {the same bands in the reverse window order give the same figures} -body {
    set r [run_in [line_dir p2 [lreverse $gray] [taus8]] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f tau_b3_ps] [dict get $f f_low_ghz] [dict get $f f_high_ghz] [dict get $f overlap_pct]
} -result {0 13.000 3.6765 12.5000 90.000}

test post-3 {a least overlap at the slow end: 15 then 18 gives 100 * (2 - 18/15)} -body {
    set t [taus8 {7 {19 18.25 17.75} 6 {15 14.25 13.75}}]
    set r [run_in [line_dir p3 $gray $t] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f f_low_ghz] [dict get $f overlap_pct]
} -result {0 3.4722 80.000}

test post-4 {SIGNOFF_DIR names the folder to read} -body {
    set dir [line_dir p4 $gray [taus8]]
    set env(SIGNOFF_DIR) $dir
    set r [run_in $work $script]
    unset env(SIGNOFF_DIR)
    list [dict get $r rc] [dict get [figures [dict get $r out]] f_low_ghz]
} -result {0 3.6765}

test post-bad-missing {no file fails with no figure} -body {
    set dir [file join $work pb1]
    file mkdir $dir
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*no line_wave.txt*} [dict get $r err]]
} -result {1 {} 1}

test post-bad-garbled {a garbled file fails with no figure} -body {
    set dir [line_dir pb2 $gray [taus8]]
    set fh [open [file join $dir line_wave.txt] a]
    puts $fh "1e-08 0.1 1e-08 0.2 1e-08 0.3 1e-08 x 1e-08 0 1e-08 0 1e-08 0 1e-08 0.7"
    close $fh
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*'x' is not a number*} [dict get $r err]]
} -result {1 {} 1}

test post-bad-columns {a vector too few fails with no figure} -body {
    set dir [file join $work pb3]
    file mkdir $dir
    write_waves [file join $dir line_wave.txt] [lrange $names 0 end-1] [line_sigs $gray [taus8]] 9600.0
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*columns, expected 16*} [dict get $r err]]
} -result {1 {} 1}

test post-bad-cut {a run cut off before the last window's edges fails with no figure} -body {
    set dir [file join $work pb4]
    file mkdir $dir
    write_waves [file join $dir line_wave.txt] $names [line_sigs $gray [taus8]] 8800.0
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*clk_rx has 23 edges, expected 24*} [dict get $r err]]
} -result {1 {} 1}

file delete -force $work
cleanupTests
