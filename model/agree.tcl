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
#    clock) of T0 = 250 ps, then ncyc1 = 48 (six logic clocks) of
#    T1 = 1.02 T0 (the +2% period step).
# 4. The corner's whole transistor deck (model/decks/agree_loop.sp: circuits/
#    dll.sp with the same logic build), the same input from the same reset.
# 5. Figures (model/modelfig.tcl):
#    trajectory_err_pct = 100 max_k |A_m(k) - A_t(k)| / (max A_t - min A_t)
#      over the input cycles k from the step to the end, A(k) the period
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
set agree_ncyc1 48
set agree_tclk0 350e-12
set agree_nset 16

# ---- 1. cold start and register reads
set rd_nodes {}
for {set k 0} {$k < 8} {incr k} { lappend rd_nodes d_reg_rdata$k }
set vcd_nodes [concat $vcd_nodes $rd_nodes]
set tref 2e-9
set cold_end [expr {$tref + $agree_ncold * $agree_T0}]
# reads at clk_hk rising edges (2.5 ns + k 10 ns) from the second edge after
# the cold start's end; each address stands from 5 ns before its edge to
# 5 ns after, the data is a flop of that edge, read 5 ns after it
set k0 [expr {int(ceil(($cold_end - 2.5e-9) / 10e-9)) + 1}]
set reads {}
set addrs {8 9 11 12 6 7 15}
foreach a $addrs {
    lappend reads [list [expr {2.5e-9 + 10e-9 * $k0}] $a 0 0]
    incr k0
}
# the period path's code, read eight times seven housekeeping cycles apart
# (each read a new snapshot of the crossing; 35 logic clocks, prime to the
# dither's limit cycle of a few updates, so the reads fall on all its
# phases)
for {set i 0} {$i < 8} {incr i} {
    lappend reads [list [expr {2.5e-9 + 10e-9 * $k0}] 10 0 0]
    incr k0 7
}
set tend_cold [expr {2.5e-9 + 10e-9 * $k0 + 5e-9}]
set nrun [expr {int(ceil(($tend_cold - $tref) / $agree_T0)) + 4}]
lassign [run_model agree_cold $tref [list [list $agree_T0 $nrun]] $tend_cold $reads] v rises secs
set regv {}
set per_reads {}
foreach r $reads {
    lassign $r t a
    set x 0
    for {set k 0} {$k < 8} {incr k} {
        set bit [mfig::value_at $v reg_rdata$k [expr {$t + 5e-9}]]
        if {$bit ni {0 1}} { fail "agree: register $a reads an unknown bit $k" }
        incr x [expr {$bit << $k}]
    }
    if {$a == 10} { lappend per_reads $x }
    dict set regv $a $x
}
set st [dict get $regv 8]
set state [expr {$st >> 4}]
set locked_r [expr {$st & 1}]
note "agree: the model's cold start at 4.0 GHz, registers after $agree_ncold cycles: [join [lmap a $addrs {format %d=0x%02x $a [dict get $regv $a]}] {, }], 10 = [join [lmap x $per_reads {format 0x%02x $x}] {, }] (state $state, locked $locked_r)"
if {$state != 6 || !$locked_r} { fail "agree: the model's cold start at 4.0 GHz is not locked in TRACK after $agree_ncold cycles (state $state, locked $locked_r)" }
set p_m1  [expr {[dict get $regv 9] >> 4}]
set p_f1  [expr {[dict get $regv 9] & 15}]
set p_m2  [expr {[dict get $regv 10] >> 4}]
set p_f2  [expr {[dict get $regv 10] & 15}]
set p_b   [expr {[dict get $regv 11] & 7}]
set p_cpc [expr {[dict get $regv 11] >> 4}]
set p_nt  [expr {[dict get $regv 12] >> 6}]
# the set path follower: 8 A_cal (registers 15 and 6) and e (register 7)
if {!([dict get $regv 15] & 8)} { fail "agree: the model's follower has taken no first-lock sum (register 15 = [dict get $regv 15])" }
set p_acal8 [expr {(([dict get $regv 15] & 7) << 8) | [dict get $regv 6]}]
set p_xoff [dict get $regv 7]
if {$p_xoff > 127} { set p_xoff [expr {$p_xoff - 256}] }
# A_cal = round(mean of A = m2 CPC + f2 over the eight reads of register 10)
set asum 0
foreach x $per_reads { incr asum [expr {($x >> 4) * $p_cpc + ($x & 15)}] }
set p_acal [expr {int(round($asum / double([llength $per_reads])))}]

# ---- 2. the track preset build
set adir [file join $dir agree]
file mkdir $adir
# ngspice reads a .model line in lower case, d_cosim's sim_args too, so the
# compiled logic lies under the project's build/rtl (lower case), in a folder
# named by the run folder's name in lower case (the corner names hold upper
# case letters): docs/failures/cosim_path_case.md
set tdir [file join $root build rtl agree_[string tolower [file tail $dir]]]
file mkdir $tdir
set tvvp [file join $tdir loquart_ctrl_track.vvp]
if {[catch {exec make -s -C $root track-rtl TRACK_VVP=$tvvp BAND=$p_b M1_PRESET=$p_m1 F1_PRESET=$p_f1 \
                M2_PRESET=$p_m2 F_PRESET=$p_f2 CPC=$p_cpc NT_PRESET=$p_nt ACAL_PRESET=$p_acal \
                ACAL8_PRESET=$p_acal8 XOFF_PRESET=$p_xoff 2>@1} err]} { fail "agree: track preset build: $err" }
note "agree: track preset band $p_b, set path m1 $p_m1 f1 $p_f1, period path m2 $p_m2 f2 $p_f2, CPC $p_cpc, nt $p_nt, A $p_acal (mean of the eight reads), follower 8 A_cal $p_acal8 and e $p_xoff"

# ---- 3. the model's step
set tbeh [file join $adir dll_beh_track.sp]
if {[catch {exec tclsh [file join $here gen_beh.tcl] [file join $dir delays.tcl] $tbeh $tvvp} err]} { fail "agree: gen_beh: $err" }
set beh_shipped $beh
set beh $tbeh
set tend_step [expr {$agree_tclk0 + $agree_ncyc0 * $agree_T0 + $agree_ncyc1 * $agree_T1}]
lassign [run_model agree_step $agree_tclk0 [list [list $agree_T0 $agree_ncyc0] [list $agree_T1 $agree_ncyc1]] \
             [expr {$tend_step + 1e-12}]] vm rises_m secs
set beh $beh_shipped
set a_m [mfig::code_per_cycle [list mfig::value_at $vm] [lrange $rises_m $agree_ncyc0 end] $p_cpc]
if {[catch {mfig::settled_placement $rises_m [mfig::edges $vm strobe rise] $agree_nset} pl_m]} { fail "agree: model: $pl_m" }

# ---- 4. the transistor deck
set lsp [file join $adir loquart_logic.sp]
set lin [file join $adir loquart_logic_inst.sp]
# the transistor run's logic delay: the model's (the table's t_logic), so
# that both runs have the same logic
set fh [open [file join $dir delays.tcl]]; set ttext [read $fh]; close $fh
if {![regexp -line {^t_logic \{([0-9.]+)\}$} $ttext -> tlog]} { fail "agree: the delay table has no t_logic" }
if {[catch {exec tclsh [file join $root scripts gen_logic_sp.tcl] $tvvp $lsp $lin tcq=$tlog} err]} { fail "agree: gen_logic_sp: $err" }
set fh [open [file join $root circuits dll.sp]]; set dtext [read $fh]; close $fh
set n1 [regsub -all -line {^\.include \$ROOT/build/rtl/loquart_logic\.sp$} $dtext ".include $lsp" dtext]
set n2 [regsub -all -line {^\.include \$ROOT/build/rtl/loquart_logic_inst\.sp$} $dtext ".include $lin" dtext]
if {$n1 != 1 || $n2 != 1} { fail "agree: circuits/dll.sp does not include the logic's two files once each" }
set dll_agree [file join $adir dll_agree.sp]
set fh [open $dll_agree w]
puts $fh "* circuits/dll.sp with the logic of the agree bench's track preset build (written by model/agree.tcl)"
puts $fh $dtext
close $fh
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
set clk_lines {}
for {set i 0} {$i < [llength $pts]} {incr i 8} { lappend clk_lines "+ [join [lrange $pts $i [expr {$i + 7}]] { }]" }
set dtext [deck agree_loop [dict create tper0 [format %.6e $agree_T0] tper1 [format %.6e $agree_T1] \
                               ncyc0 $agree_ncyc0 ncyc1 $agree_ncyc1 tclk0 [format %.6e $agree_tclk0]]]
set dtext [string map [list @DLL@ $dll_agree "pwl(@CLOCK@)" "pwl(\n[join $clk_lines \n]\n+ )"] $dtext]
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
if {[catch {mfig::settled_placement $rises_t $srise_t $agree_nset} pl_t]} { fail "agree: transistors: $pl_t" }
note "agree: transistor run [format %.0f $tran_s] s of ngspice for [expr {$agree_ncyc0 + $agree_ncyc1}] cycles"
note "agree: period path code (fine codes) from the step, model: $a_m"
note "agree: period path code (fine codes) from the step, transistors: $a_t"
note "agree: settled placement (strobe after input, last $agree_nset cycles): model [format %.2f [expr {$pl_m * 1e12}]] ps, transistors [format %.2f [expr {$pl_t * 1e12}]] ps (T/4 = [format %.2f [expr {$agree_T1 * 0.25e12}]] ps)"
set afigs {}
if {[catch {mfig::trajectory_err_pct $a_m $a_t} x]} { note "agree: trajectory_err_pct not made: $x" } else { dict set afigs trajectory_err_pct [format %.2f $x] }
if {[catch {mfig::placement_err_pct $pl_m $pl_t} x]} { note "agree: placement_err_pct not made: $x" } else { dict set afigs placement_err_pct [format %.2f $x] }
dict for {k x} $afigs { puts "$k = $x" }
exit 0
