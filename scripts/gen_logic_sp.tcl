#!/usr/bin/env tclsh
# gen_logic_sp.tcl: writes the SPICE subcircuit that runs the logic
# (loquart_ctrl, compiled by Icarus) inside ngspice through d_cosim, and the
# instance line that circuits/dll.sp includes, both from rtl/bitmap.tcl (the
# one source of the logic's pin order: no port is connected by position by hand).
#
#   tclsh scripts/gen_logic_sp.tcl VVP OUT.sp INST.sp [PROCESS | tcq=PS]
#
# OUT.sp and INST.sp are generated files (never edited by hand); OUT.sp holds
# the absolute path of VVP, because d_cosim opens sim_args from the folder
# that ngspice runs in, and every bench runs in a folder of its own.
# PROCESS (tt, ss or ff; default tt) picks the logic's clock-to-output from
# scripts/logic_tcq.tcl (the kit's flip-flop at that process), the d_cosim
# delay of every output: the subcircuit's parameter tcq. The deck headers do
# not name the process (signoff's header names it only in the model file's
# path), so a run at another process takes the figure of the process the
# file was generated for. tcq=PS gives the figure itself (the agree bench
# passes the model's, so that its two runs share one logic delay).
#
# Subcircuit loquart_logic, ports (all analog, 0 to vdd), in this order:
#   inputs  clk_log rst_n early clk_hk q0..q15 reg_we reg_addr0..3 reg_wdata0..7
#   outputs the out_bits of rtl/bitmap.tcl, sorted
#   supply  vss
# INST.sp, for .include inside the dll subcircuit: xlogic with every input
# on the net of its own name and every output on a node NAME_l, then a
# transistor driver for each logic output, from NAME_l to the net NAME, of the class
# that drv_class below gives the net (logic_drv, the kit's BUFx2 sizes, for
# the light nets; logic_drv_heavy for the band bits and lph, each header with the
# loads and edges): no bridge drives an analog net, each drives only the
# input of its driver (and the wire of its node).
# Every bridge node carries the estimated wire load of a local net (the
# driver carries its own net's).
# Bridges: inputs at vdd/2 with in_low = in_high (a clock never passes
# through the unknown state); outputs 0 to vdd with 10 ps edges, and 0 while
# unknown (before the logic's reset values come out, at time tcq: so that the
# operating point sees no select or switch gate at mid-rail).
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "gen_logic_sp.tcl: $msg"; exit 1 }
if {[llength $argv] < 3 || [llength $argv] > 4} { fail "usage: gen_logic_sp.tcl VVP OUT.sp INST.sp \[PROCESS\]" }
lassign $argv vvp out inst process
if {$process eq ""} { set process tt }
if {[regexp {^tcq=([0-9]+(\.[0-9]+)?)$} $process -> tcq]} {
    # a figure given (ps): the agree bench's, the model's table figure
    set tcq_src "given on the command line (the model bench's delay table)"
} else {
    source [file join $root scripts logic_tcq.tcl]
    if {![dict exists $logic_tcq_ps $process]} { fail "no clock-to-output figure for process '$process' (known: [dict keys $logic_tcq_ps])" }
    set tcq [dict get $logic_tcq_ps $process]
    set tcq_src "at process $process (scripts/logic_tcq.tcl)"
}
set vvp [file normalize $vvp]
if {![file readable $vvp]} { fail "no compiled logic at $vvp" }
source [file join $root rtl bitmap.tcl]

set ports_in {clk_log rst_n early clk_hk}
for {set k 0} {$k < 16} {incr k} { lappend ports_in q$k }
lappend ports_in reg_we
for {set k 0} {$k < 4} {incr k} { lappend ports_in reg_addr$k }
for {set k 0} {$k < 8} {incr k} { lappend ports_in reg_wdata$k }
foreach b $in_bits { if {$b ni $ports_in} { fail "input $b of rtl/bitmap.tcl has no port" } }
set ports_out {}
foreach b $out_bits { lappend ports_out $b }
set ports_out [lsort -dictionary $ports_out]

# drv_class: the driver of each logic output's net, by its load (gate fins of
# the dll, circuits/logic_drv.sp and circuits/logic_drv_heavy.sp): the band
# bits drive 88 to 247 fins of the line's and vdc's switch gates, the landing
# phase lph 108 (7 in each mux16_land: its inverter and the fall enable's
# nand; 47 in each fine_land: its inverter and the landing gates' phase
# devices, nfin 24, 3, 16 and 2); every other output at most 10 fins (a cell
# enable, hb, a landing flop's input, a select, the park gate, a pin)
set heavy_nets {b0 b1 b2 lph}
proc drv_class {net} {
    global heavy_nets
    if {$net in $heavy_nets} { return logic_drv_heavy }
    return logic_drv
}
foreach n $heavy_nets { if {$n ni $ports_out} { fail "heavy net $n is no output of rtl/bitmap.tcl" } }

# wrap: SPICE continuation lines of at most about 90 characters
proc wrap {words} {
    set lines {}
    set cur ""
    foreach w $words {
        if {[string length $cur] + [string length $w] > 88} {
            lappend lines $cur
            set cur "+"
        }
        append cur " " $w
    }
    lappend lines $cur
    return [string trimleft [join $lines "\n"]]
}

set din {}
set ain {}
foreach b $in_bits {
    if {$b in $ports_in} {
        lappend ain $b
        lappend din lg_$b
    } else {
        lappend din lg_zero
    }
}
set dout {}
foreach b $out_bits { lappend dout lg_$b }

set fh [open $out w]
puts $fh "* loquart_logic: the logic through d_cosim; generated by scripts/gen_logic_sp.tcl"
puts $fh "* from rtl/bitmap.tcl for $vvp; do not edit."
puts $fh "* tcq: the logic's clock-to-output $tcq_src"
puts $fh [wrap [concat .subckt loquart_logic $ports_in $ports_out vss params: tcq=${tcq}p]]
puts $fh ".model lg_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
puts $fh ".model lg_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p"
puts $fh ".model lg_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay={tcq}"
puts $fh [wrap [concat alg_in \[ $ain vss \] \[ [lmap b $ain {string cat lg_$b}] lg_zero \] lg_adc]]
puts $fh [wrap [concat alg_ctrl \[ $din \] \[ $dout \] lg_cosim]]
puts $fh [wrap [concat alg_out \[ $dout \] \[ $out_bits \] lg_dac]]
puts $fh "* estimated wire load on every bridge node (NAME_l in the dll: its driver's input)"
foreach b $out_bits { puts $fh "Cw_$b $b vss {0.15f*wire_scale*cscale}" }
puts $fh ".ends loquart_logic"
close $fh

set fh [open $inst w]
puts $fh "* loquart_logic_inst: the logic's instance in the dll subcircuit, every input on"
puts $fh "* the net of its name, every output on NAME_l, and each output's driver from"
puts $fh "* NAME_l to NAME; generated by scripts/gen_logic_sp.tcl from rtl/bitmap.tcl; do not edit."
puts $fh [wrap [concat xlogic $ports_in [lmap b $ports_out {string cat ${b}_l}] vss loquart_logic]]
foreach b $ports_out { puts $fh "xdrv_$b ${b}_l $b vdd vss [drv_class $b]" }
close $fh
