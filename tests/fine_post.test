# fine_post.test: tests of meas::fine_windows and scripts/fine_post.tcl (the
# fine bench's cover ratio).
#
#   tclsh tests/fine_post.test     (or tclsh tests/all.tcl for every file)
#
# Known answers: a synthetic fine_wave.txt with the fine bench's sixteen
# vectors: eight windows of 1400 ps, one band each, six edges a window at
# t2 200 ps apart (rise fall rise fall rise fall), t10 eight cells later,
# fo1 and fo2 a set delay later per edge, the code bits at 15 until 700 ps
# into the window and at 0 after. Line 1 is 60 ps slower at code 15 on the
# rising edge and 62 ps on the falling edge (range 61), line 2 50 and 52
# (range 51), tau 10 + band: a range read upside down, the codes swapped,
# rise taken for fall, or tau over 4 cells gives another answer. The least
# cover is set low at one band and line and found in both window orders and
# on either line. Missing, garbled or misplaced input (a late code switch, a
# band bit inside a window, a lost edge, a delay longer than two phases,
# a mispaired edge) must fail and print no figure. The post tests put the
# short-pulse window before the band windows (pulse_edges): known delays at
# codes 0, 8 and 15, a late or early rising edge at 40% or 60% duty read in
# ps and in LSB, the worst over codes, duties and lines in both orders, a
# run over a quarter LSB failing after its figures, and a lost pulse, a
# wrong code and a missing or garbled split failing with none. The files
# are written into a temporary folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts meas.tcl]
source [file join $here lib.tcl]
set tclsh [info nameofexecutable]
set script [file join $root scripts fine_post.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase fine_post_test_[pid]]
file delete -force $work
file mkdir $work
if {[info exists env(SIGNOFF_DIR)]} { unset env(SIGNOFF_DIR) }

set vdd 0.7
set names {t2 t10 fo1 fo2 b0 b1 b2 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 vdd mo1 mo2}
set gray {0 1 3 2 6 7 5 4}

# band_spec: per band {tau c0 lo1 hi1 lo2 hi2}: cell delay of e1 and e2,
# cell delay of the warm-up e0, and per line the delays at code 0 and 15
# (the rising edge's; the falling edge's is 2 ps less at code 0 and equal
# at code 15... see fine_sigs)
proc spec8 {{over {}}} {
    set d [dict create]
    foreach b {0 1 2 3 4 5 6 7} {
        set tau [expr {10.0 + $b}]
        dict set d $b [list $tau [expr {$tau + 0.1}] 92.0 152.0 92.0 142.0]
    }
    foreach {b v} $over { dict set d $b $v }
    return $d
}

# fine_sigs: the sixteen signals (ps) for windows in band order `order`.
# Window k starts at 1400 k; t2 edges at 1400 k + 100 + 200 j, j = 0..5;
# t10 8 cells later (c0 for e0, tau else); line L's fo: e0, e1, e2 at code
# 15 (rise hiL, fall hiL - 2), e3, e4, e5 at code 0 (rise loL, fall
# loL - 4); so the rising range is hiL - loL and the falling hiL - loL + 2.
# Code bits at 15 from the window start, at 0 from tswitch after it.
# Options: tswitch (default 700), drop (a {window line} whose fo loses its
# e4 and e5), bitglitch (a window whose b1 toggles at 1400 k + 600).
proc fine_sigs {order spec args} {
    global vdd
    set o [dict merge {tswitch 700.0 drop {} bitglitch {} mo {} pulse {}} $args]
    # with a short-pulse window (option pulse, see pulse_sigs) the band
    # windows start after it
    set off [expr {[dict get $o pulse] eq {} ? 0.0 : $::pulse_len}]
    set e2 {}; set e10 {}; set f1 {}; set f2 {}
    set bits {b0 {} b1 {} b2 {}}
    set codech {}
    set k 0
    foreach band $order {
        lassign [dict get $spec $band] tau c0 lo1 hi1 lo2 hi2
        set s [expr {$off + 1400.0 * $k}]
        for {set j 0} {$j < 6} {incr j} {
            set tc [expr {$s + 100 + 200 * $j}]
            lappend e2 $tc
            lappend e10 [expr {$tc + 8 * ($j == 0 ? $c0 : $tau)}]
            set fall [expr {$j % 2}]
            foreach l {1 2} {
                set hi [set hi$l]; set lo [set lo$l]
                set dd [expr {$j < 3 ? ($fall ? $hi - 2 : $hi) : ($fall ? $lo - 4 : $lo)}]
                if {[list $k $l] in [dict get $o drop] && $j >= 4} { continue }
                lappend f$l [expr {$tc + $dd}]
            }
        }
        foreach b {0 1 2} { dict lappend bits b$b [list $s [expr {(($band >> $b) & 1) * $vdd}]] }
        if {$k > 0} { lappend codech [list $s $vdd] }
        lappend codech [list [expr {$s + [dict get $o tswitch]}] 0.0]
        incr k
    }
    set sg [dict create]
    set pu [dict get $o pulse]
    if {$pu ne {}} { set pw [pulse_edges $pu] }
    dict set sg t2 [pulse_train $vdd $e2]
    dict set sg t10 [pulse_train $vdd $e10]
    if {$pu ne {}} {
        set f1 [concat [dict get $pw fo1] $f1]
        set f2 [concat [dict get $pw fo2] $f2]
    }
    dict set sg fo1 [pulse_train $vdd $f1]
    dict set sg fo2 [pulse_train $vdd $f2]
    foreach b {0 1 2} {
        set ch {}
        set level [lindex [dict get $bits b$b] 0 1]
        foreach c [lrange [dict get $bits b$b] 1 end] {
            if {[lindex $c 1] != $level} { lappend ch $c; set level [lindex $c 1] }
        }
        if {$b == 1 && [dict get $o bitglitch] ne {}} {
            set g [expr {$off + 1400.0 * [dict get $o bitglitch] + 600}]
            set lv [lindex [pwl_eval [edges_pwl [lindex [dict get $bits b1] 0 1] $ch] [list $g]] 0]
            lappend ch [list $g [expr {$lv > 0 ? 0.0 : $vdd}]] [list [expr {$g + 20}] $lv]
            set ch [lsort -real -index 0 $ch]
        }
        dict set sg b$b [edges_pwl [lindex [dict get $bits b$b] 0 1] $ch]
    }
    foreach l {1 2} {
        for {set b 0} {$b < 4} {incr b} {
            if {$pu eq {}} {
                dict set sg f${l}_$b [edges_pwl $vdd $codech]
            } else {
                set ch [dict get $pw bits$l $b]
                dict set sg f${l}_$b [edges_pwl [lindex $ch 0 1] [concat [lrange $ch 1 end] $codech]]
            }
        }
    }
    dict set sg vdd [list 0.0 $vdd]
    # the multiplexer outputs: 30 ps after t2 (line 1), 35 ps (line 2), the
    # moved edge of option mo {window line j dt} dt ps later
    foreach l {1 2} {
        set m {}
        set i 0
        foreach x $e2 {
            set dt [expr {$l == 1 ? 30.0 : 35.0}]
            set mv [dict get $o mo]
            if {$mv ne {} && [lindex $mv 1] == $l && $i == 6 * [lindex $mv 0] + [lindex $mv 2]} {
                set dt [expr {$dt + [lindex $mv 3]}]
            }
            lappend m [expr {$x + $dt}]
            incr i
        }
        if {$pu ne {}} { set m [concat [dict get $pw mo$l] $m] }
        dict set sg mo$l [pulse_train $vdd $m]
    }
    return $sg
}

# The short-pulse window of the post tests: blocks of 1200 ps at codes 0,
# 8 and 15 (pulse_len 3600 ps, the band windows after it); in each block mo
# rises at 100, 300, 500 and 700 ps with highs of 100, 80, 120 and 120 ps
# (r0 f0 r1 f1 r2 f2 r3 f3: 50%, 40% and 60% duty of a 200 ps period);
# line 1's fo rises 62 + 6 c ps and falls 60 + 6 c ps after mo at code c,
# line 2's 57 + 5 c and 55 + 5 c (LSB 6 and 5 ps), mo2 5 ps after mo1.
set pulse_len 3600.0
set pulse_codes {0 8 15}

# pulse_edges: the window's edge times (ps) and code bits for option pulse,
# a dict with keys (each optional): dev, a list of {line code r2|r3 ps}
# added to that rising edge's fo delay; drop, a {line block} whose r1 and
# f1 are missing at fo (a lost pulse); codes, the codes written into the
# code bits (default pulse_codes).  Returns a dict mo1 mo2 fo1 fo2 (edge
# times) and bits1, bits2 (per bit, a list of {t level}: the first the
# initial level, then one change at each block start).
proc pulse_edges {pu} {
    global vdd pulse_codes
    set pu [dict merge [dict create dev {} drop {} codes $pulse_codes on 1] $pu]
    set out [dict create]
    foreach l {1 2} {
        set mo {}; set fo {}
        set j 0
        foreach c $pulse_codes {
            set b0 [expr {1200.0 * $j + 100 + ($l == 2 ? 5.0 : 0.0)}]
            set dr [expr {$l == 1 ? 62.0 + 6 * $c : 57.0 + 5 * $c}]
            set df [expr {$dr - 2.0}]
            set k 0
            foreach {r h} {0 100 200 80 400 120 600 120} {
                set tr [expr {$b0 + $r}]; set tf [expr {$tr + $h}]
                set dev 0.0
                foreach d [dict get $pu dev] {
                    lassign $d dl dc de dv
                    if {$dl == $l && $dc == $c && $de eq "r$k"} { set dev $dv }
                }
                lappend mo $tr $tf
                if {[list $l $j] ne [dict get $pu drop] || $k != 1} {
                    lappend fo [expr {$tr + $dr + $dev}] [expr {$tf + $df}]
                }
                incr k
            }
            incr j
        }
        dict set out mo$l $mo
        dict set out fo$l $fo
        for {set b 0} {$b < 4} {incr b} {
            set ch {}
            set j 0
            foreach c [dict get $pu codes] {
                lappend ch [list [expr {$j == 0 ? 0.0 : 1200.0 * $j}] [expr {(($c >> $b) & 1) * $vdd}]]
                incr j
            }
            dict set out bits$l $b $ch
        }
    }
    return $out
}

# post_dir: fine_dir with the short-pulse window (option pulse, default
# {on 1}) and fine_split.txt at its end, as the bench writes them
proc post_dir {name order spec args} {
    global work names pulse_len
    set o [dict merge {pulse {on 1}} $args]
    set dir [file join $work $name]
    file mkdir $dir
    write_waves [file join $dir fine_wave.txt] $names [fine_sigs $order $spec {*}$o] [expr {11200.0 + $pulse_len}]
    write_file [file join $dir fine_split.txt] "fine_split = [format %.6e [expr {$pulse_len * 1e-12}]]\n"
    return $dir
}

proc fine_dir {name order spec args} {
    global work names
    set dir [file join $work $name]
    file mkdir $dir
    write_waves [file join $dir fine_wave.txt] $names [fine_sigs $order $spec {*}$args] 11200.0
    return $dir
}

proc wave {dir} {
    global names
    return [meas::read_wrdata [file join $dir fine_wave.txt] $names]
}

proc fw {dir} { return [meas::fine_windows [wave $dir] 8 8 2e-12 200e-12 15 0] }

# ---------------------------------------------------------------- fine_windows

test fw-1 {tau, delays at both codes and the ranges of one band, both lines} -body {
    set d [dict get [fw [fine_dir a1 $gray [spec8]]] 3]
    set out {}
    foreach k {tau dhi1 dlo1 range1 range_rise1 range_fall1 range2 range_rise2 range_fall2} {
        lappend out [format %.3f [expr {[dict get $d $k] * 1e12}]]
    }
    lappend out [format %.4f [dict get $d cover1]] [format %.4f [dict get $d cover2]]
} -result {13.000 151.000 90.000 61.000 60.000 62.000 51.000 50.000 52.000 4.6923 3.9231}

test fw-2 {a code switch that comes before e2 enters fails} -body {
    fw [fine_dir a2 $gray [spec8] tswitch 470.0]
} -returnCodes error -match glob -result {*window 0 (band 0) edge e2 at t2: code bit f1_0 is *not part A's code 15*}

test fw-3 {a code switch after e4 enters fails} -body {
    fw [fine_dir a3 $gray [spec8] tswitch 950.0]
} -returnCodes error -match glob -result {*edge e4 at t2: code bit f1_0 is *not part B's code 0*}

test fw-4 {a band bit moving inside a window fails} -body {
    fw [fine_dir a4 $gray [spec8] bitglitch 5]
} -returnCodes error -match glob -result {*a band bit moves at * inside window 5*}

test fw-5 {a lost edge at a fine output fails on the count} -body {
    fw [fine_dir a5 $gray [spec8] drop {{6 2}}]
} -returnCodes error -match glob -result {*fo2 has 46 edges, expected 48*}

test fw-6 {the warm-up edge far from e2 fails (paired wrong)} -body {
    fw [fine_dir a6 $gray [spec8 {4 {14 17 92 152 92 142}}]]
} -returnCodes error -match glob -result {*window 7 (band 4): the warm-up edge gives tau*paired wrong*}

test fw-7 {a fine path longer than the 200 ps phase pairs by index: band 1 line 1 at 203 and 205 ps against 88 and 92 gives range 114 ps, cover 114 / 11} -body {
    set d [dict get [fw [fine_dir a7 $gray [spec8 {1 {11 11.1 92 205 92 142}}] tswitch 760.0]] 1]
    list [format %.3f [expr {[dict get $d range1] * 1e12}]] [format %.4f [dict get $d cover1]]
} -result {114.000 10.3636}

test fw-7b {a fine path longer than two phases fails (here with a 100 ps phase: 203 ps)} -body {
    meas::fine_windows [wave [fine_dir a7b $gray [spec8 {1 {11 11.1 92 205 92 142}}] tswitch 760.0]] 8 8 2e-12 100e-12 15 0
} -returnCodes error -match glob -result {*window 1 (band 1) line 1 edge e1: fine path delay * is not between 0 and 2e-10*}

test fw-8 {a missing signal fails} -body {
    meas::fine_windows [dict create t {0 1} t2 {0 1} vdd {0.7 0.7}] 8 8 2e-12 200e-12 15 0
} -returnCodes error -match glob -result {*no signal t10*}

# ---------------------------------------------------------------- fine_post.tcl

# band 5 line 2 made the least: range 30 (rise 20 + ..., see spec) over tau 15
set low52 [spec8 {5 {15 15.1 92 152 92 122}}]

test post-1 {least cover and where it sits: band 5, line 2} -body {
    set r [run_in [post_dir p1 $gray $low52] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f cover_ratio] [dict get $f cover_worst_band] [dict get $f cover_worst_line] \
        [dict get $f fine_range_b5_l2_ps] [dict get $f tau_b5_ps] [dict get $f cover_b0_l1]
} -result {0 2.0667 5 2 31.000 15.000 6.1000}

test post-2 {the same bands in the reverse window order give the same answer} -body {
    set r [run_in [post_dir p2 [lreverse $gray] $low52] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f cover_ratio] [dict get $f cover_worst_band] [dict get $f cover_worst_line]
} -result {0 2.0667 5 2}

test post-3 {the least on line 1 (band 0, a short range) is found there} -body {
    set r [run_in [post_dir p3 $gray [spec8 {0 {10 10.1 92 112 92 142}}]] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f cover_ratio] [dict get $f cover_worst_band] [dict get $f cover_worst_line]
} -result {0 2.1000 0 1}

test post-4 {a negative range is a figure: line 2 slower at code 0 in band 7} -body {
    set r [run_in [post_dir p4 $gray [spec8 {7 {17 17.1 92 152 150 142}}]] $script]
    set f [figures [dict get $r out]]
    list [dict get $r rc] [dict get $f fine_range_b7_l2_ps] [dict get $f cover_ratio] [dict get $f cover_worst_line]
} -result {0 -7.000 -0.4118 2}

# the fine lines' own delays: line 1 at code 0 rises 92 - 30 = 62 ps and
# falls 88 - 30 = 58, at code 15 rises 152 - 30 = 122 and falls 150 - 30 =
# 120; line 2 (mo 35 ps after t2) 57, 53, 107, 105
test post-own-1 {the fine lines' own delays at both codes, rise and fall} -body {
    set r [run_in [post_dir po1 $gray [spec8]] $script]
    set f [figures [dict get $r out]]
    set out [dict get $r rc]
    foreach l {1 2} { foreach k {d0_rise d0_fall d15_rise d15_fall} { lappend out [dict get $f fine_line_${k}_l${l}_ps] } }
    set out
} -result {0 62.000 58.000 122.000 120.000 57.000 53.000 107.000 105.000}

test post-own-2 {one edge of mo1 8 ps later moves the mean over eight windows by 1 ps} -body {
    # window 3, e4 (the rising edge at code 0): 62 - 8 / 8 = 61
    set r [run_in [post_dir po2 $gray [spec8] mo {3 1 4 8.0}] $script]
    list [dict get $r rc] [dict get [figures [dict get $r out]] fine_line_d0_rise_l1_ps] \
        [dict get [figures [dict get $r out]] fine_line_d0_fall_l1_ps]
} -result {0 61.000 58.000}

test post-own-3 {a multiplexer output edge after its fine output fails with no figure} -body {
    set r [run_in [post_dir po3 $gray [spec8] mo {2 2 5 60.0}] $script]
    list [dict get $r rc] [dict get $r out] [string match {*window 2 line 2 edge e5: fine line delay * is not between 0*} [dict get $r err]]
} -result {1 {} 1}

test post-5 {SIGNOFF_DIR names the folder to read} -body {
    set dir [post_dir p5 $gray $low52]
    set env(SIGNOFF_DIR) $dir
    set r [run_in $work $script]
    unset env(SIGNOFF_DIR)
    list [dict get $r rc] [dict get [figures [dict get $r out]] cover_ratio]
} -result {0 2.0667}

test post-bad-missing {no file fails with no figure} -body {
    set dir [file join $work pb1]
    file mkdir $dir
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*no fine_wave.txt*} [dict get $r err]]
} -result {1 {} 1}

test post-bad-garbled {a garbled file fails with no figure} -body {
    set dir [post_dir pb2 $gray [spec8]]
    set fh [open [file join $dir fine_wave.txt] a]
    puts $fh [join [lrepeat 15 "2e-08 0"] " "]
    close $fh
    set r [run_in $dir $script]
    list [dict get $r rc] [dict get $r out] [string match {*columns, expected 36*} [dict get $r err]]
} -result {1 {} 1}

test post-bad-check {a window that fails its checks leaves no figure at all} -body {
    set r [run_in [post_dir pb3 $gray [spec8] tswitch 400.0] $script]
    list [dict get $r rc] [dict get $r out] [string match {*not part A's code 15*} [dict get $r err]]
} -result {1 {} 1}

# ---------------------------------------------------------------- the short pulses

proc pulse_figs {dir} {
    global script
    set r [run_in $dir $script]
    return [list [dict get $r rc] [figures [dict get $r out]] [dict get $r err]]
}

test pulse-1 {known answer: line 1 r2 at code 8 1.2 ps late (0.2 LSB of 6 ps), line 2 r3 at code 15 1.0 ps early (0.2 LSB of 5 ps); widths at the output} -body {
    lassign [pulse_figs [post_dir q1 $gray [spec8] pulse {dev {{1 8 r2 1.2} {2 15 r3 -1.0}}}]] rc f
    set out $rc
    foreach k {pulse_d50_c0_l1_ps pulse_d50_c15_l1_ps pulse_lsb_l1_ps pulse_dev40_c8_l1_ps pulse_d50_c8_l1_ps
               pulse_hi_out_c8_l1_ps pulse_lo_out_c8_l1_ps pulse_dev_l1_lsb pulse_lsb_l2_ps pulse_dev60_c15_l2_ps
               pulse_lo_out_c15_l2_ps pulse_dev_l2_lsb pulse_dev_worst_lsb cover_ratio} { lappend out [dict get $f $k] }
    set out
} -result {0 62.000 152.000 6.000 1.200 110.000 78.000 82.000 0.2000 5.000 -1.000 81.000 0.2000 0.2000 3.0000}

test pulse-2 {over a quarter LSB fails the run but prints every figure: line 2 r3 at code 15 1.6 ps early (0.32 LSB)} -body {
    lassign [pulse_figs [post_dir q2 $gray [spec8] pulse {dev {{2 15 r3 -1.6}}}]] rc f err
    list $rc [dict get $f pulse_dev_l2_lsb] [dict get $f pulse_dev_worst_lsb] [dict get $f cover_ratio] \
        [string match {*line 2: rising edge at code 15 (dev60) 0.3200 LSB*over 0.25*} $err]
} -result {1 0.3200 0.3200 3.0000 1}

test pulse-3 {the worst of both kinds and codes, in both orders: line 1 r2 at code 0 +0.6 / r3 at code 15 -1.2 ps, then +1.2 / -0.6} -body {
    set out {}
    foreach {a b} {0.6 -1.2 1.2 -0.6} {
        lassign [pulse_figs [post_dir q3_$a $gray [spec8] pulse [list dev [list [list 1 0 r2 $a] [list 1 15 r3 $b]]]]] rc f
        lappend out $rc [dict get $f pulse_dev_l1_lsb] [dict get $f pulse_dev_worst_code_l1] [dict get $f pulse_dev_worst_duty_l1]
    }
    set out
} -result {0 0.2000 15 60 0 0.2000 0 40}

test pulse-4 {the worst over both lines, in both orders} -body {
    set out {}
    foreach {a b} {1.2 -0.5 0.3 -1.1} {
        lassign [pulse_figs [post_dir q4_$a $gray [spec8] pulse [list dev [list [list 1 8 r3 $a] [list 2 8 r3 $b]]]]] rc f
        lappend out $rc [dict get $f pulse_dev_worst_lsb]
    }
    set out
} -result {0 0.2000 0 0.2200}

test pulse-5 {a lost pulse at fo1 (code 8's r1 and f1) fails with no figure} -body {
    lassign [pulse_figs [post_dir q5 $gray [spec8] pulse {drop {1 1}}]] rc f err
    list $rc [dict size $f] [string match {*lost pulse: fo1 has 22 edges where mo1 has 24*} $err]
} -result {1 0 1}

test pulse-6 {a code that is not the block's (9 for 8) fails with no figure} -body {
    lassign [pulse_figs [post_dir q6 $gray [spec8] pulse {codes {0 9 15}}]] rc f err
    list $rc [dict size $f] [string match {*code bit f1_0 is *not code 8's*} $err]
} -result {1 0 1}

test pulse-7 {no fine_split.txt fails with no figure} -body {
    set dir [post_dir q7 $gray [spec8]]
    file delete [file join $dir fine_split.txt]
    lassign [pulse_figs $dir] rc f err
    list $rc [dict size $f] [string match {*no fine_split.txt*} $err]
} -result {1 0 1}

test pulse-8 {a garbled fine_split.txt fails with no figure} -body {
    set dir [post_dir q8 $gray [spec8]]
    write_file [file join $dir fine_split.txt] "fine_split = soon\n"
    lassign [pulse_figs $dir] rc f err
    list $rc [dict size $f] [string match {*no positive fine_split*} $err]
} -result {1 0 1}

test pulse-9 {a wave with no short-pulse window (the split past no edge of mo) fails} -body {
    set dir [fine_dir q9 $gray [spec8]]
    write_file [file join $dir fine_split.txt] "fine_split = 5e-11\n"
    lassign [pulse_figs $dir] rc f err
    list $rc [dict size $f] [string match {*mo1 has 0 edges in the short-pulse window, expected 24*} $err]
} -result {1 0 1}

file delete -force $work
cleanupTests
