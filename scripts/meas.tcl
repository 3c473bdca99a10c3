# meas.tcl: Loquart's measurement library (product code).
#
# Procs that turn ngspice waveforms into the figures that the benches print:
# a reader of `wrdata` files, threshold crossings, period, duty, pulse widths,
# the quarter-cycle placement error, strobe edge matching, average supply
# power, the coarse line's band figures and the closed loop's figures.
#
# Usage: source scripts/meas.tcl (or package require meas after adding the
# folder to auto_path); every proc lives in namespace meas.
#
# Units: the procs work in whatever units they are given (the wrdata reader
# returns seconds, volts and amperes as ngspice writes them); loop_figures
# converts its results to ps, % and mW.
#
# Every proc fails (Tcl error, message starting with its name) when its
# input is missing, malformed or too short for the figure: no proc returns a
# zero or a default in place of a figure that it could not measure.

package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export read_wrdata crossings period median duty pulse_widths \
        least worst_abs placement_errors wrap edge_errors mean_trapz \
        avg_power sample_at bits_to_code gray_to_bin highest_set_bit line_figures \
        edges band_at band_bit_times band_steady line_windows fine_windows \
        fine_lsb is_locked last_cycles loop_figures
}

# ---------------------------------------------------------------- helpers

# is_number: 1 when s is a plain decimal number (optional sign, digits with
# an optional point, optional exponent). nan, inf, hex and empty strings are
# not numbers here.
proc meas::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# check_waveform: fails unless t and v are lists of equal length >= 2.
proc meas::check_waveform {who t v} {
    if {[llength $t] != [llength $v]} {
        error "$who: time has [llength $t] samples but value has [llength $v]"
    }
    if {[llength $t] < 2} {
        error "$who: a waveform needs at least 2 samples, got [llength $t]"
    }
}

# median: the middle value of a list (mean of the two middle values for an
# even count). Fails on an empty list.
proc meas::median {values} {
    set n [llength $values]
    if {$n == 0} { error "meas::median: empty list" }
    set s [lsort -real $values]
    if {$n % 2} {
        return [lindex $s [expr {$n / 2}]]
    }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# least: the smallest value of a list. Fails on an empty list.
proc meas::least {values} {
    if {[llength $values] == 0} { error "meas::least: empty list" }
    return [tcl::mathfunc::min {*}$values]
}

# worst_abs: the largest magnitude |x| of a list. Fails on an empty list.
proc meas::worst_abs {values} {
    if {[llength $values] == 0} { error "meas::worst_abs: empty list" }
    set worst 0.0
    foreach x $values {
        if {abs($x) > $worst} { set worst [expr {abs($x)}] }
    }
    return $worst
}

# ---------------------------------------------------------------- reader

# read_wrdata: reads a file written by ngspice `wrdata FILE v1 v2 ...`.
# Each row holds one time point: for every vector a pair (time, value), so
# the columns are t v1 t v2 t v3 ... Returns a dict with key t (the time
# list) and one key per name in names (its value list).
# Fails (with the line number) on a row with the wrong number of columns,
# a column that is not a number, time columns that disagree in a row, time
# that does not increase, and a file with fewer than 2 rows. Blank lines
# are skipped.
proc meas::read_wrdata {path names} {
    set nv [llength $names]
    if {$nv == 0} { error "meas::read_wrdata: no vector names given" }
    if {[catch {open $path r} fh]} {
        error "meas::read_wrdata: cannot read $path"
    }
    set ncol [expr {2 * $nv}]
    set t {}
    set cols [lrepeat $nv {}]
    set lineno 0
    set tprev {}
    while {[gets $fh line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $ncol} {
            close $fh
            error "meas::read_wrdata: $path line $lineno has [llength $fields] columns, expected $ncol"
        }
        # fast path: a row of plain numbers has only digits, signs, points,
        # exponents and blanks, and each field reads as a double; the fields
        # are looked at by is_number only to name a bad one
        set ok [expr {![regexp {[^0-9eE.+\-\s]} $line]}]
        if {$ok} {
            foreach f $fields {
                if {![string is double -strict $f]} { set ok 0; break }
            }
        }
        if {!$ok} {
            foreach f $fields {
                if {![is_number $f] || ![string is double -strict $f]} {
                    close $fh
                    error "meas::read_wrdata: $path line $lineno: '$f' is not a number"
                }
            }
        }
        # decimal reading (scan), so that a leading zero is never octal
        set nums [lmap f $fields { scan $f %g }]
        set tnow [lindex $nums 0]
        for {set k 0} {$k < $nv} {incr k} {
            set tk [lindex $nums [expr {2 * $k}]]
            if {$tk != $tnow} {
                close $fh
                error "meas::read_wrdata: $path line $lineno: time columns differ ($tnow, $tk)"
            }
            lset cols $k end+1 [lindex $nums [expr {2 * $k + 1}]]
        }
        if {$tprev ne {} && $tnow <= $tprev} {
            close $fh
            error "meas::read_wrdata: $path line $lineno: time $tnow does not increase (previous $tprev)"
        }
        set tprev $tnow
        lappend t $tnow
    }
    close $fh
    if {[llength $t] < 2} {
        error "meas::read_wrdata: $path has [llength $t] data rows, at least 2 needed"
    }
    set result [dict create t $t]
    for {set k 0} {$k < $nv} {incr k} {
        dict set result [lindex $names $k] [lindex $cols $k]
    }
    return $result
}

# ---------------------------------------------------------------- edges

# crossings: times where waveform (t, v) crosses threshold thr; dir is rise,
# fall or both. The waveform is high while v > thr and low while v < thr;
# a sample exactly at thr keeps the previous state, so touching the
# threshold is no crossing. At a change of state between samples i-1 and i
# the time is interpolated linearly:
#   tc = t(i-1) + (thr - v(i-1)) * (t(i) - t(i-1)) / (v(i) - v(i-1))
# Returns the list of crossing times, ascending.
proc meas::crossings {t v thr dir} {
    check_waveform meas::crossings $t $v
    if {$dir ni {rise fall both}} {
        error "meas::crossings: direction '$dir' is not rise, fall or both"
    }
    set out {}
    set state {}
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    if {$v0 > $thr} { set state high } elseif {$v0 < $thr} { set state low }
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set new $state
        if {$v1 > $thr} { set new high } elseif {$v1 < $thr} { set new low }
        if {$state ne {} && $new ne $state} {
            set tc [expr {$t0 + ($thr - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            if {$dir eq "both" || ($dir eq "rise" && $new eq "high") ||
                ($dir eq "fall" && $new eq "low")} {
                lappend out $tc
            }
        }
        set state $new
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# period: the median of the intervals between successive rising edges,
#   T = median(r(k+1) - r(k)).
# Fails with fewer than 2 edges.
proc meas::period {rises} {
    if {[llength $rises] < 2} {
        error "meas::period: [llength $rises] rising edges, at least 2 needed"
    }
    set d {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend d [expr {$b - $a}]
    }
    return [median $d]
}

# duty: for each cycle between successive rising edges r(k), r(k+1), the
# high time over the period,
#   duty(k) = (f - r(k)) / (r(k+1) - r(k)),
# where f is the one falling edge inside the cycle. Returns the list of
# duties (fractions). Fails with no complete cycle or when a cycle holds
# no falling edge or more than one.
proc meas::duty {rises falls} {
    if {[llength $rises] < 2} {
        error "meas::duty: [llength $rises] rising edges, a cycle needs 2"
    }
    set out {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        set inside {}
        foreach f $falls {
            if {$f > $a && $f < $b} { lappend inside $f }
        }
        if {[llength $inside] != 1} {
            error "meas::duty: cycle at $a holds [llength $inside] falling edges"
        }
        lappend out [expr {([lindex $inside 0] - $a) / double($b - $a)}]
    }
    return $out
}

# pulse_widths: widths of the complete pulses between successive crossings
# at or after tstart:
#   high pulse = next fall - rise,  low pulse = next rise - fall.
# Returns a dict with keys high and low (lists, in time order). Fails when
# the edges do not alternate (two rises or two falls in a row).
proc meas::pulse_widths {rises falls {tstart -inf}} {
    set edges {}
    foreach r $rises { if {$r >= $tstart} { lappend edges [list $r rise] } }
    foreach f $falls { if {$f >= $tstart} { lappend edges [list $f fall] } }
    set edges [lsort -real -index 0 $edges]
    set high {}
    set low {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lassign $a ta ka
        lassign $b tb kb
        if {$ka eq $kb} {
            error "meas::pulse_widths: two ${ka}s in a row at $ta and $tb"
        }
        if {$ka eq "rise"} {
            lappend high [expr {$tb - $ta}]
        } else {
            lappend low [expr {$tb - $ta}]
        }
    }
    return [dict create high $high low $low]
}

# ---------------------------------------------------------------- placement

# wrap: x modulo p, folded into [-p/2, p/2):
#   w = x - p * floor((x + p/2) / p)
proc meas::wrap {x p} {
    if {$p <= 0} { error "meas::wrap: period $p is not positive" }
    return [expr {$x - $p * floor(($x + $p / 2.0) / $p)}]
}

# latest_before: the latest value of the ascending list times that is
# strictly before ts, or {} when there is none.
proc meas::latest_before {times ts} {
    set best {}
    foreach x $times {
        if {$x < $ts} { set best $x } else { break }
    }
    return $best
}

# placement_errors: for each strobe rising edge ts, the quarter-cycle
# placement error
#   e = wrap(ts - tin - T/4, T)  in [-T/2, T/2),
# where tin is the latest input rising edge before ts (the modulo makes
# the choice of input edge irrelevant). Positive e: the strobe is late.
# Strobe edges with no input edge before them are skipped. Returns a list of
# {ts tin e} triples.
proc meas::placement_errors {in_rises st_rises T} {
    if {$T <= 0} { error "meas::placement_errors: period $T is not positive" }
    set out {}
    foreach ts $st_rises {
        set tin [latest_before $in_rises $ts]
        if {$tin eq {}} { continue }
        lappend out [list $ts $tin [wrap [expr {$ts - $tin - $T / 4.0}] $T]]
    }
    return $out
}

# edge_errors: extra or missing strobe edges against the input. After the
# strobe's first rising edge ts0, with tin0 the latest input rise before it
# and d0 = ts0 - tin0, each input rise tin(k) >= tin0 opens the window
#   W(k) = [tin(k) + d0 - T/4, tin(k) + d0 + 3T/4),
# which must hold exactly one strobe rise and one strobe fall (only edges
# at or after ts0 are counted). Windows that end after tend (cut off by the
# end of the run) are not counted.
#   errors = sum over windows of |rises(k) - 1| + |falls(k) - 1|
# The window opens a quarter period before the first rise's offset: a
# strobe near 50% duty then keeps each edge inside its window while its
# phase stays within T/4 of the first rise, later or earlier. (A window
# opening at d0 itself would count a strobe that moved earlier by any
# amount, as a loop pulling in a late phase does, as an error.) A missing
# or an extra pulse still adds 2 errors wherever it falls.
# Fails when the strobe has no rising edge, when no input rise precedes it
# or when no window is complete.
proc meas::edge_errors {in_rises st_rises st_falls T tend} {
    if {$T <= 0} { error "meas::edge_errors: period $T is not positive" }
    if {[llength $st_rises] == 0} {
        error "meas::edge_errors: the strobe has no rising edge"
    }
    set ts0 [lindex $st_rises 0]
    set tin0 [latest_before $in_rises $ts0]
    if {$tin0 eq {}} {
        error "meas::edge_errors: no input rising edge before the strobe's first rise at $ts0"
    }
    set d0 [expr {$ts0 - $tin0}]
    set errors 0
    set windows 0
    foreach tin $in_rises {
        if {$tin < $tin0} { continue }
        set a [expr {$tin + $d0 - $T / 4.0}]
        set b [expr {$a + $T}]
        if {$b > $tend} { break }
        set nr 0
        set nf 0
        foreach x $st_rises { if {$x >= $ts0 && $x >= $a && $x < $b} { incr nr } }
        foreach x $st_falls { if {$x >= $ts0 && $x >= $a && $x < $b} { incr nf } }
        incr errors [expr {abs($nr - 1) + abs($nf - 1)}]
        incr windows
    }
    if {$windows == 0} {
        error "meas::edge_errors: no complete input period window after the strobe's first rise"
    }
    return $errors
}

# ---------------------------------------------------------------- power

# sample_at: the value of waveform (t, v) at time tx, interpolated linearly
# between the samples around it. Fails outside the waveform's time span.
proc meas::sample_at {t v tx} {
    check_waveform meas::sample_at $t $v
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} {
        error "meas::sample_at: time $tx is outside [lindex $t 0] .. [lindex $t end]"
    }
    # binary search for the last sample at or before tx
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]
    set v1 [lindex $v $hi]
    if {$tx <= $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($tx - $t0) / double($t1 - $t0)}]
}

# mean_trapz: time average of waveform (t, v) over [ta, tb] by trapezoid
# integration (the waveform taken as linear between samples, and
# interpolated at ta and tb):
#   mean = (1 / (tb - ta)) * integral from ta to tb of v dt
# Fails when tb <= ta or the window leaves the waveform's time span.
proc meas::mean_trapz {t v ta tb} {
    check_waveform meas::mean_trapz $t $v
    if {$tb <= $ta} { error "meas::mean_trapz: window end $tb is not after its start $ta" }
    if {$ta < [lindex $t 0] || $tb > [lindex $t end]} {
        error "meas::mean_trapz: window $ta .. $tb leaves the data span [lindex $t 0] .. [lindex $t end]"
    }
    # points of the window: its ends and every sample strictly inside it
    set pt [list $ta]
    set pv [list [sample_at $t $v $ta]]
    foreach x $t y $v {
        if {$x > $ta && $x < $tb} { lappend pt $x; lappend pv $y }
    }
    lappend pt $tb
    lappend pv [sample_at $t $v $tb]
    set area 0.0
    foreach x0 [lrange $pt 0 end-1] x1 [lrange $pt 1 end] \
            y0 [lrange $pv 0 end-1] y1 [lrange $pv 1 end] {
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# avg_power: average power delivered by a supply of voltage vdd whose
# branch current is (t, i), over [ta, tb]. ngspice gives a voltage source's
# branch current positive into its + node, so a supply that delivers power
# has negative current:
#   P = -vdd * mean(i)   (mean by trapezoid integration, see mean_trapz)
# Returns P in the units of vdd times i (V * A = W).
proc meas::avg_power {t i vdd ta tb} {
    return [expr {-$vdd * [mean_trapz $t $i $ta $tb]}]
}

# ---------------------------------------------------------------- codes

# bits_to_code: reads voltages as bits at threshold thr (1 when v > thr),
# the first value the least significant bit:
#   code = sum over k of bit(k) * 2^k
proc meas::bits_to_code {values thr} {
    if {[llength $values] == 0} { error "meas::bits_to_code: no bits" }
    set code 0
    set k 0
    foreach x $values {
        if {$x > $thr} { incr code [expr {1 << $k}] }
        incr k
    }
    return $code
}

# gray_to_bin: the tap index of a Gray-ordered multiplexer select g
# (mux16 selects in<k> at g = k ^ (k >> 1)):
#   k = g ^ (g >> 1) ^ (g >> 2) ^ ... (the prefix XOR from the top bit down)
proc meas::gray_to_bin {g} {
    if {![string is integer -strict $g] || $g < 0} {
        error "meas::gray_to_bin: not a code: '$g'"
    }
    set k 0
    while {$g > 0} {
        set k [expr {$k ^ $g}]
        set g [expr {$g >> 1}]
    }
    return $k
}

# highest_set_bit: reads voltages as bits at thr (first value is bit 0)
# and returns index + 1 of the highest set bit, 0 when none is set.
proc meas::highest_set_bit {values thr} {
    if {[llength $values] == 0} { error "meas::highest_set_bit: no bits" }
    set top 0
    set k 0
    foreach x $values {
        incr k
        if {$x > $thr} { set top $k }
    }
    return $top
}

# ---------------------------------------------------------------- line

# line_figures: the coarse line's range and band overlap from the band
# delays taus (cell delay of each band, in ps). A band serves the
# frequencies from 1/(16 tau) to 1/(8 tau) (8 to 16 cells per period); in
# GHz with tau in ps:
#   f_low_ghz  = 1000 / (16 * max(tau))
#   f_high_ghz = 1000 / (8 * min(tau))
# For bands adjacent in tau order (tau_fast < tau_slow):
#   shared  = max(0, 1000/(8 tau_slow) - 1000/(16 tau_fast))
#   window  = 1000/(16 tau_slow)            (the slower band's window width)
#   overlap = 100 * shared / window          (= 100*(2 - tau_slow/tau_fast) when > 0)
#   overlap_pct = least overlap over the adjacent pairs
# Returns a dict f_low_ghz, f_high_ghz, overlap_pct. Fails with fewer than
# 2 bands or a tau that is not a positive number.
proc meas::line_figures {taus} {
    if {[llength $taus] < 2} {
        error "meas::line_figures: [llength $taus] bands, at least 2 needed"
    }
    foreach tau $taus {
        if {![is_number $tau] || $tau <= 0} {
            error "meas::line_figures: tau '$tau' is not a positive number"
        }
    }
    set s [lsort -real $taus]
    set f_low [expr {1000.0 / (16.0 * [lindex $s end])}]
    set f_high [expr {1000.0 / (8.0 * [lindex $s 0])}]
    set pcts {}
    foreach fast [lrange $s 0 end-1] slow [lrange $s 1 end] {
        set shared [expr {max(0.0, 1000.0 / (8.0 * $slow) - 1000.0 / (16.0 * $fast))}]
        set window [expr {1000.0 / (16.0 * $slow)}]
        lappend pcts [expr {100.0 * $shared / $window}]
    }
    return [dict create f_low_ghz $f_low f_high_ghz $f_high overlap_pct [least $pcts]]
}

# edges: the crossings of waveform (t, v) at thr in time order, each as
# {time dir} with dir rise or fall (see crossings).
proc meas::edges {t v thr} {
    set out {}
    foreach x [crossings $t $v $thr rise] { lappend out [list $x rise] }
    foreach x [crossings $t $v $thr fall] { lappend out [list $x fall] }
    return [lsort -real -index 0 $out]
}

# band_at: the band code b2 b1 b0 (bits read at thr, see bits_to_code) of
# the waveforms b0 b1 b2 of dict w at time tx.
proc meas::band_at {w tx thr} {
    set t [dict get $w t]
    set bits {}
    foreach n {b0 b1 b2} { lappend bits [sample_at $t [dict get $w $n] $tx] }
    return [bits_to_code $bits $thr]
}

# band_bit_times: every crossing of thr by the band bits b0, b1, b2 of
# dict w (see crossings), in one list.
proc meas::band_bit_times {w thr} {
    set out {}
    foreach b {b0 b1 b2} {
        foreach x [crossings [dict get $w t] [dict get $w $b] $thr both] { lappend out $x }
    }
    return $out
}

# band_steady: fails, naming the caller who and window k, when a band bit
# crossing of bitx lies strictly between ta and tb.
proc meas::band_steady {who bitx ta tb k} {
    foreach x $bitx {
        if {$x > $ta && $x < $tb} { error "$who: a band bit moves at $x inside window $k" }
    }
}

# line_windows: the cell delay of each band of the line bench, which runs
# the bands one after another in one transient: window k has three input
# edges of alternating polarity (the first only warms the line up after the
# band switch; polarity of window k's first edge: rise for even k), and the
# band bits change only between windows. w is a dict from read_wrdata with
# keys t clk_rx cdc t1 t16 b0 b1 b2 vdd (cdc: the output of cdc, the line's
# input); thresholds vdd/2 of the first sample. Every signal must show
# 3*nwin edges; the n-th edge at t16 is the n-th at cdc (the line neither
# inverts nor loses an edge). For window k, edges e = 3k (warm-up), 3k+1 and
# 3k+2 (measured, one rising and one falling):
#   d(e)        = (t16(e) - cdc(e)) / ncells
#   tau_r, tau_f = d of the measured rising and falling edge
#   tau         = (tau_r + tau_f) / 2
#   tau_first   = d(3k), which must lie within tol of d(3k+2), the measured
#                 edge of its polarity (else an edge was lost or paired wrong)
#   insertion   = t1 - clk_rx,  cdc_delay = cdc - clk_rx  (measured rise)
# The band is read from the band bits at the window's first edge at cdc;
# no band bit may cross its threshold between that edge and the window's
# last edge at t16. Returns a dict band -> dict of the figures above (units
# of t). Fails on another edge count, a polarity out of turn, a d(e) that is
# not positive, the tol check, a band bit that moves inside a window, or a
# band met twice.
proc meas::line_windows {w nwin ncells tol} {
    foreach k {t clk_rx cdc t1 t16 b0 b1 b2 vdd} {
        if {![dict exists $w $k]} { error "meas::line_windows: no signal $k" }
    }
    if {$ncells < 1 || $nwin < 1} { error "meas::line_windows: nwin $nwin or ncells $ncells is not positive" }
    set t [dict get $w t]
    set thr [expr {[lindex [dict get $w vdd] 0] / 2.0}]
    if {$thr <= 0} { error "meas::line_windows: vdd [lindex [dict get $w vdd] 0] is not positive" }
    set n [expr {3 * $nwin}]
    foreach k {clk_rx cdc t1 t16} {
        set e($k) [edges $t [dict get $w $k] $thr]
        if {[llength $e($k)] != $n} {
            error "meas::line_windows: $k has [llength $e($k)] edges, expected $n ($nwin windows of 3)"
        }
    }
    set bitx [band_bit_times $w $thr]
    set out [dict create]
    for {set k 0} {$k < $nwin} {incr k} {
        set first [expr {$k % 2 ? "fall" : "rise"}]
        set d {}
        for {set j 0} {$j < 3} {incr j} {
            set i [expr {3 * $k + $j}]
            set want [expr {($j % 2) == 0 ? $first : ($first eq "rise" ? "fall" : "rise")}]
            foreach s {clk_rx cdc t1 t16} {
                if {[lindex $e($s) $i 1] ne $want} {
                    error "meas::line_windows: window $k edge $j at $s is a [lindex $e($s) $i 1], expected a $want"
                }
            }
            set x [expr {([lindex $e(t16) $i 0] - [lindex $e(cdc) $i 0]) / double($ncells)}]
            if {$x <= 0} {
                error "meas::line_windows: window $k edge $j leaves t16 before it enters the line"
            }
            lappend d $x
        }
        set ta [lindex $e(cdc) [expr {3 * $k}] 0]
        set tb [lindex $e(t16) [expr {3 * $k + 2}] 0]
        band_steady meas::line_windows $bitx $ta $tb $k
        set band [band_at $w $ta $thr]
        if {[dict exists $out $band]} { error "meas::line_windows: band $band met twice (window $k)" }
        lassign $d d0 d1 d2
        if {abs($d0 - $d2) > $tol} {
            error "meas::line_windows: window $k (band $band): the warm-up edge gives tau $d0, the measured edge of its polarity $d2: more than $tol apart (an edge lost or paired wrong)"
        }
        # the measured rising edge: 3k+2 when the window starts rising, else 3k+1
        if {$first eq "rise"} {
            set tau_r $d2; set tau_f $d1; set ir [expr {3 * $k + 2}]
        } else {
            set tau_r $d1; set tau_f $d2; set ir [expr {3 * $k + 1}]
        }
        dict set out $band [dict create tau_r $tau_r tau_f $tau_f tau [expr {($tau_r + $tau_f) / 2.0}] \
            tau_first $d0 \
            insertion [expr {[lindex $e(t1) $ir 0] - [lindex $e(clk_rx) $ir 0]}] \
            cdc_delay [expr {[lindex $e(cdc) $ir 0] - [lindex $e(clk_rx) $ir 0]}]]
    }
    return $out
}

# fine_windows: tau and the fine ranges of each band of the fine bench,
# which runs the bands one after another in one transient. Window k has six
# input edges, rise fall rise fall rise fall: e0 warms up, e1 and e2 are
# part A (both fine lines at code hi), e3 sets the phase before e4 only, e4
# and e5 are part B (both lines at code lo); the band bits change only
# between windows. w is a dict from read_wrdata with keys t t2 t10 fo1 fo2
# b0 b1 b2 f1_0..f1_3 f2_0..f2_3 vdd (t2: the tap that both multiplexers
# select; t10: the tap 8 cells later); thresholds vdd/2 of the first sample.
# Each of t2, fo1, fo2 must show 6*nwin edges in that order of polarity,
# t10 as many or up to 3 fewer (the last window's e3 .. e5, which it does
# not use, may reach t10 after the run's end); the n-th edge of each is the
# n-th at t2. For window k:
#   c(e)     = (t10(e) - t2(e)) / ncells                 (cell delay)
#   tau      = (c(e1) + c(e2)) / 2, and |c(e0) - c(e2)| <= tol
#   dL(e)    = foL(e) - t2(e), 0 < dL(e) < thalf          (fine path, line L)
#   dhiL     = (dL(e1) + dL(e2)) / 2,  dloL = (dL(e4) + dL(e5)) / 2
#   rangeL   = dhiL - dloL   (rise: dL(e2) - dL(e4), fall: dL(e1) - dL(e5))
#   coverL   = rangeL / tau
# Every code bit of both lines must read hi's bit (above 0.9 vdd for a 1,
# below 0.1 vdd for a 0) at t2 and fo of e1 and e2, and lo's bit at t2 and
# fo of e4 and e5; no band bit may cross its threshold from e0 at t2 to e2
# at t10 and e5 at fo1 and fo2. The band is read at e0 at t2. Returns a
# dict band -> dict tau range1 range2 range_rise1 range_fall1 range_rise2
# range_fall2 dhi1 dlo1 dhi2 dlo2 cover1 cover2 (units of t, covers plain).
# Fails on another edge count or polarity, a delay out of (0, thalf), the
# tol check, a code or band bit out of place, or a band met twice.
proc meas::fine_windows {w nwin ncells tol thalf hi lo} {
    foreach k {t t2 t10 fo1 fo2 b0 b1 b2 f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3 vdd} {
        if {![dict exists $w $k]} { error "meas::fine_windows: no signal $k" }
    }
    if {$ncells < 1 || $nwin < 1} { error "meas::fine_windows: nwin $nwin or ncells $ncells is not positive" }
    set t [dict get $w t]
    set vdd [lindex [dict get $w vdd] 0]
    if {$vdd <= 0} { error "meas::fine_windows: vdd $vdd is not positive" }
    set thr [expr {$vdd / 2.0}]
    set n [expr {6 * $nwin}]
    foreach k {t2 t10 fo1 fo2} {
        set e($k) [edges $t [dict get $w $k] $thr]
        set m [expr {$n - [llength $e($k)]}]
        # t10 is read for e0 .. e2 only: the last window's e3 .. e5 may reach
        # it after the run's end
        if {$m != 0 && !($k eq "t10" && $m > 0 && $m <= 3)} {
            error "meas::fine_windows: $k has [llength $e($k)] edges, expected $n ($nwin windows of 6)"
        }
        for {set i 0} {$i < [llength $e($k)]} {incr i} {
            set want [expr {$i % 2 ? "fall" : "rise"}]
            if {[lindex $e($k) $i 1] ne $want} {
                error "meas::fine_windows: edge $i at $k is a [lindex $e($k) $i 1], expected a $want"
            }
        }
    }
    set bitx [band_bit_times $w $thr]
    set out [dict create]
    for {set k 0} {$k < $nwin} {incr k} {
        set i0 [expr {6 * $k}]
        foreach j {0 1 2 3 4 5} { set at($j) [expr {$i0 + $j}] }
        set ta [lindex $e(t2) $at(0) 0]
        set tb [tcl::mathfunc::max [lindex $e(t10) $at(2) 0] [lindex $e(fo1) $at(5) 0] [lindex $e(fo2) $at(5) 0]]
        band_steady meas::fine_windows $bitx $ta $tb $k
        set band [band_at $w $ta $thr]
        if {[dict exists $out $band]} { error "meas::fine_windows: band $band met twice (window $k)" }
        # code bits at the measured edges
        foreach {j code part} [list 1 $hi A 2 $hi A 4 $lo B 5 $lo B] {
            foreach node {t2 fo1 fo2} {
                set tx [lindex $e($node) $at($j) 0]
                foreach l {1 2} {
                    for {set b 0} {$b < 4} {incr b} {
                        set v [sample_at $t [dict get $w f${l}_$b] $tx]
                        set bit [expr {($code >> $b) & 1}]
                        if {($bit && $v < 0.9 * $vdd) || (!$bit && $v > 0.1 * $vdd)} {
                            error "meas::fine_windows: window $k (band $band) edge e$j at $node: code bit f${l}_$b is $v V, not part $part's code $code"
                        }
                    }
                }
            }
        }
        foreach j {0 1 2} {
            set c($j) [expr {([lindex $e(t10) $at($j) 0] - [lindex $e(t2) $at($j) 0]) / double($ncells)}]
            if {$c($j) <= 0} { error "meas::fine_windows: window $k edge e$j leaves t10 before t2" }
        }
        if {abs($c(0) - $c(2)) > $tol} {
            error "meas::fine_windows: window $k (band $band): the warm-up edge gives tau $c(0), e2 $c(2): more than $tol apart (an edge lost or paired wrong)"
        }
        set r [dict create tau [expr {($c(1) + $c(2)) / 2.0}]]
        foreach l {1 2} {
            foreach j {1 2 4 5} {
                set d($j) [expr {[lindex $e(fo$l) $at($j) 0] - [lindex $e(t2) $at($j) 0]}]
                if {$d($j) <= 0 || $d($j) >= $thalf} {
                    error "meas::fine_windows: window $k (band $band) line $l edge e$j: fine path delay $d($j) is not between 0 and $thalf"
                }
            }
            set dhi [expr {($d(1) + $d(2)) / 2.0}]
            set dlo [expr {($d(4) + $d(5)) / 2.0}]
            dict set r dhi$l $dhi
            dict set r dlo$l $dlo
            dict set r range$l [expr {$dhi - $dlo}]
            dict set r range_rise$l [expr {$d(2) - $d(4)}]
            dict set r range_fall$l [expr {$d(1) - $d(5)}]
            dict set r cover$l [expr {($dhi - $dlo) / [dict get $r tau]}]
        }
        dict set out $band $r
    }
    return $out
}

# read_rows: the rows of a small whitespace-separated table file (a bench's
# per-band output), each with exactly NCOL fields; blank lines are skipped.
# Returns a list of {lineno fields}. Fails on a missing file, a row of
# another width (with its line number, and FORMAT, the expected row, in the
# message) or a file with no row.
proc meas::read_rows {path ncol format} {
    if {[catch {open $path r} fh]} { error "cannot read $path" }
    set rows {}
    set lineno 0
    while {[gets $fh text] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $ncol} {
            close $fh
            error "$path line $lineno: expected `$format`, got '$text'"
        }
        lappend rows [list $lineno $fields]
    }
    close $fh
    if {![llength $rows]} { error "$path has no row" }
    return $rows
}

# ---------------------------------------------------------------- loop

# fine_lsb: the fine step read off the run itself. The strobe rises are cut
# into segments of constant codes (m1, f1), sampled at each rise's input
# edge. A code change reaches the strobe one or two rises late (the edge that
# makes a strobe rise left the input more than a period before), so the first
# SKIP rises (default 1) of each segment are dropped and the segment's phase is the
# median of the rest:  E(s) = median{ e(k) : k in s, k >= first(s) + SKIP }.
# Over adjacent segments a, b with the same m1 and a different f1:
#   ratio = |wrap(E(b) - E(a), T)| / |f1(b) - f1(a)|
#   lsb = median of ratio
# es, f1s and m1s are equal-length lists per strobe rise. Returns {} when no
# such pair exists (the caller must then report the fine step as not
# measured).
proc meas::fine_lsb {es f1s m1s T {skip 1}} {
    if {[llength $es] != [llength $f1s] || [llength $es] != [llength $m1s]} {
        error "meas::fine_lsb: lists of unequal length"
    }
    # segments: {m1 f1 phases}
    set segs {}
    set cur {}
    for {set k 0} {$k < [llength $es]} {incr k} {
        set m [lindex $m1s $k]
        set f [lindex $f1s $k]
        if {$cur eq {} || [lindex $cur 0] != $m || [lindex $cur 1] != $f} {
            if {$cur ne {}} { lappend segs $cur }
            set cur [list $m $f {} 0]
        }
        set n [lindex $cur 3]
        if {$n >= $skip} { lset cur 2 [concat [lindex $cur 2] [list [lindex $es $k]]] }
        lset cur 3 [expr {$n + 1}]
    }
    if {$cur ne {}} { lappend segs $cur }
    set ratios {}
    foreach a [lrange $segs 0 end-1] b [lrange $segs 1 end] {
        lassign $a ma fa pa
        lassign $b mb fb pb
        if {$ma != $mb || $fa == $fb || ![llength $pa] || ![llength $pb]} { continue }
        set de [wrap [expr {[median $pb] - [median $pa]}] $T]
        lappend ratios [expr {abs($de) / double(abs($fb - $fa))}]
    }
    if {[llength $ratios] == 0} { return {} }
    return [median $ratios]
}

# is_locked: 1 when every phase e lies within lsb of the phases' mean,
#   |e(k) - mean(e)| <= lsb for all k,
# else 0. Fails on an empty list.
proc meas::is_locked {es lsb} {
    if {[llength $es] == 0} { error "meas::is_locked: no phases" }
    set mean [expr {[tcl::mathop::+ {*}$es] / double([llength $es])}]
    foreach e $es {
        if {abs($e - $mean) > $lsb} { return 0 }
    }
    return 1
}

# last_cycles: the span of the last n complete input cycles, from the
# rising edge n periods before the last one to the last one:
#   [r(end - n), r(end)]
# Fails with fewer than n + 1 rising edges.
proc meas::last_cycles {rises n} {
    if {[llength $rises] < $n + 1} {
        error "meas::last_cycles: [llength $rises] input rising edges, $n cycles need [expr {$n + 1}]"
    }
    return [list [lindex $rises end-$n] [lindex $rises end]]
}

# loop_figures: the closed loop's figures from its waveforms. w is a dict
# from read_wrdata with keys t clk_in strobe i_core m1_0..m1_3 f1_0..f1_3
# q_0..q_15 (seconds, volts, amperes); vdd is the supply and vdd/2 the
# threshold of every signal. Returns a list of name value pairs in print
# order (ps, %, mW, counts) and, when the fine step cannot be measured, a
# pair {note text}.
#   T_ps             median input period
#   placement_err_ps largest |e| over the strobe rises in the last 16 input
#                    cycles, e = wrap(ts - tin - T/4, T) (see placement_errors)
#   min_pulse_pct    100 * shortest complete strobe pulse, high or low, after
#                    the strobe's first rise, / T
#   edge_errors      see edge_errors
#   core_power_mw    1000 * -vdd * mean(i_core) over the last 16 input cycles
#   lsb_ps           fine step, see fine_lsb (codes per strobe rise sampled
#                    at its input rise tin, over the whole run)
#   locked           is_locked over the e of the last 16 input cycles with
#                    lsb_ps; 0 when lsb_ps is not measured
#   period_code      highest_set_bit of q_0..q_15 at the last sample
#   coarse_steps     changes of m1 (per strobe rise) over the whole run
#   f1_end, m1_end   codes at the last sample
# Strobe transitions before the first input rising edge (the start state
# settling, before any input edge is launched) are left out of every figure,
# with a note that gives their count and time.
# Fails when the run has fewer than 17 input rises, no strobe rise in the
# last 16 cycles, or any figure cannot be made.
proc meas::loop_figures {w vdd} {
    if {![is_number $vdd] || $vdd <= 0} { error "meas::loop_figures: vdd '$vdd' is not a positive number" }
    set thr [expr {$vdd / 2.0}]
    set t [dict get $w t]
    set tend [lindex $t end]
    set ncyc 16

    set in_r [crossings $t [dict get $w clk_in] $thr rise]
    set st_r [crossings $t [dict get $w strobe] $thr rise]
    set st_f [crossings $t [dict get $w strobe] $thr fall]
    # Strobe transitions before the first input rising edge belong to the
    # start state settling (no input edge has been launched yet); they are
    # left out of every figure and reported in a note.
    if {![llength $in_r]} { error "meas::loop_figures: the input has no rising edge" }
    set t_in0 [lindex $in_r 0]
    set pre {}
    foreach x [concat $st_r $st_f] { if {$x < $t_in0} { lappend pre $x } }
    set st_r [lmap x $st_r {expr {$x >= $t_in0 ? $x : [continue]}}]
    set st_f [lmap x $st_f {expr {$x >= $t_in0 ? $x : [continue]}}]
    if {[llength $st_r] == 0} { error "meas::loop_figures: the strobe has no rising edge" }
    set T [period $in_r]
    lassign [last_cycles $in_r $ncyc] wa wb

    # placement error and codes per strobe rise (codes sampled at tin)
    set m1names {m1_0 m1_1 m1_2 m1_3}
    set f1names {f1_0 f1_1 f1_2 f1_3}
    set es {}
    set f1s {}
    set m1s {}
    set es_last {}
    foreach p [placement_errors $in_r $st_r $T] {
        lassign $p ts tin e
        lappend es $e
        set mb {}
        foreach n $m1names { lappend mb [sample_at $t [dict get $w $n] $tin] }
        set fb {}
        foreach n $f1names { lappend fb [sample_at $t [dict get $w $n] $tin] }
        lappend m1s [gray_to_bin [bits_to_code $mb $thr]]
        lappend f1s [bits_to_code $fb $thr]
        if {$ts >= $wa && $ts < $wb} { lappend es_last $e }
    }
    if {[llength $es_last] == 0} {
        error "meas::loop_figures: no strobe rise in the last $ncyc input cycles"
    }
    set placement [worst_abs $es_last]

    # shortest pulse after the strobe's first rise
    set pw [pulse_widths $st_r $st_f [lindex $st_r 0]]
    set widths [concat [dict get $pw high] [dict get $pw low]]
    if {[llength $widths] == 0} { error "meas::loop_figures: the strobe has no complete pulse" }
    set min_pulse [expr {100.0 * [least $widths] / $T}]

    set edges [edge_errors $in_r $st_r $st_f $T $tend]
    set power [avg_power $t [dict get $w i_core] $vdd $wa $wb]

    set lsb [fine_lsb $es $f1s $m1s $T]
    set steps 0
    foreach a [lrange $m1s 0 end-1] b [lrange $m1s 1 end] {
        if {$a != $b} { incr steps }
    }

    set qlast {}
    for {set k 0} {$k < 16} {incr k} { lappend qlast [lindex [dict get $w q_$k] end] }
    set mlast {}
    foreach n $m1names { lappend mlast [lindex [dict get $w $n] end] }
    set flast {}
    foreach n $f1names { lappend flast [lindex [dict get $w $n] end] }

    set out {}
    if {[llength $pre]} {
        lappend out note "[llength $pre] strobe transition(s) before the first input rising edge at [format %.1f [expr {$t_in0 * 1e12}]] ps (start state settling, first at [format %.1f [expr {[lindex [lsort -real $pre] 0] * 1e12}]] ps) are left out"
    }
    lappend out T_ps [format %.3f [expr {$T * 1e12}]]
    lappend out placement_err_ps [format %.3f [expr {$placement * 1e12}]]
    lappend out min_pulse_pct [format %.2f $min_pulse]
    lappend out edge_errors $edges
    lappend out core_power_mw [format %.4f [expr {$power * 1e3}]]
    if {$lsb eq {}} {
        lappend out note "lsb_ps not measured: no pair of consecutive strobe rises with a fine code change and no coarse change; locked set to 0"
        lappend out locked 0
    } else {
        lappend out lsb_ps [format %.3f [expr {$lsb * 1e12}]]
        lappend out locked [is_locked $es_last $lsb]
    }
    lappend out period_code [highest_set_bit $qlast $thr]
    lappend out coarse_steps $steps
    lappend out f1_end [bits_to_code $flast $thr]
    lappend out m1_end [gray_to_bin [bits_to_code $mlast $thr]]
    return $out
}
