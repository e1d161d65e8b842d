# ============================================================================
# flow.tcl  routed trim FSM figures from the flow's reports
# ============================================================================
# Usage: tclsh bench/flow.tcl
# Runs flow/flow.tcl, then prints route_violations, setup_slack_ns and
# hold_slack_ns, the slack being the worst of the slow and fast corners.
# Any missing or unreadable report stops it with exit 1.

namespace eval flowreport {
    variable corners {slow fast}
    variable tolerance_ns 0.001
}

proc flowreport::slurp {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# ORFS metrics
# ----------------------------------------------------------------------------
# The metrics files are flat JSON objects of names and numbers.
proc flowreport::metric {path name} {
    set text [slurp $path]
    set pattern "\"$name\"\\s*:\\s*(\[^,\\s\}\]+)"
    if {![regexp $pattern $text -> value]} {
        error "no $name in $path"
    }
    if {![string is double -strict $value]} {
        error "$name in $path is not a number: $value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Detailed-route DRC report
# ----------------------------------------------------------------------------
# A clean route leaves the report empty. Every other line must belong to a
# violation record that ends in its box, so a truncated or foreign file is
# never read as clean.
proc flowreport::drc_count {path} {
    set count  0
    set boxes  0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            if {$count != $boxes} {
                error "violation without a box before line $number in $path"
            }
            incr count
        } elseif {$count > $boxes && [regexp {^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {$count == 0 || ![regexp {^\s+(srcs|congestion information):} $line]} {
            error "unreadable line $number in $path: $line"
        }
    }
    if {$count != $boxes} {
        error "last violation in $path has no box"
    }
    return $count
}

# Returns a dictionary of each kind of violation and its count. The routed
# layout also counts the kit's slew, capacitance and fanout limits, which
# no other row judges.
proc flowreport::violations {drc_report route_metrics final_metrics} {
    set counted [drc_count $drc_report]
    set found [dict create \
        drc         [metric $route_metrics detailedroute__route__drc_errors] \
        antenna     [metric $route_metrics detailedroute__antenna__violating__nets] \
        slew        [metric $final_metrics finish__timing__drv__max_slew] \
        capacitance [metric $final_metrics finish__timing__drv__max_cap] \
        fanout      [metric $final_metrics finish__timing__drv__max_fanout]]
    dict for {kind value} $found {
        if {![string is entier -strict $value] || $value < 0} {
            error "$kind violation count is not a count: $value"
        }
    }
    if {$counted != [dict get $found drc]} {
        error "$drc_report lists $counted violations, $route_metrics [dict get $found drc]"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Slack of each library corner
# ----------------------------------------------------------------------------
# Returns a dictionary of corner to {setup hold}, in ns.
proc flowreport::corner_slacks {path} {
    variable corners
    set slacks {}
    set unit ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^time unit (\S+)$} $line -> unit]} {
            continue
        }
        if {[regexp {^corner\s+setup_slack\s+hold_slack$} $line]} {
            continue
        }
        if {[llength $line] != 3} {
            error "unreadable line $number in $path: $line"
        }
        lassign $line corner setup hold
        foreach value [list $setup $hold] {
            # OpenSTA gives 1e30 where a corner has no constrained path
            if {![string is double -strict $value] || abs($value) >= 1e29} {
                error "no slack for corner $corner in $path: $line"
            }
        }
        dict set slacks $corner [list $setup $hold]
    }
    if {$unit ne "1ns"} {
        error "time unit in $path is '$unit', not 1ns"
    }
    foreach corner $corners {
        if {![dict exists $slacks $corner]} {
            error "no corner $corner in $path"
        }
    }
    return $slacks
}

# Returns the least slack over the corners and the corner that has it.
proc flowreport::worst {slacks kind} {
    set index [lsearch -exact {setup hold} $kind]
    if {$index < 0} {
        error "unknown slack kind $kind"
    }
    set worst ""
    dict for {corner pair} $slacks {
        set value [lindex $pair $index]
        if {$worst eq "" || $value < $worst} {
            set worst $value
            set binding $corner
        }
    }
    if {$worst eq ""} {
        error "no corners to compare"
    }
    return [list $worst $binding]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The stock metrics hold the worst slack over both corners, and they must
# agree with the corners' own report.
proc flowreport::figures {reports logs} {
    variable tolerance_ns
    set final [file join $logs 6_report.json]
    set found [violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.json] $final]
    set total 0
    dict for {kind value} $found {
        incr total $value
    }
    set result [list route_violations $total violation_kinds $found]

    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
    foreach kind {setup hold} {
        lassign [worst $slacks $kind] value corner
        set stock [metric $final finish__timing__${kind}__ws]
        if {abs($stock - $value) > $tolerance_ns} {
            error "$kind slack $value ns at $corner, but $final gives $stock"
        }
        lappend result ${kind}_slack_ns $value ${kind}_corner $corner
    }
    return $result
}

proc flowreport::main {} {
    set root    [file normalize [file join [file dirname [info script]] ..]]
    set design  [file join ihp-sg13g2 bluro_trim base]
    set reports [file join $root build flow reports $design]
    set logs    [file join $root build flow logs $design]

    if {[catch {exec [info nameofexecutable] [file join $root flow flow.tcl] >@ stdout 2>@ stderr}]} {
        puts stderr "flow bench: the flow did not finish"
        exit 1
    }
    if {[catch {figures $reports $logs} figures]} {
        puts stderr "flow bench: $figures"
        exit 1
    }

    set final [file join $logs 6_report.json]
    if {[catch {
        set cells [metric $final finish__design__instance__count__stdcell]
        set die   [metric $final finish__design__die__area]
    } message]} {
        puts stderr "flow bench: $message"
        exit 1
    }
    puts "flow: $cells cells, die $die um2, setup binds at\
        [dict get $figures setup_corner], hold at [dict get $figures hold_corner]"
    puts "flow: violations by kind: [dict get $figures violation_kinds]"

    puts "route_violations = [dict get $figures route_violations]"
    puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
    puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    flowreport::main
}
