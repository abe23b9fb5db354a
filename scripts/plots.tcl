#!/usr/bin/env tclsh
# ------------------------------------------------------------
# plots.tcl   Datasheet plots from a sign-off run's output
# ------------------------------------------------------------
#
# Usage: tclsh scripts/plots.tcl RUN OUT
#
# RUN is a sign-off run folder of madcap.toml (build/signoff/madcap),
# OUT the folder for the PNG files (doc). gnuplot draws them.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: plots.tcl RUN OUT"
}
lassign $argv run out
set spec [file join $run spec]
set work [file join $root build plots]
file mkdir $work $out
if {[catch {exec gnuplot --version} message]} {
    fail "no gnuplot: $message"
}

set corners {typical slow_cold fast_hot}
set colours {typical "#1f5fa8" slow_cold "#2a8c3c" fast_hot "#c0392b"}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

set terminal "set terminal pngcairo size 720,420 font 'sans,10'"

# ------------------------------------------------------------
# Column line levels, three corners
# ------------------------------------------------------------
set lines {}
foreach corner $corners {
    set path [file join $spec swing $corner swing.dat]
    if {[catch {waveform::read_table $path 3} rows]} {fail $rows}
    set data {}
    foreach row $rows {
        lassign $row time level strobe
        lappend data [list [expr {$time * 1e6}] $level]
    }
    write_data [file join $work levels_$corner.dat] $data
    set points {}
    foreach time [waveform::crossings $rows 2 [waveform::midlevel $rows 2] rise] {
        lappend points [list [expr {$time * 1e6}] [waveform::value_at $rows 1 $time]]
    }
    write_data [file join $work decisions_$corner.dat] $points
    set colour [dict get $colours $corner]
    lappend lines "'[file join $work levels_$corner.dat]' using 1:2 with lines lw 1.5 lc rgb '$colour' title '[string map {_ " "} $corner]'"
    lappend lines "'[file join $work decisions_$corner.dat]' using 1:2 with points pt 7 ps 0.8 lc rgb '$colour' notitle"
}
gnuplot "$terminal
set output '[file join $out column_levels.png]'
set xlabel 'time (us)'
set ylabel 'column line (V)'
set xrange \[4:14\]
set key bottom right
set grid
set title 'Ridge, valley, ridge, valley and replica rows (dots at the strobe), extracted pixel and comparator'
plot [join $lines ", \\\n     "]"

# ------------------------------------------------------------
# Trim search and pattern read at typical
# ------------------------------------------------------------
set path [file join $spec column typical column.dat]
if {[catch {waveform::read_table $path 5} rows]} {fail $rows}
set data {}
foreach row $rows {
    lassign $row time level threshold strobe bit
    lappend data [list [expr {$time * 1e6}] $level $threshold]
}
write_data [file join $work column.dat] $data
set half [expr {[waveform::midlevel $rows 3]}]
set strobes {}
foreach time [waveform::crossings $rows 3 $half rise] {
    lappend strobes [list [expr {$time * 1e6}] [waveform::value_at $rows 1 $time] [waveform::value_at $rows 2 $time]]
}
write_data [file join $work strobes.dat] $strobes
gnuplot "$terminal
set output '[file join $out trim_search.png]'
set xlabel 'time (us)'
set ylabel 'level (V)'
set key bottom right
set grid
set title 'Trim against the replica, then the 16-pixel pattern in two frames, typical'
plot '[file join $work column.dat]' using 1:2 with lines lw 1 lc rgb '#9bb7d4' title 'column line', \\
     '[file join $work column.dat]' using 1:3 with lines lw 1.5 lc rgb '#c0392b' title 'DAC threshold', \\
     '[file join $work strobes.dat]' using 1:2 with points pt 7 ps 0.6 lc rgb '#1f5fa8' title 'line at each strobe'"

# ------------------------------------------------------------
# Trim margin over the mismatch samples
# ------------------------------------------------------------
set path [file join $spec values.csv]
if {![file readable $path]} {fail "no $path"}
set channel [open $path r]
set text [read $channel]
close $channel
set found 0
set plots {}
set offset 0
foreach corner $corners {
    set data {}
    foreach line [split $text "\n"] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne "trim_margin"} continue
        if {![regexp "^$corner sample (\\d+)$" [lindex $fields 1] -> sample]} continue
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {fail "$path: trim_margin '$value' at $corner sample $sample"}
        lappend data [list [expr {$sample + $offset}] $value]
        incr found
    }
    if {![llength $data]} {fail "$path holds no trim_margin sample at $corner"}
    write_data [file join $work margin_$corner.dat] $data
    lappend plots "'[file join $work margin_$corner.dat]' using 1:2 with impulses lw 4 lc rgb '[dict get $colours $corner]' title '[string map {_ " "} $corner]'"
    incr offset 22
}
gnuplot "$terminal
set output '[file join $out trim_margin.png]'
set xlabel 'mismatch sample (20 a corner)'
set ylabel 'trim margin (mV)'
set yrange \[0:*\]
set xrange \[0:66\]
set xtics ('typical' 10.5, 'slow cold' 32.5, 'fast hot' 54.5)
set key off
set grid ytics
set arrow from 0,100 to 66,100 nohead lw 1.5 dt 2 lc rgb 'black'
set label 'limit' at 20.3,110
set title 'Trim margin of each mismatch sample, extracted pixel and comparator'
plot [join $plots ", \\\n     "]"

puts "plots: [file join $out column_levels.png], trim_search.png and trim_margin.png from $run ($found margin samples)"
