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
#       Also keeps the run's dump in ::lock_wave and returns t_lsb, x_code
#       and ph (registers 13, 14 and 12's period in half cells, read after
#       the eight reads of 10, so that those fall where they always did).
#   insert_state STATE
#       The state that the same cold start had just before the insertion
#       alignment d (docs/design.md, D3 step 4), from ::lock_wave and STATE:
#       the codes at each clk_log fall (lstate::rows), then lstate::insert_from
#       (below). Returns a dict b cpc m2 f2 (a's result) mc fc (c's) ph m1
#       (d's last coarse code) bm (the model's B) dper, and xcal, the model's
#       X in fine codes.
#   insert_build TAG STATE DBITS CENTRE
#       make insert-rtl with STATE's codes (the insertion preset,
#       START_PRESET 3, RST_STAGES 0), d's window of DBITS bits centred on
#       the fine code CENTRE, into build/rtl/TAG_<run folder, lower case>.
#       Returns the vvp's path.
#   lstate::step_start STATE
#       The loop bench's step run start from lock_state's STATE (below).
#   lstate::loop_cycles C0 DBITS NVOTE NSTEP SYNC PIPE
#       The loop bench's two run lengths (below).
#   lstate::tdc_code WORD, lstate::model_word V, lstate::rule_bits,
#   lstate::word_check
#       The step run's TDC word: its period code, the model's word, the
#       rule's bits and the transistors' words against it (below).
#   track_build TAG STATE
#       make track-rtl with STATE's codes (the track preset, START_PRESET 2,
#       RST_STAGES 0; STATE's qword and qcode, when it has them, as
#       Q_PRESET and QCODE_PRESET), into build/rtl/TAG_<run folder, lower case>: ngspice
#       reads d_cosim's sim_args in lower case
#       (docs/failures/cosim_path_case.md). Returns the vvp's path.
#   dll_with_logic VVP SUBDIR
#       scripts/gen_logic_sp.tcl for VVP at the delay table's t_logic (tcq=),
#       and circuits/dll.sp with its two include lines of the logic replaced
#       by those files, written to SUBDIR/dll_logic.sp of the run folder.
#       Returns that file's path.
# Reads from model_bench.tcl: dir, root, vcd_nodes, run_model, fail, note.

# the register bus's data bits, dumped by every model run from here on, and
# the detector's selects and the set path's codes (insert_state)
for {set k 0} {$k < 8} {incr k} { lappend vcd_nodes d_reg_rdata$k }
lappend vcd_nodes d_pd_dsel d_pd_csel
foreach n {m1 f1} { for {set k 0} {$k < 4} {incr k} { lappend vcd_nodes d_${n}_$k } }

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
    # T_lsb and X (registers 13, 14) for insert_state, after the reads above
    foreach a {13 14} {
        lappend reads [list [expr {2.5e-9 + 10e-9 * $k0}] $a 0 0]
        incr k0
    }
    set tend [expr {2.5e-9 + 10e-9 * $k0 + 5e-9}]
    set nrun [expr {int(ceil(($tend - $tref) / $T0)) + 4}]
    lassign [run_model lock_cold $tref [list [list $T0 $nrun]] $tend $reads] v
    set ::lock_wave $v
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
    dict set s t_lsb [dict get $regv 13]
    dict set s x_code [dict get $regv 14]
    dict set s ph [expr {[dict get $regv 12] & 63}]
    return $s
}

# ---- the state before the insertion alignment
namespace eval lstate {}

# seq_param: the default of an integer parameter of rtl/sequencer.sv or
# rtl/loquart_ctrl.sv (its line `parameter int NAME = VALUE,`, any spaces
# between the words). Fails when the line is missing.
proc lstate::seq_param {text name} {
    if {![regexp -line "^\\s*parameter int\\s+$name\\s*=\\s*(-?\\d+)\\s*,?\\s*$" $text -> v]} {
        error "lstate::seq_param: rtl/sequencer.sv has no 'parameter int $name = N'"
    }
    return $v
}

# calc_x: the set position X of rtl/sequencer.sv (state e, always_comb
# calc_x), in the same integer steps, from c's result (mc, fc), CPC c, d's
# coarse code m1 and result b, the detector's decision point pd8 (eighths of
# a code) and out (OUT_CODES). In eighths of a fine code, each result r
# standing for r + 1/2:
#   xc = m1 - floor(3 mc / 4),  xe = 8 b + 4 - (2 (3 mc mod 4) c + 6 fc + 3) - 8 out,
#   while 8 c xc + xe < 0 (at most twice): xc += mc, xe += 8 fc + 4, nt += 1;
#   xe -= floor(((2 + 8 nt) pd8 + 4) / 8);  est = floor((8 c xc + xe + 4) / 8)
#   (toward zero, as SystemVerilog divides);
#   xe rounded to whole codes, then kept in 0..15 by cells of c, moved a
#   cell inwards within 2 of an end, clamped at the coarse ends.
# Returns a dict xm xf est nt.
proc lstate::calc_x {mc fc c m1 b pd8 out} {
    foreach {n v} [list mc $mc fc $fc c $c m1 $m1 b $b] {
        if {![string is integer -strict $v] || $v < 0 || $v > 15} { error "lstate::calc_x: $n '$v' is not a code 0..15" }
    }
    if {$c < 2} { error "lstate::calc_x: CPC $c is under 2" }
    # SystemVerilog's / on ints truncates toward zero
    set q3 [expr {3 * $mc}]
    set rem3 [expr {$q3 % 4}]
    set xc [expr {$m1 - $q3 / 4}]
    set xe [expr {8 * $b + 4 - (2 * $rem3 * $c + 6 * $fc + 3) - 8 * $out}]
    set nt 0
    for {set k 0} {$k < 2} {incr k} {
        if {8 * $c * $xc + $xe < 0} {
            incr xc $mc
            incr xe [expr {8 * $fc + 4}]
            incr nt
        }
    }
    set num [expr {(2 + 8 * $nt) * $pd8 + 4}]
    set xe [expr {$xe - ($num >= 0 ? $num / 8 : -((-$num) / 8))}]
    set num [expr {8 * $c * $xc + $xe + 4}]
    set est [expr {$num >= 0 ? $num / 8 : -((-$num) / 8)}]
    set xe [expr {$xe >= 0 ? ($xe + 4) / 8 : -((-$xe + 3) / 8)}]
    for {set k 0} {$k < 16} {incr k} {
        if {$xe < 0}  { incr xc -1; incr xe $c }
        if {$xe > 15} { incr xc;    incr xe -$c }
    }
    if {$xe < 2 && $xe + $c <= 15 && $xc > 0}  { incr xc -1; incr xe $c }
    if {$xe > 13 && $xe - $c >= 0 && $xc < 15} { incr xc;    incr xe -$c }
    if {$xc < 0} { set xc 0; set xe 0 } elseif {$xc > 15} { set xc 15; set xe 15 }
    if {$xe < 0} { set xe 0 } elseif {$xe > 15} { set xe 15 }
    if {$est < 0} { set est 0 } elseif {$est > 255} { set est 255 }
    return [dict create xm $xc xf $xe est $est nt $nt]
}

# rows: the logic's outputs at each falling edge of clk_log in a model run's
# dump v (the codes leave at its rising edge, so a fall sees the codes of the
# rise before it): a list of {t dsel csel m1 f1 m2 f2}, m1 and m2 decoded
# from Gray. A fall at which a bit is unknown is left out.
proc lstate::rows {v} {
    set out {}
    foreach tf [mfig::edges $v clk_log fall] {
        set row [list $tf [mfig::value_at $v pd_dsel $tf] [mfig::value_at $v pd_csel $tf]]
        set ok [expr {[lindex $row 1] in {0 1} && [lindex $row 2] in {0 1}}]
        foreach n {m1 f1 m2 f2} {
            set x 0
            for {set k 0} {$k < 4} {incr k} {
                set bit [mfig::value_at $v ${n}_$k $tf]
                if {$bit ni {0 1}} { set ok 0; break }
                incr x [expr {$bit << $k}]
            }
            if {$n in {m1 m2}} {
                # Gray to binary: b3 = g3, b_k = b_(k+1) ^ g_k
                set g $x; set x 0; set bb 0
                for {set k 3} {$k >= 0} {incr k -1} {
                    set bb [expr {$bb ^ (($g >> $k) & 1)}]
                    incr x [expr {$bb << $k}]
                }
            }
            lappend row $x
        }
        if {$ok} { lappend out $row }
    }
    return $out
}

# insert_from: the state before the insertion alignment d from the rows of a
# cold start (lstate::rows) and the registers read after it:
#   d: the run of rows with pd_dsel = 1 (exactly one in the run; pd_dsel
#      stays 0 after it): a's result (ma, fa) = (m2, f2) there, constant;
#      d's last coarse code m1 and its last trial code f1 (t) in its last row;
#   c: the run of rows with pd_csel = 1 just before d (c, then b); c ends
#      at the first row j of it where m2 moves and f2 becomes 0 or 15 (b's
#      probe of the neighbour) or f1 leaves 0 (b moved to the next cell):
#      mc = m2 of row j - 1 (c's coarse retries move m2 with f2 = 8 and f1
#      at 0); fc = T_lsb - mc CPC, which must lie in 1..14 (0 and 15 are
#      retries);
#   B: of t - 1 and t (the last trial decides bit 0), the one whose X
#      (calc_x) is the model's X_cal = x_code - e (registers 14 and 7);
#      none: fails; d_per = nt (register 12) - calc_x's nt, 0..3 (nt
#      saturates at 3: an nt of 3 takes d_per from it only when calc_x's nt
#      is 3 too, else fails).
# Returns a dict m2 f2 mc fc m1 bm dper xcal t_first (d's first row's time)
# t_last.
proc lstate::insert_from {rows t_lsb cpc x_code xoff nt_reg pd8 out} {
    set d {}
    set i 0
    set i_d0 -1
    set i_d1 -1
    foreach r $rows {
        if {[lindex $r 1] == 1} {
            if {$i_d0 < 0} { set i_d0 $i } elseif {$i_d1 != $i - 1} { error "lstate::insert_from: pd_dsel rises twice in the cold start" }
            set i_d1 $i
        }
        incr i
    }
    if {$i_d0 < 0} { error "lstate::insert_from: no row with pd_dsel = 1 (the cold start ran no insertion alignment)" }
    if {$i_d1 == [llength $rows] - 1} { error "lstate::insert_from: the insertion alignment has not ended in the run" }
    set ma [lindex $rows $i_d0 5]
    set fa [lindex $rows $i_d0 6]
    foreach r [lrange $rows $i_d0 $i_d1] {
        if {[lindex $r 5] != $ma || [lindex $r 6] != $fa} { error "lstate::insert_from: the period path moves during the insertion alignment" }
    }
    set m1 [lindex $rows $i_d1 3]
    set tr [lindex $rows $i_d1 4]
    # c and b: the pd_csel run before d
    set i_c1 [expr {$i_d0 - 1}]
    if {$i_c1 < 0 || [lindex $rows $i_c1 2] != 1} { error "lstate::insert_from: no pd_csel = 1 row just before the insertion alignment" }
    set i_c0 $i_c1
    while {$i_c0 > 0 && [lindex $rows [expr {$i_c0 - 1}] 2] == 1} { incr i_c0 -1 }
    set mc {}
    for {set j [expr {$i_c0 + 1}]} {$j <= $i_c1} {incr j} {
        lassign [lindex $rows [expr {$j - 1}]] - - - - f1p m2p f2p
        lassign [lindex $rows $j] - - - - f1j m2j f2j
        if {($m2j != $m2p && $f2j in {0 15}) || ($f1p == 0 && $f1j != 0)} { set mc $m2p; break }
    }
    if {$mc eq {}} { error "lstate::insert_from: the end of alignment c is not found in the pd_csel rows" }
    set fc [expr {$t_lsb - $mc * $cpc}]
    if {$fc < 1 || $fc > 14} { error "lstate::insert_from: fc = T_lsb - mc CPC = $t_lsb - $mc * $cpc = $fc is not a result of c (1..14)" }
    set xcal [expr {$x_code - $xoff}]
    set bm {}
    foreach b [list [expr {$tr - 1}] $tr] {
        if {$b < 0 || $b > 15} continue
        set x [calc_x $mc $fc $cpc $m1 $b $pd8 $out]
        if {[dict get $x est] == $xcal} { set bm $b; set ntc [dict get $x nt]; break }
    }
    if {$bm eq {}} { error "lstate::insert_from: neither B = [expr {$tr - 1}] nor $tr at m1 $m1 gives the model's X_cal $xcal (mc $mc, fc $fc, CPC $cpc)" }
    if {$nt_reg < 3} {
        set dper [expr {$nt_reg - $ntc}]
    } elseif {$ntc == 3} {
        set dper 0
    } else {
        error "lstate::insert_from: nt reads 3 (saturated) and calc_x's nt is $ntc: d_per is not known"
    }
    if {$dper < 0 || $dper > 3} { error "lstate::insert_from: d_per = nt $nt_reg - $ntc is not 0..3" }
    return [dict create m2 $ma f2 $fa mc $mc fc $fc m1 $m1 bm $bm dper $dper xcal $xcal \
                t_first [lindex $rows $i_d0 0] t_last [lindex $rows $i_d1 0]]
}

# table_fine_lsb: fine line 1's step in the delay table at path (the run
# folder's delays.tcl, a dict of name value pairs with # comment lines), its
# rising edge, in seconds:
#   lsb = (t_fine1_r(15) - t_fine1_r(0)) / 15 ps
# Fails on a missing file or key, a list that is not 16 numbers, or a step
# that is not positive.
proc lstate::table_fine_lsb {path} {
    if {[catch {open $path} fh]} { error "lstate::table_fine_lsb: cannot read $path" }
    set d {}
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        append d $line "\n"
    }
    close $fh
    if {[catch {dict size $d}] || ![dict exists $d t_fine1_r]} { error "lstate::table_fine_lsb: $path has no t_fine1_r" }
    set v [dict get $d t_fine1_r]
    if {[llength $v] != 16} { error "lstate::table_fine_lsb: t_fine1_r holds [llength $v] values, not 16" }
    foreach x $v { if {![string is double -strict $x]} { error "lstate::table_fine_lsb: '$x' is not a number" } }
    set lsb [expr {([lindex $v 15] - [lindex $v 0]) / 15.0}]
    if {$lsb <= 0} { error "lstate::table_fine_lsb: the step [format %.3f $lsb] ps is not positive" }
    return [expr {$lsb * 1e-12}]
}

# d_start: the coarse code and the window's centre of the insertion
# preset's search from the model's d (coarse code m1, result bm), CPC c,
# the expected shortfall of the model's B against the transistors' (shift
# codes) and the bits that the search takes (dbits, 1..4: a window of
# 2^dbits results, h = 2^(dbits - 1) of them on either side of the
# crossing): the expected result e = bm - shift; where it lies within h
# codes of an end of the fine range, the same crossing is taken one cell
# over, so that the window does not reach a fine end (a coarse retry),
#   e < h and m1 > 0:        m1 - 1, e + c
#   e > 15 - h and m1 < 15:  m1 + 1, e - c
# (at most twice), then e is kept in 0..15. Returns {m1 centre}.
proc lstate::d_start {m1 bm c shift {dbits 2}} {
    foreach {n v lo hi} [list m1 $m1 0 15 bm $bm 0 15 c $c 2 15 dbits $dbits 1 4] {
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} { error "lstate::d_start: $n '$v' is not an integer in $lo..$hi" }
    }
    set h [expr {1 << ($dbits - 1)}]
    set e [expr {$bm - $shift}]
    for {set k 0} {$k < 2} {incr k} {
        if {$e < $h && $m1 > 0} { incr m1 -1; incr e $c }
        if {$e > 15 - $h && $m1 < 15} { incr m1; incr e -$c }
    }
    return [list $m1 [expr {max(0, min(15, $e))}]]
}

# step_start: the start of the loop bench's step run, a track preset
# (START_PRESET 2) of the model's locked state s (lock_state: m1 f1 m2 f2 b
# cpc nt), whose tracking steps the set path down through a
# fine underflow, the coarse step down of the strobe's multiplexer:
#   X = m1 CPC + f1 (the model's set code in fine codes)
#   m_s = round((X + 1) / CPC), kept in 1..15: the set path starts at
#         (m_s, 0), one fine step short of an underflow; the step down
#         (mfig::set_step) ends at (m_s - 1, CPC - 1), m_s CPC - 1 codes,
#         within CPC / 2 codes of X
#   A = m2 CPC + f2, the period path's preset code and its history
#   8 A_cal = 8 A + 1: the first-lock sum S_cal = 16 A + 2, so that at the
#         first update S - S_cal = -2
#   e = 1: the follower's steps since its first lock
# so that set_follower's d_rel = (4 n + 1) (S - S_cal) - 64 e = -(8 n + 2) -
# 64 at the first update asks a step down (|d_rel| >= 64; the multiplexer
# rule holds it for the updates of its wait from reset), and after it
# (e = 0) -(8 n + 2) holds (|d_rel| < 64 for n = 0..3) until S moves by
# more than 64 / (4 n + 1) - 2 codes from the preset A.
# Returns s with m1 f1 acal acal8 xoff replaced and m_end f_end added.
# Fails on codes out of range or a CPC under 2.
proc lstate::step_start {s} {
    foreach {n lo hi} {m1 0 15 f1 0 15 m2 0 15 f2 0 15 cpc 2 15 nt 0 3} {
        if {![dict exists $s $n]} { error "lstate::step_start: the state has no $n" }
        set v [dict get $s $n]
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} { error "lstate::step_start: $n '$v' is not an integer in $lo..$hi" }
    }
    set c [dict get $s cpc]
    set X [expr {[dict get $s m1] * $c + [dict get $s f1]}]
    set ms [expr {int(round(($X + 1) / double($c)))}]
    set ms [expr {max(1, min(15, $ms))}]
    lassign [mfig::set_step $ms 0 $c 0] me fe
    set a [expr {[dict get $s m2] * $c + [dict get $s f2]}]
    dict set s m1 $ms
    dict set s f1 0
    dict set s acal $a
    dict set s acal8 [expr {8 * $a + 1}]
    dict set s xoff 1
    dict set s m_end $me
    dict set s f_end $fe
    return $s
}

# tdc_code: the period code that rtl/period_encode.sv gives for a TDC word
# (an integer, bit k the level of tap t(k+1)): the bubble filter
#   w[k] = maj(q[k-1], q[k], q[k+1]), w[0] = q[0] q[1], w[15] = q[14] q[15]
# then code = k + 1 for the lowest k with w[k] = 1 and (k = 15 or w[k+1] =
# 0), 0 when w holds no 1. Fails on a word outside 0..65535.
proc lstate::tdc_code {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 65535} { error "lstate::tdc_code: word '$word' is not an integer in 0..65535" }
    for {set k 0} {$k < 16} {incr k} { set q($k) [expr {($word >> $k) & 1}] }
    set w(0) [expr {$q(0) & $q(1)}]
    set w(15) [expr {$q(14) & $q(15)}]
    for {set k 1} {$k < 15} {incr k} {
        set w($k) [expr {($q([expr {$k-1}]) & $q($k)) | ($q($k) & $q([expr {$k+1}])) | ($q([expr {$k-1}]) & $q([expr {$k+1}]))}]
    }
    for {set k 0} {$k < 16} {incr k} {
        if {$w($k) && ($k == 15 || !$w([expr {$k+1}]))} { return [expr {$k + 1}] }
    }
    return 0
}

# model_word: the TDC word that the model's logic read at the last n rises
# of clk_log in dump v (q0..q15, each the level just before the rise, 1 ps
# earlier). Returns {word words}: the last rise's word and the n words,
# oldest first. Fails with fewer than n rises or an unknown bit.
proc lstate::model_word {v {n 8}} {
    set r [mfig::edges $v clk_log rise]
    if {[llength $r] < $n} { error "lstate::model_word: [llength $r] rises of clk_log in the dump, fewer than $n" }
    set words {}
    foreach t [lrange $r end-[expr {$n - 1}] end] {
        set x 0
        for {set k 0} {$k < 16} {incr k} {
            set b [mfig::value_at $v q$k [expr {$t - 1e-12}]]
            if {$b ni {0 1}} { error "lstate::model_word: q$k is '$b' before the clk_log rise at [format %.3f [expr {$t * 1e9}]] ns" }
            incr x [expr {$b << $k}]
        }
        lappend words $x
    }
    return [list [lindex $words end] $words]
}

# rule_bits: the two bits of the TDC word that the multiplexer rule
# (rtl/mux_rule.sv, OWN_EDGE 1) reads for a step of dm coarse codes with
# the word's period code P (tdc_code) and LAND_CELLS land:
#   k_old = P - 1 - land, k_new = k_old + dm
# Returns {k_old k_new}. Fails when either lies outside 0..15 (the rule
# then holds the step) or P is 0.
proc lstate::rule_bits {word land dm} {
    set p [tdc_code $word]
    if {$p == 0} { error "lstate::rule_bits: the word [format 0x%04x $word] gives no period code" }
    set ko [expr {$p - 1 - $land}]
    set kn [expr {$ko + $dm}]
    if {$ko < 0 || $ko > 15 || $kn < 0 || $kn > 15} { error "lstate::rule_bits: the rule's bits $ko and $kn of the word [format 0x%04x $word] (period code $p) lie outside 0..15" }
    return [list $ko $kn]
}

# word_check: the step run's preset word pword against the words twords
# that the transistors' TDC showed at the logic clocks that the preset
# stands for: at the rule's two bits (rule_bits of pword, land, dm) each
# word of twords must read what pword reads, since the rule judged the
# step on pword. Returns a list of messages, one a word that differs there
# (empty: all agree).
proc lstate::word_check {pword land dm twords} {
    lassign [rule_bits $pword $land $dm] ko kn
    set out {}
    set i 0
    foreach tw $twords {
        if {![string is integer -strict $tw] || $tw < 0 || $tw > 65535} { error "lstate::word_check: word '$tw' is not an integer in 0..65535" }
        foreach k [list $ko $kn] {
            if {(($tw >> $k) & 1) != (($pword >> $k) & 1)} {
                lappend out "word $i [format 0x%04x $tw] reads [expr {($tw >> $k) & 1}] at bit $k where the preset [format 0x%04x $pword] reads [expr {($pword >> $k) & 1}]"
            }
        }
        incr i
    }
    return $out
}

# loop_cycles: the input cycles of the loop bench's two transistor runs
# (model/loopstart.tcl, step 4) from the logic's parameters: the first logic
# clock at input cycle c0, a logic clock of 8 input cycles, d's dbits bits
# of 1 + nvote logic clocks each (nvote: N_VOTE), the step run's nstep
# follower steps, one a tracking update, after the multiplexer rule's wait
# of sync logic clocks from reset (the rule reads the TDC word q_s, which
# rtl/period_encode.sv shows two clk edges after its sample and holds at 0
# from reset: a select change waits, rule_wait, until q_s holds a sample
# taken after reset, sync 2; once it does, no step of one cell waits:
# LAND_CELLS 2 with 8 to 15 cells a period, rtl/mux_rule.sv; sync 0 when
# the track preset starts the synchroniser, the rule's copy of the word and
# the follower's first stage filled, loquart_ctrl's Q_PRESET); a code reaches the strobe
# lag = 5 input rises late (meas::unpark_settle); pipe logic clocks from a
# decision to its code (the logic's registered stage: X is taken one edge
# after d ends, rtl/calc_x.sv, and a tracking step one edge after the update
# that asks it, rtl/step_cand.sv; pipe 1); then the window of win = 16
# cycles and one cycle more (two in the step run, whose settled rise fell on
# the window's first cycle in a run of this form at tt_0p70V_25C):
#   insertion = c0 + 8 dbits (1 + nvote) + 8 pipe + 2 + win + 1
#               (the unpark, then the first strobe rise after it: X's codes
#               land while the strobe is parked, long after the rule's wait)
#   step      = c0 + 8 (sync + nstep - 1 + pipe) + lag + win + 2
# Returns {insertion step}. Fails on a value that is not an integer of at
# least 0 (c0, sync, pipe) or 1 (the others).
proc lstate::loop_cycles {c0 dbits nvote nstep sync pipe} {
    foreach {n v lo} [list c0 $c0 0 dbits $dbits 1 nvote $nvote 1 nstep $nstep 1 sync $sync 0 pipe $pipe 0] {
        if {![string is integer -strict $v] || $v < $lo} { error "lstate::loop_cycles: $n '$v' is not an integer of at least $lo" }
    }
    set lag 5
    set win 16
    set nins [expr {$c0 + 8 * $dbits * (1 + $nvote) + 8 * $pipe + 2 + $win + 1}]
    set nstp [expr {$c0 + 8 * ($sync + $nstep - 1 + $pipe) + $lag + $win + 2}]
    return [list $nins $nstp]
}

# placement_lines: the loop bench's placement figures from its two runs'
# figure lists (name value pairs of meas::loop_figures_unpark, notes
# among them): the insertion run's worst placement error over its last 16
# cycles as placement_err_ps (row placement), and beside it the step run's
# over its own last 16 cycles as step_placement_err_ps, a printed figure
# that no row reads (the step run's lock is judged by its stability alone;
# its X is the model's). Returns the two "name = number" lines. Fails when
# either list has no placement_err_ps or it is not a number.
proc lstate::placement_lines {ins step} {
    set out {}
    foreach {run figs name} [list insertion $ins placement_err_ps step $step step_placement_err_ps] {
        set v {}
        foreach {n x} $figs { if {$n eq "placement_err_ps"} { set v $x } }
        if {$v eq {}} { error "lstate::placement_lines: the $run run gives no placement_err_ps" }
        if {![string is double -strict $v]} { error "lstate::placement_lines: the $run run's placement_err_ps '$v' is not a number" }
        lappend out "$name = $v"
    }
    return $out
}

proc insert_state {ls} {
    global root
    set fh [open [file join $root rtl sequencer.sv]]; set stext [read $fh]; close $fh
    set pd8 [lstate::seq_param $stext PD_OFF_8]
    set outc [lstate::seq_param $stext OUT_CODES]
    if {[catch {lstate::insert_from [lstate::rows $::lock_wave] [dict get $ls t_lsb] [dict get $ls cpc] \
                    [dict get $ls x_code] [dict get $ls xoff] [dict get $ls nt] $pd8 $outc} st]} {
        fail "insert state: $st"
    }
    foreach k {b cpc ph t_lsb} { dict set st $k [dict get $ls $k] }
    note "insert state: the model's cold start before its insertion alignment (from [format %.2f [expr {[dict get $st t_first] * 1e9}]] ns to [format %.2f [expr {[dict get $st t_last] * 1e9}]] ns): band [dict get $st b], CPC [dict get $st cpc], a's result (m2, f2) = ([dict get $st m2], [dict get $st f2]), c's (mc, fc) = ([dict get $st mc], [dict get $st fc]) (T_lsb [dict get $st t_lsb]), period [dict get $st ph] half cells; d at m1 [dict get $st m1] found B = [dict get $st bm] (d_per [dict get $st dper]), X = [dict get $st xcal] codes"
    return $st
}

proc insert_build {tag s dbits centre} {
    global dir root
    set tdir [file join $root build rtl ${tag}_[string tolower [file tail $dir]]]
    file mkdir $tdir
    set tvvp [file join $tdir loquart_ctrl_insert.vvp]
    if {[catch {exec make -s -C $root insert-rtl INSERT_VVP=$tvvp BAND=[dict get $s b] \
                    CPC=[dict get $s cpc] M2_PRESET=[dict get $s m2] F_PRESET=[dict get $s f2] \
                    MC_PRESET=[dict get $s mc] FC_PRESET=[dict get $s fc] PH_PRESET=[dict get $s ph] \
                    M1_PRESET=[dict get $s m1] F1_PRESET=$centre DPER_PRESET=[dict get $s dper] \
                    DBITS=$dbits 2>@1} err]} {
        fail "insertion preset build: $err"
    }
    note "insertion preset ($tag): band [dict get $s b], CPC [dict get $s cpc], period path at a's result ([dict get $s m2], [dict get $s f2]), c's result ([dict get $s mc], [dict get $s fc]), d at m1 [dict get $s m1] with d_per [dict get $s dper], searching $dbits bit(s) centred on fine code $centre"
    return $tvvp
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
                    ACAL8_PRESET=[dict get $s acal8] XOFF_PRESET=[dict get $s xoff] \
                    Q_PRESET=[expr {[dict exists $s qword] ? [dict get $s qword] : 0}] \
                    QCODE_PRESET=[expr {[dict exists $s qcode] ? [dict get $s qcode] : 0}] 2>@1} err]} {
        fail "track preset build: $err"
    }
    note "track preset ($tag): band [dict get $s b], set path m1 [dict get $s m1] f1 [dict get $s f1], period path m2 [dict get $s m2] f2 [dict get $s f2], CPC [dict get $s cpc], nt [dict get $s nt], A [dict get $s acal], follower 8 A_cal [dict get $s acal8] and e [dict get $s xoff][expr {[dict exists $s qword] ? [format {, TDC word 0x%04x (period code %d) filling the synchroniser} [dict get $s qword] [dict get $s qcode]] : {}}]"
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
