package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim trim.tcl]
source [file join $root benches measure.tcl]

proc conversions {args} {
    set out {}
    foreach raw $args {
        lappend out [dict create accept_ns 100 done_ns 1300 raw $raw temp 0]
    }
    return $out
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# The committed line moves with each fit, so the tests set their own. With
# this one every curve word is zero.
proc flat_line {} {
    set tsense::c2_0 0.0
    set tsense::k_2 0.0
    set tsense::q_0 1.0
}
flat_line

# CONVERSION TIME
test conversion-time-known {accepting edge less one clock period} -body {
    measure::conversion_us {accept_ns 100 done_ns 1300} 40
} -result 1.24

test conversion-time-backwards {done before accept fails} -body {
    measure::conversion_us {accept_ns 1300 done_ns 100} 40
} -returnCodes error -match glob -result {*done before its start*}

test conversion-time-missing {a conversion without done fails} -body {
    measure::conversion_us {accept_ns 100} 40
} -returnCodes error -match glob -result {*no done_ns*}

# TRANSFER
set rising [dict create -20 [conversions 440] 25 [conversions 500 500 501 501] \
    60 [conversions 546] 100 [conversions 598 598 598 598] 125 [conversions 630]]

test resolution-known {steps and resolution between adjacent temperatures} -body {
    set figures [measure::transfer $rising 40 1024 0]
    list [figure $figures resolution_max_c] [figure $figures resolution_min_c] [figure $figures min_step_lsb]
} -result {0.7812 0.7438 32.000}

test resolution-reversed {the coarsest step first instead of last} -body {
    set figures [measure::transfer [dict create -20 [conversions 468] 25 [conversions 500 500 500 500] \
        60 [conversions 546] 100 [conversions 598 598 598 598] 125 [conversions 640]] 40 1024 0]
    list [figure $figures resolution_max_c] [figure $figures resolution_min_c] [figure $figures min_step_lsb]
} -result {1.4062 0.5952 32.000}

test falling-code {a code that falls prints no resolution and a negative step} -body {
    set figures [measure::transfer [dict create -20 [conversions 600] 25 [conversions 500 500 500 500] \
        60 [conversions 546] 100 [conversions 598 598 598 598] 125 [conversions 630]] 40 1024 0]
    list [dict exists $figures resolution_max_c] [figure $figures min_step_lsb]
} -result {0 -100.000}

test conversion-time-worst {the longest conversion, whichever temperature has it} -body {
    set slow [dict create -20 [list {accept_ns 0 done_ns 1900 raw 440}] 25 [conversions 500 500 500 500] \
        100 [conversions 598 598 598 598]]
    figure [measure::transfer $slow 40 1024 0] conversion_us
} -result 1.9400

set linear [dict create -20 [conversions 955] 25 [conversions 1000 1000 1000 1000] \
    60 [conversions 1035] 100 [conversions 1075 1075 1075 1075] 125 [conversions 1100]]

test trim2-exact {one LSB per C trims to no error} -body {
    set figures [measure::transfer $linear 40 1024 0]
    list [figure $figures trim_gain_word] [figure $figures trim_offset_word] [figure $figures trim2_error_c]
} -result {1024 3900 0.000}

test trim1-nominal-gain {a wrong nominal gain word shows at the far end} -body {
    figure [measure::transfer $linear 40 1100 0] trim1_error_c
} -result 7.000

# A curved part, gain 1 C/LSB: the linear readings are -15, 25, 58, 100 and
# 128 C. The word -285 (c2 = -1.087e-3) adds -5.00, +1.51 and -3.14 C at -15,
# 58 and 128 C, so every reading is right. The line gives -285 at q = 1.075
# and falls by 10 words for each 0.001 of q above it.
set curved [dict create -20 [conversions 960] 25 [conversions 1000 1000 1000 1000] \
    60 [conversions 1033] 100 [conversions 1075 1075 1075 1075] 125 [conversions 1103]]

proc curved_line {} {
    set tsense::c2_0 [expr {-285 / 262144.0}]
    set tsense::k_2 [expr {-10000 / 262144.0}]
    set tsense::q_0 1.075
}

test trim2-curve-word {the two-point trim writes the line's curve word and removes the bow} -setup curved_line -body {
    set figures [measure::transfer $curved 40 1024 0]
    list [figure $figures trim_curve_word] [figure $figures trim2_error_c]
} -cleanup flat_line -result {-285 0.000}

test trim2-no-curve {with a flat line the bow is left, 5 C at -20 C} -body {
    set figures [measure::transfer $curved 40 1024 0]
    list [figure $figures trim_curve_word] [figure $figures trim2_error_c]
} -result {0 5.000}

test trim2-curve-follows-q {a part whose q is 0.001 higher gets a word 10 lower} -setup curved_line -body {
    set tsense::q_0 1.074
    figure [measure::transfer $curved 40 1024 0] trim_curve_word
} -cleanup flat_line -result -295

test trim1-nominal-curve {the one-point trim takes the nominal curve word} -body {
    list [figure [measure::transfer $curved 40 1024 -285] trim1_error_c] \
        [figure [measure::transfer $curved 40 1024 0] trim1_error_c]
} -result {0.000 5.000}

test trim1-curve-refused {a nominal curve word out of range gives no one-point figure} -body {
    dict exists [measure::transfer $curved 40 1024 512] trim1_error_c
} -result 0

test trim2-refused {a code that falls between the trim temperatures gives no trim figures} -body {
    set figures [measure::transfer [dict create -20 [conversions 955] 25 [conversions 1075 1075 1075 1075] \
        100 [conversions 1000 1000 1000 1000]] 40 1024 0]
    dict exists $figures trim2_error_c
} -result 0

test transfer-missing-trim-temperature {no conversions at 100 C fails} -body {
    measure::transfer [dict create -20 [conversions 955] 25 [conversions 1000] 60 [conversions 1035]] 40 1024 0
} -returnCodes error -match glob -result {*no conversions at 100 C*}

test transfer-garbled-raw {a raw code that is not an integer fails} -body {
    measure::transfer [dict create -20 [conversions 955] 25 [conversions abc] 100 [conversions 1075]] 40 1024 0
} -returnCodes error -match glob -result {*no integer raw code*}

# SPREAD
test spread-known {largest minus smallest} -body {
    measure::spread [conversions 500 502 499]
} -result 3

test spread-order {the same codes in the other order} -body {
    measure::spread [conversions 499 502 500]
} -result 3

test spread-too-few {one conversion is no spread} -body {
    measure::spread [conversions 500]
} -returnCodes error -match glob -result {*fewer than two*}

source [file join $root trim nominal.tcl]

cleanupTests
