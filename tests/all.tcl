#!/usr/bin/env tclsh
# ------------------------------------------------------------
# all.tcl   Runs every test suite and adds up the counts
# ------------------------------------------------------------
#
# Each argument is one suite's command line. A suite must end with a line
# "N passed, M failed"; a suite that crashes or prints no count fails.

set passed 0
set failed 0
set broken {}

foreach command $argv {
    puts "=== $command"
    set code [catch {exec {*}$command 2>@1} output]
    puts $output
    if {![regexp -line {(\d+) passed, (\d+) failed\s*$} $output -> good bad]} {
        lappend broken $command
        continue
    }
    incr passed $good
    incr failed $bad
    if {$code && $bad == 0} {
        lappend broken $command
    }
}

foreach command $broken {
    puts "suite did not finish: $command"
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
