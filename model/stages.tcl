# stages.tcl: the agree bench's comparison of the period path, stage by
# stage, between a transistor run of the dll and the model's delay table
# (product code; tests in tests/model.test). Sourced by model/agree.tcl; it
# needs model/blockmeas.tcl (namespace blk) sourced first.

# period_stages: the period path's rising-edge stages of a transistor run of
# the dll (waveform dict w: clk_in clk_rx cdc_out t1..t16 mo2 fo2 ck_tdc
# f2l_0..f2l_3 (the landed fine code of fine line 2's first loaded node,
# the dll's f2l_n1_0..3) b0 b1 b2 hb early, and mux 2's landed one-hot select
# sel0..sel15) against the model's delay table D (a dict
# of delays.tcl). For each input rise tin in rises but the last (the cycles
# compared), each stage is the first crossing of its output after its
# input's, all at thr:
#   rx    = clk_rx - clk_in                against t_rx_r
#   cdc   = cdc_out - clk_rx               against t_cdc_r
#   line  = t(k) - cdc_out, k = m2 + 1     against k tau_r(b)
#   mux2  = mo2 - t(k)                     against t_mux2_r(b)
#   fine2 = fo2 - mo2                      against t_fine2_r(f2)
#   vdc   = ck_tdc - clk_rx                against t_vdc0_r (+ t_hb_r(b) when hb)
# and the detector's comparison of the data edge with the next clock,
#   x = t(fo2) - t(ck_tdc after the next input rise)
# against the model's x = t_cdc + k tau + t_mux2 + t_fine2 - t_vdc - T at the
# same codes, with early as the detector read it
# k is the tap whose landed select is high at mo2's rise (cycles with no
# single one are left out), b the band bits and f2 the landed code there.
# Returns note lines: for each stage the mean and the largest |difference|
# over the cycles, then the first eight cycles' codes and x (transistors,
# model) with early. Fails when a signal is missing or no cycle gave a
# stage.
proc blk::period_stages {w D rises thr} {
    set names {clk_in clk_rx cdc_out t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 mo2 fo2 ck_tdc f2l_0 f2l_1 f2l_2 f2l_3 b0 b1 b2 hb early
               sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15}
    foreach n $names { if {![dict exists $w $n]} { error "blk::period_stages: no signal '$n'" } }
    set t [dict get $w t]
    foreach n $names { set E($n) [meas::crossings $t [dict get $w $n] $thr rise] }
    set out {}
    set rows {}
    foreach s {rx cdc line mux2 fine2 vdc} { set diff($s) {} }
    set nr [llength $rises]
    for {set i 0} {$i < $nr - 1} {incr i} {
        set tin [lindex $rises $i]
        set a [blk::first_after $E(clk_in) [expr {$tin - 1e-12}]]
        set rx [blk::first_after $E(clk_rx) $a]
        set cd [blk::first_after $E(cdc_out) $rx]
        set mo [blk::first_after $E(mo2) $cd]
        set fo [blk::first_after $E(fo2) $mo]
        set ck [blk::first_after $E(ck_tdc) $rx]
        if {$mo eq {} || $fo eq {} || $ck eq {}} continue
        # the selected tap: the one whose landed select (mux16's sel<k-1>) is
        # high at mo2's rise, exactly one
        set on {}
        for {set j 0} {$j < 16} {incr j} { if {[bit01 $w sel$j $mo $thr]} { lappend on $j } }
        if {[llength $on] != 1} continue
        set k [expr {[lindex $on 0] + 1}]
        set tk [blk::first_after $E(t$k) $cd]
        if {$tk eq {} || $tk >= $mo} continue
        set b [expr {[bit01 $w b0 $mo $thr] + 2 * [bit01 $w b1 $mo $thr] + 4 * [bit01 $w b2 $mo $thr]}]
        set hb [bit01 $w hb $mo $thr]
        set f2 [expr {[bit01 $w f2l_0 $mo $thr] + 2 * [bit01 $w f2l_1 $mo $thr] + 4 * [bit01 $w f2l_2 $mo $thr] + 8 * [bit01 $w f2l_3 $mo $thr]}]
        set tau [lindex [dict get $D tau_r] $b]
        set m(rx) [dict get $D t_rx_r]
        set m(cdc) [dict get $D t_cdc_r]
        set m(line) [expr {$k * $tau}]
        set m(mux2) [lindex [dict get $D t_mux2_r] $b]
        set m(fine2) [lindex [dict get $D t_fine2_r] $f2]
        set m(vdc) [expr {[dict get $D t_vdc0_r] + ($hb ? [lindex [dict get $D t_hb_r] $b] : 0.0)}]
        set v(rx) [expr {($rx - $a) * 1e12}]
        set v(cdc) [expr {($cd - $rx) * 1e12}]
        set v(line) [expr {($tk - $cd) * 1e12}]
        set v(mux2) [expr {($mo - $tk) * 1e12}]
        set v(fine2) [expr {($fo - $mo) * 1e12}]
        set v(vdc) [expr {($ck - $rx) * 1e12}]
        foreach s {rx cdc line mux2 fine2 vdc} { lappend diff($s) [expr {$v($s) - $m($s)}] }
        # the detector's comparison: fo2 of this edge against ck_tdc of the next
        set tnext [lindex $rises [expr {$i + 1}]]
        set an [blk::first_after $E(clk_in) [expr {$tnext - 1e-12}]]
        set rxn [blk::first_after $E(clk_rx) $an]
        set ckn [blk::first_after $E(ck_tdc) $rxn]
        if {$ckn ne {} && [llength $rows] < 8} {
            set xt [expr {($fo - $ckn) * 1e12}]
            set xm [expr {$m(cdc) + $m(line) + $m(mux2) + $m(fine2) - $m(vdc) - ($tnext - $tin) * 1e12}]
            set e [bit01 $w early [expr {$ckn + 0.4 * ($tnext - $tin)}] $thr]
            lappend rows "cycle $i: band $b hb $hb tap $k f2 $f2: x (fo2 less the next ck_tdc) [format %.2f $xt] ps, model [format %.2f $xm] ps, pd_offset [dict get $D pd_offset] ps, early $e"
        }
    }
    foreach s {rx cdc line mux2 fine2 vdc} {
        if {![llength $diff($s)]} { error "blk::period_stages: no cycle gave the stage $s" }
        set mx 0.0
        foreach d $diff($s) { if {abs($d) > abs($mx)} { set mx $d } }
        lappend out "$s: transistors less model [format %+.3f [blk::mean $diff($s)]] ps mean, [format %+.3f $mx] ps largest over [llength $diff($s)] cycles"
    }
    return [concat $out $rows]
}

# bit01: signal n of w read as a bit at time x against thr
proc blk::bit01 {w n x thr} {
    return [expr {[meas::sample_at [dict get $w t] [dict get $w $n] $x] > $thr ? 1 : 0}]
}
