# ============================================================================
# flow.test  flow bench figures from known report excerpts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set flow_cases [file join $here cases]
source [file join $here .. bench flow.tcl]

proc flow_case {name} {
    return [file join $::flow_cases $name]
}

# A report folder and a log folder laid out as ORFS leaves them.
proc flow_folder {name drc route corners final} {
    removeDirectory $name
    set folder [makeDirectory $name]
    if {$drc eq ""} {
        close [open [file join $folder 5_route_drc.rpt] w]
    } else {
        file copy [flow_case $drc] [file join $folder 5_route_drc.rpt]
    }
    file copy [flow_case $route]   [file join $folder 5_2_route.json]
    file copy [flow_case $corners] [file join $folder 6_corners.rpt]
    file copy [flow_case $final]   [file join $folder 6_report.json]
    return $folder
}

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
test flow-drc-count {each violation record of the router is counted} -body {
    flowreport::drc_count [flow_case flow_route_drc.rpt]
} -result 3

test flow-drc-empty {an empty router report counts no violation} -body {
    set path [makeFile "" empty_drc.rpt]
    flowreport::drc_count $path
} -result 0

test flow-drc-truncated {a record cut before its box is an error} -body {
    flowreport::drc_count [flow_case flow_route_drc_truncated.rpt]
} -returnCodes error -match glob -result {*has no box}

test flow-drc-foreign {a log in place of the report is an error} -body {
    flowreport::drc_count [flow_case flow_route_drc_foreign.rpt]
} -returnCodes error -match glob -result {unreadable line 1 *}

test flow-drc-missing {a missing router report is an error} -body {
    flowreport::drc_count [flow_case flow_route_drc_none.rpt]
} -returnCodes error -match glob -result {missing report *}

test flow-violations {each kind of violation is counted} -body {
    flowreport::violations [flow_case flow_route_drc.rpt] [flow_case flow_route.json] \
        [flow_case flow_report_fanout.json]
} -result {drc 3 antenna 1 slew 0 capacitance 0 fanout 1}

test flow-violations-disagree {a report and metrics that disagree are an error} -body {
    flowreport::violations [flow_case flow_route_drc.rpt] [flow_case flow_route_clean.json] \
        [flow_case flow_report.json]
} -returnCodes error -match glob -result {*lists 3 violations*}

test flow-violations-garbled {a count that is not a number is an error} -body {
    set path [makeFile "" garbled_drc.rpt]
    flowreport::violations $path [flow_case flow_route_garbled.json] [flow_case flow_report.json]
} -returnCodes error -match glob -result {*is not a number*}

test flow-violations-electrical {metrics without the fanout count are an error} -body {
    set path [makeFile "" clean_drc.rpt]
    flowreport::violations $path [flow_case flow_route_clean.json] [flow_case flow_route_clean.json]
} -returnCodes error -match glob -result {no finish__timing__drv__max_slew in *}

# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------
test flow-corners {each corner's slack is read in ns} -body {
    flowreport::corner_slacks [flow_case flow_corners.rpt]
} -result {slow {183.4127 0.2820} fast {191.0560 0.1177}}

test flow-worst-slow-first {setup binds at slow and hold at fast} -body {
    set slacks [flowreport::corner_slacks [flow_case flow_corners.rpt]]
    list [flowreport::worst $slacks setup] [flowreport::worst $slacks hold]
} -result {{183.4127 slow} {0.1177 fast}}

test flow-worst-fast-first {setup binds at fast and hold at slow} -body {
    set slacks [flowreport::corner_slacks [flow_case flow_corners_fast_first.rpt]]
    list [flowreport::worst $slacks setup] [flowreport::worst $slacks hold]
} -result {{175.2500 fast} {0.1045 slow}}

test flow-corners-unit {a report in ps is an error} -body {
    flowreport::corner_slacks [flow_case flow_corners_ps.rpt]
} -returnCodes error -match glob -result {time unit * is '1ps', not 1ns}

test flow-corners-one {a report without the fast corner is an error} -body {
    flowreport::corner_slacks [flow_case flow_corners_one.rpt]
} -returnCodes error -match glob -result {no corner fast in *}

test flow-corners-unconstrained {a corner with no constrained path is an error} -body {
    flowreport::corner_slacks [flow_case flow_corners_unconstrained.rpt]
} -returnCodes error -match glob -result {no slack for corner fast *}

test flow-corners-garbled {a row with a missing value is an error} -body {
    flowreport::corner_slacks [flow_case flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {unreadable line 5 *}

# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
test flow-figures {a clean run gives its figures and binding corners} -body {
    set folder [flow_folder clean "" flow_route_clean.json flow_corners.rpt flow_report.json]
    set figures [flowreport::figures $folder $folder]
    dict remove $figures violation_kinds
} -result {route_violations 0 setup_slack_ns 183.4127 setup_corner slow hold_slack_ns 0.1177 hold_corner fast}

test flow-figures-violations {violations of every kind add up} -body {
    set folder [flow_folder violations flow_route_drc.rpt flow_route.json flow_corners.rpt \
        flow_report_fanout.json]
    dict get [flowreport::figures $folder $folder] route_violations
} -result 5

test flow-figures-mismatch {corner slack that the stock metrics contradict is an error} -body {
    set folder [flow_folder mismatch "" flow_route_clean.json flow_corners.rpt flow_report_mismatch.json]
    flowreport::figures $folder $folder
} -returnCodes error -match glob -result {hold slack 0.1177 ns at fast, but *}

test flow-figures-missing {a run without its corner report is an error} -body {
    set folder [flow_folder missing "" flow_route_clean.json flow_corners.rpt flow_report.json]
    file delete [file join $folder 6_corners.rpt]
    flowreport::figures $folder $folder
} -returnCodes error -match glob -result {missing report *6_corners.rpt}

test flow-metric {a metric is read by its whole name} -body {
    list [flowreport::metric [flow_case flow_report.json] finish__timing__drv__max_slew_limit] \
        [flowreport::metric [flow_case flow_report.json] finish__timing__drv__max_slew]
} -result {0.687042 0}

test flow-metric-prefix {a name that only begins a metric's name is an error} -body {
    flowreport::metric [flow_case flow_report.json] finish__timing__drv__max
} -returnCodes error -match glob -result {no finish__timing__drv__max in *}

cleanupTests
