# ============================================================================
# reltol.tcl  start-up times at two solver tolerances
# ============================================================================
# Runs the startup bench at the slow corner with reltol 1e-3 and 1e-5 and
# requires every start-up time to agree within 10%, which shows that the
# seed and not solver noise starts the ring. Writes runs/startup_reltol.txt.

source [file join [file dirname [info script]] measure.tcl]

set corner    slow
set tolerance 10.0
set report    runs/startup_reltol.txt

# Configuration copy with only the solver options changed.
proc configuration {reltol} {
    set handle [open signoff/bluro.toml r]
    set text [read $handle]
    close $handle
    if {![regsub {(options = "[^"]*)reltol=[^ "]+} $text "\\1reltol=$reltol" text]} {
        error "reltol: no reltol in the spice options of signoff/bluro.toml"
    }
    set path [file join build reltol bluro_reltol_$reltol.toml]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Start-up rows of one run, as row name and value pairs in printed order.
proc startup_times {reltol} {
    set config [configuration $reltol]
    exec signoff sim $config startup --corner $::corner >@ stdout 2>@ stderr
    set values [file join build signoff [file rootname [file tail $config]].sim.startup spec values.csv]
    set handle [open $values r]
    set result {}
    foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {$row in {startup_supply startup_enable}} {
            lappend result $row $value
        }
    }
    close $handle
    if {[llength $result] == 0} {
        error "reltol: no start-up figures in $values"
    }
    return $result
}

set coarse [startup_times 1e-3]
set fine [startup_times 1e-5]
if {[llength $coarse] != [llength $fine]} {
    error "reltol: the two runs printed different numbers of figures"
}

file mkdir [file dirname $report]
set handle [open $report w]
puts $handle "Written by make startup-reltol (bench/reltol.tcl)."
puts $handle "startup bench at $corner with the drawn bias, core and buffer extracted, reltol 1e-3 against 1e-5, agreement within $tolerance%"
puts $handle "each row's lines are codes 0 and 63, in that order"
set failures 0
foreach {row coarse_us} $coarse {fine_row fine_us} $fine {
    set difference [measure::relative_difference $coarse_us $fine_us]
    set verdict [expr {$row eq $fine_row && $difference <= $tolerance ? "agree" : "DISAGREE"}]
    if {$verdict ne "agree"} {
        incr failures
    }
    puts $handle [format "%-16s %10.4f us %10.4f us %7.2f%%  %s" $row $coarse_us $fine_us $difference $verdict]
}
close $handle

set handle [open $report r]
puts -nonewline [read $handle]
close $handle
exit [expr {$failures > 0}]
