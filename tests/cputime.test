# ============================================================================
# cputime.test  run spans and transients of a known sign-off tree
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cputime [file join $here .. bench cputime.tcl]

# ----------------------------------------------------------------------------
# Fake trees
# ----------------------------------------------------------------------------

proc run_cputime {root} {
    set code [catch {exec tclsh $::cputime $root 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
    } else {
        set status 0
    }
    return [list $status $output]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A tree with one signoff run folder; returns the run folder.
proc fresh_tree {name {run bluro}} {
    removeDirectory $name
    set root [makeDirectory $name]
    set folder [file join $root build signoff $run]
    write_file [file join $folder .signoff] ""
    write_file [file join $folder report.json] "{}\n"
    return $folder
}

# The log is last changed the given seconds after the whole second that
# follows its birth, so its span is at least that and less than a second
# more. A zero span leaves the log as written.
proc ended_after {log seconds} {
    if {$seconds != 0} {
        file mtime $log [expr {[exec stat -c %W $log] + 1 + $seconds}]
    }
}

proc tool_log {folder name command seconds {text ""}} {
    write_file [file join $folder $name.log.cmd] "cd $folder && $command\n"
    ended_after [write_file [file join $folder $name.log] $text] $seconds
}

# A data file as wrdata writes it with wr_vecnames and wr_singlescale.
proc data_file {path names stop_s} {
    set text " [join $names {  }]\n"
    foreach time [list 0.0 [expr {$stop_s / 2.0}] $stop_s] {
        append text [format " %.10e" $time]
        foreach name [lrange $names 1 end] {
            append text [format "  %.10e" 1.2]
        }
        append text "\n"
    }
    write_file $path $text
}

proc deck_run {folder seconds args} {
    write_file [file join $folder run.sp] "* deck\n"
    tool_log $folder run "stdbuf -oL ngspice -b $folder/run.sp" $seconds
    tool_log $folder post "bash -e -o pipefail -c 'tclsh bench/post.tcl frequency 4 59'" 0
    foreach {name stop_s} $args {
        data_file [file join $folder $name] {time v(clk) v(vdd) ring} $stop_s
    }
}

# Runs that a command bench starts itself, without a .cmd of their own.
proc command_run {folder name seconds stop_s} {
    write_file [file join $folder $name.sp] "* deck\n"
    ended_after [write_file [file join $folder $name.log] "ngspice\n"] $seconds
    data_file [file join $folder ${name}_0.dat] {time v(clk) v(vdd) ring} $stop_s
}

# Cells of a table row, without the bars.
proc row_of {output name} {
    foreach line [split $output \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $name} {
            return [lrange $cells 1 end]
        }
    }
    return ""
}

# Each span is exact to a whole second above, and minutes are printed to
# two places.
proc near {value minutes spans} {
    expr {$value >= $minutes - 0.005 && $value <= $minutes + $spans / 60.0 + 0.005}
}

# ----------------------------------------------------------------------------
# A whole run with one fault
# ----------------------------------------------------------------------------
# osc at tt: 2 min and two 8 us transients; osc at slow: 1 min and one
# 6 us transient. gain: half a minute of DC. trim: runs of 4 and 3 min in
# a 10 min command. fsm: 1.5 min of wall time. flow: 6 min of wall time
# and its own count of 20 CPU-minutes. The fault: a 5 min layout build
# and a 5 min run in a copy whose own signoff ran for 15 min.

set run [fresh_tree whole]
set spec [file join $run spec]
deck_run [file join $spec osc tt] 120 code_4.dat 8e-6 code_59.dat 8e-6
deck_run [file join $spec osc slow] 60 code_4.dat 6e-6
deck_run [file join $spec gain tt] 30
data_file [file join $spec gain tt gain.dat] {v-sweep output} 1e-3

set trim [file join $spec trim tt]
tool_log $trim command "bash -e -o pipefail -c 'tclsh bench/trim.tcl'" 600
command_run $trim run_00_1.2_27 240 8e-6
command_run $trim run_04_1.2_27 180 4e-6
write_file [file join $trim search.log] "DONE\n"

tool_log [file join $spec fsm fsm] command "bash -e -o pipefail -c 'tclsh bench/fsm.tcl'" 90
tool_log [file join $spec flow flow] command "bash -e -o pipefail -c 'tclsh bench/flow.tcl'" 360 \
    "flow: finished in 300 s wall, 1200.0 s CPU, on 8 cores\n"

set fault [file join $run faults trim_bit5_plate]
tool_log $fault patch "patch -p1 --batch --forward -i tests/faults/trim_bit5_plate.patch" 0
tool_log $fault build "bash -eo pipefail -c 'make layout'" 300
tool_log $fault run "/opt/signoff/bin/signoff run signoff/bluro.toml --only =spec" 900
write_file [file join $fault run .signoff] ""
set copy [file join $fault run spec trim tt]
tool_log $copy command "bash -e -o pipefail -c 'tclsh bench/trim.tcl'" 400
command_run $copy run_32_1.2_27 300 8e-6

lassign [run_cputime [file dirname $run]/../..] whole_status whole_output

test cputime-status {a whole tree gives a table and exit 0} -body {
    list $whole_status [regexp -line {^## .*core-minutes, from each one-thread run's start and end$} $whole_output]
} -result {0 1}

test cputime-deck {deck runs and their transients} -body {
    lassign [row_of $whole_output "bluro osc"] runs transients simulated core
    list $runs $transients $simulated [near $core 3.0 2]
} -result {2 3 22.00 1}

test cputime-not-transient {a DC data file is no transient} -body {
    lassign [row_of $whole_output "bluro gain"] runs transients simulated core share wall
    list $runs $transients $simulated [near $core 0.5 1] $wall
} -result {1 0 0.00 1 0.00}

test cputime-command-bench {runs a command starts count, the command's wall does not} -body {
    lassign [row_of $whole_output "bluro trim"] runs transients simulated core share wall notes
    list $runs $transients $simulated [near $core 7.0 2] $wall \
        [regexp {^runs started by tclsh bench/trim.tcl, 1 command of 10.0[0-2] wall minutes, not summed$} $notes]
} -result {2 2 12.00 1 {} 1}

test cputime-wall {a command without ngspice gives its wall time} -body {
    lassign [row_of $whole_output "bluro fsm"] runs transients simulated core share wall notes
    list $runs $transients $core [near $wall 1.5 1] [regexp {^\d+\.\d\d$} $wall] $notes
} -result {0 0 0.00 1 1 {wall time of tclsh bench/fsm.tcl}}

test cputime-flow {the flow's own CPU count is given beside its wall time} -body {
    lassign [row_of $whole_output "bluro flow"] runs transients simulated core share wall notes
    list [near $wall 6.0 1] $notes
} -result {1 {wall time of tclsh bench/flow.tcl; its own count 20.00 CPU-minutes}}

test cputime-fault {a fault's copy is one row, without its nested signoff's wall} -body {
    lassign [row_of $whole_output "fault trim_bit5_plate"] runs transients simulated core share wall notes
    list $runs $transients $simulated [near $core 5.0 1] [near $wall 5.0 2] \
        [string match "wall time of make layout, patch; runs started by tclsh bench/trim.tcl, 1 command of *" $notes]
} -result {1 1 8.00 1 1 1}

test cputime-total {the total adds every row, and the shares reach 100%} -body {
    lassign [row_of $whole_output Total] runs transients simulated core share wall
    list $runs $transients $simulated [near $core 15.5 6] $share [near $wall 12.5 7]
} -result {6 6 42.00 1 100.0% 1}

test cputime-cpu-share {a measured CPU time is shared by core-minutes and wall minutes} -body {
    set code [catch {exec tclsh $::cputime [file dirname $run]/../.. 100 2>@1} output]
    lassign [row_of $output Total] runs transients simulated core share wall total_cpu
    set held [expr {$core + $wall}]
    set result [list $code $total_cpu]
    foreach part {"bluro osc" "bluro trim" "bluro fsm"} {
        lassign [row_of $output $part] runs transients simulated core share wall cpu
        set part_held [expr {$core + ($wall eq "" ? 0 : $wall)}]
        lappend result [expr {abs($cpu - 100.0 * $part_held / $held) < 0.1}]
    }
    lassign [row_of $output "bluro osc"] - - - - - - osc_cpu
    lassign [row_of $output "bluro trim"] - - - - - - trim_cpu
    lappend result [expr {$trim_cpu > 2 * $osc_cpu && $osc_cpu > 8 && $osc_cpu < 14}]
} -result {0 100.0 1 1 1 1}

test cputime-cpu-not-a-number {a measured CPU time that is no positive number gives exit 1} -body {
    set code [catch {exec tclsh $::cputime [file dirname $run]/../.. -5 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [string match "*is not a positive number of minutes*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# What must fail
# ----------------------------------------------------------------------------

test cputime-no-tree {a root without build/signoff gives exit 1} -body {
    removeDirectory empty
    run_cputime [makeDirectory empty]
} -match glob -result {1 {*holds no build/signoff folder*}}

test cputime-garbled-data {a cut last line of a data file gives exit 1} -body {
    set folder [file join [fresh_tree garbled] spec osc tt]
    deck_run $folder 60 code_4.dat 8e-6
    set handle [open [file join $folder code_4.dat] a]
    puts -nonewline $handle " 8.0010000000e-06  1.19"
    close $handle
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*last line of*code_4.dat has 2 fields under 4 names*}}

test cputime-no-header {a data file without vector names gives exit 1} -body {
    set folder [file join [fresh_tree headless] spec osc tt]
    deck_run $folder 60
    write_file [file join $folder code_4.dat] " 0.0 1.2\n 8e-6 1.2\n"
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*code_4.dat has no header line of vector names*}}

test cputime-swapped {a log last changed before its birth gives exit 1} -body {
    set folder [file join [fresh_tree swapped] spec osc tt]
    deck_run $folder -120 code_4.dat 8e-6
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*run.log was last changed * s before it was created*}}

test cputime-no-birth {a file system without birth times gives exit 1} -body {
    set folder [file join [fresh_tree unborn] spec osc tt]
    deck_run $folder 60 code_4.dat 8e-6
    set bin [makeDirectory fake_stat]
    write_file [file join $bin stat] "#!/bin/sh\n[auto_execok stat] \"\$@\" | sed 's/^\[^ \]* /0 /'\n"
    file attributes [file join $bin stat] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set result [run_cputime [file join $folder .. .. .. .. .. ..]]
    set ::env(PATH) $path
    set result
} -match glob -result {1 {*run.log has no birth time*}}

test cputime-orphan-data {data files with no ngspice run give exit 1} -body {
    set folder [file join [fresh_tree orphan] spec fsm fsm]
    tool_log $folder command "bash -e -o pipefail -c 'tclsh bench/fsm.tcl'" 30
    data_file [file join $folder stray.dat] {time v(clk)} 1e-6
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*holds 1 data files but no ngspice run*}}

test cputime-unknown-folder {a bench folder with no run gives exit 1} -body {
    set folder [file join [fresh_tree unknown] spec osc tt]
    write_file [file join $folder notes.txt] "\n"
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*holds neither an ngspice run nor a command*}}

test cputime-never-started {a command file without its log gives exit 1} -body {
    set folder [file join [fresh_tree waiting] spec osc tt]
    deck_run $folder 60 code_4.dat 8e-6
    file delete [file join $folder run.log]
    run_cputime [file join $folder .. .. .. .. .. ..]
} -match glob -result {1 {*run.log.cmd has no log beside it*}}

test cputime-not-a-run {a folder without the .signoff mark gives exit 1} -body {
    set run [fresh_tree unmarked]
    file delete [file join $run .signoff]
    run_cputime [file join $run .. .. ..]
} -match glob -result {1 {*is not a signoff run folder*}}

cleanupTests
