#!/usr/bin/env tclsh
# fine_post.tcl: how far the fine lines reach over one coarse cell (fine
# bench, transistors).
#
#   tclsh scripts/fine_post.tcl
#
# Reads fine_cover.txt in the current folder (in a sign-off run,
# $SIGNOFF_DIR), written by benches/fine.sp: one line `band line range_ps
# tau_ps` for each band 0..7 and fine line 1 and 2 (blank lines are
# skipped), where range_ps is the fine line's delay at its highest code less
# its delay at code 0, each behind its tap multiplexer, and tau_ps the cell
# delay of that band. Prints
#   cover_ratio       = least over bands and lines of range_ps / tau_ps
#   cover_worst_band  = the band of that least ratio
#   cover_worst_line  = the fine line (1 or 2) of that least ratio
# A range may be negative (a fine line slower at code 0 than at its top
# code): it is a figure, and it gives a negative ratio.
# Exits 1, printing no figure, on a missing file, a line that is not
# `band line range tau`, a band outside 0..7, a line other than 1 or 2, a
# pair given twice or missing, a range that is not a number, or tau <= 0.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

# fine_cover: the least cover ratio of a dict (band,line) -> {range tau}.
# Returns a dict cover_ratio, band, line. Fails on an empty dict or a tau
# that is not a positive number.
proc fine_cover {entries} {
    if {[dict size $entries] == 0} { error "fine_cover: no entries" }
    set ratios {}
    set keys {}
    dict for {key rt} $entries {
        lassign $rt range tau
        if {![meas::is_number $tau] || $tau <= 0} {
            error "fine_cover: tau '$tau' of $key is not a positive number"
        }
        if {![meas::is_number $range]} {
            error "fine_cover: range '$range' of $key is not a number"
        }
        lappend ratios [expr {double($range) / $tau}]
        lappend keys $key
    }
    set least [meas::least $ratios]
    set at [lindex $keys [lsearch -exact -real $ratios $least]]
    lassign [split $at ,] band line
    return [dict create cover_ratio $least band $band line $line]
}

proc fine_post_main {} {
    global env
    # a sign-off run starts its post script in the project root: the run's
    # own folder is SIGNOFF_DIR
    if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }
    set path fine_cover.txt
    set entries [dict create]
    foreach row [meas::read_rows $path 4 "band line range_ps tau_ps"] {
        lassign $row lineno fields
        lassign $fields band line range tau
        if {![regexp {^[0-7]$} $band]} {
            error "$path line $lineno: band '$band' is not one of 0..7"
        }
        if {$line ni {1 2}} {
            error "$path line $lineno: line '$line' is not 1 or 2"
        }
        if {![meas::is_number $range]} {
            error "$path line $lineno: range '$range' is not a number"
        }
        if {![meas::is_number $tau] || $tau <= 0} {
            error "$path line $lineno: tau '$tau' is not a positive number"
        }
        if {[dict exists $entries $band,$line]} {
            error "$path line $lineno: band $band line $line given twice"
        }
        dict set entries $band,$line [list $range $tau]
    }
    for {set b 0} {$b < 8} {incr b} {
        foreach l {1 2} {
            if {![dict exists $entries $b,$l]} { error "$path: band $b line $l is missing" }
        }
    }
    return [fine_cover $entries]
}

if {[catch {fine_post_main} fig]} {
    puts stderr "fine_post.tcl: $fig"
    exit 1
}
puts [format "cover_ratio = %.4f" [dict get $fig cover_ratio]]
puts "cover_worst_band = [dict get $fig band]"
puts "cover_worst_line = [dict get $fig line]"
