#!/bin/bash
# mutations.sh: mutation runs of the Tcl suite (tests/all.tcl). Each run
# copies scripts/ and tests/ into a scratch folder, changes one line of
# scripts/meas.tcl there, runs the suite, and prints the tests that failed:
# a mutation that no test fails is a gap in the suite. The project's own
# files are never changed.
#
#   bash tests/mutations.sh          (from anywhere; scratch under $TMPDIR or /tmp)
#
# Exits 1 when a mutation is not caught.
#
# Recorded (tests/all.tcl at the commit that added this script): every
# mutation below is caught.
#   power8          power over the last 8 cycles, not 16   loop-1, loop-power-sign
#   tol2_call       lock tolerance 2 * lsb (in the call)   loop-lock-tol
#   tol2_proc       lock tolerance 2 * lsb (in is_locked)  lock-2, lock-3, loop-lock-tol
#   code_at_ts      m1 sampled at the strobe's rise        loop-late-code
#   code_at_ts_all  m1 and f1 sampled at the strobe's rise loop-late-code
#   median          is_locked about the median             lock-3, loop-lock-mean, loop-lock-tol
#   window12        a 12-cycle window                      loop-1, loop-3, loop-lock-* and more
#   start_rise      a start-state rise before the first    loop-2d
#                   input edge kept
set -e
src=$(cd "$(dirname "$0")/.." && pwd)
scratch=${TMPDIR:-/tmp}/loquart_mutations_$$
survived=""
mut() {  # name, python replacement (old, new)
  name=$1; old=$2; new=$3
  d=$scratch/$name; rm -rf $d; mkdir -p $d; cp -r $src/scripts $src/tests $d/
  python3 - "$d/scripts/meas.tcl" "$old" "$new" <<'PY'
import sys
p,old,new=sys.argv[1:]
s=open(p).read()
n=s.count(old)
assert n>=1, "pattern not found: "+old
s=s.replace(old,new)
open(p,'w').write(s)
print("replaced",n)
PY
  out=$(cd $d && tclsh tests/all.tcl 2>&1 || true)
  if echo "$out" | tail -1 | grep -q ', 0 failed'; then survived="$survived $name"; fi
  echo "$name: $(echo "$out" | tail -1); failing: $(echo "$out" | grep -o '^==== [a-z0-9-]* FAILED' | awk '{print $2}' | sort -u | tr '\n' ' ')"
}
mut power8  'set power [avg_power $t [dict get $w i_core] $vdd $wa $wb]' 'set power [avg_power $t [dict get $w i_core] $vdd {*}[last_cycles $in_r 8]]'
mut tol2_call '[is_locked $es_last $lsb]' '[is_locked $es_last [expr {2 * $lsb}]]'
mut tol2_proc 'if {abs($e - $mean) > $lsb} { return 0 }' 'if {abs($e - $mean) > 2 * $lsb} { return 0 }'
mut code_at_ts 'lappend mb [sample_at $t [dict get $w $n] $tin]' 'lappend mb [sample_at $t [dict get $w $n] $ts]'
mut code_at_ts_all '[dict get $w $n] $tin]' '[dict get $w $n] $ts]'
mut median 'set mean [expr {[tcl::mathop::+ {*}$es] / double([llength $es])}]' 'set mean [median $es]'
mut window12 'set ncyc 16' 'set ncyc 12'
mut start_rise 'set st_r [lmap x $st_r {expr {$x >= $t_in0 ? $x : [continue]}}]
    set st_f [lmap x $st_f {expr {$x >= $t_in0 ? $x : [continue]}}]
    if {[llength $st_r] == 0} { error "meas::loop_figures: the strobe has no rising edge" }' 'set st_f [lmap x $st_f {expr {$x >= $t_in0 ? $x : [continue]}}]
    if {[llength $st_r] == 0} { error "meas::loop_figures: the strobe has no rising edge" }'
rm -rf "$scratch"
if [ -n "$survived" ]; then echo "mutations.sh: not caught:$survived"; exit 1; fi
echo "mutations.sh: every mutation caught"
