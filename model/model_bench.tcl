#!/usr/bin/env tclsh
# model_bench.tcl: the model bench. Measures the blocks at the corner,
# writes the delay table, builds the behavioural model from it and runs the
# model with the logic through d_cosim; prints the rows' figures.
#
#   tclsh model/model_bench.tcl                 in a sign-off run (command
#                                               bench: SIGNOFF_DIR,
#                                               SIGNOFF_HEADER, SIGNOFF_NETLIST)
#   tclsh model/model_bench.tcl CORNER OUTDIR   in bare ngspice: the header and
#                                               the cells from scripts/header.tcl
#   tclsh model/model_bench.tcl agree [CORNER OUTDIR]
#                                               the agree bench: the same block
#                                               measurements and model, then the
#                                               runs of model/agree.tcl (a +2%
#                                               period step at 4 GHz in the model
#                                               and in the transistor deck)
#   tclsh model/model_bench.tcl loop [CORNER OUTDIR]
#                                               the loop bench: the same block
#                                               measurements and model, the
#                                               model's locked state at 4 GHz,
#                                               then the corner's whole
#                                               transistor loop from it with a
#                                               phase error (model/loopstart.tcl)
#   tclsh model/model_bench.tcl tables CORNER OUTDIR
#                                               the block measurements alone,
#                                               bare ngspice: stops once
#                                               OUTDIR/delays.tcl is written
#                                               (no logic, no model run; the
#                                               logic bench's tables,
#                                               scripts/logic_tables.tcl)
#
# Each bench measures its own blocks at its corner in its own run folder; no
# figure comes from another bench's run and none is kept for one. One
# ngspice run at a time, each in a folder of its own under the run folder:
# meas/line (the eight bands in one transient), meas/strobe, meas/pd,
# meas/land, meas/div, meas/dff (the decks of model/decks/, block delays:
# model/blockmeas.tcl), then
# runs/cold_3p0, runs/cold_5p0 (with the band change), runs/cold_4p0 (with
# the stop and return), runs/below_2p0 (the model, figures:
# model/modelfig.tcl). Writes delays.tcl (the table, a Tcl dict),
# dll_beh.sp (the model), lock_3p0.dat, lock_4p0.dat, lock_5p0.dat (the cold
# starts, for the lock plot). The scenarios and what each figure counts are
# in docs/design.md, The model bench: scenarios and counts.
#
# Prints "name = number" for lock_cycles, lor_flag_hk_cycles, lor_parked_low,
# relock_cycles, min_pulse_pct, edge_errors, below_range_flag, and note lines
# (among them the model's simulated cycles per second, and the period path's
# limit cycle peak to peak in fine codes in each cold start's last cycles in
# lock: lc_note, mfig::limit_cycle_p2p). A figure that cannot
# be made is not printed; a note says why. Exits 1 when any simulation fails
# or does not reach its end, or the table cannot be made.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here blockmeas.tcl]
source [file join $here modelfig.tcl]

proc fail {msg} { puts stderr "model_bench.tcl: $msg"; puts "note: model bench failed: $msg"; exit 1 }
proc note {msg} { puts "note: $msg"; flush stdout }

# ---------------------------------------------------------------- set-up
# the mode: model (the model bench), agree (the agree bench, model/agree.tcl),
# loop (the loop bench, model/loopstart.tcl) or tables (the block
# measurements alone, bare ngspice only)
set mode model
if {[lindex $argv 0] in {agree loop tables}} { set mode [lindex $argv 0]; set argv [lrange $argv 1 end] }
if {$mode eq "tables" && [llength $argv] != 2} { fail "usage: model_bench.tcl tables CORNER OUTDIR" }
if {[info exists env(SIGNOFF_DIR)] && [llength $argv] == 0} {
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($v)] || ![file readable $env($v)]} { fail "$v is not set or not readable" }
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
} elseif {[llength $argv] == 2} {
    lassign $argv corner dir
    set dir [file normalize $dir]
    if {[catch {exec tclsh [file join $root scripts header.tcl] $corner $dir} err]} { fail "header: $err" }
    set header [file join $dir header.sp]
    set netlist {}
} else {
    fail "usage: model_bench.tcl \[agree|loop\] (in a sign-off run) or model_bench.tcl \[agree|loop\] CORNER OUTDIR"
}
file mkdir $dir
set fh [open $header]; set htext [read $fh]; close $fh
if {![regexp -line {^\.param vdd=([0-9.eE+-]+)\s*$} $htext -> vdd]} { fail "the header sets no vdd" }
if {![regexp {7nm_(TT|SS|FF)\.pm} $htext -> process]} { fail "the header includes no ASAP7 model file of TT, SS or FF" }
set thr [expr {$vdd / 2.0}]
set ntext {}
if {$netlist ne {}} { set fh [open $netlist]; set ntext [read $fh]; close $fh }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set osdi [file join $env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
if {![file readable $osdi]} { fail "missing kit file $osdi" }
# the logic as shipped (cold start), built by make test (make model-rtl), read
# here and by the loop and agree benches, built by none of them
set vvp [file join $root build rtl loquart_ctrl_cold.vvp]
if {$mode ne "tables" && ![file readable $vvp]} { fail "no compiled logic at $vvp: make test builds it before signoff run, make model-rtl alone; this bench does not build it" }
if {[auto_execok ngspice] eq ""} { fail "ngspice is not installed" }

# run_deck: one ngspice run in folder sub of the run folder: the header, the
# cells, then deck text; passes when ngspice exits 0 and its log holds the
# deck's end line and no error line. stopped = 1 for a deck that ends its
# transient by a stop condition (the line deck): its log must then say that
# the condition was met, and the pause that ngspice reports for it is the
# only interruption allowed.
set ::spice_s 0.0
set ::spice_cpu 0.0
# deck_s: each run's folder, its wall time and its CPU time (s; ? where the
# CPU time was not read), in the order run
set ::deck_s {}
proc run_deck {sub text endline {with_kit 1} {stopped 0}} {
    global dir header htext ntext osdi root
    set d [file join $dir $sub]
    file mkdir $d
    set fh [open [file join $d .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set numdgt=10"
    if {$with_kit} { puts $fh "osdi $osdi" }
    close $fh
    set fh [open [file join $d run.sp] w]
    if {$with_kit} {
        # the deck's title line first, then the header and cells
        set lines [split $text "\n"]
        puts $fh [lindex $lines 0]
        puts $fh $htext
        puts $fh $ntext
        puts $fh [join [lrange $lines 1 end] "\n"]
    } else {
        puts $fh $text
    }
    close $fh
    # the shell's builtin times, once it has waited for ngspice, gives the
    # CPU time (user and system) of its children, ngspice alone, into
    # cpu.txt (blk::run_cpu); the clock here gives the wall time
    file delete -force [file join $d cpu.txt]
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$d' && { ngspice -b run.sp > run.log 2>&1; rc=\$?; times > cpu.txt; exit \$rc; }"} err]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ::spice_s [expr {$::spice_s + $secs}]
    set cpu ?
    if {![catch {blk::run_cpu $d} us]} {
        set cpu [expr {[lindex $us 0] + [lindex $us 1]}]
        set ::spice_cpu [expr {$::spice_cpu + $cpu}]
        set cpu [format %.0f $cpu]
    }
    lappend ::deck_s $sub [format %.0f $secs] $cpu
    set fh [open [file join $d run.log]]; set log [read $fh]; close $fh
    if {$rc} { fail "ngspice failed in $sub (see $d/run.log)" }
    if {[string first $endline $log] < 0} { fail "the run in $sub did not reach its end (see $d/run.log)" }
    if {$stopped} {
        set ic [string first "condition met: stop" $log]
        if {$ic < 0} { fail "the run in $sub ended without its stop condition (see $d/run.log)" }
        # the stop's own lines, and only those, are taken out: ngspice ends
        # the run at the stop with "pause requested" or, when the time point
        # at which the condition was met was being cut, "Too many iterations
        # without convergence" (ff_0p735V_m20C); either must come after the
        # condition's line, once (the caller checks that the wave reached
        # the stop level)
        set lines [regexp -all -inline -line {^doAnalyses: .*$} $log]
        if {[llength $lines] != 1 || [lindex $lines 0] ni {{doAnalyses: pause requested} {doAnalyses: Too many iterations without convergence}}} {
            fail "the run in $sub ended with [llength $lines] analysis messages ([join $lines {; }]), not the stop's one (see $d/run.log)"
        }
        if {[string first [lindex $lines 0] $log] < $ic} { fail "the run in $sub stopped before its stop condition was met (see $d/run.log)" }
        regsub -all -line {^doAnalyses: .*$} $log {} log
        regsub -all -line {^run simulation interrupted$} $log {} log
    }
    foreach pat {{^Error} {Unable to open} {simulation interrupted} {Timestep too small} {doAnalyses: }} {
        if {[regexp -line -nocase $pat $log]} { fail "the run in $sub reports '$pat' (see $d/run.log)" }
    }
    return $d
}

# dff_deck: the dff deck with the kit's flop cell in place
proc dff_deck {} {
    global env
    set path [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    set cell [blk::kit_cell $path DFFHQNx1_ASAP7_75t_R]
    set text [deck dff {}]
    if {[regexp -all {@KITCELL@} $text] != 1} { error "the dff deck must hold one @KITCELL@ line" }
    return [string map [list @KITCELL@ $cell] $text]
}

# deck: a deck of model/decks with its .param lines for the given names
# replaced and @ROOT@ set
proc deck {name params} {
    global root
    set fh [open [file join $root model decks $name.sp]]; set text [read $fh]; close $fh
    set text [string map [list @ROOT@ $root] $text]
    dict for {k v} $params {
        if {![regsub -line "^\\.param $k=.*\$" $text ".param $k=$v" text]} { fail "deck $name has no .param $k" }
    }
    return $text
}

# ---------------------------------------------------------------- block measurements
# Every bench measures its own blocks at its corner, in its own run folder:
# nothing is taken from another bench's run, nothing is kept for one. One
# ngspice run at a time: the line deck (the eight bands in one transient),
# the strobe deck, the pd deck (its sweeps placed from the line deck's
# delays), the land deck, the div deck and the dff deck.
set meas_notes {}
set t_meas0 [clock milliseconds]
# fine codes measured: segment k (band k) holds fine line 1 at C(k) and fine
# line 2 at C((k + 4) mod 8), the line deck's sequencer's table
set C {0 2 5 7 8 10 13 15}
set d [run_deck meas/line [deck line {}] "line deck end" 1 1]
set lsig {clk_pad clk_rx cdc_out t8 t9 ck_tdc mo1 mo2 fo1 fo2 clk_rx2 ckh0 ckh1 b0 b1 b2 seq_done
          f1_0 f1_1 f1_2 f1_3 f2_0 f2_1 f2_2 f2_3}
if {[catch {meas::read_wrdata [file join $d line_wave.txt] $lsig} w]} { fail "line: $w" }
# the run stopped at the stop level of seq_done (0.3 V), all eight segments done
if {[lindex [dict get $w seq_done] end] <= 0.3} { fail "line: the run ended before seq_done reached its stop level" }
if {[catch {blk::line_segments $w $thr 8} segs]} { fail "line: $segs" }
set lines {}
set k 0
set rs [blk::edges $w clk_pad $thr rise]
foreach s $segs {
    lassign $s t0 t1
    # the segment's own length: from its input rise to the next (the last:
    # to the run's end)
    set tn [expr {$k + 1 < 8 ? [lindex $rs [expr {$k + 1}]] : [lindex [dict get $w t] end]}]
    if {[catch {meas::window $w $t0 $t1} ws]} { fail "line, band $k: $ws" }
    if {[catch {blk::line_delays $ws $thr} r]} { fail "line, band $k: $r" }
    # each fine line ran at its booked code while the segment's edges were in it
    if {[catch {blk::segment_code $ws f1 mo1 fo1 $thr [lindex $C $k]} e]} { fail "line, band $k, fine line 1: $e" }
    if {[catch {blk::segment_code $ws f2 mo2 fo2 $thr [lindex $C [expr {($k + 4) % 8}]]} e]} { fail "line, band $k, fine line 2: $e" }
    dict set r fc1 [lindex $C $k]
    dict set r fc2 [lindex $C [expr {($k + 4) % 8}]]
    dict set r seg_ps [format %.1f [expr {($tn - [lindex $rs $k]) * 1e12}]]
    dict set lines $k $r
    incr k
}
set t_line [expr {([clock milliseconds] - $t_meas0) / 1000.0}]
set iters_line [blk::run_cost $d]
proc per_band {key} {
    global lines
    set out {}
    for {set b 0} {$b < 8} {incr b} { lappend out [dict get $lines $b $key] }
    return $out
}
proc band_mean {key} { return [format %.3f [blk::mean [per_band $key]]] }
set T [dict create]
foreach k {t_rx_r t_rx_f t_cdc_r t_cdc_f t_vdc0_r t_vdc0_f} { dict set T $k [band_mean $k] }
foreach k {tau_r tau_f t_hb_r t_hb_f t_mux1_r t_mux1_f t_mux2_r t_mux2_f} { dict set T $k [per_band $k] }
foreach x {r f} {
    foreach p {1 2} {
        set pairs {}
        for {set b 0} {$b < 8} {incr b} {
            lappend pairs [dict get $lines $b fc$p] [dict get $lines $b t_fine${p}_$x]
        }
        if {[catch {blk::interp_codes $pairs} v]} { fail "fine line $p: $v" }
        dict set T t_fine${p}_$x [lmap y $v {format %.3f $y}]
    }
}
# the strobe deck: the strobe path at fine codes 0, 8 and 15 (its cycles 2,
# 3 and 4); the table takes the mean, the spread is a note
set d [run_deck meas/strobe [deck strobe {}] "strobe deck end"]
if {[catch {meas::read_wrdata [file join $d strobe_wave.txt] {fo1 set_p reset_p strobe_q strobe fb_out}} w]} { fail "strobe: $w" }
set strobes {}
foreach n {2 3 4} {
    if {[catch {blk::strobe_delays $w $thr $n} sd]} { fail "strobe, cycle $n: $sd" }
    lappend strobes $sd
}
set spread {}
foreach k {t_set t_reset t_setq t_resetq t_pgs t_pgr w_set w_reset t_fb_r t_fb_f} {
    set vs [lmap sd $strobes {dict get $sd $k}]
    dict set T $k [format %.3f [blk::mean $vs]]
    lappend spread "$k [format %.3f [tcl::mathfunc::min {*}$vs]]..[format %.3f [tcl::mathfunc::max {*}$vs]]"
}
lappend meas_notes "strobe path over fine line 1's codes 0, 8 and 15 (ps, least..greatest): [join $spread {, }]"

# the pd deck: copy a at fine code 0 in band 0, copy b at code 15 in band 7;
# 13 cycles of 0.5 ps, each copy's start set from the line deck's delays
# (blk::pd_start) and its sweep placed by the deck itself from the offset
# it reads in cycle 1, so that the decision falls near cycle 7 (5.5 to 8.5
# at tt, ss and ff; 13 cycles gave the same table to 0.001 ps as 16 there,
# with 28.0 against 42.3 s of CPU at tt, bare ngspice, the decks of the
# sign-off run of commit a99add7); blk::pd_figures fails the run unless at
# least 3 cycles read each level, so a decision outside the sweep is no
# figure
set pd_step 0.5
set pdp [dict create fca 0 ba 0 fcb 15 bb 7 ncyc 13 step ${pd_step}p]
foreach c {a b} fc {0 15} bd {0 7} {
    if {[catch {blk::pd_start [lindex [dict get $T t_fine2_r] $fc] [dict get $lines $bd t_vdc0_r] $pd_step} xs]} { fail "pd: $xs" }
    dict set pdp xs$c ${xs}p
}
set d [run_deck meas/pd [deck pd $pdp] "pd deck end"]
if {[catch {meas::read_wrdata [file join $d pd_wave.txt] {fo2a cka qa fo2b ckb qb d2 q2}} w]} { fail "pd: $w" }
if {[catch {blk::pd_figures $w fo2a cka qa $thr rise} pda]} { fail "pd, copy a: $pda" }
if {[catch {blk::pd_figures $w fo2b ckb qb $thr rise} pdb]} { fail "pd, copy b: $pdb" }
if {[catch {blk::tcq $w cka q2 $thr} pdq]} { fail "pd: $pdq" }
dict set T pd_offset [format %.3f [expr {([dict get $pda offset_ps] + [dict get $pdb offset_ps]) / 2.0}]]
dict set T t_pd_r [dict get $pdq t_q_rise]
dict set T t_pd_f [dict get $pdq t_q_fall]
lappend meas_notes "pd decision offset at the selects' inputs: [dict get $pda offset_ps] ps at fine code 0 in band 0, [dict get $pdb offset_ps] ps at code 15 in band 7 (vernier steps [dict get $pda step_ps] and [dict get $pdb step_ps] ps); the table takes their mean"

# the land deck: mux16's select landing and fine_land's code landing, once
# in each landing phase: lph 0 (on mo's rise: t_land, t_fland) and lph 1
# (on mo's fall: t_land_f, t_fland_f)
foreach {lph edge sfx} {0 rise {} 1 fall _f} {
    set d [run_deck meas/land$sfx [deck land [dict create lph $lph]] "land deck end"]
    if {[catch {meas::read_wrdata [file join $d land_wave.txt] {mo sel_old sel_new fo fq fen}} w]} { fail "land, lph $lph: $w" }
    if {[catch {blk::land_delays $w $thr $edge} ld]} { fail "land, lph $lph: $ld" }
    dict set T t_land$sfx [dict get $ld t_land]
    dict set T t_fland$sfx [dict get $ld t_fland]
}

# the div deck: clk_rx to clk_log
set d [run_deck meas/div [deck div {}] "div deck end"]
if {[catch {blk::div_delays [meas::read_wrdata [file join $d div_wave.txt] {clk_rx clk_log}] $thr} div]} { fail "div: $div" }
dict set T t_div_r [dict get $div t_div_r]
dict set T t_div_f [dict get $div t_div_f]

# the dff deck: the kit's flop at the corner, the logic's clock to output
if {[catch {dff_deck} ddeck]} { fail "dff: $ddeck" }
set d [run_deck meas/dff $ddeck "dff deck end"]
if {[catch {blk::tcq [meas::read_wrdata [file join $d dff_wave.txt] {clk qn}] clk qn $thr} dq]} { fail "dff: $dq" }
dict set T t_logic [format %.3f [expr {([dict get $dq t_q_rise] + [dict get $dq t_q_fall]) / 2.0}]]
lappend meas_notes "logic clock to output (the kit's DFFHQNx1_ASAP7_75t_R at the corner, CLK to QN): rise [dict get $dq t_q_rise] ps, fall [dict get $dq t_q_fall] ps"
set t_meas [expr {([clock milliseconds] - $t_meas0) / 1000.0}]

# ---------------------------------------------------------------- the table
set fh [open [file join $dir delays.tcl] w]
puts $fh "# Delay table of the behavioural model (ps), written by model/model_bench.tcl"
puts $fh "# from this run's block measurements (folders meas/*; equations in"
puts $fh "# model/blockmeas.tcl). Lists of 8 are per band 0..7, of 16 per fine code"
puts $fh "# 0..15 (codes [join $C {, }] measured, the others interpolated); rise (_r)"
puts $fh "# and fall (_f) of the input edge. t_land: mux16's select landing after its"
puts $fh "# output's rise; t_fland: fine_land's code (for the loads of the fine"
puts $fh "# line's first loaded node) landing after the fine line's input's rise;"
puts $fh "# t_land_f and t_fland_f: the same in the other landing phase (lph high),"
puts $fh "# after the output's and the fine line's input's fall."
puts $fh "# t_logic: the kit's flop DFFHQNx1_ASAP7_75t_R simulated at"
puts $fh "# the corner, CLK to QN, the mean of rise and fall."
dict for {k v} $T { puts $fh "$k {$v}" }
close $fh
lappend meas_notes "block measurements: [format %.0f $t_meas] s of wall ([format %.0f $t_line] s of them the line deck: $iters_line; $process process, vdd $vdd), [format %.0f $::spice_cpu] s of CPU in their ngspice runs; table in [file join $dir delays.tcl]"
set per_deck {}
foreach {sub secs cpu} $::deck_s { if {[string match meas/* $sub]} { lappend per_deck "[string range $sub 5 end] $secs / $cpu s" } }
lappend meas_notes "block measurements, each deck's ngspice run (wall / CPU of the ngspice process): [join $per_deck {, }]"
lappend meas_notes "line deck segments, input rise to the next (ps, bands 0..7): [per_band seg_ps]"
lappend meas_notes "tau (ps, bands 0..7, rise/fall mean): [lmap r [dict get $T tau_r] f [dict get $T tau_f] {format %.2f [expr {($r + $f) / 2.0}]}]"
lappend meas_notes "landing: mux16's select [dict get $T t_land] ps after its output's rise, fine_land's code [dict get $T t_fland] ps after the fine line's input's rise (lph low); [dict get $T t_land_f] and [dict get $T t_fland_f] ps after their falls (lph high)"
foreach n $meas_notes { note $n }
if {$mode eq "tables"} { note "tables mode: stopped after [file join $dir delays.tcl]"; exit 0 }

set beh [file join $dir dll_beh.sp]
if {[catch {exec tclsh [file join $here gen_beh.tcl] [file join $dir delays.tcl] $beh $vvp} err]} { fail "gen_beh: $err" }
set fh [open $beh]; set btext [read $fh]; close $fh
regexp -line {^\* Controls the logic does not put out, held fixed: (.*)$} $btext -> fixed
regexp -line {^\* Logic inputs as ports: (.*)$} $btext -> ports
note "model: logic controls held fixed: $fixed; logic inputs driven by the bench (0 V but for the band change's register writes): $ports"

# ---------------------------------------------------------------- scenarios
# pwl_clock: the input clock as PWL points, 1 ps edges, 50% duty. plan is a
# list of {period count} pieces and {stop seconds} gaps (the clock held low);
# the clock starts at tref. Returns {points rises lastedge}.
proc pwl_clock {tref plan} {
    set pts [list 0 0]
    set t $tref
    set rises {}
    foreach piece $plan {
        lassign $piece a b
        if {$a eq "stop"} { set t [expr {$t + $b}]; continue }
        for {set k 0} {$k < $b} {incr k} {
            lappend pts [format %.6e $t] 0 [format %.6e [expr {$t + 1e-12}]] {{vdd}}
            lappend rises $t
            set tf [expr {$t + $a / 2.0}]
            lappend pts [format %.6e $tf] {{vdd}} [format %.6e [expr {$tf + 1e-12}]] 0
            set t [expr {$t + $a}]
        }
    }
    return [list $pts $rises $t]
}
set vcd_nodes {d_clk_in d_strobe d_clk_hk d_clk_log d_strobe_en d_locked d_lor d_cal_fail
               d_m2_0 d_m2_1 d_m2_2 d_m2_3 d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_b0 d_b1 d_b2}
# the logic's inputs that are ports of the model (the register bus), in the
# bit map's order, as gen_beh.tcl makes them
source [file join $root rtl bitmap.tcl]
set known_in {clk_log rst_n early clk_hk}
for {set k 0} {$k < 16} {incr k} { lappend known_in q$k }
set ext {}
foreach b $in_bits { if {$b ni $known_in} { lappend ext $b } }
# reg_sources: the source lines of the register bus for a list of writes
# {t addr data} (or accesses {t addr data we}, we = 0 for a read): each holds
# reg_we = we (1 for a write) and its address and data from
# half a housekeeping cycle before the clk_hk rising edge t to half a cycle
# after it (10 ps edges); the bus is 0 otherwise. A port that is no part of
# the bus named reg_we, reg_addrK, reg_wdataK is held at 0 V.
proc reg_sources {writes} {
    global ext
    set L {}
    foreach n $ext {
        set pts [list 0 0]
        foreach w $writes {
            lassign $w t addr data we
            if {$we eq {}} { set we 1 }
            if {$n eq "reg_we"} { set bit $we
            } elseif {[regexp {^reg_addr([0-9]+)$} $n -> k]} { set bit [expr {($addr >> $k) & 1}]
            } elseif {[regexp {^reg_wdata([0-9]+)$} $n -> k]} { set bit [expr {($data >> $k) & 1}]
            } else { set bit 0 }
            if {!$bit} continue
            set a [expr {$t - 5e-9}]
            set b [expr {$t + 5e-9}]
            lappend pts [format %.6e $a] 0 [format %.6e [expr {$a + 10e-12}]] {{vdd}} \
                        [format %.6e $b] {{vdd}} [format %.6e [expr {$b + 10e-12}]] 0
        }
        lappend L "V$n $n 0 pwl([join $pts { }])"
    }
    return $L
}
proc run_model {name tref plan tend {writes {}}} {
    global beh vcd_nodes ext
    lassign [pwl_clock $tref $plan] pts rises
    set L {}
    lappend L "* model run $name: the behavioural DLL (dll_beh) and the logic, input plan $plan"
    lappend L "* parameters (the corner's, from the header)"
    foreach line [split $::htext "\n"] { if {[string match .param* $line]} { lappend L $line } }
    lappend L "* sources"
    lappend L "Vdd vdd 0 {vdd}"
    set w {}
    foreach p $pts { lappend w $p }
    lappend L "Vclk clk_in 0 pwl("
    set line "+"
    foreach p $w {
        append line " $p"
        if {[string length $line] > 90} { lappend L $line; set line "+" }
    }
    lappend L "$line )"
    lappend L "Vrst rst_n 0 pwl(0 0 [format %.6e [expr {$tref / 2.0}]] 0 [format %.6e [expr {$tref / 2.0 + 10e-12}]] {vdd})"
    lappend L "Vhk clk_hk 0 pulse(0 {vdd} 2.5n 1p 1p 5n 10n)"
    foreach line [reg_sources $writes] { lappend L $line }
    lappend L "* device under test"
    lappend L ".include $beh"
    lappend L "Xdut clk_in rst_n clk_hk $ext vdd 0 dll_beh"
    lappend L "* loads"
    lappend L "Rload clk_in 0 1meg"
    lappend L "* analysis"
    lappend L ".tran 10p [format %.6e $tend]"
    lappend L "* measures"
    lappend L ".control"
    lappend L "run"
    lappend L "eprvcd [lmap n $vcd_nodes {string cat xdut. $n}] > run.vcd"
    lappend L "echo model run end"
    lappend L ".endc"
    lappend L ".end"
    set t0 [clock milliseconds]
    set d [run_deck runs/$name [join $L "\n"] "model run end" 0]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[catch {mfig::read_vcd [file join $d run.vcd]} v]} { fail "$name: $v" }
    # names without the instance prefix
    set v2 [dict create tend [dict get $v tend]]
    foreach n $vcd_nodes {
        if {![dict exists $v xdut.$n]} { fail "$name: the dump has no xdut.$n" }
        dict set v2 [string range $n 2 end] [dict get $v xdut.$n]
    }
    # the dump's last change is clk_hk's last edge, at most one housekeeping
    # period before the run's end; the figures take the run's end
    if {[dict get $v tend] < $tend - 10.5e-9} { fail "$name: the dump ends at [dict get $v tend] s, before the run's end" }
    dict set v2 tend $tend
    return [list $v2 $rises $secs]
}

# the agree bench's runs and figures instead of the model bench's scenarios
if {$mode eq "agree"} { source [file join $here agree.tcl] }
# the loop bench's transistor loop instead (model/loopstart.tcl)
if {$mode eq "loop"} { source [file join $here loopstart.tcl] }

set tref 2e-9
set ncold 700
set cycles_run 0
set model_s 0.0
set figs {}
set notes {}
set lockc {}
set pulses {}
set errs {}
set errs_ok 1
set pulses_ok 1
proc gray2bin4 {v names t} {
    set g 0
    foreach n $names k {0 1 2 3} {
        set x [mfig::value_at $v $n $t]
        if {$x eq "x"} { return x }
        incr g [expr {$x << $k}]
    }
    return [meas::gray_to_bin $g]
}
# per_codes: the period path's codes {m2 f2} at time t in dump v, m2
# Gray-decoded, each x (m2) or ? (f2) where a bit is unknown
proc per_codes {v t} {
    set m2 [gray2bin4 $v {m2_0 m2_1 m2_2 m2_3} $t]
    set f2 0
    foreach nn {f2_0 f2_1 f2_2 f2_3} kk {0 1 2 3} {
        set x [mfig::value_at $v $nn $t]
        if {$x eq "x"} { set f2 ?; break }
        incr f2 [expr {$x << $kk}]
    }
    return [list $m2 $f2]
}
# lock_dat: the run's lock transient into lock_NAME.dat (the lock plot's
# data), one row per input cycle k (input rise tin): k, the placement error
# e = wrap(ts - tin - T/4, T) of the strobe's first rise ts in
# [tin, next input rise) in ps ('?' when there is none, as while parked),
# m2 (Gray decoded), f2, strobe_en and locked at tin ('?' while unknown).
# Returns the placement errors (ps) of the cycles in [c0, c1).
proc lock_dat {name v rises {c0 0} {c1 0}} {
    global dir
    set es {}
    set sr [mfig::edges $v strobe rise]
    set fh [open [file join $dir lock_$name.dat] w]
    puts $fh "# cycle placement_error_ps m2 f2 strobe_en locked (model bench run cold_$name, [file join $dir runs])"
    set n [llength $rises]
    if {$n > 1} {
        set T [expr {[lindex $rises 1] - [lindex $rises 0]}]
        for {set k 0} {$k < $n} {incr k} {
            set tin [lindex $rises $k]
            set tnext [expr {$k + 1 < $n ? [lindex $rises [expr {$k + 1}]] : $tin + $T}]
            set T [mfig::local_period $rises $tin]
            set ts [mfig::blk_first_after $sr [expr {$tin - 1e-18}]]
            set e ?
            if {$ts ne {} && $ts < $tnext} {
                set e [format %.3f [expr {1e12 * [meas::wrap [expr {$ts - $tin - $T / 4.0}] $T]}]]
                if {$k >= $c0 && $k < $c1} { lappend es $e }
            }
            lassign [per_codes $v $tin] m2 f2
            set en [mfig::value_at $v strobe_en $tin]
            set lk [mfig::value_at $v locked $tin]
            puts $fh [join [lmap x [list $k $e $m2 $f2 $en $lk] {expr {$x eq "x" ? "?" : $x}}] " "]
        }
    }
    close $fh
    return $es
}
# lc_note: the period path's limit cycle in lock, as a note: over the cold
# start's input cycles [c0, c1), c0 the later of c1 - nlc and the first
# cycle from which the lock flag stands at 1 up to c1, at least nlc_min of
# them (mfig::limit_cycle_p2p: peak to peak in fine codes, CPC from the
# window's own carries; per_codes at each input rise, as lock_dat reads
# them). A shorter window in lock or an unknown code gives a
# note that says why instead.
set nlc 128
set nlc_min 48
proc lc_note {label v rises c1} {
    global nlc nlc_min
    set c0 $c1
    while {$c0 > $c1 - $nlc && [mfig::value_at $v locked [lindex $rises [expr {$c0 - 1}]]] eq "1"} { incr c0 -1 }
    if {$c1 - $c0 < $nlc_min} { note "$label: period path limit cycle not made: [expr {$c1 - $c0}] input cycles in lock before cycle $c1, under $nlc_min"; return }
    set m2s {}; set f2s {}
    for {set k $c0} {$k < $c1} {incr k} {
        lassign [per_codes $v [lindex $rises $k]] m2 f2
        lappend m2s $m2
        lappend f2s $f2
    }
    if {[catch {mfig::limit_cycle_p2p $m2s $f2s} r]} { note "$label: period path limit cycle not made: $r"; return }
    lassign $r p2p nt
    set per [expr {$nt > 0 ? [format "about %.1f updates a cycle" [expr {2.0 * ($c1 - $c0) / 8.0 / $nt}]] : "no turn"}]
    note "$label: period path limit cycle $p2p fine codes peak to peak over input cycles $c0 to [expr {$c1 - 1}] in lock ($nt turn[expr {$nt == 1 ? {} : {s}}], $per)"
}
proc scenario_edges {label v rises} {
    global errs pulses errs_ok pulses_ok
    set sr [mfig::edges $v strobe rise]
    set sf [mfig::edges $v strobe fall]
    # the park gate's own enable: strobe_en, and not while lor stands (the
    # model's gate is cleared by lor; mfig::gate_segments)
    set segs [mfig::gate_segments [mfig::changes $v strobe_en] [mfig::changes $v lor] [dict get $v tend]]
    if {[catch {mfig::edge_errors $rises $sr $sf $segs [dict get $v tend]} e]} {
        note "edge_errors of $label not made: $e"; set errs_ok 0
    } else { lappend errs $e; note "$label: edge errors $e" }
    if {[catch {mfig::min_pulse_pct $rises $sr $sf [mfig::changes $v strobe_en]} p]} {
        note "min_pulse_pct of $label not made: $p"; set pulses_ok 0
    } else { lappend pulses $p; note "$label: shortest pulse [format %.2f $p] %" }
}

# cold starts at 3.0 and 5.0 GHz (5.0 then steps to 3.0: the band change),
# 4.0 GHz (then the reference stops and returns)
set lock_ok 1
foreach {name f plan} [list \
        3p0 3.0e9 [list [list [expr {1/3.0e9}] $ncold]] \
        5p0 5.0e9 [list [list [expr {1/5.0e9}] 900] [list [expr {1/3.0e9}] 900]] \
        4p0 4.0e9 [list [list [expr {1/4.0e9}] $ncold] [list stop 150e-9] [list [expr {1/4.0e9}] 400]]] {
    set tend 0.0
    set t $tref
    foreach piece $plan {
        lassign $piece a b
        if {$a eq "stop"} { set t [expr {$t + $b}] } else { set t [expr {$t + $a * $b}]; incr cycles_run $b }
    }
    set tend [expr {$t + 2e-9}]
    # the band change (run 5p0): after 900 cycles at 5.0 GHz the input steps
    # to 3.0 GHz. The host writes soft_rst = 1 (register 0, bit 0) at the
    # last clk_hk edge 60 ns or more before the step, which parks the strobe
    # and holds the logic in reset (the register crossing took 39 ns at tt:
    # with 20 ns the strobe ran 9 ns at 3.0 GHz on 5.0 GHz codes), and 0 at
    # the fifth clk_hk edge after the step: a new calibration at 3.0 GHz. The
    # cold start at 5.0 GHz ends at the soft reset.
    set writes {}
    set cold_end [expr {$tref + ($ncold - 1) / $f}]
    if {$name eq "5p0"} {
        set tstep [expr {$tref + 900 / $f}]
        set tw1 [expr {2.5e-9 + 10e-9 * floor(($tstep - 60e-9 - 2.5e-9) / 10e-9)}]
        set tw2 [expr {2.5e-9 + 10e-9 * (ceil(($tstep - 2.5e-9) / 10e-9) + 4)}]
        set writes [list [list $tw1 0 1] [list $tw2 0 0]]
        set cold_end $tw1
    }
    lassign [run_model cold_$name $tref $plan $tend $writes] v rises secs
    set model_s [expr {$model_s + $secs}]
    # placement over the cold start's last 64 cycles (a note: the row
    # placement_err is the transistor loop's)
    set clast [expr {int(round(($cold_end - $tref) * $f))}]
    set es [lock_dat $name $v $rises [expr {$clast - 64}] $clast]
    if {[llength $es]} {
        note "cold start at [format %.1f [expr {$f/1e9}]] GHz: placement error [format %+.1f [mfig::least $es]] to [format %+.1f [mfig::worst $es]] ps over cycles [expr {$clast - 64}] to [expr {$clast - 1}] (strobe - input - T/4, mod T)"
    } else {
        note "cold start at [format %.1f [expr {$f/1e9}]] GHz: no strobe rise in its last 64 cycles"
    }
    lc_note "cold start at [format %.1f [expr {$f/1e9}]] GHz" $v $rises $clast
    # lock from reference valid (the first input edge, at tref), within the
    # cold start (up to the soft reset in run 5p0)
    set lr {}; foreach x [mfig::edges $v locked rise] { if {$x < $cold_end} { lappend lr $x } }
    set lf {}; foreach x [mfig::edges $v locked fall] { if {$x < $cold_end} { lappend lf $x } }
    if {[catch {mfig::lock_cycles $rises $tref $lr $lf $cold_end} c]} {
        note "lock at [format %.1f [expr {$f/1e9}]] GHz not reached in the cold start: $c"; set lock_ok 0
    } else { lappend lockc $c; note "cold start at [format %.1f [expr {$f/1e9}]] GHz: locked after $c cycles" }
    set b_end [lmap n {b2 b1 b0} {mfig::value_at $v $n $cold_end}]
    note "cold start at [format %.1f [expr {$f/1e9}]] GHz: band b2 b1 b0 = [join $b_end {}] at its end, [format %.1f [expr {$cold_end * 1e9}]] ns"
    if {$name eq "5p0"} {
        set b_after [lmap n {b2 b1 b0} {mfig::value_at $v $n [dict get $v tend]}]
        note "band change run: band [join $b_end {}] at 5.0 GHz, [join $b_after {}] at the end, 900 cycles at 3.0 GHz[expr {$b_end eq $b_after ? { (the band did not change)} : {}}]"
        if {[catch {mfig::lock_cycles $rises $tw2 [mfig::edges $v locked rise] [mfig::edges $v locked fall] [dict get $v tend]} c2]} {
            note "after the soft reset's release at 3.0 GHz: $c2"
        } else { note "after the soft reset's release at 3.0 GHz: locked again after $c2 cycles" }
        set en_f [mfig::edges $v strobe_en fall]
        set en_r [mfig::edges $v strobe_en rise]
        note "band change run: strobe_en falls at [lmap x $en_f {format %.1f [expr {$x * 1e9}]}] ns, rises at [lmap x $en_r {format %.1f [expr {$x * 1e9}]}] ns (soft reset written at [format %.1f [expr {$tw1 * 1e9}]] and released at [format %.1f [expr {$tw2 * 1e9}]] ns, step at [format %.1f [expr {$tstep * 1e9}]] ns)"
    }
    scenario_edges "run $name" $v $rises
    if {$name eq "4p0"} {
        # the stop: the last input edge is the fall of cycle ncold
        set tstop [expr {[lindex $rises [expr {$ncold - 1}]] + 0.5 / $f + 1e-12}]
        set tback [lindex $rises $ncold]
        set lor_r [mfig::edges $v lor rise]
        if {[catch {mfig::lor_hk_cycles $tstop [mfig::edges $v clk_hk rise] $lor_r} n]} {
            note "lor_flag_hk_cycles not made: $n"
        } else { dict set figs lor_flag_hk_cycles $n }
        set tflag [mfig::blk_first_after $lor_r $tstop]
        if {$tflag eq {} || $tflag >= $tback} {
            note "lor_parked_low not made: the flag does not rise while the reference is away"
        } else {
            dict set figs lor_parked_low [mfig::parked_low [mfig::edges $v strobe rise] [mfig::edges $v strobe fall] \
                                             $tflag $tback $tstop [expr {1.0 / $f}] 0.45]
        }
        if {[catch {mfig::lock_cycles $rises $tback [mfig::edges $v locked rise] [mfig::edges $v locked fall] [dict get $v tend]} c]} {
            note "relock_cycles not made: $c"
        } else { dict set figs relock_cycles $c }
    }
}
if {$lock_ok} { dict set figs lock_cycles [mfig::worst $lockc] }
if {$pulses_ok} { dict set figs min_pulse_pct [format %.2f [mfig::least $pulses]] }
if {$errs_ok} { dict set figs edge_errors [tcl::mathop::+ {*}$errs] }

# below range: 2.0 GHz
set plan [list [list [expr {1/2.0e9}] 600]]
set tend [expr {$tref + 600 / 2.0e9 + 2e-9}]
incr cycles_run 600
lassign [run_model below_2p0 $tref $plan $tend] v rises secs
set model_s [expr {$model_s + $secs}]
set cf [mfig::edges $v cal_fail rise]
set cff [mfig::edges $v cal_fail fall]
set sr [mfig::edges $v strobe rise]
set flag [expr {[llength $cf] > 0 && ([llength $cff] == 0 || [lindex $cff end] < [lindex $cf end]) && [llength $sr] == 0 ? 1 : 0}]
note "below range, 2.0 GHz: cal_fail rises [llength $cf] time(s), the strobe rises [llength $sr] time(s)"
dict set figs below_range_flag $flag

note "model speed: $cycles_run forwarded cycles in [format %.1f $model_s] s of ngspice (wall), [format %.0f [expr {$cycles_run / $model_s}]] cycles/s (one thread)"
foreach k {lock_cycles lor_flag_hk_cycles lor_parked_low relock_cycles min_pulse_pct edge_errors below_range_flag} {
    if {[dict exists $figs $k]} { puts "$k = [dict get $figs $k]" }
}
