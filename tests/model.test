# ============================================================================
# model.test  known-answer tests of the model fit
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A made-up corner with unequal bit errors and every term set.
set known {
    f0  3.1734e6
    c0  0.00921  c1  0.01873  c2  0.03702  c3  0.07455  c4  0.14861  c5  0.29902
    a5  0.1017
    kv  0.1712   kv2  -0.043  k1  2.1e-5   k2  3.2e-7   kvt  -3.1e-4  kvtt  2.4e-6
    kvx -0.034   kv2x  0.021  k1x 4.6e-5   k2x 1.1e-6   kvtx  1.3e-4  kvttx -1.9e-6
    wake_pd 2.1e-6  wake_sb 6.3e-7
}

proc synthetic {code volts celsius} {
    fit::frequency $::known $code $volts $celsius
}

# Law of one code in the form fit::code_law returns
proc known_law {code} {
    set x [fit::load $::known $code]
    set law {}
    foreach name $fit::law_names {
        dict set law $name [expr {[dict get $::known $name] + [dict get $::known ${name}x] * $x}]
    }
    return $law
}

proc law_samples {code points} {
    lmap point $points {
        lassign $point volts celsius
        list $volts $celsius [synthetic $code $volts $celsius]
    }
}

set law_points {{1.08 27} {1.32 27} {1.2 -20} {1.2 85} {1.26 85} {1.14 -20}}

# ----------------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------------
test frequency-known {code 33 at 1.32 V and 85 C, worked by hand} -body {
    set parameters {
        f0 3e6 c0 0.01 c1 0 c2 0 c3 0 c4 0 c5 0.3 a5 0.5
        kv 0.05 kv2 -0.1 k1 -2e-4 k2 1e-6 kvt -3e-4 kvtt 2e-6
        kvx 0.02 kv2x 0 k1x 1e-4 k2x 0 kvtx 0 kvttx 0
    }
    # x = 0.31, so kv = 0.0562, k1 = -1.69e-4 and the load 1.31 + 0.5 * 0.3 * 0.01
    # 3e6 * 1.005304 * 0.993562 * 0.99871936 / 1.3115
    near [fit::frequency $parameters 33 1.32 85] 2281859.036577892 1e-11
} -result 1

test frequency-nominal {at 1.2 V and 27 C only the code terms count} -body {
    set x [expr {0.00921 + 0.03702 + 0.29902}]
    list [near [synthetic 5 1.2 27] [expr {3.1734e6 / (1 + 0.00921 + 0.03702)}] 1e-12] \
         [near [synthetic 37 1.2 27] [expr {3.1734e6 / (1 + $x + 0.1017 * 0.29902 * ($x - 0.29902))}] 1e-12]
} -result {1 1}

test frequency-slopes {at code 0 the slopes drop out} -body {
    set flat [dict merge $known {kvx 0 kv2x 0 k1x 0 k2x 0 kvtx 0 kvttx 0}]
    expr {[synthetic 0 1.32 -20] == [fit::frequency $flat 0 1.32 -20]
          && [synthetic 63 1.32 -20] != [fit::frequency $flat 63 1.32 -20]}
} -result 1

test frequency-bad-code {a code outside 0 to 63 is an error} -body {
    synthetic 64 1.2 27
} -returnCodes error -match glob -result {*not 0 to 63*}

test frequency-missing-parameter {a parameter set without kvttx is an error} -body {
    fit::frequency [dict remove $known kvttx] 0 1.2 27
} -returnCodes error -match glob -result {*kvttx is missing*}

test frequency-without-wake {the frequency needs no wake times} -body {
    expr {[fit::frequency [dict remove $known wake_pd wake_sb] 27 1.32 85] == [synthetic 27 1.32 85]}
} -result 1

# ----------------------------------------------------------------------------
# Code terms
# ----------------------------------------------------------------------------
proc code_fit {curve_codes} {
    fit::code_terms [synthetic 0 1.2 27] [lmap code {1 2 4 8 16 32} {synthetic $code 1.2 27}] \
        [lmap code $curve_codes {list $code [synthetic $code 1.2 27]}]
}

test fit-code-terms {f0, c0 to c5 and a5 come back within 1e-6 from code 62} -body {
    set fitted [code_fit {62}]
    lmap name {f0 c0 c1 c2 c3 c4 c5 a5} {
        near [dict get $fitted $name] [dict get $known $name] 1e-6
    }
} -result {1 1 1 1 1 1 1 1}

test fit-code-terms-two-codes {codes 40 and 48 together give the same terms} -body {
    set fitted [code_fit {40 48}]
    lmap name {c0 c5 a5} {
        near [dict get $fitted $name] [dict get $known $name] 1e-6
    }
} -result {1 1 1}

test fit-single-bit-sign {a bit that adds 1 percent of load reads +0.01, not -0.0099 or 0.02} -body {
    set fitted [fit::code_terms 3e6 [list [expr {3e6 / 1.01}] 3e6 3e6 3e6 3e6 [expr {3e6 / 1.3}]] \
        [list [list 33 [expr {3e6 / 1.31}]]]]
    list [near [dict get $fitted c0] 0.01 1e-9] [dict get $fitted c1]
} -result {1 0.0}

test fit-pairing-known {c0 0.01, c5 0.3 and a5 0.5, worked by hand} -body {
    # code 33 loads 1 + 0.31 + 0.5 * 0.3 * 0.01
    set fitted [fit::code_terms 3e6 [list [expr {3e6 / 1.01}] 3e6 3e6 3e6 3e6 [expr {3e6 / 1.3}]] \
        [list [list 33 [expr {3e6 / 1.3115}]]]]
    list [near [dict get $fitted a5] 0.5 1e-9] [near [dict get $fitted c5] 0.3 1e-9]
} -result {1 1}

test fit-pairing-sign {a code faster than its bits add up to gives a negative a5} -body {
    set fitted [fit::code_terms 3e6 [list [expr {3e6 / 1.01}] 3e6 3e6 3e6 3e6 [expr {3e6 / 1.3}]] \
        [list [list 33 [expr {3e6 / 1.3085}]]]]
    near [dict get $fitted a5] -0.5 1e-9
} -result 1

test fit-pairing-linear {bits that add up exactly give no bit-5 term} -body {
    set fitted [fit::code_terms 3e6 [list [expr {3e6 / 1.01}] 3e6 3e6 3e6 3e6 [expr {3e6 / 1.3}]] \
        [list [list 33 [expr {3e6 / 1.31}]]]]
    expr {abs([dict get $fitted a5]) < 1e-9}
} -result 1

test fit-pairing-lower-bits {bit 5 pairs with lower bits only, so code 31 keeps the plain sum} -body {
    set x [expr {0.00921 + 0.01873 + 0.03702 + 0.07455 + 0.14861}]
    near [synthetic 31 1.2 27] [expr {3.1734e6 / (1 + $x)}] 1e-12
} -result 1

test fit-five-bits {five single-bit frequencies are an error} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6} {{33 2.4e6}}
} -returnCodes error -match glob -result {*6 needed*}

test fit-garbled-frequency {a frequency that is not a number is an error} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 nan? 2.6e6 2.5e6 2.4e6} {{33 2.4e6}}
} -returnCodes error -match glob -result {*not a positive number*}

test fit-zero-frequency {a stopped ring, 0 Hz, is an error} -body {
    fit::code_terms 0 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6 2.4e6} {{33 2.4e6}}
} -returnCodes error -match glob -result {*not a positive number*}

test fit-no-pairing-code {no code with bit 5 and a lower bit is an error} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6 2.4e6} {}
} -returnCodes error -match glob -result {*needs one code with bit 5 and a lower bit*}

test fit-pairing-bit5-alone {code 32 alone holds no bit-5 term} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6 2.4e6} {{32 2.4e6}}
} -returnCodes error -match glob -result {*holds no bit-5 term*}

test fit-pairing-no-bit5 {code 31 holds no bit-5 term} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6 2.4e6} {{31 2.4e6}}
} -returnCodes error -match glob -result {*holds no bit-5 term*}

test fit-pairing-garbled {a pairing sample without its frequency is an error} -body {
    fit::code_terms 3e6 {2.9e6 2.8e6 2.7e6 2.6e6 2.5e6 2.4e6} {{62}}
} -returnCodes error -match glob -result {*not {code frequency}*}

# ----------------------------------------------------------------------------
# Supply and temperature laws
# ----------------------------------------------------------------------------
test fit-supply-known {kv 0.25 and kv2 -0.5, worked by hand} -body {
    # 1 - 0.03 - 0.0072 and 1 + 0.03 - 0.0072
    lassign [fit::supply_law {{1.08 0.9628e6 1e6} {1.32 1.0228e6 1e6}}] kv kv2
    list [near $kv 0.25 1e-9] [near $kv2 -0.5 1e-9]
} -result {1 1}

test fit-supply-order {the supply samples may come in either order} -body {
    set samples {{1.08 0.9628e6 1e6} {1.32 1.0228e6 1e6}}
    expr {[fit::supply_law $samples] eq [fit::supply_law [lreverse $samples]]}
} -result 1

test fit-supply-one-side {two samples at one supply give no square term} -body {
    fit::supply_law {{1.32 1.02e6 1e6} {1.32 1.021e6 1e6}}
} -returnCodes error -match glob -result {*two supplies*}

test fit-temperature {k1 and k2 come back within 1e-6 at code 0} -body {
    set reference [synthetic 0 1.2 27]
    lassign [fit::temperature_law [lmap celsius {-20 85} {list $celsius [synthetic 0 1.2 $celsius] $reference}]] k1 k2
    list [near $k1 2.1e-5 1e-6] [near $k2 3.2e-7 1e-6]
} -result {1 1}

test fit-temperature-order {the temperature samples may come in either order} -body {
    set reference [synthetic 27 1.2 27]
    set samples [lmap celsius {-20 85} {list $celsius [synthetic 27 1.2 $celsius] $reference}]
    expr {[fit::temperature_law $samples] eq [fit::temperature_law [lreverse $samples]]}
} -result 1

test fit-temperature-linear {a straight 0.1 percent per 10 C law has no square term} -body {
    lassign [fit::temperature_law {{-20 0.9953e6 1e6} {85 1.0058e6 1e6}}] k1 k2
    list [near $k1 1e-4 1e-9] [expr {abs($k2) < 1e-15}]
} -result {1 1}

test fit-temperature-one-side {two samples at one temperature give no square term} -body {
    fit::temperature_law {{85 1.01e6 1e6} {85 1.011e6 1e6}}
} -returnCodes error -match glob -result {*two temperatures*}

test fit-short-sample {a sample without its reference is an error} -body {
    fit::supply_law {{1.08 0.97e6} {1.32 1.03e6 1e6}}
} -returnCodes error -match glob -result {*not {condition frequency reference}*}

test fit-cross-known {kvt -3e-4 and kvtt 1e-6, worked by hand} -body {
    # dV dT is 3.48 and 2.82, dV dT^2 is 201.84 and -132.54
    lassign [fit::cross_law {kv 0 kv2 0 k1 0 k2 0} \
        {{1.26 85 0.99915784e6 1e6} {1.14 -20 0.99902146e6 1e6}}] kvt kvtt
    list [near $kvt -3e-4 1e-9] [near $kvtt 1e-6 1e-9]
} -result {1 1}

test fit-cross-order {the cross samples may come in either order} -body {
    set samples {{1.26 85 0.99915784e6 1e6} {1.14 -20 0.99902146e6 1e6}}
    expr {[fit::cross_law {kv 0 kv2 0 k1 0 k2 0} $samples]
          eq [fit::cross_law {kv 0 kv2 0 k1 0 k2 0} [lreverse $samples]]}
} -result 1

test fit-cross-on-axis {a cross sample at 1.2 V is an error} -body {
    fit::cross_law {kv 0 kv2 0 k1 0 k2 0} {{1.2 85 1.01e6 1e6} {1.14 -20 1e6 1e6}}
} -returnCodes error -match glob -result {*does not move both*}

test fit-cross-one-temperature {two cross samples at one temperature are an error} -body {
    fit::cross_law {kv 0 kv2 0 k1 0 k2 0} {{1.26 85 1.01e6 1e6} {1.32 85 1.02e6 1e6}}
} -returnCodes error -match glob -result {*two temperatures off both axes*}

test fit-cross-needs-separate {the cross terms need the separate terms first} -body {
    fit::cross_law {kv 0 k1 0 k2 0} {{1.26 85 1.01e6 1e6} {1.14 -20 1e6 1e6}}
} -returnCodes error -match glob -result {*need kv2 first*}

test fit-code-law {the whole law of code 62 comes back within 1e-6} -body {
    set fitted [fit::code_law [synthetic 62 1.2 27] [law_samples 62 $law_points]]
    set expected [known_law 62]
    lmap name $fit::law_names {
        near [dict get $fitted $name] [dict get $expected $name] 1e-6
    }
} -result {1 1 1 1 1 1}

test fit-code-law-reference {a law sample at 1.2 V and 27 C is an error} -body {
    fit::code_law 1e6 [list {1.2 27 1e6} {*}[law_samples 0 $law_points]]
} -returnCodes error -match glob -result {*is the reference itself*}

test fit-code-law-no-cross {a law without samples off both axes is an error} -body {
    fit::code_law [synthetic 0 1.2 27] [law_samples 0 [lrange $law_points 0 3]]
} -returnCodes error -match glob -result {*two temperatures off both axes*}

test fit-law-terms-known {laws at loads 0.1 and 0.5 give slope and intercept, worked by hand} -body {
    set low  {kv 0.19 kv2 0 k1 0 k2 0 kvt 0 kvtt 0}
    set high {kv 0.11 kv2 0 k1 0 k2 0 kvt 0 kvtt 0}
    set terms [fit::law_terms $low 0.1 $high 0.5]
    list [near [dict get $terms kv] 0.21 1e-12] [near [dict get $terms kvx] -0.2 1e-12] [dict get $terms k1x]
} -result {1 1 0.0}

test fit-law-terms-order {the two laws may come in either order} -body {
    set low  {kv 0.19 kv2 0 k1 0 k2 0 kvt 0 kvtt 0}
    set high {kv 0.11 kv2 0 k1 0 k2 0 kvt 0 kvtt 0}
    set forward [fit::law_terms $low 0.1 $high 0.5]
    set backward [fit::law_terms $high 0.5 $low 0.1]
    list [near [dict get $backward kv] [dict get $forward kv] 1e-12] \
         [near [dict get $backward kvx] [dict get $forward kvx] 1e-12]
} -result {1 1}

test fit-law-terms-same-load {two laws at one load are an error} -body {
    fit::law_terms [known_law 0] 0.2 [known_law 62] 0.2
} -returnCodes error -match glob -result {*same load*}

test fit-whole-model {every parameter comes back within 1e-6 from the bench's own points} -body {
    set fitted [code_fit {62}]
    foreach code {0 62} {
        set law($code) [fit::code_law [synthetic $code 1.2 27] [law_samples $code $law_points]]
    }
    set fitted [dict merge $fitted [fit::law_terms $law(0) [fit::load $fitted 0] $law(62) [fit::load $fitted 62]]]
    set worst 0.0
    foreach code {0 27 63} {
        foreach volts {1.08 1.32} {
            foreach celsius {-20 85} {
                set error [expr {abs([fit::frequency $fitted $code $volts $celsius] / [synthetic $code $volts $celsius] - 1)}]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    list [expr {$worst < 1e-6}] [lmap name $fit::frequency_names {near [dict get $fitted $name] [dict get $known $name] 1e-5}]
} -result {1 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
proc parameter_text {parameters} {
    join [lmap name $fit::names {
        if {![dict exists $parameters $name]} continue
        list $name [dict get $parameters $name]
    }] \n
}

test parameters-round-trip {a written file reads back to the same values} -body {
    set path [makeFile {} round_trip.par]
    fit::write_parameters $path $known "written by a test\nsecond line"
    set back [fit::read_parameters $path]
    set good {}
    foreach name $fit::names {
        lappend good [near [dict get $back $name] [dict get $known $name] 1e-11]
    }
    list [lsort -unique $good] [string range [lindex [split [viewFile round_trip.par] \n] 0] 0 1]
} -result {1 {# }}

test parameters-missing-file {a missing file is an error} -body {
    fit::read_parameters [file join [temporaryDirectory] no_such.par]
} -returnCodes error -match glob -result {*no parameter file*}

test parameters-missing-name {a file without a5 is an error} -body {
    set path [makeFile [parameter_text [dict remove $known a5]] no_a5.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*a5 is missing*}

test parameters-missing-wake-pd {a file without wake_pd is an error} -body {
    set path [makeFile [parameter_text [dict remove $known wake_pd]] no_wake_pd.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*parameter wake_pd is missing*}

test parameters-missing-wake-sb {a file without wake_sb is an error} -body {
    set path [makeFile [parameter_text [dict remove $known wake_sb]] no_wake_sb.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*parameter wake_sb is missing*}

test parameters-wake-zero {a wake_sb of 0 is an error} -body {
    set path [makeFile [parameter_text [dict replace $known wake_sb 0]] wake_zero.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*parameter wake_sb '0' is not a positive number*}

test parameters-wake-negative {a negative wake_pd is an error} -body {
    set path [makeFile [parameter_text [dict replace $known wake_pd -2.1e-6]] wake_negative.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*parameter wake_pd '-2.1e-6' is not a positive number*}

test parameters-wake-garbled {a wake_pd with a unit glued on is an error} -body {
    set path [makeFile [string map {"wake_pd 2.1e-6" "wake_pd 2.1us"} [parameter_text $known]] wake_unit.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*line 21 value '2.1us' is not a number*}

test parameters-wake-not-written {a set without wake_sb is not written} -body {
    set path [file join [temporaryDirectory] wake_unwritten.par]
    list [catch {fit::write_parameters $path [dict remove $known wake_sb] "written by a test"} message] \
        $message [file exists $path]
} -result {1 {fit: parameter wake_sb is missing} 0}

test parameters-garbled {a value that is not a number is an error} -body {
    set path [makeFile [string map {"c0 0.00921" "c0 0.0O921"} [parameter_text $known]] garbled.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*line 2 value*}

test parameters-unknown {an unknown name is an error} -body {
    set path [makeFile "f0 3e6\nc6 .64" unknown.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*unknown parameter c6*}

test parameters-twice {a name given twice is an error} -body {
    set path [makeFile "f0 3e6\nf0 3.1e6" twice.par]
    fit::read_parameters $path
} -returnCodes error -match glob -result {*second time*}

test parameters-comments {blank lines and comment lines are skipped} -body {
    set path [makeFile "# from a test\n\n  # indented\n[parameter_text $known]" comments.par]
    dict get [fit::read_parameters $path] c5
} -result 0.29902

# ----------------------------------------------------------------------------
# Figures printed by a tool
# ----------------------------------------------------------------------------
test figures-known {each figure reads from its own line} -body {
    fit::figures "done = 1\nfail = 0\ntrim_code = 27\nmodel_frequency_hz = 2.561e+06\n" {trim_code model_frequency_hz}
} -result {trim_code 27 model_frequency_hz 2.561e+06}

test figures-missing {a figure that was not printed is an error} -body {
    fit::figures "done = 1\nfail = 0\n" {done trim_code}
} -returnCodes error -match glob -result {*no figure trim_code*}

test figures-garbled {an unknown value is an error} -body {
    fit::figures "done = 1\ntrim_code = x\n" {trim_code}
} -returnCodes error -match glob -result {*not a number*}

test figures-prefix {a longer name does not stand in for a shorter one} -body {
    fit::figures "not_done = 1\n" {done}
} -returnCodes error -match glob -result {*no figure done*}

# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------
test steps-known {2.56 to 2.54 MHz is a step of +0.78125 percent} -body {
    near [lindex [fit::steps {2.56e6 2.54e6}] 0] 0.78125 1e-9
} -result 1

test steps-sign {a code faster than its lower neighbour gives a negative step} -body {
    expr {[lindex [fit::steps {2.54e6 2.5578e6}] 0] < 0}
} -result 1

test steps-garbled {a zero frequency is an error} -body {
    fit::steps {2.56e6 0}
} -returnCodes error -match glob -result {*not a positive number*}

test misses-both-sides {steps under 0.3 and over 1.0 percent are both misses} -body {
    list [fit::misses {0.29 0.5 1.01} 0.3 1.0] [fit::misses {1.01 0.5 0.29} 0.3 1.0]
} -result {{0 2} {0 2}}

test misses-edges {steps of exactly 0.3 and 1.0 percent are met} -body {
    fit::misses {0.3 1.0} 0.3 1.0
} -result {}

test range-both-orders {the smallest and largest come back in either order} -body {
    list [fit::range {0.61 0.94}] [fit::range {0.94 0.61}]
} -result {{0.61 0.94} {0.61 0.94}}

test range-empty {the range of nothing is an error} -body {
    fit::range {}
} -returnCodes error -match glob -result {*range of nothing*}

# ----------------------------------------------------------------------------
# The SystemVerilog model against the Tcl equation
# ----------------------------------------------------------------------------
# The model prints its own frequency function and the clock period it runs
# at, at points that move every term.
set agree_top {
`timescale 1ns / 1ps
module agree;
    real        vdd;
    real        temp;
    logic       en;
    logic       stby = 1'b0;
    logic [5:0] trim;
    logic       clk;
    bluro #(.PARAMETERS(`PARAMETER_FILE)) model (.vdd(vdd), .temp(temp), .en(en), .stby(stby), .trim(trim), .clk(clk));
    task automatic check(input integer code, input real volts, input real celsius);
        realtime first;
        en = 0; trim = code; vdd = volts; temp = celsius;
        #10 en = 1;
        @(posedge clk) first = $realtime;
        repeat (100) @(posedge clk);
        $display("point %0d %.3f %.1f %.12e %.9e", code, volts, celsius,
                 model.frequency(trim, vdd, temp), 100.0e9 / ($realtime - first));
    endtask
    initial begin
@POINTS@
        $finish;
    end
endmodule}

# Compiles the model with a parameter file and runs it, returning
# {exit status, output}.
proc run_model {parameter_file points} {
    set lines {}
    foreach point $points {
        lassign $point code volts celsius
        lappend lines "        check($code, $volts, $celsius);"
    }
    set top [makeFile [string map [list @POINTS@ [join $lines \n]] $::agree_top] agree.sv]
    set image [file join [temporaryDirectory] agree.vvp]
    exec iverilog -g2012 -s agree -o $image -DPARAMETER_FILE=\"$parameter_file\" $top \
        [file join $::here .. model bluro.sv]
    set status [catch {exec vvp -n $image 2>@1} output]
    file delete $image
    list $status $output
}

test model-agrees {model/bluro.sv and fit::frequency agree within 1e-9, its clock within 1e-5} -body {
    set parameter_file [makeFile {} agree.par]
    fit::write_parameters $parameter_file $known "written by model.test"
    set points {{0 1.2 27} {63 1.2 27} {33 1.32 85} {30 1.08 -20} {1 1.32 -20} {62 1.08 85} {45 1.14 60}}
    lassign [run_model $parameter_file $points] status output
    if {$status} {
        error "the model stopped: $output"
    }
    set result {}
    foreach point $points {
        lassign $point code volts celsius
        if {![regexp -line "^point $code \[0-9.]+ \[-0-9.]+ (\\S+) (\\S+)$" $output -> function_hz clock_hz]} {
            error "no line for code $code in: $output"
        }
        set expected [synthetic $code $volts $celsius]
        lappend result [expr {[near $function_hz $expected 1e-9] && [near $clock_hz $expected 1e-5]}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test model-missing-name {the model stops on a file without kvttx} -body {
    set parameter_file [makeFile [parameter_text [dict remove $known kvttx]] no_kvttx.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {lacks parameters} $output] [regexp -line {^point } $output]
} -result {1 1 0}

test model-unknown-name {the model stops on an unknown name} -body {
    set parameter_file [makeFile "[parameter_text $known]\nkvtx2 0" unknown_name.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {unknown parameter kvtx2} $output]
} -result {1 1}

test model-name-twice {the model stops on a name given twice, as the fit does} -body {
    set parameter_file [makeFile "[parameter_text $known]\nf0 3.3e6" name_twice.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {f0 given twice} $output] [regexp -line {^point } $output]
} -result {1 1 0}

test model-unit-suffix {the model stops on a value with a unit glued on} -body {
    set parameter_file [makeFile [regsub -line {^f0\s+(\S+)$} [parameter_text $known] {f0 \1MHz}] unit.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {unreadable line} $output]
} -result {1 1}

test model-missing-wake-pd {the model stops on a file without wake_pd} -body {
    set parameter_file [makeFile [parameter_text [dict remove $known wake_pd]] model_no_wake_pd.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {lacks parameters} $output] [regexp -line {^point } $output]
} -result {1 1 0}

test model-missing-wake-sb {the model stops on a file without wake_sb} -body {
    set parameter_file [makeFile [parameter_text [dict remove $known wake_sb]] model_no_wake_sb.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {lacks parameters} $output] [regexp -line {^point } $output]
} -result {1 1 0}

test model-wake-zero {the model stops on a wake_sb of 0} -body {
    set parameter_file [makeFile [parameter_text [dict replace $known wake_sb 0]] model_wake_zero.par]
    lassign [run_model $parameter_file {{0 1.2 27}}] status output
    list $status [regexp {wake_pd and wake_sb must be positive} $output] [regexp -line {^point } $output]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Stop and wake of the SystemVerilog model
# ----------------------------------------------------------------------------
# The model runs at code 27, 1.2 V and 27 C, and prints each clk change and
# each mark of the stimulus with its time in ns.
set events_top {
`timescale 1ns / 1ps
module events;
    real        vdd  = 1.2;
    real        temp = 27.0;
    logic       en;
    logic       stby;
    logic [5:0] trim = 27;
    logic       clk;
    bluro #(.PARAMETERS(`PARAMETER_FILE)) model (.vdd(vdd), .temp(temp), .en(en), .stby(stby), .trim(trim), .clk(clk));
    always @(clk)
        $display("%s %.3f", clk === 1'b1 ? "rise" : clk === 1'b0 ? "fall" : "unknown", $realtime);
    task automatic mark(input string name);
        $display("%s %.3f", name, $realtime);
    endtask
    initial begin
@STIMULUS@
        $finish;
    end
endmodule}

set events_file [makeFile {} events.par]
fit::write_parameters $events_file $known "written by model.test"

# Half period at code 27 in ns, as the simulator rounds it to 1 ps
set half [expr {round(0.5e12 / [synthetic 27 1.2 27]) / 1000.0}]

# The events after time 0 as {name time} pairs
proc run_events {stimulus} {
    set top [makeFile [string map [list @STIMULUS@ $stimulus] $::events_top] events.sv]
    set image [file join [temporaryDirectory] events.vvp]
    exec iverilog -g2012 -s events -o $image -DPARAMETER_FILE=\"$::events_file\" $top \
        [file join $::here .. model bluro.sv]
    set status [catch {exec vvp -n $image 2>@1} output]
    file delete $image
    if {$status} {
        error "the model stopped: $output"
    }
    set events {}
    foreach {line name time} [regexp -all -inline -line {^\s*(\w+) ([0-9.]+)$} $output] {
        if {$time > 0} {
            lappend events [list [string trim $name] $time]
        }
    }
    if {[llength $events] == 0} {
        error "no events in: $output"
    }
    return $events
}

proc position {events name} {
    set index [lsearch -index 0 $events $name]
    if {$index < 0} {
        error "no event $name in $events"
    }
    return $index
}

proc following {events name} {
    lrange $events [expr {[position $events $name] + 1}] end
}

proc preceding {events name} {
    lrange $events 0 [expr {[position $events $name] - 1}]
}

proc time_of {events name} {
    lindex $events [position $events $name] 1
}

# A time difference in ns, to the simulator's 1 ps
proc ns {value} {
    format %.3f [expr {round($value * 1000) / 1000.0}]
}

# Each event after a mark, with its time from the mark
proc after_mark {events name} {
    set from [time_of $events $name]
    lmap event [following $events $name] {
        list [lindex $event 0] [ns [expr {[lindex $event 1] - $from}]]
    }
}

test wake-power-down {the first rise comes wake_pd after en rises, then whole phases} -body {
    set events [run_events {
        en = 0; stby = 0;
        #1000 mark("en");
        en = 1;
        #2500;
    }]
    list [preceding $events en] [lrange [after_mark $events en] 0 2]
} -result [list {} [list {rise 2100.000} [list fall [ns [expr {2100 + $half}]]] [list rise [ns [expr {2100 + 2 * $half}]]]]]

test wake-standby {the first rise comes wake_sb after stby falls, and clk stays low in standby} -body {
    set events [run_events {
        en = 1; stby = 1;
        #5000 mark("release");
        stby = 0;
        #1000;
    }]
    list [preceding $events release] [lrange [after_mark $events release] 0 1]
} -result [list {} [list {rise 630.000} [list fall [ns [expr {630 + $half}]]]]]

test wake-standby-early {stby falling 100 ns after en rises still waits wake_pd from en} -body {
    set events [run_events {
        en = 0; stby = 1;
        #1000 mark("en");
        en = 1;
        #100 stby = 0;
        #2200;
    }]
    lindex [after_mark $events en] 0
} -result {rise 2100.000}

test wake-standby-late {stby falling 2 us after en rises waits wake_sb from stby} -body {
    set events [run_events {
        en = 0; stby = 1;
        #1000 en = 1;
        #2000 mark("release");
        stby = 0;
        #700;
    }]
    list [preceding $events release] [lindex [after_mark $events release] 0]
} -result {{} {rise 630.000}}

# A stop request comes 50 ns into the third high or low phase, and the
# release 3 us later.
proc stop_and_release {phase stop release} {
    run_events [string map [list @PHASE@ $phase @STOP@ $stop @RELEASE@ $release] {
        en = 0; stby = 0;
        #10 en = 1;
        repeat (3) @(posedge clk);
        @(@PHASE@ clk) #50 mark("stop");
        @STOP@;
        #3000 mark("release");
        @RELEASE@;
        #2500;
    }]
}

test stop-stby-high-phase {stby rising in a high phase ends it whole, and clk rises wake_sb after stby falls} -body {
    set events [stop_and_release posedge {stby = 1} {stby = 0}]
    list [lindex [preceding $events stop] end 0] [lrange [after_mark $events stop] 0 3]
} -result [list rise [list [list fall [ns [expr {$half - 50}]]] {release 3000.000} {rise 3630.000} \
    [list fall [ns [expr {3630 + $half}]]]]]

test stop-stby-low-phase {stby rising in a low phase stops clk at once} -body {
    set events [stop_and_release negedge {stby = 1} {stby = 0}]
    list [lindex [preceding $events stop] end 0] [lrange [after_mark $events stop] 0 2]
} -result [list fall [list {release 3000.000} {rise 3630.000} [list fall [ns [expr {3630 + $half}]]]]]

test stop-en-high-phase {en falling in a high phase ends it whole, and clk rises wake_pd after en rises} -body {
    set events [stop_and_release posedge {en = 0} {en = 1}]
    lrange [after_mark $events stop] 0 2
} -result [list [list fall [ns [expr {$half - 50}]]] {release 3000.000} {rise 5100.000}]

test stop-en-low-phase {en falling in a low phase stops clk at once} -body {
    set events [stop_and_release negedge {en = 0} {en = 1}]
    lrange [after_mark $events stop] 0 1
} -result {{release 3000.000} {rise 5100.000}}

test stop-withdrawn {a stop request withdrawn within the high phase leaves the clock running} -body {
    set events [stop_and_release posedge {stby = 1; #20 stby = 0} {}]
    lrange [after_mark $events stop] 0 2
} -result [list [list fall [ns [expr {$half - 50}]]] [list rise [ns [expr {2 * $half - 50}]]] \
    [list fall [ns [expr {3 * $half - 50}]]]]

test stop-wake-cut {a stop request before the wake time leaves clk low} -body {
    set events [run_events {
        en = 0; stby = 0;
        #1000 mark("en");
        en = 1;
        #1000 stby = 1;
        #3000;
    }]
    after_mark $events en
} -result {}

test stop-stby-unknown {an unknown stby in a low phase gives x at once, and standby then holds clk low} -body {
    set events [stop_and_release negedge {stby = 1'bx; #100 stby = 1} {stby = 0}]
    lrange [after_mark $events stop] 0 3
} -result {{unknown 0.000} {fall 100.000} {release 3100.000} {rise 3730.000}}

test model-out-of-range {the model gives x with an error outside 1.08 to 1.32 V, and runs again inside} -body {
    set parameter_file [makeFile {} range.par]
    fit::write_parameters $parameter_file $known "written by model.test"
    set top [makeFile {
`timescale 1ns / 1ps
module range;
    real        vdd = 1.2;
    real        temp = 27.0;
    logic       en = 0;
    logic       stby = 0;
    logic [5:0] trim = 27;
    logic       clk;
    integer     edges = 0;
    bluro #(.PARAMETERS(`PARAMETER_FILE)) model (.vdd(vdd), .temp(temp), .en(en), .stby(stby), .trim(trim), .clk(clk));
    always @(posedge clk) edges = edges + 1;
    initial begin
        #10 en = 1;
        #5000 vdd = 1.0;
        #2000 $display("low %b", clk);
        edges = 0; vdd = 1.2;
        #5000 $display("again %0d", edges);
        $finish;
    end
endmodule} range.sv]
    set image [file join [temporaryDirectory] range.vvp]
    exec iverilog -g2012 -s range -o $image -DPARAMETER_FILE=\"$parameter_file\" $top \
        [file join $::here .. model bluro.sv]
    catch {exec vvp -n $image 2>@1} output
    file delete $image
    list [regexp {outside 1.08 to 1.32 V} $output] [regexp -line {^low x$} $output] \
        [regexp -line {^again ([0-9]+)$} $output -> edges] [expr {$edges > 5}]
} -result {1 1 1 1}

cleanupTests
