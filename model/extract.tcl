# ------------------------------------------------------------
# extract.tcl   Column model parameters from block runs
# ------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]

namespace eval extract {}

# ------------------------------------------------------------
# Readers
# ------------------------------------------------------------
# Measures from an ngspice log, "name = value" with the last one kept
proc extract::read_measures {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {![llength $matches]} {
            error "$path: no measure $name"
        }
        set value [lindex $matches end]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: measure $name is '$value', not a finite number"
        }
        dict set found $name $value
    }
    return $found
}

# Least-squares line, returns {slope intercept}
proc extract::fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, given [llength $xs] and [llength $ys]"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {abs($spread) < 1e-18 * max(1.0, $sxx)} {
        error "the points of a line fit share one abscissa"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# ------------------------------------------------------------
# Pixel
# ------------------------------------------------------------
# V_share = V_x + (V_pre - V_x) C_P / (C_P + C_X) with C_P = C_f + C_g.
# With y = (V_pre - V_x) / (V_share - V_x) - 1 this is C_f y = C_X - C_g y,
# a line in y. Returns {cx_ff cg_ff}.
proc extract::share_fit {fingers_ff shares_v vpre vx} {
    set ys {}
    set zs {}
    foreach finger $fingers_ff share $shares_v {
        set ratio [expr {($share - $vx) / ($vpre - $vx)}]
        if {$ratio <= 0.0 || $ratio >= 1.0} {
            error "share level $share V lies outside vx $vx V to vpre $vpre V"
        }
        set y [expr {1.0 / $ratio - 1.0}]
        lappend ys $y
        lappend zs [expr {$finger * $y}]
    }
    lassign [fit_line $ys $zs] slope intercept
    set cx $intercept
    set cg [expr {-$slope}]
    if {$cx <= 0.0} {
        error "share fit gives C_X = $cx fF"
    }
    return [list $cx $cg]
}

# The finger capacitance that gives a share level, for the replica's load
proc extract::plate_load {share vpre vx cx cg} {
    set ratio [expr {($share - $vx) / ($vpre - $vx)}]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "share level $share V lies outside vx $vx V to vpre $vpre V"
    }
    return [expr {$cx * $ratio / (1.0 - $ratio) - $cg}]
}

# O = V_share + V_os + G (V_r - V_share), a line of O - V_share in
# V_r - V_share. Returns {gain os_v}.
proc extract::gain_fit {shares_v outputs_v vr} {
    set xs {}
    set ys {}
    foreach share $shares_v output $outputs_v {
        lappend xs [expr {$vr - $share}]
        lappend ys [expr {$output - $share}]
    }
    lassign [fit_line $xs $ys] gain offset
    if {$gain <= 0.0} {
        error "gain fit gives G = $gain"
    }
    return [list $gain $offset]
}

# Time from a phase edge until a node has covered 1 - 1/e of its step
# to the end of the phase
proc extract::time_constant {rows column start end} {
    set from [waveform::value_at $rows $column $start]
    set to [waveform::value_at $rows $column $end]
    set step [expr {$to - $from}]
    if {abs($step) < 1e-3} {
        error "column $column moves [expr {1000.0 * $step}] mV from $start to $end s, too little for a time constant"
    }
    set level [expr {$from + (1.0 - exp(-1.0)) * $step}]
    set inside {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $start && $time <= $end} {lappend inside $row}
    }
    set times [waveform::crossings $inside $column $level [expr {$step > 0 ? "rise" : "fall"}]]
    if {![llength $times]} {
        error "column $column never reaches 63 % of its step between $start and $end s"
    }
    return [expr {[lindex $times 0] - $start}]
}

# Last time at which a node lies outside a band about its final level
proc extract::settle_time {rows column fraction} {
    set final [lindex $rows end $column]
    set band [expr {abs($final) * $fraction}]
    if {$band <= 0.0} {
        error "column $column ends at zero, so it has no settling band"
    }
    set last [lindex $rows 0 0]
    foreach row $rows {
        if {abs([lindex $row $column] - $final) > $band} {
            set last [lindex $row 0]
        }
    }
    return $last
}

# Latest settling of several nodes
proc extract::latest_settle {rows columns fraction} {
    set latest -Inf
    foreach column $columns {
        set time [settle_time $rows $column $fraction]
        if {$time > $latest} {set latest $time}
    }
    return $latest
}

# ------------------------------------------------------------
# Comparator
# ------------------------------------------------------------
# Rows hold time, column line, threshold, strobe and bit. Each decision
# is the bit halfway to the next strobe; the overdrive is the line
# against the threshold at the strobe. Returns a list of {time overdrive bit}.
proc extract::decisions {rows} {
    set strobe_half [waveform::midlevel $rows 3]
    set bit_half [waveform::midlevel $rows 4]
    set strobes [waveform::crossings $rows 3 $strobe_half rise]
    if {[llength $strobes] < 3} {
        error "the strobe rises [llength $strobes] times, too few for decisions"
    }
    set result {}
    foreach time [lrange $strobes 0 end-1] next [lrange $strobes 1 end] {
        set overdrive [expr {[waveform::value_at $rows 1 $time] - [waveform::value_at $rows 2 $time]}]
        set bit [expr {[waveform::value_at $rows 4 [expr {($time + $next) / 2.0}]] > $bit_half}]
        lappend result [list $time $overdrive $bit]
    }
    return $result
}

# Line level above the threshold at which the bit turns from 1 to 0, over
# a rising staircase of the given number of strobes
proc extract::comparator_offset {rows stairs} {
    set steps [lrange [decisions $rows] 0 [expr {$stairs - 1}]]
    if {[llength $steps] < $stairs} {
        error "the staircase needs $stairs decisions, found [llength $steps]"
    }
    set flips {}
    foreach previous [lrange $steps 0 end-1] step [lrange $steps 1 end] {
        if {[lindex $previous 2] != [lindex $step 2]} {
            lappend flips [list $previous $step]
        }
    }
    if {[llength $flips] != 1} {
        error "the bit changes [llength $flips] times on the staircase, not once"
    }
    lassign [lindex $flips 0] below above
    if {[lindex $below 2] != 1 || [lindex $above 2] != 0} {
        error "the bit rises as the line rises above the threshold, so its sense is swapped"
    }
    return [expr {([lindex $below 1] + [lindex $above 1]) / 2.0}]
}

# Longest strobe-to-bit delay over the decisions after the staircase
# that change the bit
proc extract::comparator_delay {rows stairs} {
    set bit_half [waveform::midlevel $rows 4]
    set strobe_half [waveform::midlevel $rows 3]
    set strobes [waveform::crossings $rows 3 $strobe_half rise]
    set edges [concat [waveform::crossings $rows 4 $bit_half rise] [waveform::crossings $rows 4 $bit_half fall]]
    set longest -Inf
    foreach time [lrange $strobes $stairs end] next [concat [lrange $strobes [expr {$stairs + 1}] end] Inf] {
        foreach edge $edges {
            if {$edge > $time && $edge < $next} {
                set delay [expr {$edge - $time}]
                if {$delay > $longest} {set longest $delay}
            }
        }
    }
    if {$longest == -Inf} {
        error "no bit change follows a strobe after the staircase"
    }
    return $longest
}
