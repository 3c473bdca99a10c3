#!/bin/bash
# mutations.sh: mutation runs of the Tcl suite (tests/all.tcl). The project's
# own files are never changed: each run works in a scratch copy of what the
# suite reads (scripts/, tests/, model/ and rtl/: the measurement library and
# post scripts, the model bench's Tcl, and rtl/bitmap.tcl, which
# tests/model.test's generator tests source).
#
#   bash tests/mutations.sh          (from anywhere; scratch under $TMPDIR or /tmp)
#   bash tests/mutations.sh NAME ... only the mutants named (each run still
#                                    runs the unmutated copy first)
#
# First the unmutated copy runs the suite, which must end in
# "tcltest: N passed, 0 failed": a copy that fails on its own would make every
# mutant look caught, so the script then stops (exit 2) with no verdict.
# Then each mutant (one text replacement in one file of the copy, which must
# match) runs the suite and is reported as
#   NAME: caught (tcltest: N passed, M failed; failing: TESTS)
#   NAME: survived (tcltest: N passed, 0 failed)
# A mutant whose suite prints no "tcltest:" line, or whose pattern does not
# match, stops the script (exit 2): a run that gives no verdict is no
# verdict. Exits 1 when a mutant survived, 0 when every one was caught.
#
# Mutants (file: what changes; the tests meant to catch it)
#   meas.tcl (meas::loop_figures_unpark and what it calls)
#     power8          power over the last 8 cycles, not 16   unpark-18
#     tol2_call       lock tolerance 2 * lsb (in the call)   unpark-3
#     tol2_proc       lock tolerance 2 * lsb (in is_locked)  lock-2, lock-3, unpark-3
#     code_at_ts      codes sampled at the strobe's rise     unpark-17
#     median          is_locked about the median             lock-3
#     window12        a 12-cycle window                      unpark-6
#     start_edge      strobe edges before the first input    unpark-16
#                     rise counted as parked edges
#     settle_off      no check that the set path settled     unpark-6
#                     before the window
#     settle_lag0     the set path's lag of 5 rises dropped  settle-2, unpark-5
#     step_count      the strobe's coarse steps counted on   unpark-11, unpark-12
#                     f1 changes, not m1's
#   modelfig.tcl
#     late_start      edge_errors' windows start at the      edges-late, edges-late-seg
#                     input rise before the strobe's first
#                     rise (a strobe 20 periods late: 0)
#     late_bound      the strobe path's bound 3 periods      edges-late
#     empty_seg       a segment with no strobe edge adds     edges-empty
#                     no error
#     empty_parked    after a segment with no strobe edge    edges-empty
#                     its parked stretch is not counted
#     after_last      min_pulse_pct keeps pulses that start  pulse-5
#                     after the input's last rise
#     no_continue     edge_errors without continued windows  edges-5
#                     after the input's last rise
#     stopped_kept    continued windows counted after one    edges-5b
#                     held no edge
#     gate_clr        gate_segments without lor's clear      gate-seg-1, gate-seg-2
#
# Recorded on this machine. The modelfig.tcl mutants, in two parts run side
# by side on the tree of commit e5d8c7b (`bash tests/mutations.sh ...`; the
# unmutated copy gave tcltest 276 passed, 0 failed in each), failing tests in
# brackets: caught: late_start and late_bound (edges-late, edges-late-seg,
# gate-seg-2), empty_seg and empty_parked (edges-empty), after_last
# (pulse-5), no_continue (edges-late, gate-seg-2, grid-1), gate_clr
# (gate-seg-1, gate-seg-2), stopped_kept (edges-5b, added for it in commit
# 13d85e7). The meas.tcl mutants were retargeted from meas::loop_figures to
# meas::loop_figures_unpark when the former went (no bench ran it); each was
# applied in a scratch copy and run against tests/loop_unpark.test and
# tests/meas.test only (not through this script): power8 (unpark-18),
# tol2_call (unpark-3), tol2_proc (lock-2, lock-3, unpark-3), code_at_ts
# (unpark-17), median (lock-3), window12 (unpark-6, unpark-18), start_edge
# (unpark-16), settle_off (unpark-6), settle_lag0 (settle-2, unpark-5,
# unpark-6, unpark-17), step_count (unpark-5; it survived until unpark-5
# checked strobe_coarse_steps). Every mutant is caught.
set -u
src=$(cd "$(dirname "$0")/.." && pwd)
scratch=${TMPDIR:-/tmp}/loquart_mutations_$$
survived=""
trap 'rm -rf "$scratch"' EXIT

copy() {  # a fresh copy of what the suite reads, into $1
  rm -rf "$1"; mkdir -p "$1"
  cp -r "$src/scripts" "$src/tests" "$src/model" "$src/rtl" "$1"/
}
suite() {  # runs the suite in folder $1; prints its output
  (cd "$1" && tclsh tests/all.tcl 2>&1)
}

# the unmutated copy must pass
d=$scratch/unmutated
copy "$d"
out=$(suite "$d")
last=$(echo "$out" | grep '^tcltest: ' | tail -1)
if ! echo "$last" | grep -Eq '^tcltest: [0-9]+ passed, 0 failed$'; then
  echo "mutations.sh: the unmutated copy does not pass (${last:-no tcltest line}): no verdict"
  echo "$out" | grep -E '^==== .* FAILED$|printed no tcltest summary|exited with an error' | head -20
  exit 2
fi
echo "unmutated: $last"

only=" $* "
for n in "$@"; do
  grep -q "^mut $n " "$0" || { echo "mutations.sh: no mutant $n"; exit 2; }
done
mut() {  # name, file (under the root), old text, new text
  name=$1; file=$2; old=$3; new=$4
  if [ "$only" != "  " ] && [[ "$only" != *" $name "* ]]; then return; fi
  d=$scratch/$name
  copy "$d"
  if ! python3 - "$d/$file" "$old" "$new" <<'PY'
import sys
p, old, new = sys.argv[1:]
s = open(p).read()
n = s.count(old)
if n < 1:
    sys.exit(1)
open(p, 'w').write(s.replace(old, new))
PY
  then
    echo "mutations.sh: $name: its pattern is not in $file: no verdict"
    exit 2
  fi
  out=$(suite "$d")
  last=$(echo "$out" | grep '^tcltest: ' | tail -1)
  if [ -z "$last" ]; then
    echo "mutations.sh: $name: the suite printed no tcltest line: no verdict"
    exit 2
  fi
  failing=$(echo "$out" | grep -o '^==== [A-Za-z0-9_-]* FAILED' | awk '{print $2}' | sort -u | tr '\n' ' ')
  if echo "$last" | grep -Eq ', 0 failed$'; then
    survived="$survived $name"
    echo "$name: survived ($last)"
  else
    echo "$name: caught ($last; failing: ${failing:-a file with no tcltest summary})"
  fi
  rm -rf "$d"
}

M=scripts/meas.tcl
mut power8  $M 'set power [avg_power $t [dict get $w i_core] $vdd $wa $wb]' 'set power [avg_power $t [dict get $w i_core] $vdd {*}[last_cycles $in_r 8]]'
mut tol2_call $M '[is_locked $es $lsb]' '[is_locked $es [expr {2 * $lsb}]]'
mut tol2_proc $M 'if {abs($e - $mean) > $lsb} { return 0 }' 'if {abs($e - $mean) > 2 * $lsb} { return 0 }'
mut code_at_ts $M 'set sc [lmap p $pe {apply $code_at [lindex $p 1]}]' 'set sc [lmap p $pe {apply $code_at [lindex $p 0]}]'
mut median $M 'set mean [expr {[tcl::mathop::+ {*}$es] / double([llength $es])}]' 'set mean [median $es]'
mut window12 $M 'set ncyc 16' 'set ncyc 12'
mut start_edge $M 'if {$x >= $t_in0 && $x < $t_en} { incr parked }' 'if {$x < $t_en} { incr parked }'
mut settle_off $M 'if {$tin_s > $wa} {' 'if {0} {'
mut settle_lag0 $M 'return [expr {$last == 0 ? 0 : $last + 5}]' 'return [expr {$last == 0 ? 0 : $last}]'
mut step_count $M 'if {[lindex $a 0] != [lindex $b 0]} {' 'if {[lindex $a 1] != [lindex $b 1]} {'
F=model/modelfig.tcl
mut late_start $F 'set tin_u [blk_first_after $in_rises [expr {$u - 1e-18}]]' 'set tin_u [expr {$ts0 eq {} ? {} : [meas::latest_before $in_rises $ts0]}]'
mut late_bound $F 'proc mfig::edge_errors {in_rises st_rises st_falls segs tend {maxlat 2}} {' 'proc mfig::edge_errors {in_rises st_rises st_falls segs tend {maxlat 3}} {'
mut empty_seg $F 'if {$nin > 2} { incr errors [expr {2 * ($nin - 2)}] }' 'if {$nin > 2} { incr errors 0 }'
mut empty_parked $F '        set lastend $u
' '        set lastend $tend
'
mut after_last $F 'if {$ta > $tlast} continue' 'if {0} continue'
mut no_continue $F 'proc mfig::grid {in_rises tend {nv 3}} {' 'proc mfig::grid {in_rises tend {nv 0}} {'
mut stopped_kept $F 'if {$virt && [info exists stopped([lindex $g 3])]} continue' ''
mut gate_clr $F 'lappend out $t [expr {$en eq "1" && $clr ne "1" ? 1 : 0}]' 'lappend out $t [expr {$en eq "1" ? 1 : 0}]'

if [ -n "$survived" ]; then echo "mutations.sh: not caught:$survived"; exit 1; fi
echo "mutations.sh: every mutant caught"
