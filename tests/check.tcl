# ------------------------------------------------------------
# check.tcl   Pass and fail counts shared by the test suites
# ------------------------------------------------------------

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# A scratch folder of one suite's run, removed by finish
proc scratch {suite} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set path [file join $base $suite.[pid]]
    file mkdir $path
    return $path
}

proc finish {work label} {
    global passed failed
    file delete -force $work
    puts "$label$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
