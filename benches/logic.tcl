#!/usr/bin/env tclsh
# ------------------------------------------------------------
# logic.tcl   Compiles and runs one Icarus bench of the controller
# ------------------------------------------------------------
#
# Usage: tclsh benches/logic.tcl BENCH ?+PLUSARG ...?
#
# Run from the project's root. The bench is compiled into $SIGNOFF_DIR,
# or build/logic when run by hand, and the plusargs go to vvp.

set figures {
    logic_bench {failures}
    logic_reset {unknown_outputs}
    array_tb    {pixel_errors code}
}
set sources {rtl/column_ctrl.sv model/column_model.sv}

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# ------------------------------------------------------------
# Arguments
# ------------------------------------------------------------
if {[llength $argv] < 1} {
    fail "usage: tclsh benches/logic.tcl BENCH ?+PLUSARG ...?"
}
set bench    [lindex $argv 0]
set plusargs [lrange $argv 1 end]
if {![dict exists $figures $bench]} {
    fail "unknown bench $bench, expected one of [dict keys $figures]"
}
foreach path [concat benches/$bench.sv $sources] {
    if {![file readable $path]} {
        fail "no $path (run from the project's root)"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/logic
}
file mkdir $folder
set program [file join $folder $bench.vvp]
set log     [file join $folder $bench.log]

# ------------------------------------------------------------
# Compile
# ------------------------------------------------------------
file delete -force $program
if {[catch {exec iverilog -g2012 -Wall -I benches -s $bench -o $program \
                benches/$bench.sv {*}$sources 2>@1} output]} {
    puts $output
    fail "$bench did not compile"
}
if {$output ne ""} {
    puts $output
}

# ------------------------------------------------------------
# Run
# ------------------------------------------------------------
# vvp exits non-zero on $fatal; a run that ends without its figure
# lines counts as a crash as well.
set status [catch {exec vvp -n $program {*}$plusargs 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
puts $output
if {$status} {
    fail "$bench stopped with an error, see $log"
}

foreach figure [dict get $figures $bench] {
    if {![regexp -line "^$figure = -?\[0-9\]+(\\.\[0-9\]*)?\$" $output]} {
        fail "$bench printed no $figure line, see $log"
    }
}
