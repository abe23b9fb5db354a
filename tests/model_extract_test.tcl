#!/usr/bin/env tclsh
# ------------------------------------------------------------
# model_extract_test.tcl   Tests of the model parameter extraction
# ------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. model extract.tcl]
set cases [file join $here cases]

source [file join $here check.tcl]
set work [scratch model_extract_test]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A call that must raise an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc write_rows {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# ------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------
# Exponential step of a node from one level to another at a phase edge
proc step_rows {start from to tau {points 2000}} {
    set rows {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$i * 0.5e-9}]
        if {$time < $start} {
            set value $from
        } else {
            set value [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

# Comparator: a staircase of 0.5 mV steps across a threshold of 1.1 V
# with the given offset, then decisions at +-10 mV with the given delays
proc comparator_rows {offset delays} {
    set rows {}
    set clock 125e-9
    set bit 1.8
    set decisions {}
    for {set k 0} {$k < 40} {incr k} {
        lappend decisions [list [expr {0.5e-3 * ($k - 20)}] 0.4e-9]
    }
    set sign -1
    foreach delay $delays {
        lappend decisions [list [expr {$sign * 10e-3}] $delay]
        set sign [expr {-$sign}]
    }
    set k 0
    foreach decision $decisions {
        lassign $decision overdrive delay
        set start [expr {$k * $clock}]
        set next [expr {$overdrive < $offset ? 1.8 : 0.0}]
        set edge [expr {60e-9 + $delay}]
        foreach step [list 0 30e-9 59.9e-9 60.1e-9 [expr {$edge - 0.5e-12}] [expr {$edge + 0.5e-12}] 80e-9 100e-9 124.9e-9] {
            set time [expr {$start + $step}]
            set level [expr {$step < 60e-9 ? 0.0 : ($step < 100e-9 ? 1.8 : 0.0)}]
            if {$step >= $edge} {
                set bit $next
            }
            lappend rows [list $time [expr {1.1 + $overdrive}] 1.1 $level $bit]
        }
        incr k
    }
    return $rows
}

# ------------------------------------------------------------
# Readers
# ------------------------------------------------------------
check "missing table fails" [fails {waveform::read_table [file join $work none.dat] 2}]
check "garbled table fails" [fails {waveform::read_table [file join $cases model_garbled.dat] 3}]
check "truncated table fails" [fails {waveform::read_table [file join $cases model_truncated.dat] 3}]
check "table with nan fails" [fails {waveform::read_table [file join $cases model_nan.dat] 3}]
check "table with too few columns fails" [fails {waveform::read_table [file join $cases model_garbled.dat] 4}]

set log [file join $work run.log]
write_rows $log "ngspice" {"gain_v              =  1.500000e+00" "other = 2" "gain_v = 1.75"}
check "last measure kept" [expr {[dict get [extract::read_measures $log gain_v] gain_v] == 1.75}]
check "missing measure fails" [fails {extract::read_measures $log {gain_v lost_v}}]
write_rows $log "ngspice" {"gain_v = nan"}
check "nan measure fails" [fails {extract::read_measures $log gain_v}]
check "missing log fails" [fails {extract::read_measures [file join $work none.log] gain_v}]

# ------------------------------------------------------------
# Share fit
# ------------------------------------------------------------
# Levels from C_X = 5 fF and C_g = 11 fF
proc share_level {finger cx cg} {
    set cp [expr {$finger + $cg}]
    return [expr {0.75 + (1.22 - 0.75) * $cp / ($cp + $cx)}]
}
set fingers {0.1 15 30 43}
set shares {}
foreach finger $fingers {lappend shares [share_level $finger 5.0 11.0]}
lassign [extract::share_fit $fingers $shares 1.22 0.75] cx cg
check "share fit C_X" [near $cx 5.0 0.01]
check "share fit C_g" [near $cg 11.0 0.01]
check "share fit takes the order of its points" \
    [near [lindex [extract::share_fit [lreverse $fingers] [lreverse $shares] 1.22 0.75] 0] 5.0 0.01]
check "share level outside vx to vpre fails" [fails {extract::share_fit {0.1 43} {1.3 1.1} 1.22 0.75}]
check "one share level fails" [fails {extract::share_fit {0.1} {1.0} 1.22 0.75}]
check "replica load from its share level" \
    [near [extract::plate_load [share_level 20.0 5.0 11.0] 1.22 0.75 5.0 11.0] 20.0 0.01]

# ------------------------------------------------------------
# Gain fit
# ------------------------------------------------------------
set outputs {}
foreach share $shares {
    lappend outputs [expr {$share - 0.02 + 6.0 * (1.08 - $share)}]
}
lassign [extract::gain_fit $shares $outputs 1.08] gain offset
check "gain fit G" [near $gain 6.0 0.01]
check "gain fit offset sign" [near $offset -0.02 0.0005]
set inverted {}
foreach share $shares {
    lappend inverted [expr {$share - 6.0 * (1.08 - $share)}]
}
check "inverting stage fails" [fails {extract::gain_fit $shares $inverted 1.08}]

# ------------------------------------------------------------
# Time constants and settling
# ------------------------------------------------------------
set rows [step_rows 100e-9 1.22 1.01 40e-9]
check "falling step time constant" [near [extract::time_constant $rows 1 100e-9 800e-9] 40e-9 1e-9]
set rows [step_rows 100e-9 1.01 1.45 90e-9]
check "rising step time constant" [near [extract::time_constant $rows 1 100e-9 800e-9] 90e-9 1e-9]
set rows [step_rows 100e-9 1.0 1.0 40e-9]
check "flat node fails" [fails {extract::time_constant $rows 1 100e-9 800e-9}]

set rows {}
foreach row [step_rows 100e-9 0.0 1.2 100e-9 40000] other [step_rows 100e-9 0.0 0.8 300e-9 40000] {
    lappend rows [list {*}$row [lindex $other 1]]
}
# 1 % band: 100 ns + tau ln 100, within a sample
check "settling time" [near [extract::settle_time $rows 1 0.01] [expr {100e-9 + 100e-9 * log(100)}] 1e-9]
check "latest settling, slow node last" \
    [near [extract::latest_settle $rows {1 2} 0.01] [expr {100e-9 + 300e-9 * log(100)}] 1e-9]
check "latest settling, slow node first" \
    [near [extract::latest_settle $rows {2 1} 0.01] [expr {100e-9 + 300e-9 * log(100)}] 1e-9]

# ------------------------------------------------------------
# Comparator
# ------------------------------------------------------------
set rows [comparator_rows 1.25e-3 {0.6e-9 0.9e-9 0.7e-9 0.8e-9}]
check "comparator offset" [near [extract::comparator_offset $rows 40] 1.25e-3 0.26e-3]
check "comparator delay, longest in the middle" [near [extract::comparator_delay $rows 40] 0.9e-9 0.02e-9]
set rows [comparator_rows -2.25e-3 {0.9e-9 0.6e-9 0.7e-9 0.8e-9}]
check "negative comparator offset" [near [extract::comparator_offset $rows 40] -2.25e-3 0.26e-3]
check "comparator delay, longest first" [near [extract::comparator_delay $rows 40] 0.9e-9 0.02e-9]
set rows [comparator_rows 1.0 {0.6e-9 0.9e-9}]
check "bit that never changes fails" [fails {extract::comparator_offset $rows 40}]

# a comparator of the opposite sense: the bit rises with the line
set swapped {}
foreach row [comparator_rows 1.25e-3 {0.6e-9 0.9e-9}] {
    lset row 4 [expr {1.8 - [lindex $row 4]}]
    lappend swapped $row
}
check "swapped comparator sense fails" [fails {extract::comparator_offset $swapped 40}]

finish $work ""
