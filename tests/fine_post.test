# fine_post.test: tests of scripts/fine_post.tcl (the fine bench's cover
# ratio).
#
#   tclsh tests/fine_post.test     (or tclsh tests/all.tcl for every file)
#
# Known answers: every band and line covers its cell twice (range 2 tau)
# except the pairs that a test sets lower, so the least ratio and where it
# sits are known; a ratio read upside down (tau / range) or a range halved
# would give another answer. The least is given in both orders (first and
# last in the file, and which of two low pairs is lower). Missing or garbled
# input must fail and print no figure. The files are written by the tests
# into a temporary folder, removed at the end.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts fine_post.tcl]
set tclsh [info nameofexecutable]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $tmpbase fine_post_test_[pid]]
file delete -force $work
file mkdir $work
if {[info exists env(SIGNOFF_DIR)]} { unset env(SIGNOFF_DIR) }

# rows: the 16 lines `band line range tau` with range = 2 tau, tau = 10 + band,
# then the overrides {band line range tau ...} put in place of their pair
proc rows {args} {
    set over [dict create]
    foreach {b l r t} $args { dict set over $b,$l [list $r $t] }
    set out {}
    for {set b 0} {$b < 8} {incr b} {
        foreach l {1 2} {
            set t [expr {10 + $b}]
            set r [expr {2 * $t}]
            if {[dict exists $over $b,$l]} { lassign [dict get $over $b,$l] r t }
            lappend out "$b $l $r $t"
        }
    }
    return $out
}

# write_cover: writes the lines into NAME/fine_cover.txt under the work
# folder; returns the folder
proc write_cover {name lines} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set fh [open [file join $dir fine_cover.txt] w]
    puts $fh [join $lines "\n"]
    close $fh
    return $dir
}

# run_in: runs the script in folder dir; returns {rc stdout stderr}
proc run_in {dir} {
    global tclsh script work
    set old [pwd]
    cd $dir
    set outfile [file join $work stdout.txt]
    set errfile [file join $work stderr.txt]
    set rc [catch {exec $tclsh $script > $outfile 2> $errfile} msg opts]
    cd $old
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set fh [open $outfile r]; set out [string trimright [read $fh] "\n"]; close $fh
    set fh [open $errfile r]; set err [read $fh]; close $fh
    return [list $status $out $err]
}

# ---------------------------------------------------------------- known answers

test fine-1 {least ratio and where it sits: band 5 line 2, 18 / 20} -body {
    lassign [run_in [write_cover f1 [rows 5 2 18 20 2 1 19 20]]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = 0.9000\ncover_worst_band = 5\ncover_worst_line = 2"]

test fine-2 {the same lines in reverse order give the same answer} -body {
    lassign [run_in [write_cover f2 [lreverse [rows 5 2 18 20 2 1 19 20]]]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = 0.9000\ncover_worst_band = 5\ncover_worst_line = 2"]

test fine-3 {the other low pair made lower wins: band 2 line 1, 17 / 20} -body {
    lassign [run_in [write_cover f3 [rows 5 2 18 20 2 1 17 20]]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = 0.8500\ncover_worst_band = 2\ncover_worst_line = 1"]

test fine-4 {least in the very first and the very last line} -body {
    lassign [run_in [write_cover f4a [rows 0 1 12 16]]] rc1 out1 err1
    lassign [run_in [write_cover f4b [rows 7 2 12 16]]] rc2 out2 err2
    list $rc1 $out1 $rc2 $out2
} -result [list 0 "cover_ratio = 0.7500\ncover_worst_band = 0\ncover_worst_line = 1" \
               0 "cover_ratio = 0.7500\ncover_worst_band = 7\ncover_worst_line = 2"]

test fine-5 {a ratio above 1 everywhere: 1.25 at band 3 line 1 is the least} -body {
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        lappend lines "$b 1 [expr {$b == 3 ? 25 : 30}] 20" "$b 2 31.5 20"
    }
    lassign [run_in [write_cover f5 $lines]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = 1.2500\ncover_worst_band = 3\ncover_worst_line = 1"]

test fine-6 {a negative range is a figure: -3 / 15 gives -0.2} -body {
    lassign [run_in [write_cover f6 [rows 4 1 -3 15]]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = -0.2000\ncover_worst_band = 4\ncover_worst_line = 1"]

test fine-7 {blank lines and extra blanks are skipped} -body {
    set lines [linsert [rows 6 2 9 12] 3 "" "   "]
    lset lines 0 "  [lindex $lines 0]  "
    lassign [run_in [write_cover f7 $lines]] rc out err
    list $rc $out
} -result [list 0 "cover_ratio = 0.7500\ncover_worst_band = 6\ncover_worst_line = 2"]

test fine-8 {SIGNOFF_DIR names the folder to read} -body {
    set dir [write_cover f8 [rows 1 2 11 20]]
    set other [file join $work f8_other]
    file mkdir $other
    set env(SIGNOFF_DIR) $dir
    set r [run_in $other]
    unset env(SIGNOFF_DIR)
    lrange $r 0 1
} -result [list 0 "cover_ratio = 0.5500\ncover_worst_band = 1\ncover_worst_line = 2"]

# ---------------------------------------------------------------- bad input

test fine-bad-missing {no file fails with no figure} -body {
    set dir [file join $work fb_none]
    file mkdir $dir
    lassign [run_in $dir] rc out err
    list $rc $out [string match {*cannot read fine_cover.txt*} $err]
} -result {1 {} 1}

test fine-bad-empty {an empty file fails with no figure: it has no row} -body {
    lassign [run_in [write_cover fb_empty {}]] rc out err
    list $rc $out [string match {*fine_cover.txt has no row*} $err]
} -result {1 {} 1}

foreach {name edit pattern} {
    drop     {lrange $L 0 end-1}                         {*band 7 line 2 is missing*}
    dup      {lreplace $L end end "6 2 30 16"}           {*band 6 line 2 given twice*}
    fields   {lreplace $L 4 4 "2 1 24"}                  {*line 5: expected*}
    fields5  {lreplace $L 4 4 "2 1 24 12 0"}             {*line 5: expected*}
    band8    {lreplace $L 0 0 "8 1 20 10"}               {*band '8' is not one of 0..7*}
    bandneg  {lreplace $L 0 0 "-1 1 20 10"}              {*band '-1' is not one of 0..7*}
    line3    {lreplace $L 1 1 "0 3 20 10"}               {*line '3' is not 1 or 2*}
    rangenan {lreplace $L 2 2 "1 1 nan 11"}              {*range 'nan' is not a number*}
    rangetxt {lreplace $L 2 2 "1 1 2x2 11"}              {*range '2x2' is not a number*}
    tauzero  {lreplace $L 3 3 "1 2 22 0"}                {*tau '0' is not a positive number*}
    tauneg   {lreplace $L 3 3 "1 2 22 -11"}              {*tau '-11' is not a positive number*}
    tautxt   {lreplace $L 3 3 "1 2 22 eleven"}           {*tau 'eleven' is not a positive number*}
} {
    test fine-bad-$name "fine_post.tcl fails on $name input with no figure" -body {
        set L [rows]
        lassign [run_in [write_cover fb_$name [eval $edit]]] rc out err
        list $rc $out [string match $pattern $err]
    } -result {1 {} 1}
}

file delete -force $work
cleanupTests
