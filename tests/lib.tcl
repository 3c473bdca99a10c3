# lib.tcl: helpers shared by the tests in tests/*.test (sourced, never run
# on its own): files, running a post script in a folder, and synthetic
# waveforms written as ngspice wrdata files.

# write_file: writes text to path
proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# run_in: runs `tclsh script args` in folder dir, with SIGNOFF_DIR unset
# unless the caller set it. Returns a dict rc (exit status), out (stdout)
# and err (stderr). work: a folder for the captured output.
proc run_in {dir script args} {
    global tclsh work
    set old [pwd]
    cd $dir
    set errfile [file join $work stderr.txt]
    set outfile [file join $work stdout.txt]
    set rc [catch {exec $tclsh $script {*}$args > $outfile 2> $errfile} msg opts]
    cd $old
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set fh [open $errfile r]; set err [read $fh]; close $fh
    set fh [open $outfile r]; set out [string trimright [read $fh] "\n"]; close $fh
    return [dict create rc $status out $out err $err]
}

# figures: the `name = value` lines of a script's stdout, as a dict
proc figures {out} {
    set d [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# pwl_eval: values of a piecewise-linear signal (flat list t v t v ...,
# times ascending) at the ascending times grid; flat outside its points.
proc pwl_eval {pwl grid} {
    set pts {}
    foreach {x y} $pwl { lappend pts [list $x $y] }
    set n [llength $pts]
    set j 0
    set out {}
    foreach g $grid {
        while {$j < $n - 1 && [lindex $pts $j+1 0] <= $g} { incr j }
        lassign [lindex $pts $j] x0 y0
        if {$g <= $x0 || $j == $n - 1} {
            lappend out $y0
        } else {
            lassign [lindex $pts $j+1] x1 y1
            lappend out [expr {$y0 + ($y1 - $y0) * ($g - $x0) / ($x1 - $x0)}]
        }
    }
    return $out
}

# edges_pwl: a logic-level signal starting at level v_init, with a
# transition to level v at each {tc v} of changes (tc ascending, in ps), a
# linear 10 ps ramp centred on tc (so it crosses the middle level at tc).
proc edges_pwl {v_init changes} {
    set pwl [list 0.0 $v_init]
    set level $v_init
    foreach c $changes {
        lassign $c tc v
        lappend pwl [expr {$tc - 5.0}] $level [expr {$tc + 5.0}] $v
        set level $v
    }
    return $pwl
}

# pulse_train: edges_pwl of a signal that starts low (0) and toggles to
# vdd, 0, vdd ... at the times (ps) given
proc pulse_train {vdd times} {
    set ch {}
    set level 0.0
    foreach tc $times {
        set level [expr {$level == 0.0 ? $vdd : 0.0}]
        lappend ch [list $tc $level]
    }
    return [edges_pwl 0.0 $ch]
}

# write_waves: writes path as ngspice wrdata does (columns t v1 t v2 ...,
# time in seconds) for the piecewise-linear signals sigs (a dict name ->
# pwl in ps and volts), in the column order names, on a grid of every 5 ps
# plus every breakpoint, from 0 to tend ps. The grid holds every corner of
# every signal, so a linear reader finds each crossing exactly.
proc write_waves {path names sigs tend} {
    set grid {}
    for {set x 0.0} {$x <= $tend} {set x [expr {$x + 5.0}]} { lappend grid [format %.4f $x] }
    foreach n $names {
        foreach {x y} [dict get $sigs $n] {
            if {$x >= 0 && $x <= $tend} { lappend grid [format %.4f $x] }
        }
    }
    lappend grid [format %.4f $tend]
    set grid [lsort -real -unique $grid]
    foreach n $names { set val($n) [pwl_eval [dict get $sigs $n] $grid] }
    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set ts [format %.9e [expr {[lindex $grid $i] * 1e-12}]]
        set line {}
        foreach n $names { lappend line $ts [format %.9e [lindex $val($n) $i]] }
        lappend rows [join $line " "]
    }
    write_file $path "[join $rows \n]\n"
}
