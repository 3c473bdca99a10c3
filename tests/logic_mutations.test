# logic_mutations.test: tests of tests/logic_mutations.sh, the logic bench's
# mutation run: its verdict lines and exit codes.
#
#   tclsh tests/logic_mutations.test     (or tclsh tests/all.tcl)
#
# The script runs `make -s logic-bench` in copies of the tree it lies in, so
# each test builds a small stand-in tree: a copy of the script, a Makefile
# whose logic-bench prints tests/cases/bench_out.txt (and exits with the code
# in tests/cases/bench_rc.txt), empty mk/ and rtl/, and mutants
# tests/faults/logic_NAME.patch that change those two files. Nothing is
# simulated: what is tested is the script's reading of the bench's lines.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_mutations_test_[pid]]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# the bench's output: failures F, cases C, and a FAIL line a failing case
proc bench_out {f c {failing {}}} {
    set text ""
    foreach n $failing { append text "case $n: FAIL placement\n" }
    return "${text}failures = $f\ncases = $c\n"
}

# a patch for patch -p1 that turns the bench's output from old into new
# (and its exit code into rc)
proc mutant {old new {rc 0}} {
    set a [file join $::work patch_a]
    set b [file join $::work patch_b]
    file delete -force $a $b
    write_file [file join $a tests cases bench_out.txt] $old
    write_file [file join $b tests cases bench_out.txt] $new
    write_file [file join $a tests cases bench_rc.txt] "0\n"
    write_file [file join $b tests cases bench_rc.txt] "$rc\n"
    set cwd [pwd]
    cd $::work
    catch {exec diff -ruN patch_a patch_b} text
    cd $cwd
    # diff's last line says that it exited 1 (the files differ): not patch text
    return "This is a stand-in mutant of the test.\n[regsub {\nchild process exited abnormally$} $text {}]\n"
}

# tree NAME BASE MUTANTS: a stand-in tree; BASE the unmutated bench's
# output, MUTANTS a dict name -> patch text
proc tree {name base mutants} {
    set t [file join $::work $name]
    file delete -force $t
    file mkdir [file join $t tests faults] [file join $t mk] [file join $t rtl]
    file copy [file join $::here logic_mutations.sh] [file join $t tests logic_mutations.sh]
    write_file [file join $t mk README] "stand-in\n"
    write_file [file join $t rtl README] "stand-in\n"
    write_file [file join $t Makefile] "logic-bench:\n\t@cat tests/cases/bench_out.txt; exit \$\$(cat tests/cases/bench_rc.txt)\n"
    write_file [file join $t tests cases bench_out.txt] $base
    write_file [file join $t tests cases bench_rc.txt] "0\n"
    dict for {n p} $mutants { write_file [file join $t tests faults logic_$n.patch] $p }
    return $t
}

# run TREE NAMES: the script's exit code and output, with the bench's
# listed cases ::listed (none unless a test sets it)
set listed ""
proc run {t args} {
    set tmp [file join $::work tmp]
    file mkdir $tmp
    set rc [catch {exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS TMPDIR=$tmp LOGIC_MUTATIONS_LISTED_CASES=$::listed \
                       bash [file join $t tests logic_mutations.sh] {*}$args 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

set ok [bench_out 0 3]

test lm-1 {a caught mutant with its failing cases, a survivor: exit 1} -body {
    set t [tree t1 $ok [dict create \
        caught [mutant $ok [bench_out 2 3 {c1 c2}]] \
        kept   [mutant $ok "note\n$ok"]]]
    run $t
} -result {1 {unmutated copy: failures = 0, cases = 3
caught: caught (failures = 2; failing cases: c1 c2)
kept: survived (failures = 0)}}

test lm-2 {a listed miss that survives: exit 0; only the mutants named run} -body {
    set t [tree t2 $ok [dict create \
        rule_skip_down [mutant $ok "note\n$ok"] \
        kept           [mutant $ok "note\n$ok"]]]
    run $t rule_skip_down
} -result {0 {unmutated copy: failures = 0, cases = 3
rule_skip_down: survived, a listed miss (signoff/pending logic_bench_rule_skip)}}

test lm-3 {a listed miss that is caught: its pending row no longer true, exit 1} -body {
    set t [tree t3 $ok [dict create rule_skip_down [mutant $ok [bench_out 1 3 {c3}]]]]
    run $t
} -result {1 {unmutated copy: failures = 0, cases = 3
rule_skip_down: caught (failures = 1; failing cases: c3)
  (listed miss caught: signoff/pending logic_bench_rule_skip is no longer true)}}

test lm-4 {an unmutated copy that prints no figures (a crash): no verdict, exit 2} -body {
    set t [tree t4 "compile error\n" [dict create caught [mutant "compile error\n" [bench_out 2 3]]]]
    run $t
} -result {2 {unmutated copy: no verdict (no failures/cases lines); tail of its log:
compile error}}

test lm-5 {an unmutated copy that fails on its own: no verdict, exit 2} -body {
    set bad [bench_out 1 3 {c1}]
    set t [tree t5 $bad [dict create caught [mutant $bad [bench_out 2 3]]]]
    run $t
} -result {2 {unmutated copy: failures = 1 (cases = 3; failing cases not listed: c1): no verdict}}

test lm-5b {an unmutated copy with failures but no failing case named: no verdict, exit 2} -body {
    set bad "failures = 1\ncases = 3\n"
    set t [tree t5b $bad [dict create caught [mutant $bad [bench_out 2 3]]]]
    run $t
} -result {2 {unmutated copy: failures = 1 (cases = 3; failing cases not listed: (none named)): no verdict}}

test lm-6 {a mutant whose bench prints one figure only and exits non-zero: no verdict, exit 2} -body {
    set t [tree t6 $ok [dict create \
        crash  [mutant $ok "failures = 0\nstopped\n" 1] \
        caught [mutant $ok [bench_out 2 3]]]]
    run $t crash caught
} -result {2 {unmutated copy: failures = 0, cases = 3
crash: no verdict (no failures/cases lines); tail of its log:
failures = 0
stopped
make: *** [Makefile:2: logic-bench] Error 1}}

test lm-7 {a patch that does not apply, a mutant with no patch: no verdict, exit 2} -body {
    set t [tree t7 $ok [dict create stale [mutant "other\n" $ok]]]
    set r1 [run $t stale]
    set r2 [run $t absent]
    list [lindex $r1 0] [lindex [split [lindex $r1 1] "\n"] 1] \
         [lindex $r2 0] [regsub -all {/\S*/} [lindex [split [lindex $r2 1] "\n"] 1] {.../}]
} -result {2 {stale: the patch does not apply: no verdict} 2 {absent: no patch .../logic_absent.patch}}

test lm-8 {the bench's listed cases: failing in the unmutated copy, left out of each verdict} -body {
    set ::listed "known_*:row_k"
    set base [bench_out 2 4 {known_a}]
    set t [tree t8 $base [dict create \
        caught [mutant $base [bench_out 3 4 {known_a c2}]] \
        more   [mutant $base [bench_out 5 4 {known_a known_b}]]]]
    set r [run $t]
    set ::listed ""
    set r
} -result {1 {unmutated copy: failures = 2, cases = 4 (listed misses failing: known_a)
caught: caught (failures = 3; failing cases: c2)
more: survived (failures = 5)}}

test lm-9 {a listed case that passes in the unmutated copy: its pending row no longer true, exit 1} -body {
    set ::listed "known_*:row_k"
    set t [tree t9 $ok [dict create caught [mutant $ok [bench_out 1 3 {c1}]]]]
    set r [run $t]
    set ::listed ""
    set r
} -result {1 {unmutated copy: failures = 0, cases = 3
  (listed case known_* passed: signoff/pending row_k is no longer true)
caught: caught (failures = 1; failing cases: c1)}}

test lm-10 {an unmutated copy that fails a case that is not listed beside a listed one: no verdict, exit 2} -body {
    set ::listed "known_*:row_k"
    set bad [bench_out 2 3 {known_a c1}]
    set t [tree t10 $bad [dict create caught [mutant $bad [bench_out 3 3 {known_a c1 c2}]]]]
    set r [run $t]
    set ::listed ""
    set r
} -result {2 {unmutated copy: failures = 2 (cases = 3; failing cases not listed: c1): no verdict}}

file delete -force $work
cleanupTests
