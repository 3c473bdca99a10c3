# agree.tcl: the agree mode of model/model_bench.tcl (rows agree_trajectory
# and agree_placement), sourced by it once the corner's delay table and the
# behavioural model are built. Not a script of its own.
#
# 1. The model's cold start at 4.0 GHz (the shipped logic), ncold cycles,
#    then, with the input still running, register reads 8, 9, 11, 12, 6,
#    7, 15 (status, set_code, band with CPC, period with nt, the set path
#    follower's first-lock sum and steps) and eight of 10 (per_code): the
#    locked state, its period code A the mean of the eight reads.
# 2. The logic built with the track preset of that state (make track-rtl:
#    loquart_ctrl with START_PRESET = 2, RST_STAGES = 0, as the transistor
#    loop's divider shares rst_n), one build for both runs that follow.
# 3. The model with that logic, from reset: ncyc0 = 8 cycles (one logic
#    clock) of T0 = 250 ps, then nmodel = 320 of T1 = 1.02 T0 (the +2%
#    period step). The run's length is what the trajectory figure reads: the
#    period path's response to the step up to its turn at the new level.
#    After the step the period path's code moves one code a logic clock
#    along a leg of its limit cycle (3 codes peak to peak since tracking
#    samples early on clk_log's rise, docs/failures/
#    tracking_early_rise_sample.md), so a window that ends before the turn
#    at the new level reads one leg of a ramp (the 8 + 40 cycles of commit
#    509acca read 0.00%). mfig::turn_window
#    finds, in the model's codes from the step, the turn of the step's
#    sense (a top, for a longer period) and the agree_nturns-th turn after
#    it (k_end; 2 would close one whole limit cycle); the bench fails when
#    the model's window holds no such turn. The transistor run's window
#    after the step is
#      ncyc1 = k_end + 1 + margin,   margin = 16 cycles (two logic clocks),
#    the model's own figures are read over the same ncyc0 + ncyc1 cycles
#    (the model's run is causal, so its first cycles are those of a run of
#    that length), and the transistors' own codes must show a turn of the
#    step's sense inside their window (mfig::first_turn), else the bench
#    fails; the margin holds a transistor turn up to two logic clocks after
#    the model's (one, at tt and ss on commit 09323f2's tree). agree_nturns
#    is 0, the turn alone: a whole limit cycle cannot be run, since the
#    whole-dll deck stopped at the 122nd input rise at tt and ss alike
#    (docs/failures/agree_window_timestep.md), and the turn alone ends by
#    input cycle 8 + 53 at every corner (the model's turn at cycle 36 after
#    the step, sign-off run of commit 996b9ea; 8 + 77 and 8 + 101 before
#    the rise sample). The 8
#    cycles before the step cost little length: the limit cycle's phase is
#    set from reset (its leg starts at the preset code, and the first
#    cycles' detector input lies some 10 ps early of its offset at tt), so without them the turn would come at
#    about the same input cycle from reset (not run); they put the transistor deck's start-up from 0 V
#    (uic: the detector's input x 1.0 to 2.4 ps off the model's in the
#    first three cycles at tt, within 0.6 ps from the fourth) and the first
#    logic clock's update (input cycle 4) before the step, as the model,
#    which has no start-up, has them. The placement is read over the
#    window's last 16 cycles (the strobe's placement was the same to 0.01 ps
#    over the last 16 of 32, 40 and 48 cycles).
# 4. The corner's whole transistor deck (model/decks/agree_loop.sp: circuits/
#    dll.sp with the same logic build), the same input from the same reset.
# 5. Figures (model/modelfig.tcl):
#    trajectory_err_pct = 100 max_k |A_m(k) - A_t(k)| / (max A_t - min A_t)
#      over the input cycles k from the step to the end of the window (ncyc1
#      cycles), A(k) the period
#      path's code in fine codes (m2 CPC + f2) at input rise k;
#    placement_err_pct = 100 |P_m - P_t| / P_t, P the strobe's delay after
#      the input rise, its mean over the last 16 cycles of each run.
# A figure that cannot be made is not printed; a note says why.
# Reads from model_bench.tcl: dir, root, here, vdd, thr, htext, ntext, beh,
# vvp, process, run_deck, deck, run_model, fail, note, gray2bin4.

set agree_f0 4.0e9
set agree_T0 [expr {1.0 / $agree_f0}]
set agree_T1 [expr {1.02 * $agree_T0}]
set agree_ncold 700
set agree_ncyc0 8
# the model's window after the step (cycles): four limit cycles of the tt
# form, in which its turn and one limit cycle are found
set agree_nmodel 320
# the turns after the turn at the new level that the window holds (0: the
# turn alone; 2: one whole limit cycle, which the deck cannot run)
set agree_nturns 0
# cycles of the transistor run's window past the model's k_end
set agree_margin 16
# the step's sense: +1 when the period grows (the code in fine codes rises)
set agree_dir [expr {$agree_T1 > $agree_T0 ? 1 : -1}]
set agree_tclk0 350e-12
set agree_nset 16

source [file join $here stages.tcl]
# agree_stages: the period path stage by stage in the transistor run
# against the run folder's delay table (blk::period_stages states the
# equations); returns its note lines
proc agree_stages {path rises} {
    global thr dir
    set names {clk_in clk_rx cdc_out t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 mo2 fo2 ck_tdc f2l_0 f2l_1 f2l_2 f2l_3 b0 b1 b2 hb early
               sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15}
    set w [meas::read_wrdata $path $names]
    set fh [open [file join $dir delays.tcl]]; set D {}
    foreach l [split [read $fh] "\n"] { if {![regexp {^\s*(#|$)} $l]} { append D $l "\n" } }
    close $fh
    return [blk::period_stages $w $D $rises $thr]
}

# ---- 1. cold start and register reads (model/lockstate.tcl)
source [file join $here lockstate.tcl]
set ls [lock_state $agree_ncold $agree_T0]
set p_cpc [dict get $ls cpc]

# ---- 2. the track preset build
set adir [file join $dir agree]
file mkdir $adir
set tvvp [track_build agree $ls]

# ---- 3. the model's step
set tbeh [file join $adir dll_beh_track.sp]
if {[catch {exec tclsh [file join $here gen_beh.tcl] [file join $dir delays.tcl] $tbeh $tvvp} err]} { fail "agree: gen_beh: $err" }
set beh_shipped $beh
set beh $tbeh
set tend_step [expr {$agree_tclk0 + $agree_ncyc0 * $agree_T0 + $agree_nmodel * $agree_T1}]
lassign [run_model agree_step $agree_tclk0 [list [list $agree_T0 $agree_ncyc0] [list $agree_T1 $agree_nmodel]] \
             [expr {$tend_step + 1e-12}]] vm rises_m secs
set beh $beh_shipped
if {[llength $rises_m] != $agree_ncyc0 + $agree_nmodel} { fail "agree: the model run has [llength $rises_m] input rises, not [expr {$agree_ncyc0 + $agree_nmodel}]" }
set a_m_all [mfig::code_per_cycle [list mfig::value_at $vm] [lrange $rises_m $agree_ncyc0 end] $p_cpc]
# the turn at the new level (and agree_nturns turns after it), in the model
if {[catch {mfig::turn_window $a_m_all $agree_dir $agree_nturns} lc]} { fail "agree: model: $lc" }
lassign $lc k_turn_m k_end_m
set lc_note {}
if {![catch {mfig::limit_cycle $a_m_all $agree_dir} lcm]} {
    set lc_note "; its limit cycle closes at cycle [lindex $lcm 1] (codes [tcl::mathfunc::min {*}[lrange $a_m_all $k_turn_m [lindex $lcm 1]]] to [tcl::mathfunc::max {*}[lrange $a_m_all $k_turn_m [lindex $lcm 1]]])"
}
set agree_ncyc1 [expr {$k_end_m + 1 + $agree_margin}]
if {$agree_ncyc1 > $agree_nmodel} { fail "agree: the window of $agree_ncyc1 cycles after the step is longer than the model's run of $agree_nmodel" }
set a_m [lrange $a_m_all 0 [expr {$agree_ncyc1 - 1}]]
set rises_m [lrange $rises_m 0 [expr {$agree_ncyc0 + $agree_ncyc1 - 1}]]
note "agree: the model's period path from the step turns at cycle $k_turn_m (code [lindex $a_m_all [expr {$k_turn_m - 1}]] to [lindex $a_m_all $k_turn_m])$lc_note: the window holds the turn and $agree_nturns turn(s) after it, $agree_ncyc1 cycles after the step ($k_end_m + 1 + $agree_margin), $agree_ncyc0 before it"
if {[catch {mfig::settled_placement $rises_m [mfig::edges $vm strobe rise] $agree_nset} pl_m]} { fail "agree: model: $pl_m" }

# ---- 4. the transistor deck
set dll_agree [dll_with_logic $tvvp agree]
# the input: 15 ps edges (0 to 100%) starting at each edge time
set pts {}
set t $agree_tclk0
lappend pts 0 0
foreach piece [list [list $agree_T0 $agree_ncyc0] [list $agree_T1 $agree_ncyc1]] {
    lassign $piece Tp n
    for {set k 0} {$k < $n} {incr k} {
        lappend pts [format %.6e $t] 0 [format %.6e [expr {$t + 15e-12}]] {{vdd}}
        set tf [expr {$t + $Tp / 2.0}]
        lappend pts [format %.6e $tf] {{vdd}} [format %.6e [expr {$tf + 15e-12}]] 0
        set t [expr {$t + $Tp}]
    }
}
# the deck's B source reads the points as pwl(time, t0, v0, t1, v1, ...),
# comma-separated, and goes on with the last segment's slope after the last
# point: one more point 1 ns after the last fall holds the input at 0
lappend pts [format %.6e [expr {$t + 1e-9}]] 0
set clk_lines {}
for {set i 0} {$i < [llength $pts]} {incr i 8} { lappend clk_lines "+ [join [lrange $pts $i [expr {$i + 7}]] {, }]" }
set dtext [deck agree_loop [dict create tper0 [format %.6e $agree_T0] tper1 [format %.6e $agree_T1] \
                               ncyc0 $agree_ncyc0 ncyc1 $agree_ncyc1 tclk0 [format %.6e $agree_tclk0]]]
set dtext [string map [list @DLL@ $dll_agree "pwl(time, @CLOCK@)" "pwl(time,\n[join $clk_lines ,\n]\n+ )"] $dtext]
set env(ROOT) $root
set t0 [clock milliseconds]
set td [run_deck agree/tran $dtext "agree deck end"]
set tran_s [expr {([clock milliseconds] - $t0) / 1000.0}]
set names {clk_in strobe m2_0 m2_1 m2_2 m2_3 f2_0 f2_1 f2_2 f2_3 m1_0 m1_1 m1_2 m1_3 f1_0 f1_1 f1_2 f1_3}
if {[catch {meas::read_wrdata [file join $td agree_wave.txt] $names} w]} { fail "agree: $w" }
set tstop_t [dict get [meas::read_values [file join $td agree_stop.txt] tstop] tstop]
if {[lindex [dict get $w t] end] < $tstop_t * (1 - 1e-9)} { fail "agree: the transistor run ended at [lindex [dict get $w t] end] s, before its stop time $tstop_t s" }
set rises_t [meas::crossings [dict get $w t] [dict get $w clk_in] $thr rise]
set srise_t [meas::crossings [dict get $w t] [dict get $w strobe] $thr rise]
if {[llength $rises_t] != $agree_ncyc0 + $agree_ncyc1} { fail "agree: the transistor run has [llength $rises_t] input rises, not [expr {$agree_ncyc0 + $agree_ncyc1}]" }
if {[llength $rises_m] != $agree_ncyc0 + $agree_ncyc1} { fail "agree: the model run has [llength $rises_m] input rises, not [expr {$agree_ncyc0 + $agree_ncyc1}]" }
proc agree_bit_at {w thr name t} { return [expr {[meas::sample_at [dict get $w t] [dict get $w $name] $t] > $thr ? 1 : 0}] }
set a_t [mfig::code_per_cycle [list agree_bit_at $w $thr] [lrange $rises_t $agree_ncyc0 end] $p_cpc]
# the transistors' own turn at the new level must lie in the window
if {[catch {mfig::first_turn $a_t $agree_dir} k_turn_t]} { fail "agree: transistors: $k_turn_t" }
note "agree: the transistors' period path turns at cycle $k_turn_t after the step (code [lindex $a_t [expr {$k_turn_t - 1}]] to [lindex $a_t $k_turn_t]), the model's at $k_turn_m"
if {[catch {mfig::settled_placement $rises_t $srise_t $agree_nset} pl_t]} { fail "agree: transistors: $pl_t" }
set ncyc_t [expr {$agree_ncyc0 + $agree_ncyc1}]
note "agree: transistor run $ncyc_t cycles ($agree_ncyc0 + $agree_ncyc1), [format %.0f $tran_s] s of wall ([blk::run_cost $td])"
if {![catch {blk::run_cpu $td} us]} { note "agree: transistor run [format %.1f [expr {([lindex $us 0] + [lindex $us 1]) / $ncyc_t}]] s of CPU a 4 GHz cycle" }
note "agree: period path code (fine codes) from the step, model: $a_m"
note "agree: period path code (fine codes) from the step, transistors: $a_t"
note "agree: settled placement (strobe after input, last $agree_nset cycles): model [format %.2f [expr {$pl_m * 1e12}]] ps, transistors [format %.2f [expr {$pl_t * 1e12}]] ps (T/4 = [format %.2f [expr {$agree_T1 * 0.25e12}]] ps)"
# the period path stage by stage: each rising edge's stages in the
# transistor run, against the model's table at the codes that edge ran at
# (band b and hb from the band bits, the tap k + 1 = m2 + 1 whose edge came
# last before mo2's, the landed fine code f2l at mo2's rise), over the cycles
# from the step on; the differences (transistors less model, ps) as notes
if {[catch {agree_stages [file join $td agree_stages.txt] [lrange $rises_t $agree_ncyc0 end]} st]} {
    note "agree: stage-by-stage comparison not made: $st"
} else {
    foreach line $st { note "agree: period path stage by stage: $line" }
}
set afigs {}
if {[catch {mfig::trajectory_err_pct $a_m $a_t} x]} { note "agree: trajectory_err_pct not made: $x" } else { dict set afigs trajectory_err_pct [format %.2f $x] }
if {[catch {mfig::placement_err_pct $pl_m $pl_t} x]} { note "agree: placement_err_pct not made: $x" } else { dict set afigs placement_err_pct [format %.2f $x] }
dict for {k x} $afigs { puts "$k = $x" }
exit 0
