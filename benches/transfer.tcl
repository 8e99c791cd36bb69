# Conversions at five temperatures, trimmed at 25 and 100 C by the product's procedures.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]
source [file join $here .. trim trim.tcl]
source [file join $here .. trim nominal.tcl]

# PLAN
# One conversion at each temperature, each in its own process. Production
# trim averages four at 25 and 100 C, which this bench cannot afford.
set plan {-20 1 25 1 60 1 100 1 125 1}
set settle 300

set jobs {}
foreach {temp count} $plan {
    set length [expr {$settle + 2000 * $count + 700}]
    lappend jobs $temp [sensor::deck transfer_[string map {- m} $temp] -temp $temp \
        -starts [list $settle 1000] -stop_ns $length -halt 1]
}

# RUNS
set logs [sensor::run_all $jobs]
set results [dict create]
foreach {temp count} $plan {
    dict set results $temp [sensor::take [dict get $logs $temp] $count "transfer at $temp C"]
}

# FIGURES
foreach {name value} [measure::transfer $results $sensor::clock_ns $nominal_gain_word $c2_per_c] {
    puts "$name = $value"
}
