# One conversion of the whole sensor at tt and 25 C, from a settled rail, in the logic view.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]

proc usage {message} {
    puts stderr "convert: $message"
    puts stderr {usage: tclsh benches/convert.tcl ?-view logic|transistor? ?-trim "GAIN OFFSET CURVE"? ?-check?}
    exit 2
}

# ARGUMENTS
# -check only reads the arguments, so that make stops on bad words before it
# builds anything.

set view logic
set given {}
set check 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        -view - -trim {
            if {$index + 1 >= [llength $argv]} {
                usage "$option needs a value"
            }
            set value [lindex $argv [incr index]]
            if {$option eq "-view"} {
                set view $value
            } else {
                set given [string trim $value]
            }
        }
        -check {
            set check 1
        }
        default {
            usage "unknown argument \"$option\""
        }
    }
}
if {$view ni {logic transistor}} {
    usage "the view is logic or transistor, got \"$view\""
}
if {[catch {sensor::trim_words $given} words]} {
    usage [string map {"sensor: " ""} $words]
}
if {$check} {
    exit 0
}

# WORDS
set nominal [sensor::nominal_words]
proc words_text {words} {
    lassign $words gain offset curve
    return "gain $gain, offset $offset, curve $curve"
}
set applied [words_text $words]
if {[llength $given] == 0} {
    set origin "the nominal words of a typical part at tt, not a trimmed part's own; give a part's own as TRIM=\"GAIN OFFSET CURVE\""
} elseif {$words eq $nominal} {
    set origin "given, equal to the nominal words"
} else {
    set origin "a part's own words, given; the nominal words are [words_text $nominal]"
}

# RUN
set started [clock milliseconds]
set folder [sensor::prepare convert_$view -temp 25 -view $view -trim $words]
set text [sensor::run $folder]
set conversion [lindex [sensor::take $text 1 "convert"] 0]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

if {![regexp {(?n)^\s*Accepted timepoints\s*=\s*(\d+)} $text -> points]} {
    error "convert: the run printed no count of accepted time points"
}

puts "trim = $applied ($origin)"
puts "raw = [dict get $conversion raw]"
puts "temp = [dict get $conversion temp]"
puts "conversion_us = [format %.4f [measure::conversion_us $conversion $sensor::clock_ns]]"
puts "run_seconds = $seconds"
puts "accepted_points = $points"
puts "log = [file join $folder run.log]"
