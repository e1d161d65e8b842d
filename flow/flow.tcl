# ============================================================================
# flow.tcl  runs the stock OpenROAD flow on the trim FSM
# ============================================================================
# Usage: tclsh flow/flow.tcl ?NAME=VALUE ...?
# Each NAME=VALUE is handed to the ORFS make call, after the design's own
# configuration.

set root  [file normalize [file join [file dirname [info script]] ..]]
set work  [file join $root build flow]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time is missing"
}
if {![file isfile [file join $root rtl bluro_trim.sv]]
        && [lsearch -glob $argv VERILOG_FILES=*] < 0} {
    fail "rtl/bluro_trim.sv is missing"
}

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
# Every run starts from an empty folder, because ORFS reuses any result
# it finds and old reports would pass for new ones.
file delete -force $work
file mkdir $work
set log  [file join $work flow.log]
set time [file join $work time.raw]

set command [list /usr/bin/time -f "%e %U %S" -o $time \
    make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=$cores \
    {*}$argv finish]

puts "flow: [join $command]"
set status [catch {exec {*}$command >& $log} message]
if {$status} {
    catch {puts stderr [exec tail -n 30 $log]}
    fail "ORFS stopped, see $log"
}

# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------
set handle [open $time r]
set fields [lindex [split [string trim [read $handle]] \n] end]
close $handle
if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]} {
    fail "unreadable run time in $time"
}
lassign $fields wall user system
set cpu [expr {$user + $system}]

set handle [open [file join $work time.txt] w]
puts $handle "# written by tclsh flow/flow.tcl"
puts $handle "wall_s = $wall"
puts $handle "cpu_s  = [format %.2f $cpu]"
close $handle

puts "flow: finished in $wall s wall, [format %.1f $cpu] s CPU, on $cores cores"
