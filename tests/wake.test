# ============================================================================
# wake.test  known-answer tests of the wake-up measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench wake.tcl]
source [file join $here signals.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Command edge of 10 ns from low to high or high to low, whose crossing of
# half the rail lies at the middle of the edge
proc command {times at direction} {
    lassign [expr {$direction eq "rise" ? {0.0 1.2} : {1.2 0.0}}] before after
    lmap time $times {
        if {$time <= $at - 5e-9} {
            set before
        } elseif {$time >= $at + 5e-9} {
            set after
        } else {
            expr {$before + ($after - $before) * ($time - $at + 5e-9) / 10e-9}
        }
    }
}

# A 3 MHz clock from start_s, the command edge at at_s, 1 ns samples to 6 us
proc wake_run {start_s at_s direction} {
    lassign [signals::clock 6e-6 1e-9 3e6 start $start_s] times clock
    list $times $clock [command $times $at_s $direction]
}

# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------
# The clock's 1 ns edge crosses half the rail 0.5 ns after its start.
test delay-known {en at 2 us and clk from 3.5 us read 1.5005 us} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    near [wake::delay $times $clock $event 1.2 rise 1e-6 en] 1.5005e-6 1e-12
} -result 1

test delay-falling-event {stby falling at 4 us and clk from 4.43 us read 0.4305 us} -body {
    lassign [wake_run 4.43e-6 4e-6 fall] times clock event
    near [wake::delay $times $clock $event 1.2 fall 1e-6 stby] 0.4305e-6 1e-12
} -result 1

# With a supply of 0.6 V the level is 0.3 V, which the clk edge crosses
# 0.25 ns after its start and the 10 ns en edge 2.5 ns before its middle.
test delay-half-rail {the crossings are taken at half the supply given} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    near [wake::delay $times $clock $event 0.6 rise 1e-6 en] 1.50275e-6 1e-12
} -result 1

test delay-wrong-direction {a stby edge that rises where it should fall is an error} -body {
    lassign [wake_run 4.43e-6 4e-6 rise] times clock event
    wake::delay $times $clock $event 1.2 fall 1e-6 stby
} -returnCodes error -match glob -result {*crosses half the rail in the wrong direction (rise)*}

test delay-clock-before-event {a clk that rises before the event, in the swapped order, is an error} -body {
    lassign [wake_run 1.5e-6 2e-6 rise] times clock event
    wake::delay $times $clock $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*clk rises at * within 1e-6 s before the event*}

test delay-clock-high {a clk that is high at the event is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    set clock [lmap time $times value $clock {expr {$time > 1.5e-6 && $time < 2.2e-6 ? 1.2 : $value}}]
    wake::delay $times $clock $event 1.2 rise 0.4e-6 en
} -returnCodes error -match glob -result {*clk is high at the event*}

test delay-no-clock {a clk that never rises after the event is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    wake::delay $times [signals::constant $times 0.0] $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*no rising clk edge after the event*}

test delay-one-pulse {a single clk pulse after the event is not a running clock} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    set clock [lmap time $times value $clock {expr {$time < 3.7e-6 ? $value : 0.0}}]
    wake::delay $times $clock $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*1 rising clk edges after the event, 4 needed*}

test delay-no-event {an en that never rises is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    wake::delay $times $clock [signals::constant $times 0.0] 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*0 event edges (rise), one needed*}

test delay-event-returns {an en that falls and rises again is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    set event [lmap time $times value $event {expr {$time > 2.5e-6 && $time < 2.6e-6 ? 0.0 : $value}}]
    wake::delay $times $clock $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*wrong direction (fall)*}

test delay-early-event {an event inside the quiet time from the start is an error} -body {
    lassign [wake_run 3.5e-6 0.5e-6 rise] times clock event
    wake::delay $times $clock $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*less than 1e-6 s of stopped clock*}

test delay-short-column {columns of unequal length are an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    wake::delay $times [lrange $clock 0 end-1] $event 1.2 rise 1e-6 en
} -returnCodes error -match glob -result {*do not match the time column*}

test delay-garbled-supply {a supply that is not a number is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    wake::delay $times $clock $event 1.2V rise 1e-6 en
} -returnCodes error -match glob -result {*supply '1.2V' is not a positive number*}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
test file-known {a run's data file reads 1.5005 us, with the event in column 4} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    set path [makeFile {} wake_known.dat]
    signals::write $path {time v(clk) v(vdd) ring v(en)} $times $clock [signals::constant $times 1.2] \
        [signals::constant $times 0.0] $event
    near [wake::from_file $path rise 1e-6 en] 1.5005e-6 1e-12
} -result 1

test file-missing {a missing data file is an error} -body {
    wake::from_file [file join [temporaryDirectory] no_such_wake.dat] rise 1e-6 en
} -returnCodes error -match glob -result {*no data file*}

test file-garbled {a data file with a field that is not a number is an error} -body {
    wake::from_file [file join $cases garbled.dat] rise 1e-6 en
} -returnCodes error -match glob -result {*not a number*}

test file-no-event-column {a data file without the event column is an error} -body {
    lassign [wake_run 3.5e-6 2e-6 rise] times clock event
    set path [makeFile {} wake_four.dat]
    signals::write $path {time v(clk) v(vdd) ring} $times $clock [signals::constant $times 1.2] \
        [signals::constant $times 0.0]
    wake::from_file $path rise 1e-6 en
} -returnCodes error -match glob -result {*column 4 is missing*}

cleanupTests
