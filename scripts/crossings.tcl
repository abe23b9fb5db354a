#!/usr/bin/env tclsh
# ------------------------------------------------------------
# crossings.tcl   Block benches at the corner crossings
# ------------------------------------------------------------

set config      signoff/crossings/crossings.toml
set limit_files {signoff/madcap.toml signoff/madcap.limits.toml}
set corner_file signoff/corners.limits.toml
set out_dir     build/crossings
set table_path  doc/crossings_table.rst
set lanes       2

set blocks {
    pixel          {pixel_read window stability switches}
    column_bias    {bias_start}
    DAC            {dac_dc dac_settle}
    comparator     {comparator}
    "short column" {margin}
}

# nominal sample only
set bench_options {margin {--samples 0}}

# longest first, so the two lanes finish together
set run_order {margin pixel_read comparator window dac_settle bias_start stability switches dac_dc}

# ------------------------------------------------------------
# TOML tables
# ------------------------------------------------------------
# Reads the [[kind]] entries of a flat file: one key = value a line,
# strings, numbers, booleans and one-line arrays. Inline tables are kept
# as their text.
proc read_tables {path kind} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set tables {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [toml_value $value]
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc toml_value {text} {
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]} $text -> items]} {
        set values {}
        foreach item [split $items ,] {
            set item [string trim [string trim $item] \"]
            if {$item ne ""} {
                lappend values $item
            }
        }
        return $values
    }
    regsub {\s*#.*$} $text {} text
    return [string trim $text]
}

proc value_or {table key fallback} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return $fallback
}

# ------------------------------------------------------------
# Limits
# ------------------------------------------------------------
# One record a figure and bound pair, naming every row that holds it.
# A row judged on a statistic over samples, or at a parameter other than
# vdd and temp, has no counterpart in one run and is set aside by name.
proc read_limits {paths benches} {
    set limits [dict create]
    set aside {}
    foreach path $paths {
        foreach row [read_tables $path spec] {
            if {[value_or $row stretch false] eq "true"} {
                continue
            }
            set figure [dict get $row figure]
            if {[lindex [split $figure .] 0] ni $benches} {
                continue
            }
            set settings [regexp -all -inline {[A-Za-z_]+(?=\s*=)} [value_or $row at ""]]
            if {[dict exists $row statistic]
                    || [llength [lsearch -all -inline -not -regexp $settings {^(vdd|temp)$}]]} {
                lappend aside [dict get $row name]
                continue
            }

            set key [list $figure [value_or $row min ""] [value_or $row max ""]]
            if {![dict exists $limits $key]} {
                dict set limits $key [dict create figure $figure \
                    min [value_or $row min ""] max [value_or $row max ""] \
                    unit [value_or $row unit ""] names {} narrowed {} sampled {}]
            }
            dict with limits $key {
                lappend names [dict get $row name]
                if {[dict exists $row corners]} {
                    lappend narrowed [dict get $row name] [dict get $row corners]
                }
                if {[dict exists $row samples]} {
                    lappend sampled [dict get $row name] [dict get $row samples]
                }
            }
        }
    }
    return [list [dict values $limits] $aside]
}

proc limit_text {limit} {
    set unit [dict get $limit unit]
    set min  [dict get $limit min]
    set max  [dict get $limit max]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text "at least $min"
    } else {
        set text "at most $max"
    }
    return [string trim "$text $unit"]
}

# A figure printed more than once reads least..greatest, and both ends
# must hold.
proc judge {value limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    foreach end [split [string map {.. |} $value] |] {
        if {![string is double -strict $end] || [string match -nocase *nan* $end]} {
            return missed
        }
        if {($min ne "" && $end < $min) || ($max ne "" && $end > $max)} {
            return missed
        }
    }
    return met
}

# ------------------------------------------------------------
# Run queue
# ------------------------------------------------------------
proc run_name {bench corner} {
    return ${bench}_$corner
}

proc start_next {} {
    global queue running lanes
    while {$running < $lanes && [llength $queue] > 0} {
        set queue [lassign $queue job]
        launch {*}$job
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::finished 1
    }
}

# CPU time is taken by GNU time, which counts ngspice as a waited-for
# child of signoff.
proc launch {bench corner} {
    global config out_dir bench_options running
    set name [run_name $bench $corner]
    set command [list /usr/bin/time -f "%U %S" -o $out_dir/$name.time \
        signoff sim $config $bench --corner $corner -j 1 --out $out_dir/$name \
        {*}[value_or $bench_options $bench {}]]

    set log  [open $out_dir/$name.log w]
    set pipe [open |[concat $command {2>@1}] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $log $name]
    incr running
    puts "start  $name"
}

proc collect {pipe log name} {
    global out_dir running
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }

    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    close $log

    set channel [open $out_dir/$name.status w]
    puts $channel $status
    close $channel
    incr running -1
    puts "finish $name, exit $status"
    start_next
}

# ------------------------------------------------------------
# Run results
# ------------------------------------------------------------
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A run holds figures only if signoff exited cleanly and printed a
# figure line for it. Anything else is an error with signoff's words.
proc read_run {bench corner} {
    global out_dir
    set name [run_name $bench $corner]
    set run [dict create state error figures {} message "" cpu ""]

    if {[file readable $out_dir/$name.time]} {
        set times [lindex [split [string trim [read_text $out_dir/$name.time]] "\n"] end]
        if {[llength $times] == 2 && [string is double -strict [lindex $times 0]]} {
            dict set run cpu [expr {[lindex $times 0] + [lindex $times 1]}]
        }
    }
    if {![file readable $out_dir/$name.log]} {
        dict set run message "no log of this run"
        return $run
    }
    if {![file readable $out_dir/$name.status]} {
        dict set run message "the run did not finish"
        return $run
    }
    set status [string trim [read_text $out_dir/$name.status]]
    set lines  [split [string trim [read_text $out_dir/$name.log]] "\n"]

    set said ""
    foreach line $lines {
        if {[string first "$bench $corner: " $line] == 0} {
            set said [string range $line [string length "$bench $corner: "] end]
        }
    }
    set pair {[A-Za-z_][A-Za-z0-9_]*=[^,\s]+}
    if {$status == 0 && [regexp "^$pair\(, $pair\)*\$" $said]} {
        foreach item [split $said ,] {
            lassign [split [string trim $item] =] figure value
            dict set run figures $figure $value
        }
        dict set run state ok
        return $run
    }

    if {$said eq ""} {
        set said [lindex $lines end]
    }
    dict set run message "exit $status, $said"
    return $run
}

# ------------------------------------------------------------
# Table
# ------------------------------------------------------------
proc escape {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
}

proc list_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths]\n\n"
    foreach row [linsert $rows 0 $header] {
        set lead "   * -"
        foreach cell $row {
            append text [string trimright "$lead $cell"] "\n"
            set lead "     -"
        }
    }
    return "$text\n"
}

proc title {text rule {over 0}} {
    set line [string repeat $rule [string length $text]]
    if {$over} {
        return "$line\n$text\n$line\n\n"
    }
    return "$text\n$line\n\n"
}

# Folds words to lines of at most 76 characters.
proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc write_table {corners runs limits aside} {
    global config table_path blocks bench_options signoff_corners

    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set run_count [dict size $runs]
    set cpu_total 0.0
    set cpu_known 0
    set errors {}
    dict for {key run} $runs {
        if {[dict get $run cpu] ne ""} {
            set cpu_total [expr {$cpu_total + [dict get $run cpu]}]
            incr cpu_known
        }
        if {[dict get $run state] ne "ok"} {
            lappend errors $key [dict get $run message]
        }
    }

    # crossings
    set corner_rows {}
    foreach corner $corners {
        set res [value_or $corner res nominal]
        set cap [value_or $corner cap nominal]
        set passives [expr {$res eq $cap ? $res : "res $res, cap $cap"}]
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }

    # figures with limits, in block order
    set limit_rows {}
    set judged {}
    set misses 0
    foreach {block benches} $blocks {
        set label $block
        foreach bench $benches {
            foreach limit $limits {
                set figure [dict get $limit figure]
                if {[lindex [split $figure .] 0] ne $bench} {
                    continue
                }
                set short [lindex [split $figure .] 1]
                lappend judged $figure
                set row [list $label "[join [dict get $limit names] {, }] (``$figure``)" [limit_text $limit]]
                set label ""
                foreach name $names {
                    set run [dict get $runs [list $bench $name]]
                    if {[dict get $run state] ne "ok"} {
                        lappend row error
                        incr misses
                    } elseif {![dict exists $run figures $short]} {
                        lappend row "not printed"
                        incr misses
                    } else {
                        set value [dict get $run figures $short]
                        if {[judge $value $limit] eq "met"} {
                            lappend row "$value met"
                        } else {
                            lappend row "$value **missed**"
                            incr misses
                        }
                    }
                }
                lappend limit_rows $row
            }
        }
    }

    # other printed figures
    set other_rows {}
    foreach {block benches} $blocks {
        set label $block
        foreach bench $benches {
            set printed {}
            foreach name $names {
                set run [dict get $runs [list $bench $name]]
                foreach figure [dict keys [dict get $run figures]] {
                    if {$figure ni $printed && "$bench.$figure" ni $judged} {
                        lappend printed $figure
                    }
                }
            }
            foreach figure $printed {
                set row [list $label "``$bench.$figure``"]
                set label ""
                foreach name $names {
                    set run [dict get $runs [list $bench $name]]
                    if {[dict get $run state] ne "ok"} {
                        lappend row error
                    } else {
                        lappend row [value_or [dict get $run figures] $figure "not printed"]
                    }
                }
                lappend other_rows $row
            }
        }
    }

    # CPU time a run
    set time_rows {}
    foreach {block benches} $blocks {
        foreach bench $benches {
            set row [list $bench]
            foreach name $names {
                set cpu [dict get [dict get $runs [list $bench $name]] cpu]
                lappend row [expr {$cpu eq "" ? "not taken" : [format %.0f $cpu]}]
            }
            lappend time_rows $row
        }
    }

    set widths [lrepeat [llength $names] 10]
    set text ".. Generated by scripts/crossings.tcl (make crossings) from the runs of signoff sim $config BENCH --corner CROSSING.\n\n"
    append text [title "Block benches at corner crossings" "=" 1]
    append text [paragraph "The shortest bench of each block of the column is run once at the\
        crossings of the supply range (1.62 to 1.98 V) and temperature range (-40 to 105 C)\
        that the sign-off corners [series $signoff_corners] do not reach. The runs use\
        the schematics with ``signoff sim $config BENCH --corner CROSSING``, outside CI. The\
        margin bench runs its nominal sample only (``[join [dict get $bench_options margin]]``)."]

    append text [title "1. Crossings" "="]
    append text [paragraph "The crossings are given in the following table. Nominal resistors\
        and capacitors are the kit's typical ones."]
    append text [list_table {20 12 12 14 22} \
        {Crossing Process "VDD (V)" "Temperature (C)" "Resistors and capacitors"} $corner_rows]

    set narrowed {}
    set sampled {}
    foreach limit $limits {
        foreach {row where} [dict get $limit narrowed] {
            if {[lsort $where] ne [lsort $signoff_corners]} {
                dict lappend narrowed $where $row
            }
        }
        foreach {row count} [dict get $limit sampled] {
            dict lappend sampled $count $row
        }
    }
    set notes ""
    dict for {where rows} $narrowed {
        append notes " In sign-off, [series $rows] [expr {[llength $rows] > 1 ? "are" : "is"}]\
            held at [series $where] alone."
    }
    dict for {count rows} $sampled {
        append notes " In sign-off, [series $rows] [expr {[llength $rows] > 1 ? "take" : "takes"}]\
            $count mismatch samples."
    }
    if {$notes ne ""} {
        append notes " Here every row is compared at every crossing on the nominal sample."
    }
    if {[llength $aside] > 0} {
        append notes " [series $aside] [expr {[llength $aside] > 1 ? "are" : "is"}] left out,\
            because one run gives neither a statistic over samples nor a bench parameter\
            other than vdd and temp."
    }

    append text [title "2. Figures against limits" "="]
    append text [paragraph "Each figure of these benches that a row of signoff/madcap.toml or\
        signoff/madcap.limits.toml bounds is given in the following table with its\
        limit.$notes A figure printed more than once is given as its least and greatest\
        value, and both must hold. A run that failed is written as an error, and its\
        message is given in the Runs section. Of the [expr {[llength $limit_rows] * [llength $names]}]\
        values, $misses were missed or could not be read."]
    append text [list_table [list 8 16 10 {*}$widths] \
        [list Block "Row (figure)" Limit {*}$names] $limit_rows]

    append text [title "3. Other figures" "="]
    append text [paragraph "The figures that the benches print without a limit are given in\
        the following table."]
    append text [list_table [list 8 20 {*}$widths] [list Block Figure {*}$names] $other_rows]

    set timing "The CPU time of each run, signoff and ngspice together, is given in\
        seconds in the following table. The $run_count runs took [format %.0f $cpu_total] s\
        of CPU time in all"
    if {$cpu_known < $run_count} {
        append timing ", and [expr {$run_count - $cpu_known}] runs were not timed"
    }
    append text [title "4. Runs" "="]
    append text [paragraph "$timing."]
    append text [list_table [list 12 {*}$widths] [list Bench {*}$names] $time_rows]
    if {[llength $errors] == 0} {
        append text [paragraph "Every run finished and printed its figures."]
    } else {
        append text [paragraph "The runs that failed are given in the following table with\
            the message of signoff."]
        set error_rows {}
        foreach {key message} $errors {
            lappend error_rows [list [join $key " at "] [escape $message]]
        }
        append text [list_table {20 80} {Run Message} $error_rows]
    }
    set text "[string trimright $text]\n"

    set channel [open $table_path w]
    puts -nonewline $channel $text
    close $channel
    return [list $misses [llength $errors] $cpu_total]
}

# ------------------------------------------------------------
# Main
# ------------------------------------------------------------
# --no-run writes the table again from the logs of the last runs
set run_benches [expr {[lsearch -exact $argv --no-run] < 0}]
foreach argument $argv {
    if {$argument ne "--no-run"} {
        puts stderr "usage: tclsh scripts/crossings.tcl \[--no-run\]"
        exit 2
    }
}

set corners [read_tables $config corner]
if {[llength $corners] == 0} {
    puts stderr "no corners in $config"
    exit 2
}
set benches {}
foreach {block names} $blocks {
    lappend benches {*}$names
}
lassign [read_limits $limit_files $benches] limits aside
set signoff_corners {}
foreach corner [read_tables $corner_file corner] {
    lappend signoff_corners [dict get $corner name]
}

if {$run_benches} {
    if {![file executable /usr/bin/time]} {
        puts stderr "GNU time (/usr/bin/time) is needed for the CPU times"
        exit 2
    }
    file mkdir $out_dir
    foreach bench $benches {
        foreach corner $corners {
            set name [run_name $bench [dict get $corner name]]
            file delete $out_dir/$name.log $out_dir/$name.status $out_dir/$name.time
        }
    }
    set queue {}
    foreach bench $run_order {
        foreach corner $corners {
            lappend queue [list $bench [dict get $corner name]]
        }
    }
    set running  0
    set finished 0
    set started  [clock seconds]
    start_next
    vwait finished
    puts "all runs done in [expr {[clock seconds] - $started}] s"
}

set runs [dict create]
foreach bench $benches {
    foreach corner $corners {
        set name [dict get $corner name]
        dict set runs [list $bench $name] [read_run $bench $name]
    }
}
lassign [write_table $corners $runs $limits $aside] misses errors cpu_total

puts "wrote $table_path: $misses figures missed or not read, $errors runs failed,\
    [format %.0f $cpu_total] s of CPU"
exit [expr {$errors > 0}]
