#!/usr/bin/env tclsh
# gen_landing.tcl: writes the device lines of the two cells with landing
# latches, circuits/mux16.sp and circuits/fine_land.sp.
#
#   tclsh scripts/gen_landing.tcl mux16|fine_land
#
# Each file keeps its hand-written header (ports, function, topology, sizes
# and their reasons) and the .subckt line down to the marker line
#   * ---- device lines: scripts/gen_landing.tcl CELL (generated, do not edit) ----
# and this script rewrites everything after the marker: the devices, one
# estimated wire load (0.15 fF * wire_scale * cscale) on every net that the
# cell drives, and .ends.  The sizes are set here, with the reasons in the
# headers.  Fails (exit 1) on an unknown cell or a file without the marker.

set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "gen_landing.tcl: $msg"; exit 1 }
if {[llength $argv] != 1 || [lindex $argv 0] ni {mux16 fine_land}} {
    fail "usage: gen_landing.tcl mux16|fine_land"
}
set cell [lindex $argv 0]
set path [file join $root circuits $cell.sp]
set marker "* ---- device lines: scripts/gen_landing.tcl $cell (generated, do not edit) ----"

set lines {}
set nets {}
proc out {text} { lappend ::lines $text }
proc dev {name d g s b type nf} { out "N$name $d $g $s $b ${type}_lvt l=20n nfin=$nf" }
proc w {args} { foreach n $args { if {$n ni $::nets} { lappend ::nets $n } } }

# enable: master-slave flop on the clock ck (ckb its complement), cleared
# while clk_log is high; en_all = not clk_log and the flop's output
proc enable {ck ckb} {
    out "* landing enable: a master-slave flop, master transparent while $ck is"
    out "* high, slave while it is low, both cleared while clk_log is high, so"
    out "* that the enable rises only in a low phase of $ck, after a high phase"
    out "* with clk_log low; en_all = nor(clk_log, en_h_b) falls at clk_log's rise"
    dev inv_cl_p clk_log_b clk_log vdd vdd pmos 1
    dev inv_cl_n clk_log_b clk_log vss vss nmos 1
    dev inv_ck_p $ckb $ck vdd vdd pmos 1
    dev inv_ck_n $ckb $ck vss vss nmos 1
    w clk_log_b $ckb
    foreach {stage din dnode kout on_p on_n hold_p hold_n clr} [list \
        ms clk_log_b ms_b ms $ckb $ck $ck $ckb mclr_m \
        sl ms en_h_b en_h $ck $ckb $ckb $ck clr_m] {
        dev ${stage}_pc ${stage}_pm $on_p vdd vdd pmos 1
        dev ${stage}_pd $dnode $din ${stage}_pm vdd pmos 1
        dev ${stage}_nd $dnode $din ${stage}_nm vss nmos 1
        dev ${stage}_nc ${stage}_nm $on_n $clr vss nmos 1
        dev ${stage}_kp $kout $dnode vdd vdd pmos 1
        dev ${stage}_kn $kout $dnode vss vss nmos 1
        dev ${stage}_fpc ${stage}_fpm $hold_p vdd vdd pmos 1
        dev ${stage}_fpd $dnode $kout ${stage}_fpm vdd pmos 1
        dev ${stage}_fnd $dnode $kout ${stage}_fnm vss nmos 1
        dev ${stage}_fnc ${stage}_fnm $hold_n $clr vss nmos 1
        dev ${stage}_clrn $clr clk_log_b vss vss nmos 1
        dev ${stage}_clrp $dnode clk_log_b vdd vdd pmos 1
        w ${stage}_pm ${stage}_nm $dnode $kout ${stage}_fpm ${stage}_fnm $clr
    }
    dev nor_en_pa nor_en_m clk_log vdd vdd pmos 1
    dev nor_en_pb en_all en_h_b nor_en_m vdd pmos 1
    dev nor_en_na en_all clk_log vss vss nmos 1
    dev nor_en_nb en_all en_h_b vss vss nmos 1
    w nor_en_m en_all
}

# clock: g = (ck and en_all) or rst, rst = not rst_n; g_b = aoi21, g = inv
proc clock {ck an ap gi} {
    out "* landing clock: g_b = not((ck and en_all) or rst), rst = not rst_n; g = not g_b"
    dev inv_rst_p rst rst_n vdd vdd pmos 1
    dev inv_rst_n rst rst_n vss vss nmos 1
    dev aoi_na g_b $ck aoi_m vss nmos $an
    dev aoi_nb aoi_m en_all vss vss nmos $an
    dev aoi_nc g_b rst vss vss nmos 1
    dev aoi_pa aoi_p $ck vdd vdd pmos $ap
    dev aoi_pb aoi_p en_all vdd vdd pmos $ap
    dev aoi_pc g_b rst aoi_p vdd pmos $ap
    dev inv_g_p g g_b vdd vdd pmos $gi
    dev inv_g_n g g_b vss vss nmos $gi
    w rst aoi_m aoi_p g_b g
}

# latch: clocked-inverter latch, transparent while g is high (q = not d),
# clock devices nfin lc, data devices nfin ld, keeper inverter k = not q
# (nfin kn) and feedback from k: clocked (off while g is high) when fb is
# "clocked", else always on through two series nfin 1 devices (weak, so the
# clocked inverter overrides it, with no clock load)
proc latch {name d q k lc ld fb {kn 1}} {
    dev ${name}_pc ${name}_pm g_b vdd vdd pmos $lc
    dev ${name}_pd $q $d ${name}_pm vdd pmos $ld
    dev ${name}_nd $q $d ${name}_nm vss nmos $ld
    dev ${name}_nc ${name}_nm g vss vss nmos $lc
    dev ${name}_kp $k $q vdd vdd pmos $kn
    dev ${name}_kn $k $q vss vss nmos $kn
    if {$fb eq "clocked"} {
        set gp g
        set gn g_b
    } else {
        set gp $k
        set gn $k
    }
    dev ${name}_fpc ${name}_fpm $gp vdd vdd pmos 1
    dev ${name}_fpd $q $k ${name}_fpm vdd pmos 1
    dev ${name}_fnd $q $k ${name}_fnm vss nmos 1
    dev ${name}_fnc ${name}_fnm $gn vss vss nmos 1
    w ${name}_pm ${name}_nm $q $k ${name}_fpm ${name}_fnm
}

# stack4: four series nmos of nfin nf from o to vss, gates y<j> in the order
# given (top first), devices name0..name3, inner nodes m0..m2
proc stack4 {name o m order nf} {
    set top $o
    foreach i {0 1 2 3} j $order {
        set bot [expr {$i < 3 ? "$m$i" : "vss"}]
        dev $name$i $top y$j $bot vss nmos $nf
        if {$i < 3} { w $m$i }
        set top $bot
    }
}

if {$cell eq "mux16"} {
    # Gray position of tap k within its section: c = (k ^ (k >> 1)) mod 4
    set c_of {0 1 3 2 2 3 1 0 0 1 3 2 2 3 1 0}
    out "* select complements"
    foreach i {0 1 2 3} {
        dev inv_s${i}_p s${i}_b s$i vdd vdd pmos 1
        dev inv_s${i}_n s${i}_b s$i vss vss nmos 1
        w s${i}_b
    }
    out "* section decode, active high: sec<j> = nor of {s3,s2} in the polarities"
    out "* of Gray pair j (00, 01, 11, 10 for j = 0..3); position decode pos<c>"
    out "* for {s1,s0} = c"
    foreach {kind ins} {sec {{s3 s2} {s3 s2_b} {s3_b s2_b} {s3_b s2}} pos {{s1 s0} {s1 s0_b} {s1_b s0} {s1_b s0_b}}} {
        for {set j 0} {$j < 4} {incr j} {
            lassign [lindex $ins $j] a b
            set o $kind$j
            dev nor_${o}_pa nor_${o}_m $a vdd vdd pmos 2
            dev nor_${o}_pb $o $b nor_${o}_m vdd pmos 2
            dev nor_${o}_na $o $a vss vss nmos 1
            dev nor_${o}_nb $o $b vss vss nmos 1
            w nor_${o}_m $o
        }
    }
    out "* tap decode: decb<k> = nand(sec<j>, pos<c>), k = 4j + i; low = tap k"
    for {set k 0} {$k < 16} {incr k} {
        set j [expr {$k / 4}]
        set c [lindex $c_of $k]
        dev nand_d${k}_pa decb$k sec$j vdd vdd pmos 1
        dev nand_d${k}_pb decb$k pos$c vdd vdd pmos 1
        dev nand_d${k}_na decb$k sec$j nand_d${k}_m vss nmos 1
        dev nand_d${k}_nb nand_d${k}_m pos$c vss vss nmos 1
        w decb$k nand_d${k}_m
    }
    enable out out_b
    clock ck 10 5 10
    out "* landing latches, transparent while g is high: sel<k> = not decb<k>"
    for {set k 0} {$k < 16} {incr k} { latch ls$k decb$k sel$k sel${k}_k 3 4 weak }
    for {set j 0} {$j < 4} {incr j} {
        out "* section $j: in[expr {4*$j}] .. in[expr {4*$j+3}] onto y$j (y$j = not in\[s\] when tap s is in it, else held high)"
        dev pu${j}_a pu$j vss vdd vdd pmos 1
        dev pu${j}_b y$j vss pu$j vdd pmos 1
        w pu$j y$j
        for {set i 0} {$i < 4} {incr i} {
            set k [expr {4*$j + $i}]
            dev sel$k y$j sel$k st$k vss nmos 3
            dev dat$k st$k in$k vss vss nmos 2
            w st$k
        }
    }
    out "* combiner: out = nand(y0, y1, y2, y3) = in\[s\]; two pull-down stacks in"
    out "* opposite order, so that every input sits once high and once low in a stack"
    foreach j {0 1 2 3} { dev cmb_p$j out y$j vdd vdd pmos 2 }
    stack4 cmb_a out am {0 1 2 3} 3
    stack4 cmb_b out bm {3 2 1 0} 3
    w out
    out "* clock combiner: ck = nand(y0, y1, y2, y3), a copy of out for the"
    out "* landing clock, so that the latch clocks do not load out"
    foreach j {0 1 2 3} { dev ckc_p$j ck y$j vdd vdd pmos 4 }
    stack4 ckc_n ck ckm {0 1 2 3} 4
    w ck
} else {
    enable clk clk_b
    clock clk 2 1 2
    out "* per bit: input inverter fb<i> = not f<i>; latch ln<i> = f<i>, keeper"
    out "* lk<i> = not f<i>; output driver q<i> = not lk<i> = f<i>"
    foreach i {0 1 2 3} kn {1 1 2 3} dn {1 2 4 8} {
        dev fb${i}_p fb$i f$i vdd vdd pmos 1
        dev fb${i}_n fb$i f$i vss vss nmos 1
        latch l$i fb$i ln$i lk$i 1 2 clocked $kn
        dev drv${i}_p q$i lk$i vdd vdd pmos $dn
        dev drv${i}_n q$i lk$i vss vss nmos $dn
        w fb$i q$i
    }
}
out "* estimated wire loads on every driven net"
foreach n $nets { out "Cw_$n $n vss {0.15f*wire_scale*cscale}" }
out ".ends $cell"

if {[catch {open $path r} fh]} { fail "cannot read $path" }
set text [read $fh]
close $fh
set at [string first $marker $text]
if {$at < 0} { fail "$path has no marker line" }
set head [string range $text 0 [expr {$at + [string length $marker] - 1}]]
set fh [open $path w]
puts $fh $head
puts $fh [join $lines "\n"]
close $fh
puts "gen_landing.tcl: wrote [llength [lsearch -all -regexp $lines {^N}]] devices into $path"
