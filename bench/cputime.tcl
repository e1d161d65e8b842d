# ============================================================================
# cputime.tcl  core-minutes of a sign-off tree, by bench and fault
# ============================================================================
# Usage: tclsh bench/cputime.tcl [ROOT [CPU_MINUTES]]
# Every ngspice run is one thread, so the span from its log's birth to the
# log's last change is the core time it held. The kernel's own CPU count of
# a run is not kept anywhere in the tree.

proc fail {message} {
    error $message {} CPUTIME
}

# ----------------------------------------------------------------------------
# Reading the tree
# ----------------------------------------------------------------------------

# Birth and last change of each file, in seconds, from one stat call.
proc spans {files} {
    set result [dict create]
    if {[llength $files] == 0} {
        return $result
    }
    if {[catch {exec stat -c {%.9W %.9Y %n} -- {*}$files} output]} {
        fail "stat failed: $output"
    }
    foreach line [split $output \n] {
        if {![regexp {^(\S+) (\S+) (.*)$} $line -> birth change file]} {
            fail "unreadable stat line: $line"
        }
        if {![string is double -strict $birth] || $birth <= 0} {
            fail "$file has no birth time, so its run has no start (the file system must keep birth times)"
        }
        if {$change < $birth} {
            fail "$file was last changed [format %.1f [expr {$birth - $change}]] s before it was created"
        }
        dict set result $file [expr {$change - $birth}]
    }
    if {[dict size $result] != [llength $files]} {
        fail "stat gave [dict size $result] times for [llength $files] files"
    }
    return $result
}

# Words of a line that Python's shlex.join wrote.
proc shell_words {line} {
    set words {}
    set word ""
    set started 0
    set quote ""
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quote eq "'"} {
            if {$char eq "'"} {
                set quote ""
            } else {
                append word $char
            }
        } elseif {$quote eq "\""} {
            if {$char eq "\""} {
                set quote ""
            } elseif {$char eq "\\"} {
                append word [string index $line [incr index]]
            } else {
                append word $char
            }
        } elseif {$char eq "'" || $char eq "\""} {
            set quote $char
            set started 1
        } elseif {$char eq "\\"} {
            append word [string index $line [incr index]]
            set started 1
        } elseif {[string is space $char]} {
            if {$started} {
                lappend words $word
                set word ""
                set started 0
            }
        } else {
            append word $char
            set started 1
        }
    }
    if {$quote ne ""} {
        fail "unbalanced quote in: $line"
    }
    if {$started} {
        lappend words $word
    }
    return $words
}

# What a NAME.log.cmd ran: {ngspice}, {signoff}, or {command DESCRIPTION}.
proc command_of {file} {
    set handle [open $file r]
    set line [string trim [read $handle]]
    close $handle
    set words [shell_words $line]
    if {[lindex $words 0] ne "cd" || [lindex $words 2] ne "&&" || [llength $words] < 4} {
        fail "$file does not hold 'cd FOLDER && COMMAND': $line"
    }
    set argv [lrange $words 3 end]

    # stdbuf only sets the buffering of the tool after it.
    if {[file tail [lindex $argv 0]] eq "stdbuf"} {
        set argv [lrange $argv 1 end]
        while {[string match -* [lindex $argv 0]]} {
            set argv [lrange $argv 1 end]
        }
    }
    set program [file tail [lindex $argv 0]]
    switch -- $program {
        ngspice {return ngspice}
        signoff {return signoff}
        bash - sh {
            set script [lindex $argv [expr {[lsearch -exact $argv -c] + 1}]]
            if {[lsearch -exact $argv -c] < 0 || $script eq ""} {
                fail "$file runs a shell with no -c line"
            }
            return [list command [lrange [shell_words $script] 0 1]]
        }
        "" {fail "$file names no program"}
        default {return [list command $program]}
    }
}

# Last time of a data file that wrdata wrote with wr_vecnames, or "" where
# its first column is not time.
proc data_length {file} {
    set handle [open $file r]
    set header [regexp -all -inline {\S+} [gets $handle]]
    set size [file size $file]
    seek $handle [expr {max(0, $size - 8192)}]
    set tail [read $handle]
    close $handle

    if {[llength $header] == 0 || [string is double -strict [lindex $header 0]]} {
        fail "$file has no header line of vector names"
    }
    set lines [lmap line [split $tail \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    set last [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $last] != [llength $header]} {
        fail "the last line of $file has [llength $last] fields under [llength $header] names"
    }
    foreach field $last {
        if {![string is double -strict $field]} {
            fail "the last line of $file holds '$field', not a number"
        }
    }
    if {[lindex $header 0] ne "time"} {
        return ""
    }
    set length [lindex $last 0]
    if {$length <= 0} {
        fail "$file ends at time $length"
    }
    return $length
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each row holds: runs, transients, simulated_s, core_s, wall_s, tools
# (commands timed by wall clock), holding (count and wall of the commands
# that started the row's ngspice runs) and cpu_s (a command's own count of
# its CPU time).

set rows [dict create]

proc row_add {row key value} {
    if {![dict exists $::rows $row]} {
        dict set ::rows $row [dict create runs 0 transients 0 simulated_s 0.0 core_s 0.0 \
            wall_s 0.0 tools {} holding {} cpu_s 0.0]
    }
    dict with ::rows $row {
        switch -- $key {
            tools {
                if {$value ni $tools} {
                    lappend tools $value
                }
            }
            holding {
                lassign $value description wall
                set count 0
                set sum 0.0
                if {[dict exists $holding $description]} {
                    lassign [dict get $holding $description] count sum
                }
                dict set holding $description [list [incr count] [expr {$sum + $wall}]]
            }
            default {set $key [expr {[set $key] + $value}]}
        }
    }
}

# The runs, commands and data files of one folder, added to a row. Returns
# the number of ngspice runs and of commands found.
proc scan_folder {folder row} {
    set files [glob -nocomplain -types f -directory $folder *]
    set ngspice {}
    set commands [dict create]
    foreach command_file [lsort [lsearch -all -inline -glob $files *.log.cmd]] {
        set log [file rootname $command_file]
        if {![file isfile $log]} {
            fail "$command_file has no log beside it: the command never started, or the tree is still being written"
        }
        set kind [command_of $command_file]
        switch -- [lindex $kind 0] {
            ngspice {lappend ngspice $log}
            signoff {
                if {![file isdirectory [file join $folder run]]} {
                    fail "$log is a nested signoff run with no run folder beside it"
                }
            }
            command {dict set commands $log [join [lindex $kind 1]]}
        }
    }

    # Runs that a command bench started itself: NAME.sp beside NAME.log.
    set started 0
    foreach log [lsort [lsearch -all -inline -glob $files *.log]] {
        if {[file isfile $log.cmd] || ![file isfile [file rootname $log].sp]} {
            continue
        }
        lappend ngspice $log
        incr started
    }
    if {$started > 0 && [dict size $commands] == 0} {
        fail "$folder holds $started ngspice runs but no command that started them"
    }

    set data [lsort [lsearch -all -inline -glob $files *.dat]]
    if {[llength $data] > 0 && [llength $ngspice] == 0} {
        fail "$folder holds [llength $data] data files but no ngspice run"
    }

    set times [spans [concat $ngspice [dict keys $commands]]]
    foreach log $ngspice {
        row_add $row runs 1
        row_add $row core_s [dict get $times $log]
    }
    dict for {log description} $commands {
        set wall [dict get $times $log]
        if {$started > 0} {
            row_add $row holding [list $description $wall]
            continue
        }
        row_add $row wall_s $wall
        row_add $row tools $description

        # The flow's script counts its own CPU time with /usr/bin/time.
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[regexp -line {^flow: finished in \S+ s wall, (\S+) s CPU} $text -> cpu]} {
            row_add $row cpu_s $cpu
        }
    }
    foreach file $data {
        set length [data_length $file]
        if {$length ne ""} {
            row_add $row transients 1
            row_add $row simulated_s $length
        }
    }
    return [list [llength $ngspice] [dict size $commands]]
}

proc scan_tree {folder row} {
    scan_folder $folder $row
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        scan_tree $child $row
    }
}

# One bench at one point: a deck run (run.log) or a command (command.log).
# A command can keep its own cases in folders below.
proc scan_point {folder row} {
    lassign [scan_folder $folder $row] runs commands
    if {$runs == 0 && $commands == 0} {
        fail "$folder holds neither an ngspice run nor a command"
    }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        scan_tree $child $row
    }
}

# A signoff run folder. Every row of a fault's copy goes to the fault's row.
proc scan_run {folder name fault} {
    if {![file exists [file join $folder .signoff]]} {
        fail "$folder is not a signoff run folder (no .signoff)"
    }
    scan_folder $folder [expr {$fault ne "" ? "fault $fault" : "$name"}]
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        set part [file tail $child]
        switch -- $part {
            spec {
                foreach bench [lsort [glob -nocomplain -types d -directory $child *]] {
                    set row [expr {$fault ne "" ? "fault $fault" : "$name [file tail $bench]"}]
                    set points [lsort [glob -nocomplain -types d -directory $bench *]]
                    if {[llength $points] == 0} {
                        fail "$bench holds no run folder"
                    }
                    foreach point $points {
                        scan_point $point $row
                    }
                }
            }
            faults {
                if {$fault ne ""} {
                    fail "$child: a fault's copy plants no faults of its own"
                }
                scan_folder $child "$name faults"
                foreach entry [lsort [glob -nocomplain -types d -directory $child *]] {
                    set planted [file tail $entry]
                    if {[string match clean-* $planted]} {
                        scan_tree $entry "$name faults $planted"
                    } else {
                        scan_fault $entry $planted
                    }
                }
            }
            default {
                scan_tree $child [expr {$fault ne "" ? "fault $fault" : "$name $part"}]
            }
        }
    }
}

# A planted fault: its patch and build logs, and the run of the checks
# that must catch it, made in a copy of the project.
proc scan_fault {folder name} {
    lassign [scan_folder $folder "fault $name"] runs commands
    set copies 0
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        if {[file tail $child] eq "run"} {
            scan_run $child "" $name
            incr copies
        } else {
            scan_tree $child "fault $name"
        }
    }
    if {$copies == 0 && $runs == 0 && $commands == 0} {
        fail "$folder holds no log and no run folder of a planted fault"
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc minutes {seconds} {
    format %.2f [expr {$seconds / 60.0}]
}

# cpu_minutes, when given, is the whole run's measured CPU time (user and
# system of the run's process tree). It is shared out over the parts in
# proportion to each part's core-minutes and wall minutes, because the tree
# keeps no CPU count of its own.
proc table {root {cpu_minutes ""}} {
    set heads {Part "ngspice runs" Transients "Simulated (us)" Core-minutes Share "Wall minutes"}
    set right {0 1 1 1 1 1 1}
    if {$cpu_minutes ne ""} {
        lappend heads "CPU minutes, shared"
        lappend right 1
    }
    lappend heads Notes
    lappend right 0

    set total_core 0.0
    set total_held 0.0
    dict for {row values} $::rows {
        set total_core [expr {$total_core + [dict get $values core_s]}]
        set total_held [expr {$total_held + [dict get $values core_s] + [dict get $values wall_s]}]
    }
    if {$cpu_minutes ne "" && $total_held <= 0} {
        fail "the tree holds no time to share $cpu_minutes CPU minutes over"
    }

    # Configuration rows first, then the planted faults.
    set names [concat [lsort [lsearch -all -inline -not -glob [dict keys $::rows] {fault *}]] \
        [lsort [lsearch -all -inline -glob [dict keys $::rows] {fault *}]]]
    set lines {}
    set sums [dict create runs 0 transients 0 simulated_s 0.0 core_s 0.0 wall_s 0.0]
    foreach name $names {
        set values [dict get $::rows $name]
        dict for {key sum} $sums {
            dict set sums $key [expr {$sum + [dict get $values $key]}]
        }
        set notes {}
        if {[llength [dict get $values tools]] > 0} {
            lappend notes "wall time of [join [dict get $values tools] {, }]"
        }
        if {[dict get $values cpu_s] > 0} {
            lappend notes "its own count [minutes [dict get $values cpu_s]] CPU-minutes"
        }
        dict for {description held} [dict get $values holding] {
            lassign $held count wall
            set commands [expr {$count == 1 ? "1 command" : "$count commands"}]
            lappend notes "runs started by $description, $commands of [minutes $wall] wall minutes, not summed"
        }
        if {[dict get $values runs] == 0 && [dict get $values wall_s] == 0} {
            continue
        }
        set wall ""
        if {[llength [dict get $values tools]] > 0} {
            set wall [minutes [dict get $values wall_s]]
        }
        set line [list $name [dict get $values runs] [dict get $values transients] \
            [format %.2f [expr {1e6 * [dict get $values simulated_s]}]] \
            [minutes [dict get $values core_s]] [share [dict get $values core_s] $total_core] \
            $wall]
        if {$cpu_minutes ne ""} {
            set held [expr {[dict get $values core_s] + [dict get $values wall_s]}]
            lappend line [format %.1f [expr {$cpu_minutes * $held / $total_held}]]
        }
        lappend line [join $notes "; "]
        lappend lines $line
    }
    set line [list Total [dict get $sums runs] [dict get $sums transients] \
        [format %.2f [expr {1e6 * [dict get $sums simulated_s]}]] \
        [minutes [dict get $sums core_s]] [share [dict get $sums core_s] $total_core] \
        [minutes [dict get $sums wall_s]]]
    if {$cpu_minutes ne ""} {
        lappend line [format %.1f $cpu_minutes]
    }
    lappend line ""
    lappend lines $line

    set widths [lmap head $heads {string length $head}]
    foreach line $lines {
        set widths [lmap width $widths cell $line {expr {max($width, [string length $cell])}}]
    }

    puts "## Sign-off time in core-minutes, from each one-thread run's start and end"
    puts ""
    puts "Read from [file join $root build signoff]. The core-minutes of an ngspice run\
        are the span from its log's birth to the log's last change. Each run is one\
        thread, so the span is the core it held, waiting on a loaded machine included,\
        and not CPU time counted by the kernel. A transient is a data file whose first\
        column is time, and its length is the last time in it. A transient that writes\
        no data file is not counted. Other commands are given as wall time up to their\
        last output, and one command can use more than one core."
    if {$cpu_minutes ne ""} {
        puts ""
        puts "The run's measured CPU time, $cpu_minutes minutes, is shared over the parts\
            in proportion to their core-minutes and wall minutes."
    }
    puts ""
    puts [row_text $heads $widths {}]
    puts [row_text [lmap width $widths align $right {
        expr {$align ? "[string repeat - [expr {$width - 1}]]:" : [string repeat - $width]}
    }] $widths {}]
    foreach line $lines {
        puts [row_text $line $widths $right]
    }
}

proc share {part whole} {
    if {$whole <= 0} {
        return "-"
    }
    format %.1f%% [expr {100.0 * $part / $whole}]
}

proc row_text {cells widths right} {
    set padded [lmap cell $cells width $widths align $right {
        if {$align ne "" && $align} {
            format %*s $width $cell
        } else {
            format %-*s $width $cell
        }
    }]
    return "| [join $padded { | }] |"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {arguments} {
    if {[llength $arguments] > 2} {
        fail "usage: tclsh bench/cputime.tcl \[ROOT \[CPU_MINUTES\]\]"
    }
    set root [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : "."}]]
    set cpu_minutes [lindex $arguments 1]
    if {$cpu_minutes ne "" && (![string is double -strict $cpu_minutes] || $cpu_minutes <= 0)} {
        fail "the measured CPU time '$cpu_minutes' is not a positive number of minutes"
    }
    set signoff [file join $root build signoff]
    if {![file isdirectory $signoff]} {
        fail "$root holds no build/signoff folder"
    }
    set runs [lsort [glob -nocomplain -types d -directory $signoff *]]
    if {[llength $runs] == 0} {
        fail "$signoff holds no signoff run"
    }
    set unfinished {}
    foreach run $runs {
        scan_run $run [file tail $run] ""
        if {![file isfile [file join $run report.json]]} {
            lappend unfinished [file tail $run]
        }
    }
    if {[dict size $::rows] == 0} {
        fail "$signoff holds no run or command with a log"
    }
    table $root $cpu_minutes
    if {[llength $unfinished] > 0} {
        puts ""
        puts "No report.json is in [join $unfinished {, }], so those runs were cut short,\
            are still running, or come from signoff sim."
    }
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] ne "CPUTIME"} {
        append message "\n[dict get $options -errorinfo]"
    }
    puts stderr "cputime: $message"
    exit 1
}
