# ============================================================================
# measure.test  known-answer tests of the bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]
source [file join $here signals.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
test read-missing {a missing data file is an error} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a field that is not a number is an error} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a missing field is an error} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test read-header-only {a file without samples is an error} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*fewer than two samples*}

test read-no-header {a file without vector names is an error} -body {
    measure::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*not vector names*}

test column-missing {asking for a column the file lacks is an error} -body {
    set path [makeFile {} two_columns.dat]
    signals::write $path {time v(clk)} {0 1e-9 2e-9} {0 0.6 1.2}
    measure::column [measure::read_table $path] 2
} -returnCodes error -match glob -result {*column 2 is missing*}

test column-order {columns come back in file order} -body {
    set path [makeFile {} three_columns.dat]
    signals::write $path {time a b} {0 1} {5 6} {7 8}
    measure::column [measure::read_table $path] 2
} -result {7.0000000000e+00 8.0000000000e+00}

# ----------------------------------------------------------------------------
# Clock figures
# ----------------------------------------------------------------------------
test crossings-direction {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-bad-direction {an unknown direction is an error} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*neither rise nor fall*}

test frequency-known {a 2.5 MHz ring reads 2.5 MHz} -body {
    lassign [signals::clock 10e-6 3e-9 2.5e6] times
    near [measure::frequency $times [signals::ring $times 2.5e6 0.2 0]] 2.5e6 2.5
} -result 1

test frequency-last-periods {a ring that slows from 3 to 2 MHz at 4 us reads 2 MHz} -body {
    lassign [signals::clock 12e-6 1e-9 2e6] times
    set ring [lmap time $times {expr {$time < 4e-6 ? 0.2 * sin(2 * acos(-1) * 3e6 * $time)
        : 0.2 * sin(2 * acos(-1) * 2e6 * ($time - 4e-6))}}]
    near [measure::frequency $times $ring] 2e6 2.0
} -result 1

test frequency-too-few-periods {fewer than ten whole periods is an error} -body {
    lassign [signals::clock 3e-6 1e-9 2.5e6] times
    measure::frequency $times [signals::ring $times 2.5e6 0.2 0]
} -returnCodes error -match glob -result {*10 needed*}

test duty-known {a 30 percent duty reads 30, not its complement} -body {
    lassign [signals::clock 10e-6 1e-9 2.5e6 duty 0.3] times clock
    near [measure::duty $times $clock 1.2] 30.0 0.1
} -result 1

test duty-complement {a 70 percent duty reads 70} -body {
    lassign [signals::clock 10e-6 1e-9 2.5e6 duty 0.7] times clock
    near [measure::duty $times $clock 1.2] 70.0 0.1
} -result 1

test swing-known {a clock from 0.1 to 1.1 V on 1.2 V swings 83.3 percent} -body {
    lassign [signals::clock 10e-6 1e-9 2.5e6 low 0.1 high 1.1] times clock
    near [measure::swing $times $clock 1.2] 83.333 0.01
} -result 1

# ----------------------------------------------------------------------------
# Ring amplitude condition
# ----------------------------------------------------------------------------
test oscillating-steady {a steady ring oscillates} -body {
    lassign [signals::clock 12e-6 2e-9 2.56e6] times clock
    measure::oscillating $times $clock 1.2 [signals::ring $times 2.56e6 0.2 0]
} -result 1

test oscillating-decaying {a ring decaying with a 6 us time constant does not oscillate} -body {
    lassign [signals::clock 12e-6 2e-9 2.56e6] times clock
    measure::oscillating $times $clock 1.2 [signals::ring $times 2.56e6 0.2 -6e-6]
} -result 0

test oscillating-growing {a ring still growing by e every 2 us has not settled} -body {
    lassign [signals::clock 12e-6 2e-9 2.56e6] times clock
    measure::oscillating $times $clock 1.2 [signals::ring $times 2.56e6 1e-4 2e-6]
} -result 0

test oscillating-stalled-clock {a ring with no clock edges does not oscillate} -body {
    lassign [signals::clock 12e-6 2e-9 2.56e6 start 20e-6] times clock
    measure::oscillating $times $clock 1.2 [signals::ring $times 2.56e6 0.2 0]
} -result 0

# ----------------------------------------------------------------------------
# Start-up arrival
# ----------------------------------------------------------------------------
test arrival-known {a clock that starts 4 us after the event arrives at 4 us} -body {
    lassign [signals::clock 35e-6 2e-9 2.56e6 start 5e-6] times clock
    near [measure::arrival $times $clock 1.2 1e-6] 4.0005e-6 2e-9
} -result 1

test arrival-step-and-hold {a clock that steps once and holds never arrives} -body {
    set times {}
    set clock {}
    for {set index 0} {$index <= 35000} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend clock [expr {$index < 3000 ? 0.0 : 1.2}]
    }
    expr {[measure::arrival $times $clock 1.2 1e-6] > 10e-6}
} -result 1

test arrival-small-swing {a clock that misses 10 and 90 percent never arrives} -body {
    lassign [signals::clock 35e-6 2e-9 2.56e6 low 0.3 high 0.9] times clock
    expr {[measure::arrival $times $clock 1.2 0.0] > 10e-6}
} -result 1

test arrival-off-period {periods 10 percent fast before 8 us do not count} -body {
    lassign [signals::clock 8e-6 2e-9 2.816e6 start 2e-6] early_times early_clock
    lassign [signals::clock 27e-6 2e-9 2.56e6] late_times late_clock
    set times $early_times
    set clock $early_clock
    foreach time [lrange $late_times 1 end] value [lrange $late_clock 1 end] {
        lappend times [expr {8e-6 + $time}]
        lappend clock $value
    }
    near [measure::arrival $times $clock 1.2 0.0] 8.0005e-6 2e-9
} -result 1

test arrival-short-run {a run shorter than 30 us after the event is an error} -body {
    lassign [signals::clock 25e-6 2e-9 2.56e6] times clock
    measure::arrival $times $clock 1.2 0.0
} -returnCodes error -match glob -result {*30.0 us needed*}

test arrival-own-run {a shorter run may be judged against its own bound} -body {
    lassign [signals::clock 25e-6 2e-9 2.56e6 start 3e-6] times clock
    near [measure::arrival $times $clock 1.2 1e-6 20.0] 2.0005e-6 2e-9
} -result 1

test arrival-own-run-short {a run shorter than its own bound is an error} -body {
    lassign [signals::clock 15e-6 2e-9 2.56e6] times clock
    measure::arrival $times $clock 1.2 0.0 20.0
} -returnCodes error -match glob -result {*20.0 us needed*}

# ----------------------------------------------------------------------------
# Stops and wakes
# ----------------------------------------------------------------------------

# Square wave from 0 to 1.2 V that starts low and toggles at each time, with
# 1 ns edges, sampled every 2 ns.
proc square {toggles stop} {
    set times {}
    set values {}
    set steps [expr {int(round($stop / 2e-9))}]
    set index 0
    set level 0.0
    set next [lindex $toggles 0]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 2e-9}]
        while {$next ne "" && $time >= $next + 1e-9} {
            set level [expr {1.2 - $level}]
            incr index
            set next [lindex $toggles $index]
        }
        set value $level
        if {$next ne "" && $time > $next} {
            set share [expr {($time - $next) / 1e-9}]
            set value [expr {$level + (1.2 - 2 * $level) * $share}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Toggle times of count periods of 400 ns from start, with the phases of
# the given indices (0 for the first high phase) shortened to 40 ns.
proc toggles {start count {short {}}} {
    set result {}
    set time $start
    for {set phase 0} {$phase < 2 * $count} {incr phase} {
        lappend result $time
        set length [expr {$phase in $short ? 40e-9 : 200e-9}]
        set time [expr {$time + $length}]
    }
    return $result
}

test shortest-phase-even {a 50 percent clock gives 50 percent} -body {
    lassign [square [toggles 1e-6 25] 12e-6] times clock
    near [measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20] 50.0 0.5
} -result 1

test shortest-phase-high {a high phase cut to 40 ns of 400 gives 10 percent} -body {
    lassign [square [toggles 1e-6 25 {4}] 12e-6] times clock
    near [measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20] 10.0 0.5
} -result 1

test shortest-phase-low {a low phase cut to 40 ns of 400 gives 10 percent} -body {
    lassign [square [toggles 1e-6 25 {5}] 12e-6] times clock
    near [measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20] 10.0 0.5
} -result 1

test shortest-phase-orders {the shorter of two cut phases counts in either order} -body {
    lassign [square [toggles 1e-6 25 {3 8}] 12e-6] times clock
    set both [measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20]
    lassign [square [toggles 1e-6 25 {8 3}] 12e-6] times clock
    list [near $both 10.0 0.5] [near [measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20] 10.0 0.5]
} -result {1 1}

test shortest-phase-before-first {a short phase before the first event does not count} -body {
    lassign [square [toggles 1e-6 25 {0}] 12e-6] times clock
    near [measure::shortest_phase $times $clock 1.2 1.3e-6 1.3e-6 20] 50.0 0.5
} -result 1

test shortest-phase-no-wake {a clock that stops before 20 periods after the wake gives 0} -body {
    lassign [square [toggles 1e-6 15] 12e-6] times clock
    measure::shortest_phase $times $clock 1.2 0.5e-6 0.5e-6 20
} -result 0.0

test shortest-phase-late-wake {periods before the last wake do not stand in for it} -body {
    lassign [square [toggles 1e-6 25] 12e-6] times clock
    measure::shortest_phase $times $clock 1.2 0.5e-6 5e-6 20
} -result 0.0

test shortest-phase-order-of-events {a last wake before the first event is an error} -body {
    lassign [square [toggles 1e-6 25] 12e-6] times clock
    measure::shortest_phase $times $clock 1.2 2e-6 1e-6 20
} -returnCodes error -match glob -result {*comes before the first event*}

test shortest-phase-no-supply {a supply of zero is an error} -body {
    lassign [square [toggles 1e-6 25] 12e-6] times clock
    measure::shortest_phase $times $clock 0.0 0.5e-6 0.5e-6 20
} -returnCodes error -match glob -result {*not positive*}

test events-gated {an edge counts only in the named state of the other signal} -body {
    lassign [square {1e-6 3e-6 5e-6 7e-6} 9e-6] times en
    lassign [square {4e-6 8e-6} 9e-6] dummy stby
    set rises [measure::events $times $en 1.2 rise $stby 0]
    set gated [measure::events $times $en 1.2 rise $stby 1]
    list [llength $rises] [near [lindex $rises 0] 1.0005e-6 2e-9] [llength $gated] [near [lindex $gated 0] 5.0005e-6 2e-9]
} -result {1 1 1 1}

test events-direction {a falling edge is not a rising one} -body {
    lassign [square {1e-6 3e-6} 5e-6] times en
    set other [lrepeat [llength $times] 0.0]
    list [llength [measure::events $times $en 1.2 fall $other 0]] [near [lindex [measure::events $times $en 1.2 fall $other 0] 0] 3.0005e-6 2e-9]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------
test settling-known {a 1 us exponential settles to 2 percent in 3.91 us} -body {
    set times {}
    set current {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend times $time
        lappend current [expr {$time < 1e-6 ? 0.0 : 2.7e-6 * (1 - exp(-($time - 1e-6) / 1e-6))}]
    }
    near [measure::settling $times $current 1e-6 0.02 1e-6] 3.912e-6 5e-9
} -result 1

test settling-never-started {a current that stays under the floor never settles} -body {
    set times {}
    set current {}
    for {set index 0} {$index <= 20000} {incr index} {
        lappend times [expr {$index * 2e-9}]
        lappend current 1e-9
    }
    near [measure::settling $times $current 1e-6 0.02 1e-6] 39e-6 1e-12
} -result 1

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
test step-known {31 at 2.56 MHz and 32 at 2.54 MHz is a step of +0.781 percent} -body {
    near [measure::step 2.56e6 2.54e6] 0.78125 1e-6
} -result 1

test step-sign {a code faster than its lower neighbour gives a negative step} -body {
    expr {[measure::step 2.54e6 2.5578e6] < 0}
} -result 1

test count-known {2.56 MHz counts 2500 in the window} -body {
    measure::count 2.56e6
} -result 2500

test nearer-both-orders {the nearer of two codes wins in either order} -body {
    list [measure::nearer 27 2508 28 2497 2500] [measure::nearer 28 2497 27 2508 2500]
} -result {28 28}

test nearer-other-order {the nearer of two codes wins when it comes first} -body {
    list [measure::nearer 27 2502 28 2491 2500] [measure::nearer 28 2491 27 2502 2500]
} -result {27 27}

proc law {base step code} {
    expr {$base / (1.0 + $step * $code)}
}

test search-known {the search finds the code nearest 2.56 MHz} -body {
    set codes {}
    foreach base {2.9e6 3.2e6 2.6e6} {
        set found [measure::search [list law $base 0.0093]]
        set best 0
        for {set code 0} {$code < 64} {incr code} {
            if {abs([law $base 0.0093 $code] - 2.56e6) < abs([law $base 0.0093 $best] - 2.56e6)} {
                set best $code
            }
        }
        lappend codes [expr {$found == $best}]
    }
    set codes
} -result {1 1 1}

test search-ends {an out-of-range part ends at code 0 or 63} -body {
    list [measure::search [list law 2.0e6 0.0093]] [measure::search [list law 9.0e6 0.0093]]
} -result {0 63}

test relative-difference-order {the difference is taken of the larger figure in either order} -body {
    list [measure::relative_difference 4.0 5.0] [measure::relative_difference 5.0 4.0]
} -result {20.0 20.0}

test relative-difference-zero {two zero figures cannot be compared} -body {
    measure::relative_difference 0 0
} -returnCodes error -match glob -result {*both figures are zero*}

test deviation-sign {a fast part deviates upward} -body {
    near [measure::deviation 2.5856e6 2.56e6] 1.0 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Small-signal and load figures
# ----------------------------------------------------------------------------
test window-known {the window holds exactly the samples between its ends} -body {
    measure::window {0 1 2 3 4} 0.5 3 {10 11 12 13 14}
} -result {{1 2 3} {11 12 13}}

test time-average-known {a ramp from 0 to 2 averages 1} -body {
    measure::time_average {0 1 2} {0 1 2}
} -result 1.0

test time-average-empty {an empty window cannot be averaged} -body {
    measure::time_average {} {}
} -returnCodes error -match glob -result {*fewer than two samples*}

test slope-known {a sweep from -1 to +1 mV that moves 6.6 mV has a slope of 3.3} -body {
    near [measure::slope {-1e-3 1e-3} {-3.3e-3 3.3e-3}] 3.3 1e-9
} -result 1

test slope-sign {an inverting sweep has a negative slope} -body {
    expr {[measure::slope {-1e-3 1e-3} {3.3e-3 -3.3e-3}] < 0}
} -result 1

test slope-flat {a sweep that does not move its input is an error} -body {
    measure::slope {1e-3 1e-3} {0 1}
} -returnCodes error -match glob -result {*does not move*}

# A sine of 60 mV about 1.065 V at 2.56 MHz into a load.
proc drive {} {
    set times {}
    for {set index 0} {$index <= 20000} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    set volts [lmap value [signals::ring $times 2.56e6 0.06 0] {expr {1.065 + $value}}]
    return [list $times $volts]
}

test conductance-resistor {80 MOhm reads 12.5 nS, so G R_L is 0.1% of 80 kOhm} -body {
    lassign [drive] times volts
    set currents [lmap volt $volts {expr {($volt - 1.065) / 80e6}}]
    near [expr {100 * 80e3 * [measure::conductance $times $volts $currents 18]}] 0.1 1e-4
} -result 1

test conductance-capacitor {a 1 pF capacitor takes no power} -body {
    lassign [drive] times volts
    set currents [lmap time $times {expr {1e-12 * 0.06 * 2 * acos(-1) * 2.56e6 * cos(2 * acos(-1) * 2.56e6 * $time)}}]
    expr {abs(100 * 80e3 * [measure::conductance $times $volts $currents 18]) < 0.001}
} -result 1

test conductance-flat {a drive with no swing is an error} -body {
    measure::conductance {0 1e-9 2e-9} {1 1 1} {0 0 0} 18
} -returnCodes error -match glob -result {*0 whole periods*}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
test band-rms-white {1 uV per root hertz over 1 MHz is 1 mV rms} -body {
    set frequencies {}
    set densities {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend frequencies [expr {$index * 1e4}]
        lappend densities 1e-6
    }
    near [measure::band_rms $frequencies $densities 0 1e6] 1e-3 1e-9
} -result 1

test band-rms-empty {a band with no samples is an error} -body {
    measure::band_rms {1e3 1e4} {1e-6 1e-6} 1e6 1e7
} -returnCodes error -match glob -result {*no noise*}

test crossing-slope-sine {a 0.2 V, 2.56 MHz sine crosses zero at 3.217 V/us} -body {
    set times {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    set values [signals::ring $times 2.56e6 0.2 0]
    near [measure::crossing_slope $times $values] 3.217e6 0.01e6
} -result 1

test crossing-slope-flat {a signal that never crosses zero is an error} -body {
    measure::crossing_slope {0 1 2} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*fewer than twice*}

cleanupTests
