#!/usr/bin/env tclsh
# ------------------------------------------------------------
# swing.tcl   Ridge-to-valley difference at the comparator input
# ------------------------------------------------------------
#
# Usage: tclsh scripts/swing.tcl WAVEFORM PATTERN
#
# WAVEFORM is written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: a header line, then time, column level and strobe.
# PATTERN holds one letter a strobe, in order: r (ridge), v (valley) or
# x (read but not counted, such as the replica).

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval swing {}

# Column level at each rising strobe edge
# The level is interpolated at the strobe's half-swing crossing, the
# instant the latch decides, so kickback after the edge is not counted.
proc swing::decision_levels {rows} {
    set half [waveform::midlevel $rows 2]
    set levels {}
    foreach time [waveform::crossings $rows 2 $half rise] {
        lappend levels [waveform::value_at $rows 1 $time]
    }
    return $levels
}

# Worst ridge and worst valley
proc swing::measure {path pattern} {
    set letters [split [string trim $pattern] ""]
    if {![llength $letters] || [regexp {[^rvx]} [join $letters ""]]} {
        error "pattern '$pattern' must be letters r, v and x"
    }
    if {[lsearch $letters r] < 0 || [lsearch $letters v] < 0} {
        error "pattern '$pattern' needs at least one ridge and one valley"
    }

    set levels [decision_levels [waveform::read_table $path 3]]
    if {[llength $levels] != [llength $letters]} {
        error "$path has [llength $levels] strobes, the pattern [llength $letters]"
    }

    set ridge -Inf
    set valley Inf
    foreach letter $letters level $levels {
        switch $letter {
            r {if {$level > $ridge} {set ridge $level}}
            v {if {$level < $valley} {set valley $level}}
        }
    }
    return [dict create ridge_mv [expr {1000.0 * $ridge}] \
                        valley_mv [expr {1000.0 * $valley}] \
                        ridge_valley_mv [expr {1000.0 * ($valley - $ridge)}]]
}

proc swing::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: swing.tcl WAVEFORM PATTERN"
        return 2
    }
    if {[catch {swing::measure {*}$arguments} result]} {
        puts stderr "swing: $result"
        return 1
    }
    dict for {name value} $result {
        puts [format "%-16s = %.2f" $name $value]
    }
    # A swapped ridge and valley reads as a negative swing, which is a failure.
    if {[dict get $result ridge_valley_mv] <= 0} {
        puts stderr "swing: the valley does not read above the ridge"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [swing::main $argv]
}
