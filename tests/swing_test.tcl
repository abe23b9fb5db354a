#!/usr/bin/env tclsh
# ------------------------------------------------------------
# swing_test.tcl   Tests of the swing measurement
# ------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts swing.tcl]
source $script

source [file join $here check.tcl]
set work [scratch swing_test]

# Run the script as CI does and return {exit output}
proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status 1}
    }
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        return $value
    }
    return ""
}

# Synthetic waveform
# Each row is 2 us long. The column settles at its level before the
# strobe rises at 1.75 us, drops by the given kickback while the strobe is
# high, and returns to 1.15 V after the strobe falls at 1.875 us.
proc write_waveform {path levels {kickback 0.2}} {
    set channel [open $path w]
    puts $channel " time v(xdut.col) v(strobe)"
    set start 0.0
    foreach level $levels {
        foreach {offset column strobe} [list \
                0.0      1.15                       0.0 \
                1.0e-6   $level                     0.0 \
                1.749e-6 $level                     0.0 \
                1.751e-6 $level                     1.8 \
                1.76e-6  [expr {$level - $kickback}] 1.8 \
                1.874e-6 [expr {$level - $kickback}] 1.8 \
                1.876e-6 [expr {$level - $kickback}] 0.0 \
                1.95e-6  1.15                       0.0] {
            puts $channel [format " %.9e  %.9e  %.9e" [expr {$start + $offset}] $column $strobe]
        }
        set start [expr {$start + 2.0e-6}]
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Known levels
set known [file join $work known.dat]
write_waveform $known {0.85 1.45}
lassign [run $known rv] status output
check known_levels_exit [expr {$status == 0}]
check known_levels_swing [near [figure $output ridge_valley_mv] 600.0 0.5]
check known_levels_ridge [near [figure $output ridge_mv] 850.0 0.5]
check known_levels_valley [near [figure $output valley_mv] 1450.0 0.5]

# Swapped ridge and valley
lassign [run $known vr] status output
check swapped_exit [expr {$status != 0}]
check swapped_negative [near [figure $output ridge_valley_mv] -600.0 0.5]

# Sampled on the rising edge, not after the kickback or on the falling edge
write_waveform [file join $work kick.dat] {0.85 1.45} 0.3
lassign [run [file join $work kick.dat] rv] status output
check rising_edge [near [figure $output ridge_valley_mv] 600.0 0.5]

# Worst ridge and worst valley, in either order of rows
write_waveform [file join $work order1.dat] {0.80 1.40 0.90 1.50}
write_waveform [file join $work order2.dat] {0.90 1.50 0.80 1.40}
lassign [run [file join $work order1.dat] rvrv] status output
check worst_first_order [near [figure $output ridge_valley_mv] 500.0 0.5]
lassign [run [file join $work order2.dat] rvrv] status output
check worst_second_order [near [figure $output ridge_valley_mv] 500.0 0.5]

# Replica rows are read but not counted
write_waveform [file join $work replica.dat] {0.85 1.15 1.45}
lassign [run [file join $work replica.dat] rxv] status output
check replica_ignored [near [figure $output ridge_valley_mv] 600.0 0.5]

# Missing, truncated and garbled waveforms
lassign [run [file join $work absent.dat] rv] status output
check missing_fails [expr {$status != 0 && [figure $output ridge_valley_mv] eq ""}]
write_waveform [file join $work short.dat] {0.85}
lassign [run [file join $work short.dat] rv] status output
check fewer_strobes_fails [expr {$status != 0 && [figure $output ridge_valley_mv] eq ""}]
foreach case {swing_truncated swing_garbled swing_no_header} {
    lassign [run [file join $here cases $case.dat] rv] status output
    check ${case}_fails [expr {$status != 0 && [figure $output ridge_valley_mv] eq ""}]
}
set empty [file join $work empty.dat]
close [open $empty w]
lassign [run $empty rv] status output
check empty_fails [expr {$status != 0}]

# Pattern errors
lassign [run $known rq] status output
check bad_pattern_fails [expr {$status != 0}]
lassign [run $known rr] status output
check no_valley_fails [expr {$status != 0}]

finish $work "swing tests: "
