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
# sizes in fins (reasons in the cells' headers)
# mux16: landing clock aoi (nmos, pmos) and inverter, position latches (data,
# clock), section latches (pull-down, pull-up), combiner (pull-up sen_b and y
# pmos, bypass nmos), clock combiner (pmos, nmos)
foreach {nm v} {aoi_n 8 aoi_p 4 g_n 8 lp_d 4 lp_c 3 ls_n 8 ls_p 4 cmb_pe 4 cmb_py 4 cmb_e 2
                ckc_p 4 ckc_n 2} { set ::$nm $v }
# fine_land: landing clock aoi (nmos, pmos) and inverter, and per
# bit 0..3 the latches, buffers and output drivers
foreach {nm v} {fl_aoi_n 4 fl_aoi_p 2 fl_g 4 fl_lat {3 3 4 4} fl_buf {1 2 3 5}
                fl_drv {3 6 12 24}} { set ::$nm $v }
proc out {text} { lappend ::lines $text }
proc dev {name d g s b type nf} { out "N$name $d $g $s $b ${type}_lvt l=20n nfin=$nf" }
proc w {args} { foreach n $args { if {$n ni $::nets} { lappend ::nets $n } } }

# enable: master-slave flop on the clock ck (ckb its complement), cleared
# while clk_log is high; en_all = not clk_log and the flop's output.  With
# ea 1 (fine_land) a latch transparent while ck is high follows the flop, so
# that en_all rises on ck's next rising edge after the flop's (the edge on
# which the multiplexer lands)
proc enable {ck ckb {ea 0}} {
    out "* landing enable: a master-slave flop, master transparent while $ck is"
    out "* high, slave while it is low, both cleared while clk_log is high, so"
    out "* that the enable rises only in a low phase of $ck, after a high phase"
    if {$ea} {
        out "* with clk_log low (the same flop as the multiplexer's on its out), then a latch"
        out "* transparent while $ck is high, en_m3, which rises on the rising edge"
        out "* of $ck on which the multiplexer lands, also cleared while clk_log is"
        out "* high; en_all = nor(clk_log, en_m3_b) falls at clk_log's rise"
    } else {
        out "* with clk_log low; en_all = nor(clk_log, en_h_b) falls at clk_log's rise"
    }
    dev inv_cl_p clk_log_b clk_log vdd vdd pmos 1
    dev inv_cl_n clk_log_b clk_log vss vss nmos 1
    dev inv_ck_p $ckb $ck vdd vdd pmos 1
    dev inv_ck_n $ckb $ck vss vss nmos 1
    w clk_log_b $ckb
    stages [list \
        ms clk_log_b ms_b ms $ckb $ck $ck $ckb mclr_m \
        sl ms en_h_b en_h $ck $ckb $ckb $ck clr_m]
    if {$ea} {
        stages [list ea en_h en_m3_b en_m3 $ckb $ck $ck $ckb eaclr_m] {ea 2}
        nor_en en_m3_b
    } else {
        nor_en en_h_b
    }
}

# stages: latch stages of an enable, each an inverting clocked stage (dnode =
# not din while on) with an inverter kout = not dnode and clocked feedback,
# its pull-down cut and dnode pulled high while clk_log is high (cleared)
proc stages {spec {sizes {}}} {
    foreach {stage din dnode kout on_p on_n hold_p hold_n clr} $spec {
        set nf [expr {[dict exists $sizes $stage] ? [dict get $sizes $stage] : 1}]
        dev ${stage}_pc ${stage}_pm $on_p vdd vdd pmos $nf
        dev ${stage}_pd $dnode $din ${stage}_pm vdd pmos $nf
        dev ${stage}_nd $dnode $din ${stage}_nm vss nmos $nf
        dev ${stage}_nc ${stage}_nm $on_n $clr vss nmos $nf
        dev ${stage}_kp $kout $dnode vdd vdd pmos $nf
        dev ${stage}_kn $kout $dnode vss vss nmos $nf
        dev ${stage}_fpc ${stage}_fpm $hold_p vdd vdd pmos 1
        dev ${stage}_fpd $dnode $kout ${stage}_fpm vdd pmos 1
        dev ${stage}_fnd $dnode $kout ${stage}_fnm vss nmos 1
        dev ${stage}_fnc ${stage}_fnm $hold_n $clr vss nmos 1
        dev ${stage}_clrn $clr clk_log_b vss vss nmos $nf
        dev ${stage}_clrp $dnode clk_log_b vdd vdd pmos 1
        w ${stage}_pm ${stage}_nm $dnode $kout ${stage}_fpm ${stage}_fnm $clr
    }
}

# nor_en: en_all = nor(clk_log, enb), enb the last stage's dnode
proc nor_en {enb {nf 1}} {
    dev nor_en_pa nor_en_m clk_log vdd vdd pmos [expr {2*$nf}]
    dev nor_en_pb en_all $enb nor_en_m vdd pmos [expr {2*$nf}]
    dev nor_en_na en_all clk_log vss vss nmos $nf
    dev nor_en_nb en_all $enb vss vss nmos $nf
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
    out "* of Gray pair j (00, 01, 11, 10 for j = 0..3)"
    foreach j {0 1 2 3} ab {{s3 s2} {s3 s2_b} {s3_b s2_b} {s3_b s2}} {
        lassign $ab a b
        dev nor_sec${j}_pa nor_sec${j}_m $a vdd vdd pmos 2
        dev nor_sec${j}_pb sec$j $b nor_sec${j}_m vdd pmos 2
        dev nor_sec${j}_na sec$j $a vss vss nmos 1
        dev nor_sec${j}_nb sec$j $b vss vss nmos 1
        w nor_sec${j}_m sec$j
    }
    out "* position decode, active low: pos_b<c> = nand of {s1,s0} = c"
    foreach c {0 1 2 3} ab {{s1_b s0_b} {s1_b s0} {s1 s0_b} {s1 s0}} {
        lassign $ab a b
        dev nand_pos${c}_pa pos_b$c $a vdd vdd pmos 1
        dev nand_pos${c}_pb pos_b$c $b vdd vdd pmos 1
        dev nand_pos${c}_na pos_b$c $a nand_pos${c}_m vss nmos 2
        dev nand_pos${c}_nb nand_pos${c}_m $b vss vss nmos 2
        w pos_b$c nand_pos${c}_m
    }
    enable out out_b
    clock ck $::aoi_n $::aoi_p $::g_n
    out "* position latches, transparent while g is high: p<c> = not pos_b<c>"
    out "* drives the select devices of position c in every section"
    foreach c {0 1 2 3} { latch lp$c pos_b$c p$c p${c}_k $::lp_c $::lp_d weak }
    out "* section latches, transparent while g is high: sen_b<j> = not sec<j>,"
    out "* low = section j reaches out; pull-down (g, nmos) stronger than pull-up"
    out "* (g_b, pmos), so that the new section is enabled before the old one is"
    out "* released"
    foreach j {0 1 2 3} {
        dev ls${j}_pc ls${j}_pm g_b vdd vdd pmos $::ls_p
        dev ls${j}_pd sen_b$j sec$j ls${j}_pm vdd pmos $::ls_p
        dev ls${j}_nd sen_b$j sec$j ls${j}_nm vss nmos $::ls_n
        dev ls${j}_nc ls${j}_nm g vss vss nmos $::ls_n
        dev ls${j}_kp sen$j sen_b$j vdd vdd pmos 1
        dev ls${j}_kn sen$j sen_b$j vss vss nmos 1
        dev ls${j}_fpc ls${j}_fpm sen$j vdd vdd pmos 1
        dev ls${j}_fpd sen_b$j sen$j ls${j}_fpm vdd pmos 1
        dev ls${j}_fnd sen_b$j sen$j ls${j}_fnm vss nmos 1
        dev ls${j}_fnc ls${j}_fnm sen$j vss vss nmos 1
        w ls${j}_pm ls${j}_nm sen_b$j sen$j ls${j}_fpm ls${j}_fnm
    }
    for {set j 0} {$j < 4} {incr j} {
        out "* section $j: in[expr {4*$j}] .. in[expr {4*$j+3}] onto y$j (y$j = not in\[k\] of the tap k at the landed position)"
        dev pu${j}_a pu$j vss vdd vdd pmos 1
        dev pu${j}_b y$j vss pu$j vdd pmos 1
        w pu$j y$j
        for {set i 0} {$i < 4} {incr i} {
            set k [expr {4*$j + $i}]
            set c [lindex $c_of $k]
            dev sel$k y$j p$c st$k vss nmos 3
            dev dat$k st$k in$k vss vss nmos 2
            w st$k
        }
    }
    out "* combiner: out = not(and over j of (y<j> or sen_b<j>)); two pull-down"
    out "* stacks in opposite order, each level y<j> in parallel with sen_b<j>"
    foreach j {0 1 2 3} {
        dev cmb_pe$j cmb_m$j sen_b$j vdd vdd pmos $::cmb_pe
        dev cmb_py$j out y$j cmb_m$j vdd pmos $::cmb_py
        w cmb_m$j
    }
    foreach stk {a b} order {{0 1 2 3} {3 2 1 0}} {
        set top out
        foreach i {0 1 2 3} j $order {
            set bot [expr {$i < 3 ? "${stk}m$i" : "vss"}]
            dev cmb_${stk}y$i $top y$j $bot vss nmos 3
            dev cmb_${stk}e$i $top sen_b$j $bot vss nmos $::cmb_e
            if {$i < 3} { w ${stk}m$i }
            set top $bot
        }
    }
    w out
    out "* clock combiner: ck, the same function as out, drives the landing clock only"
    foreach j {0 1 2 3} {
        dev ckc_pe$j ckc_m$j sen_b$j vdd vdd pmos $::ckc_p
        dev ckc_py$j ck y$j ckc_m$j vdd pmos $::ckc_p
        w ckc_m$j
    }
    set top ck
    foreach i {0 1 2 3} {
        set bot [expr {$i < 3 ? "ckm$i" : "vss"}]
        dev ckc_ny$i $top y$i $bot vss nmos $::ckc_n
        dev ckc_ne$i $top sen_b$i $bot vss nmos $::ckc_n
        if {$i < 3} { w ckm$i }
        set top $bot
    }
    w ck
} else {
    enable mo mo_b 1
    out "* landing clock: g_b = not((fo and en_all) or rst), rst = not rst_n; g = not g_b"
    dev inv_rst_p rst rst_n vdd vdd pmos 1
    dev inv_rst_n rst rst_n vss vss nmos 1
    dev aoi_na g_b fo aoi_m vss nmos $::fl_aoi_n
    dev aoi_nb aoi_m en_all vss vss nmos $::fl_aoi_n
    dev aoi_nc g_b rst vss vss nmos 1
    dev aoi_pa aoi_p fo vdd vdd pmos $::fl_aoi_p
    dev aoi_pb aoi_p en_all vdd vdd pmos $::fl_aoi_p
    dev aoi_pc g_b rst aoi_p vdd pmos $::fl_aoi_p
    dev inv_g_p g g_b vdd vdd pmos $::fl_g
    dev inv_g_n g g_b vss vss nmos $::fl_g
    w rst aoi_m aoi_p g_b g
    out "* per bit: input inverter fb<i> = not f<i> (off the landing path); latch"
    out "* ln<i> = f<i> while g is high, weak always-on keeper from lk<i>;"
    out "* buffer lk<i> = not ln<i>; output driver q<i> = not lk<i> = f<i>"
    foreach i {0 1 2 3} lc $::fl_lat kn $::fl_buf dn $::fl_drv {
        dev fb${i}_p fb$i f$i vdd vdd pmos 1
        dev fb${i}_n fb$i f$i vss vss nmos 1
        latch l$i fb$i ln$i lk$i $lc $lc weak $kn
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
