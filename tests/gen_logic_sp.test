# gen_logic_sp.test: tests of scripts/gen_logic_sp.tcl, the logic's d_cosim
# subcircuit and its instance file with the output drivers.
#
#   tclsh tests/gen_logic_sp.test        (or tclsh tests/all.tcl)
#
# The generator only names the compiled logic (it must exist), so a stand-in
# file is enough here.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tclsh [info nameofexecutable]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gen_logic_test_[pid]]
file delete -force $work
file mkdir $work
set vvp [file join $work stand_in.vvp]
set fh [open $vvp w]; puts $fh "stand-in"; close $fh
source [file join $root rtl bitmap.tcl]

proc gen {args} {
    global tclsh root vvp work
    exec $tclsh [file join $root scripts gen_logic_sp.tcl] $vvp \
        [file join $work logic.sp] [file join $work inst.sp] {*}$args
    set fh [open [file join $work inst.sp]]; set inst [read $fh]; close $fh
    set fh [open [file join $work logic.sp]]; set sub [read $fh]; close $fh
    return [list $sub $inst]
}
# the xlogic instance's nodes, continuation lines joined
proc xlogic_nodes {inst} {
    set text [regsub -all {\n\+} $inst { }]
    foreach line [split $text "\n"] {
        if {[string match {xlogic *} $line]} { return [lrange $line 1 end-1] }
    }
    error "no xlogic line"
}

test gen-1 {every logic output has one driver from NAME_l to NAME; the band bits and lph the heavy one, the others logic_drv} -body {
    lassign [gen tcq=50] sub inst
    set bad {}
    foreach b $out_bits {
        set hits [regexp -all -line -inline "^xdrv_$b (\\S+) (\\S+) vdd vss (\\S+)\$" $inst]
        if {[llength $hits] != 4} { lappend bad "$b: [expr {[llength $hits] / 4}] drivers"; continue }
        lassign $hits - in out cls
        set want [expr {$b in {b0 b1 b2 lph} ? "logic_drv_heavy" : "logic_drv"}]
        if {$in ne "${b}_l" || $out ne $b || $cls ne $want} { lappend bad "$b: $in $out $cls" }
    }
    list [llength [regexp -all -line -inline {^xdrv_} $inst]] $bad
} -result {61 {}}

test gen-2 {the logic instance puts no output on its net: outputs on NAME_l, inputs on their own names, 33 + 61 nodes and vss} -body {
    lassign [gen tcq=50] sub inst
    set nodes [xlogic_nodes $inst]
    set outs_on_net [lmap b $out_bits {expr {$b in $nodes ? $b : [continue]}}]
    set l_nodes [lmap b $out_bits {expr {"${b}_l" in $nodes ? 1 : [continue]}}]
    list $outs_on_net [llength $l_nodes] [expr {"q0" in $nodes && "early" in $nodes && "clk_log" in $nodes}] [llength $nodes]
} -result {{} 61 1 95}

test gen-3 {the instance's nodes match the subcircuit's ports one for one (same count, inputs first)} -body {
    lassign [gen tcq=50] sub inst
    set text [regsub -all {\n\+} $sub { }]
    regexp -line {^\.subckt loquart_logic (.*) params:} $text -> ports
    set nodes [xlogic_nodes $inst]
    list [expr {[llength $ports] == [llength $nodes]}] [lrange $ports 0 3] [lrange $nodes 0 3]
} -result {1 {clk_log rst_n early clk_hk} {clk_log rst_n early clk_hk}}

test gen-4 {a missing compiled logic fails} -body {
    exec $tclsh [file join $root scripts gen_logic_sp.tcl] [file join $work none.vvp] \
        [file join $work l2.sp] [file join $work i2.sp] tcq=50
} -returnCodes error -match glob -result {*no compiled logic*}

test gen-5 {an unknown process fails} -body {
    exec $tclsh [file join $root scripts gen_logic_sp.tcl] $vvp \
        [file join $work l3.sp] [file join $work i3.sp] nokit
} -returnCodes error -match glob -result {*no clock-to-output figure*}

cleanupTests
file delete -force $work
