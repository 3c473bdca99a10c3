#!/usr/bin/env tclsh
# gen_beh.tcl: writes the behavioural ngspice model of the Loquart DLL.
#
#   tclsh model/gen_beh.tcl DELAYS OUT.sp [VVP]
#
# DELAYS is the delay table, a Tcl dict file that the model bench writes in
# its run folder from the block measurements at the corner (model/
# model_bench.tcl; every key is listed under "Table" below); OUT.sp receives
# the subcircuit dll_beh, a generated file (never edit it by hand). VVP is
# the compiled logic (default build/rtl/loquart_ctrl.vvp).
#
# The model is the transistor DLL's signal flow in XSPICE digital primitives
# (blocks.md, Signal flow; docs/design.md, Milestone 2: decisions before the
# logic), every delay taken from the table, rise and fall apart:
#
#   clk_rx  = clk_in delayed t_rx                               (rx)
#   t0      = clk_rx delayed t_cdc                              (cdc)
#   t_k     = en_(k-1) AND t_(k-1) delayed tau(b), k = 1..16    (coarse_cell, band b = b2 b1 b0)
#   ck_tdc  = clk_rx delayed t_vdc0, plus t_hb(b) when hb = 1   (vdc)
#   q_(k-1) = t_k at the rising edge of ck_tdc, delayed t_pd    (tdc, 16 saff)
#   moN     = tap k at landed Gray select k ^ (k >> 1), delayed t_muxN(b)  (mux16)
#   foN     = moN delayed t_fineN(landed code N)                (fine_line)
#   set     = pulse of w_set, t_pgs after fo1 rises              (pulse_gen)
#   reset   = pulse of w_reset, t_pgr after fo1 falls            (inverter, pulse_gen)
#   q       = SR latch of set and reset, t_setq after fo1 rises and
#             t_resetq after it falls                            (sr_latch)
#   fb      = q delayed t_fb (the strobe feedback path, circuits/strobe_fb.sp:
#             replicas of the park gate, enabled, the driver and its pin,
#             then of the receiver and cdc, measured as one block from the
#             latch's q: decisions D3 and D7)
#   pd_d    = pd_dsel ? fb : fo2;  pd_c = pd_csel ? fo1 : ck_tdc  (the detector's selects, D3)
#   early   = pd_d at the rising edge of pd_c, with the detector's decision
#             offset, delayed t_pd                               (saff phase detector)
#   strobe  = q AND en_r, en_r = strobe_en taken at q's falling edge and
#             cleared while lor = 1 (the park gate between the latch and the
#             driver, D7: it opens and closes in a low phase, never cuts or
#             makes a high one; a stopped input leaves no falling edge, so
#             the loss-of-reference flag clears it; no delay of its own in
#             the model), delayed so that fo1 to the pin is t_set (rise) and
#             t_reset (fall)                                     (out_drv)
#   clk_log = clk_rx divided by 8, t_div after its clk_rx edge  (tspc_div8;
#             as its ripple of toggle stages, each stage after the first
#             toggles on the falling edge of the one before, so that the
#             first rise after reset comes at the fourth clk_rx rise)
#   logic   = loquart_ctrl through d_cosim, outputs delayed t_logic (the
#             kit's flop clock-to-output at the corner)
#
# Landing (decisions D1 and D2): one decision, mux16's, sets the landing
# cycle of each multiplexer's select and of its fine line's code. Its enable
# flop takes clk_log at the multiplexer output's fall (en_h, cleared while
# clk_log is high) and en_all = en_h and not clk_log; the select lands
# t_land after the multiplexer's own rising output edge while en_all is high
# (t_land: mux16's landing latches, measured), and that edge sets fen
# (cleared while clk_log is high), mux16's landing enable for fine_land. The
# fine code lands while fen is high, t_fland after the fine line's rising
# input edge (fine_land, measured from the multiplexer's output), so on the same input edge as the
# select, and not before the
# edge has left every code's output (the slowest code's edge): the model's
# fine line is 16 copies of the edge and a pick, and a pick that changed
# while a slower copy had not yet risen would cut the edge in two. The selects leave the logic in Gray (D2); the landing flops hold
# the Gray code and the multiplexer decodes it (mux16gray), so that a step of
# one tap changes one select bit and passes no third tap. The landing phase
# lph (the logic's output, decision D1 with the landing on the longer
# phase) swaps the edges: with lph high the enable flop takes clk_log at
# the output's rise, the select lands t_land_f after its fall and the fine
# code t_fland_f after the fine line's input's fall.
#
# The logic's ports are read from rtl/bitmap.tcl (in_bits, out_bits, MSB
# first per vector): inputs that the model makes (clk_log, rst_n, early,
# clk_hk, q0..q15) are connected by name, every other input (the register
# bus) is a port of the model; outputs are connected by name. A control that the logic does not put out
# takes a fixed value, listed in the generated file's header: b0..b2, hb,
# pd_dsel, pd_csel, lor and lph 0, en0..en15 and strobe_en 1.
#
# Table (ps; lists of 8 are per band 0..7, lists of 16 per fine code 0..15):
#   t_rx_r t_rx_f t_cdc_r t_cdc_f t_vdc0_r t_vdc0_f      scalars
#   tau_r tau_f t_hb_r t_hb_f t_mux1_r t_mux1_f t_mux2_r t_mux2_f   per band
#   t_fine1_r t_fine1_f t_fine2_r t_fine2_f               per code
#   t_set t_reset t_setq t_resetq t_pgs t_pgr w_set w_reset   strobe path
#   pd_offset t_pd_r t_pd_f                                phase detector, TDC flops
#   t_fb_r t_fb_f                                          strobe feedback path
#   t_div_r t_div_f t_land t_fland t_land_f t_fland_f t_logic   divider, landing (rise, fall), logic
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]

proc fail {msg} { puts stderr "gen_beh.tcl: $msg"; exit 1 }
if {[llength $argv] < 2 || [llength $argv] > 3} { fail "usage: gen_beh.tcl DELAYS OUT.sp \[VVP\]" }
lassign $argv dfile out vvp
if {$vvp eq ""} { set vvp [file join $root build rtl loquart_ctrl.vvp] }
set vvp [file normalize $vvp]
if {![file readable $vvp]} { fail "no compiled logic at $vvp" }
if {[catch {open $dfile} fh]} { fail "cannot read $dfile" }
set d {}
foreach line [split [read $fh] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} continue
    append d $line "\n"
}
close $fh
if {[catch {dict size $d}]} { fail "$dfile is not a dict of name value pairs" }

proc need {key n} {
    global d dfile
    if {![dict exists $d $key]} { fail "$dfile has no $key" }
    set v [dict get $d $key]
    if {[llength $v] != $n} { fail "$key must hold $n value(s), not [llength $v]" }
    foreach x $v {
        if {![string is double -strict $x]} { fail "$key: '$x' is not a number" }
    }
    return $v
}
foreach k {t_rx_r t_rx_f t_cdc_r t_cdc_f t_vdc0_r t_vdc0_f t_set t_reset t_setq t_resetq t_pgs t_pgr
           w_set w_reset pd_offset t_pd_r t_pd_f t_div_r t_div_f t_land t_fland t_land_f t_fland_f t_logic t_fb_r t_fb_f} {
    set D($k) [need $k 1]
    if {$k ne "pd_offset" && $D($k) <= 0} { fail "$k must be positive" }
}
foreach k {tau_r tau_f t_hb_r t_hb_f t_mux1_r t_mux1_f t_mux2_r t_mux2_f} {
    set D($k) [need $k 8]
    foreach x $D($k) { if {$x <= 0} { fail "$k must be positive" } }
}
foreach k {t_fine1_r t_fine1_f t_fine2_r t_fine2_f} {
    set D($k) [need $k 16]
    foreach x $D($k) { if {$x <= 0} { fail "$k must be positive" } }
}
# every landing delay carries the luts in front of its flops (above)
foreach {k n} {t_land 1 t_land_f 2 t_fland 2 t_fland_f 2} {
    if {$D($k) <= $n * 1.0} { fail "$k must exceed $n ps (the luts on its path)" }
}
foreach {a b} {t_set t_setq t_reset t_resetq t_setq t_pgs t_resetq t_pgr t_pd_r pd_offset t_pd_f pd_offset} {
    if {$D($a) - $D($b) <= 0} { fail "$a must exceed $b" }
}
source [file join $root rtl bitmap.tcl]   ;# in_bits, out_bits, MSB first

# every XSPICE delay is set (their default is 1 ns); 1 fs stands for none
proc ps {x} {
    if {$x < 0.001} { set x 0.001 }
    return [format %.4e [expr {$x * 1e-12}]]
}
# LUT_PS: the least delay of ngspice's d_lut (ngspice-45): a d_lut set to
# less than 1 ps delays its output by 1 ps (a chain of a d_buffer and a
# d_lut of 1 fs on this machine: the buffer's 15.595 ps, then 1.000 ps more
# at the lut; 2 and 5 ps are kept). Every lut below takes LUT_PS, and the
# buffer in front of each chain of n luts on a signal path is shortened by
# n LUT_PS, so that each path keeps the table's delay (docs/failures/
# model_lut_delay.md).
set LUT_PS 1.0
set L {}
proc emit {args} { lappend ::L [join $args " "] }
set eps 1e-15

# buf: a d_buffer with rise and fall delays (ps), less nlut times LUT_PS
# (the luts behind it on its path); fails unless both stay positive
proc buf {name in outn rise fall {nlut 0}} {
    set rise [expr {$rise - $nlut * $::LUT_PS}]
    set fall [expr {$fall - $nlut * $::LUT_PS}]
    if {$rise <= 0 || $fall <= 0} { fail "$name: a delay of $nlut lut(s) or less is left no buffer delay" }
    emit ".model m_$name d_buffer rise_delay=[ps $rise] fall_delay=[ps $fall]"
    emit "a_$name $in $outn m_$name"
}
# lut: a d_lut whose output is f(index), index = sum of input(i) * 2^i
# (the first input the least significant), built by the Tcl command fn; its
# delay is LUT_PS, the least the primitive has
proc lut {name ins outn fn} {
    set rise $::LUT_PS
    set fall $::LUT_PS
    set n [llength $ins]
    set t ""
    for {set i 0} {$i < (1 << $n)} {incr i} { append t [{*}$fn $i] }
    emit ".model m_$name d_lut table_values=\"$t\" rise_delay=[ps $rise] fall_delay=[ps $fall] input_load=1e-15"
    emit "a_$name \[ $ins \] $outn m_$name"
}
# pick8: the value of input (b0 + 2 b1 + 4 b2) of [v0..v7 b0 b1 b2], the
# band select of 8 copies of an edge
proc pick8 {i} { set s [expr {($i >> 8) & 7}]; return [expr {($i >> $s) & 1}] }
# pick8en: as pick8, ANDed with a ninth control (the cell enable)
proc pick8en {i} { set s [expr {($i >> 8) & 7}]; return [expr {(($i >> $s) & 1) & (($i >> 11) & 1)}] }
# bandsel: input delayed by the band's delay: 8 buffers and a band pick (a
# lut); nlut: more luts in front of it on the path (their LUT_PS come off
# the buffers too)
proc bandsel {name in outn rises falls {en {}} {nlut 0}} {
    set copies {}
    for {set b 0} {$b < 8} {incr b} {
        buf ${name}_b$b $in d_${name}_b$b [lindex $rises $b] [lindex $falls $b] [expr {1 + $nlut}]
        lappend copies d_${name}_b$b
    }
    if {$en eq {}} {
        lut ${name}_pick [concat $copies d_b0 d_b1 d_b2] $outn pick8
    } else {
        lut ${name}_pick [concat $copies d_b0 d_b1 d_b2 $en] $outn pick8en
    }
}
# pick2: [a b s] -> s ? b : a
proc pick2 {i} { return [expr {(($i >> 2) & 1) ? (($i >> 1) & 1) : ($i & 1)}] }
# load: [landed code en] -> en ? code : landed (a landing flop's input: it
# loads the logic's code only while its landing enable is high)
proc load {i} { return [expr {(($i >> 2) & 1) ? (($i >> 1) & 1) : ($i & 1)}] }
# inv: [a] -> NOT a
proc inv {i} { return [expr {!($i & 1)}] }
# pick16: [d0..d15 s0 s1 s2 s3] is too wide for one table; a 4:1 pick
# [d0 d1 d2 d3 s0 s1] -> d[s] serves two levels
proc pick4 {i} { set s [expr {($i >> 4) & 3}]; return [expr {($i >> $s) & 1}] }
proc mux16 {name ins sel outn} {
    set mids {}
    for {set g 0} {$g < 4} {incr g} {
        set quad [lrange $ins [expr {4*$g}] [expr {4*$g+3}]]
        lut ${name}_l$g [concat $quad [lindex $sel 0] [lindex $sel 1]] d_${name}_g$g pick4
        lappend mids d_${name}_g$g
    }
    lut ${name}_out [concat $mids [lindex $sel 2] [lindex $sel 3]] $outn pick4
}
# mux16gray: the 16:1 multiplexer on a Gray select {s0 s1 s2 s3} (tap k at
# g = k ^ (k >> 1)), as mux16 decodes it: the first level has one 4:1 pick
# for each value of the upper pair {s3, s2}, its four taps in the order of
# their lower pair {s1, s0}; the second level picks by {s3, s2}. A change of
# one select bit then moves one pick from the old tap to the new one and
# never passes a third tap (a binary tree of picks would, for a fs, when
# several bits change at once).
proc mux16gray {name ins sel outn} {
    set mids {}
    for {set j 0} {$j < 4} {incr j} {
        set quad {}
        for {set lo 0} {$lo < 4} {incr lo} {
            set g [expr {4 * $j + $lo}]
            # the tap whose Gray code is g
            set k 0
            for {set x $g} {$x > 0} {set x [expr {$x >> 1}]} { set k [expr {$k ^ $x}] }
            lappend quad [lindex $ins $k]
        }
        lut ${name}_l$j [concat $quad [lindex $sel 0] [lindex $sel 1]] d_${name}_g$j pick4
        lappend mids d_${name}_g$j
    }
    lut ${name}_out [concat $mids [lindex $sel 2] [lindex $sel 3]] $outn pick4
}
# and2, andn: [a b] -> a AND b, a AND NOT b; latch: [s r q] -> s OR (q AND NOT r)
proc and2 {i} { return [expr {($i & 1) & (($i >> 1) & 1)}] }
proc andn {i} { return [expr {($i & 1) & !(($i >> 1) & 1)}] }
proc nor2 {i} { return [expr {!($i & 1) & !(($i >> 1) & 1)}] }
# enphase: [en_h en_hf clk_log lph] -> (lph ? en_hf : en_h) and not clk_log
proc enphase {i} { return [expr {((($i >> 3) & 1) ? (($i >> 1) & 1) : ($i & 1)) & !(($i >> 2) & 1)}] }
proc nanda {i} { return [expr {!($i & 1) & (($i >> 1) & 1)}] }
proc latch {i} { return [expr {($i & 1) | ((($i >> 2) & 1) & !(($i >> 1) & 1))}] }

# ---------------------------------------------------------------- logic ports
set known_in {clk_log rst_n early clk_hk}
for {set k 0} {$k < 16} {incr k} { lappend known_in q$k }
set defaults {}
set ctl_one {strobe_en}
for {set k 0} {$k < 16} {incr k} { lappend ctl_one en$k }
set ctl_zero {b0 b1 b2 hb pd_dsel pd_csel lor lph}
foreach v {m1 f1 m2 f2} { for {set k 0} {$k < 4} {incr k} { lappend ctl_zero ${v}_$k } }
# the logic's other inputs (the register bus) are ports of the model, in
# the bit map's order, read at vdd/2 like clk_in
set ext {}
foreach b $in_bits { if {$b ni $known_in} { lappend ext $b } }
foreach n [concat $ctl_one $ctl_zero] {
    if {$n ni $out_bits} { lappend defaults $n }
}

emit "* dll_beh: behavioural model of the Loquart DLL, generated by model/gen_beh.tcl"
emit "* from $dfile and rtl/bitmap.tcl; do not edit."
emit "* Ports: clk_in, rst_n, clk_hk, then the logic's other inputs (analog,"
emit "* read at vdd/2); vdd, vss. The digital nodes (d_strobe, d_locked, ...) are"
emit "* read by the bench's eprvcd."
emit "* Logic inputs as ports: [expr {[llength $ext] ? $ext : {none}}]"
emit "* Controls the logic does not put out, held fixed: [expr {[llength $defaults] ? $defaults : {none}}]"
emit ".subckt dll_beh clk_in rst_n clk_hk $ext vdd vss"
emit ".model beh_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15"
set ain [concat clk_in rst_n clk_hk $ext]
emit "abr_in \[ $ain \] \[ [lmap n $ain {string cat d_ $n}] \] beh_adc"
emit ".model beh_one d_pullup"
emit ".model beh_zero d_pulldown"
emit "ahi d_one beh_one"
emit "alo d_zero beh_zero"
foreach n $ctl_one { if {$n in $defaults} { emit "ahi_$n d_$n beh_one" } }
foreach n $ctl_zero { if {$n in $defaults} { emit "alo_$n d_$n beh_zero" } }

# ---------------------------------------------------------------- clock path
buf rx d_clk_in d_clk_rx $D(t_rx_r) $D(t_rx_f)
buf cdc d_clk_rx d_t0 $D(t_cdc_r) $D(t_cdc_f)
for {set k 1} {$k <= 16} {incr k} {
    bandsel cell$k d_t[expr {$k-1}] d_t$k $D(tau_r) $D(tau_f) d_en[expr {$k-1}]
}
buf vdc d_clk_rx d_vdc0 $D(t_vdc0_r) $D(t_vdc0_f) 1
bandsel vdch d_vdc0 d_vdc1 $D(t_hb_r) $D(t_hb_f)
lut vdc_pick {d_vdc0 d_vdc1 d_hb} d_ck_tdc pick2
# TDC: 16 saff
emit ".model m_saff_q d_buffer rise_delay=[ps [expr {$D(t_pd_r)}]] fall_delay=[ps [expr {$D(t_pd_f)}]]"
for {set k 1} {$k <= 16} {incr k} {
    emit "a_tdc$k d_t$k d_ck_tdc NULL NULL d_tq[expr {$k-1}] NULL m_tdcff"
    emit "a_tdcq$k d_tq[expr {$k-1}] d_q[expr {$k-1}] m_saff_q"
}
emit ".model m_tdcff d_dff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"

# ---------------------------------------------------------------- divider
lut rstb {d_rst_n} d_rst [list apply {{i} { expr {!($i & 1)} }}]
emit ".model m_tff d_tff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"
# stages 2 and 3 clocked by the inverted output of the stage before (the
# TSPC stage's q_b), as tspc_div8: clk_log rises at clk_rx rises 4, 12, 20 ...
# after reset (clocked by the true outputs it rose at rises 1, 9, 17: the
# model's logic then ran three input cycles ahead of the transistors')
emit "a_div1 d_one d_clk_rx NULL d_rst d_div1 d_div1b m_tff"
emit "a_div2 d_one d_div1b NULL d_rst d_div2 d_div2b m_tff"
emit "a_div3 d_one d_div2b NULL d_rst d_div3 NULL m_tff"
buf divo d_div3 d_clk_log $D(t_div_r) $D(t_div_f)

# ---------------------------------------------------------------- multiplexers and fine lines
set taps {}
for {set k 1} {$k <= 16} {incr k} { lappend taps d_t$k }
foreach p {1 2} {
    # mux16's landing decision (its header): the enable flop en_h takes
    # clk_log at the multiplexer output's fall (set when clk_log is low,
    # cleared while it is high), en_all = en_h and not clk_log; the landing
    # flops on the multiplexer's rising edge load the logic's Gray code while
    # en_all is high. fen, the fine code's landing enable, is set on the
    # rising edge that lands the select (en_all high) and cleared while
    # clk_log is high
    # With lph high (the landing phase, from the logic) the same on the
    # other edge: en_hf takes clk_log at the output's rise, the select lands
    # t_land_f after its fall, and that fall sets fen. Two banks of landing
    # flops, one on each edge (t_land less the pick's lut, t_land_f less the
    # inverter's and the pick's), each loading the code while the phase's
    # enable stands and the landed (picked) code otherwise, so that both
    # hold the landed code whenever lph changes (the logic changes it only
    # at a clk_log rise with no code in flight); lph picks the landed code
    lut mo${p}inv [list d_mo$p] d_mo${p}b inv
    emit "a_m${p}enh d_one d_mo${p}b NULL d_clk_log d_m${p}enh NULL m_fland"
    emit "a_m${p}enhf d_one d_mo$p NULL d_clk_log d_m${p}enhf NULL m_fland"
    # ea = (lph ? en_hf : en_h) and not clk_log, [en_h en_hf clk_log lph]
    lut m${p}enall [list d_m${p}enh d_m${p}enhf d_clk_log d_lph] d_m${p}ea enphase
    lut m${p}edge [list d_mo$p d_mo${p}b d_lph] d_m${p}edge pick2
    emit "a_m${p}fen d_m${p}ea d_m${p}edge NULL d_clk_log d_fen$p NULL m_fland"
    for {set i 0} {$i < 4} {incr i} {
        lut m${p}hold$i [list d_m${p}L$i d_m${p}_$i d_m${p}ea] d_m${p}h$i load
        emit "a_m${p}land$i d_m${p}h$i d_mo$p NULL NULL d_m${p}R$i NULL m_land"
        emit "a_m${p}landf$i d_m${p}h$i d_mo${p}b NULL NULL d_m${p}F$i NULL m_land_f"
        lut m${p}pick$i [list d_m${p}R$i d_m${p}F$i d_lph] d_m${p}L$i pick2
    }
    # the multiplexer, decoding Gray: its delay per band (8 copies behind the
    # pick), less the two lut levels of the decode in front of them
    mux16gray mux$p $taps [list d_m${p}L0 d_m${p}L1 d_m${p}L2 d_m${p}L3] d_mx$p
    bandsel muxd$p d_mx$p d_mo$p $D(t_mux${p}_r) $D(t_mux${p}_f) {} 2
    # fine line: 16 copies of the edge, one per code, and the landed code's pick
    set copies {}
    for {set c 0} {$c < 16} {incr c} {
        buf fine${p}_$c d_mo$p d_fo${p}_$c [lindex $D(t_fine${p}_r) $c] [lindex $D(t_fine${p}_f) $c] 2
        lappend copies d_fo${p}_$c
    }
    # the slowest code's copy: the edge has left every code's output (rise,
    # and for the fall landing, fall)
    set slow_r 0; set slow_c 0; set slow_f 0; set slow_cf 0
    for {set c 0} {$c < 16} {incr c} {
        set v [expr {[lindex $D(t_fine${p}_r) $c]}]
        if {$v > $slow_r} { set slow_r $v; set slow_c $c }
        set v [expr {[lindex $D(t_fine${p}_f) $c]}]
        if {$v > $slow_f} { set slow_f $v; set slow_cf $c }
    }
    # the landing clock: t_fland after the fine line's input edge (fine_land
    # lands the code of each loaded node's loads in that node's own phase,
    # timed here by its first node's, which follows the input by two
    # inverters), and not before the slowest copy's edge (the and of the two
    # rises at the later one): the model's fine line is one pick of 16
    # copies, so it lands the whole code once the edge has left them all,
    # later than the cell's nodes do where the code's delay is long
    # later than the cell's nodes do where the code's delay is long. With
    # lph high: t_fland_f after the input's fall and not before the slowest
    # copy's fall (the nor of the two, high once both have fallen); lph
    # picks the clock (the pick's lut comes off both buffers)
    buf fland$p d_mo$p d_fo${p}_fl $D(t_fland) $D(t_fland) 2
    lut fclkr$p [list d_fo${p}_fl d_fo${p}_$slow_c] d_f${p}clkr and2
    buf flandf$p d_mo$p d_fo${p}_flf $D(t_fland_f) $D(t_fland_f) 2
    lut fclkf$p [list d_fo${p}_flf d_fo${p}_$slow_cf] d_f${p}clkf nor2
    lut fclk$p [list d_f${p}clkr d_f${p}clkf d_lph] d_f${p}clk pick2
    # the fine code loads on that clock while mux16's fen is high: the
    # select and the fine code land on one input edge (fine_land's header)
    for {set i 0} {$i < 4} {incr i} {
        lut f${p}hold$i [list d_f${p}L$i d_f${p}_$i d_fen$p] d_f${p}h$i load
        emit "a_f${p}land$i d_f${p}h$i d_f${p}clk NULL NULL d_f${p}L$i NULL m_fland"
    }
    mux16 fsel$p $copies [list d_f${p}L0 d_f${p}L1 d_f${p}L2 d_f${p}L3] d_fo$p
}
emit ".model m_land d_dff clk_delay=[ps [expr {$D(t_land) - $LUT_PS}]] set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"
emit ".model m_land_f d_dff clk_delay=[ps [expr {$D(t_land_f) - 2 * $LUT_PS}]] set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"
emit ".model m_fland d_dff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"

# ---------------------------------------------------------------- phase detector
# the strobe path's feedback (D3, D7, circuits/strobe_fb.sp): the latch's q
# through replicas of the park gate (enabled), the driver and its pin, the
# receiver and cdc, measured as one block (t_fb); the detector thus sees the
# whole strobe path to the pin, and nothing of it lies after the feedback
# point
buf fb d_q d_fb $D(t_fb_r) $D(t_fb_f)
# (the two selects' luts delay data and clock by LUT_PS alike, as the
# circuits' matched dummies do: the detector's decision point is unmoved)
lut pd_dsel {d_fo2 d_fb d_pd_dsel} d_pd_d pick2
lut pd_csel {d_ck_tdc d_fo1 d_pd_csel} d_pd_c pick2
# decision offset x (ps): a rising data edge up to x after the clock's is
# read as 1, so the clock is taken x late (x > 0) or the data x late (x < 0);
# the output then leaves t_pd after the clock pin
set off $D(pd_offset)
if {$off >= 0} {
    buf pd_cd d_pd_c d_pd_cx $off $off
    set dn d_pd_d; set cn d_pd_cx
} else {
    buf pd_dd d_pd_d d_pd_dx [expr {-$off}] [expr {-$off}]
    set dn d_pd_dx; set cn d_pd_c
}
emit ".model m_pdff d_dff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"
emit "a_pd $dn $cn NULL NULL d_pdq NULL m_pdff"
set offc [expr {max($off, 0.0)}]
buf pdq d_pdq d_early [expr {$D(t_pd_r) - $offc}] [expr {$D(t_pd_f) - $offc}]

# ---------------------------------------------------------------- strobe
# set pulse: fo1's rise, t_pgs later, w_set wide, through the park gate
buf pgs_a d_fo1 d_pgs_a $D(t_pgs) $D(t_pgs) 1
buf pgs_b d_fo1 d_pgs_b [expr {$D(t_pgs) + $D(w_set)}] [expr {$D(t_pgs) + $D(w_set)}] 1
lut pgs {d_pgs_a d_pgs_b} d_set_p andn
# reset pulse: fo1's fall, t_pgr later, w_reset wide
buf pgr_a d_fo1 d_pgr_a $D(t_pgr) $D(t_pgr) 1
buf pgr_b d_fo1 d_pgr_b [expr {$D(t_pgr) + $D(w_reset)}] [expr {$D(t_pgr) + $D(w_reset)}] 1
lut pgr {d_pgr_a d_pgr_b} d_reset_p nanda
# the latch (its set and reset act at once; its delay follows it)
lut sr {d_set_p d_reset_p d_srq} d_srq latch
buf srq d_srq d_q [expr {$D(t_setq) - $D(t_pgs)}] [expr {$D(t_resetq) - $D(t_pgr)}] 1
# the park gate: strobe_en taken at q's falling edge, ANDed with q, and
# cleared at once while the logic's lor stands (a stopped input leaves no
# falling edge to take strobe_en on)
lut qb {d_q} d_qb [list apply {{i} { expr {!($i & 1)} }}]
emit ".model m_park d_dff clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15"
emit "a_park d_strobe_en d_qb NULL d_lor d_en_r NULL m_park"
lut gate {d_q d_en_r} d_gate and2
buf drv d_gate d_strobe [expr {$D(t_set) - $D(t_setq)}] [expr {$D(t_reset) - $D(t_resetq)}] 1

# ---------------------------------------------------------------- logic
set inn {}
foreach b $in_bits {
    lappend inn d_$b
}
set outn {}
foreach b $out_bits { lappend outn d_$b }
emit ".model m_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[ps $D(t_logic)]"
emit "a_ctrl \[ $inn \] \[ $outn \] m_ctrl"
emit ".ends dll_beh"

set fh [open $out w]
puts $fh [join $L "\n"]
close $fh
