# ============================================================================
# fsm.test  known-answer tests of the trim FSM bench's expectations
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench fsm.tcl]

set nominal_half $fsm::ref_half_ps

proc parameter_file {name text} {
    makeFile $text $name
}

set wake {wake_pd 2.1e-06 wake_sb 6.3e-07}

proc unit_set {f0 unit} {
    set parameters [dict merge [dict create f0 $f0] $::wake]
    foreach name [lrange $fit::frequency_names 7 end] {
        dict set parameters $name 0.0
    }
    for {set index 0} {$index < 6} {incr index} {
        dict set parameters c$index [expr {$unit * (1 << $index)}]
    }
    return $parameters
}

set good {# a comment
f0 3.2e6

c0 0.01
c1 0.02
c2 0.04
c3 0.08
c4 0.16
c5 0.32
a5 0.0
kv 0.05
kv2 0.0
k1 -1e-4
k2 2e-6
kvt 0.0
kvtt 0.0
kvx 0.0
kv2x 0.0
k1x 0.0
k2x 0.0
kvtx 0.0
kvttx 0.0
wake_pd 2.1e-06
wake_sb 6.3e-07
}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
test read-known {names and values come back, comments and blanks skipped} -body {
    set parameters [fsm::read_parameters [parameter_file good.par $good]]
    list [expr {double([dict get $parameters f0])}] [expr {double([dict get $parameters c5])}] \
        [expr {double([dict get $parameters k1])}] [expr {double([dict get $parameters wake_sb])}] \
        [dict size $parameters]
} -result {3200000.0 0.32 -0.0001 6.3e-7 22}

test read-written {a written set reads back equal} -body {
    set parameters [unit_set 3.17e6 0.0091]
    set path [file join [temporaryDirectory] written.par]
    fsm::write_parameters $path $parameters "test set"
    set written [fsm::read_parameters $path]
    removeFile written.par
    lmap name $fsm::names {expr {[dict get $written $name] == [dict get $parameters $name]}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test read-no-wake {a set without wake_sb is an error} -body {
    fsm::read_parameters [parameter_file no_wake.par [string map {"wake_sb 6.3e-07" ""} $good]]
} -returnCodes error -match glob -result {*parameter wake_sb is missing*}

# ----------------------------------------------------------------------------
# Frequency and counts
# ----------------------------------------------------------------------------
test frequency-bits {bit 0 adds c0 and bit 5 adds c5, not the other way round} -body {
    set parameters [unit_set 3.2e6 0.01]
    list [fsm::frequency $parameters 0] [fsm::frequency $parameters 1] \
        [format %.1f [fsm::frequency $parameters 32]] [format %.1f [fsm::frequency $parameters 63]]
} -result {3200000.0 3168316.831683168 2424242.4 1963190.2}

test frequency-pairing {bit 5 beside bit 0 adds a5 c5 c0, 0.5 * 0.32 * 0.01, and code 31 adds nothing} -body {
    set parameters [unit_set 3.2e6 0.01]
    dict set parameters a5 0.5
    list [format %.3f [fsm::frequency $parameters 33]] [format %.3f [fsm::frequency $parameters 31]]
} -result {2403124.061 2442748.092}

test count-nominal {2.56 MHz against 32.768 kHz reads 2500 or its neighbour} -body {
    set parameters [unit_set 2.56e6 0.01]
    fsm::readings $parameters 0 $nominal_half
} -result {2499 2500}

test count-exact {a constructed set reads exactly its count, with REF within 10 ppm} -body {
    lassign [fsm::exact_set 27 2516 0.025] parameters half
    list [fsm::readings $parameters 27 $half] [expr {abs($half - $nominal_half) < 1e-5 * $nominal_half}]
} -result {2516 1}

test count-exact-odd {an odd count is exact too} -body {
    lassign [fsm::exact_set 40 2515 0.0091] parameters half
    fsm::readings $parameters 40 $half
} -result 2515

test count-disturbed {a window one REF period longer reads 33/32 of the count, one either side} -body {
    lassign [fsm::exact_set 27 2496 0.025] parameters half
    fsm::readings $parameters 27 $half [expr {-2 * $half}]
} -result {2573 2574 2575}

# ----------------------------------------------------------------------------
# Outcomes of the search
# ----------------------------------------------------------------------------
test outcome-final-nearer {a final code 5 counts fast, nearer than its neighbour 13 slow, is kept} -body {
    lassign [fsm::exact_set 27 2505 0.0091] parameters half
    list [fsm::readings $parameters 28 $half] [fsm::outcomes $parameters $half]
} -result {{2486 2487} {{27 0}}}

test outcome-neighbour-nearer {the neighbour 6 counts slow wins over a final code 12 fast} -body {
    lassign [fsm::exact_set 28 2494 0.0091] parameters half
    list [fsm::readings $parameters 27 $half] [fsm::outcomes $parameters $half]
} -result {{2512 2513} {{28 0}}}

test outcome-tolerance {a latched count 15 off passes and 16 off fails, on both sides} -body {
    lmap count {2515 2516 2485 2484} {
        lassign [fsm::exact_set 27 $count 0.025] parameters half
        fsm::outcomes $parameters $half
    }
} -result {{{27 0}} {{27 1}} {{27 0}} {{27 1}}}

test outcome-ambiguous {distances that can read either way allow either code} -body {
    set parameters [unit_set 3.2006e6 0.0091]
    list [fsm::readings $parameters 27 $nominal_half] [fsm::readings $parameters 28 $nominal_half] \
        [fsm::outcomes $parameters $nominal_half]
} -result {{2509 2510} {2490 2491} {{27 0} {28 0}}}

test outcome-range-ends {a part outside the trim range ends at code 0 or 63 with FAIL} -body {
    list [fsm::outcomes [unit_set 2.0e6 0.0091] $nominal_half] [fsm::outcomes [unit_set 9.0e6 0.0091] $nominal_half]
} -result {{{0 1}} {{63 1}}}

test outcome-nearest {the search ends at the code nearest 2500 for a range of parts} -body {
    set misses {}
    foreach f0 {2.7e6 2.9e6 3.17e6 3.3e6 3.5e6} {
        set parameters [unit_set $f0 0.0091]
        set best 0
        for {set code 0} {$code < 64} {incr code} {
            if {abs([fsm::frequency $parameters $code] - 2.56e6) < abs([fsm::frequency $parameters $best] - 2.56e6)} {
                set best $code
            }
        }
        set outcome [fsm::outcomes $parameters $nominal_half]
        if {$outcome ne [list [list $best 0]]} {
            lappend misses "$f0: $outcome, nearest $best"
        }
    }
    set misses
} -result {}

test outcome-missing-edge {a first window one REF period long flips bit 5 and ends with FAIL} -body {
    lassign [fsm::exact_set 30 2495 0.0091] parameters half
    list [fsm::outcomes $parameters $half] [fsm::outcomes $parameters $half [list 0 [expr {-2 * $half}]]]
} -result {{{30 0}} {{31 1}}}

test outcome-confirm-final {a final window spoilt by a stall keeps the farther code, which its confirming window flags} -body {
    lassign [fsm::exact_set 12 2519 0.0091] parameters half
    set lost [expr {100000000 - [fsm::stall_periods $half 3000000 100000000] * 2 * $half}]
    list [fsm::readings $parameters 13 $half] [fsm::outcomes $parameters $half] \
        [fsm::outcomes $parameters $half [list 6 $lost]]
} -result {{2498 2499} {{13 0}} {{12 1}}}

test outcome-confirm-neighbour {a neighbour window one REF period long wins, and its confirming window flags it} -body {
    lassign [fsm::exact_set 1 2512 0.036] parameters half
    list [fsm::readings $parameters 2 $half] [fsm::readings $parameters 2 $half [expr {-2 * $half}]] \
        [fsm::outcomes $parameters $half] [fsm::outcomes $parameters $half [list 7 [expr {-2 * $half}]]]
} -result {{2427 2428} {2502 2503 2504 2505} {{1 0}} {{2 1}}}

test outcome-confirm-alone {FAIL follows the confirming window even when the final and neighbour windows were good} -body {
    lassign [fsm::exact_set 27 2505 0.0091] parameters half
    list [fsm::outcomes $parameters $half] [fsm::outcomes $parameters $half [list 8 [expr {-2 * $half}]]] \
        [fsm::outcomes $parameters $half [list 8 [expr {2 * $half}]]]
} -result {{{27 0}} {{27 1}} {{27 1}}}

test outcome-confirm-range-end {at code 0 without a neighbour the confirming window is window 7, and window 8 never runs} -body {
    lassign [fsm::exact_set 0 2495 0.0091] parameters half
    list [fsm::outcomes $parameters $half] [fsm::outcomes $parameters $half [list 7 [expr {-2 * $half}]]] \
        [fsm::outcomes $parameters $half [list 8 [expr {-2 * $half}]]]
} -result {{{0 0}} {{0 1}} {{0 0}}}

test masks-known {codes with FAIL clear and set go into separate masks} -body {
    fsm::masks {{27 0} {28 1} {0 1}}
} -result {0000000008000000 0000000010000001}

test within-tolerance-edge {a code reading 15 off is within the tolerance and one reading 16 off is not} -body {
    lmap count {2515 2516 2485 2484} {
        lassign [fsm::exact_set 27 $count 0.025] parameters half
        fsm::within_tolerance $parameters $half
    }
} -result {0000000008000000 0000000000000000 0000000008000000 0000000000000000}

test within-tolerance-neighbours {with 1 percent steps only the code reading 2499 or 2500 lies within} -body {
    set parameters [unit_set 3.2e6 0.01]
    list [fsm::readings $parameters 25 $nominal_half] [fsm::readings $parameters 24 $nominal_half] \
        [fsm::readings $parameters 26 $nominal_half] [fsm::within_tolerance $parameters $nominal_half]
} -result {{2499 2500} {2520 2521} {2480 2481} 0000000002000000}

# ----------------------------------------------------------------------------
# Stall
# ----------------------------------------------------------------------------
test stall-known {a 100 us stall 3 us into a REF high phase loses three REF rises} -body {
    fsm::stall_periods $nominal_half 3000000 100000000
} -result 3

test stall-short {a 20 us stall loses none} -body {
    fsm::stall_periods $nominal_half 3000000 20000000
} -result 0

test stall-low-phase {a stall that starts while REF is low is an error} -body {
    fsm::stall_periods $nominal_half 20000000 100000000
} -returnCodes error -match glob -result {*inside a REF high phase*}

test stall-edge {a REF rise at the end of the stall is an error} -body {
    fsm::stall_periods $nominal_half 3000000 [expr {3 * 2 * $nominal_half - 3000000 + 500000}]
} -returnCodes error -match glob -result {*within 1 us of the end*}

test stopped-wake {en stops clk for wake_pd beyond its request, and stby for wake_sb} -body {
    list [fsm::stopped_ps $wake wake_pd 100000000] [fsm::stopped_ps $wake wake_sb 350000000]
} -result {102100000 350630000}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# The spoilt cases of the bench, as {name plusargs} without the stall length
# and delay, which are the same in every stall case
proc spoilt_cases {} {
    set work [file join [temporaryDirectory] spoilt]
    file delete -force $work
    file mkdir $work
    set here [pwd]
    cd $::root
    try {
        set cases [fsm::build_cases $work [list [file join tests cases model_tt.par]]]
    } finally {
        cd $here
        file delete -force $work
    }
    set found {}
    foreach case $cases {
        if {[regexp {^(stall|missing)_(final|neighbour)$} [dict get $case name]]} {
            set plusargs [lsearch -all -inline -not -glob [dict get $case plusargs] +stall=*]
            lappend found [dict get $case name] [lsearch -all -inline -not -glob $plusargs +stall_delay=*]
        }
    }
    return $found
}

test cases-spoilt {the spoilt cases hit windows 6 and 7 and allow only FAIL set} -body {
    spoilt_cases
} -result {stall_final {+clear=0000000000000000 +set=0000000000001000 +stall_after=210 +extra_periods=3} stall_neighbour {+clear=0000000000000000 +set=0000000000000010 +stall_after=243 +extra_periods=3} missing_final {+clear=0000000000000000 +set=0000000000000008 +drop=214 +extra_periods=1} missing_neighbour {+clear=0000000000000000 +set=0000000000000004 +drop=247 +extra_periods=1}}

# The plusargs of the standby case of a typical set with the given wake_sb
proc standby_case {wake_sb} {
    set work [file join [temporaryDirectory] standby]
    file delete -force $work
    file mkdir $work
    set path [file join $work model_tt.par]
    set handle [open $path w]
    puts -nonewline $handle [string map [list "wake_sb 6.3e-07" "wake_sb $wake_sb"] $::good]
    close $handle
    try {
        set cases [fsm::build_cases $work [list $path]]
    } finally {
        file delete -force $work
    }
    foreach case $cases {
        if {[dict get $case name] eq "standby_tt"} {
            return [dict get $case plusargs]
        }
    }
    error "no standby_tt case"
}

test cases-standby {stby holds 20 us in the final window, and FAIL set at any code or code 25 alone may end it} -body {
    standby_case 6.3e-07
} -result {+clear=0000000002000000 +set=ffffffffffffffff +standby_after=210 +standby_delay=3000000 +standby=20000000 +extra_periods=0}

test cases-standby-late-wake {a wake_sb of 20 us restarts clk after a REF rise, which is lost} -body {
    lindex [standby_case 2e-05] end
} -result {+extra_periods=1}

test cases-standby-wake-at-rise {a wake_sb that restarts clk within 1 us of a REF rise is an error} -body {
    standby_case 7.5e-06
} -returnCodes error -match glob -result {*within 1 us of the end*}

test cases-guarded-no-effect {a guarded case whose disturbance changes no outcome is an error} -body {
    lassign [fsm::exact_set 27 2505 0.0091] parameters half
    fsm::add_guarded no_effect unused.par $parameters $half [list 7 [expr {-2 * $half}]]
} -returnCodes error -match glob -result {*the disturbance does not change the outcome*}

test cases-no-effect {a disturbance that changes no outcome is an error} -body {
    lassign [fsm::exact_set 27 2505 0.0091] parameters half
    fsm::add_search no_effect unused.par $parameters $half [list 7 [expr {-2 * $half}]] any
} -returnCodes error -match glob -result {*the disturbance does not change the outcome*}

test cases-fail-allows-pass {a case meant to end with FAIL set whose set allows FAIL clear is an error} -body {
    lassign [fsm::exact_set 27 2505 0.0091] parameters half
    fsm::add_search soft unused.par $parameters $half [list 6 [expr {-2 * $half}]] fail
} -returnCodes error -match glob -result {*allow a latch without FAIL*}

# ----------------------------------------------------------------------------
# Bench set-up
# ----------------------------------------------------------------------------

# Runs the bench's main in a folder of its own, with PATH as given
proc run_main {folder sets {path {}}} {
    file delete -force $folder
    file mkdir [file join $folder tests cases]
    foreach {name text} $sets {
        set handle [open [file join $folder tests cases $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    unset -nocomplain ::auto_execs
    cd $folder
    set code [catch {fsm::main [list work]} message]
    cd $here
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    file delete -force $folder
    list $code $message
}

test main-no-sets {no recorded parameter set is an error} -body {
    run_main [file join [temporaryDirectory] no_sets] {}
} -result {1 {no recorded parameter sets (tests/cases/model_*.par)}}

test main-no-typical {sets without a typical one are an error} -body {
    run_main [file join [temporaryDirectory] no_typical] [list model_slow.par $good]
} -match glob -result {1 {no tests/cases/model_tt.par*}}

test main-garbled-set {a garbled recorded set is an error} -body {
    run_main [file join [temporaryDirectory] garbled_set] [list model_tt.par [string map {3.2e6 fast} $good]]
} -match glob -result {1 {*line 2 value 'fast' is not a number*}}

test main-no-simulator {a missing iverilog is an error, not a pass} -body {
    run_main [file join [temporaryDirectory] no_simulator] [list model_tt.par $good] [file join [temporaryDirectory] empty]
} -match glob -result {1 {iverilog is not on PATH}}

test main-command-status {the command exits non-zero and says why when it cannot run} -body {
    set folder [file join [temporaryDirectory] command]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root bench fsm.tcl] work} output options]
    cd $here
    file delete -force $folder
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end] $output
} -result {CHILDSTATUS 1 {fsm: no recorded parameter sets (tests/cases/model_*.par)}}

cleanupTests
