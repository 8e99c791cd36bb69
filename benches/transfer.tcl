# Conversions at five temperatures, trimmed at 25 and 100 C by the product's procedures.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]
source [file join $here .. trim trim.tcl]

# PLAN
# One process a temperature. Production trim averages four conversions at
# 25 and 100 C, which follow back to back with start held high. The readings
# are absolute. The settled start carries the rings' mean load on the rail
# until en (sensor::preload), so at ready, 640 ns after en, the rail is
# within 0.5 mV (0.3 LSB) of its running value at every corner.
set plan {-20 1 25 4 60 1 100 4 125 1}

set jobs {}
foreach {temp count} $plan {
    lappend jobs $temp [sensor::prepare transfer_[string map {- m} $temp] -temp $temp \
        -conversions $count -stop_ns [expr {$sensor::settled_ready_ns + 1000 + 2000 * $count}]]
}

# RUNS
set logs [sensor::run_all $jobs]
set results [dict create]
foreach {temp count} $plan {
    dict set results $temp [sensor::take [dict get $logs $temp] $count "transfer at $temp C"]
}

# FIGURES
foreach {temp count} $plan {
    set name [string map {- m} $temp]
    set raws [measure::raws [dict get $results $temp]]
    puts "raw_$name = [format %.2f [measure::mean $raws]]"
    if {$count > 1} {
        puts "codes_$name: [join $raws { }]"
    }
}
foreach {name value} [measure::transfer $results $sensor::clock_ns $tsense::nominal_gain_word $tsense::nominal_curve_word] {
    puts "$name = $value"
}
