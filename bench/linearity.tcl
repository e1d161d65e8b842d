# ============================================================================
# linearity.tcl  model frequency and step of every trim code
# ============================================================================
# The record is written even when a step misses, and the exit code is then
# 1, so that make reports the miss.

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

set step_low  0.3
set step_high 1.0

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh bench/linearity.tcl OUTPUT \[CORNER ...\]"
    exit 1
}
set output [lindex $argv 0]
set corners [lrange $argv 1 end]
if {[llength $corners] == 0} {
    set corners {tt slow fast}
}

# The comment lines that open a parameter file, which say where it came from.
proc origin {path} {
    set handle [open $path r]
    set lines {}
    while {[gets $handle line] >= 0 && [string match "#*" $line]} {
        lappend lines [string trim [string range $line 1 end]]
    }
    close $handle
    if {[llength $lines] == 0} {
        error "linearity: $path does not say where it came from in its first line"
    }
    return $lines
}

if {[catch {
    set lines {}
    set summary {}
    set missed 0
    foreach corner $corners {
        set path [file join $here .. tests cases model_$corner.par]
        set parameters [fit::read_parameters $path]
        set frequencies {}
        for {set code 0} {$code < 64} {incr code} {
            lappend frequencies [fit::frequency $parameters $code 1.2 27]
        }
        set steps [fit::steps $frequencies]
        set misses [fit::misses $steps $step_low $step_high]
        incr missed [llength $misses]
        lassign [fit::range $steps] smallest largest

        lappend lines "" "Corner $corner, from tests/cases/model_$corner.par, which was" {*}[origin $path] ""
        lappend lines [format "%4s  %12s  %12s" code "f (MHz)" "step (%)"]
        set code 0
        foreach frequency $frequencies {
            if {$code < 63} {
                set step [format "%12.4f" [lindex $steps $code]]
                if {$code in $misses} {
                    append step "  miss"
                }
            } else {
                set step ""
            }
            lappend lines [format "%4d  %12.6f  %s" $code [expr {$frequency / 1e6}] $step]
            incr code
        }
        set miss_text [expr {[llength $misses] == 0 ? "none" : [join [lmap index $misses {
            format "%d/%d" $index [expr {$index + 1}]
        }] ", "]}]
        set least_at [lsearch -exact -real $steps $smallest]
        set most_at [lsearch -exact -real $steps $largest]
        lappend summary [format "%-5s %8.4f %-6s %8.4f %-6s   %s" $corner \
            $smallest "at $least_at" $largest "at $most_at" $miss_text]
    }

    set handle [open $output w]
    puts $handle "BLURO trim linearity from the real-number model"
    puts $handle ""
    set root [file join $here ..]
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- bench/linearity.tcl model/fit.tcl tests/cases] ne ""} {
        append commit ",\nwith uncommitted changes to the script, the fit or the parameter files"
    }
    puts $handle "Written by `tclsh bench/linearity.tcl` (make linearity) at commit $commit."
    puts $handle "Frequencies at 1.2 V and 27 C from the model equation of each corner's"
    puts $handle "parameter file. A step is (f(c) - f(c+1)) / f(c), held to $step_low to $step_high%."
    puts $handle ""
    puts $handle "The least and most step of each corner are given with the lower code of the pair."
    puts $handle ""
    puts $handle [format "%-5s %8s %-6s %8s %-6s   %s" corner "least" "" "most" "" "steps outside $step_low to $step_high%"]
    foreach line $summary {
        puts $handle $line
    }
    foreach line $lines {
        puts $handle $line
    }
    close $handle
} message]} {
    puts stderr $message
    exit 1
}
puts "linearity: [llength $corners] corners written to $output, $missed steps outside $step_low to $step_high%"
exit [expr {$missed > 0}]
