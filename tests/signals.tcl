# ============================================================================
# signals.tcl  known-answer waveforms for the measurement tests
# ============================================================================

namespace eval signals {}

# Clock with linear edges of edge_s, high share duty, between low and high,
# starting low at start_s, flat at low before it.
proc signals::clock {stop_s step_s frequency_hz args} {
    set options [dict merge {duty 0.5 low 0.0 high 1.2 start 0.0 edge 1e-9} $args]
    dict with options {}
    set period [expr {1.0 / $frequency_hz}]
    set times {}
    set values {}
    set steps [expr {int(round($stop_s / $step_s))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * $step_s}]
        set value $low
        if {$time >= $start} {
            set phase [expr {fmod($time - $start, $period)}]
            set high_time [expr {$duty * $period}]
            if {$phase < $edge} {
                set value [expr {$low + ($high - $low) * $phase / $edge}]
            } elseif {$phase < $high_time} {
                set value $high
            } elseif {$phase < $high_time + $edge} {
                set value [expr {$high - ($high - $low) * ($phase - $high_time) / $edge}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Sine of the clock's frequency whose amplitude follows exp(t / tau);
# tau of 0 holds it constant, a negative tau makes it decay.
proc signals::ring {times frequency_hz amplitude tau_s} {
    set result {}
    foreach time $times {
        set envelope [expr {$tau_s == 0 ? 1.0 : exp($time / $tau_s)}]
        lappend result [expr {$amplitude * $envelope * sin(2 * acos(-1) * $frequency_hz * $time)}]
    }
    return $result
}

# Writes columns in the layout of ngspice's wrdata with wr_singlescale and
# wr_vecnames.
proc signals::write {path names args} {
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    set rows [llength [lindex $args 0]]
    for {set index 0} {$index < $rows} {incr index} {
        set fields {}
        foreach column $args {
            lappend fields [format %.10e [lindex $column $index]]
        }
        puts $handle " [join $fields {  }]"
    }
    close $handle
}

proc signals::constant {times value} {
    return [lmap time $times {set value}]
}
