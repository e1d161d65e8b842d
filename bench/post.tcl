# ============================================================================
# post.tcl  figures from the data files of one bench run
# ============================================================================
# Usage: tclsh bench/post.tcl MODE [CODE ...]
# Reads the files a deck wrote into $SIGNOFF_DIR and prints "name = value".
# Data columns, by position: time, clk, supply at the macro pin, ring
# differential output, then one more (supply current or en) where the mode
# needs it. Exits 1 when any figure could not be measured.

source [file join [file dirname [info script]] measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Each data file is read once, however many figures a mode takes from it.
proc load {name} {
    if {![dict exists $::tables $name]} {
        dict set ::tables $name [measure::read_table [file join $::run_dir $name]]
    }
    return [dict get $::tables $name]
}
set tables [dict create]

# Trace columns of a macro run: time clk supply ring.
proc traces {table} {
    set supply [lindex [measure::column $table 2] end]
    return [list [measure::column $table 0] [measure::column $table 1] $supply [measure::column $table 3]]
}

# Event time: first sample at which a column passes a share of its final value.
proc event_time {times values share} {
    set level [expr {$share * [lindex $values end]}]
    set edges [measure::crossings $times $values $level rise]
    if {[llength $edges] == 0} {
        error "post: the event never happens"
    }
    return [lindex $edges 0]
}

# Settled frequency, swing and duty of each code's run. A run whose ring
# amplitude has not settled does not count and gives no figures.
proc mode_frequency {codes} {
    set complete 1
    foreach code $codes {
        lassign [traces [load code_$code.dat]] times clock supply ring
        if {![measure::oscillating $times $clock $supply $ring]} {
            puts "# code $code: ring amplitude not settled, frequency not counted"
            set complete 0
            continue
        }
        set frequency [measure::frequency $times $ring]
        figure f_code${code}_mhz [expr {$frequency / 1e6}]
        figure swing_pct [measure::swing $times $clock $supply]
        figure duty_pct [measure::duty $times $clock $supply]
        set ::frequencies($code) $frequency
    }
    return $complete
}

proc mode_steps {codes} {
    set complete [mode_frequency $codes]
    foreach {lower upper} $codes {
        if {$upper != $lower + 1} {
            error "post: steps are taken between adjacent codes, not $lower and $upper"
        }
        if {![info exists ::frequencies($lower)] || ![info exists ::frequencies($upper)]} {
            set complete 0
            continue
        }
        figure step_${lower}_${upper}_pct [measure::step $::frequencies($lower) $::frequencies($upper)]
    }
    return $complete
}

# Mean of a column over the samples from one time to another.
proc average {times values from to} {
    return [measure::time_average {*}[measure::window $times $from $to $values]]
}

# Supply current over the whole periods at the end of each run, beside
# each run's frequency figures.
proc mode_current {codes} {
    set complete [mode_frequency $codes]
    foreach code $codes {
        set table [load code_$code.dat]
        lassign [traces $table] times clock supply
        set edges [measure::crossings $times $clock [expr {$supply / 2.0}] rise]
        set edges [measure::last_edges $edges $measure::periods_judged]
        set current [measure::column $table 4]
        figure idd_ua [expr {1e6 * abs([average $times $current [lindex $edges 0] [lindex $edges end]])}]
    }
    return $complete
}

# Arrival after a supply ramp (its start taken where the rail passes 1%)
# and after en (where en passes half the rail).
proc mode_startup {codes} {
    foreach code $codes {
        set table [load supply_$code.dat]
        lassign [traces $table] times clock supply
        set event [event_time $times [measure::column $table 2] 0.01]
        figure supply_us [expr {1e6 * [measure::arrival $times $clock $supply $event]}]

        set table [load enable_$code.dat]
        lassign [traces $table] times clock supply
        set event [event_time $times [measure::column $table 4] 0.5]
        figure enable_us [expr {1e6 * [measure::arrival $times $clock $supply $event]}]
    }
    return 1
}

# clk level and supply current over the last 5 us with en low, after
# stopping on a rising and on a falling clk edge.
proc mode_enlow {codes} {
    foreach prefix {rise fall} {
        foreach code $codes {
            set table [load ${prefix}_$code.dat]
            lassign [traces $table] times clock supply
            set end_time [lindex $times end]
            lassign [measure::extremes $times $clock [expr {$end_time - 5e-6}] $end_time] low high
            figure clk_off_pct [expr {100.0 * $high / $supply}]
            set current [average $times [measure::column $table 4] [expr {$end_time - 5e-6}] $end_time]
            figure idd_off_ua [expr {1e6 * abs($current)}]
        }
    }
    return 1
}

# Shortest clk phase of each sequence from its first event to 20 periods
# after its last wake. A wake is en rising with stby low or stby falling
# with en high, and the supply sequence starts where the rail passes 1%.
# The enable and supply sequences run at code 0, the standby one at each
# code, which also gives the current over the last 1 us of its first
# standby and the wake-up from it, judged up to the next stop.
proc mode_phases {codes} {
    set sequences [list enable_0 supply_0 {*}[lmap code $codes {string cat standby_ $code}]]
    foreach sequence $sequences {
        lassign [split $sequence _] prefix code
        set table [load $sequence.dat]
        lassign [traces $table] times clock supply
        set en [measure::column $table 4]
        set stby [measure::column $table 5]
        set wakes [lsort -real [concat [measure::events $times $en $supply rise $stby 0] \
                                       [measure::events $times $stby $supply fall $en 1]]]
        if {[llength $wakes] == 0} {
            error "post: the $prefix sequence of code $code has no wake"
        }
        set first [lindex $wakes 0]
        if {$prefix eq "supply"} {
            set first [event_time $times [measure::column $table 2] 0.01]
        }
        figure phase_min_pct [measure::shortest_phase $times $clock $supply $first [lindex $wakes end] $measure::arrival_periods]
    }

    foreach code $codes {
        set table [load standby_$code.dat]
        lassign [traces $table] times clock supply
        set en [measure::column $table 4]
        set stby [measure::column $table 5]
        set stops [measure::events $times $stby $supply rise $en 1]
        set wakes [measure::events $times $stby $supply fall $en 1]
        if {[llength $stops] < 2 || [llength $wakes] == 0 || [lindex $wakes 0] < [lindex $stops 0]
                || [lindex $wakes 0] > [lindex $stops 1]} {
            error "post: the standby sequence of code $code lacks a standby, a wake and a second standby"
        }
        lassign $stops stop next
        set wake [lindex $wakes 0]
        if {$wake - $stop < 2e-6} {
            error "post: the first standby of code $code lasts under 2 us"
        }
        set current [average $times [measure::column $table 6] [expr {$wake - 1e-6}] $wake]
        figure idd_standby_ua [expr {1e6 * abs($current)}]
        lassign [measure::window $times 0 $next $clock] window_times window_clock
        figure wake_standby_us [expr {1e6 * [measure::arrival $window_times $window_clock $supply $wake 5.0]}]
    }
    return 1
}

# Whether each code oscillates, with the ring amplitude over the last 2 us
# and the frequency and duty cycle beside it, so that mismatch shows in an
# analog figure.
proc mode_cold {codes} {
    foreach code $codes {
        lassign [traces [load code_$code.dat]] times clock supply ring
        set oscillates [measure::oscillating $times $clock $supply $ring]
        figure oscillates $oscillates
        set end_time [lindex $times end]
        lassign [measure::extremes $times $ring [expr {$end_time - 2e-6}] $end_time] low high
        figure ring_pp_mv [expr {1e3 * ($high - $low)}]
        if {$oscillates} {
            figure f_code${code}_mhz [expr {[measure::frequency $times $ring] / 1e6}]
            figure duty_pct [measure::duty $times $clock $supply]
        }
    }
    return 1
}

# Tail current settled within 2% after the ramp starts (the rail passes 1%)
# and after en (half the rail). A final current under 1 uA never started.
proc mode_bias {} {
    foreach {name column share} {ramp 2 0.01 enable 3 0.5} {
        set table [load $name.dat]
        set times [measure::column $table 0]
        set event [event_time $times [measure::column $table $column] $share]
        set settled [measure::settling $times [measure::column $table 1] $event 0.02 1e-6]
        figure start_us [expr {1e6 * $settled}]
    }
    return 1
}

# Delay cell gain from a sweep of one input about the crossing.
proc mode_gain {} {
    set table [load gain.dat]
    figure stage_gain [measure::slope [measure::column $table 0] [measure::column $table 1]]
    return 1
}

# Buffer output extremes over a sweep of the differential input, as shares
# of the supply.
proc mode_transfer {} {
    set table [load transfer.dat]
    set supply [lindex [measure::column $table 2] 0]
    set output [measure::column $table 1]
    figure out_min_pct [expr {100.0 * [tcl::mathfunc::min {*}$output] / $supply}]
    figure out_max_pct [expr {100.0 * [tcl::mathfunc::max {*}$output] / $supply}]
    return 1
}

# Leakage load of a trim array as G R_L in percent, over the last 18 whole
# periods of its sine drive; the argument is R_L in ohms.
proc mode_leak {arguments} {
    if {[llength $arguments] != 1 || ![string is double -strict [lindex $arguments 0]]} {
        error "post: leak takes the load resistance in ohms"
    }
    set table [load leak.dat]
    set conductance [measure::conductance [measure::column $table 0] [measure::column $table 1] [measure::column $table 2] 18]
    figure leak_load_pct [expr {100.0 * $conductance * [lindex $arguments 0]}]
    return 1
}

# Period jitter estimate: the delay cell's output noise over the band from
# a tenth of the clock frequency up, over the ring's crossing slope, for six
# crossings a period.
proc mode_jitter {} {
    set noise [load noise.dat]
    set ring [load ring.dat]
    set times [measure::column $ring 0]
    set values [measure::column $ring 1]
    set crossings [measure::crossings $times $values 0.0 rise]
    if {[llength $crossings] < 3} {
        error "post: ring.dat holds fewer than two periods"
    }
    set frequency [expr {1.0 / [measure::mean [measure::periods [lrange $crossings end-2 end]]]}]
    set density [measure::band_rms [measure::column $noise 0] [measure::column $noise 1] [expr {$frequency / 10}] 1e10]
    set slope [measure::crossing_slope $times $values]
    figure noise_uv [expr {1e6 * $density}]
    figure slope_v_per_us [expr {$slope * 1e-6}]
    figure period_jitter_ps [expr {1e12 * sqrt(6) * $density / $slope}]
    return 1
}

# Tail and cascode saturation margins, V_DS - V_DSsat in mV, at their lowest
# over the last five whole periods. Columns: time, ring, then for each stage
# foot, tail, the tail's V_DSsat and the cascode's V_DSsat.
proc mode_margin {} {
    set table [load margin.dat]
    set times [measure::column $table 0]
    set ring [measure::column $table 1]
    set columns [llength [dict keys $table]]
    if {$columns < 6 || ($columns - 2) % 4 != 0} {
        error "post: margin.dat has $columns columns, not time, ring and four a stage"
    }
    set edges [measure::last_edges [measure::crossings $times $ring 0.0 rise] 5]
    set from [lindex $edges 0]
    set to [lindex $edges end]
    set tail_margin Inf
    set cascode_margin Inf
    for {set column 2} {$column < $columns} {incr column 4} {
        lassign [measure::window $times $from $to [measure::column $table $column] \
            [measure::column $table [expr {$column + 1}]] [measure::column $table [expr {$column + 2}]] \
            [measure::column $table [expr {$column + 3}]]] window foot tail tail_saturation cascode_saturation
        foreach f $foot t $tail ts $tail_saturation cs $cascode_saturation {
            set tail_margin [expr {min($tail_margin, $f - $ts)}]
            set cascode_margin [expr {min($cascode_margin, $t - $f - $cs)}]
        }
    }
    figure tail_margin_mv [expr {1e3 * $tail_margin}]
    figure cascode_margin_mv [expr {1e3 * $cascode_margin}]
    figure margin_mv [expr {1e3 * min($tail_margin, $cascode_margin)}]
    return 1
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "post: SIGNOFF_DIR is not set"
    exit 1
}
set run_dir $env(SIGNOFF_DIR)
set codes [lrange $argv 1 end]

if {[catch {
    switch -- [lindex $argv 0] {
        frequency {set complete [mode_frequency $codes]}
        steps     {set complete [mode_steps $codes]}
        current   {set complete [mode_current $codes]}
        startup   {set complete [mode_startup $codes]}
        enlow     {set complete [mode_enlow $codes]}
        phases    {set complete [mode_phases $codes]}
        cold      {set complete [mode_cold $codes]}
        bias      {set complete [mode_bias]}
        jitter    {set complete [mode_jitter]}
        gain      {set complete [mode_gain]}
        transfer  {set complete [mode_transfer]}
        leak      {set complete [mode_leak $codes]}
        margin    {set complete [mode_margin]}
        default   {error "post: unknown mode '[lindex $argv 0]'"}
    }
} message]} {
    puts stderr $message
    exit 1
}
exit [expr {$complete ? 0 : 1}]
