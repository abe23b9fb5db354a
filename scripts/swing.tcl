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

namespace eval swing {}

# Waveform reader
proc swing::read_waveform {path} {
    if {![file readable $path]} {
        error "no waveform at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }
    set header [lindex $lines 0]
    if {[llength $header] != 3 || [string is double -strict [lindex $header 0]]} {
        error "$path: the first line must name three columns, not '$header'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3} {
            error "$path line $number: three columns expected, found '$line'"
        }
        foreach value $line {
            # Tcl takes nan and inf as doubles, which ngspice writes for a failed point.
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        lassign $line time level strobe
        if {[llength $rows] && $time < [lindex $rows end 0]} {
            error "$path line $number: time runs backwards"
        }
        lappend rows [list $time $level $strobe]
    }
    return $rows
}

# Column level at each rising strobe edge
# The level is interpolated at the strobe's half-swing crossing, the
# instant the latch decides, so kickback after the edge is not counted.
proc swing::decision_levels {rows} {
    set low Inf
    set high -Inf
    foreach row $rows {
        set strobe [lindex $row 2]
        if {$strobe < $low} {set low $strobe}
        if {$strobe > $high} {set high $strobe}
    }
    if {$high - $low < 0.1} {
        error "the strobe never switches"
    }
    set half [expr {($low + $high) / 2.0}]

    set levels {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous time0 level0 strobe0
        lassign $row time1 level1 strobe1
        if {$strobe0 < $half && $strobe1 >= $half} {
            set share [expr {($half - $strobe0) / ($strobe1 - $strobe0)}]
            lappend levels [expr {$level0 + $share * ($level1 - $level0)}]
        }
        set previous $row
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

    set levels [decision_levels [read_waveform $path]]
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
