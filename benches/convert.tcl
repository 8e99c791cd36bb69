# One conversion of the whole sensor at tt and 25 C, from a settled rail, in the logic view.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

set view [expr {[llength $argv] ? [lindex $argv 0] : "logic"}]
set started [clock milliseconds]
set folder [sensor::prepare convert_$view -temp 25 -view $view]
set text [sensor::run $folder]
set conversion [lindex [sensor::take $text 1 "convert"] 0]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

if {![regexp {(?n)^\s*Accepted timepoints\s*=\s*(\d+)} $text -> points]} {
    error "convert: the run printed no count of accepted time points"
}

puts "raw = [dict get $conversion raw]"
puts "temp = [dict get $conversion temp]"
puts "conversion_us = [format %.4f [measure::conversion_us $conversion $sensor::clock_ns]]"
puts "run_seconds = $seconds"
puts "accepted_points = $points"
puts "log = [file join $folder run.log]"
