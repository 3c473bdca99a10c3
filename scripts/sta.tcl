# scripts/sta.tcl: the logic's pre-placement timing estimate (make sta).
#
#   tclsh scripts/sta.tcl OUTDIR SOURCE.sv ...
#
# For each of the two corners of the kit's Liberty, SS (the slow estimate) and
# FF (the fast one), of the flow's platform ($FLOW_HOME/platforms/asap7/lib,
# NLDM, RVT: AO, INVBUF, OA, SIMPLE and SEQ, the lists of the flow's
# WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES):
#   1. yosys: read_slang of the sources (as mk/rtl.mk lists them), synth -top
#      loquart_ctrl, flops mapped by dfflibmap and logic by abc to that
#      corner's cells (the flow's dont-use list: *x1p*_ASAP7*, *xp*_ASAP7*,
#      SDF*, ICG*), netlist OUTDIR/loquart_ctrl_CORNER.v;
#   2. OpenSTA (sta/report.tcl) with sta/loquart.sdc: ideal clocks, no wire,
#      no derate; clk_log 1600 ps and clk_hk 10 ns, asynchronous to each other.
# It prints, for CORNER in ss and ff, "sta_setup_wns_ps_CORNER = N",
# "sta_tns_ps_CORNER = N" (setup TNS), "sta_hold_wns_ps_CORNER = N",
# "sta_hold_tns_ps_CORNER = N" and the others below, and the five worst
# setup endpoint groups (an endpoint group: the endpoints of one register,
# its bit index dropped) with slack, start, end and depth in cells.
# It exits non-zero when a tool fails, a file is missing or a figure or
# report section is absent from a tool's log: never a silent pass.
#
# WNS = the least slack over all timed endpoints (negative: a violation);
# TNS = the sum over endpoints of min(slack, 0); both in ps.

namespace eval sta {}

# The report script's log (sta/report.tcl) parsed: returns {figs paths}, figs
# a dict of the figures named in names (each exactly once, a number), paths a
# list of {check rank slack start end depth}. An error on a tool's error
# line, a figure missing, twice or no number, an sta_path line not parsed,
# fewer than five setup paths, no hold path or a missing section marker.
proc sta::parse_log {text names} {
    set lines [split $text \n]
    foreach line $lines {
        if {[string match "Error*" $line] || [string match "sta_error*" $line]} { error "tool error: $line" }
    }
    set figs [dict create]
    set paths {}
    foreach line $lines {
        if {[string match "sta_fig *" $line]} {
            if {![regexp {^sta_fig (\S+) = (\S+)$} $line -> n v]} { error "unparsed line '$line'" }
            if {[dict exists $figs $n]} { error "$n printed twice" }
            if {![string is double -strict $v]} { error "$n = $v is no number" }
            dict set figs $n $v
        } elseif {[string match "sta_path *" $line]} {
            if {![regexp {^sta_path (setup|hold) (\d+) (-?[0-9]+(?:\.[0-9]+)?) (\S+) (\S+) (\d+)$} $line -> chk rank slack sp ep depth]} {
                error "unparsed line '$line'"
            }
            lappend paths [list $chk $rank $slack $sp $ep $depth]
        }
    }
    foreach n $names {
        if {![dict exists $figs $n]} { error "figure $n missing" }
    }
    if {[llength [lsearch -all -index 0 $paths setup]] < 5} { error "fewer than five setup paths" }
    if {[llength [lsearch -all -index 0 $paths hold]] < 1} { error "no hold path" }
    foreach sec {sta_report_begin sta_report_end sta_end} {
        if {[lsearch -exact $lines $sec] < 0} { error "section $sec missing" }
    }
    return [list $figs $paths]
}

# An endpoint group: the capturing register with its bit index and the pin
# dropped (u_x.code_q[3]_reg/D -> u_x.code_q).
proc sta::endpoint_group {ep} {
    regsub {/[^/]+$} $ep {} g
    regsub {_reg$} $g {} g
    regsub {\[\d+\]$} $g {} g
    return $g
}

# The n worst setup endpoint groups of paths (sta::parse_log's list, any
# order): each group at its least slack, least first; a list of
# {group slack start end depth}. An error when fewer than n groups exist.
proc sta::worst_groups {paths n} {
    set best [dict create]
    foreach p $paths {
        lassign $p chk rank slack sp ep depth
        if {$chk ne "setup"} continue
        set g [sta::endpoint_group $ep]
        if {![dict exists $best $g] || $slack < [lindex [dict get $best $g] 1]} {
            dict set best $g [list $g $slack $sp $ep $depth]
        }
    }
    set all [lsort -real -increasing -index 1 [dict values $best]]
    if {[llength $all] < $n} { error "fewer than $n setup endpoint groups among the paths" }
    return [lrange $all 0 [expr {$n - 1}]]
}

# tests/sta.test sources this file for the procs above only
if {[info exists ::sta_test_only]} { return }

proc fail {msg} { puts stderr "sta: $msg"; exit 1 }

if {[llength $argv] < 2} { fail "usage: tclsh scripts/sta.tcl OUTDIR SOURCE.sv ..." }
set outdir [lindex $argv 0]
set srcs [lrange $argv 1 end]
foreach s $srcs { if {![file readable $s]} { fail "missing source $s" } }
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set libdir [file join $env(FLOW_HOME) platforms asap7 lib NLDM]
if {![file isdirectory $libdir]} { fail "no Liberty folder $libdir" }
set here [file dirname [file dirname [file normalize [info script]]]]
set sdc [file join $here sta loquart.sdc]
set report [file join $here sta report.tcl]
foreach f [list $sdc $report] { if {![file readable $f]} { fail "missing $f" } }
file mkdir $outdir

# The flow's Liberty lists (platforms/asap7/config.mk, *_NLDM_LIB_FILES_T
# with VT = RVT), per corner.
set libsets {
    ss {AO_RVT_SS_nldm_211120.lib.gz INVBUF_RVT_SS_nldm_220122.lib.gz
        OA_RVT_SS_nldm_211120.lib.gz SEQ_RVT_SS_nldm_220123.lib
        SIMPLE_RVT_SS_nldm_211120.lib.gz}
    ff {AO_RVT_FF_nldm_211120.lib.gz INVBUF_RVT_FF_nldm_220122.lib.gz
        OA_RVT_FF_nldm_211120.lib.gz SEQ_RVT_FF_nldm_220123.lib
        SIMPLE_RVT_FF_nldm_211120.lib.gz}
}
set dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}

# The names the report script must print, each once (sta/report.tcl).
set fig_names {unclocked_flops setup_wns_ps setup_tns_ps hold_wns_ps hold_tns_ps
    hold_wns_ps_reg2reg setup_wns_ps_clk_log setup_wns_ps_clk_hk setup_wns_ps_asynchronous
    setup_violating_endpoints cells flops early_resolve_ps early_n_worst_ps early_s_worst_ps}

proc run_corner {corner files} {
    global outdir libdir srcs sdc report dont_use fig_names
    # Liberty files unpacked for yosys's abc (plain text) into OUTDIR/lib_CORNER.
    set ldir [file join $outdir lib_$corner]
    file mkdir $ldir
    set libs {}
    foreach f $files {
        set src [file join $libdir asap7sc7p5t_$f]
        if {![file readable $src]} { fail "missing Liberty $src" }
        set dst [file join $ldir [file rootname [file tail $f]]]
        if {[string match *.gz $f]} {
            if {[catch {exec gzip -dc $src > $dst} e]} { fail "gzip $src: $e" }
        } else {
            set dst [file join $ldir $f]
            file copy -force $src $dst
        }
        lappend libs $dst
    }
    set seq [lsearch -inline -glob $libs *SEQ_*]
    set du ""
    foreach d $dont_use { append du " -dont_use $d" }
    # the RVT cells end in _R
    set tie R
    set net [file join $outdir loquart_ctrl_$corner.v]
    file delete -force $net
    set ys [file join $outdir synth_$corner.ys]
    set fh [open $ys w]
    puts $fh "# generated by scripts/sta.tcl: the $corner estimate's synthesis"
    puts $fh "read_slang [join $srcs { }] --top loquart_ctrl"
    puts $fh "synth -top loquart_ctrl -flatten"
    # every flop named after the register it holds (for the path report)
    puts $fh "rename -wire -suffix _reg t:\$_*DFF*"
    puts $fh "dfflibmap -liberty $seq$du"
    set abc "abc -D 1600"
    foreach l $libs { append abc " -liberty $l" }
    puts $fh "$abc$du"
    puts $fh "autoname"
    puts $fh "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_$tie H -locell TIELOx1_ASAP7_75t_$tie L"
    puts $fh "setundef -zero"
    puts $fh "splitnets"
    puts $fh "opt_clean -purge"
    puts $fh "stat"
    puts $fh "write_verilog -noattr -noexpr $net"
    close $fh
    set ylog [file join $outdir yosys_$corner.log]
    if {[catch {exec yosys -q -l $ylog -s $ys >@ stdout 2>@ stderr} e]} { fail "yosys ($corner) failed: $e (log $ylog)" }
    if {![file exists $net] || [file size $net] == 0} { fail "yosys ($corner) wrote no netlist $net" }

    set slog [file join $outdir sta_$corner.log]
    set ::env(STA_LIBS) [join $libs " "]
    set ::env(STA_NETLIST) $net
    set ::env(STA_SDC) $sdc
    set ::env(STA_CORNER) $corner
    if {[catch {exec sta -no_init -exit $report > $slog 2>@1} e]} { fail "sta ($corner) failed: $e (log $slog)" }
    set fh [open $slog r]; set text [read $fh]; close $fh
    if {[catch {sta::parse_log $text $fig_names} res]} { fail "sta ($corner): $res (log $slog)" }
    lassign $res figs paths
    if {[dict get $figs unclocked_flops] != 0} { fail "sta ($corner): [dict get $figs unclocked_flops] flops see no clock" }
    if {[dict get $figs flops] < 1 || [dict get $figs cells] < 1} { fail "sta ($corner): empty netlist" }
    return [list $figs $paths]
}

set t0 [clock milliseconds]
foreach {corner files} $libsets {
    lassign [run_corner $corner $files] figs paths
    puts "sta_setup_wns_ps_$corner = [dict get $figs setup_wns_ps]"
    puts "sta_tns_ps_$corner = [dict get $figs setup_tns_ps]"
    puts "sta_hold_wns_ps_$corner = [dict get $figs hold_wns_ps]"
    puts "sta_hold_tns_ps_$corner = [dict get $figs hold_tns_ps]"
    puts "sta_hold_wns_ps_reg2reg_$corner = [dict get $figs hold_wns_ps_reg2reg]"
    puts "sta_setup_wns_ps_clk_log_$corner = [dict get $figs setup_wns_ps_clk_log]"
    puts "sta_setup_wns_ps_clk_hk_$corner = [dict get $figs setup_wns_ps_clk_hk]"
    puts "sta_setup_wns_ps_recovery_$corner = [dict get $figs setup_wns_ps_asynchronous]"
    puts "sta_setup_violating_endpoints_$corner = [dict get $figs setup_violating_endpoints]"
    puts "sta_cells_$corner = [dict get $figs cells]"
    puts "sta_flops_$corner = [dict get $figs flops]"
    puts "sta_early_resolve_ps_$corner = [dict get $figs early_resolve_ps]"
    puts "sta_early_n_worst_ps_$corner = [dict get $figs early_n_worst_ps]"
    puts "sta_early_s_worst_ps_$corner = [dict get $figs early_s_worst_ps]"
    # the five worst setup endpoint groups, each at its worst path
    if {[catch {sta::worst_groups $paths 5} worst]} { fail "sta ($corner): $worst" }
    set n 0
    foreach w $worst {
        lassign $w g slack sp ep depth
        incr n
        puts "sta_worst_${corner}_$n: slack $slack ps, depth $depth cells, $sp -> $ep (group $g)"
    }
}
puts "sta_run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
