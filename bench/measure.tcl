# ============================================================================
# measure.tcl  waveform measurements for the BLURO benches
# ============================================================================
# Every proc raises an error on data it cannot judge, so a missing or garbled
# waveform voids the run instead of giving a figure.

namespace eval measure {
    variable periods_judged 10
    variable arrival_periods 20
    variable arrival_tolerance 0.05
    variable min_run_us 30.0
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path starts with numbers, not vector names"
        }
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path line $row holds '$value', not a number"
            }
            dict lappend table $name $value
        }
    }
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        error "measure: $path holds fewer than two samples"
    }
    return $table
}

# Column by position, so benches need not agree on ngspice's vector names.
proc measure::column {table index} {
    set names [dict keys $table]
    if {$index >= [llength $names]} {
        error "measure: the data has [llength $names] columns, column $index is missing"
    }
    return [dict get $table [lindex $names $index]]
}

# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

# Interpolated times at which the signal crosses level, upward or downward.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: crossing direction '$direction' is neither rise nor fall"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Smallest and largest sample between two times.
proc measure::extremes {times values from to} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time < $from} continue
        if {$time > $to} break
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    if {$low == Inf} {
        error "measure: no sample between $from and $to"
    }
    return [list $low $high]
}

# Rising edges of the last count whole periods, with count + 1 edges.
proc measure::last_edges {edges count} {
    if {[llength $edges] < $count + 1} {
        error "measure: [expr {max([llength $edges] - 1, 0)}] whole periods, $count needed"
    }
    return [lrange $edges end-$count end]
}

proc measure::periods {edges} {
    set result {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend result [expr {$stop - $start}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Clock figures over the settled end of a run
# ----------------------------------------------------------------------------

# The period is taken at the ring's rising zero crossings, which clk
# follows one for one. A clk edge takes a nanosecond and falls between
# solver steps of up to 3 ns, so clk periods scatter by about 0.4 ns, while
# the ring's slow crossing interpolates within 0.02 ns.
proc measure::frequency {times ring} {
    variable periods_judged
    set edges [crossings $times $ring 0.0 rise]
    set last [last_edges $edges $periods_judged]
    return [expr {1.0 / [mean [periods $last]]}]
}

proc measure::duty {times clock supply} {
    variable periods_judged
    set level [expr {$supply / 2.0}]
    set rises [last_edges [crossings $times $clock $level rise] $periods_judged]
    set falls [crossings $times $clock $level fall]
    set high_times {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set fall [lsearch -inline -bisect -real $falls $stop]
        if {$fall eq "" || $fall <= $start} {
            error "measure: no falling edge in the period from $start"
        }
        lappend high_times [expr {$fall - $start}]
    }
    return [expr {100.0 * [mean $high_times] / [mean [periods $rises]]}]
}

proc measure::swing {times clock supply} {
    variable periods_judged
    set edges [crossings $times $clock [expr {$supply / 2.0}] rise]
    set last [last_edges $edges $periods_judged]
    lassign [extremes $times $clock [lindex $last 0] [lindex $last end]] low high
    return [expr {100.0 * ($high - $low) / $supply}]
}

# ----------------------------------------------------------------------------
# Ring amplitude condition
# ----------------------------------------------------------------------------

# A run started from an initial condition counts only when the ring's
# differential amplitude over its last periods is at least 90% of the
# settled value and is not falling. The last period's amplitude stands for
# the settled value; a fall of more than 1% over the window fails.
proc measure::oscillating {times clock supply ring} {
    variable periods_judged
    set edges [crossings $times $clock [expr {$supply / 2.0}] rise]
    if {[llength $edges] < $periods_judged + 1} {
        return 0
    }
    set amplitudes {}
    foreach start [lrange $edges end-$periods_judged end-1] stop [lrange $edges end-[expr {$periods_judged - 1}] end] {
        lassign [extremes $times $ring $start $stop] low high
        lappend amplitudes [expr {$high - $low}]
    }
    set settled [lindex $amplitudes end]
    if {$settled <= 0} {
        return 0
    }
    if {[lindex $amplitudes end] < 0.99 * [lindex $amplitudes 0]} {
        return 0
    }
    foreach amplitude $amplitudes {
        if {$amplitude < 0.9 * $settled} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

# Full swing arrives at the start of the first 20 consecutive clock periods
# that each lie within 5% of the settled period and reach 10% and 90% of the
# supply, and that last to the end of the run. Returns seconds after event,
# or the whole time to the end of the run when that never happens, which is
# a bound the figure then fails.
proc measure::arrival {times clock supply event {run_us ""}} {
    variable periods_judged
    variable arrival_periods
    variable arrival_tolerance
    variable min_run_us

    if {$run_us eq ""} {
        set run_us $min_run_us
    }
    set end_time [lindex $times end]
    if {$end_time - $event < $run_us * 1e-6} {
        error "measure: the run ends [expr {($end_time - $event) * 1e6}] us after the event, $run_us us needed"
    }
    set never [expr {$end_time - $event}]

    set edges [crossings $times $clock [expr {$supply / 2.0}] rise]
    set edges [lmap edge $edges {expr {$edge >= $event ? $edge : [continue]}}]
    if {[llength $edges] < $arrival_periods + 1} {
        return $never
    }
    set settled [mean [periods [lrange $edges end-$periods_judged end]]]
    set low_level [expr {0.1 * $supply}]
    set high_level [expr {0.9 * $supply}]

    # walk back from the end while periods stay good
    set first_good [llength $edges]
    for {set index [expr {[llength $edges] - 2}]} {$index >= 0} {incr index -1} {
        set start [lindex $edges $index]
        set stop [lindex $edges $index+1]
        set period [expr {$stop - $start}]
        lassign [extremes $times $clock $start $stop] low high
        if {abs($period - $settled) > $arrival_tolerance * $settled
                || $low > $low_level || $high < $high_level} {
            break
        }
        set first_good $index
    }

    # the last edge may be followed by an unfinished period, which is not judged
    set good_count [expr {[llength $edges] - 1 - $first_good}]
    if {$good_count < $arrival_periods} {
        return $never
    }
    return [expr {[lindex $edges $first_good] - $event}]
}

# ----------------------------------------------------------------------------
# Stops and wakes
# ----------------------------------------------------------------------------

# Shortest clk phase, high or low, from the first event to the end of the
# first count periods after the last wake, in percent of the mean of the
# last periods_judged of those periods. A clock that gives fewer periods
# after the last wake returns 0, which fails any bound.
proc measure::shortest_phase {times clock supply from last_wake count} {
    variable periods_judged
    if {$supply <= 0} {
        error "measure: supply $supply is not positive"
    }
    if {$last_wake < $from} {
        error "measure: the last wake at $last_wake comes before the first event at $from"
    }
    if {$count < $periods_judged} {
        error "measure: $count periods after the wake, at least $periods_judged needed"
    }
    set level [expr {$supply / 2.0}]
    set rises [crossings $times $clock $level rise]
    set falls [crossings $times $clock $level fall]

    set after_wake [lmap edge $rises {expr {$edge > $last_wake ? $edge : [continue]}}]
    if {[llength $after_wake] < $count + 1} {
        return 0.0
    }
    set window_end [lindex $after_wake $count]
    set settled [mean [periods [lrange $after_wake [expr {$count - $periods_judged}] $count]]]

    set edges [lsort -real [concat $rises $falls]]
    set edges [lmap edge $edges {expr {$edge >= $from && $edge <= $window_end ? $edge : [continue]}}]
    set shortest Inf
    foreach phase [periods $edges] {
        set shortest [expr {min($shortest, $phase)}]
    }
    return [expr {100.0 * $shortest / $settled}]
}

# Times at which values crosses half of supply in direction while other is
# above (high 1) or below (high 0) half of supply.
proc measure::events {times values supply direction other high} {
    set level [expr {$supply / 2.0}]
    set result {}
    foreach edge [crossings $times $values $level $direction] {
        set index [lsearch -bisect -real $times $edge]
        set state [expr {[lindex $other $index] > $level}]
        if {$state == $high} {
            lappend result $edge
        }
    }
    return $result
}

# Time after event from which value stays within tolerance of its final
# value. A final value under floor means the block never started.
proc measure::settling {times values event tolerance floor} {
    set final [lindex $values end]
    set end_time [lindex $times end]
    if {abs($final) < $floor} {
        return [expr {$end_time - $event}]
    }
    set band [expr {$tolerance * abs($final)}]
    set last_out ""
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out eq ""} {
        return 0.0
    }
    set time [lindex $times [expr {min($last_out + 1, [llength $times] - 1)}]]
    return [expr {max($time - $event, 0.0)}]
}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

# Signed step (f(c) - f(c+1)) / f(c) in percent, so a code that runs
# faster than its lower neighbour gives a negative step.
proc measure::step {lower_code_hz upper_code_hz} {
    if {$lower_code_hz <= 0} {
        error "measure: frequency $lower_code_hz Hz is not positive"
    }
    return [expr {100.0 * ($lower_code_hz - $upper_code_hz) / $lower_code_hz}]
}

# Reference count of the trim window, 32 periods of 32.768 kHz.
proc measure::count {frequency_hz} {
    return [expr {int(floor($frequency_hz * 32 / 32768.0))}]
}

# Successive approximation from the top bit down, then the nearer of the
# final code and its neighbour across the target, as the trim logic does.
# measure_command is called with a code and returns its frequency in Hz.
proc measure::search {measure_command {target_count 2500}} {
    set code 0
    set counts [dict create]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set count [count [{*}$measure_command $trial]]
        dict set counts $trial $count
        if {$count > $target_count} {
            set code $trial
        }
    }
    if {![dict exists $counts $code]} {
        dict set counts $code [count [{*}$measure_command $code]]
    }

    if {[dict get $counts $code] > $target_count} {
        set neighbour [expr {$code + 1}]
    } else {
        set neighbour [expr {$code - 1}]
    }
    if {$neighbour < 0 || $neighbour > 63} {
        return $code
    }
    if {![dict exists $counts $neighbour]} {
        dict set counts $neighbour [count [{*}$measure_command $neighbour]]
    }
    return [nearer $code [dict get $counts $code] $neighbour [dict get $counts $neighbour] $target_count]
}

# Of two codes, the one whose count lies nearer the target; the first on a tie.
proc measure::nearer {code count other_code other_count target_count} {
    if {abs($other_count - $target_count) < abs($count - $target_count)} {
        return $other_code
    }
    return $code
}

# Difference of two positive figures as a percentage of the larger one.
proc measure::relative_difference {first second} {
    set larger [expr {max(abs($first), abs($second))}]
    if {$larger == 0} {
        error "measure: both figures are zero"
    }
    return [expr {100.0 * abs($first - $second) / $larger}]
}

# Percent deviation of a frequency from a reference.
proc measure::deviation {frequency_hz reference_hz} {
    return [expr {100.0 * ($frequency_hz - $reference_hz) / $reference_hz}]
}

# ----------------------------------------------------------------------------
# Small-signal and load figures
# ----------------------------------------------------------------------------

# Slope between the first and last points of a two-point or longer sweep.
proc measure::slope {inputs outputs} {
    set run [expr {[lindex $inputs end] - [lindex $inputs 0]}]
    if {$run == 0} {
        error "measure: the sweep does not move its input"
    }
    return [expr {([lindex $outputs end] - [lindex $outputs 0]) / $run}]
}

# Equivalent conductance of a load driven with a sine: G = 2 P / A^2, with
# P the mean of (v - mean v) i over the last count whole periods, so that a
# steady drift of the mean drops out, and A half the peak-to-peak voltage.
# i is the current delivered into the load.
proc measure::conductance {times volts currents count} {
    lassign [extremes $times $volts [lindex $times 0] [lindex $times end]] low high
    set edges [last_edges [crossings $times $volts [expr {($low + $high) / 2.0}] rise] $count]
    set from [lindex $edges 0]
    set to [lindex $edges end]

    lassign [window $times $from $to $volts $currents] window_times window_volts window_currents
    set mean_volt [time_average $window_times $window_volts]
    set power [time_average $window_times [lmap volt $window_volts current $window_currents {
        expr {($volt - $mean_volt) * $current}
    }]]
    lassign [extremes $window_times $window_volts $from $to] low high
    set amplitude [expr {($high - $low) / 2.0}]
    if {$amplitude <= 0} {
        error "measure: the drive has no swing"
    }
    return [expr {2.0 * $power / ($amplitude * $amplitude)}]
}

# The samples from one time to another: their times, then each column.
proc measure::window {times from to args} {
    set first [lsearch -bisect -real $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    set last [lsearch -bisect -real $times $to]
    set result [list [lrange $times $first $last]]
    foreach column $args {
        lappend result [lrange $column $first $last]
    }
    return $result
}

# Trapezoidal time average of sampled values.
proc measure::time_average {times values} {
    if {[llength $times] < 2 || [lindex $times end] <= [lindex $times 0]} {
        error "measure: fewer than two samples to average"
    }
    set integral 0.0
    foreach start [lrange $times 0 end-1] stop [lrange $times 1 end] \
            first [lrange $values 0 end-1] second [lrange $values 1 end] {
        set integral [expr {$integral + 0.5 * ($first + $second) * ($stop - $start)}]
    }
    return [expr {$integral / ([lindex $times end] - [lindex $times 0])}]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# RMS of a noise density (V per root hertz) over a band, trapezoidal in
# the power density between the samples.
proc measure::band_rms {frequencies densities low high} {
    set power 0.0
    set previous ""
    foreach frequency $frequencies density $densities {
        if {$frequency < $low || $frequency > $high} continue
        set density_squared [expr {$density * $density}]
        if {$previous ne ""} {
            lassign $previous previous_frequency previous_squared
            set power [expr {$power + 0.5 * ($density_squared + $previous_squared) * ($frequency - $previous_frequency)}]
        }
        set previous [list $frequency $density_squared]
    }
    if {$power <= 0} {
        error "measure: no noise between $low and $high Hz"
    }
    return [expr {sqrt($power)}]
}

# Mean magnitude of the slope of a signal where it crosses zero, in
# volts per second, from the two samples around each crossing.
proc measure::crossing_slope {times values} {
    set slopes {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous_value < 0) != ($value < 0) && $time > $previous_time} {
            lappend slopes [expr {abs($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $slopes] < 2} {
        error "measure: the signal crosses zero fewer than twice"
    }
    return [mean $slopes]
}
