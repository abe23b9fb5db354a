#!/usr/bin/env tclsh
# ------------------------------------------------------------
# run.tcl   Place and route column_ctrl, then time it
# ------------------------------------------------------------

set config     flow/config.mk
set sdc        flow/column_ctrl.sdc
set work       build/flow
set results    $work/results/sky130hd/column_ctrl/base
set logs       $work/logs/sky130hd/column_ctrl/base
set flow_log   $work/flow.log

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root  [expr {[info exists env(PDK_ROOT)]  ? $env(PDK_ROOT)  : "/opt/pdk"}]
set lib_dir   $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rc_dir    $pdk_root/sky130A/libs.tech/openlane

# corner, Liberty, RC rules
set corners [list \
    slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib $rc_dir/rules.openrcx.sky130A.max.calibre \
    fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib $rc_dir/rules.openrcx.sky130A.min.calibre]

proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        puts stderr [join [lrange [split [read_text $log] \n] end-20 end] \n]
    }
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
set env(TMPDIR) /tmp
set env(PDK_ROOT) $pdk_root

# ------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------
file delete -force $work
file mkdir $work

write_text $work/post_cts.tcl {
set ::clock_tree_built 1
source $::env(COLUMN_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
}

if {[catch {exec make -f $flow_home/Makefile DESIGN_CONFIG=$config FLOW_HOME=$flow_home \
                 >& $flow_log} message]} {
    fail "stock flow failed, see $flow_log" $flow_log
}

# ------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------
set route_metrics $logs/5_2_route.json
if {![file exists $route_metrics]} {
    fail "no route metrics in $route_metrics"
}
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read_text $route_metrics] -> violations]} {
    fail "no DRC count in $route_metrics"
}

# ------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------
# Parasitics are extracted before the SDC sets port loads and read
# again after it, because a load set later is timed wrongly until then.
set setup_slacks {}
set hold_slacks  {}
foreach {corner liberty rules} $corners {
    set spef   $work/final_$corner.spef
    set script $work/timing_$corner.tcl
    set log    $work/timing_$corner.log
    write_text $script [string map [list @ODB@ $results/6_final.odb @LIB@ $liberty \
            @RULES@ $rules @SPEF@ $spef @SDC@ $sdc] {
if {[catch {
    read_db @ODB@
    read_liberty @LIB@
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file @RULES@
    write_spef @SPEF@
    set ::clock_tree_built 1
    read_sdc @SDC@
    set_propagated_clock [all_clocks]
    read_spef @SPEF@
    report_checks -path_delay max -format full_clock_expanded
    report_checks -path_delay min -format full_clock_expanded
    if {![check_setup -verbose]} {
        error "check_setup is not clean"
    }
    puts "setup_slack [worst_slack -max]"
    puts "hold_slack [worst_slack -min]"
} message]} {
    puts "timing error: $message"
    exit 1
}
exit 0
}]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >& $log}]} {
        fail "timing at $corner failed, see $log" $log
    }
    set text [read_text $log]
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)$" $text -> slack] || ![string is double -strict $slack]
                || abs($slack) > 1e6} {
            fail "no $check slack at $corner in $log"
        }
        lappend ${check}_slacks $slack
    }
}

# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slacks]]
puts [format "hold_slack_ns = %.3f"  [tcl::mathfunc::min {*}$hold_slacks]]
