package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches model.tcl]

# RING AND SUPPLY LOGS
# Periods that move by a known factor over the 10 mV of rail between the
# low and high runs: T_W by e^0.02 and T_C by e^-0.03.
proc ring_log {tw tc rail_mv duty} {
    set text ""
    foreach name {m20 25 60 100 125} {
        append text "tw_ns_$name = $tw\ntc_ns_$name = $tc\nrail_mv_$name = $rail_mv\nc_duty_$name = $duty\n"
    }
    return $text
}

proc supply_log {} {
    set text ""
    foreach temp {-20 25 60 100 125} {
        append text "supply at $temp C: ripple 1.8 mV, shift 0.1 mV, line -3.4E-05 V/V, gain at 10 MHz 0.037 V/V\n"
    }
    return $text
}

proc logs {args} {
    set logs [dict create \
        rings_low [ring_log 6.0 3.0 885.0 0.48] \
        rings_nominal [ring_log [expr {6.0 * exp(0.01)}] [expr {3.0 * exp(-0.015)}] 890.0 0.48] \
        rings_high [ring_log [expr {6.0 * exp(0.02)}] [expr {3.0 * exp(-0.03)}] 895.0 0.48] \
        supply [supply_log]]
    return [dict merge $logs $args]
}

set setting [dict create corner tt vdd 1.2 vref 0.89]

proc point {lines name index} {
    foreach line $lines {
        if {[lindex $line 0] eq $name && [lindex $line 1] == $index} {
            return [lindex $line 2]
        }
    }
    return {}
}

# PARAMETERS
test params-sensitivity "sensitivities are d ln T over the rail's own move, and the rail's gain per VREF" -body {
    set lines [model_params::parameters $setting [logs]]
    list [point $lines tw_per_v 2] [point $lines tc_per_v 2] [point $lines rail_gain 2] [point $lines rail_v 2]
} -result {2.00000 -3.00000 1.00000 0.890000}

test params-scalars "VREF and VDD of the corner lead the file" -body {
    lrange [model_params::parameters $setting [logs]] 0 1
} -result {{vref_v 0.89} {vdd_v 1.2}}

test params-supply "line and ripple come from the supply run at each temperature" -body {
    set lines [model_params::parameters $setting [logs]]
    list [point $lines line 4] [point $lines ripple 0] [point $lines temp_c 4]
} -result {-3.4E-05 0.037 125}

test params-rail-stuck "a rail that does not follow VREF fails" -body {
    set flat [logs rings_high [ring_log 6.1 2.9 885.0 0.48]]
    catch {model_params::parameters $setting $flat} message
    set message
} -result {model_params: the rail moved 0.00 mV at -20 C for 10.0 mV of VREF}

test params-missing-supply "a supply log with no line at a temperature fails" -body {
    set short [logs supply [string map {"supply at 60 C" "supply at 61 C"} [supply_log]]]
    catch {model_params::parameters $setting $short} message
    set message
} -result {model_params: the supply run printed no line and ripple figures at 60 C}

test params-missing-period "a ring log with no period fails" -body {
    set short [logs rings_low [string map {"tc_ns_100 = 3.0" ""} [ring_log 6.0 3.0 885.0 0.48]]]
    catch {model_params::parameters $setting $short} message
    set message
} -result {sensor: the run printed no tc_ns_100}

test params-duty "a duty far from a ring's fails" -body {
    set stuck [logs rings_nominal [ring_log 6.0 3.0 890.0 0.0]]
    catch {model_params::parameters $setting $stuck} message
    set message
} -result {model_params: C's duty of 0.0 at -20 C is not that of a running ring}

# MODEL RUN REPORT
set report {point temp_c=25.000 expected=530.6593
conversion temp_c=25.000 phase=1.250000000 raw=530 temp=3
conversion temp_c=25.000 phase=0.062500000 raw=531 temp=4
point temp_c=100.000 expected=621.6525
conversion temp_c=100.000 phase=0.500000000 raw=621 temp=80
conversions = 3
}

test points-known "points keep their order, expected code, raws, temps and phases" -body {
    model::points $report {{25 -1 2} {100 0.5 1}}
} -result {{25.000 530.6593 {530 531} {3 4} {1.250000000 0.062500000}} {100.000 621.6525 621 80 0.500000000}}

test points-garbled "a conversion line that cannot be read fails" -body {
    catch {model::points [string map {"raw=621" "raw=6x1"} $report] {{25 -1 2} {100 0.5 1}}} message
    set message
} -result {unreadable line "conversion temp_c=100.000 phase=0.500000000 raw=6x1 temp=80"}

test points-no-closing "a run with no closing line fails" -body {
    catch {model::points [string map {"conversions = 3" ""} $report] {{25 -1 2} {100 0.5 1}}} message
    set message
} -result {the run stopped before its closing line}

test points-short "fewer conversions than planned fail" -body {
    catch {model::points $report {{25 -1 3} {100 0.5 1}}} message
    set message
} -result {2 conversions at 25.000 C, 3 planned}

test points-missing-point "fewer points than plan lines fail" -body {
    catch {model::points $report {{25 -1 2} {100 0.5 1} {125 -1 1}}} message
    set message
} -result {2 points for 3 plan lines}

# FIGURES
test agreement-both-orders "the largest difference, whichever run reads higher" -body {
    list [model::agreement {-20 479 25 530 100 621} {-20 480 25 530 100 619}] \
        [model::agreement {-20 480 25 530 100 619} {-20 479 25 530 100 621}]
} -result {2 2}

test agreement-different-temperatures "runs at different temperatures fail" -body {
    catch {model::agreement {25 530 100 621} {25 530 60 572}} message
    set message
} -result {model::agreement: the runs are at different temperatures}

test sweep-worst "the worst error and where it falls, read above or below" -body {
    set points {{-20 500.0 {500} {-20}} {-19 501.25 {501 502} {-17 -19}} {-18 502.0 {502} {-21}}}
    model::sweep_figures $points
} -result {3 -18 1.3333333333333333}

test sweep-resolution "the coarsest step per C, not the mean" -body {
    set points {{0 100.0 {} {}} {1 102.0 {} {}} {2 102.5 {} {}} {3 104.0 {} {}}}
    lindex [model::sweep_figures $points] 2
} -result 2.0

test sweep-falling "a code that does not rise gives Inf" -body {
    set points {{0 100.0 {} {}} {1 99.0 {} {}} {2 101.0 {} {}}}
    lindex [model::sweep_figures $points] 2
} -result Inf

# BUILD
test compile-no-icarus "a machine without Icarus fails the build" -body {
    set saved $env(PATH)
    set env(PATH) [file join $root build tests no_tools]
    array unset ::auto_execs
    try {
        catch {model::compile [file join $root build tests]} message
    } finally {
        set env(PATH) $saved
        array unset ::auto_execs
    }
    set message
} -result {model::compile: iverilog is not on the path}

test run-failed "a run that vvp cannot make fails and names its log" -body {
    set folder [file join $root build tests model_run]
    catch {model::run [file join $folder none.vvp] none.txt $folder {{25 -1 1}}} message
    string match "the model run in $folder failed, see *run.log" $message
} -result 1

test word-arguments "trim words become the image's plusargs" -body {
    model::word_arguments {gain 839 offset 2000 curve -156}
} -result {+trim_gain=839 +trim_offset=2000 +trim_curve=-156}

cleanupTests
