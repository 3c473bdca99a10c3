# modelfig.tcl: the behavioural model's figures from its runs (product code).
#
# Reads the value change dump that ngspice's eprvcd writes of the model's
# digital nodes and computes the rows' figures of the model bench: lock
# time, loss-of-reference flag time, parking, relock, shortest strobe pulse,
# extra or missing strobe edges, the below-range flag. Every proc lives in
# namespace mfig, works in seconds, and fails (Tcl error, message starting
# with its name) when an input is missing or malformed or the figure cannot
# be made: no proc returns a zero in place of a figure it could not make.
#
# Usage: source model/modelfig.tcl (it sources scripts/meas.tcl).

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. scripts meas.tcl]

namespace eval mfig {}

# read_vcd: a value change dump of 1-bit signals. Returns a dict with key
# tend (the last time stamp, s) and, per signal name, its changes as a flat
# list {time value time value ...} (value 0, 1 or x; the first pair is the
# initial value from $dumpvars at time 0). Scalar changes only ("0!", "1#",
# "x$"). Fails on a missing file, no $enddefinitions, a change of an
# unknown identifier, a line it cannot read or a time that goes back.
proc mfig::read_vcd {path} {
    if {[catch {open $path r} fh]} { error "mfig::read_vcd: cannot read $path" }
    set ids {}
    set names {}
    set scale 1e-15
    set defs 1
    set t 0.0
    set lineno 0
    set ch {}
    set tend 0.0
    set body 0
    while {[gets $fh line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {$defs} {
            if {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> id name]} {
                dict set ids $id $name
                dict set ch $name {}
                lappend names $name
            } elseif {[regexp {^\$timescale\s+1\s+(fs|ps|ns)\s+\$end$} $line -> u]} {
                set scale [dict get {fs 1e-15 ps 1e-12 ns 1e-9} $u]
            } elseif {[string match {$enddefinitions*} $line]} {
                set defs 0
            }
            continue
        }
        if {$line in {$dumpvars $end}} continue
        if {[regexp {^#([0-9]+)$} $line -> stamp]} {
            set tn [expr {$stamp * $scale}]
            if {$tn < $t} { close $fh; error "mfig::read_vcd: $path line $lineno: time goes back" }
            set t $tn
            set tend $t
            continue
        }
        if {[regexp {^([01xXzZ])(\S+)$} $line -> v id]} {
            if {![dict exists $ids $id]} { close $fh; error "mfig::read_vcd: $path line $lineno: unknown identifier '$id'" }
            set v [string tolower $v]
            if {$v eq "z"} { set v x }
            dict lappend ch [dict get $ids $id] $t $v
            continue
        }
        close $fh
        error "mfig::read_vcd: $path line $lineno: cannot read '$line'"
    }
    close $fh
    if {$defs} { error "mfig::read_vcd: $path has no \$enddefinitions" }
    if {![llength $names]} { error "mfig::read_vcd: $path declares no 1-bit signal" }
    dict set ch tend $tend
    return $ch
}

# changes: the change list of signal name in dump v. Fails on an unknown name.
proc mfig::changes {v name} {
    if {![dict exists $v $name]} { error "mfig::changes: no signal '$name' in the dump" }
    return [dict get $v $name]
}

# edges: the times at which signal name goes from 0 to 1 (dir rise) or from
# 1 to 0 (dir fall). A change to or from x is no edge.
proc mfig::edges {v name dir} {
    set out {}
    set prev {}
    foreach {t x} [changes $v $name] {
        if {$dir eq "rise" && $prev eq "0" && $x eq "1"} { lappend out $t }
        if {$dir eq "fall" && $prev eq "1" && $x eq "0"} { lappend out $t }
        set prev $x
    }
    return $out
}

# value_at: the value (0, 1 or x) of signal name at time t (the last change
# at or before t).
proc mfig::value_at {v name t} {
    set val x
    foreach {tc x} [changes $v $name] {
        if {$tc <= $t} { set val $x } else { break }
    }
    return $val
}

# count_in: how many values of list xs lie in [a, b) (open at b).
proc mfig::count_in {xs a b} {
    set n 0
    foreach x $xs { if {$x >= $a && $x < $b} { incr n } }
    return $n
}

# lock_cycles: forwarded cycles from reference valid to lock. in_rises are
# the input's rising edges, tref the reference-valid time (the first edge
# counted), lock_rises and lock_falls the locked flag's edges, tend the
# run's end. The lock time is the last rise of the flag after tref that no
# fall follows before tend (a flag that drops again has not locked yet):
#   tlock = max{r in lock_rises : r >= tref, no fall in (r, tend]}
#   cycles = #{input rises tin : tref <= tin < tlock}
# Fails when the flag never rises after tref or falls after its last rise.
proc mfig::lock_cycles {in_rises tref lock_rises lock_falls tend} {
    set tl {}
    foreach r $lock_rises { if {$r >= $tref} { set tl $r } }
    if {$tl eq {}} { error "mfig::lock_cycles: the locked flag never rises after [format %.3f [expr {$tref*1e9}]] ns" }
    foreach f $lock_falls {
        if {$f > $tl && $f <= $tend} { error "mfig::lock_cycles: the locked flag falls again after its last rise" }
    }
    return [count_in $in_rises $tref $tl]
}

# lor_hk_cycles: housekeeping cycles from the last input edge to the
# loss-of-reference flag: the rising clk_hk edges after the last input edge
# tlast up to and including the flag's rise (the flag leaves a flop on one
# of them):
#   n = #{hk rises h : tlast < h <= tflag},  tflag = first flag rise after tlast
# Fails when the flag does not rise after tlast.
proc mfig::lor_hk_cycles {tlast hk_rises lor_rises} {
    set tf {}
    foreach r $lor_rises { if {$r > $tlast} { set tf $r; break } }
    if {$tf eq {}} { error "mfig::lor_hk_cycles: the flag does not rise after the last input edge" }
    set n 0
    foreach h $hk_rises { if {$h > $tlast && $h <= $tf} { incr n } }
    return $n
}

# parked_low: 1 when the strobe is parked low from the flag on with no runt
# on the way, else 0. st_rises and st_falls are the strobe's edges, tflag
# the flag's rise, tback the time the reference returns (or the run's end),
# tstop the last input edge, T the input period, frac the runt threshold
# (a pulse under frac * T is a runt; the Loquart specification's runts row
# gives 45% of a period):
#   parked   = the strobe is low at tflag and has no edge in [tflag, tback)
#   no runt  = every complete high strobe pulse that ends in
#              [tstop - 2T, tflag] lasts at least frac * T
#   parked_low = parked AND no runt
# A strobe that had no pulse at all before the stop is parked too.
proc mfig::parked_low {st_rises st_falls tflag tback tstop T frac} {
    if {$T <= 0} { error "mfig::parked_low: period $T is not positive" }
    if {$tback <= $tflag} { error "mfig::parked_low: the reference returns before the flag" }
    set high [expr {[meas::latest_before $st_rises $tflag] ne {} &&
                    ([meas::latest_before $st_falls $tflag] eq {} ||
                     [meas::latest_before $st_falls $tflag] < [meas::latest_before $st_rises $tflag])}]
    if {$high} { return 0 }
    if {[count_in $st_rises $tflag $tback] || [count_in $st_falls $tflag $tback]} { return 0 }
    foreach r $st_rises {
        set f [blk_first_after $st_falls $r]
        if {$f eq {}} continue
        if {$f >= $tstop - 2.0 * $T && $f <= $tflag && $f - $r < $frac * $T} { return 0 }
    }
    return 1
}

proc mfig::blk_first_after {xs t0} {
    foreach x $xs { if {$x > $t0} { return $x } }
    return {}
}

# segments: the intervals in which the strobe is enabled, from the
# strobe_en signal's changes: each [u, p) starts where strobe_en becomes 1
# (or at its first 1) and ends where it becomes 0 (or at tend).
proc mfig::segments {en_changes tend} {
    set segs {}
    set u {}
    foreach {t x} $en_changes {
        if {$x eq "1" && $u eq {}} { set u $t }
        if {$x ne "1" && $u ne {}} { lappend segs [list $u $t]; set u {} }
    }
    if {$u ne {}} { lappend segs [list $u $tend] }
    return $segs
}

# gate_segments: the intervals in which the model's park gate is enabled by
# design: strobe_en is 1 and the gate's clear is not 1 (model/gen_beh.tcl:
# the park gate's flop takes strobe_en at the latch's fall and is cleared at
# once while the logic's lor stands, so after a loss of reference the pin
# stays parked until lor falls, though strobe_en returns before). From the
# change lists of both (flat {time value ...}, as changes gives them), each
# [u, p) starts where en = 1 and clr != 1 begins to hold and ends where it
# stops (or at tend):
#   enabled(t) = (en(t) = 1) and (clr(t) != 1)
proc mfig::gate_segments {en_changes clr_changes tend} {
    set ev {}
    foreach {t x} $en_changes { lappend ev [list $t en $x] }
    foreach {t x} $clr_changes { lappend ev [list $t clr $x] }
    set ev [lsort -real -index 0 $ev]
    set en 0; set clr 0
    set out {}
    set i 0
    set n [llength $ev]
    while {$i < $n} {
        # every change at the same time first, then the state
        set t [lindex $ev $i 0]
        while {$i < $n && [lindex $ev $i 0] == $t} {
            lassign [lindex $ev $i] - k x
            set $k $x
            incr i
        }
        lappend out $t [expr {$en eq "1" && $clr ne "1" ? 1 : 0}]
    }
    return [segments $out $tend]
}

# local_period: the input period in effect at time t. With k the index of
# the latest input rise at or before t (0 when there is none) and
# I(j) = rise(j) - rise(j-1) the intervals (j = 1 .. n-1), the period is
# the median of those of I(k-1), I(k), I(k+1) that exist, the smaller of
# two when only two exist:
#   T = median{I(k-1), I(k), I(k+1)}
# so that a gap in which the input stopped, or the interval of a frequency
# step, is never the period of a pulse next to it. Fails with fewer than 2
# rises.
proc mfig::local_period {in_rises t} {
    set n [llength $in_rises]
    if {$n < 2} { error "mfig::local_period: [llength $in_rises] input rises, 2 needed" }
    set k 0
    while {$k < $n - 1 && [lindex $in_rises [expr {$k + 1}]] <= $t} { incr k }
    set iv {}
    foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
        if {$j >= 1 && $j <= $n - 1} {
            lappend iv [expr {[lindex $in_rises $j] - [lindex $in_rises [expr {$j - 1}]]}]
        }
    }
    set iv [lsort -real $iv]
    if {[llength $iv] == 3} { return [lindex $iv 1] }
    return [lindex $iv 0]
}

# grid: the input rises as window anchors, each {tin Tk virtual first}:
# Tk = local_period at tin; after the last rise of a run of rises (the run
# ends where the next interval is more than twice the last, a stop of the
# input, or at the end of the input) the grid goes on with NV = 3 virtual
# anchors at that run's last interval, each at least half an interval before
# the next real rise and before tend, so that pulses still on their way
# through the strobe's path (which is longer than a period) have their
# windows. first is the first virtual anchor of its run (for a real one,
# itself).
proc mfig::grid {in_rises tend {nv 3}} {
    set out {}
    set n [llength $in_rises]
    for {set k 0} {$k < $n} {incr k} {
        set tin [lindex $in_rises $k]
        set Tk [local_period $in_rises $tin]
        lappend out [list $tin $Tk 0 $tin]
        set next [expr {$k + 1 < $n ? [lindex $in_rises [expr {$k + 1}]] : {}}]
        set prevT [expr {$k > 0 ? $tin - [lindex $in_rises [expr {$k - 1}]] : $Tk}]
        if {$next eq {} || $next - $tin > 2.0 * $prevT} {
            set first [expr {$tin + $prevT}]
            for {set j 1} {$j <= $nv} {incr j} {
                set tv [expr {$tin + $j * $prevT}]
                if {$tv > $tend || ($next ne {} && $tv > $next - $prevT / 2.0)} break
                lappend out [list $tv $prevT 1 $first]
            }
        }
    }
    return $out
}

# edge_errors: extra or missing strobe edges over a run whose strobe is
# parked by design at times. segs are the enabled intervals (segments).
# In each segment [u, p) the windows start at the segment's first input
# rise tin_u (the first at or after u), as the loop's count
# (meas::edge_errors) starts at the run's first input rise: every input
# rise from tin_u on must bring its pulse, after the strobe path's delay,
# which is bounded. The strobe's first rise at or after u, ts0, gives the
# offset
#   d = ts0 - tin(j),  j the first input rise from tin_u on with
#                      ts0 - tin(j) <= maxlat * T(j)   (maxlat = 2)
# so that a first rise within the bound lies in tin_u's own window (j is
# tin_u), and one that comes later leaves the windows of the rises before
# tin(j) empty, two errors each (a strobe 20 periods late is 40 errors, not
# none). The bound: the latch runs while the pin is parked and the park
# gate opens at the latch's first fall after u, so the first pulse passes
# within about one period of u, whatever the strobe path's length; 2 leaves
# a period of margin. Each input rise tin >= tin_u opens the window
#   W = [tin + d - Tk/4, tin + d + 3 Tk/4),   Tk = local_period at tin,
# which must hold one strobe rise and one strobe fall (edges at or after
# ts0); d follows the strobe (after a window with exactly one rise, d is
# that rise's offset from its tin), so that a phase that moves slowly, as in
# tracking, is no error. Windows are counted while they start before
# p + Tk and end at or before tend; the window in which p falls and the one
# after it may each hold one rise and one fall, or none (the park gate takes
# strobe_en at the latch's falling edge, so one more whole pulse may pass),
# and the first of them that holds none ends the segment's windows; on the
# input's rises and, after the last rise of a run of the input (a stop, or
# the run's end), on up to 3 continued anchors (grid) until one holds no
# edge: the strobe's path is longer than a period, so its last pulses leave
# after the input's last rise. Edges after the last counted window of a
# segment and before the next segment's first rise (or tend) are errors
# too: every rise, and every fall but the one that ends a pulse the strobe
# was in at the last window's end. A segment whose strobe never rises while
# it is enabled adds two errors for each input rise in it but the first two
# (the strobe path's bound; a segment of two input periods or less is taken
# as a glitch of the enable), and its edges from u to the next segment's
# first rise count as above.
#   errors = sum over windows of |rises - 1| + |falls - 1|  +  the edges between segments
# Fails when the input has fewer than 2 rises or the strobe rises in a
# segment before any input rise.
proc mfig::edge_errors {in_rises st_rises st_falls segs tend {maxlat 2}} {
    if {[llength $in_rises] < 2} { error "mfig::edge_errors: the input has [llength $in_rises] rises" }
    set errors 0
    set nseg [llength $segs]
    for {set s 0} {$s < $nseg} {incr s} {
        lassign [lindex $segs $s] u p
        set nextu [expr {$s + 1 < $nseg ? [lindex $segs [expr {$s + 1}] 0] : $tend}]
        set ts0 [blk_first_after $st_rises [expr {$u - 1e-18}]]
        set tin_u [blk_first_after $in_rises [expr {$u - 1e-18}]]
        set lastend $u
        if {$ts0 eq {} || $ts0 >= $p || $tin_u eq {} || $tin_u >= $p} {
            # no strobe rise (or no input rise) in an enabled segment: each
            # window it should have held misses two edges, but the first two
            # (the strobe path's bound; a segment shorter than two input
            # periods is taken as a glitch of the enable and not counted)
            set nin [count_in $in_rises $u $p]
            if {$nin > 2} { incr errors [expr {2 * ($nin - 2)}] }
        } else {
            if {[meas::latest_before $in_rises $ts0] eq {}} { error "mfig::edge_errors: no input rise before the strobe's rise at $ts0" }
            # the offset, from the first input rise from tin_u on that the
            # strobe path's bound allows for ts0
            set d {}
            foreach tin $in_rises {
                if {$tin < $tin_u} continue
                if {$ts0 - $tin <= $maxlat * [local_period $in_rises $tin]} { set d [expr {$ts0 - $tin}]; break }
            }
            set lastend $ts0
            foreach g [grid $in_rises $tend] {
                lassign $g tin Tk virt
                if {$tin < $tin_u} continue
                set a [expr {$tin + $d - $Tk / 4.0}]
                set b [expr {$a + $Tk}]
                if {$a >= $p + $Tk || $b > $tend} break
                set rs {}
                foreach x $st_rises { if {$x >= $ts0 && $x >= $a && $x < $b} { lappend rs $x } }
                set nf 0
                foreach x $st_falls { if {$x >= $ts0 && $x >= $a && $x < $b} { incr nf } }
                # a continued window that holds no edge: the strobe's path has
                # emptied after the input's last rise
                if {$virt && [info exists stopped([lindex $g 3])]} continue
                if {$virt && ![llength $rs] && !$nf} { set stopped([lindex $g 3]) 1; continue }
                set e [expr {abs([llength $rs] - 1) + abs($nf - 1)}]
                if {$b > $p} {
                    # the window in which the park comes, and the one after it:
                    # the park gate takes strobe_en at the latch's falling edge,
                    # so each may hold its whole pulse (one rise and one fall) or
                    # none; the first that holds none ends the segment's windows
                    incr errors [expr {min($e, [llength $rs] + $nf)}]
                    set lastend $b
                    if {![llength $rs] && !$nf} break
                    continue
                }
                incr errors $e
                if {[llength $rs] == 1} { set d [expr {[lindex $rs 0] - $tin}] }
                set lastend $b
            }
            array unset stopped
        }
        # edges between this segment's last counted window and the next one's start
        set stopat $nextu
        if {$s + 1 < $nseg} {
            set nts [blk_first_after $st_rises [expr {$nextu - 1e-18}]]
            set stopat [expr {$nts eq {} ? $tend : $nts}]
        }
        set nr 0
        foreach x $st_rises { if {$x >= $lastend && $x < $stopat} { incr nr } }
        set nf 0
        foreach x $st_falls { if {$x >= $lastend && $x < $stopat} { incr nf } }
        # the one fall allowed: the end of a pulse the strobe was in at lastend
        set lr [meas::latest_before $st_rises $lastend]
        set lf [meas::latest_before $st_falls $lastend]
        set high [expr {$lr ne {} && ($lf eq {} || $lf < $lr)}]
        incr errors [expr {$nr + max(0, $nf - $high)}]
    }
    return $errors
}

# min_pulse_pct: the shortest strobe pulse as a share of the input period:
# each complete high pulse (rise to next fall) and low pulse (fall to next
# rise) after the strobe's first rise, in percent of the local input period
# at its start,
#   pct = 100 * width / local_period(start)
# leaving out the low pulses that a park holds (those that hold a time
# when strobe_en is 0) and the pulses that start after the last input rise
# (the reference has stopped). Fails when no pulse is left.
proc mfig::min_pulse_pct {in_rises st_rises st_falls en_changes} {
    set edges {}
    foreach r $st_rises { lappend edges [list $r rise] }
    foreach f $st_falls { lappend edges [list $f fall] }
    set edges [lsort -real -index 0 $edges]
    set off {}
    set t0 {}
    foreach {t x} $en_changes {
        if {$x ne "1" && $t0 eq {}} { set t0 $t }
        if {$x eq "1" && $t0 ne {}} { lappend off [list $t0 $t]; set t0 {} }
    }
    if {$t0 ne {}} { lappend off [list $t0 1e9] }
    set least {}
    set tlast [lindex $in_rises end]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lassign $a ta ka
        lassign $b tb kb
        if {$ka eq $kb} { error "mfig::min_pulse_pct: two strobe ${ka}s in a row at $ta and $tb" }
        if {$ta > $tlast} continue
        if {$ka eq "fall"} {
            set parked 0
            foreach o $off {
                lassign $o oa ob
                if {$oa < $tb && $ob > $ta} { set parked 1 }
            }
            if {$parked} continue
        }
        set pct [expr {100.0 * ($tb - $ta) / [local_period $in_rises $ta]}]
        if {$least eq {} || $pct < $least} { set least $pct }
    }
    if {$least eq {}} { error "mfig::min_pulse_pct: the strobe has no complete pulse" }
    return $least
}

# worst: the largest of a list of numbers (the worst of a figure whose row
# has a max). Fails on an empty list or a value that is not a number.
proc mfig::worst {values} {
    if {![llength $values]} { error "mfig::worst: no values" }
    foreach x $values { if {![string is double -strict $x]} { error "mfig::worst: '$x' is not a number" } }
    return [tcl::mathfunc::max {*}$values]
}

# least: the smallest of a list of numbers (the worst of a figure whose row
# has a min). Fails on an empty list or a value that is not a number.
proc mfig::least {values} {
    if {![llength $values]} { error "mfig::least: no values" }
    foreach x $values { if {![string is double -strict $x]} { error "mfig::least: '$x' is not a number" } }
    return [tcl::mathfunc::min {*}$values]
}

# ---------------------------------------------------------------- agree bench

# code_per_cycle: the period path's code in fine codes at each input rise,
#   A(k) = gray_to_bin(m2 at tin(k)) * cpc + f2 at tin(k),
# from value_of, a command prefix that returns a named bit's level (0 or 1)
# at a time, for the bits m2_0..m2_3 (Gray) and f2_0..f2_3. Fails when a bit
# is unknown (x) or cpc is not a positive integer.
proc mfig::code_per_cycle {value_of in_rises cpc} {
    if {![string is integer -strict $cpc] || $cpc < 1} { error "mfig::code_per_cycle: CPC '$cpc' is not a positive integer" }
    if {[llength $in_rises] == 0} { error "mfig::code_per_cycle: no input rises" }
    set out {}
    foreach tin $in_rises {
        set g 0; set f 0
        foreach k {0 1 2 3} {
            set xm [{*}$value_of m2_$k $tin]
            set xf [{*}$value_of f2_$k $tin]
            if {$xm ni {0 1} || $xf ni {0 1}} { error "mfig::code_per_cycle: a code bit is unknown at [format %.4g $tin] s" }
            incr g [expr {$xm << $k}]
            incr f [expr {$xf << $k}]
        }
        lappend out [expr {[meas::gray_to_bin $g] * $cpc + $f}]
    }
    return $out
}

# turns: the turns of a code trajectory a (one code an input cycle, cycle
# 0 first). A run of equal codes is a level; the change into a level is
# up (+1) or down (-1); a turn is the first cycle of a level whose change
# has the other sign than the change into the level before it:
#   sense +1, a top:    a(k) < a(k - 1) after a rise into the level a(k - 1)
#   sense -1, a bottom: a(k) > a(k - 1) after a fall into the level a(k - 1)
# A level that the trajectory starts on has no change into it, so no turn
# lies at its end. Returns a list of {k sense}, k the first cycle after the
# extreme. Fails on an empty list or a value that is not an integer.
proc mfig::turns {a} {
    if {![llength $a]} { error "mfig::turns: no codes" }
    foreach x $a { if {![string is integer -strict $x]} { error "mfig::turns: '$x' is not an integer code" } }
    set out {}
    set last 0
    for {set k 1} {$k < [llength $a]} {incr k} {
        set d [expr {[lindex $a $k] - [lindex $a [expr {$k - 1}]]}]
        if {$d == 0} continue
        set sg [expr {$d > 0 ? 1 : -1}]
        if {$last != 0 && $sg != $last} { lappend out [list $k $last] }
        set last $sg
    }
    return $out
}

# first_turn: the first turn of sense dir (+1: a top, -1: a bottom) in
# trajectory a (mfig::turns), its cycle k. Fails when dir is not +1 or -1,
# when a has no such turn ("no turn in the window"), or on a's own faults.
proc mfig::first_turn {a dir} {
    if {$dir ni {1 -1}} { error "mfig::first_turn: direction '$dir' is not +1 or -1" }
    set ts [turns $a]
    set i [lsearch -index 1 -exact $ts $dir]
    if {$i < 0} { error "mfig::first_turn: no turn of sense $dir in the window of [llength $a] cycles" }
    return [lindex $ts $i 0]
}

# turn_window: in the period path's trajectory a from a period step whose
# response moves the code in direction dir (+1 for a longer period: the
# code in fine codes rises), the turn at the new level (the first turn of
# sense dir, k_turn: after a rise, the top; turns of the other sense before
# it, the old level's limit cycle whose leg the step met, are passed over)
# and the n-th turn after it (k_end; n = 0: k_end = k_turn; n = 2: a bottom
# and the next top, one whole limit cycle closed). Returns {k_turn k_end}.
# Fails as mfig::first_turn does (no turn of sense dir in the window, a
# wrong dir, a garbled trajectory), when n is not an integer of at least
# 0, and when the n turns after the turn do not lie in a.
proc mfig::turn_window {a dir n} {
    if {![string is integer -strict $n] || $n < 0} { error "mfig::turn_window: '$n' turns is not an integer of at least 0" }
    set k_turn [first_turn $a $dir]
    set ts [turns $a]
    set i [lsearch -index 0 -exact $ts $k_turn]
    set rest [lrange $ts [expr {$i + 1}] end]
    if {$n == 0} { return [list $k_turn $k_turn] }
    # turns alternate in sense
    if {[llength $rest] < $n} { error "mfig::turn_window: the turn at cycle $k_turn has [llength $rest] of $n turns after it in the window of [llength $a] cycles" }
    return [list $k_turn [lindex $rest [expr {$n - 1}] 0]]
}

# limit_cycle: the turn at the new level and one whole limit cycle after it
# (mfig::turn_window with n = 2). Fails as turn_window does.
proc mfig::limit_cycle {a dir} {
    if {[catch {turn_window $a $dir 2} r]} {
        if {[string match {*turns after it*} $r]} { error "mfig::limit_cycle: no whole limit cycle after the turn: $r" }
        error $r
    }
    return $r
}

# limit_cycle_p2p: the period path's limit cycle in lock, peak to peak in
# fine codes, from its codes at each input rise of a window (m2s: m2,
# binary; f2s: f2), with CPC read from the window's own coarse steps (a
# tracking step moves the delay by one fine code, so a change of m2 between
# rises k-1 and k is a carry):
#   m2 up by 1:    CPC = 1 + f2(k-1) - f2(k)   (f2 15 to 16 - CPC)
#   m2 down by 1:  CPC = 1 + f2(k) - f2(k-1)   (f2 0 to CPC - 1)
#   A(k) = m2(k) CPC + f2(k)   (m2 constant over the window: A = f2 + const)
#   p2p  = max_k A(k) - min_k A(k)
# Returns {p2p turns}: turns the direction changes of A in the window
# (mfig::turns), so that a limit cycle spans about 2 n / turns of the
# window's n codes. Fails on lists of unequal length or under 2 cycles, a
# code that is not an integer 0..15 (an unknown '?' among them), a change of
# m2 by more than one, a carry that gives no CPC in 1..16, and carries that
# disagree on CPC.
proc mfig::limit_cycle_p2p {m2s f2s} {
    if {[llength $m2s] != [llength $f2s]} { error "mfig::limit_cycle_p2p: [llength $m2s] m2 codes against [llength $f2s] f2 codes" }
    if {[llength $m2s] < 2} { error "mfig::limit_cycle_p2p: a window of [llength $m2s] cycles" }
    foreach x [concat $m2s $f2s] {
        if {![string is integer -strict $x] || $x < 0 || $x > 15} { error "mfig::limit_cycle_p2p: '$x' is not a code 0..15" }
    }
    set cpc {}
    for {set k 1} {$k < [llength $m2s]} {incr k} {
        set dm [expr {[lindex $m2s $k] - [lindex $m2s [expr {$k - 1}]]}]
        if {$dm == 0} continue
        set f0 [lindex $f2s [expr {$k - 1}]]
        set f1 [lindex $f2s $k]
        if {$dm == 1} { set c [expr {1 + $f0 - $f1}]
        } elseif {$dm == -1} { set c [expr {1 + $f1 - $f0}]
        } else { error "mfig::limit_cycle_p2p: m2 moves by $dm at cycle $k" }
        if {$c < 1 || $c > 16} { error "mfig::limit_cycle_p2p: the carry at cycle $k (f2 $f0 to $f1) gives CPC $c" }
        if {$cpc ne {} && $c != $cpc} { error "mfig::limit_cycle_p2p: the carries give CPC $cpc and $c" }
        set cpc $c
    }
    if {$cpc eq {}} { set cpc 0 }
    set a [lmap m $m2s f $f2s {expr {$m * $cpc + $f}}]
    set p2p [expr {[tcl::mathfunc::max {*}$a] - [tcl::mathfunc::min {*}$a]}]
    return [list $p2p [llength [turns $a]]]
}

# trajectory_err_pct: the largest difference of two code trajectories taken
# at the same input cycles, as a share of the second's excursion:
#   err = 100 * max_k |a_model(k) - a_tran(k)| / (max_k a_tran(k) - min_k a_tran(k))
# Fails on lists of unequal length, an empty list, a value that is not a
# number, or a transistor trajectory that does not move (no excursion).
proc mfig::trajectory_err_pct {a_model a_tran} {
    if {[llength $a_model] != [llength $a_tran]} { error "mfig::trajectory_err_pct: [llength $a_model] model codes against [llength $a_tran] transistor codes" }
    if {[llength $a_tran] == 0} { error "mfig::trajectory_err_pct: no codes" }
    foreach x [concat $a_model $a_tran] { if {![string is double -strict $x]} { error "mfig::trajectory_err_pct: '$x' is not a number" } }
    set dmax 0.0
    foreach m $a_model t $a_tran { set dmax [expr {max($dmax, abs($m - $t))}] }
    set ex [expr {[tcl::mathfunc::max {*}$a_tran] - [tcl::mathfunc::min {*}$a_tran]}]
    if {$ex <= 0} { error "mfig::trajectory_err_pct: the transistor loop's code does not move (no excursion)" }
    return [expr {100.0 * $dmax / $ex}]
}

# settled_placement: the strobe's delay after the input rise, its mean over
# the last n input cycles that have a following rise:
#   P = mean_k (ts(k) - tin(k)), ts(k) the first strobe rise in [tin(k), tin(k+1))
# Fails with fewer than n + 1 input rises or when one of those cycles has no
# strobe rise.
proc mfig::settled_placement {in_rises st_rises n} {
    set nr [llength $in_rises]
    if {$n < 1 || $nr < $n + 1} { error "mfig::settled_placement: $nr input rises, need [expr {$n + 1}]" }
    set sum 0.0
    for {set k [expr {$nr - $n - 1}]} {$k < $nr - 1} {incr k} {
        set tin [lindex $in_rises $k]
        set tnext [lindex $in_rises [expr {$k + 1}]]
        set ts [blk_first_after $st_rises [expr {$tin - 1e-18}]]
        if {$ts eq {} || $ts >= $tnext} { error "mfig::settled_placement: no strobe rise in the input cycle at [format %.4g $tin] s" }
        set sum [expr {$sum + $ts - $tin}]
    }
    return [expr {$sum / $n}]
}

# placement_err_pct: the difference of two settled placements as a share of
# the second (the transistor loop's):
#   err = 100 * |p_model - p_tran| / p_tran
# Fails when p_tran is not positive.
proc mfig::placement_err_pct {p_model p_tran} {
    foreach x [list $p_model $p_tran] { if {![string is double -strict $x]} { error "mfig::placement_err_pct: '$x' is not a number" } }
    if {$p_tran <= 0} { error "mfig::placement_err_pct: the transistor placement $p_tran is not positive" }
    return [expr {100.0 * abs($p_model - $p_tran) / $p_tran}]
}

# set_step: one step of a path's codes as the logic takes it (rtl/
# sequencer.sv, step_code; the loop bench's step run, lstate::step_start): up, f + 1, or at f = 15 a coarse step
# (m + 1, 16 - CPC); down, f - 1, or at f = 0 (m - 1, CPC - 1). Returns
# {m f}; fails past the coarse ends (0 and 15), which the logic clamps.
proc mfig::set_step {m f cpc up} {
    if {$up} {
        if {$f < 15} { return [list $m [expr {$f + 1}]] }
        if {$m >= 15} { error "mfig::set_step: a step up from m 15, f 15 is clamped" }
        return [list [expr {$m + 1}] [expr {16 - $cpc}]]
    }
    if {$f > 0} { return [list $m [expr {$f - 1}]] }
    if {$m <= 0} { error "mfig::set_step: a step down from m 0, f 0 is clamped" }
    return [list [expr {$m - 1}] [expr {$cpc - 1}]]
}
