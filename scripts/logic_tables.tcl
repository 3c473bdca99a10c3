#!/usr/bin/env tclsh
# logic_tables.tcl: the logic bench's delay table of one corner
# (tests/cases/delays_CORNER.txt, read by tests/cases/analog_model.sv) from
# the model bench's block measurements at that corner.
#
#   tclsh scripts/logic_tables.tcl CORNER RUNDIR OUT
#
# RUNDIR is a run folder of `tclsh model/model_bench.tcl tables CORNER RUNDIR`
# (make logic-tables): its delays.tcl (the block decks' table, equations in
# model/blockmeas.tcl), its header.sp (scripts/header.tcl) and tree.txt,
# which make logic-tables writes before the decks run, three lines:
#   corner CORNER
#   commit HASH            (git rev-parse --short HEAD)
#   tree clean|modified    (git status --porcelain, the tables themselves
#                           left out, empty or not)
# OUT is written whole (a generated file: never edit it by hand).
#
# Fails (exit 1, nothing written) when a file is missing, tree.txt or the
# header names another corner or process, a table entry is missing, has the
# wrong count or is no number, or a figure below comes out of its range: no
# figure is defaulted or clamped.
#
# The logic bench's format holds one figure a block, for both edges; every
# figure below is taken from the rising input edge (_r entries), ps. With
# b the band 0..7 and c the fine code 0..15 of delays.tcl's lists:
#   tau_b      = tau_r(b)                                 coarse cell, band b
#   hb_err_b   = 2 t_hb_r(b) / tau_r(b) - 1               the model's vdc adds
#                tau/2 (1 + hb_err) for hb = 1; the line deck's vdc pair
#                measures what hb = 1 adds, t_hb
#   t_rx       = t_rx_r                                   receiver
#   t_cdc      = t_cdc_r                                  constant delay cell;
#                the model's TDC clock also takes t_cdc (vdc at hb = 0), where
#                the deck measures t_vdc0_r apart (their difference: a comment)
#   t_set      = t_setq     fo1 rise to the latch's q rise (pulse_gen, sr_latch)
#   t_reset    = t_resetq   fo1 fall to the latch's q fall
#   t_park     = 0, t_drv = t_set - t_setq (strobe deck: fo1 to the pin less
#                fo1 to q, the park gate and the driver): the model takes the
#                two only as their sum, latch to pin (analog_model.sv: strobe
#                and fb_drv); no deck measures the park gate alone
#   t_rx_rep   = 0, t_cdc_rep = t_fb_r - (t_set - t_setq): the strobe feedback
#                path (circuits/strobe_fb.sp), q to its output, is t_fb_r; the
#                model runs it as t_park + t_drv + t_rx_rep + t_cdc_rep and
#                takes the last two only as their sum; no deck measures them
#                apart
#   t_mux      = mean over b of (t_mux1_r(b) + t_mux2_r(b)) / 2
#   d_sel0..3  = t_land     mux16's select landing after its output's rise
#                (the land deck steps select bit 3 alone; bits 0..2 take its
#                figure: no deck steps them)
#   d_fine     = t_fland - t_fine2_r(0): the land deck times the code's
#                landing from the fine line's input (t_fland, the mean of its
#                landings at codes 0 and 8), the format from the line's
#                output; converted at code 0, so at code c the model lands
#                t_fine2_r(c) - t_fine2_r(0) later than the circuit
#   t_fine0    = t_fine2_r(0)                             fine line 2, code 0
#   fine_range = t_fine2_r(15) - t_fine2_r(0)
#   fine1_gain = (t_fine1_r(15) - t_fine1_r(0)) / fine_range
#   t_tdc      = t_pd_r     a saff's clock to q rise (the pd deck's saff with
#                a logic flop's load, as the TDC's)
#   pd_off     = pd_offset  the detector's decision point at the selects'
#                inputs (positive: a data edge after the clock's still reads
#                early), the pd deck
#   t_pd       = t_pd_r
#   t_div      = t_div_r                                  clk_rx to clk_log rise
#   t_logic    = t_logic    the kit's DFFHQNx1_ASAP7_75t_R at the corner, CLK
#                to QN, mean of rise and fall (the dff deck)
# Ranges (a figure outside fails): every delay > 0 but t_park, t_rx_rep
# (0) and pd_off (any sign); -1 < hb_err < 1; 0.5 < fine1_gain < 2.
# Comments in OUT give what the format does not hold: fall against rise,
# t_vdc0_r against t_cdc_r, fine line 1's code 0 against line 2's, the two
# multiplexers' spread over the bands, each fine line's largest departure
# from the straight line through codes 0 and 15.
package require Tcl 8.6

proc fail {msg} { puts stderr "logic_tables.tcl: $msg"; exit 1 }

if {[llength $argv] != 3} { fail "usage: logic_tables.tcl CORNER RUNDIR OUT" }
lassign $argv corner rundir out

# read_text: a file's text; fails when it cannot be read
proc read_text {path} {
    if {[catch {open $path r} fh]} { fail "cannot read $path" }
    set t [read $fh]
    close $fh
    return $t
}

# ---- provenance: tree.txt and the header
if {![regexp {^(tt|ss|ff)_} $corner -> short]} { fail "corner '$corner' is not tt_*, ss_* or ff_*" }
set tree [read_text [file join $rundir tree.txt]]
set tlines [split [string trim $tree] "\n"]
if {[llength $tlines] != 3
    || ![regexp {^corner (\S+)$} [lindex $tlines 0] -> tcorner]
    || ![regexp {^commit ([0-9a-f]{7,40})$} [lindex $tlines 1] -> commit]
    || ![regexp {^tree (clean|modified)$} [lindex $tlines 2] -> state]} {
    fail "[file join $rundir tree.txt] is not the three lines corner, commit, tree"
}
if {$tcorner ne $corner} { fail "[file join $rundir tree.txt] is of corner $tcorner, not $corner" }
set htext [read_text [file join $rundir header.sp]]
if {![regexp {7nm_(TT|SS|FF)\.pm} $htext -> process]} { fail "[file join $rundir header.sp] includes no ASAP7 model file" }
if {[string tolower $process] ne $short} { fail "[file join $rundir header.sp] is of process $process, not corner $corner's" }
if {![regexp -line {^\.param vdd=([0-9.eE+-]+)\s*$} $htext -> vdd]} { fail "[file join $rundir header.sp] sets no vdd" }

# ---- the block decks' table
set dfile [file join $rundir delays.tcl]
set d {}
foreach line [split [read_text $dfile] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} continue
    append d $line "\n"
}
if {[catch {dict size $d}]} { fail "$dfile is not a dict of name value pairs" }
# need: entry key of delays.tcl with n numbers
proc need {key n} {
    global d dfile
    if {![dict exists $d $key]} { fail "$dfile has no $key" }
    set v [dict get $d $key]
    if {[catch {llength $v} len] || $len != $n} { fail "$dfile: $key must hold $n value(s)" }
    foreach x $v { if {![string is double -strict $x]} { fail "$dfile: $key: '$x' is not a number" } }
    return $v
}
foreach k {t_rx_r t_rx_f t_cdc_r t_cdc_f t_vdc0_r t_vdc0_f t_set t_reset t_setq t_resetq
           t_fb_r t_fb_f pd_offset t_pd_r t_pd_f t_div_r t_div_f t_land t_fland t_logic} {
    set D($k) [need $k 1]
}
foreach k {tau_r tau_f t_hb_r t_hb_f t_mux1_r t_mux1_f t_mux2_r t_mux2_f} { set D($k) [need $k 8] }
foreach k {t_fine1_r t_fine1_f t_fine2_r t_fine2_f} { set D($k) [need $k 16] }

# ---- the figures (equations in the header)
set F [dict create]
set src [dict create]
proc put {name value from} {
    global F src
    dict set F $name $value
    dict set src $name $from
}
proc mean {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }
for {set b 0} {$b < 8} {incr b} {
    set tau [lindex $D(tau_r) $b]
    if {$tau <= 0} { fail "tau_r of band $b is $tau, not a delay" }
    put tau$b $tau "tau_r($b)"
}
for {set b 0} {$b < 8} {incr b} {
    set h [expr {2.0 * [lindex $D(t_hb_r) $b] / [lindex $D(tau_r) $b] - 1.0}]
    if {$h <= -1.0 || $h >= 1.0} { fail "hb_err$b = $h lies outside -1 .. 1" }
    put hb_err$b $h "2 t_hb_r($b) / tau_r($b) - 1"
}
put t_rx $D(t_rx_r) t_rx_r
put t_cdc $D(t_cdc_r) t_cdc_r
set latch_pin [expr {$D(t_set) - $D(t_setq)}]
set rep [expr {$D(t_fb_r) - $latch_pin}]
put t_rx_rep 0.0 "0 (t_rx_rep + t_cdc_rep measured as one)"
put t_cdc_rep $rep "t_fb_r - (t_set - t_setq)"
put t_set $D(t_setq) t_setq
put t_drv $latch_pin "t_set - t_setq"
put t_reset $D(t_resetq) t_resetq
put t_park 0.0 "0 (t_park + t_drv measured as one)"
put t_mux [expr {([mean $D(t_mux1_r)] + [mean $D(t_mux2_r)]) / 2.0}] "mean of t_mux1_r and t_mux2_r over the bands"
foreach i {0 1 2 3} { put d_sel$i $D(t_land) t_land }
set f0 [lindex $D(t_fine2_r) 0]
set range [expr {[lindex $D(t_fine2_r) 15] - $f0}]
put d_fine [expr {$D(t_fland) - $f0}] "t_fland - t_fine2_r(0)"
put t_fine0 $f0 "t_fine2_r(0)"
put fine_range $range "t_fine2_r(15) - t_fine2_r(0)"
if {$range <= 0} { fail "fine_range = $range is not positive" }
set gain [expr {([lindex $D(t_fine1_r) 15] - [lindex $D(t_fine1_r) 0]) / $range}]
if {$gain <= 0.5 || $gain >= 2.0} { fail "fine1_gain = $gain lies outside 0.5 .. 2" }
put fine1_gain $gain "(t_fine1_r(15) - t_fine1_r(0)) / fine_range"
put t_tdc $D(t_pd_r) t_pd_r
put pd_off $D(pd_offset) pd_offset
put t_pd $D(t_pd_r) t_pd_r
put t_div $D(t_div_r) t_div_r
put t_logic $D(t_logic) t_logic
dict for {k v} $F {
    if {$k in {t_park t_rx_rep pd_off} || [string match hb_err* $k] || $k eq "fine1_gain"} continue
    if {$v <= 0} { fail "$k = $v ([dict get $src $k]) is not a delay" }
}

# ---- what the format does not hold (comments)
# inl: the largest departure (ps, signed) of a per-code list from the
# straight line through its codes 0 and 15
proc inl {xs} {
    set a [lindex $xs 0]
    set s [expr {([lindex $xs 15] - $a) / 15.0}]
    set worst 0.0
    for {set c 0} {$c < 16} {incr c} {
        set e [expr {[lindex $xs $c] - ($a + $c * $s)}]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    return $worst
}
proc spread {xs} { return "[format %.3f [tcl::mathfunc::min {*}$xs]] .. [format %.3f [tcl::mathfunc::max {*}$xs]]" }
set ff_notes {}
foreach {n r f} {t_rx t_rx_r t_rx_f t_cdc t_cdc_r t_cdc_f t_div t_div_r t_div_f t_pd t_pd_r t_pd_f} {
    lappend ff_notes "$n fall [format %+.3f [expr {$D($f) - $D($r)}]]"
}
set tdiff {}
foreach r $D(tau_r) f $D(tau_f) { lappend tdiff [format %+.3f [expr {$f - $r}]] }
lappend ff_notes "tau per band fall [join $tdiff { }]"
lappend ff_notes "latch to pin fall [format %+.3f [expr {($D(t_reset) - $D(t_resetq)) - $latch_pin}]]"
lappend ff_notes "feedback path fall [format %+.3f [expr {$D(t_fb_f) - $D(t_fb_r)}]]"
set mux_all [concat $D(t_mux1_r) $D(t_mux2_r)]

# ---- write
set names {tau0 tau1 tau2 tau3 tau4 tau5 tau6 tau7 hb_err0 hb_err1 hb_err2 hb_err3 hb_err4 hb_err5
           hb_err6 hb_err7 t_rx t_cdc t_rx_rep t_cdc_rep t_set t_drv t_reset t_park t_mux d_sel0
           d_sel1 d_sel2 d_sel3 d_fine t_fine0 fine_range fine1_gain t_tdc pd_off t_pd t_div t_logic}
if {[llength $names] != [dict size $F]} { fail "internal: [dict size $F] figures for [llength $names] names" }
set base [file tail $out]
set L {}
lappend L "# $base: delay figures of the analog model (tests/cases/analog_model.sv) at"
lappend L "# $corner ($process process, vdd $vdd V), in ps (a name and a number a line; '#' starts a comment)."
lappend L "# Read by tests/cases/logic_tb.sv."
lappend L "# GENERATED by scripts/logic_tables.tcl (make logic-tables; equations in its header), never edit by"
lappend L "# hand, and committed with its generator. From the model bench's block decks at $corner:"
lappend L "# `tclsh model/model_bench.tcl tables $corner DIR` (bare ngspice, the table DIR/delays.tcl,"
lappend L "# equations in model/blockmeas.tcl), on the tree of commit $commit ($state: git status"
lappend L "# --porcelain, the tables themselves left out, was [expr {$state eq "clean" ? "empty" : "not empty"}] when the decks began)."
lappend L "# Rising input edges throughout (the format holds one figure a block for both edges)."
lappend L "# Figures that no deck measures, which the format asks for (signoff/pending, logic_tables_format):"
lappend L "#   t_park and t_rx_rep are 0: the model takes t_park + t_drv and t_rx_rep + t_cdc_rep only as sums,"
lappend L "#     which the decks measure (t_drv, t_cdc_rep hold them); the parts alone no deck measures."
lappend L "#   d_sel0..d_sel2 take d_sel3's figure: the land deck steps select bit 3 alone."
lappend L "#   d_fine is the landing from the fine line's output at code 0: the land deck times it from the"
lappend L "#     line's input (t_fland [format %.3f $D(t_fland)], mean of codes 0 and 8); at code c the model lands"
lappend L "#     t_fine(c) - t_fine0 later than the circuit (up to fine_range at code 15)."
lappend L "# Measured and not held by the format (fall less rise, ps): [join $ff_notes {; }]."
lappend L "# The model's TDC clock takes t_cdc: the deck's vdc at hb = 0 is t_vdc0_r [format %.3f $D(t_vdc0_r)] ([format %+.3f [expr {$D(t_vdc0_r) - $D(t_cdc_r)}]] against t_cdc)."
lappend L "# Fine line 1's code 0 is t_fine1_r(0) [format %.3f [lindex $D(t_fine1_r) 0]] ([format %+.3f [expr {[lindex $D(t_fine1_r) 0] - $f0}]] against t_fine0); the model gives both lines t_fine0."
lappend L "# Largest departure from the straight line through codes 0 and 15 (codes 0, 2, 5, 7, 8, 10, 13, 15"
lappend L "#   measured, the rest interpolated): fine line 1 [format %+.3f [inl $D(t_fine1_r)]], fine line 2 [format %+.3f [inl $D(t_fine2_r)]]."
lappend L "#   The line deck's entries after its first segment are each the first rise after a code step"
lappend L "#   (signoff/pending, model_line_first_segment): fine line 1's code 8 reads [format %+.3f [expr {[lindex $D(t_fine1_r) 8] - [lindex $D(t_fine2_r) 8]}]] against line 2's."
lappend L "# Multiplexers, tap to output over the 8 bands: mux 1 [spread $D(t_mux1_r)], mux 2 [spread $D(t_mux2_r)] (t_mux is their mean)."
lappend L ""
foreach n $names {
    lappend L "# [dict get $src $n]"
    set v [dict get $F $n]
    lappend L "$n [format [expr {[string match hb_err* $n] || $n eq "fine1_gain" ? "%.4f" : "%.3f"}] $v]"
}
set tmp $out.tmp
if {[catch {
    set fh [open $tmp w]
    puts $fh [join $L "\n"]
    close $fh
    file rename -force $tmp $out
} err]} { file delete -force $tmp; fail "cannot write $out: $err" }
puts "logic_tables.tcl: $out from $dfile (commit $commit, $state)"
