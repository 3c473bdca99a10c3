# meas.tcl: Loquart's measurement library (product code).
#
# Procs that turn ngspice waveforms into the figures that the benches print:
# a reader of `wrdata` files, threshold crossings, period, duty, pulse widths,
# the quarter-cycle placement error, strobe edge matching, average supply
# power, the coarse line's band figures, the closed loop's figures and the
# divider's errors.
#
# Usage: source scripts/meas.tcl (or package require meas after adding the
# folder to auto_path); every proc lives in namespace meas.
#
# Units: the procs work in whatever units they are given (the wrdata reader
# returns seconds, volts and amperes as ngspice writes them);
# loop_figures_unpark converts its results to ps, % and mW.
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
        is_locked last_cycles read_values \
        unpark_settle loop_figures_unpark \
        count_in div_errors post_vdd park_figures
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

# post_vdd: the supply voltage for a post script, from its first argument
# (0.7 or vdd=0.7), else the environment variable vdd, else the sign-off
# run's SIGNOFF_VDD. Fails (naming the script who) when none is given or the
# value is not a supply voltage (a number above 0 and at most 2 V).
proc meas::post_vdd {argv who} {
    global env
    if {[llength $argv] >= 1} {
        set vdd [lindex $argv 0]
        regexp {^vdd=(.*)$} $vdd -> vdd
    } elseif {[info exists env(vdd)]} {
        set vdd $env(vdd)
    } elseif {[info exists env(SIGNOFF_VDD)]} {
        set vdd $env(SIGNOFF_VDD)
    } else {
        error "usage: $who VDD (the supply voltage is missing)"
    }
    if {![is_number $vdd] || $vdd <= 0 || $vdd > 2} {
        error "vdd '$vdd' is not a supply voltage"
    }
    return $vdd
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

# edge_errors: extra or missing strobe edges against the input, counted from
# the first input rising edge tin(0) on. Strobe edges before tin(0) are the
# start state settling (no input edge has been launched yet) and are left
# out (the caller notes them). The strobe's first rising edge ts0 at or after
# tin(0) comes from tin(0) through the strobe path, whose delay is bounded:
#   d0 = ts0 - tin(0)  must satisfy  0 <= d0 <= maxlat * T   (maxlat = 2)
# else the function fails (pulses missing at the start: a strobe that starts
# 20 periods late must not pass as edge-free). Each input rise tin(k), k >= 0,
# opens the window
#   W(k) = [tin(k) + d0 - T/4, tin(k) + d0 + 3T/4),
# which must hold exactly one strobe rise and one strobe fall. Windows that
# end after tend (cut off by the end of the run) are not counted. Every
# strobe edge at or after tin(0) and before W(0) (an edge that no input edge
# launched) is one error.
#   errors = (edges in [tin(0), start of W(0)))
#            + sum over windows of |rises(k) - 1| + |falls(k) - 1|
# The window opens a quarter period before the first rise's offset: a
# strobe near 50% duty then keeps each edge inside its window while its
# phase stays within T/4 of the first rise, later or earlier. (A window
# opening at d0 itself would count a strobe that moved earlier by any
# amount, as a loop pulling in a late phase does, as an error.) A missing
# or an extra pulse still adds 2 errors wherever it falls.
# Fails when the input or the strobe has no rising edge from tin(0) on, when
# d0 is out of its bound or when no window is complete.
proc meas::edge_errors {in_rises st_rises st_falls T tend {maxlat 2}} {
    if {$T <= 0} { error "meas::edge_errors: period $T is not positive" }
    if {[llength $in_rises] == 0} { error "meas::edge_errors: the input has no rising edge" }
    set tin0 [lindex $in_rises 0]
    set st_rises [lmap x $st_rises {expr {$x >= $tin0 ? $x : [continue]}}]
    set st_falls [lmap x $st_falls {expr {$x >= $tin0 ? $x : [continue]}}]
    if {[llength $st_rises] == 0} {
        error "meas::edge_errors: the strobe has no rising edge after the first input rise"
    }
    set ts0 [lindex $st_rises 0]
    set d0 [expr {$ts0 - $tin0}]
    if {$d0 > $maxlat * $T} {
        error "meas::edge_errors: the strobe's first rise comes [format %.2f [expr {$d0 / double($T)}]] periods after the first input rise, more than the strobe path's bound of $maxlat: pulses are missing at the start"
    }
    set a0 [expr {$tin0 + $d0 - $T / 4.0}]
    set errors 0
    foreach x [concat $st_rises $st_falls] { if {$x < $a0} { incr errors } }
    set windows 0
    foreach tin $in_rises {
        set a [expr {$tin + $d0 - $T / 4.0}]
        set b [expr {$a + $T}]
        if {$b > $tend} { break }
        set nr 0
        set nf 0
        foreach x $st_rises { if {$x >= $a && $x < $b} { incr nr } }
        foreach x $st_falls { if {$x >= $a && $x < $b} { incr nf } }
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
#   dL(e)    = foL(e) - t2(e), 0 < dL(e) < 2 thalf        (fine path, line L)
#   dhiL     = (dL(e1) + dL(e2)) / 2,  dloL = (dL(e4) + dL(e5)) / 2
#   rangeL   = dhiL - dloL   (rise: dL(e2) - dL(e4), fall: dL(e1) - dL(e5))
#   coverL   = rangeL / tau
# Every code bit of both lines must read hi's bit (above 0.9 vdd for a 1,
# below 0.1 vdd for a 0) at t2 and fo of e1 and e2, and lo's bit at t2 and
# fo of e4 and e5; no band bit may cross its threshold from e0 at t2 to e2
# at t10 and e5 at fo1 and fo2. The band is read at e0 at t2. Returns a
# dict band -> dict tau range1 range2 range_rise1 range_fall1 range_rise2
# range_fall2 dhi1 dlo1 dhi2 dlo2 cover1 cover2 (units of t, covers plain).
# Each fine output edge pairs with the t2 edge of the same index (every
# node's count and polarities are checked), so a fine path longer than
# thalf, with the next edge already in it, pairs right; the bound 2 thalf is
# where the same index could belong to the edge after next.
# Fails on another edge count or polarity, a delay out of (0, 2 thalf), the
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
                if {$d($j) <= 0 || $d($j) >= 2.0 * $thalf} {
                    error "meas::fine_windows: window $k (band $band) line $l edge e$j: fine path delay $d($j) is not between 0 and [expr {2.0 * $thalf}]"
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

# window: the part of waveform dict w (key t and signals) with t0 <= t <= t1.
# Fails when fewer than 2 samples fall in it.
proc meas::window {w t0 t1} {
    set ts [dict get $w t]
    set i0 -1
    set i1 -1
    set i 0
    foreach x $ts {
        if {$x >= $t0 && $i0 < 0} { set i0 $i }
        if {$x <= $t1} { set i1 $i }
        incr i
    }
    if {$i0 < 0 || $i1 - $i0 < 1} { error "meas::window: fewer than 2 samples in $t0 .. $t1" }
    set out {}
    dict for {k v} $w { dict set out $k [lrange $v $i0 $i1] }
    return $out
}


# read_values: the numbers of a small file of `NAME = NUMBER` lines (values
# that a deck writes for its post script, e.g. its stop time), one line for
# each of names, in any order; blank lines are skipped. Returns a dict name
# -> number. Fails on a missing file, a missing or repeated name, a name not
# asked for, a value that is not a number, or any other line.
proc meas::read_values {path names} {
    if {[catch {open $path r} fh]} { error "meas::read_values: cannot read $path" }
    set lines [split [read $fh] "\n"]
    close $fh
    set out [dict create]
    set lineno 0
    foreach text $lines {
        incr lineno
        if {[string trim $text] eq ""} { continue }
        if {![regexp {^\s*(\w+) = (\S+)\s*$} $text -> k v] || ![is_number $v]} {
            error "meas::read_values: $path line $lineno: expected `NAME = NUMBER`, got '$text'"
        }
        if {$k ni $names} { error "meas::read_values: $path line $lineno: '$k' is not one of $names" }
        if {[dict exists $out $k]} { error "meas::read_values: $path line $lineno: '$k' given twice" }
        dict set out $k [scan $v %g]
    }
    foreach k $names {
        if {![dict exists $out $k]} { error "meas::read_values: $path has no `$k = NUMBER` line" }
    }
    return $out
}

# ---------------------------------------------------------------- loop from the unpark

# unpark_settle: where the set path has settled after the unpark. codes is
# a list of set-path codes (one {m1 f1} pair a strobe rise, in order, from
# the first rise after the unpark on); a code lands up to four input cycles
# after it leaves the logic and the strobe's path is longer than a period,
# so a change reaches the strobe up to five rises late:
#   k_settle = 0 when the codes never change, else (the last k with
#   codes(k) != codes(k - 1)) + 5
# Returns k_settle (may lie past the list's end: not settled in the run).
# Fails on an empty list.
proc meas::unpark_settle {codes} {
    if {[llength $codes] == 0} { error "meas::unpark_settle: no strobe rise after the unpark" }
    set last 0
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k] ne [lindex $codes [expr {$k - 1}]]} { set last $k }
    }
    return [expr {$last == 0 ? 0 : $last + 5}]
}

# loop_figures_unpark: the loop bench's figures for a run that starts
# parked, unparks and tracks (model/loopstart.tcl, model/decks/loop.sp:
# the insertion run, which aligns before the unpark, and the step run,
# which unparks at its first logic clock), counted from the unpark.
#   w      dict from read_wrdata of loop_wave.txt, with keys t clk_in strobe
#          i_core m1_0..m1_3 (the set path's select, Gray-coded) f1_0..f1_3
#          (seconds, volts, amperes)
#   codes  dict from read_wrdata of loop_codes.txt, with keys t f2_0..f2_3
#          and cs0..cs3 (the logic's coarse_steps of the period path,
#          binary)
#   tstop  the stop time that the deck's .tran asks for (s)
#   vdd    the supply; vdd/2 is the threshold of every signal
#   park   dict from read_wrdata of loop_park.txt: t strobe_en pd_dsel
#   lsb    the fine step (s) that the lock is judged with: the block
#          table's (printed as lsb_table_ps), since the strobe moves by at
#          most a code or a coarse step in these runs
# The run must have reached its end (every file reaches tstop within 1 ps)
# and the input must have at least 20 rises. t_en = strobe_en's first rise
# through vdd/2 (the logic's unpark, at its net after the driver); ts0 = the
# strobe's first rise after t_en. Strobe edges before the first input rise
# are the start state settling (left out, with a note).
#   T_ps             median input period
#   unpark_cycle     (t_en - first input rise) / T
#   parked_edges     strobe edges from the first input rise to t_en (the
#                    park must hold the pin still: each one is an error)
#   edge_errors      parked_edges + edge_errors (see edge_errors) over the
#                    input rises from the latest one before ts0 and the
#                    strobe edges from t_en on
#   min_pulse_pct    100 * shortest complete strobe pulse, high or low, from
#                    ts0 on, / T
#   settle_cycle     (the input rise before the settled strobe rise - first
#                    input rise) / T, the settled rise k_settle of
#                    unpark_settle over the set codes (m1, f1) sampled at
#                    each rise's input rise
#   placement_err_ps largest |e| (placement_errors) over the strobe rises in
#                    the last 16 input cycles (last_cycles), which must all
#                    follow the settled rise's input rise
#   core_power_mw    1000 * -vdd * mean(i_core) over the same 16 cycles
#                    (mean_trapz); fails at or below 0 (a wrong sign or
#                    probe); the analog core's supply only: the logic runs
#                    in d_cosim and draws none, which a note says
#   lsb_table_ps     lsb
#   locked           1 when is_locked holds over those rises with lsb, m1
#                    and f1 stay put and cs does not change there; else 0
#                    with a note
#   d_trials         changes of f1 while pd_dsel is high (the alignment's
#                    trial codes after its first), d_m1 and d_f1 the set
#                    codes just before pd_dsel falls (d's last trial)
#   x_m1, x_f1       the set codes at the settled rise (X)
#   strobe_coarse_steps  changes of m1 over the set codes sampled at the
#                    input rise of each strobe rise from ts0 (the coarse
#                    steps of the strobe's multiplexer), each with a note of
#                    its input cycle, (tin - first input rise) / T, and its
#                    codes; a note gives the shortest pulse's start in the
#                    same way
# Fails, printing nothing, when the strobe is never unparked or never rises
# after it, when the set path settles after the start of the last 16 input
# cycles (the run has not settled), or as the procs it calls fail.
proc meas::loop_figures_unpark {w codes park tstop vdd lsb} {
    if {![is_number $vdd] || $vdd <= 0} { error "meas::loop_figures_unpark: vdd '$vdd' is not a positive number" }
    if {![is_number $tstop] || $tstop <= 0} { error "meas::loop_figures_unpark: stop time '$tstop' is not a positive number" }
    if {![is_number $lsb] || $lsb <= 0} { error "meas::loop_figures_unpark: fine step '$lsb' is not a positive number" }
    foreach {n d keys} [list codes $codes {f2_0 cs0 cs1 cs2 cs3} park $park {strobe_en pd_dsel}] {
        foreach k $keys { if {![dict exists $d $k]} { error "meas::loop_figures_unpark: $n has no $k" } }
    }
    set thr [expr {$vdd / 2.0}]
    set t [dict get $w t]
    set tend [lindex $t end]
    set ncyc 16
    foreach {name te} [list loop_wave $tend loop_codes [lindex [dict get $codes t] end] loop_park [lindex [dict get $park t] end]] {
        if {$te < $tstop - 1e-12} {
            error "meas::loop_figures_unpark: $name ends at [format %.1f [expr {$te * 1e12}]] ps, before the run's end [format %.1f [expr {$tstop * 1e12}]] ps: the run did not reach its end"
        }
    }
    set in_r [crossings $t [dict get $w clk_in] $thr rise]
    if {[llength $in_r] < 20} { error "meas::loop_figures_unpark: [llength $in_r] input rising edges, the run needs at least 20" }
    set T [period $in_r]
    set t_in0 [lindex $in_r 0]
    set st_r [crossings $t [dict get $w strobe] $thr rise]
    set st_f [crossings $t [dict get $w strobe] $thr fall]
    set pre 0
    foreach x [concat $st_r $st_f] { if {$x < $t_in0} { incr pre } }
    set en_r [lmap x [crossings [dict get $park t] [dict get $park strobe_en] $thr rise] {expr {$x >= $t_in0 ? $x : [continue]}}]
    if {[llength $en_r] == 0} {
        error "meas::loop_figures_unpark: the logic never unparked the strobe (strobe_en does not rise after the first input rise): the alignment did not end in the run"
    }
    set t_en [lindex $en_r 0]
    set parked 0
    foreach x [concat $st_r $st_f] { if {$x >= $t_in0 && $x < $t_en} { incr parked } }
    set st_r [lmap x $st_r {expr {$x >= $t_en ? $x : [continue]}}]
    set st_f [lmap x $st_f {expr {$x >= $t_en ? $x : [continue]}}]
    if {[llength $st_r] == 0} { error "meas::loop_figures_unpark: the strobe does not rise after the unpark" }
    set ts0 [lindex $st_r 0]

    # the alignment: f1's changes while pd_dsel is high, its last codes
    set pt [dict get $park t]
    set ds_r [crossings $pt [dict get $park pd_dsel] $thr rise]
    set ds_f [crossings $pt [dict get $park pd_dsel] $thr fall]
    set m1names {m1_0 m1_1 m1_2 m1_3}
    set f1names {f1_0 f1_1 f1_2 f1_3}
    set code_at {{tx} {
        upvar 1 t t w w thr thr m1names m1names f1names f1names
        list [gray_to_bin [bits_to_code [lmap n $m1names {sample_at $t [dict get $w $n] $tx}] $thr]] \
             [bits_to_code [lmap n $f1names {sample_at $t [dict get $w $n] $tx}] $thr]
    } ::meas}
    set out {}
    if {$pre} { lappend out note "$pre strobe transition(s) before the first input rising edge (start state settling) are left out" }
    lappend out T_ps [format %.3f [expr {$T * 1e12}]]
    lappend out unpark_cycle [format %.2f [expr {($t_en - $t_in0) / $T}]]
    if {[llength $ds_f]} {
        set tdf [lindex $ds_f 0]
        set tdr [expr {[llength $ds_r] && [lindex $ds_r 0] < $tdf ? [lindex $ds_r 0] : [lindex $t 0]}]
        set trials 0
        set prev {}
        # f1 at each input rise while pd_dsel is high; changes counted
        foreach tin $in_r {
            if {$tin < $tdr || $tin >= $tdf} { continue }
            set c [apply $code_at $tin]
            if {$prev ne {} && $c ne $prev} { incr trials }
            set prev $c
        }
        lassign [apply $code_at [expr {$tdf - 20e-12}]] dm df
        lappend out d_trials $trials d_m1 $dm d_f1 $df
    } else {
        lappend out note "pd_dsel does not fall in the run: the alignment's codes are not given"
    }

    # edges from the unpark
    set tinu [latest_before $in_r $ts0]
    if {$tinu eq {}} { error "meas::loop_figures_unpark: no input rise before the strobe's first rise" }
    set in_u [lmap x $in_r {expr {$x >= $tinu ? $x : [continue]}}]
    lappend out parked_edges $parked
    lappend out edge_errors [expr {$parked + [edge_errors $in_u $st_r $st_f $T $tend]}]
    set pw [pulse_widths $st_r $st_f $ts0]
    set widths [concat [dict get $pw high] [dict get $pw low]]
    if {[llength $widths] == 0} { error "meas::loop_figures_unpark: the strobe has no complete pulse after the unpark" }
    set wmin [least $widths]
    lappend out min_pulse_pct [format %.2f [expr {100.0 * $wmin / $T}]]
    # where the shortest pulse starts: the strobe edge from ts0 on that
    # opens it (high: a rise, low: a fall)
    set ed [lsort -real -index 0 [concat [lmap x $st_r {expr {$x >= $ts0 ? [list $x high] : [continue]}}] \
                                         [lmap x $st_f {expr {$x >= $ts0 ? [list $x low] : [continue]}}]]]
    foreach a [lrange $ed 0 end-1] b [lrange $ed 1 end] {
        if {abs(([lindex $b 0] - [lindex $a 0]) - $wmin) < 1e-15} {
            lappend out note "the shortest pulse, [lindex $a 1], [format %.1f [expr {$wmin * 1e12}]] ps, starts at input cycle [format %.2f [expr {([lindex $a 0] - $t_in0) / $T}]]"
            break
        }
    }

    # settle and the window
    set pe [placement_errors $in_r $st_r $T]
    set sc [lmap p $pe {apply $code_at [lindex $p 1]}]
    # the strobe multiplexer's coarse steps: changes of m1 over the set
    # codes sampled at each strobe rise's input rise, each noted with its
    # input cycle and the codes before and after
    set nsteps 0
    foreach a [lrange $sc 0 end-1] b [lrange $sc 1 end] p [lrange $pe 1 end] {
        if {[lindex $a 0] != [lindex $b 0]} {
            incr nsteps
            lappend out note "coarse step of the strobe's multiplexer at input cycle [format %.2f [expr {([lindex $p 1] - $t_in0) / $T}]]: (m1, f1) ([join $a {, }]) to ([join $b {, }]), [expr {[lindex $b 0] < [lindex $a 0] ? {down} : {up}}]"
        }
    }
    lappend out strobe_coarse_steps $nsteps
    set k [unpark_settle $sc]
    if {$k >= [llength $pe]} {
        error "meas::loop_figures_unpark: the set path has not settled in the run (its codes change up to the last strobe rises): no placement"
    }
    set tin_s [lindex $pe $k 1]
    lassign [last_cycles $in_r $ncyc] wa wb
    if {$tin_s > $wa} {
        error "meas::loop_figures_unpark: the set path settled at input cycle [format %.2f [expr {($tin_s - $t_in0) / $T}]], inside the last $ncyc cycles (from [format %.2f [expr {($wa - $t_in0) / $T}]]): not settled in the run, no placement"
    }
    set es {}
    set cw {}
    foreach p $pe c $sc {
        lassign $p ts tin e
        if {$ts >= $wa && $ts < $wb} { lappend es $e; lappend cw $c }
    }
    if {[llength $es] == 0} { error "meas::loop_figures_unpark: no strobe rise in the window" }
    lappend out settle_cycle [format %.2f [expr {($tin_s - $t_in0) / $T}]]
    lappend out placement_err_ps [format %.3f [expr {[worst_abs $es] * 1e12}]]
    set power [avg_power $t [dict get $w i_core] $vdd $wa $wb]
    if {$power <= 0} { error "meas::loop_figures_unpark: core power [format %.4g [expr {$power * 1e3}]] mW is not above zero (the supply current's sign or its probe is wrong)" }
    lappend out core_power_mw [format %.4f [expr {$power * 1e3}]]
    lappend out note "core_power_mw is the analog core's supply only: the logic runs in d_cosim and draws none"
    lappend out lsb_table_ps [format %.3f [expr {$lsb * 1e12}]]
    set why {}
    if {![is_locked $es $lsb]} { lappend why "a phase of the window lies more than lsb_table_ps from their mean" }
    if {[llength [lsort -unique $cw]] > 1} { lappend why "the set codes change in the window" }
    set ct [dict get $codes t]
    set csn {cs0 cs1 cs2 cs3}
    set cs_a [bits_to_code [lmap n $csn {sample_at $ct [dict get $codes $n] $wa}] $thr]
    set cs_b [bits_to_code [lmap n $csn {sample_at $ct [dict get $codes $n] $wb}] $thr]
    if {$cs_a != $cs_b} { lappend why "the logic applied a coarse step in the window (cs $cs_a to $cs_b)" }
    if {[llength $why]} {
        lappend out note "locked = 0: [join $why {; }]"
        lappend out locked 0
    } else {
        lappend out locked 1
    }
    lassign [lindex $sc $k] xm xf
    lappend out x_m1 $xm x_f1 $xf
    return $out
}

# ---------------------------------------------------------------- divider

# count_in: how many of the ascending times lie in [a, b).
proc meas::count_in {times a b} {
    set n 0
    foreach x $times {
        if {$x >= $b} { break }
        if {$x >= $a} { incr n }
    }
    return $n
}

# div_errors: the errors of a divide-by-8 run (tspc_div8 behind rx) from its
# waves: t, the input clk_in, the reset rst_n and the output clk_log, all
# read at vdd/2 unless said. Counting is by input rising edges, not by time,
# so that a stop of the input (the reference lost and back) is no error in
# itself. With trel the release (rst_n's first rise), r(j) and f(j) the
# output's rises and falls after trel, e(i) all of them in time order, and
# n(a, b) the count of input rises in [a, b):
#   release  1 when clk_log > vdd/2 at trel (the reset did not clear it)
#   glitch   |R(0.2) - R(0.5)| + |R(0.8) - R(0.5)| + |F(0.2) - F(0.5)|
#            + |F(0.8) - F(0.5)|, R(x), F(x) the output's rises and falls at
#            x * vdd after trel: a runt or a dip that crosses 20% or 80% of
#            the supply without crossing the middle
#   first    1 when the output never rises, or when n(trel, r(0)) > 10: the
#            first rise is due at the fourth input rise after the release,
#            and the divider's delay is under 2 periods (8 + 2 is the bound)
#   period   sum over j of [n(r(j), r(j+1)) != 8]
#   half     sum over i of [n(e(i), e(i+1)) != 4, or e(i), e(i+1) of the
#            same direction]
#   last     the edges missing at the end: with m = n(e(last), tend),
#            floor((m - 2) / 4) when m >= 6 (an edge is due at the fourth
#            input rise, plus under 2 periods of delay), else 0
#   errors   the sum of the six
# Returns a dict with the six counts, errors, and periods (the count of
# output periods, rises after the first). Fails when a waveform is malformed,
# rst_n never rises or the input has no rising edge.
proc meas::div_errors {t clk_in rst_n clk_log vdd} {
    if {![is_number $vdd] || $vdd <= 0} { error "meas::div_errors: vdd '$vdd' is not a positive number" }
    set thr [expr {$vdd / 2.0}]
    set rel [crossings $t $rst_n $thr rise]
    if {![llength $rel]} { error "meas::div_errors: rst_n is never released" }
    set trel [lindex $rel 0]
    set in_r [crossings $t $clk_in $thr rise]
    if {![llength $in_r]} { error "meas::div_errors: the input has no rising edge" }
    set tend [lindex $t end]
    set after {}
    foreach x {0.2 0.5 0.8} {
        foreach dir {rise fall} {
            set e [crossings $t $clk_log [expr {$x * $vdd}] $dir]
            dict set after $x $dir [lmap y $e {expr {$y >= $trel ? $y : [continue]}}]
        }
    }
    set r [dict get $after 0.5 rise]
    set f [dict get $after 0.5 fall]
    set c [dict create release 0 glitch 0 first 0 period 0 half 0 last 0]
    if {[sample_at $t $clk_log $trel] > $thr} { dict set c release 1 }
    set g 0
    foreach dir {rise fall} {
        set n5 [llength [dict get $after 0.5 $dir]]
        foreach x {0.2 0.8} { incr g [expr {abs([llength [dict get $after $x $dir]] - $n5)}] }
    }
    dict set c glitch $g
    if {![llength $r]} {
        dict set c first 1
    } elseif {[count_in $in_r $trel [lindex $r 0]] > 10} {
        dict set c first 1
    }
    set np 0
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
        if {[count_in $in_r $a $b] != 8} { incr np }
    }
    dict set c period $np
    # edges from the first output rise on, in time order
    set edges {}
    if {[llength $r]} {
        foreach x $r { lappend edges [list $x r] }
        foreach x $f { if {$x > [lindex $r 0]} { lappend edges [list $x f] } }
        set edges [lsort -real -index 0 $edges]
    }
    set nh 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {[lindex $a 1] eq [lindex $b 1] || [count_in $in_r [lindex $a 0] [lindex $b 0]] != 4} { incr nh }
    }
    dict set c half $nh
    set tlast [expr {[llength $edges] ? [lindex $edges end 0] : $trel}]
    set m [count_in $in_r $tlast [expr {$tend + 1.0}]]
    dict set c last [expr {$m >= 6 ? ($m - 2) / 4 : 0}]
    set sum 0
    foreach k {release glitch first period half last} { incr sum [dict get $c $k] }
    dict set c errors $sum
    dict set c periods [expr {max(0, [llength $r] - 1)}]
    return $c
}
# ---------------------------------------------------------------- park gate

# park_figures: the park gate's figures from its cell bench's wave (dict of
# t q en out clr, read_wrdata), all crossings at vdd/2, times in seconds:
#   a q high pulse is [qr, qf); it passed when an out rise lies in
#   [qr, qr + T/2) (T the median q period), else it was parked;
#   delay_rise = out rise - qr, delay_fall = out fall - qf of each passed
#   pulse (largest of each, ps);
#   cut_pulses = passed pulses with |(of - or) - (qf - qr)| > 3 ps, plus out
#   rises between q's first rise and last fall that no q pulse explains;
#   min_high_pct, min_low_pct = 100 * shortest out high and low pulse / T,
#   between q's first rise and its last fall;
#   clr_parks = 1 when out stays below vdd/2 from clr's rise + 50 ps to the
#   end and q stands high there (so that clr, not q, parked it).
# Fails when q has under 3 rises, or clr never rises.
proc meas::park_figures {w vdd} {
    set t [dict get $w t]
    set thr [expr {$vdd / 2.0}]
    set qr [crossings $t [dict get $w q] $thr rise]
    set qf [crossings $t [dict get $w q] $thr fall]
    set or_ [crossings $t [dict get $w out] $thr rise]
    set of [crossings $t [dict get $w out] $thr fall]
    set cr [crossings $t [dict get $w clr] $thr rise]
    if {[llength $qr] < 3} { error "meas::park_figures: q has [llength $qr] rises, at least 3 needed" }
    if {[llength $cr] == 0} { error "meas::park_figures: clr never rises" }
    set tclr [lindex $cr 0]
    set T [period $qr]
    set passed 0
    set parked 0
    set cut 0
    set drise {}
    set dfall {}
    set used {}
    foreach r $qr {
        set f {}
        foreach x $qf { if {$x > $r} { set f $x; break } }
        if {$f eq {} || $r >= $tclr} { continue }
        set hit {}
        foreach x $or_ { if {$x >= $r && $x < $r + $T / 2.0} { set hit $x; break } }
        if {$hit eq {}} { incr parked; continue }
        incr passed
        lappend used $hit
        set ofall {}
        foreach x $of { if {$x > $hit} { set ofall $x; break } }
        if {$ofall eq {}} { incr cut; continue }
        lappend drise [expr {$hit - $r}]
        lappend dfall [expr {$ofall - $f}]
        if {abs(($ofall - $hit) - ($f - $r)) > 3e-12} { incr cut }
    }
    # an out rise that no q pulse explains, between q's first rise and its
    # last fall (before: the start state; after: q stands high, which
    # clr_parks judges)
    set ta [lindex $qr 0]
    set tb [lindex $qf end]
    foreach x $or_ { if {$x ni $used && $x >= $ta && $x < $tb} { incr cut } }
    # out pulses before clr
    set rb {}
    set fb {}
    foreach x $or_ { if {$x >= $ta && $x < $tb} { lappend rb $x } }
    foreach x $of { if {$x >= $ta && $x < $tb} { lappend fb $x } }
    set pw [pulse_widths $rb $fb]
    set hi [dict get $pw high]
    set lo [dict get $pw low]
    if {[llength $hi] == 0 || [llength $lo] == 0} {
        error "meas::park_figures: out made no whole high and low pulse before clr"
    }
    # clr parks: out low from tclr + 50 ps on, with q high there
    set ta [expr {$tclr + 50e-12}]
    set clr_parks 1
    foreach tk $t vo [dict get $w out] vq [dict get $w q] {
        if {$tk < $ta} { continue }
        if {$vo > $thr || $vq < $thr} { set clr_parks 0; break }
    }
    return [dict create \
        delay_rise_ps [format %.2f [expr {[tcl::mathfunc::max {*}$drise] * 1e12}]] \
        delay_fall_ps [format %.2f [expr {[tcl::mathfunc::max {*}$dfall] * 1e12}]] \
        cut_pulses $cut passed_pulses $passed parked_pulses $parked \
        min_high_pct [format %.2f [expr {100.0 * [least $hi] / $T}]] \
        min_low_pct [format %.2f [expr {100.0 * [least $lo] / $T}]] \
        clr_parks $clr_parks]
}
