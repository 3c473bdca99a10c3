# blockmeas.tcl: the model bench's block measurements (product code).
#
# Turns the waveforms that the model bench's decks (model/decks/*.sp) write
# into the per-block delays of the behavioural model, and takes the kit's
# flip-flop cell from its netlist for the dff deck. Every proc lives in
# namespace blk, works in seconds (as ngspice writes them) unless it says ps, and fails
# (Tcl error, message starting with its name) when an input is missing,
# malformed or lacks an edge: no proc returns a zero or a default in place of
# a figure that it could not measure.
#
# Usage: source model/blockmeas.tcl (it sources scripts/meas.tcl).

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. scripts meas.tcl]

namespace eval blk {}

# first_after: the first value of the ascending list times strictly after t0,
# or {} when there is none.
proc blk::first_after {times t0} {
    foreach x $times { if {$x > $t0} { return $x } }
    return {}
}

# edges: the crossings of signal name of waveform dict w at thr, direction
# dir (rise or fall). Fails when w has no such signal.
proc blk::edges {w name thr dir} {
    if {![dict exists $w $name]} { error "blk::edges: no signal '$name'" }
    return [meas::crossings [dict get $w t] [dict get $w $name] $thr $dir]
}

# delay: the delay from the nth (1 = first) crossing of signal a in direction
# da to the first crossing of signal b in direction db after it,
#   d = t_b - t_a(n),   t_b = first crossing of b after t_a(n).
# Fails when a has fewer than n such crossings or b none after it.
proc blk::delay {w a da b db thr {n 1}} {
    set ta [lindex [edges $w $a $thr $da] [expr {$n - 1}]]
    if {$ta eq {}} { error "blk::delay: $a has no ${da} crossing number $n" }
    set tb [first_after [edges $w $b $thr $db] $ta]
    if {$tb eq {}} { error "blk::delay: $b has no $db crossing after $a's at $ta" }
    return [expr {$tb - $ta}]
}

# ps: seconds to ps, rounded to 0.001 ps.
proc blk::ps {x} { return [format %.3f [expr {$x * 1e12}]] }

# check_delay: fails unless d (seconds) is a delay between 0 and dmax.
proc blk::check_delay {who name d dmax} {
    if {![string is double -strict $d] || $d <= 0 || $d >= $dmax} {
        error "$who: $name = $d s is not a delay between 0 and $dmax s"
    }
}

# line_delays: the line deck's delays for one band, in ps. w holds clk_pad,
# clk_rx, cdc_out, t8, t9, ck_tdc, mo1, mo2, fo1, fo2, clk_rx2, ckh0, ckh1
# (one input pulse: a rising and a falling edge); thr = vdd/2. For each
# direction x (r: the input's rising edge, f: its falling edge; every block
# is non-inverting, so an output edge has its input's direction):
#   t_rx_x    = t(clk_rx) - t(clk_pad)             receiver
#   t_cdc_x   = t(cdc_out) - t(clk_rx)             constant delay cell
#   tau_x     = (t(t8) - t(cdc_out)) / 8           one cell of the band (cells 1..8)
#   t_vdc0_x  = t(ck_tdc) - t(clk_rx)              vdc with hb = 0, the TDC's clock
#   t_hb_x    = t(ckh1) - t(ckh0)                  what hb = 1 adds (the vdc pair)
#   t_mux1_x  = t(mo1) - t(t8)                     multiplexer 1, tap 8
#   t_mux2_x  = t(mo2) - t(t9)                     multiplexer 2, tap 9
#   t_fine1_x = t(fo1) - t(mo1)                    fine line 1 at its code
#   t_fine2_x = t(fo2) - t(mo2)                    fine line 2 at its code
# Every delay must lie in 0 .. 200 ps, t_hb in 0 .. 100 ps, or the run lost
# or misordered an edge. Returns a dict of these names.
proc blk::line_delays {w thr} {
    set out {}
    foreach {x da} {r rise f fall} {
        set d(t_rx) [delay $w clk_pad $da clk_rx $da $thr]
        set d(t_cdc) [delay $w clk_rx $da cdc_out $da $thr]
        set d(tau) [expr {[delay $w cdc_out $da t8 $da $thr] / 8.0}]
        set d(t_vdc0) [delay $w clk_rx $da ck_tdc $da $thr]
        # hb: both vdc of the pair start from the same receiver edge
        set a [lindex [edges $w clk_rx2 $thr $da] 0]
        if {$a eq {}} { error "blk::line_delays: clk_rx2 has no $da crossing" }
        set h0 [first_after [edges $w ckh0 $thr $da] $a]
        set h1 [first_after [edges $w ckh1 $thr $da] $a]
        if {$h0 eq {} || $h1 eq {}} { error "blk::line_delays: the vdc pair lost its $da edge" }
        set d(t_hb) [expr {$h1 - $h0}]
        if {$d(t_hb) <= 0 || $d(t_hb) >= 100e-12} {
            error "blk::line_delays: t_hb_$x = $d(t_hb) s is not a delay between 0 and 100 ps"
        }
        set d(t_mux1) [delay $w t8 $da mo1 $da $thr]
        set d(t_mux2) [delay $w t9 $da mo2 $da $thr]
        set d(t_fine1) [delay $w mo1 $da fo1 $da $thr]
        set d(t_fine2) [delay $w mo2 $da fo2 $da $thr]
        foreach n {t_rx t_cdc tau t_vdc0 t_mux1 t_mux2 t_fine1 t_fine2} {
            check_delay blk::line_delays ${n}_$x $d($n) 200e-12
        }
        foreach n {t_rx t_cdc tau t_vdc0 t_hb t_mux1 t_mux2 t_fine1 t_fine2} {
            dict set out ${n}_$x [ps $d($n)]
        }
    }
    return $out
}

# interp_codes: a per-code delay table of 16 values from measured pairs
# {code delay ...}. Codes measured more than once take the mean of their
# values; a code between two measured codes a < c < b is interpolated
# linearly,
#   d(c) = d(a) + (d(b) - d(a)) * (c - a) / (b - a).
# Fails when a code is not an integer in 0..15, a delay is not a number, or
# code 0 or 15 was not measured (no extrapolation).
proc blk::interp_codes {pairs} {
    if {[llength $pairs] % 2} { error "blk::interp_codes: odd list of code delay pairs" }
    array set sum {}
    array set cnt {}
    foreach {c d} $pairs {
        if {![string is integer -strict $c] || $c < 0 || $c > 15} {
            error "blk::interp_codes: '$c' is not a code 0..15"
        }
        if {![string is double -strict $d]} { error "blk::interp_codes: delay '$d' is not a number" }
        set c [expr {int($c)}]
        if {![info exists sum($c)]} { set sum($c) 0.0; set cnt($c) 0 }
        set sum($c) [expr {$sum($c) + $d}]
        incr cnt($c)
    }
    foreach c {0 15} {
        if {![info exists sum($c)]} { error "blk::interp_codes: code $c was not measured" }
    }
    set known [lsort -integer [array names sum]]
    set out {}
    for {set c 0} {$c < 16} {incr c} {
        if {[info exists sum($c)]} {
            lappend out [expr {$sum($c) / $cnt($c)}]
            continue
        }
        set a -1
        set b -1
        foreach k $known { if {$k < $c} { set a $k } elseif {$b < 0} { set b $k } }
        set da [expr {$sum($a) / $cnt($a)}]
        set db [expr {$sum($b) / $cnt($b)}]
        lappend out [expr {$da + ($db - $da) * ($c - $a) / double($b - $a)}]
    }
    return $out
}

# pd_figures: a phase detector's decision point and clock-to-output from
# the pd deck (a vernier: the data's edge moves against the clock's by a
# small step every cycle). w holds the detector's data dname, clock cname
# and output qname; thr = vdd/2; ddir is the data edge that is timed (rise
# or fall). For each rising clock crossing tc(k) with a ddir data crossing
# td within half a clock period of it:
#   x(k) = td - tc          (positive: the data edge comes after the clock's)
#   q(k) = q at tc(k) + 0.75 * Tc, read as a bit at thr  (Tc: median clock period)
#   r(k) = q(k) for a rising data edge, 1 - q(k) for a falling one
#          (r = 1: the new level was read, the data edge was early enough)
# The decision point is where r turns from 1 to 0:
#   offset = (max{x : r = 1} + min{x : r = 0}) / 2
# which must have max{x : r = 1} < min{x : r = 0} (a reading that is not
# monotonic in x fails). Clock to output: from tc(k) to q's first crossing
# after it, for the first cycle whose q differs from the cycle before:
#   t_q_rise = t(q rise) - tc  (q 0 to 1),  t_q_fall = t(q fall) - tc  (1 to 0)
# Returns a dict offset_ps, step_ps (the bracket's width,
#   step = min{x : r = 0} - max{x : r = 1},
# the offset's resolution: the decision lies within +-step/2 of offset; a
# sweep that moves its data by whole steps part way, as the pd deck's does,
# leaves wider gaps elsewhere, which do not count) and t_q_rise and/or
# t_q_fall (ps), whichever change occurred. Fails unless both readings
# occur, at least 3 cycles each.
proc blk::pd_figures {w dname cname qname thr ddir} {
    if {$ddir ni {rise fall}} { error "blk::pd_figures: data edge '$ddir' is not rise or fall" }
    set t [dict get $w t]
    set tcs [edges $w $cname $thr rise]
    set tds [edges $w $dname $thr $ddir]
    set qr [edges $w $qname $thr rise]
    set qf [edges $w $qname $thr fall]
    set Tc [meas::period $tcs]
    set xs {}
    set ones {}
    set zeros {}
    set prev {}
    set out {}
    foreach tc $tcs {
        set tsamp [expr {$tc + 0.75 * $Tc}]
        if {$tsamp > [lindex $t end]} { break }
        set best {}
        foreach td $tds {
            if {abs($td - $tc) < $Tc / 2.0} { set best $td }
        }
        if {$best eq {}} { continue }
        set x [expr {$best - $tc}]
        set bit [expr {[meas::sample_at $t [dict get $w $qname] $tsamp] > $thr ? 1 : 0}]
        set r [expr {$ddir eq "rise" ? $bit : 1 - $bit}]
        lappend xs $x
        if {$r} { lappend ones $x } else { lappend zeros $x }
        if {$prev ne {} && $bit != $prev} {
            if {$bit && ![dict exists $out t_q_rise]} {
                set tq [first_after $qr $tc]
                if {$tq ne {}} { dict set out t_q_rise [expr {$tq - $tc}] }
            }
            if {!$bit && ![dict exists $out t_q_fall]} {
                set tq [first_after $qf $tc]
                if {$tq ne {}} { dict set out t_q_fall [expr {$tq - $tc}] }
            }
        }
        set prev $bit
    }
    if {[llength $ones] < 3 || [llength $zeros] < 3} {
        error "blk::pd_figures: [llength $ones] cycles read the new level and [llength $zeros] the old, at least 3 each needed"
    }
    set hi1 [tcl::mathfunc::max {*}$ones]
    set lo0 [tcl::mathfunc::min {*}$zeros]
    if {$hi1 >= $lo0} {
        error "blk::pd_figures: the reading is not monotonic in the data's delay (new level read at [ps $hi1] ps, old at [ps $lo0] ps)"
    }
    set res [dict create offset_ps [ps [expr {($hi1 + $lo0) / 2.0}]] step_ps [ps [expr {$lo0 - $hi1}]]]
    foreach k {t_q_rise t_q_fall} {
        if {[dict exists $out $k]} {
            check_delay blk::pd_figures $k [dict get $out $k] 200e-12
            dict set res $k [ps [dict get $out $k]]
        }
    }
    return $res
}

# tcq: a flop's clock-to-output, from its clock cname and output qname in w
# (thr = vdd/2). For each crossing tq of q, from the latest rising clock
# crossing before it:
#   d = tq - (latest clock rise before tq)
#   t_q_rise = median d over q's rises,  t_q_fall = median d over its falls
# Fails unless q rises and falls at least twice each after a clock rise.
proc blk::tcq {w cname qname thr} {
    set tcs [edges $w $cname $thr rise]
    set out {}
    foreach {name dir} {t_q_rise rise t_q_fall fall} {
        set ds {}
        foreach tq [edges $w $qname $thr $dir] {
            set tc [meas::latest_before $tcs $tq]
            if {$tc ne {}} { lappend ds [expr {$tq - $tc}] }
        }
        if {[llength $ds] < 2} { error "blk::tcq: $qname has [llength $ds] ${dir}s after a clock rise, at least 2 needed" }
        set m [meas::median $ds]
        check_delay blk::tcq $name $m 200e-12
        dict set out $name [ps $m]
    }
    return $out
}

# strobe_delays: the strobe path from fine line 1's output to the pin (fo1,
# set_p, reset_p, strobe_q, strobe; in the line deck's segments, with the park
# gate and the strobe's feedback path on the latch's q). thr = vdd/2. On the
# nth rising and falling edge of fo1 (n = 2 by default: in a run of several
# cycles the first puts the latch into a known state; n = 1 in one segment of
# the line deck, whose latch was reset before it):
#   t_set    = t(strobe rise) - t(fo1 rise)       pulse_gen, sr_latch, out_drv
#   t_reset  = t(strobe fall) - t(fo1 fall)       inverter, pulse_gen, sr_latch, out_drv
#   t_setq   = t(strobe_q rise) - t(fo1 rise)     pulse_gen, sr_latch (the latch's q)
#   t_resetq = t(strobe_q fall) - t(fo1 fall)     inverter, pulse_gen, sr_latch
#   t_pgs    = t(set_p rise) - t(fo1 rise)        set pulse generator alone
#   t_pgr    = t(reset_p rise) - t(fo1 fall)      inverter and reset pulse generator
#   w_set    = t(set_p fall) - t(set_p rise)      set pulse width
#   w_reset  = t(reset_p fall) - t(reset_p rise)  reset pulse width
# and, when w holds fb_out (the strobe feedback path's output, strobe_fb on
# the latch's q):
#   t_fb_r   = t(fb_out rise) - t(strobe_q rise)  park gate replica, driver
#   t_fb_f   = t(fb_out fall) - t(strobe_q fall)  replica, pin, receiver, vdc
# Returns a dict of these names in ps; each must lie in 0 .. 200 ps.
proc blk::strobe_delays {w thr {n 2}} {
    set d(t_set) [delay $w fo1 rise strobe rise $thr $n]
    set d(t_reset) [delay $w fo1 fall strobe fall $thr $n]
    set d(t_setq) [delay $w fo1 rise strobe_q rise $thr $n]
    set d(t_resetq) [delay $w fo1 fall strobe_q fall $thr $n]
    set d(t_pgs) [delay $w fo1 rise set_p rise $thr $n]
    set d(t_pgr) [delay $w fo1 fall reset_p rise $thr $n]
    set names {t_set t_reset t_setq t_resetq t_pgs t_pgr w_set w_reset}
    if {[dict exists $w fb_out]} {
        set tq [lindex [edges $w fo1 $thr rise] [expr {$n - 1}]]
        set tq [first_after [edges $w strobe_q $thr rise] $tq]
        set d(t_fb_r) [delay1 $w strobe_q rise fb_out rise $thr $tq]
        set tq [lindex [edges $w fo1 $thr fall] [expr {$n - 1}]]
        set tq [first_after [edges $w strobe_q $thr fall] $tq]
        set d(t_fb_f) [delay1 $w strobe_q fall fb_out fall $thr $tq]
        lappend names t_fb_r t_fb_f
    }
    set sr [lindex [edges $w set_p $thr rise] [expr {$n - 1}]]
    set rr [lindex [edges $w reset_p $thr rise] [expr {$n - 1}]]
    if {$sr eq {} || $rr eq {}} { error "blk::strobe_delays: a pulse generator made fewer than $n pulses" }
    set sf [first_after [edges $w set_p $thr fall] $sr]
    set rf [first_after [edges $w reset_p $thr fall] $rr]
    if {$sf eq {} || $rf eq {}} { error "blk::strobe_delays: a pulse did not end" }
    set d(w_set) [expr {$sf - $sr}]
    set d(w_reset) [expr {$rf - $rr}]
    set out {}
    foreach k $names {
        check_delay blk::strobe_delays $k $d($k) 200e-12
        dict set out $k [ps $d($k)]
    }
    return $out
}

# delay1: the delay from signal a's da crossing at ta (a time, or {} when a
# had none) to b's first db crossing after it; fails when either is missing.
proc blk::delay1 {w a da b db thr ta} {
    if {$ta eq {}} { error "blk::delay1: $a has no $da crossing" }
    set tb [first_after [edges $w $b $thr $db] $ta]
    if {$tb eq {}} { error "blk::delay1: $b has no $db crossing after $a's at $ta" }
    return [expr {$tb - $ta}]
}

# line_segments: the line deck's segments (one transient, one segment a
# band), after nskip leading input pulses that are not measured (a
# conditioning pulse; the line deck as it stands has none, nskip = 0). With rs the rises of clk_pad and r(k) = rs(nskip + k),
# segment k runs from 4 ps before r(k) to 1 ps before r(k + 2) (the last two
# to the run's end): a segment's fine line edges come out after the next
# segment's pulse has entered the line, and every delay takes the first
# crossings after the segment's own input edges, which are the segment's.
# The band code b2 b1 b0 read at vdd/2 at each segment's rise must be k (the
# sequencer's counter), and at each skipped pulse's rise 0; there must be
# exactly nskip + nseg input pulses. Returns the list of windows {t0 t1}.
proc blk::line_segments {w thr {nseg 8} {nskip 0}} {
    set rs [edges $w clk_pad $thr rise]
    if {[llength $rs] != $nseg + $nskip} { error "blk::line_segments: [llength $rs] input pulses, [expr {$nseg + $nskip}] expected" }
    set t [dict get $w t]
    foreach b {b0 b1 b2} { if {![dict exists $w $b]} { error "blk::line_segments: no signal '$b'" } }
    set out {}
    for {set i 0} {$i < $nseg + $nskip} {incr i} {
        set t0 [lindex $rs $i]
        set band 0
        foreach b {b0 b1 b2} m {1 2 4} {
            if {[meas::sample_at $t [dict get $w $b] $t0] > $thr} { incr band $m }
        }
        set k [expr {$i - $nskip}]
        if {$k < 0} {
            if {$band != 0} { error "blk::line_segments: unmeasured pulse $i runs in band $band, not 0" }
            continue
        }
        if {$band != $k} { error "blk::line_segments: segment $k runs in band $band" }
        set t1 [expr {$i + 2 < $nseg + $nskip ? [lindex $rs [expr {$i + 2}]] - 1e-12 : [lindex $t end]}]
        lappend out [list [expr {$t0 - 4e-12}] $t1]
    }
    return $out
}

# code_at: the 4-bit code on signals prefix_0 (LSB) .. prefix_3 of waveform
# dict w at time t, each bit read at thr:
#   code = sum_k (v(prefix_k, t) > thr) 2^k
# Fails when a bit's signal is missing.
proc blk::code_at {w prefix t thr} {
    set c 0
    foreach k {0 1 2 3} {
        if {![dict exists $w ${prefix}_$k]} { error "blk::code_at: no signal '${prefix}_$k'" }
        if {[meas::sample_at [dict get $w t] [dict get $w ${prefix}_$k] $t] > $thr} { incr c [expr {1 << $k}] }
    }
    return $c
}

# segment_code: checks that a line deck segment ran a fine line at the
# code it is booked for: the code on prefix_0..3 (blk::code_at) must be
# code at the first rise of the fine line's input min after the window's
# start and at the first fall of its output fout after min's first fall,
# the whole time that the segment's two edges are in the fine line. ws is
# the segment's window. Fails otherwise, or when an edge is missing.
proc blk::segment_code {ws prefix min fout thr code} {
    set t0 [lindex [dict get $ws t] 0]
    set a [first_after [edges $ws $min $thr rise] $t0]
    set f [first_after [edges $ws $min $thr fall] $t0]
    if {$a eq {} || $f eq {}} { error "blk::segment_code: $min has no rise or fall in the segment" }
    set b [first_after [edges $ws $fout $thr fall] $f]
    if {$b eq {}} { error "blk::segment_code: $fout does not fall after $min's fall" }
    foreach x [list $a $b] {
        set c [code_at $ws $prefix $x $thr]
        if {$c != $code} { error "blk::segment_code: $prefix is $c at [format %.1f [expr {$x * 1e12}]] ps, not the segment's $code" }
    }
    return $code
}

# div_delays: the divider's delay from clk_rx to clk_log (the div deck),
# thr = vdd/2. Each clk_log edge comes from a rising clk_rx edge (every
# stage toggles on its clock's rising edge); for each clk_log crossing tl:
#   d = tl - (latest rising clk_rx crossing before tl)
#   t_div_r = median d over clk_log's rises,  t_div_f = over its falls
# Checks the division: between successive clk_log rises lie exactly 8
# rising clk_rx crossings. Needs at least 2 clk_log rises and 1 fall.
proc blk::div_delays {w thr} {
    set cr [edges $w clk_rx $thr rise]
    set lr [edges $w clk_log $thr rise]
    set lf [edges $w clk_log $thr fall]
    if {[llength $lr] < 2 || [llength $lf] < 1} {
        error "blk::div_delays: clk_log has [llength $lr] rises and [llength $lf] falls, at least 2 and 1 needed"
    }
    foreach a [lrange $lr 0 end-1] b [lrange $lr 1 end] {
        set n 0
        foreach x $cr { if {$x > $a && $x <= $b} { incr n } }
        if {$n != 8} { error "blk::div_delays: $n clk_rx rises between clk_log rises at $a and $b, not 8" }
    }
    foreach {name list} [list t_div_r $lr t_div_f $lf] {
        set ds {}
        foreach tl $list {
            set tc [meas::latest_before $cr $tl]
            if {$tc eq {}} { continue }
            lappend ds [expr {$tl - $tc}]
        }
        if {![llength $ds]} { error "blk::div_delays: no clk_rx rise before clk_log's edges" }
        set d [meas::median $ds]
        check_delay blk::div_delays $name $d 200e-12
        dict set out $name [ps $d]
    }
    return $out
}

# pd_start: the pd deck's data offset xs (ps) of one detector copy, from the
# line deck's t_fine2_r at the copy's fine code (f, ps) and t_vdc0_r in its
# band (v, ps), for a vernier of step ps (0.5) a cycle: the start of the
# sweep, which the pd deck then moves itself by whole steps (from cycle 3,
# on its own measure of cycle 1's x, so that the decision lies about 7
# cycles in; the fit need only put cycle 1's x within about -30 .. +44 ps)
# and whose grid of points it sets. The fit (made on the fine line of six
# loaded nodes) aims at a decision 8 steps into a sweep that no deck moves;
# with the deck's own move and the model bench's 13 cycles, it sets only
# where cycle 1 lies. The data's
# offset against the clock at the select inputs in cycle k is
# xs + D + k step, where D is the pd deck's data path (its receiver and fine
# line 2) less its clock path (receiver and vdc); the pd deck's receiver
# drives fine line 2 faster than mux16 does in the line deck. Fitted on the
# fine line of six loaded nodes at tt_0p70V_25C, ss_0p665V_105C and
# ff_0p735V_m20C, codes 0 (band 0) and 15 (band 7), from the model bench's
# runs (`signoff sim signoff/loquart.toml model --corner C`) and their pd
# deck run again with 40 cycles from 8 and 10 ps earlier (bare ngspice):
#   D     = 0.9513 f - 0.770 - v       (residuals -1.00 .. +1.51 ps)
#   x_dec = 2.239 - 0.01104 f          (the decision point at the select
#                                       inputs, 0.545 .. 1.757 ps; residuals
#                                       -0.17 .. +0.29 ps)
#   xs    = x_dec - 8 step - D
# which put the six decisions 2.78 .. 5.12 ps into the sweep before the
# deck placed itself (in the sign-off run of commit a99add7: cycles 4.5 to
# 9.5 of 16). The former fit (on the fine line of two loaded nodes, whose
# code-15 decision lay 6 ps off its D) put the code-15 decision before the
# sweep's start at all three corners: a fit goes stale with the fine line,
# hence the deck's own placement.
# Fails unless f, v and step are numbers and step > 0.
proc blk::pd_start {f v step} {
    foreach x [list $f $v $step] {
        if {![string is double -strict $x]} { error "blk::pd_start: '$x' is not a number" }
    }
    if {$step <= 0} { error "blk::pd_start: step $step is not positive" }
    set D [expr {0.9513 * $f - 0.770 - $v}]
    set xdec [expr {2.239 - 0.01104 * $f}]
    return [format %.3f [expr {$xdec - 8.0 * $step - $D}]]
}

# run_cpu: the CPU time of the ngspice process of the run in folder d, from
# cpu.txt, which the run's shell writes with its builtin times right after
# it has waited for ngspice (its second line: the user and system time of
# the shell's waited-for children, ngspice alone, as "XmY.YYYs XmY.YYYs"):
#   user = 60 X + Y (first field),  system = 60 X + Y (second field)
# Returns {user system} in s. Fails when the file is missing or its second
# line is not two such times.
proc blk::run_cpu {d} {
    set p [file join $d cpu.txt]
    if {[catch {open $p} fh]} { error "blk::run_cpu: no $p" }
    set lines [split [string trim [read $fh]] "\n"]; close $fh
    set re {^\s*([0-9]+)m([0-9]+(?:\.[0-9]+)?)s\s+([0-9]+)m([0-9]+(?:\.[0-9]+)?)s\s*$}
    if {[llength $lines] != 2 || ![regexp $re [lindex $lines 1] -> um us sm ss]} {
        error "blk::run_cpu: $p does not hold the shell's two lines of times"
    }
    return [list [expr {60 * $um + $us}] [expr {60 * $sm + $ss}]]
}

# run_cost: a run's cost from its folder d, for a note: "C s of CPU (user U,
# system S)" from the ngspice process (blk::run_cpu: C = U + S), "W s of
# analysis (wall)" where the log gives ngspice's Total analysis time, which
# is wall-clock time, not CPU, then "N iterations, M time points" from the
# deck's rusage lines. "CPU not read" where cpu.txt is missing or garbled;
# "?" where the log or its iterations or time points are missing.
proc blk::run_cost {d} {
    if {[catch {open [file join $d run.log]} fh]} { return ? }
    set log [read $fh]; close $fh
    if {![regexp {Transient iterations = ([0-9]+)} $log -> it] ||
        ![regexp {Transient timepoints = ([0-9]+)} $log -> tp]} { return ? }
    set cost {}
    if {[catch {run_cpu $d} us]} {
        lappend cost "CPU not read"
    } else {
        lassign $us u s
        lappend cost "[format %.0f [expr {$u + $s}]] s of CPU (user [format %.1f $u], system [format %.1f $s])"
    }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> w]} {
        lappend cost "[format %.0f $w] s of analysis (wall)"
    }
    lappend cost "$it iterations, $tp time points"
    return [join $cost ", "]
}

# mean: the mean of a list of numbers. Fails on an empty list.
proc blk::mean {values} {
    if {![llength $values]} { error "blk::mean: empty list" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# land_delays: the landing delays from the land deck (mo: the multiplexer's
# output; sel_old, sel_new: the select device gates of the first and the
# second tap, mux16's landing latches sel7 and sel8; fo: the fine line's
# output; fq: bit 3 of the landed fine code; fen: mux16's landing enable
# into fine_land). thr = vdd/2. The select lands on mux16's own output's
# rising edge, the fine code on the fine line's output's rising edge while
# fen is high (mux16's header, fine_land's header). The select steps from
# the old tap to the new and back; the fine code's bit 3 from 0 to 1 and
# back:
#   t_land_a  = t(sel_new rise) - t(latest mo rise before it)
#   t_land_b  = t(sel_old rise, after its fall) - t(latest mo rise before it)
#   t_land    = (t_land_a + t_land_b) / 2      the select's landing after mo
#   t_fland_a = t(fq rise) - t(latest mo rise before it)
#   t_fland_b = t(fq fall, after that rise) - t(latest mo rise before it)
#   t_fland   = (t_fland_a + t_fland_b) / 2    the code's landing after mo
# fq is the landed code for the loads of the fine line's first group of
# loaded nodes (a0, a1, n1), which fine_land lands while n1 is high, and n1
# follows the fine line's input mo by four inverters: the landing is timed
# from mo, the edge that the select lands on.  Each must lie in 0 .. 200
# ps; sel_old must fall (the first step lets the old tap go) and rise again, fq rise and fall again,
# and fen must stand above thr at each fine landing (fine_land loads only
# while fen is high: a code that changed with fen low is not its landing),
# or the proc fails.
# edge is the landing phase's edge of mo: rise (lph low, as above) or fall
# (lph high: the select lands on mo's fall, the fine code in the fine
# line's low phase), and every "mo rise" above reads "mo edge" of that
# direction:
#   t_land_X  = t(select change) - t(latest mo edge before it), and so on,
# but for the fall the code's landing is the step back's alone,
#   t_fland   = t_fland_b
# since the first step's code flows through the landing clock where it
# closes late (model/decks/land.sp's header).
# Returns a dict of t_land, t_fland and the four parts (ps).
proc blk::land_delays {w thr {edge rise}} {
    if {$edge ni {rise fall}} { error "blk::land_delays: edge '$edge' is not rise or fall" }
    set mr [edges $w mo $thr $edge]
    if {![dict exists $w fen]} { error "blk::land_delays: no fen in the wave" }
    set tn [lindex [edges $w sel_new $thr rise] 0]
    if {$tn eq {}} { error "blk::land_delays: sel_new never rises" }
    set tof [first_after [edges $w sel_old $thr fall] 0.0]
    if {$tof eq {}} { error "blk::land_delays: sel_old never falls" }
    set tor [first_after [edges $w sel_old $thr rise] $tof]
    if {$tor eq {}} { error "blk::land_delays: sel_old does not rise again" }
    set tqr [lindex [edges $w fq $thr rise] 0]
    if {$tqr eq {}} { error "blk::land_delays: fq never rises" }
    set tqf [first_after [edges $w fq $thr fall] $tqr]
    if {$tqf eq {}} { error "blk::land_delays: fq does not fall again" }
    set out {}
    foreach {name tx list} [list t_land_a $tn $mr t_land_b $tor $mr t_fland_a $tqr $mr t_fland_b $tqf $mr] {
        set tc [meas::latest_before $list $tx]
        if {$tc eq {}} { error "blk::land_delays: no clock $edge before $name's landing at $tx" }
        if {[string match t_fland* $name] && [meas::sample_at [dict get $w t] [dict get $w fen] $tx] <= $thr} {
            error "blk::land_delays: fen is low at $name's landing at $tx"
        }
        check_delay blk::land_delays $name [expr {$tx - $tc}] 200e-12
        set v($name) [expr {$tx - $tc}]
        dict set out $name [ps $v($name)]
    }
    dict set out t_land [ps [expr {($v(t_land_a) + $v(t_land_b)) / 2.0}]]
    if {$edge eq "rise"} {
        dict set out t_fland [ps [expr {($v(t_fland_a) + $v(t_fland_b)) / 2.0}]]
    } else {
        dict set out t_fland [ps $v(t_fland_b)]
    }
    return $out
}

# kit_cell: the subcircuit CELL of the kit's cell netlist PATH (a parasitic
# extraction: the cell's .subckt and the PM_CELL%... subcircuits that it
# instantiates) in a form the project's decks run: devices M... become N...
# (the OSDI model's instances start with N), W= is dropped (nfin sizes the
# device), and the extraction's annotations ($X=, $w=, ...) are cut.
# Returns the text. Fails when the file or the cell is missing.
proc blk::kit_cell {path cell} {
    if {[catch {open $path r} fh]} { error "blk::kit_cell: cannot read $path" }
    set text [read $fh]
    close $fh
    # join continuation lines, then take the blocks
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set keep 0
    set found 0
    foreach line [split $text "\n"] {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} {
            set keep [expr {$name eq $cell || [string match "PM_${cell}%*" $name]}]
            if {$name eq $cell} { set found 1 }
        }
        if {!$keep} continue
        # cut the annotations
        set i [string first " \$" $l]
        if {$i >= 0} { set l [string trimright [string range $l 0 [expr {$i - 1}]]] }
        if {$l eq {} || [string match {\**} $l]} continue
        if {[regexp {^M(\S+)\s+(.*)$} $l -> dn rest]} {
            regsub -nocase {\s+W=\S+} $rest {} rest
            regsub -nocase {\sL=} $rest { l=} rest
            set l "NM$dn $rest"
        }
        lappend out $l
        if {[regexp -nocase {^\.ends} $l]} { set keep 0 }
    }
    if {!$found} { error "blk::kit_cell: no subcircuit $cell in $path" }
    return [join $out "\n"]
}
