# Conversions at five temperatures, trimmed at 25 and 100 C by the product's procedures.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]
source [file join $here .. trim trim.tcl]
source [file join $here .. trim nominal.tcl]

# PLAN
# Four conversions back to back at each trim temperature, one elsewhere.
set plan {-20 1 25 4 60 1 100 4 125 1}
set settle 300

set jobs {}
foreach {temp count} $plan {
    set length [expr {$settle + 2000 * $count + 300}]
    lappend jobs $temp [sensor::deck transfer_[string map {- m} $temp] -temp $temp \
        -starts [list $settle [expr {$length - 100}]] -stop_ns $length]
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
