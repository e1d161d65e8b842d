# ============================================================================
# trim.tcl  model fit, trim search and trimmed macro on transistors
# ============================================================================
# A command bench. Only the process and passive corners come from signoff's
# header, and every run sets its own supply and temperature, so the trim
# rows of one corner share one run of this script.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here wake.tcl]
source [file join $here .. model fit.tcl]

set target_hz     2.56e6
set supplies      {1.08 1.2 1.32}
set temperatures  {-20 27 85}
set extremes      {{1.08 -20} {1.08 85} {1.32 -20} {1.32 85}}
set check_codes   {0 63}
set spot_codes    {15 33}
set single_bits   {1 2 4 8 16 32}
set pairing_codes {62}
set law_codes     {0 62}
set law_points    {{1.08 27} {1.32 27} {1.2 -20} {1.2 85} {1.26 85} {1.14 -20}}
set jobs          1

# Wake runs at code 0, 1.2 V and 27 C, from power-down by en and from
# standby by stby, each named for the parameter it measures. Standby lasts
# 4 us, so the stop's time-out of at most 0.52 us and 3 us of nbias decay
# both lie before the event, and clk must stay low over the last 1 us.
set wake_runs {
    wake_pd {signal en   direction rise event 2e-6}
    wake_sb {signal stby direction fall event 4e-6}
}
set wake_after    4e-6
set wake_quiet    1e-6

# The fit never sees a check condition, so the check can fail.
foreach point $law_points {
    if {$point in $extremes} {
        puts stderr "trim: the law point $point is a check condition"
        exit 1
    }
}

# -jobs N sets how many ngspice runs go at once. signoff already gives each
# bench run a core of its own, so one at a time is the default. -fit stops
# after the code terms and the model's step from code 31 to 32, the short
# fit bench.
set fit_only 0
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -- $option {
        -jobs   {set argv [lassign $argv jobs]}
        -fit    {set fit_only 1}
        default {
            puts stderr "trim: unknown option $option (use -jobs N or -fit)"
            exit 1
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "trim: -jobs needs a whole number of at least 1"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set root [pwd]
set run_dir [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)

# The netlist holds the macro's own cells, and the decks need the kit's
# drivers and clk load besides.
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file isfile $stdcells]} {
    puts stderr "trim: no standard-cell netlist at $stdcells"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

proc write_spiceinit {} {
    set handle [open [file join $::run_dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set numdgt=10"
    foreach osdi [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $osdi"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$::root' )"
    close $handle
}

# The corner's header without its supply and temperature.
proc read_header {} {
    set handle [open $::env(SIGNOFF_HEADER) r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    close $handle
    return [join $lines \n]
}

proc run_name {code vdd temp} {
    format "run_%02d_%s_%s" $code $vdd $temp
}

# Deck name.sp in the run folder: title, the corner's header at the given
# supply and temperature, the netlist and the kit cells, then body.
proc write_run_deck {name title vdd temp body} {
    set handle [open [file join $::run_dir $name.sp] w]
    puts $handle $title
    puts $handle $::header
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include $::stdcells"
    puts $handle $body
    close $handle
    return $name
}

# Off trim plates
# An off plate follows its output through its capacitor. From the operating
# point's 0 V it swings below vss, and its switch conducts on every low
# swing until the plate has pumped up, which keeps the frequency at code 0
# up to about 0.2% high for several microseconds. Every off plate therefore
# starts at the outputs' level, from which a run reads the settled
# frequency at once. The plate nets are taken by their extracted names from
# the netlist, because ngspice stops on an .ic of a net that it lacks, as
# under a wiring fault that merges a plate away.
proc plate_nets {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set nets [lsort -unique [regexp -all -inline {\mxload_o[123][pn]_xtrim_plate[0-5]\M} $text]]
    if {[llength $nets] == 0} {
        error "trim: no trim plate nets (xload_*_xtrim_plate*) in $netlist"
    }
    return $nets
}

proc plate_conditions {code} {
    set conditions {}
    foreach net $::plates {
        set bit [string index $net end]
        if {!(($code >> $bit) & 1)} {
            lappend conditions "v(xdut.xcore.$net)={vdd-0.28}"
        }
    }
    if {[llength $conditions] == 0} {
        return ""
    }
    return ".ic [join $conditions { }]"
}

# A run lasts frequency_stop, from the deck's period estimate, unless stop
# gives its length; such a run is named apart so that both keep their logs.
proc write_deck {code vdd temp {stop ""}} {
    set name [run_name $code $vdd $temp]
    set length "{frequency_stop}"
    if {$stop ne ""} {
        append name _long
        set length [format %.4g $stop]
    }
    return [write_run_deck $name "BLURO trim run of code $code at $vdd V and $temp C" $vdd $temp \
        [string map [list @NAME@ $name @CODE@ $code @LENGTH@ $length @PLATES@ [plate_conditions $code]] {
.include bench/macro.spice

vsupply  supply  0 {vdd}
vlogic   logic   0 {vdd}
venable  en_in   0 {vdd}
vstandby stby_in 0 0
.ic v(xdut.outp)={vdd-0.23} v(xdut.outn)={vdd-0.33} v(xdut.xbuffer.held)=0 v(xdut.xbias.run)={vdd}
@PLATES@
.tran 1n @LENGTH@ 0 3n

.control
set codes  = ( @CODE@ )
set prefix = @NAME@
set extra  = ( )
source bench/runs.control
.endc
.end}]]
}

# A wake run starts from the stopped state's operating point, with no
# initial condition on the ring. Its command edge takes 10 ns, through the
# kit buffer that drives the pin.
proc write_wake_deck {name} {
    set run [dict get $::wake_runs $name]
    dict with run {}
    set edge [format %.4g [expr {$event + 10e-9}]]
    set stop [format %.4g [expr {$event + $::wake_after}]]
    if {$signal eq "en"} {
        set sources "venable  en_in   0 PWL(0 0 $event 0 $edge {vdd})\nvstandby stby_in 0 0"
    } else {
        set sources "venable  en_in   0 {vdd}\nvstandby stby_in 0 PWL(0 {vdd} $event {vdd} $edge 0)"
    }
    return [write_run_deck $name "BLURO trim bench wake run $name at 1.2 V and 27 C" 1.2 27 \
        [string map [list @NAME@ $name @SIGNAL@ $signal @SOURCES@ $sources @STOP@ $stop] {
.include bench/macro.spice

vsupply  supply  0 {vdd}
vlogic   logic   0 {vdd}
@SOURCES@
.tran 1n @STOP@ 0 3n

.control
set codes  = ( 0 )
set prefix = @NAME@
set extra  = ( v(@SIGNAL@) )
source bench/runs.control
.endc
.end}]]
}

# Seconds from the event of a wake run to clk's first rising edge
proc read_wake {name} {
    set run [dict get $::wake_runs $name]
    dict with run {}
    check_log $name
    wake::from_file ${name}_0.dat $direction $::wake_quiet "$name ($signal)"
}

# ngspice copies its output into the run's log through a pipe. The pipe's
# end of file marks the end of the run.
proc start_run {name} {
    set channel [open |[list ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    set ::log_of($channel) [open $name.log w]
    fileevent $channel readable [list collect_run $channel $name]
}

proc collect_run {channel name} {
    puts -nonewline $::log_of($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $::log_of($channel)
    unset ::log_of($channel)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::run_failures "$name: ngspice stopped ($message)"
    }
    incr ::running -1
    set ::finished $name
}

# Runs every point not yet measured, then reads each one's frequency. A
# ring slower than the deck's estimate, as under a wiring fault, can end its
# run before ten settled periods. Such a point is run once more, fourteen of
# its measured periods long, and must settle then. also names decks already
# written that run in the same batch and are read by their callers.
proc simulate {points {also {}}} {
    set queue {}
    foreach point $points {
        lassign $point code vdd temp
        set name [run_name $code $vdd $temp]
        if {![info exists ::measured($code,$vdd,$temp)] && $name ni $queue} {
            write_deck $code $vdd $temp
            lappend queue $name
            set ::point_of($name) [list $code $vdd $temp]
        }
    }
    run_all [concat $queue $also]

    set longer {}
    foreach name $queue {
        lassign $::point_of($name) code vdd temp
        check_log $name
        set run [read_run $name $code]
        if {[dict get $run settled]} {
            set ::measured($code,$vdd,$temp) [dict get $run frequency]
            continue
        }
        set stop [expr {14 * [dict get $run period]}]
        if {$stop <= 1.05 * [dict get $run end]} {
            error "trim: $name: ring amplitude not settled, run not counted"
        }
        set long [write_deck $code $vdd $temp $stop]
        lappend longer $long
        set ::point_of($long) [list $code $vdd $temp]
    }
    run_all $longer

    foreach name $longer {
        lassign $::point_of($name) code vdd temp
        check_log $name
        set run [read_run $name $code]
        if {![dict get $run settled]} {
            error "trim: $name: ring amplitude not settled, run not counted"
        }
        set ::measured($code,$vdd,$temp) [dict get $run frequency]
    }
}

# At most jobs ngspice processes at a time
proc run_all {names} {
    set ::running 0
    set ::run_failures {}
    set waiting $names
    while {[llength $waiting] > 0 || $::running > 0} {
        while {$::running < $::jobs && [llength $waiting] > 0} {
            start_run [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            incr ::running
        }
        vwait ::finished
    }
    if {[llength $::run_failures] > 0} {
        error "trim: [join $::run_failures {; }]"
    }
}

proc check_log {name} {
    set handle [open $name.log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|ic on non-existent node} $line]} {
            error "trim: $name: $line"
        }
    }
}

# Whether the ring settled, with its frequency if it did, and otherwise the
# mean of its last two periods and the run's end. A run with fewer than two
# clk periods stops the bench.
proc read_run {name code} {
    set table [measure::read_table ${name}_$code.dat]
    set times [measure::column $table 0]
    set clock [measure::column $table 1]
    set supply [lindex [measure::column $table 2] end]
    set ring [measure::column $table 3]
    if {[measure::oscillating $times $clock $supply $ring]} {
        return [dict create settled 1 frequency [measure::frequency $times $ring]]
    }
    set edges [measure::crossings $times $clock [expr {$supply / 2.0}] rise]
    if {[llength $edges] < 3} {
        error "trim: $name: [expr {max([llength $edges] - 1, 0)}] clk periods, run not counted"
    }
    dict create settled 0 period [measure::mean [measure::periods [lrange $edges end-2 end]]] \
        end [lindex $times end]
}

proc frequency {code {vdd 1.2} {temp 27}} {
    if {![info exists ::measured($code,$vdd,$temp)]} {
        error "trim: code $code at $vdd V, $temp C was not simulated"
    }
    return $::measured($code,$vdd,$temp)
}

# Prints a parameter set's frequency beside the transistor run's at each
# point {code vdd temp} and gives each deviation as the named figure.
proc compare_model {parameters label figure_name points} {
    foreach point $points {
        lassign $point code vdd temp
        set transistor_hz [frequency $code $vdd $temp]
        set model_hz [fit::frequency $parameters $code $vdd $temp]
        puts [format "code %d at %s V, %s C: %s %.6f MHz, transistors %.6f MHz" \
            $code $vdd $temp $label [expr {$model_hz / 1e6}] [expr {$transistor_hz / 1e6}]]
        figure $figure_name [measure::deviation $model_hz $transistor_hz]
    }
}

# ----------------------------------------------------------------------------
# Search of the trim FSM on the model
# ----------------------------------------------------------------------------

proc search {parameter_file} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "trim: $tool is not on the path"
        }
    }
    set sources [lmap file {bench/trim_tb.sv model/bluro.sv rtl/bluro_trim.sv} {
        file join $::root $file
    }]
    foreach file $sources {
        if {![file isfile $file]} {
            error "trim: no source $file"
        }
    }
    set image [file join $::run_dir trim_tb.vvp]
    if {[catch {exec iverilog -g2012 -s trim_tb -o $image \
            -DPARAMETER_FILE=\"$parameter_file\" {*}$sources 2>@1} message]} {
        error "trim: the search bench does not compile: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set handle [open search.log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "trim: the search bench stopped (see search.log): $output"
    }
    return [fit::figures $output {done fail trim_code model_frequency_hz}]
}

# ----------------------------------------------------------------------------
# Fit, search, then the chosen code on transistors
# ----------------------------------------------------------------------------
if {[catch {
    cd $run_dir
    write_spiceinit
    set header [read_header]
    set plates [plate_nets $env(SIGNOFF_NETLIST)]
    set origin "written by the trim bench at corner $corner (process $env(SIGNOFF_PROCESS))"

    # code terms and wake times at 1.2 V and 27 C
    set wake_names {}
    if {!$fit_only} {
        set wake_names [lmap name [dict keys $wake_runs] {write_wake_deck $name}]
    }
    simulate [lmap code [list 0 {*}$single_bits {*}$pairing_codes] {list $code 1.2 27}] $wake_names
    set parameters [fit::code_terms [frequency 0] [lmap code $single_bits {frequency $code}] \
        [lmap code $pairing_codes {list $code [frequency $code]}]]
    figure f0_mhz [expr {[dict get $parameters f0] / 1e6}]
    foreach bit {0 1 2 3 4 5} {
        figure c$bit [dict get $parameters c$bit]
    }
    figure a5 [dict get $parameters a5]
    foreach name $wake_names {
        dict set parameters $name [read_wake $name]
        figure ${name}_us [expr {1e6 * [dict get $parameters $name]}]
    }

    # search, where the supply and temperature terms drop out
    set search_parameters $parameters
    foreach name [concat $fit::law_names $fit::slope_names] {
        dict set search_parameters $name 0.0
    }
    figure model_step_31_32_pct [measure::step [fit::frequency $search_parameters 31 1.2 27] \
        [fit::frequency $search_parameters 32 1.2 27]]
    if {$fit_only} {
        exit 0
    }
    set search_file [file join $run_dir search.par]
    fit::write_parameters $search_file $search_parameters \
        "$origin\ncode terms only, for the search at 1.2 V and 27 C"
    set result [search $search_file]
    set code [expr {int([dict get $result trim_code])}]
    set model_hz [dict get $result model_frequency_hz]
    set equation_hz [fit::frequency $search_parameters $code 1.2 27]
    if {abs($model_hz - $equation_hz) > 1e-9 * $equation_hz} {
        error "trim: the model gives $model_hz Hz at code $code, the fit's equation $equation_hz Hz"
    }
    figure trim_code $code
    figure search_error_pct [measure::deviation $model_hz $target_hz]
    if {[dict get $result done] != 1} {
        error "trim: the search ended without DONE (see search.log)"
    }

    # A search that ends with FAIL set stops the bench here with exit code 0,
    # because signoff voids every figure of a command that fails. The
    # search_error row then fails on its figure, and the rows that need the
    # chosen code fail as not measured.
    if {[dict get $result fail] != 0} {
        puts "trim: the search ended with FAIL set at code $code, so no transistor run is made at that code"
        exit 0
    }

    # chosen code over supply and temperature, the law codes off nominal, and
    # codes 0 and 63 at the extremes
    set points {}
    foreach vdd $supplies {
        foreach temp $temperatures {
            lappend points [list $code $vdd $temp]
        }
    }
    foreach law_code $law_codes {
        foreach point $law_points {
            lappend points [list $law_code {*}$point]
        }
    }
    foreach check $check_codes {
        foreach extreme $extremes {
            lappend points [list $check {*}$extreme]
        }
    }
    foreach spot $spot_codes {
        lappend points [list $spot 1.2 27]
    }
    simulate $points

    set trimmed [frequency $code]
    figure f_trimmed_mhz [expr {$trimmed / 1e6}]
    figure trimmed_error_pct [measure::deviation $trimmed $target_hz]
    foreach vdd $supplies {
        foreach temp $temperatures {
            set frequency_hz [frequency $code $vdd $temp]
            puts "code $code at $vdd V, $temp C: [format %.6f [expr {$frequency_hz / 1e6}]] MHz"
            figure vt_error_pct [measure::deviation $frequency_hz $target_hz]
            if {$vdd != 1.2 || $temp != 27} {
                figure drift_pct [measure::deviation $frequency_hz $trimmed]
            }
        }
    }

    # supply and temperature law of each law code, then its slope in the load
    foreach law_code $law_codes {
        set law($law_code) [fit::code_law [frequency $law_code] [lmap point $law_points {
            list {*}$point [frequency $law_code {*}$point]
        }]]
        figure kv_code$law_code [dict get $law($law_code) kv]
    }
    lassign $law_codes low high
    set parameters [dict merge $parameters [fit::law_terms \
        $law($low) [fit::load $parameters $low] $law($high) [fit::load $parameters $high]]]
    foreach name [concat $fit::law_names $fit::slope_names] {
        figure $name [dict get $parameters $name]
    }
    fit::write_parameters [file join $run_dir model.par] $parameters $origin

    # Model against transistors at every run that the fit did not use: codes
    # 0 and 63 and the chosen code at the extremes, the chosen code's other
    # runs, and two codes at 1.2 V and 27 C that pair bit 5 and that do not.
    set fitted {}
    foreach fit_code [list 0 {*}$single_bits {*}$pairing_codes] {
        lappend fitted [list $fit_code 1.2 27]
    }
    foreach law_code $law_codes {
        foreach point $law_points {
            lappend fitted [list $law_code {*}$point]
        }
    }
    set checks {}
    foreach point $points {
        if {$point ni $fitted && $point ni $checks} {
            lappend checks $point
        }
    }
    foreach check $check_codes {
        foreach extreme $extremes {
            if {[list $check {*}$extreme] ni $checks} {
                error "trim: code $check at $extreme is not among the checks"
            }
        }
    }
    compare_model $parameters model model_error_pct $checks

    # The corner's recorded parameter set, the model view delivered with the
    # macro, against every transistor run of this bench
    set delivered_file [file join $root tests cases model_$corner.par]
    set delivered [fit::read_parameters $delivered_file]
    compare_model $delivered "recorded set" delivered_error_pct \
        [lmap key [lsort -dictionary [array names ::measured]] {split $key ,}]
} message]} {
    puts stderr $message
    exit 1
}
