# ============================================================================
# plots.tcl  datasheet plots from recorded bench data
# ============================================================================
# Usage: tclsh bench/plots.tcl RUN_FOLDER RUN_NAME
# RUN_FOLDER is the spec folder of a whole sign-off run of signoff/bluro.toml,
# and RUN_NAME names that run in each plot's title.

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh bench/plots.tcl RUN_FOLDER RUN_NAME"
    exit 1
}
lassign $argv run_folder run_name
set work [file join build plots]
file mkdir $work

set corners {tt slow fast}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path} message]} {
        fail "gnuplot stopped on $path: $message"
    }
}

set style {
set terminal pngcairo size 640,420 font "sans,10"
set grid
set key top right
set termoption noenhanced
}

# ----------------------------------------------------------------------------
# Frequency against code, model
# ----------------------------------------------------------------------------
set linearity runs/linearity.txt
if {![file isfile $linearity]} {
    fail "no $linearity; run make linearity"
}
set handle [open $linearity r]
set corner ""
array set rows {}
foreach line [split [read $handle] \n] {
    if {[regexp {^Corner (\S+),} $line -> name]} {
        set corner $name
    } elseif {$corner ne "" && [regexp {^\s*(\d+)\s+([0-9.eE+-]+)} $line -> code frequency]} {
        append rows($corner) "$code $frequency\n"
    }
}
close $handle

set plot_lines {}
foreach corner $corners {
    if {![info exists rows($corner)] || [llength [split [string trim $rows($corner)] \n]] != 64} {
        fail "$linearity lacks the 64 codes of corner $corner"
    }
    write_file [file join $work code_$corner.txt] $rows($corner)
    lappend plot_lines "'[file join $work code_$corner.txt]' using 1:2 with linespoints pointsize 0.5 title '$corner'"
}
gnuplot frequency_code [string cat $style [subst {
set output 'doc/frequency_code.png'
set title 'Model frequency against trim code at 1.2 V and 27 C (runs/linearity.txt)'
set xlabel 'trim code'
set ylabel 'frequency (MHz)'
set xrange \[0:63\]
set arrow from 0,2.56 to 63,2.56 nohead dashtype 2
plot [join $plot_lines ", "]
}]]

# ----------------------------------------------------------------------------
# Trimmed frequency against supply and temperature, transistors
# ----------------------------------------------------------------------------
set plot_lines {}
foreach corner $corners {
    set folder [file join $run_folder trim $corner]
    set log [file join $folder command.log]
    if {![file isfile $log]} {
        fail "no $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^trim_code = (\d+)$} $text -> code]} {
        fail "no trim_code in $log"
    }
    foreach vdd {1.08 1.2 1.32} {
        set data ""
        foreach temp {-20 27 85} {
            set path [file join $folder [format "run_%02d_%s_%s_%d.dat" $code $vdd $temp $code]]
            if {![file isfile $path]} {
                fail "no $path"
            }
            set table [measure::read_table $path]
            set times [measure::column $table 0]
            append data "$temp [expr {[measure::frequency $times [measure::column $table 3]] / 1e6}]\n"
        }
        write_file [file join $work trimmed_${corner}_$vdd.txt] $data
        lappend plot_lines "'[file join $work trimmed_${corner}_$vdd.txt]' using 1:2 with linespoints title '$corner, code $code, $vdd V'"
    }
}
gnuplot trimmed [string cat $style [subst {
set output 'doc/trimmed_frequency.png'
set title 'Trimmed frequency on transistors ($run_name)' noenhanced
set xlabel 'temperature (C)'
set ylabel 'frequency (MHz)'
set key outside right
set terminal pngcairo size 760,420 font "sans,10"
set arrow from -20,2.56 to 85,2.56 nohead dashtype 2
plot [join $plot_lines ", "]
}]]

# ----------------------------------------------------------------------------
# Start-up after a supply ramp, transistors
# ----------------------------------------------------------------------------
set plot_lines {}
set offset 0.0
foreach corner $corners {
    set path [file join $run_folder startup $corner supply_63.dat]
    if {![file isfile $path]} {
        fail "no $path"
    }
    set table [measure::read_table $path]
    set data ""
    foreach time [measure::column $table 0] clock [measure::column $table 1] supply [measure::column $table 2] {
        append data "[expr {$time * 1e6}] [expr {$clock + $offset}] [expr {$supply + $offset}]\n"
    }
    write_file [file join $work startup_$corner.txt] $data
    lappend plot_lines "'[file join $work startup_$corner.txt]' using 1:2 with lines title 'clk, $corner'"
    lappend plot_lines "'[file join $work startup_$corner.txt]' using 1:3 with lines dashtype 2 title 'vdd, $corner'"
    set offset [expr {$offset + 1.6}]
}
gnuplot startup [string cat $style [subst {
set output 'doc/startup.png'
set title 'Start-up after a 1 us supply ramp, code 63, traces offset by 1.6 V ($run_name)' noenhanced
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set xrange \[0:12\]
set key outside right
set terminal pngcairo size 760,420 font "sans,10"
plot [join $plot_lines ", "]
}]]

# ----------------------------------------------------------------------------
# Standby sequence, transistors
# ----------------------------------------------------------------------------
set path [file join $run_folder phases tt standby_0.dat]
if {![file isfile $path]} {
    fail "no $path"
}
set table [measure::read_table $path]
set data ""
foreach time [measure::column $table 0] clock [measure::column $table 1] en [measure::column $table 4] \
        stby [measure::column $table 5] current [measure::column $table 6] {
    append data "[expr {$time * 1e6}] $clock [expr {$en + 1.6}] [expr {$stby + 3.2}] [expr {-1e6 * $current}]\n"
}
write_file [file join $work standby.txt] $data
gnuplot standby [string cat $style [subst {
set output 'doc/standby.png'
set title 'Standby, code 0, typical, offset 1.6 V ($run_name)' noenhanced
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'supply current (uA)'
set ytics nomirror
set y2tics
set xrange \[8:16\]
set y2range \[0:60\]
set key outside right
set terminal pngcairo size 760,420 font "sans,10"
plot '[file join $work standby.txt]' using 1:2 with lines title 'clk', \
     '[file join $work standby.txt]' using 1:3 with lines title 'en', \
     '[file join $work standby.txt]' using 1:4 with lines title 'stby', \
     '[file join $work standby.txt]' using 1:5 axes x1y2 with lines dashtype 2 title 'supply current'
}]]

puts "plots: wrote doc/frequency_code.png, doc/trimmed_frequency.png, doc/startup.png and doc/standby.png from $run_folder ($run_name)"
