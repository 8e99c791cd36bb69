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

# OPERATING-POINT SWEEP
set op_failures {{(?n)^\s*Error\b.*$} {(?n)^.*[Tt]imestep too small.*$}}

proc op_case {supply temp op tran args} {
    set levels [dict merge {v(xcore.vring) 0.8902 v(stop) 1e-7 v(count0) 0 v(count11) 0 v(ovf) 0
        v(xcore.open) 2e-7 v(xcore.closed) 2e-7 rail 0.8901 extra {}} $args]
    set text "OP_CASE supply=$supply temp=$temp\n[dict get $levels extra]OP_PLOT $op\n"
    foreach node {v(xcore.vring) v(stop) v(count0) v(count11) v(ovf) v(xcore.open) v(xcore.closed)} {
        append text "$node = [dict get $levels $node]\n"
    }
    append text "OP_PLOT $tran\nOP_RAIL rail=[dict get $levels rail]\nOP_DONE\n"
    return $text
}

test op-good {two good cases pass, and the worst rail error is the larger} -body {
    set text [op_case 1.14 -20 op1 tran1][op_case 1.26 125 op2 tran2 v(xcore.vring) 0.8931]
    set result [measure::op_cases $text 0.89 $op_failures 2]
    list [dict get $result cases] [format %.4f [dict get $result worst_rail]] [dict get $result failed]
} -result {2 0.0031 {}}

test op-worst-either-order {the worst rail error does not depend on the order of cases} -body {
    set text [op_case 1.26 125 op1 tran1 v(xcore.vring) 0.8931][op_case 1.14 -20 op2 tran2]
    format %.4f [dict get [measure::op_cases $text 0.89 $op_failures] worst_rail]
} -result 0.0031

test op-error-line {an error line fails its own case only} -body {
    set text [op_case 1.14 -20 op1 tran1 extra "Error: Transient op failed, timestep too small\n"][op_case 1.14 -15 op2 tran2]
    set op_failed [dict get [measure::op_cases $text 0.89 $op_failures] failed]
    list [lindex $op_failed 0] [llength $op_failed]
} -result {1.14_-20 2}

test op-stale-plot {a case that left the previous plot current fails} -body {
    set text [op_case 1.14 -20 op1 tran1][op_case 1.14 -15 op1 tran2]
    lindex [dict get [measure::op_cases $text 0.89 $op_failures] failed] 0
} -result 1.14_-15

test op-node-high {a logic node high after clear fails} -body {
    set text [op_case 1.26 40 op1 tran1 v(count11) 1.25]
    lindex [dict get [measure::op_cases $text 0.89 $op_failures] failed] 1
} -match glob -result {*v(count11) = 1.25, not low after clear*}

test op-rail-off {a rail 25 mV off VREF fails, 15 mV does not} -body {
    set text [op_case 1.26 40 op1 tran1 rail 0.865][op_case 1.26 45 op2 tran2 rail 0.875]
    dict get [measure::op_cases $text 0.89 $op_failures] failed
} -match glob -result {1.26_40 *rail 0.865 V against VREF 0.89 V*}

test op-missing-value {a node that the log does not print fails} -body {
    set text [string map {"v(ovf) = 0\n" ""} [op_case 1.14 0 op1 tran1]]
    lindex [dict get [measure::op_cases $text 0.89 $op_failures] failed] 1
} -match glob -result {*v(ovf) = , not low after clear*}

test op-count {fewer cases than planned fail the sweep} -body {
    measure::op_cases [op_case 1.14 0 op1 tran1] 0.89 $op_failures 60
} -returnCodes error -match glob -result {*1 cases in the log, 60 planned*}

test op-empty {a log with no case fails} -body {
    measure::op_cases "ngspice stopped\n" 0.89 $op_failures
} -returnCodes error -match glob -result {*holds no case*}

test op-garbled {an unreadable case line fails} -body {
    measure::op_cases "OP_CASE supply=high temp=cold\n" 0.89 $op_failures
} -returnCodes error -match glob -result {*unreadable case*}

# CODES OF ONE CONVERSION
# 530.3 half periods at a duty of 0.5 give 530 or 531. At 0.6 the edges lie
# 1.2 and 0.8 apart, so 530.9 can also give 532 and 531.1 also 530.
test codes-even-duty {half a period high gives floor(N) and one more} -body {
    dict keys [measure::code_phases 530.3 0.5]
} -result {530 531}

test codes-skewed-above {a skewed duty adds a code above when N is just under a whole number} -body {
    dict keys [measure::code_phases 530.9 0.6]
} -result {530 531 532}

test codes-skewed-below {a skewed duty adds a code below when N is just over a whole number} -body {
    list [dict keys [measure::code_phases 531.1 0.6]] [dict keys [measure::code_phases 531.1 0.4]]
} -result {{530 531 532} {530 531 532}}

test codes-phases {each phase given counts its code} -body {
    set wrong {}
    dict for {code phase} [measure::code_phases 530.9 0.6] {
        if {[measure::count $phase 530.9 0.6] != $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test codes-count-known {a window just after a rise counts each edge once} -body {
    list [measure::count 0.1 4.0 0.5] [measure::count 1.9 4.0 0.5] [measure::count 0.1 3.5 0.6]
} -result {4 4 3}

test codes-bad-duty {a duty outside 0 to 1 fails} -body {
    measure::code_phases 530.0 1.0
} -returnCodes error -match glob -result {*duty must be between 0 and 1*}

test codes-garbled {a mean that is not a number fails} -body {
    measure::code_phases 53x 0.5
} -returnCodes error -match glob -result {*mean must be a number*}

cleanupTests
