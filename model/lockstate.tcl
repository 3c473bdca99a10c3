# lockstate.tcl: the locked state of the model at the corner, and the logic
# and dll built from it, for the agree and loop modes of model/model_bench.tcl
# (model/agree.tcl, model/loopstart.tcl). Sourced by them once the corner's
# delay table and the behavioural model are built; not a script of its own.
#
#   lock_state NCOLD T0
#       The model's cold start at 1/T0 (the shipped logic), NCOLD cycles,
#       then, with the input still running, register reads 8, 9, 11, 12, 6,
#       7, 15 (status, set_code, band with CPC, period with nt, the set path
#       follower's first-lock sum and steps) and eight of 10 (per_code),
#       seven housekeeping cycles apart, so that the reads fall on every
#       phase of the period path's dither. Fails unless the state is TRACK
#       and locked and the follower has taken its first-lock sum. Returns a
#       dict: m1 f1 m2 f2 (register 10's last read) b cpc nt acal8 xoff
#       (registers 15, 6 and 7, xoff signed), acal (the mean of
#       A = m2 CPC + f2 over the eight reads, rounded) and reads (the eight).
#   track_build TAG STATE
#       make track-rtl with STATE's codes (the track preset, START_PRESET 2,
#       RST_STAGES 0), into build/rtl/TAG_<run folder, lower case>: ngspice
#       reads d_cosim's sim_args in lower case
#       (docs/failures/cosim_path_case.md). Returns the vvp's path.
#   dll_with_logic VVP SUBDIR
#       scripts/gen_logic_sp.tcl for VVP at the delay table's t_logic (tcq=),
#       and circuits/dll.sp with its two include lines of the logic replaced
#       by those files, written to SUBDIR/dll_logic.sp of the run folder.
#       Returns that file's path.
# Reads from model_bench.tcl: dir, root, vcd_nodes, run_model, fail, note.

# the register bus's data bits, dumped by every model run from here on
for {set k 0} {$k < 8} {incr k} { lappend vcd_nodes d_reg_rdata$k }

proc lock_state {ncold T0} {
    global dir
    set tref 2e-9
    set cold_end [expr {$tref + $ncold * $T0}]
    # reads at clk_hk rising edges (2.5 ns + k 10 ns) from the second edge
    # after the cold start's end; each address stands from 5 ns before its
    # edge to 5 ns after, the data is a flop of that edge, read 5 ns after it
    set k0 [expr {int(ceil(($cold_end - 2.5e-9) / 10e-9)) + 1}]
    set reads {}
    set addrs {8 9 11 12 6 7 15}
    foreach a $addrs {
        lappend reads [list [expr {2.5e-9 + 10e-9 * $k0}] $a 0 0]
        incr k0
    }
    # the period path's code, eight reads seven housekeeping cycles apart
    # (each read a new snapshot of the crossing; 35 logic clocks, prime to
    # the dither's limit cycle of a few updates)
    for {set i 0} {$i < 8} {incr i} {
        lappend reads [list [expr {2.5e-9 + 10e-9 * $k0}] 10 0 0]
        incr k0 7
    }
    set tend [expr {2.5e-9 + 10e-9 * $k0 + 5e-9}]
    set nrun [expr {int(ceil(($tend - $tref) / $T0)) + 4}]
    lassign [run_model lock_cold $tref [list [list $T0 $nrun]] $tend $reads] v
    set regv {}
    set per_reads {}
    foreach r $reads {
        lassign $r t a
        set x 0
        for {set k 0} {$k < 8} {incr k} {
            set bit [mfig::value_at $v reg_rdata$k [expr {$t + 5e-9}]]
            if {$bit ni {0 1}} { fail "lock state: register $a reads an unknown bit $k" }
            incr x [expr {$bit << $k}]
        }
        if {$a == 10} { lappend per_reads $x }
        dict set regv $a $x
    }
    set st [dict get $regv 8]
    set state [expr {$st >> 4}]
    set locked [expr {$st & 1}]
    note "lock state: the model's cold start at [format %.2f [expr {1e-9 / $T0}]] GHz, registers after $ncold cycles: [join [lmap a $addrs {format %d=0x%02x $a [dict get $regv $a]}] {, }], 10 = [join [lmap x $per_reads {format 0x%02x $x}] {, }] (state $state, locked $locked)"
    if {$state != 6 || !$locked} { fail "lock state: the model's cold start is not locked in TRACK after $ncold cycles (state $state, locked $locked)" }
    if {!([dict get $regv 15] & 8)} { fail "lock state: the model's follower has taken no first-lock sum (register 15 = [dict get $regv 15])" }
    set s [dict create]
    dict set s m1  [expr {[dict get $regv 9] >> 4}]
    dict set s f1  [expr {[dict get $regv 9] & 15}]
    dict set s m2  [expr {[dict get $regv 10] >> 4}]
    dict set s f2  [expr {[dict get $regv 10] & 15}]
    dict set s b   [expr {[dict get $regv 11] & 7}]
    dict set s cpc [expr {[dict get $regv 11] >> 4}]
    dict set s nt  [expr {[dict get $regv 12] >> 6}]
    # the set path follower: 8 A_cal (registers 15 and 6) and e (register 7)
    dict set s acal8 [expr {(([dict get $regv 15] & 7) << 8) | [dict get $regv 6]}]
    set xoff [dict get $regv 7]
    if {$xoff > 127} { set xoff [expr {$xoff - 256}] }
    dict set s xoff $xoff
    # A_cal = round(mean of A = m2 CPC + f2 over the eight reads of register 10)
    set asum 0
    foreach x $per_reads { incr asum [expr {($x >> 4) * [dict get $s cpc] + ($x & 15)}] }
    dict set s acal [expr {int(round($asum / double([llength $per_reads])))}]
    dict set s reads $per_reads
    return $s
}

proc track_build {tag s} {
    global dir root
    set tdir [file join $root build rtl ${tag}_[string tolower [file tail $dir]]]
    file mkdir $tdir
    set tvvp [file join $tdir loquart_ctrl_track.vvp]
    if {[catch {exec make -s -C $root track-rtl TRACK_VVP=$tvvp BAND=[dict get $s b] \
                    M1_PRESET=[dict get $s m1] F1_PRESET=[dict get $s f1] \
                    M2_PRESET=[dict get $s m2] F_PRESET=[dict get $s f2] CPC=[dict get $s cpc] \
                    NT_PRESET=[dict get $s nt] ACAL_PRESET=[dict get $s acal] \
                    ACAL8_PRESET=[dict get $s acal8] XOFF_PRESET=[dict get $s xoff] 2>@1} err]} {
        fail "track preset build: $err"
    }
    note "track preset ($tag): band [dict get $s b], set path m1 [dict get $s m1] f1 [dict get $s f1], period path m2 [dict get $s m2] f2 [dict get $s f2], CPC [dict get $s cpc], nt [dict get $s nt], A [dict get $s acal], follower 8 A_cal [dict get $s acal8] and e [dict get $s xoff]"
    return $tvvp
}

proc dll_with_logic {tvvp sub} {
    global dir root
    set adir [file join $dir $sub]
    file mkdir $adir
    set lsp [file join $adir loquart_logic.sp]
    set lin [file join $adir loquart_logic_inst.sp]
    # the transistor run's logic delay: the model's (the table's t_logic)
    set fh [open [file join $dir delays.tcl]]; set ttext [read $fh]; close $fh
    if {![regexp -line {^t_logic \{([0-9.]+)\}$} $ttext -> tlog]} { fail "the delay table has no t_logic" }
    if {[catch {exec tclsh [file join $root scripts gen_logic_sp.tcl] $tvvp $lsp $lin tcq=$tlog} err]} { fail "gen_logic_sp: $err" }
    set fh [open [file join $root circuits dll.sp]]; set dtext [read $fh]; close $fh
    set n1 [regsub -all -line {^\.include \$ROOT/build/rtl/loquart_logic\.sp$} $dtext ".include $lsp" dtext]
    set n2 [regsub -all -line {^\.include \$ROOT/build/rtl/loquart_logic_inst\.sp$} $dtext ".include $lin" dtext]
    if {$n1 != 1 || $n2 != 1} { fail "circuits/dll.sp does not include the logic's two files once each" }
    set out [file join $adir dll_logic.sp]
    set fh [open $out w]
    puts $fh "* circuits/dll.sp with the logic of a track preset build, [file tail $tvvp] (written by model/lockstate.tcl)"
    puts $fh $dtext
    close $fh
    return $out
}
