# One conversion of the whole sensor at tt and 25 C, from a settled rail.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set clock [clock milliseconds]
set deck [sensor::deck convert -temp 25 -starts {300 1000} -stop_ns 3000 -halt 1 -measure "rusage everything"]
set text [sensor::run $deck]
set conversion [lindex [sensor::take $text 1 "convert"] 0]
set seconds [expr {([clock milliseconds] - $clock) / 1000.0}]

if {![regexp {(?n)^\s*Accepted timepoints\s*=\s*(\d+)} $text -> points]} {
    error "convert: the run printed no count of accepted time points"
}

puts "raw = [dict get $conversion raw]"
puts "conversion_us = [format %.4f [measure::conversion_us $conversion $sensor::clock_ns]]"
puts "run_seconds = $seconds"
puts "accepted_points = $points"
puts "log = [file rootname $deck].log"
