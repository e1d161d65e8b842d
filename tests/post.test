# ============================================================================
# post.test  bench figures from known data files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
set post [file join $here .. bench post.tcl]

# Runs post.tcl on a fresh folder; returns its exit code and output.
proc run_post {folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::post {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
    } else {
        set status 0
    }
    return [list $status $output]
}

proc fresh_folder {name} {
    removeDirectory $name
    return [makeDirectory $name]
}

# A macro run of one code: clock, supply, ring.
proc write_run {folder code frequency_hz tau_s} {
    lassign [signals::clock 12e-6 2e-9 $frequency_hz] times clock
    signals::write [file join $folder code_$code.dat] {time v(clk) v(vdd) v(ring)} \
        $times $clock [signals::constant $times 1.2] [signals::ring $times $frequency_hz 0.2 $tau_s]
}

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return ""
    }
    return $value
}

test post-frequency {two codes give their frequencies} -body {
    set folder [fresh_folder frequency]
    write_run $folder 4 2.7e6 0
    write_run $folder 59 2.4e6 0
    lassign [run_post $folder frequency 4 59] status output
    list $status [expr {abs([figure_of $output f_code4_mhz] - 2.7) < 0.001}] \
        [expr {abs([figure_of $output f_code59_mhz] - 2.4) < 0.001}]
} -result {0 1 1}

test post-frequency-dying {a decaying ring gives no frequency and exit 1} -body {
    set folder [fresh_folder dying]
    write_run $folder 4 2.7e6 -6e-6
    lassign [run_post $folder frequency 4] status output
    list $status [figure_of $output f_code4_mhz]
} -result {1 {}}

test post-frequency-missing {a missing data file gives exit 1} -body {
    set folder [fresh_folder missing]
    write_run $folder 4 2.7e6 0
    lindex [run_post $folder frequency 4 59] 0
} -result 1

test post-steps {a faster upper code gives a negative step} -body {
    set folder [fresh_folder steps]
    write_run $folder 31 2.56e6 0
    write_run $folder 32 2.58e6 0
    lassign [run_post $folder steps 31 32] status output
    list $status [expr {[figure_of $output step_31_32_pct] < 0}]
} -result {0 1}

test post-steps-not-adjacent {a step between codes that are not adjacent is an error} -body {
    set folder [fresh_folder apart]
    write_run $folder 31 2.56e6 0
    write_run $folder 33 2.54e6 0
    lindex [run_post $folder steps 31 33] 0
} -result 1

test post-unknown-mode {an unknown mode gives exit 1} -body {
    lindex [run_post [fresh_folder unknown] spectrum] 0
} -result 1

test post-no-folder {no run folder gives exit 1} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    catch {exec tclsh $::post frequency 4 2>@1} output options
    lindex [dict get $options -errorcode] end
} -result 1

test post-cold {a decaying sample does not oscillate, a steady one does} -body {
    set folder [fresh_folder cold]
    write_run $folder 0 2.9e6 0
    write_run $folder 63 2.0e6 -6e-6
    lassign [run_post $folder cold 0 63] status output
    list $status [regexp -all -line {^oscillates = 1$} $output] [regexp -all -line {^oscillates = 0$} $output] \
        [regexp -all -line {^ring_pp_mv = (399\.9|400)} $output] [regexp -all -line {^f_code0_mhz = 2.9} $output] \
        [regexp -all -line {^f_code63_mhz} $output]
} -result {0 1 1 1 1 0}

test post-cold-duty {a sample with a 40% high phase reads 40%, a decaying one gives no duty} -body {
    set folder [fresh_folder cold_duty]
    lassign [signals::clock 12e-6 2e-9 2.9e6 duty 0.4] times clock
    signals::write [file join $folder code_0.dat] {time v(clk) v(vdd) v(ring)} \
        $times $clock [signals::constant $times 1.2] [signals::ring $times 2.9e6 0.2 0]
    write_run $folder 63 2.0e6 -6e-6
    lassign [run_post $folder cold 0 63] status output
    list $status [regexp -all -line {^duty_pct = } $output] [expr {abs([figure_of $output duty_pct] - 40.0) < 0.1}]
} -result {0 1 1}

test post-current {a constant 20 uA reads 20 uA} -body {
    set folder [fresh_folder current]
    lassign [signals::clock 12e-6 2e-9 2.56e6] times clock
    signals::write [file join $folder code_0.dat] {time v(clk) v(vdd) v(ring) i(vsupply)} \
        $times $clock [signals::constant $times 1.2] [signals::ring $times 2.56e6 0.2 0] \
        [signals::constant $times -20e-6]
    lassign [run_post $folder current 0] status output
    list $status [figure_of $output idd_ua] [expr {abs([figure_of $output f_code0_mhz] - 2.56) < 0.001}]
} -result {0 20 1}

test post-startup {clocks that start 3 and 5 us after their events} -body {
    set folder [fresh_folder startup]
    lassign [signals::clock 40e-6 2e-9 2.56e6 start 4e-6] times clock
    set supply [lmap time $times {expr {$time < 1e-6 ? 0.0 : min(1.2, 1.2 * ($time - 1e-6) / 1e-6)}}]
    signals::write [file join $folder supply_63.dat] {time v(clk) v(vdd) v(ring)} \
        $times $clock $supply [signals::ring $times 2.56e6 0.2 0]
    lassign [signals::clock 40e-6 2e-9 2.56e6 start 7e-6] times clock
    set enable [lmap time $times {expr {$time < 2e-6 ? 0.0 : 1.2}}]
    signals::write [file join $folder enable_63.dat] {time v(clk) v(vdd) v(ring) v(en)} \
        $times $clock [signals::constant $times 1.2] [signals::ring $times 2.56e6 0.2 0] $enable
    lassign [run_post $folder startup 63] status output
    list $status [expr {abs([figure_of $output supply_us] - 2.9905) < 0.002}] \
        [expr {abs([figure_of $output enable_us] - 5.0015) < 0.002}]
} -result {0 1 1}

# Tail current rising with a 1 us time constant from start_s, or not at all.
proc write_bias {folder name start_s final_a} {
    set times {}
    set current {}
    set supply {}
    set enable {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend times $time
        lappend current [expr {$time < $start_s ? 0.0 : $final_a * (1 - exp(-($time - $start_s) / 1e-6))}]
        lappend supply [expr {$time < 1e-6 ? 0.0 : min(1.2, 1.2 * ($time - 1e-6) / 1e-6)}]
        lappend enable [expr {$time < 2e-6 ? 0.0 : 1.2}]
    }
    signals::write [file join $folder $name.dat] {time i(vprobe) v(vdd) v(en)} $times $current $supply $enable
}

test post-bias {starts 1 us after the ramp and right at en settle in 4.9 and 3.9 us} -body {
    set folder [fresh_folder bias]
    write_bias $folder ramp 2e-6 2.7e-6
    write_bias $folder enable 2e-6 2.7e-6
    lassign [run_post $folder bias] status output
    set figures [lmap line [split $output \n] {lindex $line 2}]
    list $status [expr {abs([lindex $figures 0] - 4.902) < 0.01}] [expr {abs([lindex $figures 1] - 3.913) < 0.01}]
} -result {0 1 1}

test post-bias-dead {a bias that never starts after en fails by the run length} -body {
    set folder [fresh_folder dead]
    write_bias $folder ramp 2e-6 2.7e-6
    write_bias $folder enable 2e-6 1e-9
    lassign [run_post $folder bias] status output
    list $status [expr {[lindex [split $output \n] 1 2] > 30}]
} -result {0 1}

test post-gain {a sweep of 2 mV that moves the output 6.5 mV reads a gain of 3.25} -body {
    set folder [fresh_folder gain]
    signals::write [file join $folder gain.dat] {v-sweep v(output)} {-1e-3 1e-3} {-3.25e-3 3.25e-3}
    run_post $folder gain
} -result {0 {stage_gain = 3.25}}

test post-transfer {an output from 0.012 to 1.188 V on 1.2 V spans 1 to 99 percent} -body {
    set folder [fresh_folder transfer]
    signals::write [file join $folder transfer.dat] {v-sweep v(starve) v(vdd)} \
        {-0.21 0 0.21} {0.012 0.6 1.188} {1.2 1.2 1.2}
    run_post $folder transfer
} -result {0 {out_min_pct = 1
out_max_pct = 99}}

test post-leak-no-resistance {the leak mode needs the load resistance} -body {
    set folder [fresh_folder leak]
    lindex [run_post $folder leak] 0
} -result 1

test post-enlow {a clk that stops high is seen, one that stops low is not} -body {
    set folder [fresh_folder enlow]
    lassign [signals::clock 20e-6 2e-9 2.56e6] times clock
    set held_high [lmap time $times value $clock {expr {$time < 6e-6 ? $value : 1.2}}]
    set held_low [lmap time $times value $clock {expr {$time < 6e-6 ? $value : 0.0}}]
    set current [lmap time $times {expr {$time < 6e-6 ? -20e-6 : -50e-9}}]
    signals::write [file join $folder rise_0.dat] {time v(clk) v(vdd) v(ring) i(vsupply)} \
        $times $held_high [signals::constant $times 1.2] [signals::constant $times 0.0] $current
    signals::write [file join $folder fall_0.dat] {time v(clk) v(vdd) v(ring) i(vsupply)} \
        $times $held_low [signals::constant $times 1.2] [signals::constant $times 0.0] $current
    lassign [run_post $folder enlow 0] status output
    list $status [regexp -all -inline -line {^clk_off_pct = \S+$} $output] \
        [regexp -all -inline -line {^idd_off_ua = \S+$} $output]
} -result {0 {{clk_off_pct = 100} {clk_off_pct = 0}} {{idd_off_ua = 0.05} {idd_off_ua = 0.05}}}

# A ring at 2 MHz over 4 us with three stages. Each stage is given as
# {foot tail_low tail_saturation cascode_saturation}: foot and both
# saturation voltages steady, the common source swinging 0.1 V down to
# tail_low once a period. dip puts foot at 0 V for the first 0.5 us.
proc write_margin {folder stages {dip 0}} {
    set times {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    set columns [list $times [signals::ring $times 2e6 0.2 0]]
    set names {time ring}
    set number 0
    foreach stage $stages {
        lassign $stage foot tail_low tail_saturation cascode_saturation
        incr number
        lappend columns [lmap time $times {expr {$dip && $time < 0.5e-6 ? 0.0 : $foot}}] \
            [lmap time $times {expr {$tail_low + 0.05 * (1 + cos(2 * acos(-1) * 2e6 * $time))}}] \
            [signals::constant $times $tail_saturation] [signals::constant $times $cascode_saturation]
        lappend names foot$number tail$number vdss_tail$number vdss_cascode$number
    }
    signals::write [file join $folder margin.dat] $names {*}$columns
}

test post-margin {the tail margin of stage 2 and the cascode margin of stage 3 are the lowest} -body {
    set folder [fresh_folder margin]
    write_margin $folder {{0.30 0.60 0.15 0.12} {0.32 0.62 0.20 0.12} {0.30 0.55 0.15 0.10}}
    run_post $folder margin
} -result {0 {tail_margin_mv = 120
cascode_margin_mv = 150
margin_mv = 120}}

test post-margin-order {the same stages in the other order give the same margins} -body {
    set folder [fresh_folder margin]
    write_margin $folder {{0.30 0.55 0.15 0.10} {0.30 0.60 0.15 0.12} {0.32 0.62 0.20 0.12}}
    run_post $folder margin
} -result {0 {tail_margin_mv = 120
cascode_margin_mv = 150
margin_mv = 120}}

test post-margin-cascode {a cascode lower than its tail sets the margin} -body {
    set folder [fresh_folder margin]
    write_margin $folder {{0.30 0.40 0.10 0.06} {0.30 0.60 0.15 0.12} {0.30 0.60 0.15 0.12}}
    lindex [run_post $folder margin] 1
} -result {tail_margin_mv = 150
cascode_margin_mv = 40
margin_mv = 40}

test post-margin-settling {a dip before the last five periods does not count} -body {
    set folder [fresh_folder margin]
    write_margin $folder {{0.30 0.60 0.15 0.12} {0.30 0.60 0.15 0.12} {0.30 0.60 0.15 0.12}} 1
    lindex [run_post $folder margin] 1
} -result {tail_margin_mv = 150
cascode_margin_mv = 180
margin_mv = 150}

test post-margin-missing {a missing data file gives exit 1} -body {
    set folder [fresh_folder margin]
    lindex [run_post $folder margin] 0
} -result 1

test post-margin-columns {a stage with a missing column gives exit 1} -body {
    set folder [fresh_folder margin]
    set times {0 1e-6 2e-6}
    signals::write [file join $folder margin.dat] {time ring foot tail vdss} \
        $times {0 1 0} {0.3 0.3 0.3} {0.6 0.6 0.6} {0.1 0.1 0.1}
    lindex [run_post $folder margin] 0
} -result 1

cleanupTests
