# ============================================================================
# crossings.tcl  block benches at crossed corners
# ============================================================================

set configuration signoff/bluro.toml
set corner_file   bench/crossings.toml
set derived       build/crossings/bluro_crossings.toml
set report        runs/crossings.txt

# group, benches, corners
set groups {
    blocks {osc steps startup duty gain buffer_dc bias leak margin}
           {slow_cold_1v32 fast_hot_1v08 ss_fast_passives ff_slow_passives sf fs}
    width  {osc}
           {slow_nominal_rppd slow_narrow_rppd fast_nominal_rppd fast_wide_rppd}
}

proc read_file {path} {
    if {[catch {open $path r} handle]} {
        error "crossings: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# One line for each [[corner]] of a TOML text, its keys in file order.
proc corner_lines {text} {
    set lines {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {$current ne ""} {
                lappend lines $current
            }
            set current {}
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            lappend current "$key=[string map {\" {} { } {}} $value]"
        }
    }
    if {$current ne ""} {
        lappend lines $current
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Configuration with the crossing corners
# ----------------------------------------------------------------------------
set corners_text [read_file $corner_file]
file mkdir [file dirname $derived]
set handle [open $derived w]
puts $handle [read_file $configuration]
puts $handle $corners_text
close $handle

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# signoff sim exits 1 on a missed row as well as on a failed run, so every
# group runs and the record is written before the exit status is given.
set status 0
set sections {}
foreach {group benches corners} $groups {
    set out build/signoff/crossings.$group
    set command [list signoff sim $derived {*}$benches --corner [join $corners ,] --out $out]
    puts "crossings: $command"
    if {[catch {exec {*}$command 2>@1} output]} {
        set status 1
    }
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+ \S+.*: |row |Not a sign-off)} $line]} {
            lappend printed "  $line"
        }
    }
    if {![regexp {row } $output]} {
        lappend printed "  FAILED: signoff printed no row for this group"
        set status 1
    }
    if {[file isfile [file join $out netlists bluro_core.spice]]} {
        lappend printed "  bluro_core: extracted from its layout"
    } else {
        lappend printed "  bluro_core: schematic"
    }
    lappend sections "Group $group: [join $benches {, }]" {*}$printed ""
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "no commit"
} elseif {[exec git status --porcelain --untracked-files=no -- cir bench layout signoff] ne ""} {
    append commit " with uncommitted changes"
}
set lines [list \
    "Written by make crossings (bench/crossings.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit $commit." \
    "Each group ran as one 'signoff sim' of $configuration with the corners of $corner_file added." \
    "The lines are signoff's own: every figure at every corner, then each row's verdict over the" \
    "group's corners. --corner stands in for a row's own corners, so osc_typ_code4 and" \
    "osc_typ_code59 are judged at every crossing and stand for the trim range there. A row's own" \
    "'at' still holds, so the step rows run at 1.2 V and 27 C. The rppd width delta is applied as" \
    "the equivalent sheet resistance rsh_rppd, with the body capacitance left unchanged." \
    "" "Corners" ]
foreach corner [corner_lines $corners_text] {
    lappend lines "  [join $corner {  }]"
}
lappend lines "" {*}$sections

set handle [open $report w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "crossings: wrote $report"
exit $status
