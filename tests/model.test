# model.test: tests of the model bench's arithmetic, model/blockmeas.tcl and
# model/modelfig.tcl, and of model/gen_beh.tcl's tables.
#
#   tclsh tests/model.test       (or tclsh tests/all.tcl for every file)
#
# Every test uses a signal with a known answer, tight enough to catch a
# factor of 2, a swapped edge or a swapped sign; procs that pick a worst are
# given unequal values in both orders; missing or garbled input must fail.
# The waveforms are built here as piecewise-linear samples (2 ps ramps
# centred on the named crossing, so that the crossing is exact), the dumps
# as VCD text written into a temporary folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model blockmeas.tcl]
source [file join $root model modelfig.tcl]
source [file join $root model stages.tcl]
set tclsh [info nameofexecutable]
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase model_test_[pid]]
file delete -force $work
file mkdir $work

proc write_file {path text} { set fh [open $path w]; puts -nonewline $fh $text; close $fh }
proc f3 {x} { return [format %.3f $x] }

# wave: a waveform dict on a 1 ps grid from 0 to tend_ps, each signal given
# as a list of crossing times (ps) at 0.5 V of a 0..1 V signal that starts
# low: the first crossing rises, the next falls, and so on (2 ps ramps).
proc wave {tend_ps sigs} {
    set t {}
    for {set k 0} {$k <= $tend_ps} {incr k} { lappend t [expr {$k * 1e-12}] }
    set w [dict create t $t]
    dict for {name xs} $sigs {
        set v {}
        for {set k 0} {$k <= $tend_ps} {incr k} {
            set lvl 0.0
            set n 0
            foreach x $xs {
                # position on the ramp through x: 0 at x - 1, 1 at x + 1
                set r [expr {min(1.0, max(0.0, ($k - ($x - 1.0)) / 2.0))}]
                set lvl [expr {$n % 2 == 0 ? $lvl + $r : $lvl - $r}]
                incr n
            }
            lappend v $lvl
        }
        dict set w $name $v
    }
    return $w
}

# ---------------------------------------------------------------- line deck
set line_sigs {
    clk_pad {50 250}   clk_rx {60 259}   cdc_out {84 284}
    t8 {244 404}       t9 {264 424}      ck_tdc {83 286}
    mo1 {274 428}      mo2 {294 448}     fo1 {300 451}     fo2 {340 500}
    clk_rx2 {60 259}   ckh0 {84 285}     ckh1 {92 290}
}
test line-1 {line_delays: known delays, rise and fall apart} -body {
    set d [blk::line_delays [wave 600 $line_sigs] 0.5]
    list [dict get $d t_rx_r] [dict get $d t_rx_f] [dict get $d t_cdc_r] [dict get $d t_cdc_f] \
         [dict get $d tau_r] [dict get $d tau_f] [dict get $d t_vdc0_r] [dict get $d t_hb_r] [dict get $d t_hb_f] \
         [dict get $d t_mux1_r] [dict get $d t_mux2_f] [dict get $d t_fine1_r] [dict get $d t_fine2_f]
} -result {10.000 9.000 24.000 25.000 20.000 15.000 23.000 8.000 5.000 30.000 24.000 26.000 52.000}

test line-2 {line_delays: a lost falling edge fails} -body {
    set s $line_sigs
    dict set s fo2 {340}
    blk::line_delays [wave 600 $s] 0.5
} -returnCodes error -match glob -result {blk::delay: fo2 has no fall crossing*}

test line-3 {line_delays: an output before its input (misordered edge) fails} -body {
    set s $line_sigs
    dict set s ckh1 {80 290}
    blk::line_delays [wave 600 $s] 0.5
} -returnCodes error -match glob -result {blk::line_delays: t_hb_r*}

# ---------------------------------------------------------------- codes
test codes-1 {interp_codes: measured codes kept, others interpolated} -body {
    set v [blk::interp_codes {0 10 15 40 5 20 5 22}]
    list [f3 [lindex $v 0]] [f3 [lindex $v 1]] [f3 [lindex $v 5]] [f3 [lindex $v 10]] [f3 [lindex $v 15]] [llength $v]
} -result {10.000 12.200 21.000 30.500 40.000 16}

test codes-2 {interp_codes: code 15 missing fails} -body {
    blk::interp_codes {0 10 7 20}
} -returnCodes error -result {blk::interp_codes: code 15 was not measured}

test codes-3 {interp_codes: a code out of range fails} -body {
    blk::interp_codes {0 10 16 20 15 30}
} -returnCodes error -result {blk::interp_codes: '16' is not a code 0..15}

test codes-4 {interp_codes: a garbled delay fails} -body {
    blk::interp_codes {0 10 15 abc}
} -returnCodes error -result {blk::interp_codes: delay 'abc' is not a number}

# ---------------------------------------------------------------- phase detector
# vernier: clock rises every 200 ps from 100 ps; the data rises at
# tc + x(k), x(k) = -5 + 0.5 k ps, and falls 100 ps later; q rises 25 ps
# after a clock that finds x < dp (decision point dp) and falls 30 ps after
# one that does not
proc vernier {dp n} {
    set clk {}; set d {}; set q {}; set qv 0
    for {set k 0} {$k < $n} {incr k} {
        set tc [expr {100 + 200 * $k}]
        lappend clk $tc [expr {$tc + 100}]
        set x [expr {-5 + 0.5 * $k}]
        lappend d [expr {$tc + $x}] [expr {$tc + $x + 100}]
        set bit [expr {$x < $dp}]
        if {$bit != $qv} { lappend q [expr {$tc + ($bit ? 25 : 30)}]; set qv $bit }
    }
    # q starts low: a first crossing must rise
    return [wave [expr {200 * $n + 200}] [dict create clk $clk d $d q $q]]
}
test pd-1 {pd_figures: decision point +2 ps, clock to output on the change} -body {
    set r [blk::pd_figures [vernier 2.0 24] d clk q 0.5 rise]
    list [dict get $r offset_ps] [dict get $r step_ps] [dict get $r t_q_fall]
} -result {1.750 0.500 30.000}

test pd-2 {pd_figures: decision point -2 ps has the other sign} -body {
    dict get [blk::pd_figures [vernier -2.0 24] d clk q 0.5 rise] offset_ps
} -result {-2.250}

test pd-3 {pd_figures: a reading that does not change fails} -body {
    blk::pd_figures [vernier 50.0 24] d clk q 0.5 rise
} -returnCodes error -match glob -result {blk::pd_figures: 24 cycles read the new level and 0*}

test pd-4 {pd_figures: a reading that is not monotonic fails} -body {
    set clk {}; set d {}
    for {set k 0} {$k < 24} {incr k} {
        set tc [expr {100 + 200 * $k}]; lappend clk $tc [expr {$tc + 100}]
        set x [expr {-5 + 0.5 * $k}]; lappend d [expr {$tc + $x}] [expr {$tc + $x + 100}]
    }
    # q: 1 for x < 2 (cycles 0..13), 0 for cycles 14..19, 1 again from 20
    set q [list [expr {100 + 25}] [expr {100 + 200*14 + 30}] [expr {100 + 200*20 + 25}]]
    blk::pd_figures [wave 5000 [dict create clk $clk d $d q $q]] d clk q 0.5 rise
} -returnCodes error -match glob -result {blk::pd_figures: the reading is not monotonic*}

test pd-6 {pd_figures on the model bench's 16-cycle sweep: a decision 4 ps in gives its offset; two readings of a level, at either end, fail} -body {
    # x(k) = -5 + 0.5 k ps, k = 0 .. 15: with dp = 1.75 cycles 14 and 15 read
    # the old level (2 of them), with dp = -4.25 cycles 0 and 1 the new one
    set r [blk::pd_figures [vernier -1.0 16] d clk q 0.5 rise]
    list [dict get $r offset_ps] \
         [catch {blk::pd_figures [vernier 1.75 16] d clk q 0.5 rise} e1] [string match {*14 cycles read the new level and 2 the old*} $e1] \
         [catch {blk::pd_figures [vernier -4.25 16] d clk q 0.5 rise} e2] [string match {*2 cycles read the new level and 14 the old*} $e2]
} -result {-1.250 1 1 1 1}

test pd-5 {pd_start: the decision 8 steps into the sweep, from the fitted data path and decision point; half the step moves it by 4 steps less; a number that is none, or no step, fails} -body {
    # D = 0.9513 * 32.564 - 0.770 - 23.905 = 6.303, x_dec = 2.239 - 0.01104 * 32.564 = 1.880: 1.880 - 4 - 6.303
    # D = 0.9513 * 147.489 - 0.770 - 31.983 = 107.553, x_dec = 0.611: 0.611 - 4 - 107.553, and - 2 with step 0.25
    list [blk::pd_start 32.564 23.905 0.5] [blk::pd_start 147.489 31.983 0.5] [blk::pd_start 147.489 31.983 0.25] \
         [catch {blk::pd_start abc 1 0.5}] [catch {blk::pd_start 30 20 0}]
} -result {-8.424 -110.943 -108.943 1 1}

test tcq-1 {tcq: rise and fall delays kept apart} -body {
    # clock every 200 ps from 100 ps; q rises 20 ps after the even clocks and
    # falls 30 ps after the odd ones
    set clk {}; set q {}
    for {set k 0} {$k < 8} {incr k} {
        set tc [expr {100 + 200 * $k}]; lappend clk $tc [expr {$tc + 100}]
        lappend q [expr {$tc + ($k % 2 ? 30 : 20)}]
    }
    set r [blk::tcq [wave 1800 [dict create clk $clk q $q]] clk q 0.5]
    list [dict get $r t_q_rise] [dict get $r t_q_fall]
} -result {20.000 30.000}

# ---------------------------------------------------------------- strobe, divider
test strobe-1 {strobe_delays: second edges, set and reset apart} -body {
    set w [wave 800 {fo1 {100 225 350 475} set_p {110 139 360 390} reset_p {240 269 490 519} strobe_q {130 257 378 508} strobe {145 272 392 522}}]
    set r [blk::strobe_delays $w 0.5]
    list [dict get $r t_set] [dict get $r t_reset] [dict get $r t_setq] [dict get $r t_resetq] [dict get $r t_pgs] [dict get $r t_pgr] [dict get $r w_set] [dict get $r w_reset]
} -result {42.000 47.000 28.000 33.000 10.000 15.000 30.000 29.000}

test strobe-2 {strobe_delays: one set pulse only fails} -body {
    blk::strobe_delays [wave 800 {fo1 {100 225 350 475} set_p {110 139} reset_p {240 269 490 519} strobe_q {130 257 378 508} strobe {145 272 392 522}}] 0.5
} -returnCodes error -match glob -result {*set_p has no rise crossing after*}

# clk_rx rises every 250 ps from 100 ps; clk_log rises 55 ps after rise 2,
# 10, 18 and falls 60 ps after rise 6, 14
proc divwave {every} {
    set cr {}
    for {set k 0} {$k < 24} {incr k} { set t [expr {100 + 250 * $k}]; lappend cr $t [expr {$t + 125}] }
    set cl {}
    for {set k 2} {$k < 24} {incr k $every} {
        lappend cl [expr {100 + 250 * $k + 55}]
        if {$k + $every / 2 < 24} { lappend cl [expr {100 + 250 * ($k + $every / 2) + 60}] }
    }
    return [wave 6200 [dict create clk_rx $cr clk_log $cl]]
}
test div-1 {div_delays: rise and fall delays from the causing clk_rx rise} -body {
    set r [blk::div_delays [divwave 8] 0.5]
    list [dict get $r t_div_r] [dict get $r t_div_f]
} -result {55.000 60.000}

test div-2 {div_delays: a division by 6 fails} -body {
    blk::div_delays [divwave 6] 0.5
} -returnCodes error -match glob -result {blk::div_delays: 6 clk_rx rises between*}

# ---------------------------------------------------------------- VCD
set vcd [file join $work a.vcd]
write_file $vcd {$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " en $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1000
1!
1"
#2000
0!
#3000
1!
}
test vcd-1 {read_vcd: changes with times in seconds, edges, values} -body {
    set v [mfig::read_vcd $vcd]
    list [mfig::edges $v clk rise] [mfig::edges $v clk fall] [mfig::edges $v en rise] \
         [mfig::value_at $v en 5e-13] [mfig::value_at $v clk 2.5e-12] [dict get $v tend]
} -result {{1e-12 3e-12} 2e-12 {} x 0 3e-12}

test vcd-2 {read_vcd: an unknown identifier fails} -body {
    write_file [file join $work b.vcd] "\$var wire 1 ! clk \$end\n\$enddefinitions \$end\n#10\n1%\n"
    mfig::read_vcd [file join $work b.vcd]
} -returnCodes error -match glob -result {*unknown identifier '%'}

test vcd-3 {read_vcd: a garbled line fails} -body {
    write_file [file join $work c.vcd] "\$var wire 1 ! clk \$end\n\$enddefinitions \$end\n#10\nb101 !\n"
    mfig::read_vcd [file join $work c.vcd]
} -returnCodes error -match glob -result {*cannot read 'b101 !'}

test vcd-4 {read_vcd: a missing file fails} -body {
    mfig::read_vcd [file join $work none.vcd]
} -returnCodes error -match glob -result {mfig::read_vcd: cannot read*}

# ---------------------------------------------------------------- lock, flags
set ins {}
for {set k 0} {$k < 40} {incr k} { lappend ins [expr {$k * 1e-9}] }
test lock-1 {lock_cycles: input rises from reference valid to the flag} -body {
    list [mfig::lock_cycles $ins 0 {10.5e-9} {} 40e-9] [mfig::lock_cycles $ins 5e-9 {20.2e-9} {} 40e-9]
} -result {11 16}

test lock-2 {lock_cycles: the last rise counts when the flag dropped before} -body {
    mfig::lock_cycles $ins 0 {3.5e-9 12.5e-9} {6.5e-9} 40e-9
} -result 13

test lock-3 {lock_cycles: a flag that falls after its last rise fails} -body {
    mfig::lock_cycles $ins 0 {10.5e-9} {20.5e-9} 40e-9
} -returnCodes error -result {mfig::lock_cycles: the locked flag falls again after its last rise}

test lock-4 {lock_cycles: a flag that never rises fails} -body {
    mfig::lock_cycles $ins 0 {} {} 40e-9
} -returnCodes error -match glob -result {mfig::lock_cycles: the locked flag never rises*}

test lor-1 {lor_hk_cycles: housekeeping rises after the last edge up to the flag} -body {
    set hk {5e-9 15e-9 25e-9 35e-9 45e-9}
    list [mfig::lor_hk_cycles 12e-9 $hk {35.1e-9}] [mfig::lor_hk_cycles 12e-9 $hk {2e-9 15.2e-9}]
} -result {3 1}

test lor-2 {lor_hk_cycles: no flag after the stop fails} -body {
    mfig::lor_hk_cycles 12e-9 {15e-9 25e-9} {2e-9}
} -returnCodes error -match glob -result {*does not rise after the last input edge}

# strobe of period 1 ns, high from 0.25 to 0.75 ns of each cycle, cycles 0..9
set sr {}; set sf {}
for {set k 0} {$k < 10} {incr k} { lappend sr [expr {($k + 0.25) * 1e-9}]; lappend sf [expr {($k + 0.75) * 1e-9}] }
test park-1 {parked_low: low from the flag on, no runt} -body {
    mfig::parked_low $sr $sf 30e-9 60e-9 10e-9 1e-9 0.45
} -result 1

test park-2 {parked_low: a runt before the flag gives 0} -body {
    mfig::parked_low [concat $sr 10.25e-9] [concat $sf 10.55e-9] 30e-9 60e-9 10e-9 1e-9 0.45
} -result 0

test park-3 {parked_low: a strobe high at the flag gives 0} -body {
    mfig::parked_low [concat $sr 10.25e-9] $sf 30e-9 60e-9 10e-9 1e-9 0.45
} -result 0

test park-4 {parked_low: an edge after the flag gives 0} -body {
    mfig::parked_low [concat $sr 40.25e-9] [concat $sf 40.75e-9] 30e-9 60e-9 10e-9 1e-9 0.45
} -result 0

# ---------------------------------------------------------------- edges, pulses
# the input rises every 1 ns from 0 to 19 ns; the strobe as above for cycles 0..19
set ins20 {}
set sr20 {}; set sf20 {}
for {set k 0} {$k < 20} {incr k} {
    lappend ins20 [expr {$k * 1e-9}]
    lappend sr20 [expr {($k + 0.25) * 1e-9}]; lappend sf20 [expr {($k + 0.75) * 1e-9}]
}
proc drop {list k} { return [lreplace $list $k $k] }
test edges-1 {edge_errors: a clean strobe has none} -body {
    mfig::edge_errors $ins20 $sr20 $sf20 {{0 21e-9}} 21e-9
} -result 0

test edges-2 {edge_errors: a missing pulse is 2, an extra pulse is 2} -body {
    list [mfig::edge_errors $ins20 [drop $sr20 7] [drop $sf20 7] {{0 21e-9}} 21e-9] \
         [mfig::edge_errors $ins20 [lsort -real [concat $sr20 7.5e-9]] [lsort -real [concat $sf20 7.6e-9]] {{0 21e-9}} 21e-9]
} -result {2 2}

test edges-3 {edge_errors: parked by design, then unparked: none} -body {
    # parked from 8 to 12 ns: the strobe ends its pulse and stays low, then
    # starts again at the first rise after 12 ns
    set r {}; set f {}
    foreach x $sr20 y $sf20 { if {$x < 8e-9 || $x > 12e-9} { lappend r $x; lappend f $y } }
    mfig::edge_errors $ins20 $r $f {{0 8e-9} {12e-9 21e-9}} 21e-9
} -result 0

test edges-3b {edge_errors: a park in the middle of a window, its pulse passed or stopped whole} -body {
    # parked at 8.5 ns: the pulse of cycle 8 (8.25 .. 8.75) passed the gate
    # in the first case and was stopped in the second
    set r {}; set f {}
    foreach x $sr20 y $sf20 { if {$x < 8.5e-9 || $x > 12e-9} { lappend r $x; lappend f $y } }
    set r2 {}; set f2 {}
    foreach x $sr20 y $sf20 { if {$x < 8e-9 || $x > 12e-9} { lappend r2 $x; lappend f2 $y } }
    list [mfig::edge_errors $ins20 $r $f {{0 8.5e-9} {12e-9 21e-9}} 21e-9] \
         [mfig::edge_errors $ins20 $r2 $f2 {{0 8.5e-9} {12e-9 21e-9}} 21e-9]
} -result {0 0}

test edges-3c {edge_errors: one whole pulse after the park passes, a second one is an error} -body {
    # parked at 8.1 ns; the gate lets the pulse of cycle 9 (9.25 .. 9.75) out too
    set r {}; set f {}
    foreach x $sr20 y $sf20 { if {$x < 9.5e-9 || $x > 12e-9} { lappend r $x; lappend f $y } }
    set r2 {}; set f2 {}
    foreach x $sr20 y $sf20 { if {$x < 10.5e-9 || $x > 12e-9} { lappend r2 $x; lappend f2 $y } }
    list [mfig::edge_errors $ins20 $r $f {{0 8.1e-9} {12e-9 21e-9}} 21e-9] \
         [mfig::edge_errors $ins20 $r2 $f2 {{0 8.1e-9} {12e-9 21e-9}} 21e-9]
} -result {0 2}

test edges-4 {edge_errors: a rise while parked counts} -body {
    set r {}; set f {}
    foreach x $sr20 y $sf20 { if {$x < 8e-9 || $x > 12e-9 || $x == 10.25e-9} { lappend r $x; lappend f $y } }
    mfig::edge_errors $ins20 $r $f {{0 8e-9} {12e-9 21e-9}} 21e-9
} -result 2

test edges-5 {edge_errors: a path longer than a period, the input stops: the last pulse is no error} -body {
    # the strobe rises 1.25 ns after each input rise (one period and a
    # quarter): its last pulse leaves after the input's last rise at 19 ns
    set r {}; set f {}
    foreach x $ins20 { lappend r [expr {$x + 1.25e-9}]; lappend f [expr {$x + 1.75e-9}] }
    list [mfig::edge_errors $ins20 $r $f {{0 30e-9}} 30e-9] \
         [mfig::edge_errors $ins20 [concat $r 25.25e-9] [concat $f 25.75e-9] {{0 30e-9}} 30e-9]
} -result {0 2}

# the input rises every 1 ns from 0 to 29 ns; a strobe pulse (0.25 .. 0.75
# of a cycle) for each k in ks, the run and the one segment ending at 32 ns
proc strobe_k {ks} {
    set r {}; set f {}
    foreach k $ks { lappend r [expr {($k + 0.25) * 1e-9}]; lappend f [expr {($k + 0.75) * 1e-9}] }
    list $r $f
}
proc range {a b} { set o {}; for {set k $a} {$k <= $b} {incr k} { lappend o $k }; return $o }
set ins30 {}
for {set k 0} {$k < 30} {incr k} { lappend ins30 [expr {$k * 1e-9}] }
test edges-late {edge_errors: a strobe 20 periods late in its segment misses 19 pulses (38 errors), counted from the segment's first input rise; on time, or 1.25 periods late (the path's delay, within the bound), none; 2.25 late, one pulse} -body {
    set out {}
    foreach ks [list [range 20 30] [range 0 30] [range 1 30] [range 2 30]] {
        lassign [strobe_k $ks] r f
        lappend out [mfig::edge_errors $ins30 $r $f {{0 32e-9}} 32e-9]
    }
    set out
} -result {38 0 0 2}
test edges-late-seg {edge_errors: the late strobe in a second segment (enabled again at 12 ns, first rise at 18.25 ns: 5 pulses missing); in time at 13.25 ns, none} -body {
    set out {}
    foreach k0 {18 13} {
        lassign [strobe_k [concat [range 0 7] [range $k0 30]]] r f
        lappend out [mfig::edge_errors $ins30 $r $f {{0 8e-9} {12e-9 32e-9}} 32e-9]
    }
    set out
} -result {10 0}
test edges-empty {edge_errors: an enabled segment with no strobe edge misses every pulse but the first two; one of two input periods is a glitch of the enable, and a pulse after it, while parked, still counts} -body {
    # parked from 8 ns; enabled again from 12 to 21 ns (rises 12 .. 20: 9)
    # with no pulse: 2 * (9 - 2); enabled from 12 to 13.5 ns (2 rises) with
    # no pulse: none, and then a pulse at 15.25 ns while parked: 2
    lassign [strobe_k [range 0 7]] r f
    lassign [strobe_k [concat [range 0 7] 15]] r2 f2
    list [mfig::edge_errors $ins30 $r $f {{0 8e-9} {12e-9 21e-9}} 32e-9] \
         [mfig::edge_errors $ins30 $r $f {{0 8e-9} {12e-9 13.5e-9}} 32e-9] \
         [mfig::edge_errors $ins30 $r2 $f2 {{0 8e-9} {12e-9 13.5e-9}} 32e-9]
} -result {14 0 2}

test gate-seg-1 {gate_segments: enabled while strobe_en is 1 and lor is not; lor falling after strobe_en's return opens the segment, in either order of the change lists} -body {
    # strobe_en 1 from 1 ns, 0 at 10 ns (lor rises with it), 1 again at 20
    # ns; lor falls at 25 ns: segments [1, 10) and [25, 40); x is not 1
    set en {0 0 1e-9 1 10e-9 0 20e-9 1}
    set lor {0 0 10e-9 1 25e-9 0}
    set a [mfig::gate_segments $en $lor 40e-9]
    set b [mfig::gate_segments $en {0 x 10e-9 1 25e-9 0} 40e-9]
    set c [mfig::gate_segments $en {0 0} 40e-9]
    list [lmap g $a {lmap x $g {format %.0f [expr {$x * 1e9}]}}] [llength $b] [lmap g $c {lmap x $g {format %.0f [expr {$x * 1e9}]}}]
} -result {{{1 10} {25 40}} 2 {{1 10} {20 40}}}
test gate-seg-2 {edge_errors over gate_segments: a strobe parked by lor after strobe_en returns is no error; over strobe_en's segments alone the five pulses that lor held back count 10} -body {
    # input 0 .. 29 ns; pulses for cycles 0..7, parked (strobe_en 0, lor 1)
    # from 8 ns, strobe_en back at 12 ns, lor down at 17.5 ns, pulses from
    # cycle 18 on
    lassign [strobe_k [concat [range 0 7] [range 18 30]]] r f
    set en {0 0 0 1 8e-9 0 12e-9 1}
    set lor {0 0 8e-9 1 17.5e-9 0}
    list [mfig::edge_errors $ins30 $r $f [mfig::gate_segments $en $lor 32e-9] 32e-9] \
         [mfig::edge_errors $ins30 $r $f [mfig::segments $en 32e-9] 32e-9]
} -result {0 10}

test edges-5b {edge_errors: once a continued window after the input's last rise holds no edge, a pulse in a later one is an error (2), not the path's last pulse} -body {
    # as edges-5: the last pulse (20.25 ns) in the window of the last rise;
    # the continued window [21, 22) holds none; an extra pulse at 22.25 ns
    # would fill the next continued window [22, 23)
    set r {}; set f {}
    foreach x $ins20 { lappend r [expr {$x + 1.25e-9}]; lappend f [expr {$x + 1.75e-9}] }
    mfig::edge_errors $ins20 [concat $r 22.25e-9] [concat $f 22.75e-9] {{0 30e-9}} 30e-9
} -result 2

test grid-1 {grid: three continued anchors after a stop, none past the return} -body {
    # a stop from 3 to 7 ns (4 periods), the run ending at 10.2 ns
    set in {0 1e-9 2e-9 3e-9 7e-9 8e-9}
    lmap g [mfig::grid $in 10.2e-9] { format "%.1f/%d" [expr {[lindex $g 0] * 1e9}] [lindex $g 2] }
} -result {0.0/0 1.0/0 2.0/0 3.0/0 4.0/1 5.0/1 6.0/1 7.0/0 8.0/0 9.0/1 10.0/1}

test pulse-1 {min_pulse_pct: the shortest pulse, high or low, of the local period} -body {
    # pulse 12: high 0.25 .. 0.65 (40%), low 0.65 .. 1.25 (60%)
    set f [lreplace $sf20 12 12 12.65e-9]
    f3 [mfig::min_pulse_pct $ins20 $sr20 $f {0 1}]
} -result 40.000

test pulse-2 {min_pulse_pct: a parked low phase is left out} -body {
    set r {}; set f {}
    foreach x $sr20 y $sf20 { if {$x < 8e-9 || $x > 12e-9} { lappend r $x; lappend f $y } }
    f3 [mfig::min_pulse_pct $ins20 $r $f {0 1 8e-9 0 12e-9 1}]
} -result 50.000

test pulse-4 {min_pulse_pct: a pulse before a stop of the input takes the period before it} -body {
    # the input rises every 1 ns to 19 ns, stops, and returns at 100 ns
    set in [concat $ins20 100e-9 101e-9 102e-9]
    set r [concat $sr20 100.25e-9 101.25e-9]
    set f [concat [lreplace $sf20 end end 19.70e-9] 100.75e-9 101.75e-9]
    f3 [mfig::min_pulse_pct $in $r $f {0 1}]
} -result 45.000

test pulse-5 {min_pulse_pct: a pulse that starts after the input's last rise is left out (the reference has stopped)} -body {
    # the input's last rise at 19 ns; the strobe's pulse from 19.25 ns is cut
    # to 0.2 ns (20%): left out, the least is 50%; the low phase before it,
    # from 18.75 ns, is counted
    set f [lreplace $sf20 end end 19.45e-9]
    set f2 [lreplace $sf20 end-1 end-1 18.45e-9]
    list [f3 [mfig::min_pulse_pct $ins20 $sr20 $f {0 1}]] [f3 [mfig::min_pulse_pct $ins20 $sr20 $f2 {0 1}]]
} -result {50.000 20.000}

test period-1 {local_period: the median of the intervals around t, a gap left out} -body {
    set in {0 1e-9 2e-9 4e-9 10e-9}
    lmap t {0.5e-9 1.5e-9 3e-9 5e-9 12e-9} { f3 [expr {[mfig::local_period $in $t] * 1e9}] }
} -result {1.000 1.000 1.000 2.000 2.000}

test pulse-3 {min_pulse_pct: edges out of order fail} -body {
    mfig::min_pulse_pct $ins20 {1e-9 2e-9} {3e-9} {0 1}
} -returnCodes error -match glob -result {mfig::min_pulse_pct: two strobe rises in a row*}

test worst-1 {worst and least, unequal values in both orders} -body {
    list [mfig::worst {3 7}] [mfig::worst {7 3}] [mfig::least {3 7}] [mfig::least {7 3}]
} -result {7 7 3 3}

test worst-2 {worst: no values fails} -body {
    mfig::worst {}
} -returnCodes error -result {mfig::worst: no values}

test worst-3 {least: a garbled value fails} -body {
    mfig::least {3 x}
} -returnCodes error -result {mfig::least: 'x' is not a number}

# ---------------------------------------------------------------- generator
# a complete table (the values only need to be valid), then one with a key
# missing
proc table {{drop {}}} {
    set t {}
    foreach k {t_rx_r t_rx_f t_cdc_r t_cdc_f t_vdc0_r t_vdc0_f t_pgs t_pgr w_set w_reset
               t_div_r t_div_f t_land t_fland t_logic} { dict set t $k 10 }
    dict set t t_fb_r 32; dict set t t_fb_f 35
    dict set t t_set 40; dict set t t_reset 45; dict set t t_setq 28; dict set t t_resetq 33
    dict set t pd_offset 2; dict set t t_pd_r 20; dict set t t_pd_f 25
    foreach k {tau_r tau_f t_hb_r t_hb_f t_mux1_r t_mux1_f t_mux2_r t_mux2_f} { dict set t $k {11 12 13 14 15 16 17 18} }
    set c {}; for {set i 0} {$i < 16} {incr i} { lappend c [expr {20 + 3 * $i}] }
    foreach k {t_fine1_r t_fine1_f t_fine2_r t_fine2_f} { dict set t $k $c }
    if {$drop ne {}} { dict unset t $drop }
    set s ""
    dict for {k v} $t { append s "$k {$v}\n" }
    return $s
}
set vvp [file join $work fake.vvp]
write_file $vvp "placeholder: the generator only names it\n"
test gen-1 {gen_beh: the multiplexer's Gray decode picks tap k at select k ^ (k >> 1)} -body {
    write_file [file join $work d.tcl] [table]
    exec $tclsh [file join $root model gen_beh.tcl] [file join $work d.tcl] [file join $work beh.sp] $vvp
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    # first level: a_mux1_l<j> [ d0 d1 d2 d3 s0 s1 ] picks d[s1 s0]; second
    # level a_mux1_out [ g0 g1 g2 g3 s2 s3 ] picks g[s3 s2]
    set bad {}
    for {set k 0} {$k < 16} {incr k} {
        set g [expr {$k ^ ($k >> 1)}]
        if {![regexp -line "^a_mux1_l[expr {$g >> 2}] \\\[ (.*) \\\] d_mux1_g" $text -> ins]} { lappend bad "no level $g"; continue }
        if {[lindex $ins [expr {$g & 3}]] ne "d_t[expr {$k + 1}]"} { lappend bad "$g->[lindex $ins [expr {$g & 3}]]" }
        if {[lrange $ins 4 5] ne {d_m1L0 d_m1L1}} { lappend bad "selects [lrange $ins 4 5]" }
    }
    regexp -line {^a_mux1_out \[ (.*) \] d_mx1} $text -> outs
    if {$outs ne {d_mux1_g0 d_mux1_g1 d_mux1_g2 d_mux1_g3 d_m1L2 d_m1L3}} { lappend bad "second level $outs" }
    set bad
} -result {}

test gen-2 {gen_beh: the logic's ports in the bit map's order} -body {
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    regexp -line {^a_ctrl \[ (.*) \] \[ (.*) \] m_ctrl$} $text -> ins outs
    source [file join $root rtl bitmap.tcl]
    set known {clk_log rst_n early clk_hk}
    for {set k 0} {$k < 16} {incr k} { lappend known q$k }
    set want_in [lmap b $in_bits { string cat d_ $b }]
    set ext {}
    foreach b $in_bits { if {$b ni $known} { lappend ext $b } }
    regexp -line {^\.subckt dll_beh (.*)$} $text -> ports
    if {$ports ne [concat clk_in rst_n clk_hk $ext vdd vss]} { return "ports: $ports" }
    set want_out [lmap b $out_bits { string cat d_ $b }]
    list [expr {$ins eq $want_in}] [expr {$outs eq $want_out}] [expr {"d_clk_log" in $ins}] [expr {"d_q15" in $ins}]
} -result {1 1 1 1}

test gen-2b {gen_beh: feedback from the latch's output through the strobe feedback path's measured delay, rise and fall apart, the park gate after the latch, cleared by lor} -body {
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    # fb = q + t_fb: 32 ps rising, 35 ps falling
    list [regexp -line {^a_fb d_q d_fb m_fb$} $text] \
         [regexp -line {^\.model m_fb d_buffer rise_delay=3\.2000e-11 fall_delay=3\.5000e-11$} $text] \
         [regexp -line {^a_park d_strobe_en d_qb NULL d_lor d_en_r NULL m_park$} $text] \
         [regexp -line {^a_gate \[ d_q d_en_r \] d_gate m_gate$} $text] \
         [regexp -line {^a_drv d_gate d_strobe m_drv$} $text] \
         [regexp -line {^a_pd_dsel \[ d_fo2 d_fb d_pd_dsel \] d_pd_d m_pd_dsel$} $text]
} -result {1 1 1 1 1 1}

test gen-2c {gen_beh: each path keeps the table's delay with the luts' 1 ps taken off its buffers} -body {
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    # cell of band 0: 11 ps less its band pick; multiplexer of band 0: 11 ps
    # less the pick and the two decode levels; fine line code 0: 20 ps less
    # the code select's two levels; vdc 10 ps less its hb pick; the driver
    # 12 ps less the park gate's lut; every lut at 1 ps
    set r {}
    foreach {m want} {m_cell1_b0 1.0000e-11 m_muxd1_b0 8.0000e-12 m_fine1_0 1.8000e-11 m_vdc 9.0000e-12
                      m_drv 1.1000e-11 m_srq 1.7000e-11 m_pgs_a 9.0000e-12} {
        lappend r [regexp -line "^\\.model $m d_buffer rise_delay=$want " $text]
    }
    set luts [regexp -all -line {^\.model m_\S+ d_lut } $text]
    set luts1 [regexp -all -line {^\.model m_\S+ d_lut table_values="[01]+" rise_delay=1\.0000e-12 fall_delay=1\.0000e-12 } $text]
    lappend r [expr {$luts > 0 && $luts == $luts1}]
} -result {1 1 1 1 1 1 1 1}

test gen-2e {gen_beh: the fine code lands t_fland after the fine line's input edge and not before the slowest code's copy (the and of the two)} -body {
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    # t_fland 10 ps less the and's lut; the slowest copy of the table is code
    # 15 (20 + 3 * 15 ps)
    list [regexp -line {^\.model m_fland1 d_buffer rise_delay=9\.0000e-12 fall_delay=9\.0000e-12$} $text] \
         [regexp -line {^a_fland1 d_mo1 d_fo1_fl m_fland1$} $text] \
         [regexp -line {^a_fclk1 \[ d_fo1_fl d_fo1_15 \] d_f1clk m_fclk1$} $text] \
         [regexp -line {^a_f1land0 d_f1h0 d_f1clk NULL NULL d_f1L0 NULL m_fland$} $text]
} -result {1 1 1 1}

test gen-2f {gen_beh: one landing decision, mux16's: its enable flop on the output's fall, en_all, fen on the landing edge, and the fine code loaded while fen is high} -body {
    set fh [open [file join $work beh.sp]]; set text [read $fh]; close $fh
    # load [landed code en] -> en ? code : landed; index 0..7
    list [regexp -line {^a_m1enh d_one d_mo1b NULL d_clk_log d_m1enh NULL m_fland$} $text] \
         [regexp -line {^a_mo1inv \[ d_mo1 \] d_mo1b m_mo1inv$} $text] \
         [regexp -line {^\.model m_mo1inv d_lut table_values="10" } $text] \
         [regexp -line {^a_m1enall \[ d_m1enh d_clk_log \] d_m1ea m_m1enall$} $text] \
         [regexp -line {^\.model m_m1enall d_lut table_values="0100" } $text] \
         [regexp -line {^a_m1fen d_m1ea d_mo1 NULL d_clk_log d_fen1 NULL m_fland$} $text] \
         [regexp -line {^a_m1hold0 \[ d_m1L0 d_m1_0 d_m1ea \] d_m1h0 m_m1hold0$} $text] \
         [regexp -line {^a_f1hold0 \[ d_f1L0 d_f1_0 d_fen1 \] d_f1h0 m_f1hold0$} $text] \
         [regexp -line {^\.model m_f1hold0 d_lut table_values="01010011" } $text] \
         [regexp -line {^a_m1land0 d_m1h0 d_mo1 NULL NULL d_m1L0 NULL m_land$} $text] \
         [regexp -all -line {^a_[mf][12]hold[0-3] \[ \S+ \S+ d_clk_log \]} $text]
} -result {1 1 1 1 1 1 1 1 1 1 0}

test gen-2d {gen_beh: a cell delay that leaves its buffer nothing after the lut fails} -body {
    set s [table]
    regsub -line {^tau_r .*$} $s "tau_r {1 12 13 14 15 16 17 18}" s
    write_file [file join $work g.tcl] $s
    catch {exec $tclsh [file join $root model gen_beh.tcl] [file join $work g.tcl] [file join $work beh4.sp] $vvp} msg
    set msg
} -match glob -result {*cell1_b0: a delay of 1 lut(s) or less*}

test gen-3 {gen_beh: a table without t_land fails} -body {
    write_file [file join $work e.tcl] [table t_land]
    catch {exec $tclsh [file join $root model gen_beh.tcl] [file join $work e.tcl] [file join $work beh2.sp] $vvp} msg
    set msg
} -match glob -result {*has no t_land*}

test gen-4 {gen_beh: a fine table of 15 codes fails} -body {
    set s [table]
    regsub -line {^t_fine2_f .*$} $s "t_fine2_f {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}" s
    write_file [file join $work f.tcl] $s
    catch {exec $tclsh [file join $root model gen_beh.tcl] [file join $work f.tcl] [file join $work beh3.sp] $vvp} msg
    set msg
} -match glob -result {*t_fine2_f must hold 16 value(s)*}

# ---- agree bench figures
# bits: a value_of command over a dict {name {t0 v0 t1 v1 ...}} of levels
proc bits_at {d name t} {
    set val x
    foreach {tc x} [dict get $d $name] { if {$tc <= $t} { set val $x } else { break } }
    return $val
}
test agree-1 {code_per_cycle: Gray m2 3 (g = 2) and f2 9 at CPC 5 give 24; m2 4 (g = 6) and f2 1 give 21} -body {
    # cycle 1: g = 0b0010 (tap 3), f = 0b1001; cycle 2 (from 1 ns): g = 0b0110 (tap 4), f = 0b0001
    set d [dict create m2_0 {0 0} m2_1 {0 1} m2_2 {0 0 1e-9 1} m2_3 {0 0} \
                       f2_0 {0 1} f2_1 {0 0} f2_2 {0 0} f2_3 {0 1 1e-9 0}]
    mfig::code_per_cycle [list bits_at $d] {0.5e-9 1.5e-9} 5
} -result {24 21}
test agree-2 {code_per_cycle: an unknown bit fails} -body {
    set d [dict create m2_0 {0 x} m2_1 {0 0} m2_2 {0 0} m2_3 {0 0} f2_0 {0 0} f2_1 {0 0} f2_2 {0 0} f2_3 {0 0}]
    catch {mfig::code_per_cycle [list bits_at $d] {1e-9} 5} msg
    set msg
} -match glob -result {*unknown*}
test agree-3 {trajectory_err_pct: largest difference 1 against an excursion of 4 is 25%, in both orders of the worst} -body {
    list [f3 [mfig::trajectory_err_pct {30 31 33 34 33} {30 32 33 34 33}]] \
         [f3 [mfig::trajectory_err_pct {30 32 33 35 33} {30 32 33 34 31}]] \
         [f3 [mfig::trajectory_err_pct {31 32 33} {30 32 34}]]
} -result {25.000 50.000 25.000}
test agree-4 {trajectory_err_pct: the model and the transistors swapped give another share (the excursion is the transistors')} -body {
    list [f3 [mfig::trajectory_err_pct {30 30 30 31} {30 32 34 32}]] [f3 [mfig::trajectory_err_pct {30 32 34 32} {30 30 30 31}]]
} -result {100.000 400.000}
test agree-5 {trajectory_err_pct: unequal lengths, no excursion, a garbled value fail} -body {
    list [catch {mfig::trajectory_err_pct {1 2} {1 2 3}}] [catch {mfig::trajectory_err_pct {1 2} {5 5}}] \
         [catch {mfig::trajectory_err_pct {1 a} {1 2}}] [catch {mfig::trajectory_err_pct {} {}}]
} -result {1 1 1 1}
test agree-6 {settled_placement: strobe 60 ps after each of the last 2 rises (250 ps period) gives 60 ps; an earlier cycle at 90 ps is outside the window} -body {
    set in {0 250e-12 500e-12 750e-12}
    set st {90e-12 310e-12 560e-12 810e-12}
    f3 [expr {1e12 * [mfig::settled_placement $in $st 2]}]
} -result {60.000}
test agree-6b {settled_placement: a strobe 3 ps after each input rise is 3 ps, one 3 ps before the next rise is 247 ps (the rise after each input edge, not the nearest)} -body {
    set in {0 250e-12 500e-12 750e-12}
    list [f3 [expr {1e12 * [mfig::settled_placement $in {3e-12 253e-12 503e-12 753e-12} 2]}]] \
         [f3 [expr {1e12 * [mfig::settled_placement $in {247e-12 497e-12 747e-12} 2]}]]
} -result {3.000 247.000}
test agree-7 {settled_placement: a cycle without a strobe rise, or too few rises, fails} -body {
    list [catch {mfig::settled_placement {0 250e-12 500e-12} {60e-12} 2}] [catch {mfig::settled_placement {0 250e-12} {60e-12} 2}]
} -result {1 1}
test agree-8 {placement_err_pct: 66 against 60 ps is 10%, 60 against 66 is 9.091%; a placement of 0 fails} -body {
    list [f3 [mfig::placement_err_pct 66e-12 60e-12]] [f3 [mfig::placement_err_pct 60e-12 66e-12]] [catch {mfig::placement_err_pct 1e-12 0}]
} -result {10.000 9.091 1}

# ---- the set path's step (mfig::set_step, the loop bench's step run)
test loop-step-1 {set_step: up 14 -> 15, up from 15 is the coarse step to 16 - CPC; down from 0 to CPC - 1; the clamped ends fail} -body {
    list [mfig::set_step 5 14 4 1] [mfig::set_step 5 15 4 1] [mfig::set_step 5 15 5 1] \
         [mfig::set_step 5 0 4 0] [mfig::set_step 5 7 4 0] \
         [catch {mfig::set_step 15 15 4 1}] [catch {mfig::set_step 0 0 4 0}]
} -result {{5 15} {6 12} {6 11} {4 3} {5 6} 1 1}

# ---------------------------------------------------------------- line deck segments, strobe deck, land deck, kit cell
# three segments: clk_pad pulses at 50, 450, 850 ps; band bits step with the
# segment counter (0, 1, 2) 30 ps before each pulse
proc segwave {bands} {
    set b0 {}; set b1 {}
    foreach k {0 1 2} b $bands {
        set ts [expr {20 + 400 * $k}]
        # a level for the band's bits from ts to the next segment
        if {$b & 1} { lappend b0 $ts [expr {$ts + 390}] }
        if {$b & 2} { lappend b1 $ts [expr {$ts + 390}] }
    }
    return [wave 1200 [dict create clk_pad {50 150 450 550 850 950} b0 $b0 b1 $b1 b2 {}]]
}
test seg-1 {line_segments: three pulses in bands 0, 1, 2 give three windows from 4 ps before each rise to 1 ps before the rise after the next} -body {
    lmap s [blk::line_segments [segwave {0 1 2}] 0.5 3] { lmap x $s {format %.0f [expr {$x * 1e12}]} }
} -result {{46 849} {446 1200} {846 1200}}
test seg-2 {line_segments: a segment in the wrong band, or a missing pulse, fails} -body {
    list [catch {blk::line_segments [segwave {0 2 1}] 0.5 3} e1] [string match {*segment 1 runs in band 2*} $e1] \
         [catch {blk::line_segments [segwave {0 1 2}] 0.5 4} e2] [string match {*3 input pulses, 4 expected*} $e2]
} -result {1 1 1 1}
test seg-4 {line_segments: with one unmeasured pulse first (band 0), the two segments after it in bands 0 and 1; a skipped pulse in another band, or a count that leaves it out, fails} -body {
    list [lmap s [blk::line_segments [segwave {0 0 1}] 0.5 2 1] { lmap x $s {format %.0f [expr {$x * 1e12}]} }] \
         [catch {blk::line_segments [segwave {1 0 1}] 0.5 2 1} e1] [string match {*unmeasured pulse 0 runs in band 1*} $e1] \
         [catch {blk::line_segments [segwave {0 0 1}] 0.5 3 1} e2] [string match {*3 input pulses, 4 expected*} $e2] \
         [catch {blk::line_segments [segwave {0 0 1}] 0.5 2 0} e3] [string match {*3 input pulses, 2 expected*} $e3]
} -result {{{446 1200} {846 1200}} 1 1 1 1 1 1}
test seg-5 {code_at: code 5 (bits 0 and 2 high) at 50 ps, 8 after bit 3 rises and bits 0, 2 fall at 100 ps; a missing bit fails} -body {
    set w [wave 200 {f_0 {10 100} f_1 {} f_2 {10 100} f_3 {100}}]
    list [blk::code_at $w f 50e-12 0.5] [blk::code_at $w f 150e-12 0.5] [catch {blk::code_at [wave 200 {f_0 {10}}] f 50e-12 0.5}]
} -result {5 8 1}
test seg-6 {segment_code: the code held from the input's rise to the output's fall passes; a code that changes before the output falls, or the wrong code, fails} -body {
    # mo rises at 20, falls at 120; fo rises at 60, falls at 160
    set ok [wave 300 {mo {20 120} fo {60 160} f_0 {} f_1 {} f_2 {} f_3 {5}}]
    set late [wave 300 {mo {20 120} fo {60 160} f_0 {} f_1 {} f_2 {} f_3 {5 140}}]
    list [blk::segment_code $ok f mo fo 0.5 8] \
         [catch {blk::segment_code $late f mo fo 0.5 8} e1] [string match {*f is 0 at 160.0 ps, not the segment's 8*} $e1] \
         [catch {blk::segment_code $ok f mo fo 0.5 7} e2] [string match {*f is 8 at 20.0 ps, not the segment's 7*} $e2]
} -result {8 1 1 1 1}
test seg-3 {window: the samples from t0 to t1 only; an empty window fails} -body {
    set w [blk::window [wave 100 {a {10 60}}] 20e-12 30e-12]
    list [llength [dict get $w t]] [format %.0f [expr {[lindex [dict get $w t] 0] * 1e12}]] [catch {blk::window [wave 100 {a {10}}] 200e-12 300e-12}]
} -result {11 20 1}
test strobe-3 {strobe_delays: nth edges (n = 1), with the feedback path's delays after the latch's q, rise and fall apart} -body {
    set w [wave 800 {fo1 {100 225} set_p {110 139} reset_p {240 269} strobe_q {130 257} strobe {145 272} fb_out {190 318}}]
    set r [blk::strobe_delays $w 0.5 1]
    list [dict get $r t_set] [dict get $r t_reset] [dict get $r t_fb_r] [dict get $r t_fb_f]
} -result {45.000 47.000 60.000 61.000}
test strobe-4 {strobe_delays: a feedback path that never falls fails} -body {
    blk::strobe_delays [wave 800 {fo1 {100 225} set_p {110 139} reset_p {240 269} strobe_q {130 257} strobe {145 272} fb_out {190}}] 0.5 1
} -returnCodes error -match glob -result {*fb_out has no fall crossing after*}
# the select steps old -> new landing 9 ps after mo's rise at 300 and back 11
# ps after mo's rise at 700; the code lands 26 ps after mo's rise at 300 and
# 28 ps after mo's rise at 700 (6 ps after fo's rise at 320, and before
# fo's rise at 756: timed from fo it would read otherwise); fen high from
# 100 ps on
proc landwave {} {
    wave 900 {mo {90 190 300 390 490 590 700 790} sel_old {309 711} sel_new {309 711}
              fo {120 220 320 458 556 655 756 826} fq {326 728} fen {100}}
}
test land-1 {land_delays: the select's landing after mo, the code's after mo too, each the mean of both steps} -body {
    # sel_old starts high: shift its crossings (a fall at 309, a rise at 711)
    set w [landwave]
    dict set w sel_old [lmap v [dict get $w sel_old] {expr {1.0 - $v}}]
    set r [blk::land_delays $w 0.5]
    list [dict get $r t_land_a] [dict get $r t_land_b] [dict get $r t_land] [dict get $r t_fland_a] [dict get $r t_fland_b] [dict get $r t_fland]
} -result {9.000 11.000 10.000 26.000 28.000 27.000}
test land-2 {land_delays: a select that never lands, or a code that never returns, fails} -body {
    set w [landwave]
    dict set w sel_old [lmap v [dict get $w sel_old] {expr {1.0 - $v}}]
    set w2 $w
    dict set w2 sel_new [lmap v [dict get $w sel_new] {expr {0.0}}]
    set w3 [dict merge $w [dict create fq [dict get [wave 900 {fq {326}}] fq]]]
    list [catch {blk::land_delays $w2 0.5} e2] [string match {*sel_new never rises*} $e2] \
         [catch {blk::land_delays $w3 0.5} e3] [string match {*fq does not fall again*} $e3]
} -result {1 1 1 1}
test land-3 {land_delays: fen low at a fine landing, or no fen, fails} -body {
    set w [landwave]
    dict set w sel_old [lmap v [dict get $w sel_old] {expr {1.0 - $v}}]
    # fen falls at 600: low at the code's fall at 728
    set w2 [dict merge $w [dict create fen [dict get [wave 900 {fen {100 600}}] fen]]]
    # fen rises at 340: low at the code's rise at 326
    set w3 [dict merge $w [dict create fen [dict get [wave 900 {fen {340}}] fen]]]
    set w4 [dict remove $w fen]
    list [catch {blk::land_delays $w2 0.5} e2] [string match {*fen is low at t_fland_b's landing at 7.28*e-10*} $e2] \
         [catch {blk::land_delays $w3 0.5} e3] [string match {*fen is low at t_fland_a's landing at 3.26*e-10*} $e3] \
         [catch {blk::land_delays $w4 0.5} e4] [string match {*no fen*} $e4]
} -result {1 1 1 1 1 1}
test kitcell-1 {kit_cell: the cell and its PM_ subcircuits, M devices as N without W, annotations cut; another cell is left out} -body {
    write_file [file join $work cells.sp] ".subckt PM_X1%A vss 1 2\nr1 1 2 3.2 \$w=1e-08 \$l=2e-08\n+ \$X=0.1\n.ends\n.subckt OTHER a b\nM0 a b a a nmos_rvt L=2e-08 W=5e-08 nfin=2\n.ends\n.subckt X1 VSS VDD A\n*\nM0 VSS A VDD VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 \$X=0.071 \$Y=0.027\nx_PM_X1%A vss A N1 PM_X1%A\n.ends\n"
    blk::kit_cell [file join $work cells.sp] X1
} -result ".subckt PM_X1%A vss 1 2\nr1 1 2 3.2\n.ends\n.subckt X1 VSS VDD A\nNM0 VSS A VDD VSS nmos_rvt l=2e-08 nfin=2\nx_PM_X1%A vss A N1 PM_X1%A\n.ends"
test kitcell-2 {kit_cell: a missing cell or file fails} -body {
    list [catch {blk::kit_cell [file join $work cells.sp] NOCELL} e1] [string match {*no subcircuit NOCELL*} $e1] \
         [catch {blk::kit_cell [file join $work none.sp] X1} e2] [string match {*cannot read*} $e2]
} -result {1 1 1 1}

# ---------------------------------------------------------------- period path stages (agree bench)
# two input rises 250 ps apart; each: clk_in +0, clk_rx +10, cdc_out +35,
# taps every 16 ps after cdc_out, tap 3 selected (sel2 high), mo2 34 ps after
# t3, fo2 30 ps after mo2, ck_tdc 24 ps after clk_rx; band 1 (b0 high), f2
# code 5 (f2l_0, f2l_2 high). The table: t_rx_r 9, t_cdc_r 25, tau_r 15 in
# band 1 (16 elsewhere), t_mux2_r 33, t_fine2_r 31 at code 5, t_vdc0_r 24.
proc stagewave {{sel sel2}} {
    set s [dict create]
    foreach tin {100 350 600} {
        dict lappend s clk_in $tin [expr {$tin + 125}]
        dict lappend s clk_rx [expr {$tin + 10}] [expr {$tin + 130}]
        dict lappend s cdc_out [expr {$tin + 35}] [expr {$tin + 150}]
        for {set k 1} {$k <= 16} {incr k} { dict lappend s t$k [expr {$tin + 35 + 16 * $k}] [expr {$tin + 150 + 16 * $k}] }
        dict lappend s mo2 [expr {$tin + 35 + 48 + 34}] [expr {$tin + 230}]
        dict lappend s fo2 [expr {$tin + 35 + 48 + 34 + 30}] [expr {$tin + 240}]
        dict lappend s ck_tdc [expr {$tin + 34}] [expr {$tin + 160}]
    }
    foreach n {b0 f2l_0 f2l_2 $sel} { dict set s [subst $n] {1} }
    foreach n {b1 b2 hb early f2l_1 f2l_3} { dict set s $n {} }
    for {set j 0} {$j < 16} {incr j} { if {![dict exists $s sel$j]} { dict set s sel$j {} } }
    return [wave 900 $s]
}
set stage_table [dict create t_rx_r 9 t_cdc_r 25 tau_r {16 15 16 16 16 16 16 16} t_mux2_r {34 33 34 34 34 34 34 34} \
    t_fine2_r {30 30 30 30 30 31 30 30 30 30 30 30 30 30 30 30} t_vdc0_r 24 t_hb_r {8 8 8 8 8 8 8 8} pd_offset -1]
test stages-1 {period_stages: each stage against the table at the edge's band, tap and code (transistors less model)} -body {
    set r [blk::period_stages [stagewave] $stage_table {100e-12 350e-12 600e-12} 0.5]
    lrange $r 0 5
} -result {{rx: transistors less model +1.000 ps mean, +1.000 ps largest over 2 cycles} {cdc: transistors less model +0.000 ps mean, +0.000 ps largest over 2 cycles} {line: transistors less model +3.000 ps mean, +3.000 ps largest over 2 cycles} {mux2: transistors less model +1.000 ps mean, +1.000 ps largest over 2 cycles} {fine2: transistors less model -1.000 ps mean, -1.000 ps largest over 2 cycles} {vdc: transistors less model +0.000 ps mean, +0.000 ps largest over 2 cycles}}
test stages-2 {period_stages: the detector's x, fo2 less the next ck_tdc, against the model's at the same codes} -body {
    lindex [blk::period_stages [stagewave] $stage_table {100e-12 350e-12 600e-12} 0.5] 6
} -result {cycle 0: band 1 hb 0 tap 3 f2 5: x (fo2 less the next ck_tdc) -137.00 ps, model -140.00 ps, pd_offset -1 ps, early 0}
test stages-3 {period_stages: no landed select, or a missing signal, fails} -body {
    list [catch {blk::period_stages [stagewave none] $stage_table {100e-12 350e-12 600e-12} 0.5} e1] [string match {*no cycle gave the stage rx*} $e1] \
         [catch {blk::period_stages [dict remove [stagewave] mo2] $stage_table {100e-12 350e-12} 0.5} e2] [string match {*no signal 'mo2'*} $e2]
} -result {1 1 1 1}

test run-cost-1 {a run's CPU time, iterations and time points from its rusage lines; without the CPU time the other two; a log without them, or no log, gives ?} -body {
    set d [file join $work cost]
    file mkdir $d
    set fh [open [file join $d run.log] w]
    puts $fh "Transient iterations = 11418\nTransient timepoints = 2934\nTotal analysis time (seconds) = 388.572"
    close $fh
    set a [blk::run_cost $d]
    set fh [open [file join $d run.log] w]; puts $fh "Transient iterations = 11181\nTransient timepoints = 3398"; close $fh
    set b [blk::run_cost $d]
    set fh [open [file join $d run.log] w]; puts $fh "Transient iterations = 11418"; close $fh
    list $a $b [blk::run_cost $d] [blk::run_cost [file join $work none]]
} -result {{389 s of CPU, 11418 iterations, 2934 time points} {11181 iterations, 3398 time points} ? ?}

# ---------------------------------------------------------------- line deck's partial cells
# subckt_lines: the element lines of subcircuit name in text (a deck or a
# cell file), without comments
proc subckt_lines {text name} {
    set out {}; set in 0
    foreach l [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { break }
        if {$in && ![string match {\**} $l] && [string trim $l] ne {}} { lappend out $l }
    }
    return $out
}
proc read_text {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }
test deck-1 {line deck: saff_in and tspc_div8_in hold their cells' own devices and wires (sizes times nc), plus only saff_in's four MOS capacitors on s_b and r_b} -body {
    set deck [read_text [file join $root model decks line.sp]]
    set bad {}
    foreach {sub cell extra} {saff_in saff {Nsb_n Nsb_p Nrb_n Nrb_p} tspc_div8_in tspc_div8 {}} {
        set ref [dict create]
        foreach l [subckt_lines [read_text [file join $root circuits $cell.sp]] $cell] { dict set ref [lindex $l 0] $l }
        set n 0
        foreach l [subckt_lines $deck $sub] {
            set name [lindex $l 0]
            if {$name in $extra} continue
            regsub -all {nfin=\{([0-9]+)\*nc\}} $l {nfin=\1} l
            regsub -all {\*nc\}} $l "\}" l
            if {![dict exists $ref $name] || [dict get $ref $name] ne $l} { lappend bad "$sub: $l" }
            incr n
        }
        lappend bad "$sub $n"
    }
    set bad
} -result {{saff_in 25} {tspc_div8_in 51}}

file delete -force $work
cleanupTests
