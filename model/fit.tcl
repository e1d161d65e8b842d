# ============================================================================
# fit.tcl  fit of the BLURO real-number model from transistor runs
# ============================================================================
# The model is
#
#   f = f0 (1 + kv dV + kv2 dV^2) (1 + k1 dT + k2 dT^2) (1 + kvt dV dT + kvtt dV dT^2)
#       / (1 + x + a5 b5 c5 (x - c5))
#
# with x = sum b_i c_i, dV = V - 1.2 and dT = T - 27, where every supply and
# temperature coefficient k moves with the switched load as k + kx x. A set
# also holds wake_pd and wake_sb, the seconds from en rising and from stby
# falling to the first rising clk edge. Every proc raises an error on input
# it cannot judge.

namespace eval fit {
    variable code_names      {f0 c0 c1 c2 c3 c4 c5 a5}
    variable law_names       {kv kv2 k1 k2 kvt kvtt}
    variable slope_names     [lmap name $law_names {string cat $name x}]
    variable frequency_names [concat $code_names $law_names $slope_names]
    variable wake_names      {wake_pd wake_sb}
    variable names           [concat $frequency_names $wake_names]
    variable nominal_vdd     1.2
    variable nominal_temp    27.0
}

proc fit::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "fit: $what '$value' is not a positive number"
    }
    return $value
}

proc fit::number {value what} {
    if {![string is double -strict $value]} {
        error "fit: $what '$value' is not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Code terms at 1.2 V and 27 C
# ----------------------------------------------------------------------------

# From f(0), the six single-bit frequencies f(1), f(2) ... f(32), and one or
# more codes as {code frequency} that hold bit 5 and a lower bit. A single
# bit loads the ring by c_i = f0 / f(2^i) - 1. Bit 5 counts for more beside
# other bits, which a5 takes up by least squares on the relative load, so a
# single code is met exactly.
proc fit::code_terms {code0_hz single_bit_hz multi_bit} {
    if {[llength $single_bit_hz] != 6} {
        error "fit: [llength $single_bit_hz] single-bit frequencies, 6 needed"
    }
    positive $code0_hz "code 0 frequency"
    set terms [dict create f0 [expr {double($code0_hz)}]]
    foreach bit {0 1 2 3 4 5} frequency $single_bit_hz {
        positive $frequency "code [expr {1 << $bit}] frequency"
        dict set terms c$bit [expr {$code0_hz / double($frequency) - 1.0}]
    }
    if {[llength $multi_bit] == 0} {
        error "fit: the bit-5 term needs one code with bit 5 and a lower bit"
    }

    set moment 0.0
    set spread 0.0
    foreach pair $multi_bit {
        if {[llength $pair] != 2} {
            error "fit: bit-5 sample '$pair' is not {code frequency}"
        }
        lassign $pair code frequency
        set x [load $terms $code]
        if {$code < 33} {
            error "fit: code $code lacks bit 5 or a lower bit, so it holds no bit-5 term"
        }
        positive $frequency "code $code frequency"
        set measured [expr {$code0_hz / double($frequency)}]
        set slope [expr {[dict get $terms c5] * ($x - [dict get $terms c5]) / $measured}]
        set moment [expr {$moment + $slope * (1.0 - (1.0 + $x) / $measured)}]
        set spread [expr {$spread + $slope * $slope}]
    }
    if {$spread < 1e-18} {
        error "fit: the bit-5 codes carry no load beside bit 5"
    }
    dict set terms a5 [expr {$moment / $spread}]
    return $terms
}

# Switched load x of a code
proc fit::load {parameters code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "fit: code '$code' is not 0 to 63"
    }
    set x 0.0
    foreach bit {0 1 2 3 4 5} {
        if {($code >> $bit) & 1} {
            if {![dict exists $parameters c$bit]} {
                error "fit: parameter c$bit is missing"
            }
            set x [expr {$x + [number [dict get $parameters c$bit] "parameter c$bit"]}]
        }
    }
    return $x
}

# ----------------------------------------------------------------------------
# Supply and temperature laws at one code
# ----------------------------------------------------------------------------
# Each sample is {condition frequency reference}, the reference being the
# same code's frequency at 1.2 V and 27 C.

proc fit::ratio {sample what} {
    if {[llength $sample] != 3} {
        error "fit: $what sample '$sample' is not {condition frequency reference}"
    }
    lassign $sample condition frequency reference
    number $condition "$what condition"
    positive $frequency "$what frequency"
    positive $reference "$what reference frequency"
    return [list $condition [expr {double($frequency) / $reference - 1.0}]]
}

# Least squares of y = alpha p + beta q over rows {p q y}, through the origin
proc fit::two_terms {rows what} {
    set spp 0.0
    set spq 0.0
    set sqq 0.0
    set spy 0.0
    set sqy 0.0
    foreach row $rows {
        lassign $row p q y
        set spp [expr {$spp + $p * $p}]
        set spq [expr {$spq + $p * $q}]
        set sqq [expr {$sqq + $q * $q}]
        set spy [expr {$spy + $p * $y}]
        set sqy [expr {$sqy + $q * $y}]
    }
    set determinant [expr {$spp * $sqq - $spq * $spq}]
    if {$spp == 0 || $sqq == 0 || abs($determinant) < 1e-9 * $spp * $sqq} {
        error "fit: $what"
    }
    list [expr {($spy * $sqq - $sqy * $spq) / $determinant}] \
         [expr {($spp * $sqy - $spq * $spy) / $determinant}]
}

# Linear and square coefficients of one axis through its nominal point, so
# two samples either side of it give the exact solution.
proc fit::axis_law {samples axis nominal message} {
    set rows {}
    foreach sample $samples {
        lassign [ratio $sample $axis] value deviation
        set offset [expr {$value - $nominal}]
        lappend rows [list $offset [expr {$offset * $offset}] $deviation]
    }
    two_terms $rows $message
}

# kv and kv2 about 1.2 V
proc fit::supply_law {samples} {
    variable nominal_vdd
    axis_law $samples supply $nominal_vdd "the supply samples need two supplies away from 1.2 V"
}

# k1 and k2 about 27 C
proc fit::temperature_law {samples} {
    variable nominal_temp
    axis_law $samples temperature $nominal_temp "the temperature samples need two temperatures away from 27 C"
}

# kvt and kvtt from samples {volts celsius frequency reference} off both
# axes, once kv, kv2, k1 and k2 are known. Two samples at different
# temperatures give the exact solution.
proc fit::cross_law {separate samples} {
    variable nominal_vdd
    variable nominal_temp
    foreach name {kv kv2 k1 k2} {
        if {![dict exists $separate $name]} {
            error "fit: the cross terms need $name first"
        }
        set $name [number [dict get $separate $name] "parameter $name"]
    }
    set rows {}
    foreach sample $samples {
        if {[llength $sample] != 4} {
            error "fit: cross sample '$sample' is not {volts celsius frequency reference}"
        }
        lassign $sample volts celsius frequency reference
        number $volts "cross sample supply"
        number $celsius "cross sample temperature"
        positive $frequency "cross sample frequency"
        positive $reference "cross sample reference frequency"
        set dv [expr {$volts - $nominal_vdd}]
        set dt [expr {$celsius - $nominal_temp}]
        if {abs($dv * $dt) < 1e-3} {
            error "fit: cross sample at $volts V, $celsius C does not move both the supply and the temperature"
        }
        set product [expr {(1.0 + $kv * $dv + $kv2 * $dv * $dv) * (1.0 + $k1 * $dt + $k2 * $dt * $dt)}]
        lappend rows [list [expr {$dv * $dt}] [expr {$dv * $dt * $dt}] \
            [expr {$frequency / double($reference) / $product - 1.0}]]
    }
    two_terms $rows "the cross samples need two temperatures off both axes"
}

# The whole law of one code from its samples {volts celsius frequency}: the
# supply runs at 27 C, the temperature runs at 1.2 V and the runs off both
# axes, each against reference, the code's own frequency at 1.2 V and 27 C.
proc fit::code_law {reference samples} {
    variable nominal_vdd
    variable nominal_temp
    positive $reference "law reference frequency"
    set supply {}
    set temperature {}
    set cross {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "fit: law sample '$sample' is not {volts celsius frequency}"
        }
        lassign $sample volts celsius frequency
        number $volts "law sample supply"
        number $celsius "law sample temperature"
        set on_supply [expr {abs($volts - $nominal_vdd) < 1e-9}]
        set on_temperature [expr {abs($celsius - $nominal_temp) < 1e-9}]
        if {$on_supply && $on_temperature} {
            error "fit: a law sample at 1.2 V and 27 C is the reference itself"
        } elseif {$on_temperature} {
            lappend supply [list $volts $frequency $reference]
        } elseif {$on_supply} {
            lappend temperature [list $celsius $frequency $reference]
        } else {
            lappend cross [list $volts $celsius $frequency $reference]
        }
    }
    lassign [supply_law $supply] kv kv2
    lassign [temperature_law $temperature] k1 k2
    set law [dict create kv $kv kv2 $kv2 k1 $k1 k2 $k2]
    lassign [cross_law $law $cross] kvt kvtt
    dict set law kvt $kvt
    dict set law kvtt $kvtt
    return $law
}

# Coefficients k and slopes kx of a law that is linear in the switched load,
# from the laws of two codes with loads low_x and high_x.
proc fit::law_terms {low_law low_x high_law high_x} {
    variable law_names
    number $low_x "low load"
    number $high_x "high load"
    if {abs($high_x - $low_x) < 1e-6} {
        error "fit: the two law codes have the same load"
    }
    set terms [dict create]
    foreach name $law_names {
        foreach law [list $low_law $high_law] {
            if {![dict exists $law $name]} {
                error "fit: a law lacks $name"
            }
            number [dict get $law $name] "law term $name"
        }
        set slope [expr {([dict get $high_law $name] - [dict get $low_law $name]) / ($high_x - $low_x)}]
        dict set terms $name [expr {[dict get $low_law $name] - $slope * $low_x}]
        dict set terms ${name}x $slope
    }
    return $terms
}

# ----------------------------------------------------------------------------
# Model equation
# ----------------------------------------------------------------------------

# The whole set, as a parameter file holds it
proc fit::check {parameters} {
    variable wake_names
    check_frequency $parameters
    foreach name $wake_names {
        if {![dict exists $parameters $name]} {
            error "fit: parameter $name is missing"
        }
        positive [dict get $parameters $name] "parameter $name"
    }
    return $parameters
}

# The terms of the frequency alone, which need no wake time
proc fit::check_frequency {parameters} {
    variable frequency_names
    foreach name $frequency_names {
        if {![dict exists $parameters $name]} {
            error "fit: parameter $name is missing"
        }
        number [dict get $parameters $name] "parameter $name"
    }
    positive [dict get $parameters f0] "parameter f0"
    return $parameters
}

proc fit::frequency {parameters code volts celsius} {
    variable nominal_vdd
    variable nominal_temp
    variable law_names
    number $volts supply
    number $celsius temperature
    check_frequency $parameters
    set x [load $parameters $code]
    foreach name $law_names {
        set $name [expr {[dict get $parameters $name] + [dict get $parameters ${name}x] * $x}]
    }
    set f0 [dict get $parameters f0]
    set c5 [dict get $parameters c5]
    set pairing [expr {($code >> 5) * [dict get $parameters a5] * $c5 * ($x - $c5)}]
    set dv [expr {$volts - $nominal_vdd}]
    set dt [expr {$celsius - $nominal_temp}]
    return [expr {$f0 * (1.0 + $kv * $dv + $kv2 * $dv * $dv)
                      * (1.0 + $k1 * $dt + $k2 * $dt * $dt)
                      * (1.0 + $kvt * $dv * $dt + $kvtt * $dv * $dt * $dt)
                  / (1.0 + $x + $pairing)}]
}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

# comment holds the lines written first, each behind "# ".
proc fit::write_parameters {path parameters comment} {
    variable names
    check $parameters
    set handle [open $path w]
    foreach line [split $comment \n] {
        puts $handle "# $line"
    }
    foreach name $names {
        puts $handle [format "%-7s %.12g" $name [dict get $parameters $name]]
    }
    close $handle
}

# Same rules as the model: blank lines and lines from # are skipped, an
# unknown or missing name is an error. A name given twice is an error too.
proc fit::read_parameters {path} {
    variable names
    if {![file isfile $path]} {
        error "fit: no parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "fit: $path line $row is not one name and one value"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "fit: $path line $row names an unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "fit: $path line $row gives $name a second time"
        }
        number $value "$path line $row value"
        dict set parameters $name $value
    }
    return [check $parameters]
}

# ----------------------------------------------------------------------------
# Figures printed by a tool
# ----------------------------------------------------------------------------

# The last "name = number" line of each name asked for.
proc fit::figures {text names} {
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $matches] == 0} {
            error "fit: no figure $name in the output"
        }
        dict set result $name [number [lindex $matches end] "figure $name"]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

# Signed steps (f(c) - f(c+1)) / f(c) in percent of a frequency list.
proc fit::steps {frequencies} {
    if {[llength $frequencies] < 2} {
        error "fit: steps need two frequencies or more"
    }
    set result {}
    foreach lower [lrange $frequencies 0 end-1] upper [lrange $frequencies 1 end] {
        positive $lower frequency
        positive $upper frequency
        lappend result [expr {100.0 * ($lower - $upper) / $lower}]
    }
    return $result
}

# Positions of the steps that lie outside low to high.
proc fit::misses {steps low high} {
    set result {}
    set index 0
    foreach step $steps {
        if {$step < $low || $step > $high} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Smallest and largest value of a list.
proc fit::range {values} {
    if {[llength $values] == 0} {
        error "fit: range of nothing"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        number $value value
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [list $low $high]
}
