# lockstate.test: tests of the pure procs of model/lockstate.tcl (lstate::):
# the set position X as rtl/sequencer.sv computes it, the state before the
# insertion alignment from a cold start's codes, a parameter of the
# sequencer, the delay table's fine step, a run's cost from its log, the
# loop bench's placement lines of its two runs and its step run's TDC word
# (its period code, the model's word, the rule's bits and the check of the
# transistors' words).
#
#   tclsh tests/lockstate.test        (or tclsh tests/all.tcl)
#
# calc_x's known answers are the ones that tests/cases/insert_preset_tb.sv
# checks in the logic itself (c's result (7, 6), CPC 4, d at m1 3, PD_OFF_8 3:
# B = 8 gives (5, 9), 29 codes, nt 1; B = 11 gives (5, 12), 32 codes), so a
# drift between the two fails one of them.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set vcd_nodes {}
source [file join $root model modelfig.tcl]
source [file join $root model lockstate.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase lockstate_test_[pid]]
file delete -force $work
file mkdir $work

test calc-x-1 {B = 8: X (5, 9), 29 codes, nt 1} -body {
    lstate::calc_x 7 6 4 3 8 3 0
} -result {xm 5 xf 9 est 29 nt 1}
test calc-x-2 {B = 11: X (5, 12), 32 codes} -body {
    lstate::calc_x 7 6 4 3 11 3 0
} -result {xm 5 xf 12 est 32 nt 1}
test calc-x-3 {no wrap: d at m1 12, B 8: X = B - 3 T / 4 with no period added} -body {
    # xc = 12 - 5 = 7, xe = 68 - 47 = 21 (8ths), est = (224 + 21 - 1 + 4) / 8 = 31
    lstate::calc_x 7 6 4 12 8 3 0
} -result {xm 7 xf 3 est 31 nt 0}
test calc-x-4 {a code out of range fails} -body {
    lstate::calc_x 7 16 4 3 8 3 0
} -returnCodes error -match glob -result {lstate::calc_x: fc '16'*}

# rows {t dsel csel m1 f1 m2 f2}: a, then c at m2 7 with a retry from 6,
# b's probe (m2 8, f2 0), b at 8, d at m1 3 from trial 8, last trial 9
proc rows_of {{last_f1 9} {fc_probe 0}} {
    set r {}
    set t 0
    foreach {ds cs m1 f1 m2 f2} [list \
            0 0 0 0 6 8   0 0 0 0 6 4   0 1 0 0 6 8   0 1 0 0 6 12 \
            0 1 0 0 7 8   0 1 0 0 7 4   0 1 0 0 7 6   0 1 0 0 7 7 \
            0 1 0 0 8 $fc_probe   0 1 0 0 8 8   0 1 0 0 8 4 \
            1 0 3 8 6 5   1 0 3 10 6 5  1 0 3 $last_f1 6 5 \
            0 0 5 9 6 5   0 0 5 9 6 6] {
        lappend r [list [incr t] $ds $cs $m1 $f1 $m2 $f2]
    }
    return $r
}
test insert-1 {the state before d: a's (6, 5), c's mc 7 (fc = 34 - 28 = 6), d at m1 3, B 8 from X 29} -body {
    set s [lstate::insert_from [rows_of] 34 4 30 1 1 3 0]
    list [dict get $s m2] [dict get $s f2] [dict get $s mc] [dict get $s fc] [dict get $s m1] \
         [dict get $s bm] [dict get $s dper] [dict get $s xcal]
} -result {6 5 7 6 3 8 0 29}
test insert-2 {B from the last trial's other side: trial 11 and X 32 give B 11} -body {
    dict get [lstate::insert_from [rows_of 11] 34 4 32 0 1 3 0] bm
} -result 11
test insert-3 {B 9 of trials 9 (and 8): X 30 picks 9, not 8} -body {
    # B = 9: xe = 76 - 47 = 29; -64 + 29 < 0 wraps: xc 5, xe 81, less 4: 77; est = (160 + 77 + 4) / 8 = 30
    list [dict get [lstate::calc_x 7 6 4 3 9 3 0] est] [dict get [lstate::insert_from [rows_of 9] 34 4 30 0 1 3 0] bm]
} -result {30 9}
test insert-4 {d_per from nt: nt 2 with calc_x's 1 gives d_per 1} -body {
    dict get [lstate::insert_from [rows_of] 34 4 29 0 2 3 0] dper
} -result 1
test insert-5 {an X that neither B gives fails} -body {
    lstate::insert_from [rows_of] 34 4 40 0 1 3 0
} -returnCodes error -match glob -result {*neither B = 8 nor 9*}
test insert-6 {an fc outside 1..14 fails (T_lsb that does not fit mc)} -body {
    lstate::insert_from [rows_of] 50 4 29 0 1 3 0
} -returnCodes error -match glob -result {*is not a result of c*}
test insert-7 {no pd_dsel row fails} -body {
    lstate::insert_from [lmap r [rows_of] {lreplace $r 1 1 0}] 34 4 29 0 1 3 0
} -returnCodes error -match glob -result {*no row with pd_dsel = 1*}
test insert-8 {c's end not found (no probe, no move of f1) fails} -body {
    lstate::insert_from [rows_of 9 8] 34 4 29 0 1 3 0
} -returnCodes error -match glob -result {*end of alignment c is not found*}
test insert-9 {d still running at the dump's end fails} -body {
    lstate::insert_from [lrange [rows_of] 0 end-2] 34 4 29 0 1 3 0
} -returnCodes error -match glob -result {*has not ended*}

test seq-param-1 {the sequencer's PD_OFF_8 and OUT_CODES} -body {
    set fh [open [file join $root rtl sequencer.sv]]; set t [read $fh]; close $fh
    list [lstate::seq_param $t PD_OFF_8] [lstate::seq_param $t OUT_CODES]
} -result {3 0}
test seq-param-2 {a missing parameter fails} -body {
    lstate::seq_param "parameter int X = 1," NO_SUCH
} -returnCodes error -match glob -result {*has no 'parameter int NO_SUCH*}

proc table {v} {
    global work
    set p [file join $work delays.tcl]
    set fh [open $p w]
    puts $fh "# a delay table\nt_rx_r {9.9}\nt_fine1_r {$v}"
    close $fh
    return $p
}
test lsb-1 {fine step: (60 - 15) / 15 = 3 ps} -body {
    lstate::table_fine_lsb [table {15 18 21 24 27 30 33 36 39 42 45 48 51 54 57 60}]
} -result 3e-12
test lsb-2 {15 values fail} -body {
    lstate::table_fine_lsb [table {15 18 21 24 27 30 33 36 39 42 45 48 51 54 57}]
} -returnCodes error -match glob -result {*holds 15 values*}
test lsb-3 {a falling table fails} -body {
    lstate::table_fine_lsb [table {60 57 54 51 48 45 42 39 36 33 30 27 24 21 18 15}]
} -returnCodes error -match glob -result {*not positive*}
test lsb-4 {a missing file fails} -body {
    lstate::table_fine_lsb [file join $work none.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test d-start-1 {expected result 4 - 5 = -1 at m1 6, CPC 5: a cell down, centre 4} -body {
    lstate::d_start 6 4 5 5
} -result {5 4}
test d-start-2 {expected result 8 - 5 = 3: kept at m1 4} -body {
    lstate::d_start 4 8 3 5
} -result {4 3}
test d-start-3 {expected result 15 - 0 = 15 at m1 2, CPC 4: a cell up, centre 11} -body {
    lstate::d_start 2 15 4 0
} -result {3 11}
test d-start-4 {at m1 0 no cell down: the centre is kept at 0} -body {
    lstate::d_start 0 3 4 5
} -result {0 0}
test d-start-5 {a CPC under 2 fails} -body {
    lstate::d_start 4 8 1 5
} -returnCodes error -match glob -result {*c '1'*}

test d-start-6 {DSHIFT -1 (the window one code above the model's B): 12 + 1 = 13 kept at m1 4; 13 + 1 = 14 a cell up at CPC 5, centre 9} -body {
    list [lstate::d_start 4 12 5 -1] [lstate::d_start 4 13 5 -1]
} -result {{4 13} {5 9}}

test d-start-7 {DBITS 3 (a window of 8, 4 codes on either side): 3 at m1 5, CPC 5, a cell down to 8; 4 kept; 11 kept, 12 a cell up to 7; at DBITS 2 the 3 is kept} -body {
    list [lstate::d_start 5 3 5 0 3] [lstate::d_start 5 4 5 0 3] [lstate::d_start 5 11 5 0 3] \
         [lstate::d_start 5 12 5 0 3] [lstate::d_start 5 3 5 0 2]
} -result {{4 8} {5 4} {5 11} {6 7} {5 3}}
test d-start-8 {DBITS outside 1..4 fails} -body {
    lstate::d_start 5 3 5 0 5
} -returnCodes error -match glob -result {*dbits '5'*}

# ---- the loop bench's step run and its lengths
proc step_of {args} {
    set s [dict create m1 8 f1 3 m2 10 f2 4 b 0 cpc 3 nt 1 acal 35 acal8 281 xoff -2]
    foreach {k v} $args { dict set s $k $v }
    set r [lstate::step_start $s]
    return [list [dict get $r m1] [dict get $r f1] [dict get $r m_end] [dict get $r f_end] \
                [dict get $r acal] [dict get $r acal8] [dict get $r xoff]]
}
test step-start-1 {X = 8 * 3 + 3 = 27: start (9, 0), the step down to (8, 2) = 26 codes; A = 34, 8 A_cal = 273, e = 1} -body {
    step_of
} -result {9 0 8 2 34 273 1}
test step-start-2 {X = 5 * 4 + 2 = 22 at CPC 4: round(23 / 4) = 6, start (6, 0), down to (5, 3) = 23; A = 10 * 4 + 4 = 44} -body {
    step_of m1 5 f1 2 cpc 4
} -result {6 0 5 3 44 353 1}
test step-start-3 {X = 0: the start is kept at m1 1 (a step down from m1 0 is clamped), down to (0, CPC - 1)} -body {
    step_of m1 0 f1 0 cpc 5
} -result {1 0 0 4 54 433 1}
test step-start-4 {the first update asks a step down and the next holds, for n = 0..3: d_rel = (4 n + 1) (S - S_cal) - 64 e with S = 16 A} -body {
    set out {}
    foreach nt {0 1 2 3} {
        set s [lstate::step_start [dict create m1 8 f1 3 m2 10 f2 4 b 0 cpc 3 nt $nt]]
        set ds [expr {16 * [dict get $s acal] - 2 * [dict get $s acal8]}]
        set d1 [expr {(4 * $nt + 1) * $ds - 64 * [dict get $s xoff]}]
        set d0 [expr {(4 * $nt + 1) * $ds}]
        lappend out [expr {$d1 <= -64 && abs($d0) < 64}]
    }
    set out
} -result {1 1 1 1}
test step-start-5 {a missing code or one out of range fails} -body {
    list [catch {lstate::step_start [dict create m1 8 f1 3 m2 10 f2 4 b 0 cpc 3]} e1] $e1 \
         [catch {step_of f1 16} e2] $e2 [catch {step_of cpc 1} e3] $e3
} -result {1 {lstate::step_start: the state has no nt} 1 {lstate::step_start: f1 '16' is not an integer in 0..15} 1 {lstate::step_start: cpc '1' is not an integer in 2..15}}

test loop-cycles-1 {DBITS 2, N_VOTE 1, one step after the rule's wait of 2, one logic clock of pipe: 4 + 32 + 8 + 19 = 63 and 4 + 24 + 5 + 18 = 51} -body {
    lstate::loop_cycles 4 2 1 1 2 1
} -result {63 51}
test loop-cycles-2 {DBITS 3 adds 16, N_VOTE 3 doubles the search's clocks, two steps add 8, no wait takes 16, no pipe takes 8 from each} -body {
    list [lstate::loop_cycles 4 3 1 1 2 1] [lstate::loop_cycles 4 2 3 1 2 1] [lstate::loop_cycles 4 2 1 2 2 1] [lstate::loop_cycles 4 2 1 1 0 1] [lstate::loop_cycles 4 2 1 1 2 0]
} -result {{79 51} {95 51} {63 59} {63 35} {55 43}}
test loop-cycles-3 {a count that is not a positive integer fails} -body {
    list [catch {lstate::loop_cycles 4 0 1 1 2 1}] [catch {lstate::loop_cycles 4 2 x 1 2 1}] [catch {lstate::loop_cycles -1 2 1 1 2 1}] [catch {lstate::loop_cycles 4 2 1 1 -1 1}] [catch {lstate::loop_cycles 4 2 1 1 2 -1}] [catch {lstate::loop_cycles 4 2 1 1 2}]
} -result {1 1 1 1 1 1}
test loop-cycles-4 {the step run with its track preset filled from the model's TDC word: no rule's wait, 4 + 8 + 5 + 18 = 35, 16 cycles fewer than with the wait of 2; the insertion run unchanged} -body {
    list [lstate::loop_cycles 4 2 1 1 0 1] [expr {[lindex [lstate::loop_cycles 4 2 1 1 2 1] 1] - [lindex [lstate::loop_cycles 4 2 1 1 0 1] 1]}]
} -result {{63 35} 16}

test tdc-code-1 {period_encode's code: the run of ones 5..11 gives 12, 0..10 gives 11; a lone 0 inside the run and a lone 1 below it are filtered; the first run wins over a second; none gives 0, all ones 16} -body {
    list [lstate::tdc_code 0x0fe0] [lstate::tdc_code 0x07ff] [lstate::tdc_code 0x0ee0] [lstate::tdc_code 0x0fe4] \
         [lstate::tdc_code [expr {0x0fe0 | 0xc000}]] [lstate::tdc_code 0x00e0] [lstate::tdc_code 0] [lstate::tdc_code 0xffff]
} -result {12 11 12 12 12 8 0 16}
test tdc-code-2 {a word outside 0..65535 or not a number fails} -body {
    list [catch {lstate::tdc_code 65536}] [catch {lstate::tdc_code -1}] [catch {lstate::tdc_code abc}]
} -result {1 1 1}
test rule-bits-1 {the rule's bits for P 12, LAND_CELLS 2: 9 and 8 for a step down, 9 and 10 for a step up; P 11 gives 8 and 7} -body {
    list [lstate::rule_bits 0x0fe0 2 -1] [lstate::rule_bits 0x0fe0 2 1] [lstate::rule_bits 0x07ff 2 -1]
} -result {{9 8} {9 10} {8 7}}
test rule-bits-2 {a word of no period code, or bits outside the word, fails} -body {
    list [catch {lstate::rule_bits 0 2 -1} e1] $e1 [catch {lstate::rule_bits 0x0003 2 -1} e2] $e2
} -result {1 {lstate::rule_bits: the word 0x0000 gives no period code} 1 {lstate::rule_bits: the rule's bits -1 and -2 of the word 0x0003 (period code 2) lie outside 0..15}}
test word-check-1 {the transistors' words against the preset at the rule's bits 9 and 8: the same word and one that differs only at bit 4 agree; one with bit 8 low differs, in either place of the list} -body {
    list [lstate::word_check 0x0fe0 2 -1 {0x0fe0 0x0ff0}] \
         [lstate::word_check 0x0fe0 2 -1 {0x0fe0 0x0ee0}] \
         [lstate::word_check 0x0fe0 2 -1 {0x0ee0 0x0fe0}]
} -result {{} {{word 1 0x0ee0 reads 0 at bit 8 where the preset 0x0fe0 reads 1}} {{word 0 0x0ee0 reads 0 at bit 8 where the preset 0x0fe0 reads 1}}}
test word-check-2 {a garbled word fails} -body {
    list [catch {lstate::word_check 0x0fe0 2 -1 {0x0fe0 x}}] [catch {lstate::word_check 0x0fe0 2 -1 {70000}}]
} -result {1 1}

# a dump of clk_log rising at 1, 3, 5 ... ns and the word q0..q15
# changing from 0x0fe0 to 0x07e0 exactly at the rise at 5 ns (the level
# before that rise is the old word)
proc word_dump {nrise} {
    set v [dict create tend 20e-9]
    set c {0 0}
    for {set i 0} {$i < $nrise} {incr i} { lappend c [expr {(1 + 2 * $i) * 1e-9}] 1 [expr {(2 + 2 * $i) * 1e-9}] 0 }
    dict set v clk_log $c
    for {set k 0} {$k < 16} {incr k} {
        dict set v q$k [list 0 [expr {(0x0fe0 >> $k) & 1}] 5e-9 [expr {(0x07e0 >> $k) & 1}]]
    }
    return $v
}
test model-word-1 {the last rise's word and the last n, oldest first; a change at a rise counts after it} -body {
    lstate::model_word [word_dump 4] 3
} -result {2016 {4064 4064 2016}}
test model-word-2 {fewer rises than n, or an unknown bit, fails} -body {
    set v [word_dump 4]
    dict set v q3 {0 x}
    list [catch {lstate::model_word [word_dump 2] 3} e1] $e1 [catch {lstate::model_word $v 3} e2] [string range $e2 0 41]
} -result {1 {lstate::model_word: 2 rises of clk_log in the dump, fewer than 3} 1 {lstate::model_word: q3 is 'x' before the c}}

test seq-param-3 {the top's N_VOTE, its line with several spaces} -body {
    set fh [open [file join $root rtl loquart_ctrl.sv]]; set t [read $fh]; close $fh
    list [lstate::seq_param $t N_VOTE] [lstate::seq_param "  parameter int     N_VOTE   = 3," N_VOTE]
} -result {1 3}

test placement-lines-1 {the insertion run's placement as placement_err_ps and the step run's beside it as step_placement_err_ps, each from its own list, notes passed over} -body {
    lstate::placement_lines {note a settle_cycle 44.00 placement_err_ps 3.092 locked 1} {placement_err_ps 5.890 note b locked 1}
} -result {{placement_err_ps = 3.092} {step_placement_err_ps = 5.890}}
test placement-lines-2 {the two runs in the other order of size: each keeps its own figure} -body {
    lstate::placement_lines {placement_err_ps 5.890} {placement_err_ps 3.092}
} -result {{placement_err_ps = 5.890} {step_placement_err_ps = 3.092}}
test placement-lines-3 {a run without a placement, or with one that is not a number, fails} -body {
    list [catch {lstate::placement_lines {placement_err_ps 3.0} {note x locked 1}} e1] $e1 \
         [catch {lstate::placement_lines {placement_err_ps ?} {placement_err_ps 3.0}} e2] $e2
} -result {1 {lstate::placement_lines: the step run gives no placement_err_ps} 1 {lstate::placement_lines: the insertion run's placement_err_ps '?' is not a number}}

file delete -force $work
cleanupTests
