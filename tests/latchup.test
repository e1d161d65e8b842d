# ============================================================================
# latchup.test  latch-up tie check on known cells and on the drawn blocks
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set checker [file join $here latchup.py]

# KLayout's Python, as the layout scripts use it
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Runs the check on one cell; returns its exit code and output.
proc check {gds cell} {
    set code [catch {exec [python] $::checker $gds $cell 2>@1} output options]
    if {$code} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode end] : "crash"}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set status 0
    }
    return [list $status $output]
}

set cases [file join [temporaryDirectory] latchup_cases.gds]
file delete $cases
exec [python] [file join $here cases latchup_cases.py] $cases

# ----------------------------------------------------------------------------
# Known cells
# ----------------------------------------------------------------------------
test latchup-near {a substrate tie 19 um from the far end of an N+ strip passes} -body {
    check $cases near
} -result [list 0 "LU.a 0\nLU.b 0"]

test latchup-beyond {at 21 um the strip's first micrometre is flagged} -body {
    check $cases beyond
} -result [list 1 "LU.a 0\nLU.b 1 (0.50, 0.50)"]

test latchup-long {the far part of a strip whose near end touches the tie's reach is flagged} -body {
    check $cases long
} -result [list 1 "LU.a 0\nLU.b 1 (29.50, 0.50)"]

test latchup-open-tie {a tie without a contact is no tie} -body {
    check $cases open_tie
} -result [list 1 "LU.a 0\nLU.b 1 (5.00, 0.50)"]

test latchup-well-tie {a pSD tie inside an NWell is no substrate tie, and is P+ with no well tie} -body {
    check $cases well_tie
} -result [list 1 "LU.a 1 (15.39, 0.50)\nLU.b 1 (5.00, 0.50)"]

foreach name {two two_reversed} {
    test latchup-$name "two far strips are both flagged, left to right, in cell $name" -body {
        check $cases $name
    } -result [list 1 "LU.a 0\nLU.b 2 (5.00, 0.50) (65.00, 0.50)"]
}

test latchup-well-near {a well tie 19 um from the far end of a P+ strip passes} -body {
    check $cases well_near
} -result [list 0 "LU.a 0\nLU.b 0"]

test latchup-well-beyond {at 21 um the P+ strip's first micrometre is flagged} -body {
    check $cases well_beyond
} -result [list 1 "LU.a 1 (0.50, 0.50)\nLU.b 0"]

test latchup-other-well {a well tie in another well does not count} -body {
    check $cases other_well
} -result [list 1 "LU.a 1 (5.00, 0.50)\nLU.b 0"]

# ----------------------------------------------------------------------------
# Inputs it cannot judge
# ----------------------------------------------------------------------------
test latchup-no-nplus {a cell with no N+ in the substrate cannot be judged} -body {
    lindex [check $cases no_nplus] 0
} -result 2

test latchup-no-cell {a missing cell fails} -body {
    lindex [check $cases nokit_cell] 0
} -result 2

test latchup-no-file {a missing file fails} -body {
    lindex [check [file join [temporaryDirectory] absent.gds] near] 0
} -result 2

test latchup-garbled {a file that is no layout fails} -body {
    lindex [check [makeFile "not a layout\n" garbled.gds] near] 0
} -result 2

# ----------------------------------------------------------------------------
# The drawn blocks, as make layout leaves them
# ----------------------------------------------------------------------------
foreach block {bluro_bias bluro_buffer bluro_core} {
    test latchup-$block "each part of $block's active lies within 20 um of a tie" -body {
        check [file join $root build layout $block.gds] $block
    } -result [list 0 "LU.a 0\nLU.b 0"]
}

file delete $cases
cleanupTests
