# ------------------------------------------------------------
# model.tcl   Column model against the transistor swing
# ------------------------------------------------------------
#
# Usage: tclsh benches/model.tcl, from the project's root, with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set.

set root [pwd]
source [file join $root model extract.tcl]
source [file join $root scripts swing.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
foreach path [list $header $netlist] {
    if {![file readable $path]} {fail "no file $path"}
}

# ------------------------------------------------------------
# Run folder
# ------------------------------------------------------------
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Same settings as the sign-off's own runs; HOME may be empty in CI.
write_file [file join $dir .spiceinit] [join {
    "set num_threads=1"
    "set ng_nomodcheck"
    "set norefvalue"
    "set numdgt=10"
    "set ngbehavior=hsa"
} "\n"]\n

# The column's own subcircuits, with the leaf cells left to the netlist
set column ""
foreach line [split [read_file [file join $root cells column.spice]] "\n"] {
    if {[regexp {^\.include\s+(pixel|column_bias|comparator|dac)\.spice} $line]} {
        continue
    }
    if {[regexp {^\.include\s+(\S+)} $line -> name]} {
        set line ".include [file join $root cells $name]"
    }
    append column $line\n
}
write_file [file join $dir column_cells.spice] $column

# A deck's own includes point at this corner's header and netlist.
proc stage_deck {source target} {
    global dir header netlist
    set text [read_file $source]
    set text [string map [list \
        ".include header.spice" ".include $header" \
        ".include cells.spice" ".include $netlist" \
        ".include column_cells.spice" ".include [file join $dir column_cells.spice]" \
        ".include ../cells/column.spice" ".include $header\n.include $netlist\n.include [file join $dir column_cells.spice]"] $text]
    write_file [file join $dir $target] $text
}

proc run_spice {deck} {
    global dir
    set log [file join $dir [file rootname $deck].log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$deck'" >& $log}]
    set text [read_file $log]
    if {$status} {
        fail "ngspice stopped on $deck, see $log"
    }
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        fail "$deck: $line"
    }
    return $log
}

# ------------------------------------------------------------
# Block runs
# ------------------------------------------------------------
foreach deck {model_pixel model_comparator model_refs model_noise} {
    stage_deck [file join $root benches $deck.sp] $deck.sp
    if {[catch {run_spice $deck.sp} result]} {fail $result}
}

# ------------------------------------------------------------
# Parameters
# ------------------------------------------------------------
set fingers {0.1 15 30 43}
if {[catch {
    set pixel [extract::read_measures [file join $dir model_pixel.log] \
        {vdd_v vpre_v vx_v vr_v plate0_v plate1_v plate2_v plate3_v plate_rep_v
         col0_v col1_v col2_v col3_v col_rep_v}]
    dict with pixel {}
    set shares [list $plate0_v $plate1_v $plate2_v $plate3_v]
    set outputs [list $col0_v $col1_v $col2_v $col3_v]
    lassign [extract::share_fit $fingers $shares $vpre_v $vx_v] cx cg
    set crep [extract::plate_load $plate_rep_v $vpre_v $vx_v $cx $cg]
    lassign [extract::gain_fit $shares $outputs $vr_v] gain os

    # valley pixel: plate, line, pre_b line, share line, amp line
    set rows [waveform::read_table [file join $dir pixel_valley.dat] 6]
    set half [expr {$vdd_v / 2.0}]
    set share_on [waveform::crossings $rows 4 $half rise]
    set share_off [waveform::crossings $rows 4 $half fall]
    set amp_on [waveform::crossings $rows 5 $half rise]
    set amp_off [waveform::crossings $rows 5 $half fall]
    set pre_on [waveform::crossings $rows 3 $half fall]
    set pre_off [waveform::crossings $rows 3 $half rise]
    if {[llength $share_on] < 1 || [llength $amp_off] < 1 || [llength $pre_on] < 2 || [llength $pre_off] < 2} {
        error "the valley pixel's phase lines do not switch as two rows"
    }
    set tau_share [extract::time_constant $rows 1 [lindex $share_on 0] [lindex $share_off 0]]
    set tau_amp [extract::time_constant $rows 2 [lindex $amp_on 0] [lindex $amp_off 0]]
    # the second row's precharge starts from vr
    set tau_pre [extract::time_constant $rows 1 [lindex $pre_on 1] [lindex $pre_off 1]]

    set rows [waveform::read_table [file join $dir comparator.dat] 5]
    set offset [extract::comparator_offset $rows 40]
    set delay [extract::comparator_delay $rows 40]

    set refs [extract::read_measures [file join $dir model_refs.log] \
        {vdd_v dac0_v dac16_v dac32_v dac48_v dac63_v}]
    set rows [waveform::read_table [file join $dir refs.dat] 5]
    set bias [extract::latest_settle $rows {1 2 3 4} 0.01]

    set noise [extract::read_measures [file join $dir model_noise.log] onoise_mv]
} message]} {
    fail $message
}

set params [dict create \
    vdd_v         $vdd_v \
    vpre_v        $vpre_v \
    vx_v          $vx_v \
    vr_v          $vr_v \
    cx_ff         $cx \
    cg_ff         $cg \
    crep_ff       $crep \
    gain          $gain \
    os_v          $os \
    tau_pre_ns    [expr {1e9 * $tau_pre}] \
    tau_share_ns  [expr {1e9 * $tau_share}] \
    tau_amp_ns    [expr {1e9 * $tau_amp}] \
    cmp_offset_v  $offset \
    cmp_delay_ns  [expr {1e9 * $delay}] \
    bias_ns       [expr {1e9 * $bias}]]
foreach code {0 16 32 48 63} {
    set level [dict get $refs dac${code}_v]
    dict set params dac_error${code}_v [expr {$level - $vdd_v * (0.25 + $code / 126.0)}]
}

set text "# column model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl\n"
dict for {name value} $params {
    append text [format "%-14s %.6g\n" $name $value]
}
write_file [file join $dir model.params] $text

# ------------------------------------------------------------
# Model read of the pattern
# ------------------------------------------------------------
set vvp [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root benches] -o $vvp \
        [file join $root model column_model.sv] \
        [file join $root rtl column_ctrl.sv] \
        [file join $root benches model_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +params=[file join $dir model.params] 2>@1} output]} {
    fail "vvp: $output"
}
write_file [file join $dir model_tb.log] $output
if {[catch {
    set figures {}
    foreach name {pixel0_v pixel1_v pixel2_v pixel3_v replica_v trim_code bit_errors} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "the model run prints no $name"
        }
        dict set figures $name $value
    }
} message]} {
    fail $message
}
dict with figures {}
set model_ridge [expr {max($pixel0_v, $pixel2_v)}]
set model_valley [expr {min($pixel1_v, $pixel3_v)}]
set model_swing [expr {1000.0 * ($model_valley - $model_ridge)}]
set model_replica_mid [expr {1000.0 * ($replica_v - ($model_ridge + $model_valley) / 2.0)}]

# ------------------------------------------------------------
# Transistor read of the same pattern, in two frames
# ------------------------------------------------------------
# The swing deck reads pixels 0 to 3 once more in its second frame, and
# the model is held to the worse of the two frames.
stage_deck [file join $root benches swing.sp] swing.sp
if {[catch {run_spice swing.sp} result]} {fail $result}
set errors {}
foreach frame {1 2} pattern {rvrvxxxxxxxxxxxxxxxx xxxxxxxxxxxxxxxxrvrv} {
    if {[catch {swing::measure [file join $dir swing.dat] $pattern} swing]} {
        fail "swing: $swing"
    }
    set transistor_swing($frame) [dict get $swing ridge_valley_mv]
    if {$transistor_swing($frame) <= 0.0} {
        fail "the transistor valley does not read above the ridge in frame $frame"
    }
    lappend errors [expr {100.0 * abs($model_swing - $transistor_swing($frame)) / $transistor_swing($frame)}]
}
set error [tcl::mathfunc::max {*}$errors]

# ------------------------------------------------------------
# Read noise, estimate
# ------------------------------------------------------------
# Gain-mode noise at the line from .noise, and the charge sampled on P
# and X at the ends of precharge and share, taken as 2 kT / (C_P + C_X)
# at P for a valley and multiplied by G. The comparator is left out.
set kelvin [expr {(([info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne "") ? $env(SIGNOFF_TEMP) : 27) + 273.15}]
set sampled [expr {$gain * sqrt(2.0 * 1.380649e-23 * $kelvin / (($cx + $cg + 0.1) * 1e-15))}]
set read_noise [expr {sqrt(pow([dict get $noise onoise_mv], 2) + pow(1000.0 * $sampled, 2))}]

# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------
puts [format "swing_error_pct = %.3f" $error]
puts [format "model_swing_mv = %.2f" $model_swing]
puts [format "transistor_swing_mv = %.2f" $transistor_swing(1)]
puts [format "transistor_swing_2_mv = %.2f" $transistor_swing(2)]
puts [format "model_replica_mid_mv = %.2f" $model_replica_mid]
puts [format "model_trim_code = %d" $trim_code]
puts [format "model_bit_errors = %d" $bit_errors]
puts [format "gain = %.4f" $gain]
puts [format "os_mv = %.2f" [expr {1000.0 * $os}]]
puts [format "cx_ff = %.3f" $cx]
puts [format "cg_ff = %.3f" $cg]
puts [format "crep_ff = %.3f" $crep]
puts [format "tau_share_ns = %.2f" [expr {1e9 * $tau_share}]]
puts [format "tau_amp_ns = %.2f" [expr {1e9 * $tau_amp}]]
puts [format "cmp_offset_mv = %.3f" [expr {1000.0 * $offset}]]
puts [format "cmp_delay_ns = %.3f" [expr {1e9 * $delay}]]
puts [format "bias_ns = %.0f" [expr {1e9 * $bias}]]
puts [format "gain_noise_mv = %.3f" [dict get $noise onoise_mv]]
puts [format "read_noise_mv = %.3f" $read_noise]
if {$bit_errors != 0} {
    fail "the model reads $bit_errors bits of the pattern wrong"
}
