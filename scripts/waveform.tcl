# ------------------------------------------------------------
# waveform.tcl   Tables from ngspice's wrdata and their crossings
# ------------------------------------------------------------

namespace eval waveform {}

# A table from ngspice's wrdata with wr_singlescale and wr_vecnames:
# a header naming the columns, then one row of numbers a time point.
proc waveform::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }
    set header [lindex $lines 0]
    if {[llength $header] != $columns || [string is double -strict [lindex $header 0]]} {
        error "$path: the first line must name $columns columns, not '$header'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns} {
            error "$path line $number: $columns columns expected, found '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
        }
        if {[llength $rows] && [lindex $line 0] < [lindex $rows end 0]} {
            error "$path line $number: time runs backwards"
        }
        lappend rows $line
    }
    return $rows
}

proc waveform::value_at {rows column time} {
    set previous [lindex $rows 0]
    if {$time < [lindex $previous 0] || $time > [lindex $rows end 0]} {
        error "time $time lies outside the waveform"
    }
    foreach row [lrange $rows 1 end] {
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        if {$time <= $t1} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
        }
        set previous $row
    }
    return [lindex $rows end $column]
}

# Times at which a column crosses a level in one direction (rise or fall)
proc waveform::crossings {rows column level direction} {
    set times {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $column]
        set v1 [lindex $row $column]
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend times [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set previous $row
    }
    return $times
}

proc waveform::midlevel {rows column} {
    set low Inf
    set high -Inf
    foreach row $rows {
        set value [lindex $row $column]
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    if {$high - $low < 0.1} {
        error "column $column never switches"
    }
    return [expr {($low + $high) / 2.0}]
}
