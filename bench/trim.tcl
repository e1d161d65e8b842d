# ============================================================================
# trim.tcl  trim search on transistors, then supply and temperature
# ============================================================================
# A command bench: signoff supplies the corner's model header and the leaf
# cells, and this script runs one ngspice transient of the whole macro for
# each code the search asks for, all at 1.2 V and 27 C, then the chosen code
# over the supply and temperature range.

source [file join [file dirname [info script]] measure.tcl]

set target_hz    2.56e6
set supplies     {1.08 1.2 1.32}
set temperatures {-20 27 85}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set root [pwd]
set run_dir $env(SIGNOFF_DIR)

# The netlist holds the macro's own cells, and the decks need the kit's
# drivers and clk load besides.
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file isfile $stdcells]} {
    puts stderr "trim: no standard-cell netlist at $stdcells"
    exit 1
}

# ----------------------------------------------------------------------------
# Simulation set-up
# ----------------------------------------------------------------------------

# Kit models in the run folder, project root on the source path.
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

# The corner's header with its supply and temperature replaced.
proc header {vdd temp} {
    set handle [open $::env(SIGNOFF_HEADER) r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    close $handle
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Frequency of one code at one supply and temperature, in Hz. A run whose
# ring amplitude has not settled stops the bench.
proc code_frequency {code {vdd 1.2} {temp 27}} {
    if {[info exists ::measured($code,$vdd,$temp)]} {
        return $::measured($code,$vdd,$temp)
    }
    set name [format "run_%02d_%s_%s" $code $vdd $temp]
    set deck [file join $::run_dir $name.sp]
    set handle [open $deck w]
    puts $handle "BLURO trim run of code $code at $vdd V and $temp C"
    puts $handle [header $vdd $temp]
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include $::stdcells"
    puts $handle [string map [list @NAME@ $name @CODE@ $code] {
.include bench/macro.spice
.option method=gear reltol=1e-4

vsupply supply 0 {vdd}
vlogic  logic  0 {vdd}
venable en_in  0 {vdd}
.ic v(xdut.outp)={vdd-0.05} v(xdut.outn)={vdd-0.2}

.control
set codes  = ( @CODE@ )
set stop   = 8u
set prefix = @NAME@
set extra  = ( )
source bench/runs.control
.endc
.end}]
    close $handle

    set log [file join $::run_dir $name.log]
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} message]} {
        error "trim: ngspice failed on code $code at $vdd V, $temp C: $message (see $log)"
    }

    set table [measure::read_table [file join $::run_dir ${name}_$code.dat]]
    set times [measure::column $table 0]
    set clock [measure::column $table 1]
    set supply [lindex [measure::column $table 2] end]
    if {![measure::oscillating $times $clock $supply [measure::column $table 3]]} {
        error "trim: code $code at $vdd V, $temp C: ring amplitude not settled, run not counted"
    }
    set ::measured($code,$vdd,$temp) [measure::frequency $times $clock $supply]
    return $::measured($code,$vdd,$temp)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ----------------------------------------------------------------------------
# Search, then supply and temperature
# ----------------------------------------------------------------------------
if {[catch {
    cd $run_dir
    write_spiceinit

    set code [measure::search ::code_frequency]
    set trimmed [code_frequency $code]
    figure trim_code $code
    figure f_trimmed_mhz [expr {$trimmed / 1e6}]
    figure trimmed_error_pct [measure::deviation $trimmed $target_hz]

    foreach vdd $supplies {
        foreach temp $temperatures {
            set frequency_hz [code_frequency $code $vdd $temp]
            figure vt_error_pct [measure::deviation $frequency_hz $target_hz]
            figure drift_pct [measure::deviation $frequency_hz $trimmed]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
