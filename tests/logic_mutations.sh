#!/bin/bash
# logic_mutations.sh: mutation runs of the logic bench (make logic-bench,
# tests/cases/logic_tb.sv). The project's own files are never changed: each
# run works in a scratch copy of what the bench builds from (Makefile, mk/,
# rtl/, tests/cases/).
#
#   bash tests/logic_mutations.sh          (from anywhere; scratch under $TMPDIR or /tmp)
#   bash tests/logic_mutations.sh NAME ... only the mutants named (each run still
#                                          runs the unmutated copy first)
#   make logic-mutations                   the same, every mutant
#
# Each mutant is a patch, tests/faults/logic_NAME.patch (its first lines say
# that it is a deliberate test bug, what it breaks and what is meant to catch
# it), applied with patch -p1 to a fresh copy. tests/faults/logic_rule_step_down.patch,
# the sign-off configuration's [[fault]] of the logic, is one of them.
#
# First the unmutated copy runs the bench, which must print "failures = N"
# and "cases = N" with no failing case but the bench's listed misses
# (LISTED_CASES below: cases that fail on the unmutated logic, each with its
# row of signoff/pending): a copy that fails elsewhere on its own would make
# every mutant look caught, so the script then stops (exit 2) with no
# verdict; a listed case that passes there is reported (its pending row is no
# longer true; exit 1). Then each mutant runs the bench and is reported, by
# its failing cases other than the listed ones, as
#   NAME: caught (failures = N; failing cases: CASES)
#   NAME: survived (failures = N)
#   NAME: survived, a listed miss (signoff/pending ROW)
# (so a mutant that only makes a listed case fail more is counted survived).
# A patch that does not apply, or a run that prints no "failures =" and
# "cases =" lines (a crash, a compile error), stops the script (exit 2): a run
# that gives no verdict is no verdict. Exits 1 when a mutant that is not a
# listed miss survived, or when a listed miss was caught (its pending row is
# then no longer true), 0 otherwise.
#
# Recorded on this machine: `bash tests/logic_mutations.sh` (make
# logic-mutations) on the tree of commit cd0b8a9, 9 minutes 1 s wall for the
# unmutated copy (failures = 0, cases = 98) and 13 mutants: every mutant
# caught but rule_skip_down, a listed miss; exit 0 (docs/design.md, The logic
# bench's mutation run, has each mutant's failing cases). On the tree of
# commit 9b302ff (make logic-mutations): the same lines, verdicts and failing
# cases as on the tree of 2959f75, 9 minutes 57 s wall and 594 s CPU (user,
# /usr/bin/time -v), one thread.
#
# On the tree of commit cdbe039 (the bench's saturation, CPC and start
# checks, two listed cases): unmutated copy failures = 7, cases = 113, all
# in the listed cases dither_ss_5p52 and xend_ss_552; 15 mutants, every one
# caught but rule_skip_down, the listed miss; cpc_high (CPC one too high in
# d_start) by the CPC check against the model in every lock case and the
# placement of place_ss_33 and place_ff_38, half_cell_start (the half-cell
# read dropped from a's and c's starts, register 12 kept) and
# half_cell_drop by the start checks of a and c; exit 0; 6 minutes 14 s
# wall and 369 s CPU (user, /usr/bin/time -v), one bench at a time, under
# a 1-minute load of 7 to 12. (A mutant's "failures =" counts the listed
# cases' failures too.)
#
# On the tree of commit a96d1ab (the measured tables; the cases chosen on
# the tables before chosen again on them; 14 listed cases): unmutated copy
# failures = 56, cases = 122, all in the listed cases; 15 mutants, every
# one caught but rule_skip_down, the listed miss; band6_lost by
# below_ff_2p83 alone, rule_step_down by the ramps ramp_tt_3p2 (ramp_tt_3p32 since),
# ramp_tt_4p48 and ramp_ss_4p0, both override walks, step_ff_4p0, both
# clamp cases and csteps_tt_4p0; exit 0; 7 minutes 6 s wall and 424 s CPU
# (422.5 user, 1.3 system, /usr/bin/time -v), one bench at a time, under a
# 1-minute load of 6.6 to 9.5. (On the same tree before below_ff_2p83,
# band6_lost survived: ff 2.8 GHz leaves its band unjudged.)
# On the tree of commit 3d975fe (calc_x's normalisation mended, tracking's
# rise sample; one listed case, ramp_ss_5p0): unmutated copy failures = 4,
# cases = 123; 15 mutants, every one caught but rule_skip_down, the listed
# miss (cpc_high by the CPC checks of every lock case, half_cell_start by
# the start checks, rule_step_down by ramp_tt_3p32, ramp_tt_4p48,
# ramp_ss_4p0, both override walks, step_ff_4p0, both clamp cases and
# csteps_tt_4p0); exit 0; 9 minutes 49 s wall and 582 s CPU (580.6 user,
# 1.6 system, /usr/bin/time), one bench at a time, beside other runs.
#
# On the tree of commit c8d05f5 (the landing phase lph, ten duty cases):
# unmutated copy failures = 4, cases = 133, ramp_ss_5p0 alone; 15 mutants,
# every one caught but rule_skip_down, the listed miss; exit 0; 11 minutes
# 39 s wall and 699 s CPU (/usr/bin/time -v), beside one other run.
#
# tests/logic_mutations.test checks the verdict lines and exit codes on
# stand-in trees (no simulation).
#
# Listed misses (mutant: the row of signoff/pending that says why it survives)
LISTED="rule_skip_down:logic_bench_rule_skip"
# The bench's listed misses (case, a shell pattern: the row of
# signoff/pending that says why it fails on the unmutated logic);
# LOGIC_MUTATIONS_LISTED_CASES, when set, stands in for the list (the
# script's tests, tests/logic_mutations.test)
LISTED_CASES=${LOGIC_MUTATIONS_LISTED_CASES-"ramp_ss_5p0:loquart:spec:logic_bench"}
set -u
src=$(cd "$(dirname "$0")/.." && pwd)
scratch=${TMPDIR:-/tmp}/loquart_logic_mutations_$$
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch"

copy_tree() {
    mkdir -p "$1/tests"
    cp -r "$src/Makefile" "$src/mk" "$src/rtl" "$1/" &&
    cp -r "$src/tests/cases" "$1/tests/"
}

# run_bench WHO DIR: runs the bench in DIR (its output in DIR/bench.log) and
# sets fails and cases from its last "failures = N" and "cases = N" lines;
# where either line is missing (a crash, a compile error) it prints WHO's
# no-verdict line and the tail of the log, and stops the script (exit 2)
run_bench() {
    local out
    out=$(cd "$2" && make -s logic-bench 2>&1)
    echo "$out" > "$2/bench.log"
    fails=$(echo "$out" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' | tail -1)
    cases=$(echo "$out" | sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' | tail -1)
    if [ -z "$fails" ] || [ -z "$cases" ]; then
        echo "$1: no verdict (no failures/cases lines); tail of its log:"
        tail -5 "$2/bench.log"
        exit 2
    fi
}

listed_row() {
    local e
    for e in $LISTED; do
        [ "${e%%:*}" = "$1" ] && { echo "${e#*:}"; return; }
    done
}

# failing DIR: the failing cases of DIR/bench.log, one a line
failing() {
    sed -n 's/^case \([^:]*\): FAIL.*/\1/p' "$1/bench.log"
}

# listed_case CASE: the pending row of a listed case of the bench, or nothing
listed_case() {
    local e
    for e in $LISTED_CASES; do
        # shellcheck disable=SC2254
        case "$1" in ${e%%:*}) echo "${e#*:}"; return ;; esac
    done
}

# unlisted DIR: the failing cases of DIR that are not listed, on one line
unlisted() {
    local c out=""
    for c in $(failing "$1"); do
        [ -n "$(listed_case "$c")" ] || out="$out $c"
    done
    echo "${out# }"
}

if [ $# -gt 0 ]; then
    names="$*"
else
    names=$(cd "$src/tests/faults" && ls logic_*.patch | sed 's/^logic_//; s/\.patch$//')
fi
[ -n "$names" ] || { echo "no mutants (tests/faults/logic_*.patch)"; exit 2; }

base="$scratch/base"
copy_tree "$base" || { echo "cannot copy the tree"; exit 2; }
run_bench "unmutated copy" "$base"
other=$(unlisted "$base")
# failures with no failing case named cannot be told listed
[ "$fails" != "0" ] && [ -z "$(failing "$base")" ] && other="(none named)"
if [ -n "$other" ]; then
    echo "unmutated copy: failures = $fails (cases = $cases; failing cases not listed: $other): no verdict"
    exit 2
fi
status=0
base_listed=$(failing "$base" | tr '\n' ' ' | sed 's/ $//')
if [ -n "$base_listed" ]; then
    echo "unmutated copy: failures = $fails, cases = $cases (listed misses failing: $base_listed)"
else
    echo "unmutated copy: failures = $fails, cases = $cases"
fi
for e in $LISTED_CASES; do
    hit=0
    for c in $(failing "$base"); do
        # shellcheck disable=SC2254
        case "$c" in ${e%%:*}) hit=1 ;; esac
    done
    if [ $hit -eq 0 ]; then
        echo "  (listed case ${e%%:*} passed: signoff/pending ${e#*:} is no longer true)"
        status=1
    fi
done

for n in $names; do
    p="$src/tests/faults/logic_$n.patch"
    [ -f "$p" ] || { echo "$n: no patch $p"; exit 2; }
    d="$scratch/$n"
    copy_tree "$d" || { echo "$n: cannot copy the tree"; exit 2; }
    if ! (cd "$d" && patch -s -p1 --no-backup-if-mismatch < "$p") > "$d/patch.log" 2>&1; then
        echo "$n: the patch does not apply: no verdict"
        cat "$d/patch.log"
        exit 2
    fi
    run_bench "$n" "$d"
    row=$(listed_row "$n")
    caught=$(unlisted "$d")
    if [ -n "$caught" ]; then
        echo "$n: caught (failures = $fails; failing cases: $caught)"
        if [ -n "$row" ]; then
            echo "  (listed miss caught: signoff/pending $row is no longer true)"
            status=1
        fi
    elif [ -n "$row" ]; then
        echo "$n: survived, a listed miss (signoff/pending $row)"
    else
        echo "$n: survived (failures = $fails)"
        status=1
    fi
    rm -rf "$d"
done
exit $status
