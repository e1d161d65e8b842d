# ============================================================================
# fsm.tcl  trim FSM testbench against the model
# ============================================================================

source [file join [file dirname [info script]] .. model fit.tcl]

namespace eval fsm {
    variable names        $fit::names
    variable target       2500
    variable tolerance    15
    variable periods      32
    variable ref_half_ps  15258789
    variable sources      {model/bluro.sv rtl/bluro_trim.sv bench/fsm_tb.sv}
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# The fit's reader and writer, so that the bench and the model share one
# format and one list of names.
proc fsm::read_parameters {path} {
    fit::read_parameters $path
}

proc fsm::write_parameters {path parameters comment} {
    fit::write_parameters $path $parameters $comment
}

# ----------------------------------------------------------------------------
# Expected counts
# ----------------------------------------------------------------------------

# Frequency at 1.2 V and 27 C, as in the model
proc fsm::frequency {parameters code} {
    fit::frequency $parameters $code 1.2 27.0
}

# The simulator rounds the model's half period to 1 ps, and the counts use
# that rounded period so that a constructed count comes out exact.
proc fsm::half_period_ps {parameters code} {
    expr {wide(round(0.5e12 / [frequency $parameters $code]))}
}

# Whole clk periods in one window, as an exact fraction {numerator denominator}
proc fsm::window_cycles {parameters code ref_half_ps} {
    variable periods
    list [expr {2 * $periods * $ref_half_ps}] [expr {2 * [half_period_ps $parameters $code]}]
}

# Every count that the FSM can read in a window of the given code. That is
# the count itself when it is whole, else the two integers around it. A
# disturbed window, which loses lost_ps of clk time (negative for a longer
# window), may read one more either side.
proc fsm::readings {parameters code ref_half_ps {lost_ps {}}} {
    lassign [window_cycles $parameters $code $ref_half_ps] numerator denominator
    if {$lost_ps eq ""} {
        set whole [expr {$numerator / $denominator}]
        if {$numerator % $denominator == 0} {
            return [list $whole]
        }
        return [list $whole [expr {$whole + 1}]]
    }
    set cycles [expr {double($numerator - $lost_ps) / $denominator}]
    set values {}
    for {set value [expr {int(floor($cycles)) - 1}]} {$value <= int(ceil($cycles)) + 1} {incr value} {
        lappend values $value
    }
    return $values
}

# Every {code fail} that the FSM may latch, by its own rule: keep a bit while
# the count is above the target, measure the final code and its neighbour
# across the target, keep the nearer, then measure the kept code once more
# and flag that count beyond the tolerance. A count that can read either side
# of a decision follows both branches. disturbances maps a window, numbered
# in the order the windows run (0 to 8), to the clk time it loses.
proc fsm::outcomes {parameters ref_half_ps {disturbances {}}} {
    variable target

    set codes [list 0]
    for {set window 0} {$window < 6} {incr window} {
        set bit [expr {1 << (5 - $window)}]
        set next {}
        foreach code $codes {
            set trial [expr {$code | $bit}]
            foreach count [readings $parameters $trial $ref_half_ps [disturbance $disturbances $window]] {
                lappend next [expr {$count > $target ? $trial : $code}]
            }
        }
        set codes [lsort -integer -unique $next]
    }

    set results {}
    foreach code $codes {
        foreach count [readings $parameters $code $ref_half_ps [disturbance $disturbances 6]] {
            set distance [expr {abs($count - $target)}]
            if {$count > $target && $code < 63} {
                set neighbour [expr {$code + 1}]
            } elseif {$count <= $target && $code > 0} {
                set neighbour [expr {$code - 1}]
            } else {
                lappend results {*}[confirmed $parameters $ref_half_ps $disturbances $code 7]
                continue
            }
            foreach other [readings $parameters $neighbour $ref_half_ps [disturbance $disturbances 7]] {
                set kept [expr {abs($other - $target) < $distance ? $neighbour : $code}]
                lappend results {*}[confirmed $parameters $ref_half_ps $disturbances $kept 8]
            }
        }
    }
    lsort -unique $results
}

# {code fail} for each count of the kept code in its confirming window
proc fsm::confirmed {parameters ref_half_ps disturbances code window} {
    variable target
    variable tolerance
    lmap count [readings $parameters $code $ref_half_ps [disturbance $disturbances $window]] {
        list $code [expr {abs($count - $target) > $tolerance}]
    }
}

proc fsm::disturbance {disturbances window} {
    if {[dict exists $disturbances $window]} {
        return [dict get $disturbances $window]
    }
    return ""
}

# REF rises lost while clk stops for stall_ps from delay_ps after a REF rise.
# The stall must start while REF is high. The synchroniser samples only on
# clk and still holds that high level at the restart, so every REF rise
# inside the stall is lost and the window runs that many REF periods longer.
# A rise within 1 us of either end of the stall could go either way, and is
# an error.
proc fsm::stall_periods {ref_half_ps delay_ps stall_ps} {
    if {$delay_ps < 1000000 || $delay_ps > $ref_half_ps - 1000000} {
        error "a stall must start at least 1 us inside a REF high phase"
    }
    set lost 0
    for {set rise 1} {$rise * 2 * $ref_half_ps - $delay_ps < $stall_ps + 1000000} {incr rise} {
        set time [expr {$rise * 2 * $ref_half_ps - $delay_ps}]
        if {abs($time - $stall_ps) < 1000000} {
            error "a REF rise lies within 1 us of the end of the stall"
        }
        if {$time < $stall_ps} {
            incr lost
        }
    }
    return $lost
}

# clk stays stopped for a request of request_ps and then the wake time
# named, wake_pd after en or wake_sb after stby. The stop comes at the end
# of a high phase, under half a clk period after the request, which the
# readings' spread of one count either side takes up.
proc fsm::stopped_ps {parameters wake request_ps} {
    expr {$request_ps + wide(round([dict get $parameters $wake] * 1e12))}
}

# Codes whose every reading lies within the tolerance, as a 64-bit mask in
# hex
proc fsm::within_tolerance {parameters ref_half_ps} {
    variable target
    variable tolerance
    set mask 0
    for {set code 0} {$code < 64} {incr code} {
        set within 1
        foreach count [readings $parameters $code $ref_half_ps] {
            if {abs($count - $target) > $tolerance} {
                set within 0
            }
        }
        if {$within} {
            set mask [expr {$mask | (1 << $code)}]
        }
    }
    format %016llx $mask
}

# Codes that may be latched with FAIL clear and with FAIL set, as two 64-bit
# masks in hex
proc fsm::masks {outcomes} {
    set clear 0
    set set 0
    foreach outcome $outcomes {
        lassign $outcome code fail
        if {$fail} {
            set set [expr {$set | (1 << $code)}]
        } else {
            set clear [expr {$clear | (1 << $code)}]
        }
    }
    list [format %016llx $clear] [format %016llx $set]
}

# A parameter set whose code reads exactly count in a window. The clk half
# period is a whole number of ps, and the REF half period is stretched by a
# few ppm so that 32 REF periods hold exactly count clk periods.
proc fsm::exact_set {code count unit} {
    variable periods
    variable ref_half_ps
    set parameters [dict create]
    foreach name $fit::frequency_names {
        dict set parameters $name 0.0
    }
    for {set index 0} {$index < 6} {incr index} {
        dict set parameters c$index [expr {$unit * (1 << $index)}]
    }
    set load [expr {1.0 + [fit::load $parameters $code]}]

    # count * half / periods must be whole
    set step [expr {$periods / [gcd $count $periods]}]
    set half [expr {$step * wide(round(double($ref_half_ps) * $periods / $count / $step))}]
    dict set parameters f0 [expr {$load * 0.5e12 / $half}]
    list $parameters [expr {$count * $half / $periods}]
}

proc fsm::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
proc fsm::add_case {name scenario parameter_file parameters ref_half_ps args} {
    variable cases
    lappend cases [dict create name $name scenario $scenario file $parameter_file \
        parameters $parameters ref_half_ps $ref_half_ps plusargs $args]
}

# A disturbed search case judged only by what a stopped clock must never
# do: it may end with FAIL set at any code, or with FAIL clear at a code
# whose every reading lies within the tolerance.
proc fsm::add_guarded {name parameter_file parameters ref_half_ps disturbances args} {
    if {[outcomes $parameters $ref_half_ps $disturbances] eq [outcomes $parameters $ref_half_ps]} {
        error "case $name: the disturbance does not change the outcome"
    }
    set every_code [format %016llx [expr {(1 << 64) - 1}]]
    add_case $name search $parameter_file $parameters $ref_half_ps \
        +clear=[within_tolerance $parameters $ref_half_ps] +set=$every_code {*}$args
}

# A search case judged by the outcomes of the FSM's rule. A case meant to end
# with FAIL set or clear, or a disturbed case whose disturbance changes
# nothing, stops the bench, because it would not test what it claims.
proc fsm::add_search {name parameter_file parameters ref_half_ps disturbances want args} {
    set outcomes [outcomes $parameters $ref_half_ps $disturbances]
    if {[dict size $disturbances] > 0 && $outcomes eq [outcomes $parameters $ref_half_ps]} {
        error "case $name: the disturbance does not change the outcome ($outcomes)"
    }
    set fails [lsort -unique [lmap outcome $outcomes {lindex $outcome 1}]]
    if {$want eq "fail" && $fails ne "1"} {
        error "case $name: the parameters allow a latch without FAIL ($outcomes)"
    }
    if {$want eq "pass" && $fails ne "0"} {
        error "case $name: the parameters allow a latch with FAIL ($outcomes)"
    }
    lassign [masks $outcomes] clear set
    add_case $name search $parameter_file $parameters $ref_half_ps +clear=$clear +set=$set {*}$args
}

proc fsm::build_cases {work case_files} {
    variable cases {}
    variable ref_half_ps

    # Each recorded set
    foreach path $case_files {
        set corner [string range [file rootname [file tail $path]] 6 end]
        set parameters [read_parameters $path]
        add_search search_$corner $path $parameters $ref_half_ps {} any
        set recorded($corner) $parameters
        set recorded_file($corner) $path
    }
    if {![info exists recorded(tt)]} {
        error "no tests/cases/model_tt.par, which the reset, load and reference cases need"
    }

    # Typical set: reset, load, reference, start and busy cases
    set tt_file [file join tests cases model_tt.par]
    set tt $recorded(tt)
    set tt_outcomes [outcomes $tt $ref_half_ps]
    lassign [masks $tt_outcomes] typical typical_fail
    set other [expr {63 - [lindex $tt_outcomes 0 0]}]

    add_case reset_code     reset_code   $tt_file $tt $ref_half_ps +typical=$typical
    add_case reset_window   reset_window $tt_file $tt $ref_half_ps +code=$other
    add_case ref_none       ref_none     $tt_file $tt $ref_half_ps
    add_case load_good      load_good    $tt_file $tt $ref_half_ps +code=$other
    add_case load_erased    load_bad     $tt_file $tt $ref_half_ps +code=$other +word=fff
    add_case load_zeros     load_bad     $tt_file $tt $ref_half_ps +code=$other +word=000
    add_case start_clears   start_clears $tt_file $tt $ref_half_ps
    # start held past DONE, judged by the masks that add_search gives search_tt
    add_case start_held     start_held   $tt_file $tt $ref_half_ps +clear=$typical +set=$typical_fail
    add_search busy_requests $tt_file $tt $ref_half_ps {} any +busy=1 +code=$other
    foreach {name ratio} {ref_slow_30 0.7 ref_fast_30 1.3 ref_half_rate 0.5} {
        set half [expr {wide(round($ref_half_ps / $ratio))}]
        add_search $name $tt_file $tt $half {} fail
    }

    # stby high for 20 us from 3 us after the 210th REF rise since the start,
    # in the final code's window (window 6), with each recorded set. The
    # count reads about 50 low, so the neighbour may be kept, and only the
    # confirming window stands between that and a code beyond the tolerance.
    set delay 3000000
    set hold 20000000
    foreach corner [lsort [array names recorded]] {
        set stopped [stopped_ps $recorded($corner) wake_sb $hold]
        set lost [stall_periods $ref_half_ps $delay $stopped]
        add_guarded standby_$corner $recorded_file($corner) $recorded($corner) $ref_half_ps \
            [list 6 [expr {$stopped - $lost * 2 * $ref_half_ps}]] \
            +standby_after=210 +standby_delay=$delay +standby=$hold +extra_periods=$lost
    }

    # Constructed sets, with the typical set's wake times: a spoilt first
    # window, and final counts at the edge of the tolerance
    set wake [dict filter $tt key {*}$fit::wake_names]
    lassign [constructed $work missing_edge 30 2495 0.0091 $wake] file half
    add_search missing_edge $file [read_parameters $file] $half \
        [list 0 [expr {-2 * $half}]] fail +drop=16 +extra_periods=1

    # en low for 100 us from 3 us after the 13th REF rise since the start,
    # and clk stopped until wake_pd after en rises. The count reads about 22
    # low and 2.56 more for each us of wake_pd, so bit 5 is dropped and the
    # neighbour step ends one code off, still within the tolerance.
    set stall 100000000
    lassign [constructed $work clk_stall 32 2512 0.0091 $wake] file half
    set parameters [read_parameters $file]
    set stopped [stopped_ps $parameters wake_pd $stall]
    set lost [stall_periods $half $delay $stopped]
    add_search clk_stall $file $parameters $half \
        [list 0 [expr {$stopped - $lost * 2 * $half}]] any \
        +stall_after=13 +stall_delay=$delay +stall=$stall +extra_periods=$lost

    foreach {name count want} {final_plus_15 2515 pass final_plus_16 2516 fail final_minus_15 2485 pass final_minus_16 2484 fail} {
        lassign [constructed $work $name 27 $count 0.025 $wake] file half
        add_search $name $file [read_parameters $file] $half {} $want
    }

    # Spoilt final and neighbour windows. Window w counts from REF rise
    # 2 + 33 w to 34 + 33 w after the start, so window 6 holds the final code
    # and window 7 its neighbour. Each set makes the spoilt window favour a
    # code beyond the tolerance, which the confirming window must flag.
    #   stall_final        code 12 (19 fast) reads about 2497 and is kept
    #                      against code 11, though code 13 is 1 to 2 slow
    #   stall_neighbour    code 5 (5 slow) reads about 2473, so code 4 (17
    #                      fast) is kept
    #   missing_final      code 2 (5 fast) reads about 2583, so code 3 (about
    #                      18 slow) is kept
    #   missing_neighbour  code 2 (about 73 slow) reads about 2503 and wins
    #                      over code 1 (12 fast)
    # A lost REF edge adds about 78 counts. That brings a slow neighbour near
    # the target only where the step is about three times the largest
    # specified step, so the last set has a unit of 0.036.
    foreach {name window code count unit} {
        stall_final        6 12 2519 0.0091
        stall_neighbour    7  4 2517 0.0091
        missing_final      6  2 2505 0.0091
        missing_neighbour  7  1 2512 0.036
    } {
        lassign [constructed $work $name $code $count $unit $wake] file half
        if {[string match stall_* $name]} {
            set parameters [read_parameters $file]
            set stopped [stopped_ps $parameters wake_pd $stall]
            set lost [stall_periods $half $delay $stopped]
            add_search $name $file $parameters $half \
                [list $window [expr {$stopped - $lost * 2 * $half}]] fail \
                +stall_after=[expr {12 + 33 * $window}] +stall_delay=$delay +stall=$stall +extra_periods=$lost
        } else {
            add_search $name $file [read_parameters $file] $half \
                [list $window [expr {-2 * $half}]] fail +drop=[expr {16 + 33 * $window}] +extra_periods=1
        }
    }
    return $cases
}

# Writes an exact set with the given wake times into the work folder, and
# returns its file and REF half period. The cases read the file back, so
# they judge what the model reads.
proc fsm::constructed {work name code count unit wake} {
    lassign [exact_set $code $count $unit] parameters half
    set parameters [dict merge $parameters $wake]
    set file [file join $work $name.par]
    write_parameters $file $parameters "written by tclsh bench/fsm.tcl: code $code reads $count"
    list $file $half
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
proc fsm::compile {work} {
    variable sources
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            error "no source file $source"
        }
    }
    set image [file join $work fsm_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s fsm_tb {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
    return $image
}

# Runs one case in its own folder and returns {verdict line, unknowns,
# finished}. A run that stops early or prints no verdict is an error.
proc fsm::run_case {work image case} {
    set name [dict get $case name]
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file copy [dict get $case file] [file join $folder bluro.par]

    set arguments [list +case=$name +scenario=[dict get $case scenario] \
        +ref_half=[dict get $case ref_half_ps] {*}[dict get $case plusargs]]
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n [file normalize [file join $here $image]] {*}$arguments 2>@1} output]
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "case $name: vvp stopped:\n$output"
    }
    if {[regexp -nocase -line {^.*\m(error|fatal)\M.*$} $output line]} {
        error "case $name: simulator reported '$line'"
    }

    set verdicts [regexp -all -inline -line {^(?:PASS|FAIL)  .*$} $output]
    if {[llength $verdicts] != 1} {
        error "case $name: [llength $verdicts] verdict lines in its log:\n$output"
    }
    if {![regexp -line {^unknowns after reset: (\d+)$} $output -> unknowns]} {
        error "case $name: no count of unknowns in its log:\n$output"
    }
    set finished [expr {![regexp -line {^unfinished$} $output]}]
    list [lindex $verdicts 0] $unknowns $finished
}

proc fsm::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh bench/fsm.tcl ?work folder?"
    }
    if {[llength $arguments] == 1} {
        set work [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join build fsm]
    }
    file mkdir $work

    set case_files [lsort [glob -nocomplain -type f [file join tests cases model_*.par]]]
    if {[llength $case_files] == 0} {
        error "no recorded parameter sets (tests/cases/model_*.par)"
    }
    set cases [build_cases $work $case_files]
    set image [compile $work]

    set failures 0
    set unknowns 0
    set unfinished {}
    foreach case $cases {
        lassign [run_case $work $image $case] verdict case_unknowns finished
        puts $verdict
        if {[string match FAIL* $verdict]} {
            incr failures
        }
        incr unknowns $case_unknowns
        if {!$finished} {
            lappend unfinished [dict get $case name]
        }
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
    if {[llength $unfinished] > 0} {
        error "cases without DONE within their clk cycle limit: [join $unfinished {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fsm::main $argv} message]} {
        puts stderr "fsm: $message"
        exit 1
    }
}
