# ============================================================================
# wake.tcl  wake-up time of clk after en or stby
# ============================================================================
# Every proc raises an error on data it cannot judge, so a missing edge or a
# garbled waveform voids the run instead of giving a figure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval wake {
    variable rises_after 3
}

# Seconds from the one crossing of half the rail by the event signal, in
# the given direction, to the first rising crossing of clk after it. clk
# must stay low over the quiet time before the event, and must rise
# rises_after times more, so that a clock that was never stopped or a
# single glitch after the event gives no figure.
proc wake::delay {times clock event supply direction quiet what} {
    variable rises_after
    if {[llength $clock] != [llength $times] || [llength $event] != [llength $times]} {
        error "wake: $what run: the clk and event columns do not match the time column"
    }
    if {![string is double -strict $supply] || $supply <= 0} {
        error "wake: $what run: supply '$supply' is not a positive number"
    }
    if {![string is double -strict $quiet] || $quiet <= 0} {
        error "wake: $what run: quiet time '$quiet' is not a positive number"
    }
    set level [expr {$supply / 2.0}]

    # event edge
    set other [expr {$direction eq "rise" ? "fall" : "rise"}]
    set edges [measure::crossings $times $event $level $direction]
    set wrong [measure::crossings $times $event $level $other]
    if {[llength $wrong] > 0} {
        error "wake: $what run: the event signal crosses half the rail in the wrong direction ($other) at [lindex $wrong 0] s"
    }
    if {[llength $edges] != 1} {
        error "wake: $what run: [llength $edges] event edges ($direction), one needed"
    }
    set start [lindex $edges 0]
    if {$start - [lindex $times 0] < $quiet} {
        error "wake: $what run: the event at $start s leaves less than $quiet s of stopped clock before it"
    }

    # stopped clock before the event
    set rises [measure::crossings $times $clock $level rise]
    foreach rise $rises {
        if {$rise >= $start - $quiet && $rise < $start} {
            error "wake: $what run: clk rises at $rise s, within $quiet s before the event at $start s"
        }
    }
    foreach time $times value $clock {
        if {$time >= $start} {
            if {$value >= $level} {
                error "wake: $what run: clk is high at the event at $start s"
            }
            break
        }
    }

    # first rise after it, and a running clock
    set later [lmap rise $rises {expr {$rise >= $start ? $rise : [continue]}}]
    if {[llength $later] == 0} {
        error "wake: $what run: no rising clk edge after the event at $start s"
    }
    if {[llength $later] < $rises_after + 1} {
        error "wake: $what run: [llength $later] rising clk edges after the event, [expr {$rises_after + 1}] needed"
    }
    return [expr {[lindex $later 0] - $start}]
}

# The same from a run's data file, with columns time, clk, supply at the
# macro pin, ring and the event signal.
proc wake::from_file {path direction quiet what} {
    set table [measure::read_table $path]
    set times [measure::column $table 0]
    set clock [measure::column $table 1]
    set supply [lindex [measure::column $table 2] end]
    set event [measure::column $table 4]
    delay $times $clock $event $supply $direction $quiet $what
}
